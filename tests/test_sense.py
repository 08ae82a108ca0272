"""Sense margin from the split and the offset ramp"""

import numpy as np
import pytest

from homram import pattern, sense
from records import VDD, evaluate, run_post, write_table

SEQUENCE = pattern.sequence_for("sense_margin")
PULSES = 41
STEP = 1e-3


def split_record(folder, first=0.15, second=0.2, sae=True):
    """Write sense_split.txt; each read shows the given split, positive when correct."""
    time = np.arange(0.0, SEQUENCE.stop_time(), 0.1e-9)
    sae_points, dl_points, dlb_points = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, VDD)]
    for label, split in (("split_first", first), ("split_second", second)):
        read = SEQUENCE.labelled()[label]
        start = SEQUENCE.edge_time(read.edge)
        bit = (read.value >> 3) & 1
        difference = split if bit else -split
        dl = VDD - max(0.0, -difference)
        dlb = VDD - max(0.0, difference)
        dl_points += [(start + 0.5e-9, VDD), (start + 1.5e-9, dl), (start + 5e-9, dl), (start + 6e-9, VDD)]
        dlb_points += [(start + 0.5e-9, VDD), (start + 1.5e-9, dlb), (start + 5e-9, dlb), (start + 6e-9, VDD)]
        if sae:
            sae_points += [(start + 2.95e-9, 0.0), (start + 3.05e-9, VDD), (start + 4e-9, VDD), (start + 4.1e-9, 0.0)]
    columns = [time] + [evaluate(points, time) for points in (sae_points, dl_points, dlb_points)]
    write_table(folder / "sense_split.txt", sense.SPLIT_COLUMNS, columns)


def offset_record(folder, offsets, flip_twice=None, reverse=None, undecided=None, sticky=None):
    """Write sense_offset.txt; instance n decides 1 once the input exceeds offsets[n].

    SAE pulses alternate between presets at the ramp's low end and
    measurements on the ramp, as in the bench.
    """
    period, first = 5e-9, 20e-9
    stop = first + 2 * PULSES * period
    time = np.arange(0.0, stop, 0.1e-9)
    low = -(PULSES - 1) / 2 * STEP
    measure_points, diff_points, sae_points = [(0.0, 0.0)], [(0.0, low)], [(0.0, 0.0)]
    levels = [[(0.0, 0.0)] for _ in offsets]
    for pulse in range(2 * PULSES):
        rise = first + pulse * period
        measuring = pulse % 2 == 1
        value = low + (pulse // 2) * STEP if measuring else low
        sae_points += [(rise - 0.05e-9, 0.0), (rise + 0.05e-9, VDD), (rise + 2.35e-9, VDD), (rise + 2.45e-9, 0.0)]
        measure_points += [(rise - 2.45e-9, measure_points[-1][1]), (rise - 2.35e-9, float(measuring))]
        diff_points += [(rise - 2.45e-9, diff_points[-1][1]), (rise - 2.35e-9, value)]
        for instance, offset in enumerate(offsets):
            decision = value > offset
            if measuring and instance == reverse:
                decision = not decision
            if measuring and instance == flip_twice and pulse // 2 == PULSES - 3:
                decision = not decision
            if not measuring and instance == sticky and pulse > 10:
                decision = True
            level = VDD * decision
            if instance == undecided and pulse == 21:
                level = VDD / 2
            points = levels[instance]
            points += [(rise + 0.95e-9, points[-1][1]), (rise + 1.05e-9, level)]
    columns = [time] + [evaluate(points, time) for points in (sae_points, measure_points, diff_points)]
    columns += [evaluate(points, time) for points in levels]
    write_table(folder / "sense_offset.txt", sense.OFFSET_COLUMNS, columns)


def midpoint_offsets(center, seed=7):
    """Offsets on the midpoints between decisions, so the measured value is exact."""
    random = np.random.default_rng(seed)
    steps = random.integers(-6, 6, size=sense.INSTANCES)
    return (steps + 0.5) * STEP + center


def run_main(folder, monkeypatch, capsys):
    code, figures, output = run_post(sense.main, folder, monkeypatch, capsys, vdd=VDD)
    return code, figures, output.err


@pytest.mark.parametrize("first, second", [(0.15, 0.2), (0.2, 0.15)])
def test_margin_from_worse_split(tmp_path, monkeypatch, capsys, first, second):
    offsets = midpoint_offsets(0.002)
    split_record(tmp_path, first, second)
    offset_record(tmp_path, offsets)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    assert figures["split_first_mv"] == pytest.approx(1000 * first, abs=0.01)
    assert figures["split_second_mv"] == pytest.approx(1000 * second, abs=0.01)
    assert figures["split_mv"] == pytest.approx(150, abs=0.01)
    assert figures["offset_mean_mv"] == pytest.approx(1000 * mean, abs=0.002)
    assert figures["offset_sigma_mv"] == pytest.approx(1000 * sigma, abs=0.002)
    assert figures["margin_mv"] == pytest.approx(1000 * (0.15 - mean - 4 * sigma), abs=0.02)


def test_negative_mean_offset_counts_by_size(tmp_path, monkeypatch, capsys):
    offsets = midpoint_offsets(-0.004)
    split_record(tmp_path)
    offset_record(tmp_path, offsets)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    assert mean < -0.002
    assert figures["margin_mv"] == pytest.approx(1000 * (0.15 + mean - 4 * sigma), abs=0.02)


def test_split_against_stored_data_is_negative(tmp_path, monkeypatch, capsys):
    split_record(tmp_path, first=-0.1, second=0.2)
    offset_record(tmp_path, midpoint_offsets(0.0))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["split_mv"] == pytest.approx(-100, abs=0.01)
    assert figures["margin_mv"] < -100


def test_missing_sense_enable_fails(tmp_path, monkeypatch, capsys):
    split_record(tmp_path, sae=False)
    offset_record(tmp_path, midpoint_offsets(0.0))
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "margin_mv" not in figures
    assert "SAE rises 0 times" in error


@pytest.mark.parametrize("fault, message", [
    ({"flip_twice": 5}, "flips 3 times"),
    ({"reverse": 9}, "reads 1 below"),
    ({"undecided": 3}, "undecided"),
    ({"sticky": 6}, "instance 6 holds 1 after a preset"),
])
def test_bad_decisions_fail(tmp_path, monkeypatch, capsys, fault, message):
    split_record(tmp_path)
    offset_record(tmp_path, midpoint_offsets(0.0), **fault)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "margin_mv" not in figures
    assert message in error


def test_instance_that_never_flips_fails(tmp_path, monkeypatch, capsys):
    offsets = midpoint_offsets(0.0)
    offsets[4] = 0.05
    split_record(tmp_path)
    offset_record(tmp_path, offsets)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "instance 4 decides 0 over the whole ramp" in error


def test_missing_offset_record_fails(tmp_path, monkeypatch, capsys):
    split_record(tmp_path)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in error


def test_short_split_record_fails(tmp_path, monkeypatch, capsys):
    split_record(tmp_path)
    offset_record(tmp_path, midpoint_offsets(0.0))
    lines = (tmp_path / "sense_split.txt").read_text().splitlines()
    (tmp_path / "sense_split.txt").write_text("\n".join(lines[:1000]) + "\n")
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "record ends before" in error
