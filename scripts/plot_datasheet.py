"""Datasheet plots"""

import argparse
import math
import pathlib
import re
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from homram import sense, snm, wm  # noqa: E402
from homram.table import InputError, crossings, read_table  # noqa: E402
from results_table import CONFIGS, TableError, attach, config_rows, place, read_values, worst  # noqa: E402

FIGURES = ["butterfly", "write_sweep", "offsets", "access_fast", "wake", "core_layout", "array_layout"]
WAKE_COLUMNS = ["time", "v(clk)", "v(pd)", "v(dout3)"]
DPI = 110
# the array picture takes its height from the drawing
ARRAY_WIDTH = 1600
LAYOUT_SIZE = (360, 1800)

# agreement of a figure redrawn from a run's files with the one in its values.csv
WAKE_TOLERANCE_NS = 0.005
MARGIN_TOLERANCE_MV = 0.05


class PlotError(Exception):
    """A run folder that does not hold what a plot needs."""


def rows_of(run, config):
    """Return {row name: Row} of one configuration with the run's values attached."""
    rows = config_rows(config, ROOT / CONFIGS[config])
    attach(rows, read_values(run), run)
    return {row.name: row for row in rows}


def measured(rows, name):
    row = rows.get(name)
    if row is None or not row.values:
        raise PlotError(f"row {name} has no value in the run")
    return row


def run_folder(run, bench, corner, sample=None):
    name = f"{corner}_sample_{sample}" if sample else corner
    folder = pathlib.Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def corner_vdd(folder):
    """Return the supply of a run folder from its own deck or header."""
    for name in ("run.sp", "header.spice"):
        path = folder / name
        if path.is_file():
            match = re.search(r"^\.param vdd=([0-9.eE+-]+)\s*$", path.read_text(), re.MULTILINE)
            if match:
                return float(match.group(1))
    raise PlotError(f"{folder}: no .param vdd in run.sp or header.spice")


def worst_place(row):
    _, sharing = worst(row)
    return place(sharing[0].where)


def least_sample(run, bench, corner, figure):
    """Return (sample, value, count) of the sample of one corner whose post script printed the least figure."""
    folders = sorted((pathlib.Path(run) / "spec" / bench).glob(f"{corner}_sample_*"))
    if not folders:
        raise PlotError(f"{run}/spec/{bench}: no samples at {corner}")
    found = []
    for folder in folders:
        log = folder / "post.log"
        match = re.search(rf"^{figure} = (-?[0-9.]+)\s*$", log.read_text() if log.is_file() else "", re.MULTILINE)
        if not match:
            raise PlotError(f"{log}: no line {figure} = ...")
        found.append((float(match.group(1)), int(folder.name.rsplit("_", 1)[1])))
    value, sample = min(found)
    return sample, value, len(found)


def titled(axes, what, label):
    axes.set_title(f"{what}\n{label}", fontsize=8)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


# read butterfly

def lobe_boxes(curve_a, curve_b):
    """Return (side, q, qb) of the largest square in each lobe, with (q, qb) its lower left corner."""
    u_a, v_a = snm.along_diagonal(*curve_a)
    u_b, v_b = snm.along_diagonal(*curve_b)
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    inside = np.concatenate([u_a[(u_a > low) & (u_a < high)], u_b[(u_b > low) & (u_b < high)]])
    grid = np.unique(np.concatenate([np.linspace(low, high, snm.GRID_POINTS), inside]))
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)
    points = [position for position, _ in crossings(grid, gap, 0.0)]
    if len(points) != 3:
        raise PlotError(f"butterfly has {len(points)} crossings, expected 3")

    # take the diagonal of each square at its lobe's widest gap
    boxes = []
    for start, end in ((points[0], points[1]), (points[1], points[2])):
        mask = (grid > start) & (grid < end)
        index = int(np.argmax(np.abs(gap[mask])))
        u = grid[mask][index]
        ends = [np.interp(u, u_a, v_a), np.interp(u, u_b, v_b)]
        q = [(u + v) / math.sqrt(2.0) for v in ends]
        qb = [(v - u) / math.sqrt(2.0) for v in ends]
        boxes.append((abs(q[1] - q[0]), min(q), min(qb)))
    return boxes


