"""Retention: the macro started from its solved retention state"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from homram.check import DOUT_COLUMNS, DOUT_FILE, check_reads
from homram.deck import inline, subcircuits
from homram.pattern import BITS, COLUMNS, PINS, ROWS, SELECTS, include_text, sequence_for, storage_nodes
from homram.sense import simulate, spiceinit, usage_line
from homram.table import InputError, crossings, env_float, read_table, run_dir

BENCH = "retention"
CELLS = ROWS * COLUMNS
STATE_DECK = "ret_state.sp"
MACRO_DECK = "ret_macro.sp"
RAILS_FILE = "rails.txt"
RAILS_NODES = ["v(xdut.vddar)", "v(xdut.vddp)", "v(xdut.reton)", "i(vvdd)", "i(vvdda)"]
CELLS_FILE = "cells_{part}.txt"
# storage nodes per .save and wrdata line
CELLS_PER_FILE = 64

# a settled window: rails within 1 mV across it, current halves within 2 %
DRIFT_LIMIT = 1e-3
HALVES_LIMIT = 0.02
# rails back within 2 % of their supplies
RETURN_FRACTION = 0.98
# DOUT is held at 0 V in retention
DOUT_FRACTION = 0.1
# the exit stretch with the clock stopped, over which inrush is integrated
INRUSH_SPAN = 40e-9
# time step ceiling: nothing switches in the window, and every input edge is a breakpoint
STEP_CEILING = 100e-9

STATE_VALUE = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$")

# sequencer registers set by .ic: the reset released, fast mode and PD registered,
# input registers cleared. Each entry names the two slave-latch nodes that
# hold the flip-flop's output high.
HIGH_SLAVE = {
    "sky130_fd_sc_hd__dfrtp_1": ("a_1108_47#", "a_1283_21#"),
    "sky130_fd_sc_hd__dfxtp_1": ("a_891_413#", "a_1059_315#"),
}
REGISTERS_HIGH = {"release_meta", "released", "mode_q", "pd_q"}
REGISTERS_LOW = {"RA0", "RA1", "RA2", "RA3", "CA0", "CA1", "D0", "D1", "D2", "D3", "WRITE"}


# decks

def state_deck(header, netlist):
    """Return the DC deck of the clamp and the array in retention."""
    return f"""* homram retention state
.include {header}
.include {netlist}

* supplies, the array switch held off
vvdda vdda 0 {{vdda}}
vvdd vdd 0 {{vdd}}
xasw vdda vddar vdd arrswitch

* One cell with its wordline and bitlines at VSS, as VDDP is drained in
* retention. The other 255 cells carry the same state and draw what it draws.
vcell vddar cell_supply 0
xcell 0 0 0 cell_supply 0 bitcell
fcells vddar 0 vcell {CELLS - 1}

* Start Newton between the rails: from q at VDDA it found the metastable
* point at fs and 85 C.
.nodeset v(vddar)={{vdda/2}} v(xcell.q)={{vdda/2}} v(xcell.qb)=0

.control
op
let array_na = -i(vvdda) * 1e9
print v(vddar) v(xcell.q) v(xcell.qb) array_na
.endc

.end
"""


def read_state(folder):
    """Return VDDAR and the two storage levels from the state deck's log."""
    values = {}
    for line in (folder / STATE_DECK.replace(".sp", ".log")).read_text().splitlines():
        match = STATE_VALUE.match(line.strip())
        if match:
            values[match.group(1).lower()] = match.group(2)
    state = {}
    for key, name in [("v(vddar)", "vddar"), ("v(xcell.q)", "high"), ("v(xcell.qb)", "low"), ("array_na", "array_na")]:
        if key not in values:
            raise InputError(f"state deck printed no {key}")
        try:
            state[name] = float(values[key])
        except ValueError:
            raise InputError(f"state deck printed {key} = {values[key]!r}") from None
    if not state["low"] < state["vddar"] / 2 < state["high"]:
        raise InputError(f"the solved cell lost its state (q {state['high']:.4f} V, qb {state['low']:.4f} V)")
    return state


