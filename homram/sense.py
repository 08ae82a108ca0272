"""Sense margin: data-line split at sense enable less the sense-amplifier offset"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from homram.deck import inline, subcircuits
from homram.pattern import BITS, include_text, sequence_for
from homram.table import InputError, crossings, env_float, interpolate, read_table, run_dir

SPLIT_READS = {"split_read0": "sense_read0", "split_read1": "sense_read1"}
DATA_LINES = [(f"v(xdut.xbank.xarr.xs{bit}_dl)", f"v(xdut.xbank.xarr.xs{bit}_dlb)") for bit in range(BITS)]
SPLIT_NODES = ["v(xdut.xbank.sae)"] + [node for pair in DATA_LINES for node in pair]
SPLIT_COLUMNS = ["time"] + SPLIT_NODES
OFFSET_FILE = "offset_steps.txt"
INSTANCES = 32
# Two alike instances, since ngspice indexes no vector of one
SYSTEMATIC_INSTANCES = 2
SIGMAS = 4
RAIL_FRACTION = 0.2

# bisection of each instance's offset
LIMIT = 0.08
STEPS = 10
PROBE_TOLERANCE = 1e-6
COMMON_MODE_DROP = 0.045

# offset deck timing: a preset pulse, then a measuring pulse
PRESET_RISE = 0.5e-9
INPUT_CHANGE = 3.4e-9
MEASURE_RISE = 4.9e-9
SAE_WIDTH = 2.4e-9
PRESET_SAMPLE = 4.7e-9
DECISION_SAMPLE = 8.9e-9
GRID = 0.1e-9
# relative tolerance of the offset deck, a tenth of the default
RELTOL = 1e-4

SIMULATOR = "ngspice"

# an error line of ngspice or of a deck, not a figure such as "errors = 0"
ERROR_LINE = re.compile(r"^\s*error(?!s\s*=)", re.IGNORECASE)

# One sense amplifier on the data lines of a slice: the selected mux leg fed
# from the bitline inputs, three unselected legs on precharged bitlines, the
# data-line precharge and write driver switched off, and the wire.
SENSE_SLICE = [
    ".subckt offset_slice BL BLB SAE DOUT VDD VSS",
    "xmux0 BL BLB DL DLB VDD VSS VDD VSS colmux",
    "xmux1 VDD VDD DL DLB VSS VDD VDD VSS colmux",
    "xmux2 VDD VDD DL DLB VSS VDD VDD VSS colmux",
    "xmux3 VDD VDD DL DLB VSS VDD VDD VSS colmux",
    "xdpre DL DLB VDD VDD precharge",
    "xwd DL DLB VSS VSS VDD VSS wdriver",
    "xsa DL DLB SAE DOUT VDD VSS senseamp",
    "* data-line wire of the drawn slice, less the sense amplifier's own",
    "cdl DL VSS 13.7f",
    "cdlb DLB VSS 13.4f",
    "* DOUT wire and a flip-flop D input",
    "cdout DOUT VSS 7f",
    ".ends offset_slice",
]


def signed_split(table, sequence, label, vdd):
    """Return the smallest DL - DLB over the four bits at SAE rising in one read, positive when it favours the stored bit."""
    read = sequence.labelled()[label]
    start = sequence.edge_time(read.edge)
    end = sequence.stop_time()
    time = table["time"]
    if not (time[0] <= start and end <= time[-1]):
        raise InputError(f"record ends before the read {label} at {start:.4e} s")

    # find the one SAE rise in the read's access
    rises = [
        moment
        for moment, direction in crossings(time, table["v(xdut.xbank.sae)"], vdd / 2)
        if direction > 0 and start < moment < end
    ]
    if len(rises) != 1:
        raise InputError(f"SAE rises {len(rises)} times in the access of read {label}, expected once")

    # sign each bit's split by the bit stored
    splits = []
    for bit, (dl, dlb) in enumerate(DATA_LINES):
        split = interpolate(time, table[dl] - table[dlb], rises[0])
        splits.append(split if (read.value >> bit) & 1 else -split)
    worst = min(range(BITS), key=lambda bit: splits[bit])
    print(f"{sequence.name}: splits {' '.join(f'{1000 * value:.1f}' for value in splits)} mV (bit 0 to 3), least on bit {worst}")
    return splits[worst]


def decide(level, vdd, instance, step, what):
    """Return 0 or 1 for an output level within 20 % of a rail; anything between is an error."""
    if level < RAIL_FRACTION * vdd:
        return 0
    if level > (1 - RAIL_FRACTION) * vdd:
        return 1
    raise InputError(f"instance {instance} undecided ({level:.3f} V) {what} at step {step}")


def read_steps(path, instances=INSTANCES):
    """Return the (probes, presets, levels) arrays of the offset deck's step record, one row per step."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] != "step" or len(words) != 1 + 3 * instances:
            raise InputError(f"{path}:{number}: expected 'step' and {3 * instances} numbers")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise InputError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise InputError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) != STEPS:
        raise InputError(f"{path}: {len(rows)} steps, expected {STEPS}")
    data = np.array(rows)
    return data[:, :instances], data[:, instances:2 * instances], data[:, 2 * instances:]


