"""Stimulus sequences and include files"""

import re

import pytest

from homram import pattern
from homram.pattern import Builder, Sequence, checkerboard, split_address, word_address


def changes(sequence, pin):
    """Return the times at which a pin's PWL finishes a change."""
    points = pattern.pin_points(sequence, pin)
    return [time for index, (time, _) in enumerate(points) if index and index % 2 == 0]


# Address map and data

def test_storage_nodes():
    assert pattern.storage_nodes(0, 0) == ("xdut.xbank.xarr.xs0_xc0_xr0_q", "xdut.xbank.xarr.xs0_xc0_xr0_qb")
    assert pattern.storage_nodes(7, 9)[0] == "xdut.xbank.xarr.xs2_xc1_xr7_q"
    assert pattern.storage_nodes(15, 14)[1] == "xdut.xbank.xarr.xs3_xc2_xr15_qb"
    assert pattern.storage_nodes(4, 15) == ("xdut.xbank.xarr.xs3_xc3_xr4_q", "xdut.xbank.xarr.xs3_xc3_xr4_qb")


def test_every_cell_has_its_own_nodes():
    nodes = {pattern.storage_nodes(row, column)[0] for row in range(16) for column in range(16)}
    assert len(nodes) == 256


def test_word_map():
    assert word_address(14, 3) == 59 and word_address(15, 3) == 63 and word_address(11, 3) == 47
    assert split_address(58) == (14, 2)
    assert pattern.column_of(3, 3) == 15 and pattern.column_of(1, 2) == 6


def test_checkerboard_words():
    assert checkerboard(0, 0) == 0b0101
    assert checkerboard(14, 3) == 0b1010
    assert checkerboard(15, 3) == 0b0101
    assert checkerboard(14, 2) == 0b0101


def test_checkerboard_array_holds_the_words():
    state = pattern.checkerboard_array()
    # bit 0 of word 1 (row 0, column address 1) is column 1
    assert state[0][1] == 0 and state[0][5] == 1
    memory = pattern.words_of(state)
    assert memory == [checkerboard(*split_address(address)) for address in range(64)]


# Function sequences

@pytest.mark.parametrize("name, period, mode, cycles, reads", [
    ("func_fast", 20e-9, 1, 166, 2 + 64 + 8 + 2),
    ("func_economy", 40e-9, 0, 170, 1 + 64 + 4 + 7 + 2),
])
def test_function_sequence_shape(name, period, mode, cycles, reads):
    sequence = pattern.sequence_for(name)
    assert sequence.period == period
    assert len(sequence.cycles) == cycles
    assert sequence.cycles[0].mode == mode
    assert len(sequence.reads()) == reads


def cut_write_edge(sequence):
    """Return the edge of the write that the first reset after start-up cuts."""
    pulse = next(edge for edge in range(4, len(sequence.cycles)) if not sequence.cycles[edge].rstb)
    return pulse - 1


@pytest.mark.parametrize("name", ["func_fast", "func_economy"])
@pytest.mark.parametrize("completed", [False, True])
def test_every_checkerboard_write_flips_its_word(name, completed):
    sequence = pattern.sequence_for(name)
    memory = pattern.words_of(sequence.array)
    assert memory == [pattern.inverse(checkerboard(*split_address(address))) for address in range(64)]
    cut = cut_write_edge(sequence)

    # the cut write stores the word's starting value, so it flips nothing
    assert sequence.cycles[cut].data == memory[sequence.cycles[cut].address]

    # every other checkerboard write flips all four cells, whether the cut write completed or not
    flipped = set()
    for edge, cycle in enumerate(sequence.cycles):
        if not (cycle.ce and cycle.we):
            continue
        if edge != cut and cycle.data == checkerboard(*split_address(cycle.address)):
            assert memory[cycle.address] ^ cycle.data == 0b1111, (edge, completed)
            flipped.add(cycle.address)
        if edge != cut or completed:
            memory[cycle.address] = cycle.data
    assert sorted(flipped) == list(range(64))