def register_lines(sequencer):
    """Return .ic lines for the sequencer's flip-flops, found by the nets that they drive."""
    entries = []
    found = set()
    for line in Path(sequencer).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or fields[-1] not in HIGH_SLAVE:
            continue
        instance, output = fields[0], fields[-2]
        if output not in REGISTERS_HIGH | REGISTERS_LOW:
            continue
        found.add(output)
        high, low = HIGH_SLAVE[fields[-1]]
        if output not in REGISTERS_HIGH:
            high, low = low, high
        entries += [f"v(xdut.xseq.{instance}.{high})={{vdd}}", f"v(xdut.xseq.{instance}.{low})=0"]
        net = f"xdut.{output.lower()}" if output in REGISTERS_LOW else f"xdut.xseq.{output}"
        entries.append(f"v({net})={{vdd}}" if output in REGISTERS_HIGH else f"v({net})=0")
    missing = (REGISTERS_HIGH | REGISTERS_LOW) - found
    if missing:
        raise InputError(f"no flip-flop drives {', '.join(sorted(missing))} in {sequencer}")
    return [".ic " + " ".join(entries[start:start + 4]) for start in range(0, len(entries), 4)]


def control_lines(sequence):
    """Return .ic lines for the supplies, the input pins at their first levels and the switch and clamp controls.

    A supply left at VSS by uic would step up in the first picosecond and
    couple into VDDP and VDDAR through the switches' drain junctions.
    """
    first = sequence.cycles[0]
    entries = ["v(vdd)={vdd}", "v(vdda)={vdda}", "v(vbench)={vdd}"]
    entries += [f"v({pin})={'{vdd}' if pin != 'clk' and first.level(pin) else '0'}" for pin in PINS]
    entries += ["v(xdut.reton)={vdd}", "v(xdut.retcl)={vdd}", "v(xdut.xpsw.gate)={vdd}", "v(xdut.xpsw.retonb)=0"]
    return [".ic " + " ".join(entries[start:start + 4]) for start in range(0, len(entries), 4)]


def drained_nodes():
    """Return the bitlines and data lines, which sit at VSS with VDDP drained."""
    nodes = []
    for bit in range(BITS):
        nodes += [f"xdut.xbank.xarr.xs{bit}_dl", f"xdut.xbank.xarr.xs{bit}_dlb"]
        for select in range(SELECTS):
            nodes += [f"xdut.xbank.xarr.xs{bit}_xc{select}_bl", f"xdut.xbank.xarr.xs{bit}_xc{select}_blb"]
    return nodes


def cell_nodes():
    return [node for row in range(ROWS) for column in range(COLUMNS) for node in storage_nodes(row, column)]


def macro_deck(root, header, netlist, state, sequence):
    """Return the deck of the macro started in retention."""
    defined = subcircuits(Path(netlist).read_text())
    macro = "\n".join(["* from netlist/homram.spice"] + inline("netlist/homram.spice", root, defined=defined))
    rails = [f"v(xdut.vddar)={state['vddar']:.6f}", "v(xdut.vddp)=0"] + [f"v({node})=0" for node in drained_nodes()]
    rail_lines = [".ic " + " ".join(rails[start:start + 4]) for start in range(0, len(rails), 4)]
    registers = register_lines(Path(root) / "build/rtl/sequencer.spice")
    nodes = cell_nodes()
    parts = [" ".join(f"v({node})" for node in nodes[start:start + CELLS_PER_FILE])
             for start in range(0, len(nodes), CELLS_PER_FILE)]
    dout = " ".join(DOUT_COLUMNS[1:])
    rails_nodes = " ".join(RAILS_NODES)
    return "\n".join([
        "* homram retention",
        f".include {header}",
        f".include {netlist}",
        macro,
        f".include {root}/bench/common/harness.sp",
        f".include {BENCH}.inc",
        "",
        "* retention state: rails, drained lines, registers, pins and controls",
        *rail_lines,
        *registers,
        *control_lines(sequence),
        "",
        f".save {dout} {rails_nodes}",
        *[f".save {part}" for part in parts],
        "",
        "* Start with uic from the .ic state. Every node left out sits at VSS,",
        "* as it does in retention, or follows a set node within picoseconds.",
        "* An operating point took 94 s of dynamic gmin stepping at sf. The",
        "* ceiling only bounds the window, where nothing switches.",
        "* Gear, because the trapezoidal rule rang by 160 nA from step to step",
        "* about a supply current of a few nA there.",
        ".option method=gear",
        f".tran 0.1n {{stim_stop}} 0 {STEP_CEILING * 1e9:g}n uic",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {DOUT_FILE} {dout}",
        f"wrdata {RAILS_FILE} {rails_nodes}",
        *[f"wrdata {CELLS_FILE.format(part=index)} {part}" for index, part in enumerate(parts)],
        usage_line(root, BENCH),
        ".endc",
        "",
        ".end",
        "",
    ])


