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
    code, figures, output = run_post(snm.main, folder, monkeypatch, capsys, vdd=VDD)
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
    assert snm.main() != 0
