#!/usr/bin/env python3
# Standby current against temperature

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/homram.toml"
BENCHES = ["pd_current", "retention"]
TEMPERATURES = [-20, 27, 85]
WORST = ("fs", 85)
# the macro's row that judges each bench's current, and the figure that it reads
FIGURES = {"pd_current": ("pd_current", "ipd_na"), "retention": ("ret_current", "ret_current_na")}
LABELS = {"pd_current": "Power-down", "retention": "Retention"}
CSV_FILE = Path("build/retention_current.csv")
PNG_FILE = Path("doc/img/retention_current.png")


def commands(runs, cores):
    """Return (corner, temperatures, command words) for each signoff sim run of the plot."""
    temperatures = {"tt": TEMPERATURES, WORST[0]: [WORST[1]]}
    return [(corner, points, ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner,
                              "--at", "temp=" + ",".join(str(point) for point in points),
                              "-j", str(cores), "--out", str(Path(runs) / corner)])
            for corner, points in temperatures.items()]


def figure(runs, corner, temperature, bench):
    """Return one bench's current in nA at one corner and temperature from signoff's values, or raise SystemExit.

    signoff's values.csv holds a row's value only when every run of the row
    ended cleanly, so a crashed run cannot leave a figure behind in its log.
    """
    row, name = FIGURES[bench]
    values = Path(runs) / corner / "spec" / "values.csv"
    if not values.exists():
        raise SystemExit(f"error: {values} is missing, so nothing ran at {corner}")
    where = f"{corner} temp={float(temperature)}"
    with open(values, newline="") as stream:
        found = [entry["value"] for entry in csv.DictReader(stream) if entry["row"] == row and entry["where"] == where]
    if len(found) != 1:
        raise SystemExit(f"error: {values} holds {len(found)} values of row {row} at {where}, not one ({name} of {bench})")
    value = float(found[0])
    if value <= 0:
        raise SystemExit(f"error: {name} is {value} nA at {where}, which a log axis cannot show")
    return value


def plot(points, title):
    figure_, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    for bench, marker in (("pd_current", "o"), ("retention", "s")):
        typical = [(temperature, value) for corner, temperature, name, value in points if name == bench and corner == "tt"]
        worst = [(temperature, value) for corner, temperature, name, value in points if name == bench and corner != "tt"]
        line = axes.plot(*zip(*typical), marker=marker, label=f"{LABELS[bench]}, tt, 1.80 V")[0]
        axes.plot(*zip(*worst), marker=marker, linestyle="none", markersize=9, markerfacecolor="none",
                  color=line.get_color(), label=f"{LABELS[bench]}, fs, 1.62 V")
        for temperature, value in worst:
            axes.annotate(f"fs {temperature} C, {value:.4g} nA", (temperature, value), xytext=(-8, 0),
                          textcoords="offset points", ha="right", va="center", fontsize=8, color=line.get_color())
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VDD plus VDDA current (nA)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure_.tight_layout()
    PNG_FILE.parent.mkdir(parents=True, exist_ok=True)
    figure_.savefig(PNG_FILE)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run pd_current and retention over temperature, and plot their currents.")
    parser.add_argument("--runs", default="build/retention_current", help="folder of the signoff sim runs")
    parser.add_argument("-j", dest="cores", type=int, default=4, help="simulations at once")
    parser.add_argument("--plot-only", action="store_true", help="plot the runs already in --runs")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)

    # Work from the project's root, where signoff sim runs.
    if not runs.is_absolute():
        runs = (Path.cwd() / runs).resolve()
    os.chdir(ROOT)
    planned = commands(runs, arguments.cores)

    # run both corners
    if not arguments.plot_only:
        for corner, _, words in planned:
            print(" ".join(words), flush=True)
            code = subprocess.run(words).returncode
            print(f"signoff sim at {corner} ended with exit {code}", flush=True)

            # Take exit 1 as no verdict. signoff sim gives it when pd_current and
            # ret_current, stated at 27 C, miss at 85 C, and values.csv shows each clean run.
            if code not in (0, 1):
                raise SystemExit(f"error: signoff sim at {corner} could not run (exit {code})")

    # collect the figures
    points = [(corner, temperature, bench, figure(runs, corner, temperature, bench))
              for corner, temperatures, _ in planned for temperature in temperatures for bench in BENCHES]
    CSV_FILE.parent.mkdir(parents=True, exist_ok=True)
    with open(CSV_FILE, "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["corner", "temp_c", "bench", "figure", "current_na"])
        for corner, temperature, bench, value in points:
            table.writerow([corner, temperature, bench, FIGURES[bench][1], f"{value:.6g}"])
    print(f"wrote {CSV_FILE}", flush=True)
    for corner, temperature, bench, value in points:
        print(f"  {corner} {temperature} C {FIGURES[bench][1]} = {value:.4g} nA", flush=True)

    # draw the plot and name its run
    plot(points, "homram power-down and retention current")
    print(f"wrote {PNG_FILE}", flush=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if not commit:
        raise SystemExit("error: git rev-parse gave no commit to name the run by")
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout
    tree = f"the working tree on top of commit {commit}" if dirty.strip() else f"commit {commit}"
    runs_words = " and ".join(f"`{' '.join(words)}`" for _, _, words in planned)
    if arguments.plot_only:
        made = f"`python3 scripts/retention_current.py --plot-only --runs {arguments.runs}` from the runs of {runs_words}"
    else:
        made = (f"`python3 scripts/retention_current.py --runs {arguments.runs} -j {arguments.cores}`,"
                f" which ran {runs_words} on {tree}")
    print(f"note: {PNG_FILE} and {CSV_FILE} were made by {made}.", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