@pytest.mark.parametrize("name", ["func_fast", "func_economy"])
def test_first_access_on_third_edge_after_release(name):
    sequence = pattern.sequence_for(name)
    rstb = [cycle.rstb for cycle in sequence.cycles[:4]]
    assert rstb == [0, 1, 1, 1]
    release = changes(sequence, "rstb")[0]
    assert sequence.edge_time(0) < release < sequence.edge_time(1)
    first = next(edge for edge, cycle in enumerate(sequence.cycles) if cycle.ce)
    edges_after = [edge for edge in range(len(sequence.cycles)) if sequence.edge_time(edge) > release]
    assert first == edges_after[2]


@pytest.mark.parametrize("name", ["func_fast", "func_economy"])
def test_checkerboard_reads_toggle_every_bit(name):
    sequence = pattern.sequence_for(name)
    pulse = cut_write_edge(sequence) + 1
    reads = [read for read in sequence.reads() if read.edge > pulse][:64]
    order = [split_address(read.address) for read in reads]
    assert order[:8] == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 3), (1, 2), (1, 1), (1, 0)]
    assert sorted(read.address for read in reads) == list(range(64))
    for before, after in zip(reads, reads[1:]):
        assert before.value ^ after.value == 0b1111


def aliasing_reads(name):
    """Return the reads after the checkerboard's read-back, up to the read cut by reset."""
    sequence = pattern.sequence_for(name)
    pulse = cut_write_edge(sequence) + 1
    reads = [read for read in sequence.reads() if read.edge > pulse][64:]
    cut = [edge for edge in range(pulse + 1, len(sequence.cycles)) if not sequence.cycles[edge].rstb][0] - 1
    return [read for read in reads if read.edge < cut]


def test_aliasing_is_shared_by_the_two_benches():
    fast = aliasing_reads("func_fast")
    assert [read.address for read in fast] == [4 * row for row in range(0, 16, 2)]
    assert [read.value for read in fast] == list(range(0, 16, 2))
    economy = aliasing_reads("func_economy")
    assert [read.address for read in economy[:4]] == [0, 1, 2, 3]
    assert [read.value for read in economy[:4]] == [0, 1, 2, 3]
    odd = {read.address: read.value for read in economy[4:]}
    assert odd == {4 * row: row for row in range(1, 15, 2)}

    # every row of column address 0 holds its own number in one of the two benches, row 15 in
    # economy mode's read cut by reset and the read after it
    after = [read for read in pattern.sequence_for("func_economy").reads() if read.edge > economy[-1].edge]
    assert [(read.address, read.value) for read in after] == [(1, 1), (60, 15)]
    rows = [read.value for read in fast] + list(odd.values()) + [15]
    assert sorted(rows) == list(range(16))


@pytest.mark.parametrize("name", ["func_fast", "func_economy"])
def test_checkerboard_writes_go_down_each_column(name):
    cycles = pattern.sequence_for(name).cycles
    writes = [cycle for cycle in cycles[:90] if cycle.ce and cycle.we][:63]
    assert [split_address(cycle.address) for cycle in writes[:3]] == [(0, 3), (1, 3), (2, 3)]

    # back-to-back writes of opposite data to one column
    pairs = [(a, b) for a, b in zip(writes, writes[1:]) if split_address(a.address)[1] == split_address(b.address)[1]]
    assert len(pairs) == 59
    assert all(a.data ^ b.data == 0b1111 for a, b in pairs)

    # the last write is followed by a read of another row in the same column
    edge = max(edge for edge, cycle in enumerate(cycles[:90]) if cycle.ce and cycle.we)
    written, read = cycles[edge], cycles[edge + 1]
    assert read.ce and not read.we
    assert split_address(read.address)[1] == split_address(written.address)[1]
    assert split_address(read.address)[0] != split_address(written.address)[0]