def offsets(probes, presets, levels, vdd):
    """Return each instance's offset from its bisection.

    Every step presets the instance to 0, then decides on the probe input.
    The probes must follow the bisection of [-LIMIT, LIMIT] that the
    decisions imply, and the offset is the middle of the last interval. An
    instance that decides alike at every step has its offset outside the
    interval, which is an error.
    """
    found = []
    for instance in range(probes.shape[1]):
        low, high = -LIMIT, LIMIT
        decisions = []
        for step in range(STEPS):
            probe = probes[step, instance]
            if abs(probe - (low + high) / 2) > PROBE_TOLERANCE:
                raise InputError(f"instance {instance} probed at {probe:.6f} V in step {step}, "
                                 f"expected {(low + high) / 2:.6f} V")
            if decide(presets[step, instance], vdd, instance, step, "after the preset"):
                raise InputError(f"instance {instance} holds 1 after the preset in step {step}")
            decision = decide(levels[step, instance], vdd, instance, step, "on the probe")
            decisions.append(decision)
            if decision:
                high = probe
            else:
                low = probe
        if len(set(decisions)) == 1:
            raise InputError(f"instance {instance} decides {decisions[0]} at every step, "
                             f"offset outside +-{1000 * LIMIT:.0f} mV")
        found.append((low + high) / 2)
    return np.array(found)


def margin_figures(splits, values):
    """Return the printed figures, margin last, from the signed splits and the offsets."""
    split = min(splits.values())
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    figures = [(f"{label}_mv", 1000 * value, 2) for label, value in splits.items()]
    figures += [
        ("split_mv", 1000 * split, 2),
        ("offset_mean_mv", 1000 * mean, 3),
        ("offset_sigma_mv", 1000 * sigma, 3),
        ("margin_mv", 1000 * (split - (abs(mean) + SIGMAS * sigma)), 2),
    ]
    return figures


def evaluate(folder, vdd):
    """Return the figures of one run from the split records and the offset step record."""
    splits = {}
    for label, bench in SPLIT_READS.items():
        sequence = sequence_for(bench)
        table = read_table(Path(folder) / f"{label}.txt", SPLIT_COLUMNS)
        splits[label] = signed_split(table, sequence, "split", vdd)
    probes, presets, levels = read_steps(Path(folder) / OFFSET_FILE)
    return margin_figures(splits, offsets(probes, presets, levels, vdd))


# decks

def usage_line(root, label):
    return f"shell PYTHONPATH={root} python3 -m homram.usage {label}"


def split_deck(root, header, netlist, label, bench, nodes=SPLIT_NODES):
    """Return the deck of one short macro read that records nodes."""
    nodes = " ".join(nodes)
    defined = subcircuits(Path(netlist).read_text())
    macro = "\n".join(["* from netlist/homram.spice"] + inline("netlist/homram.spice", root, defined=defined))
    return f"""* homram sense split, {bench}
.include {header}
.include {netlist}
{macro}
.include {root}/bench/common/harness.sp
.include {bench}.inc

.save {nodes}

* The stimulus puts a PWL source with a corner every 0.2 ns on a node of its
* own over the read, so the step is fine there and may grow to 2 ns before it.
* The transient starts from the array's .ic state with uic, because an
* operating point that holds the 512 storage nodes cost 120 s with mismatch.
.tran 0.02n {{stim_stop}} 0 2n uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata {label}.txt {nodes}
{usage_line(root, label)}
.endc

.end
"""