def plot_butterfly(rows, run, label, out):
    corner, _ = worst_place(measured(rows, "rsnm"))
    sample, figure, count = least_sample(run, "rsnm", corner, "rsnm_mv")
    folder = run_folder(run, "rsnm", corner, sample)
    vdd = corner_vdd(folder)
    print(f"butterfly: {corner} sample {sample}, rsnm {figure:.2f} mV, least of {count}")
    curve_q = snm.read_half(folder / snm.SWEEP_FILES["q"], "q", vdd)
    curve_qb = snm.read_half(folder / snm.SWEEP_FILES["qb"], "qb", vdd)

    # check the squares against the project's own margin
    boxes = lobe_boxes(curve_q, curve_qb)
    sides = snm.lobe_squares(curve_q, curve_qb)
    if any(abs(box[0] - side) > 1e-4 for box, side in zip(boxes, sides)):
        raise PlotError(f"{folder}: squares of {[box[0] for box in boxes]} V, snm finds {sides}")

    plot, axes = plt.subplots(figsize=(4.4, 4.4))
    axes.plot(curve_q[0], curve_q[1], label="q swept")
    axes.plot(curve_qb[0], curve_qb[1], label="qb swept")
    smaller = min(range(2), key=lambda index: boxes[index][0])
    for index, (side, q, qb) in enumerate(boxes):
        axes.add_patch(Rectangle((q, qb), side, side, fill=index == smaller, alpha=0.35 if index == smaller else 1,
                                 edgecolor="black", facecolor="grey", linewidth=0.8))
    side, q, qb = boxes[smaller]
    axes.text(q + side / 2, qb + side / 2, f"RSNM\n{1000 * side:.0f} mV", ha="center", va="center", fontsize=7)
    axes.set_xlim(-0.05 * vdd, 1.05 * vdd)
    axes.set_ylim(-0.05 * vdd, 1.05 * vdd)
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    titled(axes, f"Read butterfly at {corner}, VDD {vdd:g} V, sample {sample}, least RSNM of {count}", label)
    save(plot, out)


# write margin

def plot_write(rows, run, label, out):
    corner, _ = worst_place(measured(rows, "wm"))
    sample, figure, count = least_sample(run, "wm", corner, "wm_mv")
    folder = run_folder(run, "wm", corner, sample)
    vdd = corner_vdd(folder)
    print(f"write sweep: {corner} sample {sample}, wm {figure:.2f} mV, least of {count}")
    sweep = read_table(folder / wm.DATA_FILE, wm.COLUMNS, min_rows=wm.MIN_POINTS)
    flips = {side: wm.flip_wordline(sweep, side, vdd) for side in wm.SIDES}

    # find both flips in time order, q written low first
    split = sweep["v(x1.q)"] - sweep["v(x1.qb)"]
    moments = [moment for moment, _ in crossings(sweep["time"], split, 0.0)]
    if len(moments) != len(flips):
        raise PlotError(f"{folder}/{wm.DATA_FILE}: q - qb crosses {len(moments)} times, expected {len(flips)}")

    plot, axes = plt.subplots(figsize=(5.4, 3.6))
    time_ns = sweep["time"] * 1e9
    for name, text in (("v(wl)", "WL"), ("v(x1.q)", "q"), ("v(x1.qb)", "qb")):
        axes.plot(time_ns, sweep[name], label=text)
    for moment, (side, level) in zip(moments, flips.items()):
        axes.plot(1e9 * moment, level, "o", color="black", markersize=4)
        axes.annotate(f"{side} written low\nWL {level:.3f} V\nmargin {1000 * (vdd - level):.0f} mV",
                      (1e9 * moment, level), xytext=(-8, -4), textcoords="offset points", ha="right", va="top",
                      fontsize=7)
    axes.axhline(vdd, color="grey", linewidth=0.8)
    axes.text(time_ns[-1], vdd, "VDD", ha="right", va="bottom", fontsize=7)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3)
    axes.grid(alpha=0.3)
    titled(axes, f"Write margin wordline sweep at {corner}, VDD {vdd:g} V, sample {sample}, least margin of {count}",
           label)
    save(plot, out)


# sense-amplifier offsets

def run_offsets(folder):
    vdd = corner_vdd(folder)
    return sense.offsets(*sense.read_steps(folder / sense.OFFSET_FILE), vdd), vdd