@pytest.mark.parametrize("name", ["func_fast", "func_economy"])
def test_every_word_is_read_after_the_reset_during_a_write(name):
    sequence = pattern.sequence_for(name)
    cut = cut_write_edge(sequence)
    written = sequence.cycles[cut]
    assert written.ce and written.we
    assert written.data == pattern.inverse(checkerboard(*split_address(written.address)))
    fall = changes(sequence, "rstb")[1]
    assert fall == pytest.approx(sequence.edge_time(cut) + 1e-9 + pattern.EDGE / 2)
    after = {read.address for read in sequence.reads() if read.edge > cut + 1}
    assert after == set(range(64))


@pytest.mark.parametrize("name, parked", [("func_fast", [0, 1]), ("func_economy", [0])])
def test_mode_and_power_down_cases(name, parked):
    sequence = pattern.sequence_for(name)
    cycles = sequence.cycles
    own = cycles[0].mode
    accesses = [(edge, cycle) for edge, cycle in enumerate(cycles) if cycle.ce]

    # mode changes both ways between consecutive accesses and across idle cycles
    direct = [(a.mode, b.mode) for (ea, a), (eb, b) in zip(accesses, accesses[1:]) if eb == ea + 1 and a.mode != b.mode]
    assert (1, 0) in direct and (0, 1) in direct
    gapped = [(a.mode, b.mode) for (ea, a), (eb, b) in zip(accesses, accesses[1:]) if eb > ea + 1 and a.mode != b.mode]
    assert (1, 0) in gapped and (0, 1) in gapped

    # power-down right after a write in the bench's own mode (and in the other, where listed),
    # left with a read in that mode and then a write
    entries = [edge for edge in range(1, len(cycles)) if cycles[edge].pd and not cycles[edge - 1].pd]
    assert sorted(cycles[edge - 1].mode for edge in entries) == parked
    assert own in parked
    assert all(cycles[edge - 1].ce and cycles[edge - 1].we for edge in entries)
    for edge in entries:
        assert cycles[edge + 1].pd and not cycles[edge + 2].pd
        leave, then = cycles[edge + 2], cycles[edge + 3]
        assert leave.ce and not leave.we and leave.mode == cycles[edge - 1].mode
        assert then.ce and then.we


@pytest.mark.parametrize("name, mode, delay, cut_word, before, first, again", [
    ("func_fast", 1, 0.8e-9, (15, 3), (14, 0), (14, 3), (15, 3)),
    ("func_economy", 0, 1.5e-9, (15, 0), (13, 0), (0, 1), (15, 0)),
])
def test_read_cut_by_reset(name, mode, delay, cut_word, before, first, again):
    sequence = pattern.sequence_for(name)
    cycles = sequence.cycles
    read_pulse = [edge for edge in range(4, len(cycles)) if not cycles[edge].rstb][-1]
    cut = cycles[read_pulse - 1]
    assert cut.ce and not cut.we and cut.mode == mode and split_address(cut.address) == cut_word
    fall = changes(sequence, "rstb")[3]
    assert fall == pytest.approx(sequence.edge_time(read_pulse - 1) + delay + pattern.EDGE / 2)

    # the cut read is not counted, the read before it and the reads after it are
    reads = sequence.reads()
    edges = [read.edge for read in reads]
    assert read_pulse - 1 not in edges and read_pulse - 2 in edges
    previous = reads[edges.index(read_pulse - 2)]
    assert split_address(previous.address) == before
    after = [read for read in reads if read.edge > read_pulse]
    assert [split_address(read.address) for read in after] == [first, again]
    assert after[0].value not in (previous.value, after[1].value)
    assert after[1].address == cut.address

    # the first access after the reset comes at the third edge after release, in the bench's mode
    release = changes(sequence, "rstb")[4]
    edges_after = [edge for edge in range(len(cycles)) if sequence.edge_time(edge) > release]
    assert after[0].edge == edges_after[2]
    assert all(cycles[read.edge].mode == mode for read in after)


def test_reset_during_write_leaves_word_undefined():
    build = Builder(20e-9, 1)
    build.reset()
    build.write(3, 1, 0b1111)
    build.read(3, 1)
    build.reset_during_write(3, 1, 0b0000)
    build.read(3, 1)
    sequence = Sequence("trial", 20e-9, build.cycles, array=pattern.checkerboard_array())
    with pytest.raises(ValueError, match="undefined"):
        sequence.reads()


