"""Real-number model: its parameters from the block benches, then the model against the transistors"""

import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from homram import sense, usage
from homram.deck import inline, subcircuits
from homram.pattern import include_text, sequence_for
from homram.table import InputError, crossings, env_float, read_table, run_dir

BLOCKS = {
    "sequencer": "bench/block/seq_cells.sp",
    "chain": "bench/block/chain_timing.sp",
    "decode": "bench/block/decode_timing.sp",
    "slice": "bench/block/slice_rw.sp",
}
LEVEL_PREFIXES = ("netlist/", "build/rtl/")

READ_BENCH = "model_read"
READ_NODES = ["v(clk)", "v(dout3)"]
SENSE_NODES = ["v(sae)", "v(xpath.xsa.ol)", "v(xpath.xsa.or)", "v(dout)"]

PARAMETER_FILE = "homram_params.txt"
MARCH_REQUIRED = 2560

# model binaries that make model builds, with the hash of each of their sources in its stamp
MODEL_BUILD = "build/model"
MODEL_STAMP = "sources.sha256"
MODEL_RUNS = {
    "read-icarus": (["vvp", "-n"], "read.vvp"),
    "march-icarus": (["vvp", "-n"], "march.vvp"),
    "march-verilator": ([], "march_obj/march_tb"),
}

# sense path deck: a preset read of 1, then the measured read of 0
SENSE_PRESET = 1e-9
SENSE_MEASURE = 7e-9
SENSE_HOLD = 2e-9
SENSE_STOP = 12e-9
SAE_WIDTH = 1.5e-9

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MISMATCH_OFF = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", re.IGNORECASE | re.MULTILINE)


def figures_of(text):
    """Return the 'name = number' lines of a log as a dict."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(figures, block, name):
    """Return one figure of a block bench; a missing or non-finite one is an error."""
    value = figures.get(block, {}).get(name)
    if value is None or not np.isfinite(value):
        raise InputError(f"block bench {block} printed no {name}")
    return value


# block decks

def block_deck(root, header, netlist, path, label):
    """Return a block bench through the corner's header and netlist, its levels inlined."""
    defined = subcircuits(Path(netlist).read_text())
    lines = inline(path, root, prefixes=LEVEL_PREFIXES, defined=defined)
    lines[1:1] = [f".include {header}", f".include {netlist}"]

    # record usage before the control block ends
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise InputError(f"{path} has no .endc")
    lines.insert(ends[-1], sense.usage_line(root, label))
    return "\n".join(lines) + "\n"


def mismatch_header(header):
    """Return the corner's header with the kit's mismatch switched on, its seed kept."""
    text = Path(header).read_text()
    if len(MISMATCH_OFF.findall(text)) != 1:
        raise InputError(f"{header} does not switch mismatch off in exactly one line")
    return MISMATCH_OFF.sub(".param MC_MM_SWITCH=1", text)