def offset_deck(root, header, netlist, instances=INSTANCES):
    """Return the deck that bisects the offset of some sense amplifiers, each behind its own data line."""
    lines = [
        "* homram sense-amplifier offset",
        f".include {header}",
        f".include {netlist}",
        "",
        *SENSE_SLICE,
        "",
        "* supplies, SAE pulses and the switch from preset to probe",
        "vsense vsense 0 {vdd}",
        "vbench vbench 0 {vdd}",
        f"vs_sae s_sae 0 pwl(0 0 {PRESET_RISE:.4e} 0 {PRESET_RISE + 1e-10:.4e} {{vdd}} "
        f"{PRESET_RISE + SAE_WIDTH:.4e} {{vdd}} {PRESET_RISE + SAE_WIDTH + 1e-10:.4e} 0 "
        f"{MEASURE_RISE:.4e} 0 {MEASURE_RISE + 1e-10:.4e} {{vdd}} "
        f"{MEASURE_RISE + SAE_WIDTH:.4e} {{vdd}} {MEASURE_RISE + SAE_WIDTH + 1e-10:.4e} 0)",
        f"vs_measure measure 0 pwl(0 0 {INPUT_CHANGE:.4e} 0 {INPUT_CHANGE + 1e-10:.4e} 1)",
        "",
        f"* Bitline inputs sit {1000 * COMMON_MODE_DROP:.0f} mV below vdd on average. The preset drives",
        f"* -{1000 * LIMIT:.0f} mV, so every instance starts from 0, and each probe source is",
        "* altered between transients.",
    ]
    for index in range(instances):
        difference = f"(v(measure) * v(probe{index}) - (1 - v(measure)) * {LIMIT})"
        lines += [
            f"vprobe{index} probe{index} 0 dc 0",
            f"bbl{index} bl{index} 0 v={{vdd}} - {COMMON_MODE_DROP} + {difference} / 2",
            f"bblb{index} blb{index} 0 v={{vdd}} - {COMMON_MODE_DROP} - {difference} / 2",
            f"xsae{index} s_sae 0 0 vbench vbench sae{index} sky130_fd_sc_hd__buf_2",
            f"xslice{index} bl{index} blb{index} sae{index} sa_out{index} vsense 0 offset_slice",
        ]
    outputs = " ".join(f"v(sa_out{index})" for index in range(instances))
    lines += [
        "",
        "* Each decision near the offset turns on a fraction of a mV between the data",
        "* lines, and the default relative tolerance lets a node err by about 1.7 mV.",
        "* With it, an instance's offset moved by up to 7 mV against a run at",
        "* reltol=1e-5, and mean plus 4 sigma read 68.6 mV against 58.9 mV at tt.",
        "* reltol=1e-4 agrees with that run within 0.7 mV an instance.",
        f".option reltol={RELTOL}",
        "",
        ".csparam vhalf={vdd / 2}",
        f".save {outputs}",
        "",
        ".control",
        f"let low = 0 * vector({instances}) - {LIMIT}",
        f"let high = 0 * vector({instances}) + {LIMIT}",
        f"repeat {STEPS}",
        "",
        "* probe the middle of each instance's interval",
        "let probe = (low + high) / 2",
    ]
    lines += [f"alter vprobe{index} dc = probe[{index}]" for index in range(instances)]
    preset_index = round(PRESET_SAMPLE / GRID)
    decision_index = round(DECISION_SAMPLE / GRID)
    lines += [
        f"tran {GRID:.4e} {DECISION_SAMPLE:.4e} 0 {GRID:.4e}",
        f"linearize {outputs}",
        "",
        "* read the preset and the decision on a uniform grid",
        f"let preset = vector({instances})",
        f"let level = vector({instances})",
    ]
    for index in range(instances):
        lines += [
            f"let preset[{index}] = v(sa_out{index})[{preset_index}]",
            f"let level[{index}] = v(sa_out{index})[{decision_index}]",
        ]
    lines += [
        "echo step $&probe $&preset $&level >> " + OFFSET_FILE,
        "",
        "* halve each interval toward the decision",
        "let decision = level gt vhalf",
        "let high = decision * probe + (1 - decision) * high",
        "let low = (1 - decision) * probe + decision * low",
        "end",
        usage_line(root, "offset"),
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


def spiceinit(root):
    """Return the simulator settings of the decks, those of signoff's own runs."""
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{root}' )",
        "",
    ])


def simulate(folder, deck_name, text):
    """Write one deck into the run folder and run it; raise InputError when the simulation fails."""
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / deck_name.replace(".sp", ".log")
    print(f"simulating {deck_name}", flush=True)
    with open(log, "w") as output:
        result = subprocess.run([SIMULATOR, "-b", deck_name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text()
    failed = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise InputError(f"{deck_name} failed ({reason}); see {log}")


def prepare(folder, root):
    """Return signoff's header and netlist, with the run folder set up for the decks."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    (folder / ".spiceinit").write_text(spiceinit(root))
    (folder / OFFSET_FILE).unlink(missing_ok=True)
    return header, netlist


def run_decks(folder, root):
    """Simulate both reads and the offset deck of one corner and sample."""
    header, netlist = prepare(folder, root)

    # two short macro reads
    for label, bench in SPLIT_READS.items():
        (folder / f"{bench}.inc").write_text(include_text(sequence_for(bench)))
        simulate(folder, f"{label}.sp", split_deck(root, header, netlist, label, bench))

    # offsets of 32 instances
    simulate(folder, "offset.sp", offset_deck(root, header, netlist))


def systematic_offset(folder, root, simulating):
    """Return the offset of one sense amplifier with no mismatch, in its own deck."""
    if simulating:
        header, netlist = prepare(folder, root)
        simulate(folder, "offset.sp", offset_deck(root, header, netlist, instances=SYSTEMATIC_INSTANCES))
    probes, presets, levels = read_steps(folder / OFFSET_FILE, instances=SYSTEMATIC_INSTANCES)
    found = offsets(probes, presets, levels, env_float("SIGNOFF_VDD"))
    if np.ptp(found) > 2 * LIMIT / 2**STEPS:
        raise InputError(f"identical instances disagree: {' '.join(f'{1000 * value:.2f}' for value in found)} mV")
    return [("offset_mv", 1000 * float(found[0]), 2)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    systematic = "offset" in argv
    simulating = "--evaluate" not in argv
    try:
        folder = run_dir()
        if systematic:
            figures = systematic_offset(folder, Path.cwd().resolve(), simulating)
        else:
            vdd = env_float("SIGNOFF_VDD")
            if simulating:
                run_decks(folder, Path.cwd().resolve())
            print(f"reading sense runs from {folder}")
            figures = evaluate(folder, vdd)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