def cut_read_trial(delay):
    build = Builder(20e-9, 1)
    build.reset()
    build.read(2, 0)
    build.reset_during_read(15, 3, delay=delay)
    build.read(15, 3)
    return Sequence("trial", 20e-9, build.cycles, array=pattern.checkerboard_array())


def test_reset_inside_the_access_abandons_the_read():
    reads = cut_read_trial(1.5e-9).reads()
    assert [read.address for read in reads] == [8, 63]


def test_reset_after_the_access_keeps_the_read():
    reads = cut_read_trial(pattern.ACCESS_WINDOW + 1e-9).reads()
    assert [read.address for read in reads] == [8, 63, 63]


def test_reset_during_read_needs_the_synchroniser_edges():
    build = Builder(20e-9, 1)
    build.reset()
    build.read(15, 3)
    build.add(rstb=0, lead={"rstb": 18.5e-9})
    build.read(15, 3)
    with pytest.raises(ValueError, match="third edge"):
        Sequence("trial", 20e-9, build.cycles, array=pattern.checkerboard_array()).reads()


def test_access_before_third_edge_is_refused():
    build = Builder(20e-9, 1)
    build.add(rstb=0)
    build.add(rstb=0)
    build.idle(1)
    build.read(0, 0)
    with pytest.raises(ValueError, match="third edge"):
        Sequence("trial", 20e-9, build.cycles, array=pattern.checkerboard_array()).reads()


def test_access_in_power_down_is_refused():
    build = Builder(20e-9, 1)
    build.reset()
    build.add(ce=1, pd=1)
    with pytest.raises(ValueError, match="power-down"):
        Sequence("trial", 20e-9, build.cycles, array=pattern.checkerboard_array()).reads()


# Short benches

def test_access_fast_reads():
    sequence = pattern.sequence_for("access_fast")
    reads = sequence.reads()
    labelled = sequence.labelled()
    assert set(labelled) == {"tacc_steady0", "tacc_steady1", "tacc_first1", "tacc_first0"}
    for label, read in labelled.items():
        assert read.address == 63
        before = reads[reads.index(read) - 1]
        assert (before.value >> 3) & 1 != (read.value >> 3) & 1
        assert sequence.cycles[read.edge].mode == 1
        expected_bit = int(label[-1])
        assert (read.value >> 3) & 1 == expected_bit
    for label in ("tacc_first1", "tacc_first0"):
        assert sequence.cycles[labelled[label].edge - 1].mode == 0
        assert sequence.cycles[labelled[label].edge - 1].ce == 1
    for label in ("tacc_steady0", "tacc_steady1"):
        assert sequence.cycles[labelled[label].edge - 1].mode == 1


def test_access_economy_reads():
    sequence = pattern.sequence_for("access_economy")
    labelled = sequence.labelled()
    assert sequence.period == 40e-9
    assert all(cycle.mode == 0 for cycle in sequence.cycles)
    assert {label: (read.value >> 3) & 1 for label, read in labelled.items()} == {"tacc_read0": 0, "tacc_read1": 1}


def test_wake_sequence():
    sequence = pattern.sequence_for("wake")
    read = sequence.labelled()["wake"]
    assert read.address == 63 and (read.value >> 3) & 1 == 0
    cycles = sequence.cycles
    assert cycles[read.edge - 1].pd == 1
    release = changes(sequence, "pd")[-1] - pattern.EDGE / 2
    assert sequence.edge_time(read.edge) - release == pytest.approx(2e-9)
    write = cycles[read.edge - 5]
    assert write.we and write.address == 47 and write.data == 0b0101 and write.mode == 0