def sense_path_deck(header, netlist, root, slew_mv_ns, open_ns, vdd):
    """Return the deck of one sense amplifier behind its mux, on bitlines that split at the bitline slew."""
    empty = vdd / (slew_mv_ns * 1e6)

    # A bitline falls at the slew until it is empty and stays at 0 V, as a
    # discharged bitline does, until the wordline closes.
    def ramp(start):
        end = start + open_ns * 1e-9 + SENSE_HOLD
        if start + empty < end:
            points = f"{start:.4e} {{vdd}} {start + empty:.4e} 0 {end:.4e} 0"
        else:
            points = f"{start:.4e} {{vdd}} {end:.4e} {{vdd - {slew_mv_ns * 1e-3 * 1e9 * (end - start):.4f}}}"
        return f"{points} {end + 0.2e-9:.4e} {{vdd}}"

    def pulse(start):
        rise = start + open_ns * 1e-9
        return f"{rise:.4e} 0 {rise + 1e-10:.4e} {{vdd}} {rise + SAE_WIDTH:.4e} {{vdd}} {rise + SAE_WIDTH + 1e-10:.4e} 0"

    nodes = " ".join(SENSE_NODES)
    return "\n".join([
        "* homram sense path",
        f".include {header}",
        f".include {netlist}",
        "",
        *sense.SENSE_SLICE,
        "",
        "* supplies",
        "vsense vsense 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "",
        "* Each bitline input falls at the slice's bitline slew from the wordline's",
        "* rise, and SAE rises when the wordline has been open as long as in the chain.",
        f"vbl bl 0 pwl(0 {{vdd}} {ramp(SENSE_MEASURE)})",
        f"vblb blb 0 pwl(0 {{vdd}} {ramp(SENSE_PRESET)})",
        f"vs_sae s_sae 0 pwl(0 0 {pulse(SENSE_PRESET)} {pulse(SENSE_MEASURE)})",
        "xsae s_sae 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2",
        "xpath bl blb sae dout vsense 0 offset_slice",
        "",
        f".save {nodes}",
        f".tran 5p {SENSE_STOP:.4e}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata sense_path.txt {nodes}",
        sense.usage_line(root, "sense_path"),
        ".endc",
        "",
        ".end",
        "",
    ])


def first_crossing(time, values, level, direction, after):
    """Return the first crossing of level in direction after a time."""
    for moment, sign in crossings(time, values, level):
        if sign == direction and moment > after:
            return moment
    raise InputError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:.3f} V after {after:.4e} s")


def sense_path_times(folder, vdd, open_ns):
    """Return (resolve_ns, output_ns) of the measured read of 0 from the sense path record."""
    table = read_table(folder / "sense_path.txt", ["time"] + SENSE_NODES)
    time = table["time"]
    half = vdd / 2
    sae = first_crossing(time, table["v(sae)"], half, 1, SENSE_MEASURE)

    # the latch side that falls first is the decision
    sides = []
    for node in ("v(xpath.xsa.ol)", "v(xpath.xsa.or)"):
        try:
            sides.append(first_crossing(time, table[node], half, -1, sae))
        except InputError:
            continue
    if not sides:
        raise InputError("neither latch side fell after SAE in the measured read")
    latch = min(sides)
    dout = first_crossing(time, table["v(dout)"], half, -1, sae)
    if dout < latch:
        raise InputError("DOUT fell before the latch decided")
    if sae - SENSE_MEASURE - open_ns * 1e-9 > 1e-9:
        raise InputError("SAE rose more than 1 ns after its source")
    return 1e9 * (latch - sae), 1e9 * (dout - latch)


# transistor read

def transistor_access(folder, vdd):
    """Return CLK to DOUT3 of the steady read of word 63, in ns, from the macro record."""
    sequence = sequence_for(READ_BENCH)
    read = sequence.labelled()["model_read"]
    edge = sequence.edge_time(read.edge)
    table = read_table(folder / f"{READ_BENCH}.txt", ["time"] + READ_NODES)
    time = table["time"]
    half = vdd / 2
    clock = first_crossing(time, table["v(clk)"], half, 1, edge - 1e-9)
    if (read.value >> 3) & 1:
        raise InputError("the model read expects bit 3 of word 63 at 0")
    output = first_crossing(time, table["v(dout3)"], half, -1, clock)
    if table["v(dout3)"][-1] > 0.2 * vdd:
        raise InputError("DOUT3 does not end low after the read of word 63")
    return 1e9 * (output - clock)


# model runs

