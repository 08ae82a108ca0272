"""Sense margin from the split and the bisected offsets"""

import numpy as np
import pytest

from homram import pattern, sense
from homram.deck import inline
from records import VDD, evaluate, run_post, write_table


def split_record(folder, label, split, sae=True, bit_splits=None):
    """Write one read's split record; each bit shows the given split, positive when correct."""
    bench = sense.SPLIT_READS[label]
    sequence = pattern.sequence_for(bench)
    read = sequence.labelled()["split"]
    time = np.arange(0.0, sequence.stop_time() + 0.05e-9, 0.1e-9)
    start = sequence.edge_time(read.edge)
    sae_points = [(0.0, 0.0)]
    if sae:
        sae_points += [(start + 2.95e-9, 0.0), (start + 3.05e-9, VDD), (start + 4e-9, VDD), (start + 4.1e-9, 0.0)]
    columns = [time, evaluate(sae_points, time)]
    for bit in range(pattern.BITS):
        value = (bit_splits or {}).get(bit, split)
        difference = value if (read.value >> bit) & 1 else -value
        dl = VDD - max(0.0, -difference)
        dlb = VDD - max(0.0, difference)
        dl_points, dlb_points = [(0.0, VDD)], [(0.0, VDD)]
        dl_points += [(start + 0.5e-9, VDD), (start + 1.5e-9, dl), (start + 5e-9, dl), (start + 6e-9, VDD)]
        dlb_points += [(start + 0.5e-9, VDD), (start + 1.5e-9, dlb), (start + 5e-9, dlb), (start + 6e-9, VDD)]
        columns += [evaluate(dl_points, time), evaluate(dlb_points, time)]
    write_table(folder / f"{label}.txt", sense.SPLIT_COLUMNS, columns)


def splits_record(folder, read0=0.15, read1=0.2, sae=True):
    split_record(folder, "split_read0", read0, sae)
    split_record(folder, "split_read1", read1, sae)


def steps_record(folder, offsets, undecided=None, sticky=None, skewed=None, steps=sense.STEPS):
    """Write the step record of a bisection; instance n decides 1 once the input exceeds offsets[n]."""
    low = np.full(len(offsets), -sense.LIMIT)
    high = np.full(len(offsets), sense.LIMIT)
    lines = []
    for step in range(steps):
        probe = (low + high) / 2
        shown = probe.copy()
        if skewed is not None and step == 4:
            shown[skewed] += 1e-3
        preset = np.zeros(len(offsets))
        if sticky is not None and step > 2:
            preset[sticky] = VDD
        decision = probe > offsets
        level = VDD * decision
        if undecided is not None and step == 3:
            level[undecided] = VDD / 2
        lines.append("step " + " ".join(f"{value:.9g}" for value in np.concatenate([shown, preset, level])))
        high = np.where(decision, probe, high)
        low = np.where(decision, low, probe)
    (folder / sense.OFFSET_FILE).write_text("\n".join(lines) + "\n")
    return (low + high) / 2


def spread_offsets(center, seed=7):
    random = np.random.default_rng(seed)
    return center + random.normal(0.0, 0.008, size=sense.INSTANCES)


def run_main(folder, monkeypatch, capsys):
    code, figures, output = run_post(lambda: sense.main(["--evaluate"]), folder, monkeypatch, capsys, vdd=VDD)
    return code, figures, output.err


@pytest.mark.parametrize("read0, read1", [(0.15, 0.2), (0.2, 0.15)])
def test_margin_from_worse_split(tmp_path, monkeypatch, capsys, read0, read1):
    splits_record(tmp_path, read0, read1)
    found = steps_record(tmp_path, spread_offsets(0.002))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    mean, sigma = found.mean(), found.std(ddof=1)
    assert figures["split_read0_mv"] == pytest.approx(1000 * read0, abs=0.01)
    assert figures["split_read1_mv"] == pytest.approx(1000 * read1, abs=0.01)
    assert figures["split_mv"] == pytest.approx(150, abs=0.01)
    assert figures["offset_mean_mv"] == pytest.approx(1000 * mean, abs=0.002)
    assert figures["offset_sigma_mv"] == pytest.approx(1000 * sigma, abs=0.002)
    assert figures["margin_mv"] == pytest.approx(1000 * (0.15 - abs(mean) - 4 * sigma), abs=0.02)


def test_bisection_finds_each_offset(tmp_path, monkeypatch, capsys):
    offsets = spread_offsets(0.0)
    steps_record(tmp_path, offsets)
    probes, presets, levels = sense.read_steps(tmp_path / sense.OFFSET_FILE)
    found = sense.offsets(probes, presets, levels, VDD)
    resolution = 2 * sense.LIMIT / 2**sense.STEPS
    assert np.all(np.abs(found - offsets) <= resolution / 2 + 1e-12)


def test_negative_mean_offset_counts_by_size(tmp_path, monkeypatch, capsys):
    splits_record(tmp_path)
    found = steps_record(tmp_path, spread_offsets(-0.004))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    mean, sigma = found.mean(), found.std(ddof=1)
    assert mean < -0.002
    assert figures["margin_mv"] == pytest.approx(1000 * (0.15 + mean - 4 * sigma), abs=0.02)


def test_weakest_bit_sets_the_split(tmp_path, monkeypatch, capsys):
    split_record(tmp_path, "split_read0", 0.2, bit_splits={1: 0.12})
    split_record(tmp_path, "split_read1", 0.2)
    steps_record(tmp_path, spread_offsets(0.0))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["split_read0_mv"] == pytest.approx(120, abs=0.01)
    assert figures["split_mv"] == pytest.approx(120, abs=0.01)