def test_pd_current_stops_clock_after_pd_edge():
    sequence = pattern.sequence_for("pd_current")
    assert sequence.cycles[-1].pd == 1
    rises = [time for time, level in pattern.clock_points(sequence) if level][::2]
    assert rises[-1] < sequence.edge_time(len(sequence.cycles) - 1) + 1e-9
    assert pattern.clock_points(sequence)[-1][1] == 0
    assert sequence.stop_time() - sequence.window[1] == 0 and sequence.window[0] > 1e-6


@pytest.mark.parametrize("bit", [0, 1])
def test_sense_reads(bit):
    sequence = pattern.sequence_for(f"sense_read{bit}")
    state = sequence.array
    assert state[15][15] == bit and all(state[row][15] == 1 - bit for row in range(15))
    read = sequence.labelled()["split"]
    assert read.address == 63 and (read.value >> 3) & 1 == bit
    assert sequence.stop_time() == pytest.approx(sequence.edge_time(read.edge) + pattern.ACCESS_WINDOW)
    assert sequence.fine == [sequence.access_span(read.edge)]


def test_fine_spans_cover_the_measured_reads():
    for name in ("access_fast", "access_economy"):
        sequence = pattern.sequence_for(name)
        spans = sorted(sequence.fine)
        assert len(spans) == len(sequence.labelled())
        for read in sequence.labelled().values():
            edge = sequence.edge_time(read.edge)
            # the slowest DOUT edge comes 3.3 ns after CLK (ss)
            assert any(start < edge and edge + 3.5e-9 < end < edge + 4.5e-9 for start, end in spans)
    wake = pattern.sequence_for("wake")
    (start, end), = wake.fine
    edge = wake.edge_time(wake.labelled()["wake"].edge)
    assert start < edge - 2e-9 and edge + 3.5e-9 < end
    power = pattern.sequence_for("power")
    assert len(power.fine) == 16
    assert all(end - start == pytest.approx(pattern.FINE_LEAD + pattern.ACCESS_WINDOW) for start, end in power.fine)


def test_fine_points_step_inside_spans_only():
    points = pattern.fine_points([(10e-9, 11e-9), (30e-9, 30.6e-9)], spacing=0.2e-9)
    times = [time for time, _ in points]
    assert times[0] == 0.0 and len(times) == 1 + 6 + 4
    inside = [time for time in times[1:] if time < 20e-9]
    assert inside[0] == pytest.approx(10e-9) and inside[-1] == pytest.approx(11e-9)
    assert max(b - a for a, b in zip(inside, inside[1:])) == pytest.approx(0.2e-9)
    levels = [level for _, level in points[1:]]
    assert all(a != b for a, b in zip(levels[:6], levels[1:6]))
    with pytest.raises(ValueError, match="overlaps"):
        pattern.fine_points([(10e-9, 12e-9), (11e-9, 13e-9)])


# Include files

def test_include_files(tmp_path):
    assert pattern.main(["--out", str(tmp_path)]) == 0
    for name in pattern.SEQUENCES:
        text = (tmp_path / f"{name}.inc").read_text()
        lines = text.splitlines()
        assert lines[0].startswith("* generated by homram.pattern")
        for pin in pattern.PINS:
            assert len(re.findall(rf"^vs_{pin} s_{pin} 0 pwl\(", text, flags=re.M)) == 1
        tokens = " ".join(line[2:] for line in lines if line.startswith("+ ")).replace(")", "").split()
        assert set(tokens[1::2]) == {"0", "{vdd}"}
        sources = len(pattern.PINS) + (1 if pattern.sequence_for(name).fine else 0)
        assert len(re.findall(r"^vs_\w+ s_\w+ 0 pwl\(", text, flags=re.M)) == sources
        initial = " ".join(line for line in lines if line.startswith(".ic"))
        assert initial.count("v(xdut.xbank.") == 512
        assert set(re.findall(r"=(\S+)", initial)) == {"0", "{vdda}"}


def test_pwl_times_rise(tmp_path):
    for name in pattern.SEQUENCES:
        sequence = pattern.sequence_for(name)
        for pin in pattern.PINS:
            points = pattern.clock_points(sequence) if pin == "clk" else pattern.pin_points(sequence, pin)
            times = [time for time, _ in points]
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (name, pin)