def parameters(figures, offset_mv, resolve_ns, output_ns):
    """Return the model's parameters, in the order of the file."""
    return [
        ("T_CLOCK_NS", need(figures, "sequencer", "clk_aclk_ns"), "CLK pin to ACLK"),
        ("T_DECODE_NS", need(figures, "chain", "t_dec_ns_read_fast") + need(figures, "chain", "guard_ns_read_fast"),
         "ACLK to WLEN, fast read"),
        ("T_WORDLINE_NS", need(figures, "decode", "wlen_wl_ns"), "WLEN to the wordline at 50 %"),
        ("T_SAE_NS", need(figures, "chain", "t_sense_ns_read_fast"), "WLEN to SAE"),
        ("SLEW_BL_MV_NS", need(figures, "slice", "bl_slew0_mv_ns"), "bitline split growth, row 15"),
        ("MUX_TRANSFER", need(figures, "slice", "mux_transfer0"), "data-line over bitline split at SAE"),
        ("OFFSET_MV", offset_mv, "sense-amplifier offset, mean magnitude plus 4 sigma of 32"),
        ("T_RESOLVE_NS", resolve_ns, "SAE to the latch's decision"),
        ("T_OUTPUT_NS", output_ns, "latch to DOUT into a flip-flop input"),
        ("T_PRECHARGE_NS", need(figures, "chain", "precharge_window_ns_write_economy"),
         "economy precharge window, the same for a read"),
        ("T_RESTORE_NS", max(need(figures, "slice", "restore_bl_ns"), need(figures, "slice", "restore_dl_ns")),
         "restore of a bitline and a data line from 0 V"),
    ]


def parameter_text(values, corner):
    lines = [f"# homram model parameters at corner {corner}, generated by homram.model from the block benches"]
    for name, value, about in values:
        if not np.isfinite(value):
            raise InputError(f"model parameter {name} is not a finite number")
        lines.append(f"{name} {value:.6f}  # {about}")
    return "\n".join(lines) + "\n"


def model_equation(values):
    """Return t_acc in ns as the model computes it, for the record beside the simulated figure."""
    table = {name: value for name, value, _ in values}
    t_open = table["T_SAE_NS"] - table["T_WORDLINE_NS"]
    t_sense = t_open + table["T_RESOLVE_NS"]
    return table["T_CLOCK_NS"] + table["T_DECODE_NS"] + table["T_WORDLINE_NS"] + t_sense + table["T_OUTPUT_NS"]


def check_model_build(root):
    """Fail unless make model has built the binaries from the sources as they are now."""
    build = root / MODEL_BUILD
    stamp = build / MODEL_STAMP
    if not stamp.is_file():
        raise InputError(f"no {stamp}: run make model")
    lines = stamp.read_text().splitlines()
    if not lines:
        raise InputError(f"{stamp} is empty: run make model")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{stamp} line {number} is not a hash and a path")
        digest, source = fields
        if not (root / source).is_file():
            raise InputError(f"{stamp} line {number} names {source}, which is missing")
        if hashlib.sha256((root / source).read_bytes()).hexdigest() != digest:
            raise InputError(f"{build} was built from another {source}: run make model")
    for target, (runner, binary) in MODEL_RUNS.items():
        if not (build / binary).is_file():
            raise InputError(f"no {build / binary} for {target}: run make model")
        tool = runner[0] if runner else str(build / binary)
        if shutil.which(tool) is None:
            raise InputError(f"{tool} for {target} is missing or not executable")


def run_model(root, folder, target, log_name):
    """Run one prebuilt model binary on the corner's parameters and return its figures; a failed run is an error."""
    runner, binary = MODEL_RUNS[target]
    command = runner + [str(root / MODEL_BUILD / binary), f"+homram_params={folder / PARAMETER_FILE}"]
    print(f"running the model: {target}", flush=True)
    log = folder / log_name
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        _, status, used = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)

    # record the simulation beside the ngspice runs
    with open(folder / usage.RECORD, "a") as record:
        record.write(usage.record_line(target, used.ru_utime + used.ru_stime, used.ru_maxrss / 1024) + "\n")

    text = log.read_text()
    if process.returncode != 0 or any(sense.ERROR_LINE.match(line) for line in text.splitlines()):
        raise InputError(f"model target {target} failed (exit status {process.returncode}); see {log}")
    return figures_of(text)