def test_systematic_offset_of_one_instance(tmp_path, monkeypatch, capsys):
    found = steps_record(tmp_path, np.array([0.0021, 0.0021]))
    code, figures, output = run_post(lambda: sense.main(["offset", "--evaluate"]), tmp_path, monkeypatch, capsys, vdd=VDD)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(1000 * found[0], abs=1e-3)
    assert abs(figures["offset_mv"] - 2.1) < 1000 * sense.LIMIT / 2**sense.STEPS


def test_systematic_instances_must_agree(tmp_path, monkeypatch, capsys):
    steps_record(tmp_path, np.array([0.0021, 0.0051]))
    code, _, output = run_post(lambda: sense.main(["offset", "--evaluate"]), tmp_path, monkeypatch, capsys, vdd=VDD)
    assert code != 0
    assert "identical instances disagree" in output.err


def test_split_against_stored_data_is_negative(tmp_path, monkeypatch, capsys):
    splits_record(tmp_path, read0=-0.1, read1=0.2)
    steps_record(tmp_path, spread_offsets(0.0))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["margin_mv"] < -100


def test_missing_sense_enable_fails(tmp_path, monkeypatch, capsys):
    splits_record(tmp_path, sae=False)
    steps_record(tmp_path, spread_offsets(0.0))
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "margin_mv" not in figures
    assert "SAE rises 0 times" in error


@pytest.mark.parametrize("fault, message", [
    ({"undecided": 3}, "instance 3 undecided"),
    ({"sticky": 6}, "instance 6 holds 1 after the preset"),
    ({"skewed": 9}, "instance 9 probed at"),
    ({"steps": sense.STEPS - 1}, f"{sense.STEPS - 1} steps, expected {sense.STEPS}"),
])
def test_bad_decisions_fail(tmp_path, monkeypatch, capsys, fault, message):
    splits_record(tmp_path)
    steps_record(tmp_path, spread_offsets(0.0), **fault)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "margin_mv" not in figures
    assert message in error


def test_instance_outside_the_interval_fails(tmp_path, monkeypatch, capsys):
    offsets = spread_offsets(0.0)
    offsets[4] = 0.09
    splits_record(tmp_path)
    steps_record(tmp_path, offsets)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "instance 4 decides 0 at every step" in error


def test_negative_numbers_stay_apart(tmp_path):
    line = "step " + " ".join(["-0.04"] * sense.INSTANCES + ["-6.08e-08"] * sense.INSTANCES + ["1.62"] * sense.INSTANCES)
    (tmp_path / sense.OFFSET_FILE).write_text((line + "\n") * sense.STEPS)
    probes, presets, levels = sense.read_steps(tmp_path / sense.OFFSET_FILE)
    assert probes[0, 0] == -0.04 and presets[0, 31] == -6.08e-08 and levels[9, 0] == 1.62


@pytest.mark.parametrize("text, message", [
    ("", "0 steps"),
    ("step 1 2 3\n", "expected 'step'"),
    ("step " + " ".join(["x"] * 3 * sense.INSTANCES) + "\n", "unparsed"),
    ("step " + " ".join(["nan"] * 3 * sense.INSTANCES) + "\n", "not finite"),
])
def test_malformed_step_record_fails(tmp_path, text, message):
    (tmp_path / sense.OFFSET_FILE).write_text(text)
    with pytest.raises(sense.InputError, match=message):
        sense.read_steps(tmp_path / sense.OFFSET_FILE)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    steps_record(tmp_path, spread_offsets(0.0))
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "split_read0.txt is missing" in error


def test_offset_deck_feeds_each_instance_through_a_data_line():
    deck = sense.offset_deck("/root", "/header.spice", "/cells.spice")
    assert deck.splitlines()[0].startswith("* ")
    assert ".include /header.spice" in deck and ".include /cells.spice" in deck
    assert len([line for line in deck.splitlines() if line.startswith("xslice")]) == sense.INSTANCES
    assert deck.count("alter vprobe") == sense.INSTANCES
    assert "xsa DL DLB SAE DOUT VDD VSS senseamp" in deck
    assert "xmux0 BL BLB DL DLB VDD VSS VDD VSS colmux" in deck
    assert f"repeat {sense.STEPS}" in deck


def test_offset_deck_tightens_the_tolerance_below_the_default():
    # the default reltol of 1e-3 lets a data line err by about 1.7 mV, more
    # than the bisection's resolution
    deck = sense.offset_deck("/root", "/header.spice", "/cells.spice")
    assert sense.RELTOL <= 1e-4
    assert f".option reltol={sense.RELTOL}" in deck.splitlines()
    assert 2 * sense.LIMIT / 2 ** sense.STEPS < 1e-3


def test_macro_takes_the_extracted_core(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist/homram.spice").write_text(".include netlist/slice.spice\n.subckt homram A\n.ends homram\n")
    (tmp_path / "netlist/slice.spice").write_text(".include netlist/core.spice\n.subckt slice A\nxcore A core\n.ends slice\n")
    (tmp_path / "netlist/core.spice").write_text(".subckt core A\nxr0 A bitcell\n.ends core\n")

    extracted = inline("netlist/homram.spice", tmp_path, defined={"core", "bitcell"})
    assert ".subckt slice A" in extracted
    assert ".subckt core A" not in extracted

    schematic = inline("netlist/homram.spice", tmp_path, defined={"bitcell"})
    assert ".subckt core A" in schematic
