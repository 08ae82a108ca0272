"""Read static noise margin geometry"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from homram import snm
from homram.table import InputError
from records import VDD, run_post, write_table

FORCED = np.linspace(-0.1 * VDD, 1.1 * VDD, 601)
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def step(trip, x):
    return np.where(x < trip, VDD, 0.0)


def ideal_steps(trip_a, trip_b):
    """Return half curves of two ideal inverters, as polylines with vertical edges."""
    curve_a = (np.array([-0.18, trip_a, trip_a, 1.98]), np.array([VDD, VDD, 0.0, 0.0]))
    curve_b = (np.array([VDD, VDD, 0.0, 0.0]), np.array([-0.18, trip_b, trip_b, 1.98]))
    return curve_a, curve_b


def ramp_inverter(low, x):
    """Inverter at VDD below low, 0 above VDD - low, linear between."""
    return np.interp(x, [low, VDD - low], [VDD, 0.0])


def tanh_inverter(gain, trip, x):
    return VDD / 2 * (1 - np.tanh(gain * (x - trip)))


def write_sweeps(folder, curve_q, curve_qb):
    """Write the two sweep files as the bench does."""
    for name, (q, qb), forced in (("rsnm_q.txt", curve_q, curve_q[0]), ("rsnm_qb.txt", curve_qb, curve_qb[1])):
        write_table(folder / name, snm.COLUMNS, [forced / VDD, q, qb])


def run_main(folder, monkeypatch, capsys):
    code, figures, output = run_post(lambda: snm.main(["rsnm"]), folder, monkeypatch, capsys, vdd=VDD)
    return code, figures, output.err


def largest_square_reference(upper, lower_inverse, low, high):
    """Largest square between y = upper(x) above and x = lower_inverse(y) to its left, by root finding.

    The lower-left corner sits on the second curve at height y0, the
    upper-right corner on the first; the side is maximised over y0.
    """
    def side(y0):
        x0 = lower_inverse(y0)
        gap = lambda s: upper(x0 + s) - (y0 + s)
        if gap(0.0) <= 0:
            return 0.0
        return brentq(gap, 0.0, VDD)

    best = minimize_scalar(lambda y0: -side(y0), bounds=(low, high), method="bounded",
                           options={"xatol": 1e-7})
    return -best.fun


# Closed-form cases

def test_ideal_steps_give_rectangle_squares():
    curve_a, curve_b = ideal_steps(0.8, 1.1)
    first, second = snm.lobe_squares(curve_a, curve_b)
    assert first == pytest.approx(0.7, abs=1e-9)
    assert second == pytest.approx(1.0, abs=1e-9)


def test_curves_in_either_order():
    curve_a, curve_b = ideal_steps(0.8, 1.1)
    assert snm.lobe_squares(curve_b, curve_a) == pytest.approx(snm.lobe_squares(curve_a, curve_b), abs=1e-9)


def test_mirrored_steps_swap_lobes():
    curve_a, curve_b = ideal_steps(1.0, 0.7)
    first, second = snm.lobe_squares(curve_a, curve_b)
    assert first == pytest.approx(1.0, abs=1e-9)
    assert second == pytest.approx(0.7, abs=1e-9)


def test_symmetric_ramp_inverters():
    # With a slope steeper than -1 the square spans (0, VDD - low) to (low, VDD).
    low = 0.54
    curve_q = (FORCED, ramp_inverter(low, FORCED))
    curve_qb = (ramp_inverter(low, FORCED), FORCED)
    first, second = snm.lobe_squares(curve_q, curve_qb)
    assert first == pytest.approx(low, abs=1e-9)
    assert second == pytest.approx(low, abs=1e-9)


def test_tanh_inverters_against_root_finding():
    gain, trip_a, trip_b = 8.0, 0.8, 1.0
    curve_q = (FORCED, tanh_inverter(gain, trip_a, FORCED))
    fine = np.linspace(-0.1 * VDD, 1.1 * VDD, 6001)
    curve_qb = (tanh_inverter(gain, trip_b, fine), fine)
    first, second = snm.lobe_squares(curve_q, curve_qb)

    # upper-left lobe: below qb = f_a(q), right of q = f_b(qb)
    upper_left = largest_square_reference(
        lambda x: tanh_inverter(gain, trip_a, x), lambda y: tanh_inverter(gain, trip_b, y), 0.0, VDD)
    # lower-right lobe, the same with q and qb exchanged
    lower_right = largest_square_reference(
        lambda x: tanh_inverter(gain, trip_b, x), lambda y: tanh_inverter(gain, trip_a, y), 0.0, VDD)
    assert upper_left != pytest.approx(lower_right, abs=0.02)
    assert first == pytest.approx(upper_left, abs=1e-3)
    assert second == pytest.approx(lower_right, abs=1e-3)


def test_single_crossing_gives_zero():
    # q's inverter never pulls qb below 1.0 V, so only one state survives
    curve_q = (FORCED, 1.0 + 0.8 * (1 - np.tanh(8 * (FORCED - 0.9))) / 2)
    curve_qb = (tanh_inverter(8.0, 0.9, FORCED), FORCED)
    assert snm.lobe_squares(curve_q, curve_qb) == (0.0, 0.0)


def test_rising_curve_is_refused():
    curve_a, curve_b = ideal_steps(0.8, 1.1)
    rising = (FORCED, FORCED)
    with pytest.raises(InputError):
        snm.lobe_squares(rising, curve_b)


# Post script

def test_main_prints_smaller_lobe(tmp_path, monkeypatch, capsys):
    curve_q = (FORCED, step(0.72, FORCED))
    curve_qb = (step(1.08, FORCED), FORCED)
    write_sweeps(tmp_path, curve_q, curve_qb)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    # squares of 0.72 and 1.08 V, within one sweep step
    assert figures["lobe_low_q_mv"] == pytest.approx(720, abs=4)
    assert figures["lobe_high_q_mv"] == pytest.approx(1080, abs=4)
    assert figures["rsnm_mv"] == pytest.approx(720, abs=4)


@pytest.mark.parametrize("trips, expected", [((0.9, 1.26), (540, 900)), ((1.26, 0.9), (900, 540))])
def test_main_lobes_both_orders(tmp_path, monkeypatch, capsys, trips, expected):
    curve_q = (FORCED, step(trips[0], FORCED))
    curve_qb = (step(trips[1], FORCED), FORCED)
    write_sweeps(tmp_path, curve_q, curve_qb)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["lobe_low_q_mv"] == pytest.approx(expected[0], abs=4)
    assert figures["lobe_high_q_mv"] == pytest.approx(expected[1], abs=4)
    assert figures["rsnm_mv"] == pytest.approx(min(expected), abs=4)


def test_truncated_sweep_fails(tmp_path, monkeypatch, capsys):
    keep = FORCED < 0.7 * VDD
    curve_q = (FORCED[keep], ramp_inverter(0.5, FORCED[keep]))
    curve_qb = (ramp_inverter(0.5, FORCED), FORCED)
    write_sweeps(tmp_path, curve_q, curve_qb)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "rsnm_mv" not in figures
    assert "short of both rails" in error


def test_sweep_with_few_points_fails(tmp_path, monkeypatch, capsys):
    coarse = np.linspace(-0.1 * VDD, 1.1 * VDD, 40)
    write_sweeps(tmp_path, (coarse, ramp_inverter(0.5, coarse)), (ramp_inverter(0.5, coarse), coarse))
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "rsnm_mv" not in figures


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    write_sweeps(tmp_path, (FORCED, ramp_inverter(0.5, FORCED)), (ramp_inverter(0.5, FORCED), FORCED))
    (tmp_path / "rsnm_qb.txt").unlink()
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in error


@pytest.mark.parametrize("case", ["garbled_header.txt", "garbled_row.txt", "empty.txt"])
def test_garbled_file_fails(tmp_path, monkeypatch, capsys, case):
    write_sweeps(tmp_path, (FORCED, ramp_inverter(0.5, FORCED)), (ramp_inverter(0.5, FORCED), FORCED))
    (tmp_path / "rsnm_q.txt").write_text((CASES / case).read_text())
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "rsnm_mv" not in figures


def test_missing_supply_fails(tmp_path, monkeypatch, capsys):
    write_sweeps(tmp_path, (FORCED, ramp_inverter(0.5, FORCED)), (ramp_inverter(0.5, FORCED), FORCED))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert snm.main(["rsnm"]) != 0


# Hold bench

RETENTION = 0.7
HOLD_FORCED = np.linspace(-0.1 * RETENTION, 1.1 * RETENTION, 601)


def hold_step(trip, x):
    return np.where(x < trip, RETENTION, 0.0)


def hold_ramp(low, x):
    """Inverter at the retention level below low, 0 above the level less low, linear between."""
    return np.interp(x, [low, RETENTION - low], [RETENTION, 0.0])


def write_hold_sweeps(folder, curve_q, curve_qb, supply_q=RETENTION, supply_qb=RETENTION):
    """Write the two hold sweep files as the bench does, with the cell supply last."""
    columns = snm.COLUMNS + [snm.SUPPLY_COLUMN]
    for name, (q, qb), forced, supply in (("ret_hold_q.txt", curve_q, curve_q[0], supply_q),
                                          ("ret_hold_qb.txt", curve_qb, curve_qb[1], supply_qb)):
        write_table(folder / name, columns, [forced / RETENTION, q, qb, np.full(len(q), supply)])


def symmetric_hold(folder, low=0.21):
    write_hold_sweeps(folder, (HOLD_FORCED, hold_ramp(low, HOLD_FORCED)), (hold_ramp(low, HOLD_FORCED), HOLD_FORCED))


def run_hold(folder, monkeypatch, capsys):
    # SIGNOFF_VDD stays at the normal supply, which the hold figure must not use
    code, figures, output = run_post(lambda: snm.main(["ret_hold"]), folder, monkeypatch, capsys, vdd=VDD)
    return code, figures, output.err


def test_hold_ramp_inverters_give_known_square(tmp_path, monkeypatch, capsys):
    # With a slope steeper than -1 both squares have the side low.
    symmetric_hold(tmp_path, low=0.21)
    code, figures, _ = run_hold(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["supply_mv"] == pytest.approx(700, abs=0.1)
    assert figures["lobe_low_q_mv"] == pytest.approx(210, abs=0.1)
    assert figures["lobe_high_q_mv"] == pytest.approx(210, abs=0.1)
    assert figures["hold_mv"] == pytest.approx(210, abs=0.1)
    assert "rsnm_mv" not in figures


def test_hold_steps_give_smaller_lobe(tmp_path, monkeypatch, capsys):
    # Steps at 0.25 and 0.45 V leave squares of 0.25 and 0.45 V.
    write_hold_sweeps(tmp_path, (HOLD_FORCED, hold_step(0.25, HOLD_FORCED)), (hold_step(0.45, HOLD_FORCED), HOLD_FORCED))
    code, figures, _ = run_hold(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["lobe_low_q_mv"] == pytest.approx(250, abs=2)
    assert figures["lobe_high_q_mv"] == pytest.approx(450, abs=2)
    assert figures["hold_mv"] == pytest.approx(250, abs=2)


def test_hold_single_crossing_gives_zero(tmp_path, monkeypatch, capsys):
    # q's inverter never pulls qb below 0.4 V, so only one state survives
    curve_q = (HOLD_FORCED, 0.4 + 0.3 * (1 - np.tanh(20 * (HOLD_FORCED - 0.35))) / 2)
    curve_qb = (RETENTION / 2 * (1 - np.tanh(20 * (HOLD_FORCED - 0.35))), HOLD_FORCED)
    write_hold_sweeps(tmp_path, curve_q, curve_qb)
    code, figures, _ = run_hold(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["hold_mv"] == 0.0
    assert "lobe_low_q_mv" not in figures


@pytest.mark.parametrize("name", ["ret_hold_q.txt", "ret_hold_qb.txt"])
def test_hold_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    symmetric_hold(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in error
    assert "hold_mv" not in figures


def test_hold_does_not_read_read_sweeps(tmp_path, monkeypatch, capsys):
    write_sweeps(tmp_path, (FORCED, ramp_inverter(0.5, FORCED)), (ramp_inverter(0.5, FORCED), FORCED))
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in error
    assert "hold_mv" not in figures


def test_hold_without_supply_column_fails(tmp_path, monkeypatch, capsys):
    symmetric_hold(tmp_path)
    curve = (HOLD_FORCED, hold_ramp(0.21, HOLD_FORCED))
    write_table(tmp_path / "ret_hold_q.txt", snm.COLUMNS, [HOLD_FORCED / RETENTION, *curve])
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "columns" in error
    assert "hold_mv" not in figures


def test_hold_moving_supply_fails(tmp_path, monkeypatch, capsys):
    symmetric_hold(tmp_path)
    curve = (HOLD_FORCED, hold_ramp(0.21, HOLD_FORCED))
    supply = np.linspace(RETENTION, RETENTION - 0.05, len(HOLD_FORCED))
    write_table(tmp_path / "ret_hold_q.txt", snm.COLUMNS + [snm.SUPPLY_COLUMN],
                [HOLD_FORCED / RETENTION, *curve, supply])
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "cell supply moves" in error
    assert "hold_mv" not in figures


def test_hold_sweeps_at_two_levels_fail(tmp_path, monkeypatch, capsys):
    write_hold_sweeps(tmp_path, (HOLD_FORCED, hold_ramp(0.21, HOLD_FORCED)), (hold_ramp(0.21, HOLD_FORCED), HOLD_FORCED),
                      supply_qb=0.6)
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "two sweeps" in error
    assert "hold_mv" not in figures


@pytest.mark.parametrize("supply", [0.0, -0.7])
def test_hold_supply_not_positive_fails(tmp_path, monkeypatch, capsys, supply):
    write_hold_sweeps(tmp_path, (HOLD_FORCED, hold_ramp(0.21, HOLD_FORCED)), (hold_ramp(0.21, HOLD_FORCED), HOLD_FORCED),
                      supply_q=supply, supply_qb=supply)
    code, figures, _ = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "hold_mv" not in figures


def test_hold_sweep_short_of_supply_fails(tmp_path, monkeypatch, capsys):
    # the sweeps stop at 0.7 V but record a cell supply of 0.8 V
    symmetric = (HOLD_FORCED, hold_ramp(0.21, HOLD_FORCED)), (hold_ramp(0.21, HOLD_FORCED), HOLD_FORCED)
    write_hold_sweeps(tmp_path, *symmetric, supply_q=0.8, supply_qb=0.8)
    code, figures, error = run_hold(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "short of both rails" in error
    assert "hold_mv" not in figures


def test_hold_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm.main(["ret_hold"]) != 0
    assert "hold_mv" not in capsys.readouterr().out


@pytest.mark.parametrize("argv", [[], ["hold"], ["rsnm", "ret_hold"]])
def test_unknown_bench_fails(argv, capsys):
    assert snm.main(argv) != 0
    assert "usage" in capsys.readouterr().err