def run_decks(folder, root):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    (folder / ".spiceinit").write_text(spiceinit(root))

    # solve the retention state
    simulate(folder, STATE_DECK, state_deck(header, netlist))
    state = read_state(folder)

    # start the macro from it
    sequence = sequence_for(BENCH)
    text = include_text(sequence, level_high=f"{state['high']:.6f}", low=f"{state['low']:.6f}")
    (folder / f"{BENCH}.inc").write_text(text)
    simulate(folder, MACRO_DECK, macro_deck(root, header, netlist, state, sequence))
    return state


# figures

def average(time, values, start, end):
    """Return the time average of a sampled signal between start and end."""
    inside = (time > start) & (time < end)
    moments = np.concatenate([[start], time[inside], [end]])
    samples = np.interp(moments, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments)) / (end - start))


def window_figures(rails, window, vdd):
    """Return the settled window's current, level and drift, or raise InputError if it is not settled."""
    time = rails["time"]
    start, end = window
    middle = (start + end) / 2
    supply = -(rails["i(vvdd)"] + rails["i(vvdda)"])
    first = average(time, supply, start, middle)
    second = average(time, supply, middle, end)
    level = lambda node, moment: float(np.interp(moment, time, rails[node]))
    drift_array = level("v(xdut.vddar)", end) - level("v(xdut.vddar)", start)
    drift_periphery = level("v(xdut.vddp)", end) - level("v(xdut.vddp)", start)
    halves = abs(second - first) / abs(second) if second else float("inf")
    figures = {
        "ret_current_na": average(time, supply, start, end) * 1e9,
        "ret_current_vdd_na": -average(time, rails["i(vvdd)"], start, end) * 1e9,
        "ret_current_vdda_na": -average(time, rails["i(vvdda)"], start, end) * 1e9,
        "ret_level_v": level("v(xdut.vddar)", end),
        "vddp_level_mv": level("v(xdut.vddp)", end) * 1e3,
        "vddar_drift_mv": drift_array * 1e3,
        "vddp_drift_mv": drift_periphery * 1e3,
        "halves_pct": halves * 100,
    }
    reasons = []
    if abs(drift_array) >= DRIFT_LIMIT:
        reasons.append(f"VDDAR moved {drift_array * 1e3:.3f} mV")
    if abs(drift_periphery) >= DRIFT_LIMIT:
        reasons.append(f"VDDP moved {drift_periphery * 1e3:.3f} mV")
    if halves >= HALVES_LIMIT:
        reasons.append(f"the current's halves differ by {halves * 100:.2f} %")
    if reasons:
        raise InputError("the retention window is not settled: " + ", ".join(reasons))
    return figures