def plot_offsets(rows, run, label, out):
    row = measured(rows, "sense_margin")
    corner, sample = worst_place(row)
    folder = run_folder(run, "sense_margin", corner, sample)
    offsets, vdd = run_offsets(folder)
    figures = {name: value for name, value, _ in sense.evaluate(folder, vdd)}
    listed = worst(row)[0]
    if abs(figures["margin_mv"] - listed) > MARGIN_TOLERANCE_MV:
        raise PlotError(f"{folder}: margin {figures['margin_mv']:.2f} mV, values.csv lists {listed:.2f} mV")
    print(f"offsets: {corner} sample {sample}, margin {figures['margin_mv']:.2f} mV as listed")

    # gather every run of the bench
    folders = sorted(path for path in (pathlib.Path(run) / "spec" / "sense_margin").iterdir() if path.is_dir())
    every = np.concatenate([run_offsets(path)[0] for path in folders])

    plot, axes = plt.subplots(figsize=(5.4, 3.4))
    bins = np.arange(-1000 * sense.LIMIT, 1000 * sense.LIMIT + 1, 4)
    axes.hist(1000 * every, bins=bins, color="lightgrey", label=f"all {len(folders)} runs, {len(every)} instances")
    axes.hist(1000 * offsets, bins=bins, color="tab:blue",
              label=f"{corner} sample {sample}, {len(offsets)} instances")
    bound = abs(figures["offset_mean_mv"]) + sense.SIGMAS * figures["offset_sigma_mv"]
    axes.axvline(bound, color="tab:blue", linestyle="--", linewidth=0.8,
                 label=f"|mean| + {sense.SIGMAS} sigma = {bound:.1f} mV")
    axes.axvline(figures["split_mv"], color="tab:red", linewidth=1.2,
                 label=f"split at SAE = {figures['split_mv']:.1f} mV")
    axes.annotate("", xy=(figures["split_mv"], 0.5), xytext=(bound, 0.5), xycoords=("data", "axes fraction"),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text((bound + figures["split_mv"]) / 2, 0.53, f"margin {figures['margin_mv']:.1f} mV",
              transform=axes.get_xaxis_transform(), ha="center", fontsize=7)
    axes.set_xlim(-1000 * sense.LIMIT - 10, max(figures["split_mv"], bound) + 40)
    axes.set_xlabel("offset and split (mV)")
    axes.set_ylabel("instances")
    axes.legend(fontsize=6, loc="upper right")
    axes.grid(alpha=0.3)
    titled(axes, f"Sense-amplifier offsets, least margin at {corner} sample {sample}", label)
    save(plot, out)


# fast access

def plot_access(rows, run, label, out):
    row = measured(rows, "access_fast")
    values = {value.corner: value.value for value in row.values}
    corners = [corner for corner in row.corners if corner in values]
    print(f"access: {len(corners)} corners, worst {max(values.values()):.3f} ns")

    plot, axes = plt.subplots(figsize=(5.0, 3.2))
    bars = axes.bar(corners, [values[corner] for corner in corners], color="tab:blue", width=0.6)
    axes.bar_label(bars, labels=[f"{values[corner]:.3f}" for corner in corners], fontsize=7)
    limits = [other for other in rows.values() if other.figure == row.figure and other.maximum is not None]
    for other in sorted(limits, key=lambda other: other.stretch):
        axes.axhline(other.maximum, color="tab:orange" if other.stretch else "tab:red",
                     linestyle="--" if other.stretch else "-", linewidth=1,
                     label=f"{'stretch' if other.stretch else 'limit'} {other.maximum:g} ns")
    axes.set_ylim(0, 1.15 * max(other.maximum for other in limits))
    axes.set_xlabel("corner")
    axes.set_ylabel("CLK to DOUT (ns)")
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3, axis="y")
    titled(axes, "Fast read access at each corner", label)
    save(plot, out)


# wake from power-down