def test_inputs_change_between_edges():
    sequence = pattern.sequence_for("func_fast")
    for time in changes(sequence, "addr0") + changes(sequence, "we"):
        phase = (time - pattern.EDGE / 2) / sequence.period
        assert phase == pytest.approx(round(phase))


def test_unknown_bench_is_refused(tmp_path):
    assert pattern.main(["--out", str(tmp_path), "nokit"]) != 0


# Retention

def test_retention_sequence_cases():
    sequence = pattern.sequence_for("retention")
    cycles = sequence.cycles
    assert sequence.retained and sequence.period == pattern.FAST_PERIOD
    window_cycles = round(sequence.window[1] / sequence.period)

    # a settled window with the clock stopped, left by RET with the clock still stopped
    assert all(cycle.ret and cycle.pd and not cycle.clock for cycle in cycles[:window_cycles])
    assert not cycles[window_cycles].ret and not cycles[window_cycles].clock
    assert sequence.window[0] > 0 and sequence.window[1] - sequence.window[0] >= 5e-6

    # RET raised while PD is low, with a write and a read
    raised = [edge for edge, cycle in enumerate(cycles) if cycle.clock and cycle.ret and not cycle.pd and cycle.ce]
    assert [cycles[edge].we for edge in raised[:2]] == [1, 0]

    # PD entered with RET high and the clock running, and released while RET stays high
    entered = [edge for edge, cycle in enumerate(cycles) if cycle.clock and cycle.ret and cycle.pd]
    assert len(entered) >= 2 and entered == list(range(entered[0], entered[0] + len(entered)))
    assert cycles[entered[-1] + 1].ret and not cycles[entered[-1] + 1].pd


def test_retention_first_accesses_on_third_edge():
    sequence = pattern.sequence_for("retention")
    cycles = sequence.cycles
    reads = sequence.reads()
    exit_edge = next(edge for edge, cycle in enumerate(cycles) if not cycle.ret)
    clocked = [edge for edge in range(exit_edge, len(cycles)) if cycles[edge].clock]
    assert reads[0].edge == clocked[2] and reads[0].label == "exit_read"

    # after the exit by PD
    released = max(edge for edge, cycle in enumerate(cycles) if cycle.clock and cycle.pd) + 1
    accesses = [edge for edge in range(released, len(cycles)) if cycles[edge].ce]
    assert accesses[0] == released + 3


def test_retention_reads_toggle_dout():
    reads = pattern.sequence_for("retention").reads()
    assert len(reads) == 5
    assert reads[0].value == 0b0101 and reads[1].value == 0b1010
    for before, after in zip(reads[1:], reads[2:]):
        assert before.value ^ after.value == 0b1111 or before.edge + 1 != after.edge


def test_access_before_third_edge_after_retention_is_refused():
    build = Builder(pattern.FAST_PERIOD, 1)
    build.idle(3, pd=1, ret=1, clock=False)
    build.idle(1, pd=1, clock=False)
    build.idle(1, pd=1)
    build.read(0, 0)
    sequence = Sequence("t", pattern.FAST_PERIOD, build.cycles, array=pattern.checkerboard_array(), retained=True)
    with pytest.raises(ValueError, match="third edge"):
        sequence.reads()


def test_ret_ignored_while_pd_is_low():
    build = Builder(pattern.FAST_PERIOD, 1)
    build.reset()
    build.add(ret=1)
    build.add(ce=1, we=0, address=word_address(0, 0), ret=1)
    sequence = Sequence("t", pattern.FAST_PERIOD, build.cycles, array=pattern.checkerboard_array())
    assert [read.edge for read in sequence.reads()] == [len(build.cycles) - 1]


def test_retention_levels_in_initial_conditions():
    text = pattern.include_text(pattern.sequence_for("retention"), level_high="0.852000", low="0.000001")
    assert "{vdda}" not in text
    assert "v(xdut.xbank.xarr.xs0_xc0_xr0_q)=0.852000" in text
    assert "vs_ret s_ret 0 pwl(" in text