def exit_figures(rails, window, vdd, vdda, restart=None):
    """Return the rails' return time after RETON falls, and the inrush through each switch.

    A rail counts as back at its last rise through 98 % of its supply before
    the clock restarts. A rail still below that level then counts as back at
    its first rise through it after the restart, so a slow rail gives a long
    time rather than no figure.
    """
    time = rails["time"]
    falls = [moment for moment, direction in crossings(time, rails["v(xdut.reton)"], vdd / 2)
             if direction < 0 and moment > window[1]]
    if not falls:
        raise InputError("RETON never falls after the window")
    exit_time = falls[0]
    if time[-1] < exit_time + INRUSH_SPAN:
        raise InputError("the record ends before the exit stretch does")
    restart = exit_time + INRUSH_SPAN if restart is None else restart
    span = (time >= exit_time) & (time <= exit_time + INRUSH_SPAN)

    figures = {}
    for node, supply, name in [("v(xdut.vddar)", vdda, "vddar"), ("v(xdut.vddp)", vdd, "vddp")]:
        target = RETURN_FRACTION * supply
        after = time >= exit_time
        rises = [moment for moment, direction in crossings(time[after], rails[node][after], target) if direction > 0]
        before = [moment for moment in rises if moment <= restart]
        if float(np.interp(restart, time, rails[node])) >= target and before:
            back = before[-1]
        elif rises and rises[-1] > restart:
            back = next(moment for moment in rises if moment > restart)
        else:
            raise InputError(f"{node} never comes back within 2 % of its supply after the exit")
        figures[f"wake_{name}_ns"] = (back - exit_time) * 1e9
    figures["wake_ns"] = max(figures["wake_vddar_ns"], figures["wake_vddp_ns"])

    for current, name in [("i(vvdda)", "array"), ("i(vvdd)", "periphery")]:
        drawn = -rails[current][span]
        moments = time[span]
        figures[f"inrush_{name}_peak_ma"] = float(np.max(drawn)) * 1e3
        figures[f"inrush_{name}_pc"] = float(np.sum((drawn[1:] + drawn[:-1]) / 2 * np.diff(moments))) * 1e12

    # supply current once the rails are back, clamps still on and the clock stopped
    settled = (exit_time + INRUSH_SPAN - 5e-9, exit_time + INRUSH_SPAN)
    figures["exit_idle_vdd_ua"] = -average(time, rails["i(vvdd)"], *settled) * 1e6
    return figures


def cell_errors(folder, sequence, moment):
    """Return the wrong cells at one moment, each a message."""
    nodes = cell_nodes()
    levels = {}
    for index, start in enumerate(range(0, len(nodes), CELLS_PER_FILE)):
        part = nodes[start:start + CELLS_PER_FILE]
        table = read_table(folder / CELLS_FILE.format(part=index), ["time"] + [f"v({node})" for node in part])
        for node in part:
            levels[f"v({node})"] = float(np.interp(moment, table["time"], table[f"v({node})"]))
    messages = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = (levels[f"v({node})"] for node in storage_nodes(row, column))
            stored = 1 if q > qb else 0
            if stored != sequence.array[row][column]:
                messages.append(f"cell ({row}, {column}) holds {stored} at {moment * 1e6:.2f} us "
                                f"(q {q:.3f} V, qb {qb:.3f} V)")
    return messages


def dout_errors(dout, window, vdd):
    """Return the DOUT bits that rise above a tenth of VDD in the window."""
    inside = (dout["time"] >= window[0]) & (dout["time"] <= window[1])
    messages = []
    for bit in range(BITS):
        peak = float(np.max(dout[f"v(dout{bit})"][inside]))
        if peak > DOUT_FRACTION * vdd:
            messages.append(f"DOUT{bit} reaches {peak:.3f} V in retention")
    return messages


def evaluate(folder, vdd, vdda, state):
    sequence = sequence_for(BENCH)
    rails = read_table(folder / RAILS_FILE, ["time"] + RAILS_NODES)
    dout = read_table(folder / DOUT_FILE, DOUT_COLUMNS)
    figures = {"v_ret_solved_v": state["vddar"], "array_solved_na": state["array_na"]}
    figures.update(window_figures(rails, sequence.window, vdd))
    restart = min(sequence.edge_time(edge) for edge, cycle in enumerate(sequence.cycles)
                  if cycle.clock and sequence.edge_time(edge) > sequence.window[1])
    figures.update(exit_figures(rails, sequence.window, vdd, vdda, restart))

    # count the wrong cells, DOUT bits and reads
    messages = cell_errors(folder, sequence, sequence.window[1])
    messages += dout_errors(dout, sequence.window, vdd)
    read_errors, checked, read_messages = check_reads(dout, sequence, vdd)
    messages += read_messages
    figures["errors"] = len(messages) - len(read_messages) + read_errors
    figures["reads"] = checked
    return figures, messages


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    simulating = argv != ["--evaluate"]
    try:
        folder = run_dir()
        vdd = env_float("SIGNOFF_VDD")
        vdda = env_float("SIGNOFF_VDDA")
        root = Path.cwd().resolve()
        if simulating:
            state = run_decks(folder, root)
        else:
            state = read_state(folder)
        print(f"reading retention runs from {folder}")
        figures, messages = evaluate(folder, vdd, vdda, state)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for message in messages:
        print(message)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