def plot_wake(rows, run, label, out):
    row = measured(rows, "wake")
    listed, sharing = worst(row)
    corner, _ = place(sharing[0].where)
    folder = run_folder(run, "wake", corner)
    vdd = corner_vdd(folder)
    record = read_table(folder / "wake.txt", WAKE_COLUMNS)
    time = record["time"]

    # find the release, the reading edge and DOUT3 falling
    falls = [moment for moment, direction in crossings(time, record["v(pd)"], vdd / 2) if direction < 0]
    if not falls:
        raise PlotError(f"{folder}/wake.txt: PD never falls")
    release = falls[-1]
    edges = [moment for moment, direction in crossings(time, record["v(clk)"], vdd / 2)
             if direction > 0 and moment > release]
    douts = [moment for moment, direction in crossings(time, record["v(dout3)"], vdd / 2)
             if direction < 0 and moment > release]
    if not edges or not douts:
        raise PlotError(f"{folder}/wake.txt: no CLK edge or no DOUT3 fall after the release")
    twake = 1e9 * (douts[0] - release)
    if abs(twake - listed) > WAKE_TOLERANCE_NS:
        raise PlotError(f"{folder}/wake.txt gives {twake:.4f} ns, values.csv lists {listed:.4f} ns")
    print(f"wake: {corner}, {twake:.3f} ns from the record, {listed:.3f} ns listed")

    plot, panels = plt.subplots(3, 1, sharex=True, figsize=(5.6, 4.0))
    start, stop = release - 4e-9, douts[0] + 4e-9
    shown = (time >= start) & (time <= stop)
    time_ns = 1e9 * time[shown]
    for axes, name, text in zip(panels, WAKE_COLUMNS[1:], ("CLK", "PD", "DOUT3")):
        axes.plot(time_ns, record[name][shown], color="tab:blue")
        axes.set_ylabel(f"{text} (V)", fontsize=7)
        axes.set_ylim(-0.15 * vdd, 1.2 * vdd)
        axes.grid(alpha=0.3)
        for moment in (release, douts[0]):
            axes.axvline(1e9 * moment, color="grey", linestyle=":", linewidth=0.8)
    panels[0].annotate(f"reading edge, {1e9 * (edges[0] - release):.1f} ns after release",
                       (1e9 * edges[0], vdd / 2), xytext=(6, -2), textcoords="offset points", fontsize=7)
    panels[2].annotate("", xy=(1e9 * douts[0], vdd / 2), xytext=(1e9 * release, vdd / 2),
                       arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    panels[2].text(1e9 * (release + douts[0]) / 2, 0.62 * vdd, f"t_wake {twake:.2f} ns", ha="center", fontsize=7)
    panels[2].set_xlabel("time (ns)")
    titled(panels[0], f"Wake from power-down at {corner}, VDD {vdd:g} V", label)
    save(plot, out)


# drawn core and array

def plot_drawn(run, cell, out, width, height=None):
    gds = pathlib.Path(run) / "cells" / cell / "flat.gds"
    if not gds.is_file():
        raise PlotError(f"{gds} is missing")
    command = [sys.executable, str(ROOT / "scripts" / "plot_layout.py"), str(gds), str(out), "--width", str(width)]
    if height:
        command += ["--height", str(height)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0 or not pathlib.Path(out).is_file():
        raise PlotError(f"plot_layout.py failed on {gds}: {result.stderr.strip() or result.returncode}")
    print(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--homram", type=pathlib.Path, required=True,
                        help="folder of `signoff run signoff/homram.toml` (build/signoff/homram)")
    parser.add_argument("--core", type=pathlib.Path,
                        help="folder of `signoff run signoff/core.toml` (build/signoff/core), for core_layout")
    parser.add_argument("--array", type=pathlib.Path,
                        help="folder of `signoff run signoff/array.toml` (build/signoff/array), for array_layout")
    parser.add_argument("--label", required=True, help='the run, for example "CI run of commit 1a2b3c4"')
    parser.add_argument("--only", help=f"some of {','.join(FIGURES)}, with commas between them")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "img")
    arguments = parser.parse_args(argv)

    chosen = arguments.only.split(",") if arguments.only else FIGURES
    unknown = [name for name in chosen if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figures {' '.join(unknown)}")
    if "core_layout" in chosen and arguments.core is None:
        parser.error("core_layout needs --core")
    if "array_layout" in chosen and arguments.array is None:
        parser.error("array_layout needs --array")

    arguments.out.mkdir(parents=True, exist_ok=True)
    plots = {
        "butterfly": plot_butterfly,
        "write_sweep": plot_write,
        "offsets": plot_offsets,
        "access_fast": plot_access,
        "wake": plot_wake,
    }
    try:
        rows = rows_of(arguments.homram, "homram") if set(chosen) & set(plots) else {}
        for name in chosen:
            out = arguments.out / f"{name}.png"
            if name == "core_layout":
                plot_drawn(arguments.core, "core", out, *LAYOUT_SIZE)
            elif name == "array_layout":
                plot_drawn(arguments.array, "array", out, ARRAY_WIDTH)
            else:
                plots[name](rows, arguments.homram, arguments.label, out)
    except (PlotError, InputError, TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
