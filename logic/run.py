# Sequencer logic benches

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from homram import usage  # noqa: E402
LOGIC = ROOT / "logic"
RTL = ROOT / "rtl" / "sequencer.sv"
SYNTHESIS = ROOT / "build" / "rtl" / "sequencer.json"
MODEL_PARAMETERS = LOGIC / "homram_params.txt"
SYNTHESIS_INPUTS = [RTL, ROOT / "scripts" / "synth.tcl"]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class RunError(Exception):
    pass


def need(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not installed")


def need_files(*paths):
    for path in paths:
        if not path.is_file():
            raise RunError(f"missing {path}")


def run(command, log_path, prefix=""):
    """Run a command, echo its lines as they come and return them."""
    lines = []
    with open(log_path, "w") as log:
        log.write(" ".join(str(part) for part in command) + "\n")
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            line = line.rstrip("\n")
            lines.append(line)
            if not FIGURE.match(line):
                print(f"{prefix}{line}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise RunError(f"{command[0]} exited with {process.returncode}, see {log_path}")
    return lines


def figures(lines, names, source):
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            if match.group(1) in found:
                raise RunError(f"{source} printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{source} printed no {', '.join(missing)}")
    return found


def simulate(name, sources, folder, defines=(), plusargs=(), prefix=""):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)]
    command += [f"-D{define}" for define in defines]
    run(command + [str(path) for path in sources], folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(binary)] + [f"+{plusarg}" for plusarg in plusargs], folder / f"{name}.log",
               prefix=prefix)


def logic_bench(folder):
    need("iverilog", "vvp")
    sources = [LOGIC / "sequencer_tb.sv", ROOT / "model" / "homram.sv", RTL]
    need_files(MODEL_PARAMETERS, *sources)

    lines = simulate("logic_bench", sources, folder, plusargs=[f"homram_params={MODEL_PARAMETERS}"])
    found = figures(lines, ["failures", "checks"], "the logic bench")
    for name, value in found.items():
        print(f"{name} = {value}")


def gate_netlist(folder):
    need_files(SYNTHESIS)
    stale = [path.name for path in SYNTHESIS_INPUTS if path.stat().st_mtime > SYNTHESIS.stat().st_mtime]
    if stale:
        raise RunError(f"{SYNTHESIS} is older than {', '.join(stale)}: run make rtl")
    netlist = folder / "sequencer_gates.v"
    run(["yosys", "-q", "-p", f"read_json {SYNTHESIS}; write_verilog -noattr {netlist}"],
        folder / "sequencer_gates.log")
    need_files(netlist)
    return netlist


def reset_test(folder):
    need("iverilog", "vvp", "yosys")
    bench = LOGIC / "reset_tb.sv"
    kit = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
    need_files(bench, RTL, *kit)
    names = ["unknown_outputs", "unknown_samples", "samples"]

    print("reset_test: RTL", flush=True)
    rtl = figures(simulate("rtl", [bench, RTL], folder, prefix="rtl: "), names, "the reset test on the RTL")

    # The kit's functional models leave out the timing checks. Icarus would
    # ignore those anyway.
    print("reset_test: synthesised netlist on the kit's sky130_fd_sc_hd models", flush=True)
    netlist = gate_netlist(folder)
    gates = figures(simulate("gates", [bench, netlist, *kit], folder, defines=["FUNCTIONAL", "UNIT_DELAY="],
                             prefix="gates: "),
                    names, "the reset test on the gate netlist")

    for name in names:
        print(f"{name}_rtl = {rtl[name]}")
        print(f"{name}_gates = {gates[name]}")
    for name in names:
        print(f"{name} = {rtl[name] + gates[name]}")


def main():
    parser = argparse.ArgumentParser(description="Run a logic bench of the sequencer in $SIGNOFF_DIR.")
    parser.add_argument("bench", choices=["bench", "reset"])
    arguments = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)

    if arguments.bench == "bench":
        logic_bench(folder)
    else:
        reset_test(folder)
    usage.record_children({"bench": "logic_bench", "reset": "reset_test"}[arguments.bench], folder)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        print(f"error: {error}")
        sys.exit(1)