def march_failures(figures, target):
    """Return the failures of one March run, which must have made every operation."""
    for name in ("march_operations", "march_failures"):
        if name not in figures:
            raise InputError(f"{target} printed no {name}")
    if figures["march_operations"] < MARCH_REQUIRED:
        raise InputError(f"{target} made {figures['march_operations']:.0f} operations, "
                         f"the March needs {MARCH_REQUIRED}")
    return figures["march_failures"]


def run(folder, root):
    """Simulate the blocks and the macro read at one corner, then run the model; return the figures."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise InputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    vdd = env_float("SIGNOFF_VDD")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    check_model_build(root)
    (folder / ".spiceinit").write_text(sense.spiceinit(root))
    (folder / sense.OFFSET_FILE).unlink(missing_ok=True)

    # block benches
    figures = {}
    for block, path in BLOCKS.items():
        sense.simulate(folder, f"{block}.sp", block_deck(root, header, netlist, path, block))
        figures[block] = figures_of((folder / f"{block}.log").read_text())

    # sense-amplifier offset
    # A nominal sense amplifier has no offset, so the deck's copy of the header
    # turns the kit's mismatch on, with the corner's seed.
    (folder / "mismatch_header.spice").write_text(mismatch_header(header))
    sense.simulate(folder, "offset.sp", sense.offset_deck(root, folder / "mismatch_header.spice", netlist))
    probes, presets, levels = sense.read_steps(folder / sense.OFFSET_FILE)
    spread = sense.offsets(probes, presets, levels, vdd)
    offset_mv = 1000 * (abs(float(np.mean(spread))) + sense.SIGMAS * float(np.std(spread, ddof=1)))

    # sense path at the chain's wordline time
    open_ns = need(figures, "chain", "t_sense_ns_read_fast") - need(figures, "decode", "wlen_wl_ns")
    slew = need(figures, "slice", "bl_slew0_mv_ns")
    sense.simulate(folder, "sense_path.sp", sense_path_deck(header, netlist, root, slew, open_ns, vdd))
    resolve_ns, output_ns = sense_path_times(folder, vdd, open_ns)

    values = parameters(figures, offset_mv, resolve_ns, output_ns)
    (folder / PARAMETER_FILE).write_text(parameter_text(values, corner))
    print(f"wrote {folder / PARAMETER_FILE}")

    # macro read on the transistors
    (folder / f"{READ_BENCH}.inc").write_text(include_text(sequence_for(READ_BENCH)))
    sense.simulate(folder, f"{READ_BENCH}.sp",
                   sense.split_deck(root, header, netlist, READ_BENCH, READ_BENCH, nodes=READ_NODES))
    transistor_ns = transistor_access(folder, vdd)

    # the same read and the March on the model
    read = run_model(root, folder, "read-icarus", "read_icarus.log")
    if "tacc_ns" not in read or read.get("dout_known") != 1:
        raise InputError("the model's read printed no known tacc_ns")
    icarus = march_failures(run_model(root, folder, "march-icarus", "march_icarus.log"), "march-icarus")
    verilator = march_failures(run_model(root, folder, "march-verilator", "march_verilator.log"), "march-verilator")

    model_ns = read["tacc_ns"]
    table = {name: value for name, value, _ in values}
    printed = [(name.lower(), value, 4) for name, value, _ in values]
    printed += [
        ("split_model_mv", table["SLEW_BL_MV_NS"] * open_ns * table["MUX_TRANSFER"], 1),
        ("tacc_equation_ns", model_equation(values), 4),
        ("tacc_model_ns", model_ns, 4),
        ("tacc_transistor_ns", transistor_ns, 4),
        ("error_pct", 100 * abs(model_ns - transistor_ns) / transistor_ns, 2),
        ("march_failures_icarus", icarus, 0),
        ("march_failures_verilator", verilator, 0),
    ]
    return printed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = run_dir().resolve()
        figures = run(folder, Path.cwd().resolve())
    except (InputError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
