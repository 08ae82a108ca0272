"""DOUT and power checks of the whole-macro benches"""

import numpy as np
import pytest

from homram import check, pattern
from records import VDD, dout_record, evaluate, run_post, write_table

FAST = pattern.sequence_for("func_fast")
READS = FAST.reads()


def run_main(folder, monkeypatch, capsys, bench="func_fast", vdda=VDD):
    return run_post(lambda: check.main([bench]), folder, monkeypatch, capsys, vdd=VDD, vdda=vdda)


def test_clean_record_passes(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 0, "reads": len(READS)}


def test_economy_record_passes(tmp_path, monkeypatch, capsys):
    economy = pattern.sequence_for("func_economy")
    dout_record(tmp_path / "dout.txt", economy, delay=8e-9)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, bench="func_economy")
    assert code == 0
    assert figures == {"errors": 0, "reads": len(economy.reads())}


def test_one_wrong_bit(tmp_path, monkeypatch, capsys):
    values = [read.value for read in READS]
    values[40] ^= 0b0100
    dout_record(tmp_path / "dout.txt", FAST, values=values)
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["errors"] == 1
    assert f"read 40 at edge {READS[40].edge}" in output.out


def test_two_bits_crossed_in_one_read(tmp_path, monkeypatch, capsys):
    values = [read.value for read in READS]
    word = values[30]
    bit1, bit2 = (word >> 1) & 1, (word >> 2) & 1
    assert bit1 != bit2
    values[30] = word & ~0b0110 | (bit1 << 2) | (bit2 << 1)
    dout_record(tmp_path / "dout.txt", FAST, values=values)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["errors"] == 2


def test_two_pins_crossed_over_the_record(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST, swap=(0, 3))
    differ = sum(1 for read in READS if (read.value & 1) != (read.value >> 3) & 1)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert differ > 60
    assert figures["errors"] == 2 * differ


def test_undecided_level_is_an_error(tmp_path, monkeypatch, capsys):
    values = [[VDD * ((read.value >> bit) & 1) for bit in range(4)] for read in READS]
    values[12][1] = VDD / 2
    dout_record(tmp_path / "dout.txt", FAST, values=values)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["errors"] == 1


def test_dout_that_never_moves_fails(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST, values=[0] * len(READS))
    ones = sum(bin(read.value).count("1") for read in READS)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["errors"] == ones
    assert figures["reads"] == len(READS)


def test_dout_one_cycle_late_fails(tmp_path, monkeypatch, capsys):
    # data that arrives after the sample point is judged at the next read
    dout_record(tmp_path / "dout.txt", FAST, delay=FAST.period + 1e-9)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["errors"] > 100


def test_dout_just_after_sample_point_fails(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST, delay=FAST.period - 0.3e-9)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert figures["errors"] > 100


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    stop = FAST.sample_time(READS[-1].edge) - 1e-9
    dout_record(tmp_path / "dout.txt", FAST, stop=stop)
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "errors" not in figures
    assert "reads are sampled up to" in output.err


def test_record_from_first_step_passes(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST, start=0.2e-12)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 0, "reads": len(READS)}


def test_record_starting_after_first_edge_fails(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST, start=FAST.edge_time(0))
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "errors" not in figures
    assert "record spans" in output.err


def test_record_of_other_period_fails(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", pattern.sequence_for("func_economy"))
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "CLK" in output.err


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in output.err


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", FAST)
    lines = (tmp_path / "dout.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "dout.txt").write_text("\n".join(lines) + "\n")
    code, figures, output = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "unparsed" in output.err


def test_unknown_bench_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert check.main(["nokit"]) != 0


# Power

POWER = pattern.sequence_for("power")


def power_record(folder, inside=-100e-6, outside=-1e-3, analog=-20e-6):
    """Write power.txt with one VDD current in the window and another outside it."""
    start, end = POWER.window
    time = np.arange(0.0, POWER.stop_time(), 0.05e-9)
    vdd_current = np.where((time >= start) & (time <= end), inside, outside)
    write_table(folder / "power.txt", check.POWER_COLUMNS, [time, vdd_current, np.full_like(time, analog)])


def test_power_over_window(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", POWER)
    power_record(tmp_path)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, bench="power", vdda=1.6)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["reads"] == len(POWER.reads())
    assert figures["power_uw"] == pytest.approx(100 * VDD + 20 * 1.6, rel=2e-3)


def test_power_window_is_whole_cycles():
    start, end = POWER.window
    cycles = (end - start) / POWER.period
    assert cycles == pytest.approx(round(cycles)) and round(cycles) >= 16
    reads_inside = [read for read in POWER.reads() if start < POWER.edge_time(read.edge) < end]
    assert len(reads_inside) == round(cycles) // 2


def test_no_power_after_a_wrong_read(tmp_path, monkeypatch, capsys):
    values = [read.value for read in POWER.reads()]
    values[-1] ^= 1
    dout_record(tmp_path / "dout.txt", POWER, values=values)
    power_record(tmp_path)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys, bench="power")
    assert code != 0
    assert figures["errors"] == 1
    assert "power_uw" not in figures


def test_power_needs_current_record(tmp_path, monkeypatch, capsys):
    dout_record(tmp_path / "dout.txt", POWER)
    code, figures, output = run_main(tmp_path, monkeypatch, capsys, bench="power")
    assert code != 0
    assert "power_uw" not in figures


def test_average_power_interpolates_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    table = {"time": time, "i(vvdd)": -np.array([0.0, 1.0, 1.0, 0.0]), "i(vvdda)": np.zeros(4)}
    assert check.average_power(table, (0.5, 2.5), 2.0, 2.0) == pytest.approx(2.0 * (0.375 + 1.0 + 0.375) / 2.0)
