"""Write margin by wordline sweep"""

import numpy as np
import pytest

from homram import wm
from records import VDD, run_post, write_table

RAMP = 600e-9
TOP = 1.2 * VDD


def wordline(time):
    return np.interp(time, [0, 10e-9, 610e-9, 620e-9, 650e-9, 1250e-9, 1260e-9, 1270e-9],
                     [0, 0, TOP, 0, 0, TOP, 0, 0])


def flip_time(start, level):
    return start + RAMP * level / TOP


def record(path, flip_q=1.25, flip_qb=1.30, falling=False, start_q=VDD):
    """Write wm.txt: q written low in the first ramp, qb in the second, at these wordline levels."""
    time = np.arange(0, 1270e-9, 0.5e-9)
    bl = np.interp(time, [0, 630e-9, 635e-9, 1270e-9], [0, 0, VDD, VDD])
    blb = VDD - bl

    # q: start high, fall at the first flip, rise at the second
    q_points = [(0.0, start_q)]
    if flip_q is not None:
        first = flip_time(10e-9, flip_q) if not falling else 615e-9
        q_points += [(first - 0.5e-9, start_q), (first + 0.5e-9, 0.0)]
    if flip_qb is not None:
        second = flip_time(650e-9, flip_qb)
        q_points += [(second - 0.5e-9, q_points[-1][1]), (second + 0.5e-9, VDD)]
    q_points.append((1270e-9, q_points[-1][1]))
    q = np.interp(time, *zip(*q_points))
    write_table(path / "wm.txt", wm.COLUMNS, [time, wordline(time), bl, blb, q, VDD - q])


def run_main(folder, monkeypatch, capsys):
    code, figures, output = run_post(wm.main, folder, monkeypatch, capsys, vdd=VDD)
    return code, figures, output.err


@pytest.mark.parametrize("flips, expected", [((1.25, 1.30), (550, 500)), ((1.30, 1.25), (500, 550))])
def test_worse_side_both_orders(tmp_path, monkeypatch, capsys, flips, expected):
    record(tmp_path, *flips)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wm_q_mv"] == pytest.approx(expected[0], abs=2)
    assert figures["wm_qb_mv"] == pytest.approx(expected[1], abs=2)
    assert figures["wm_mv"] == pytest.approx(500, abs=2)


def test_flip_above_vdd_is_negative(tmp_path, monkeypatch, capsys):
    record(tmp_path, 1.25, 1.95)
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["wm_mv"] == pytest.approx(-150, abs=2)


def test_no_flip_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, 1.25, None)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "wm_mv" not in figures
    assert "was not written" in error


def test_flip_on_falling_wordline_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, 1.25, 1.30, falling=True)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "not rising" in error


def test_cell_not_holding_start_value_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path, None, 1.30, start_q=0.0)
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "does not hold" in error


def test_truncated_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    lines = (tmp_path / "wm.txt").read_text().splitlines()
    (tmp_path / "wm.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    code, figures, _ = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "wm_mv" not in figures


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "missing" in error


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    text = (tmp_path / "wm.txt").read_text().splitlines()
    text[100] = text[100][:30]
    (tmp_path / "wm.txt").write_text("\n".join(text) + "\n")
    code, figures, error = run_main(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "fields" in error
