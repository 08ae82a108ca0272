"""Cases of the array write and read bench"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 16
ROWS = 16
OPEN_ROWS = (0, 15)


def load_script():
    spec = importlib.util.spec_from_file_location("gen_array_rw", ROOT / "scripts" / "gen_array_rw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load_script()


@pytest.fixture(scope="module")
def deck(bench):
    return bench.deck(False)


def columns_of(bench, select, data):
    """Return {column: value} of one access."""
    return {bench.physical_column(bit, select): data[bit] for bit in range(bench.BITS)}


def initial_cells(bench, deck):
    """Return {(row, column): value} that the deck's .ic lines set."""
    cells = {}
    for bit in range(bench.BITS):
        for select in range(bench.SELECTS):
            for row in range(ROWS):
                stem = f"xarr.xs{bit}_xc{select}_xr{row}_"
                q_low = f"v({stem}q)=0" in deck
                qb_low = f"v({stem}qb)=0" in deck
                assert q_low != qb_low, f"cell {stem} has no single .ic"
                cells[(row, bench.physical_column(bit, select))] = 0 if q_low else 1
    return cells


def parameters(deck):
    """Return the deck's numeric .param values in ns."""
    values = {}
    for line in deck.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([\d.]+)n\b", line):
                values[name] = float(value)
    return values


# Plan of accesses

def test_every_column_is_written_with_both_values_in_both_rows(bench):
    written = set()
    for _, operation, row, select, data in bench.cycles():
        if operation == "write":
            written |= {(row, column, value) for column, value in columns_of(bench, select, data).items()}
    print(f"array_rw: {len(written)} writes of one cell and one value")
    assert written == {(row, column, value) for row in OPEN_ROWS for column in range(COLUMNS) for value in (0, 1)}


def test_rows_keep_their_modes(bench):
    for mode, _, row, _, _ in bench.cycles():
        assert (row, mode) in ((0, "fast"), (15, "economy"))


def test_every_write_is_read_back_before_the_word_is_written_again(bench):
    plan = bench.cycles()
    for index, (_, operation, row, select, data) in enumerate(plan):
        if operation != "write":
            continue
        later = [cycle for cycle in plan[index + 1:] if cycle[2] == row and cycle[3] == select]
        assert later and later[0][1] == "read", f"cycle {index} is not read back"
        assert later[0][4] == data


def test_every_read_checks_all_four_dout_bits(bench, deck):
    for index, (_, operation, _, _, data) in enumerate(bench.cycles()):
        if operation != "read":
            continue
        for bit in range(bench.BITS):
            measure = f"meas tran o{index}_{bit} find v(dout{bit}) at={bench.ns(bench.start(index) + bench.CHECK)}"
            assert measure in deck
            test = "lt" if data[bit] else "gt"
            assert f"let dout_errors = dout_errors + (o{index}_{bit} {test} half)" in deck
            assert f"meas tran s{index}_{bit} find split{bit} at=ts{index}" in deck


def test_every_written_cell_is_checked(bench, deck):
    names = bench.Names(False)
    for index, (_, operation, row, select, data) in enumerate(bench.cycles()):
        if operation != "write":
            continue
        for bit in range(bench.BITS):
            node = names.q(bit, select, row)
            assert f"meas tran q{index}_{bit} find v({node}) at={bench.ns(bench.start(index) + bench.CHECK)}" in deck


# Array state

def test_other_rows_hold_the_opposite_of_the_first_data(bench, deck):
    cells = initial_cells(bench, deck)
    first = {}
    for _, operation, row, select, data in bench.cycles():
        if operation == "write":
            for column, value in columns_of(bench, select, data).items():
                first.setdefault((row, column), value)
    for column in range(COLUMNS):
        assert first[(OPEN_ROWS[0], column)] == first[(OPEN_ROWS[1], column)]
        for row in range(ROWS):
            assert cells[(row, column)] == 1 - first[(OPEN_ROWS[0], column)], f"row {row} column {column}"


def test_neighbours_hold_the_opposite_data_during_each_read(bench, deck):
    cells = initial_cells(bench, deck)
    reads = 0
    for index, (_, operation, row, select, data) in enumerate(bench.cycles()):
        accessed = columns_of(bench, select, data)
        if operation == "write":
            cells.update({(row, column): value for column, value in accessed.items()})
            continue
        reads += 1
        for column, value in accessed.items():
            assert cells[(row, column)] == value, f"cycle {index} reads a cell that holds other data"
            for neighbour in (column - 1, column + 1):
                if 0 <= neighbour < COLUMNS:
                    assert cells[(row, neighbour)] != value, f"cycle {index} column {column} beside {neighbour}"
    print(f"array_rw: {reads} reads checked against their neighbours")
    assert reads == 16


# Timing

def test_phases_fit_in_the_cycle(bench, deck):
    phase = parameters(deck)
    opening = phase["tdec"] + phase["guard"]
    write_end = max(phase["wlwrite"] + phase["colenoff"], phase["wdenrise"] + phase["wdenwidth"])
    read_end = max(phase["tsense"] + phase["saewidth"], phase["tsense"] + phase["saewl"] + phase["colenoff"])
    last_edge = opening + max(write_end, read_end) + phase["edge"]
    print(f"array_rw: last source edge {last_edge:.3f} ns, check {bench.CHECK} ns, period {bench.PERIOD} ns")
    # Leave the buffers and the cell a nanosecond after the last source edge.
    assert last_edge + 1.0 <= bench.CHECK < bench.PERIOD
    # Keep fast mode precharging between accesses for longer than economy mode's tdec.
    access_end = opening + max(phase["wlwrite"], phase["tsense"] + phase["saewl"]) + phase["colenoff"] + phase["edge"]
    fast_precharge = bench.PERIOD + phase["tdec"] - access_end
    assert fast_precharge > phase["tdec"]


def test_phases_are_those_of_the_delay_chain(deck):
    assert ".param tdec=0.669n guard=0.097n tsense=0.379n saewl=0.162n saewidth=0.471n" in deck
    assert ".param wlwrite=0.544n wdenrise=0.172n wdenwidth=0.647n colenskew=0.113n colenoff=0.204n" in deck
    assert ".param edge=0.05n" in deck


def test_fine_points_cover_each_sense_enable(bench, deck):
    fine = deck.split("vfine fine 0 pwl(")[1].split(")")[0]
    for index, (_, operation, _, _, _) in enumerate(bench.cycles()):
        if operation == "read":
            assert f"{{w{index}+tsense+{bench.FINE_BEGIN:.2f}n}}" in fine
            assert f"{{w{index}+tsense+{bench.FINE_END:.2f}n}}" in fine


def test_deck_on_disk_is_the_script_output(deck):
    assert (ROOT / "bench" / "array_rw.sp").read_text() == deck
