"""Retention bench figures"""

import numpy as np
import pytest

from homram import retention
from homram.table import InputError

VDD = 1.8
VDDA = 1.8


def rails(window_end=10e-6, level=1.14, current=4e-9, drift=0.0, wobble=0.0, back=1e-9):
    """Return a synthetic rails record: a retention window, then both rails back after the exit."""
    time = np.concatenate([np.linspace(0, window_end, 201), window_end + np.linspace(0.1e-9, 60e-9, 600)])
    inside = time <= window_end
    after = np.clip((time - window_end) / back, 0, 1)
    vddar = np.where(inside, level + drift * time / window_end, level + (VDDA - level) * after)
    vddp = np.where(inside, 0.0, VDD * after)
    reton = np.where(inside, VDD, 0.0)
    supply = current * (1 + wobble * (time > window_end / 2))
    ivdd = np.where(inside, -supply / 2, -1e-3 * (after < 1))
    ivdda = np.where(inside, -supply / 2, -0.5e-3 * (after < 1))
    return {"time": time, "v(xdut.vddar)": vddar, "v(xdut.vddp)": vddp, "v(xdut.reton)": reton,
            "i(vvdd)": ivdd, "i(vvdda)": ivdda}


def test_settled_window_figures():
    figures = retention.window_figures(rails(), (2e-6, 10e-6), VDD)
    assert figures["ret_current_na"] == pytest.approx(4.0, rel=1e-3)
    assert figures["ret_level_v"] == pytest.approx(1.14)
    assert abs(figures["vddar_drift_mv"]) < 1e-9


def test_drifting_rail_is_not_settled():
    with pytest.raises(InputError, match="VDDAR moved"):
        retention.window_figures(rails(drift=2e-3), (2e-6, 10e-6), VDD)


def test_unequal_halves_are_not_settled():
    with pytest.raises(InputError, match="halves"):
        retention.window_figures(rails(wobble=0.05), (2e-6, 10e-6), VDD)


def test_exit_figures():
    figures = retention.exit_figures(rails(back=4e-9), (2e-6, 10e-6), VDD, VDDA)
    assert figures["wake_vddp_ns"] == pytest.approx(0.98 * 4, abs=0.15)
    assert figures["wake_ns"] == max(figures["wake_vddar_ns"], figures["wake_vddp_ns"])
    assert figures["inrush_periphery_peak_ma"] == pytest.approx(1.0)


def test_slow_rail_counts_after_the_restart():
    figures = retention.exit_figures(rails(back=50e-9), (2e-6, 10e-6), VDD, VDDA, restart=10e-6 + 40e-9)
    assert figures["wake_vddp_ns"] == pytest.approx(0.98 * 50, abs=0.3)


def test_rail_never_back_fails():
    with pytest.raises(InputError, match="never comes back"):
        retention.exit_figures(rails(back=80e-9), (2e-6, 10e-6), VDD, VDDA, restart=10e-6 + 40e-9)


def test_register_lines(tmp_path):
    netlist = tmp_path / "sequencer.spice"
    lines = [".subckt sequencer CLK RA0 VDD VSS"]
    for index, net in enumerate(sorted(retention.REGISTERS_HIGH)):
        lines.append(f"x{index} CLK d{index} RSTB VSS VSS VDD VDD {net} sky130_fd_sc_hd__dfrtp_1")
    for index, net in enumerate(sorted(retention.REGISTERS_LOW)):
        lines.append(f"x{index + 10} CLK e{index} VSS VSS VDD VDD {net} sky130_fd_sc_hd__dfxtp_1")
    netlist.write_text("\n".join(lines + [".ends"]) + "\n")
    text = " ".join(retention.register_lines(netlist))
    high = sorted(retention.REGISTERS_HIGH)
    assert f"v(xdut.xseq.{high[0]})={{vdd}}" in text and "v(xdut.xseq.x0.a_1108_47#)={vdd}" in text
    assert "v(xdut.ra0)=0" in text and "a_1059_315#)={vdd}" in text


def test_missing_register_fails(tmp_path):
    netlist = tmp_path / "sequencer.spice"
    netlist.write_text(".subckt sequencer CLK VDD VSS\n.ends\n")
    with pytest.raises(InputError, match="no flip-flop drives"):
        retention.register_lines(netlist)


def test_read_state(tmp_path):
    (tmp_path / "ret_state.log").write_text(
        "v(vddar) = 8.5e-01\nv(xcell.q) = 8.49e-01\nv(xcell.qb) = 2.6e-09\narray_na = 6.6e-01\n")
    state = retention.read_state(tmp_path)
    assert state == {"vddar": 0.85, "high": 0.849, "low": 2.6e-09, "array_na": 0.66}


def test_metastable_state_fails(tmp_path):
    (tmp_path / "ret_state.log").write_text(
        "v(vddar) = 5.8e-01\nv(xcell.q) = 4.36e-01\nv(xcell.qb) = 4.36e-01\narray_na = 5e+03\n")
    with pytest.raises(InputError, match="lost its state"):
        retention.read_state(tmp_path)


def test_missing_state_value_fails(tmp_path):
    (tmp_path / "ret_state.log").write_text("v(vddar) = 8.5e-01\n")
    with pytest.raises(InputError, match="printed no"):
        retention.read_state(tmp_path)


def test_dout_above_zero_in_retention_is_an_error():
    time = np.linspace(0, 10e-6, 11)
    dout = {"time": time, **{f"v(dout{bit})": np.zeros(11) for bit in range(4)}}
    assert retention.dout_errors(dout, (2e-6, 10e-6), VDD) == []
    dout["v(dout2)"] = np.where(time > 5e-6, 0.5, 0.0)
    assert len(retention.dout_errors(dout, (2e-6, 10e-6), VDD)) == 1


def test_control_lines_hold_the_switches_off():
    text = " ".join(retention.control_lines(retention.sequence_for("retention")))
    for entry in ["v(vdd)={vdd}", "v(vdda)={vdda}", "v(ret)={vdd}", "v(pd)={vdd}", "v(rstb)={vdd}", "v(clk)=0",
                  "v(xdut.reton)={vdd}", "v(xdut.xpsw.gate)={vdd}"]:
        assert entry in text
