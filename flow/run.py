# Sequencer through the OpenROAD flow

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from homram import usage  # noqa: E402
CONFIG = ROOT / "flow" / "config.mk"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]

# Recovery and removal must be among the checks, or the reset release went untimed.
REQUIRED_CHECKS = {"max": {"setup", "recovery", "output_setup"}, "min": {"hold", "removal"}}

# Slack agreement with the flow's own metrics, in ns
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_number(path, pattern):
    found = re.findall(pattern, read(path), re.MULTILINE)
    if not found:
        raise FlowError(f"no line matching '{pattern}' in {path}")
    return int(found[-1])


def run_stages(work, log_path):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.time()
            print(f"flow: {stage} ...", flush=True)
            log.write(f"### {' '.join(command + [stage])}\n")
            log.flush()
            result = subprocess.run(command + [stage], stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log_path}")
            print(f"flow: {stage} done in {time.time() - start:.0f} s", flush=True)


def routing_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    entries = len(re.findall(r"^\s*violation type:", read(report), re.MULTILINE))
    logged = last_number(logs / "5_2_route.log", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    if entries != logged:
        raise FlowError(f"{report} lists {entries} violations but the route log ends at {logged}")
    print(f"drc_violations: {report.name} lists {entries}, 5_2_route.log (DRT-0199) ends at {logged}")
    return entries


def antenna_violations(reports, logs):
    read(reports / "drt_antennas.log")
    route_log = logs / "5_2_route.log"
    nets = last_number(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    pins = last_number(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
    print(f"antenna_violations: last check_antennas in 5_2_route.log (ANT-0002, ANT-0001), "
          f"report drt_antennas.log")
    return nets, pins


def slack_table(reports):
    report = reports / "6_slack.rpt"
    table = {}
    for number, line in enumerate(read(report).splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[1] not in ("max", "min"):
            raise FlowError(f"{report} line {number} unparsed: {line!r}")
        corner, side, check, value = fields
        try:
            table[corner, side, check] = float(value)
        except ValueError:
            raise FlowError(f"{report} line {number} unparsed: {line!r}") from None

    for corner in CORNERS:
        for side, checks in REQUIRED_CHECKS.items():
            missing = checks - {check for (c, s, check) in table if c == corner and s == side}
            if missing:
                raise FlowError(f"{report} has no {', '.join(sorted(missing))} slack at corner {corner}")
    return table


def flow_metrics(logs):
    path = logs / "6_report.json"
    try:
        metrics = json.loads(read(path))
        return metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"]
    except (json.JSONDecodeError, KeyError) as error:
        raise FlowError(f"{path} unparsed: {error}") from None


def worst(table, side, corner=None, check=None):
    values = [value for (c, s, k), value in table.items()
              if s == side and corner in (None, c) and check in (None, k)]
    if not values:
        raise FlowError(f"no {side} slack for corner {corner} and check {check}")
    return min(values)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)

    # Start from an empty work folder, because make would keep older results.
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    run_stages(work, folder / "flow.log")

    reports = work / "reports" / "sky130hd" / "sequencer" / "base"
    logs = work / "logs" / "sky130hd" / "sequencer" / "base"
    drc = routing_violations(reports, logs)
    antenna_nets, antenna_pins = antenna_violations(reports, logs)
    table = slack_table(reports)
    setup = worst(table, "max")
    hold = worst(table, "min")

    # Compare with the flow's own worst slack over both corners.
    flow_setup, flow_hold = flow_metrics(logs)
    for name, ours, theirs in (("setup", setup, flow_setup), ("hold", hold, flow_hold)):
        if abs(ours - theirs) > AGREEMENT_NS:
            raise FlowError(f"{name} slack {ours:.4f} ns from 6_slack.rpt differs from "
                            f"{theirs:.4f} ns in 6_report.json")
    print("setup_slack_ns, hold_slack_ns: 6_slack.rpt (every check at each corner on the final "
          "extraction), equal to 6_report.json finish__timing__setup__ws and __hold__ws")

    # record the flow's CPU time beside the simulations'
    usage.record_children("flow", folder)

    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {worst(table, 'max', corner):.4f}")
        print(f"hold_slack_{corner}_ns = {worst(table, 'min', corner):.4f}")
    print(f"recovery_slack_ns = {worst(table, 'max', check='recovery'):.4f}")
    print(f"removal_slack_ns = {worst(table, 'min', check='removal'):.4f}")
    print(f"output_setup_slack_ns = {worst(table, 'max', check='output_setup'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}")
        sys.exit(1)
