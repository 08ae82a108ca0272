"""Cycle timing drawing"""

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DPI = 100
SLOPE = 0.04
HIGH = 0.7
ACCESS = 0.3
STOP = 9.5

# Times are in clock periods, with the rising edges on whole numbers. The
# inputs change at the falling edge, as in the benches. CLK stops low after
# edge 5, which registers PD, and restarts with edge 8.
CLOCK_EDGES = [1, 2, 3, 4, 5, 8, 9]
RSTB = [(0, 0), (0.8, 1)]
CE = [(0, 0), (2.5, 1), (4.5, 0), (7.5, 1), (8.5, 0)]
WE = [(0, 0), (2.5, 1), (3.5, 0)]
PD = [(0, 0), (4.5, 1), (7.6, 0)]
ADDR = [(0, 2.5, None), (2.5, 3.5, "A"), (3.5, 4.5, "A"), (4.5, 7.5, None), (7.5, 8.5, "B"), (8.5, STOP, None)]
DIN = [(0, 2.5, None), (2.5, 3.5, "D"), (3.5, STOP, None)]
DOUT = [(0, 4 + ACCESS, "held, not reset"), (4 + ACCESS, 8 + ACCESS, "D"), (8 + ACCESS, STOP, "word B")]

# Retention: PD is registered at edge 1 and CLK stops. RET rises, the rails
# fall, RET falls with CLK still stopped, and CLK restarts with edge 6. Edge 8
# is the third after the exit and the first that can access.
RETENTION_EDGES = [1, 6, 7, 8, 9]
RETENTION_PD = [(0, 0), (0.5, 1), (7.6, 0)]
RETENTION_RET = [(0, 0), (1.6, 1), (5.0, 0)]
RETENTION_CE = [(0, 0), (7.5, 1), (8.5, 0)]
RETENTION_ADDR = [(0, 7.5, None), (7.5, 8.5, "B"), (8.5, STOP, None)]
RETENTION_DOUT = [(0, 1.7, "held"), (1.7, 5.05, "0 V"), (5.05, 8 + ACCESS, "unknown"), (8 + ACCESS, STOP, "word B")]


def levels(axes, row, changes):
    """Draw a one-bit signal from its (time, level) changes."""
    times, values = [], []
    for index, (time, level) in enumerate(changes):
        if index:
            times.append(time - SLOPE / 2)
            values.append(values[-1])
        times.append(time + SLOPE / 2 if index else time)
        values.append(row + HIGH * level)
    times.append(STOP)
    values.append(values[-1])
    axes.plot(times, values, color="black", linewidth=1)


def clock(axes, row):
    changes = [(0, 0)]
    for edge in CLOCK_EDGES:
        changes += [(edge, 1), (edge + 0.5, 0)]
    levels(axes, row, changes)


def bus(axes, row, segments):
    """Draw a bus as hexagons with their values; None is a value that does not matter."""
    for start, end, text in segments:
        top, bottom = row + HIGH, row
        left, right = start + SLOPE, end - SLOPE
        outline_x = [start, left, right, end, right, left, start]
        outline_y = [row + HIGH / 2, top, top, row + HIGH / 2, bottom, bottom, row + HIGH / 2]
        if text is None:
            axes.fill(outline_x, outline_y, color="lightgrey", hatch="////", edgecolor="grey", linewidth=0.5)
        else:
            axes.plot(outline_x, outline_y, color="black", linewidth=1)
            axes.text((start + end) / 2, row + HIGH / 2, text, ha="center", va="center", fontsize=7)


def span(axes, row, start, end, text, side="left"):
    """Draw a two-headed arrow between two times with its text on one side."""
    axes.annotate("", xy=(end, row), xytext=(start, row), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    if side == "left":
        axes.text(start - 0.05, row, text, ha="right", va="center", fontsize=7)
    else:
        axes.text((start + end) / 2, row - 0.08, text, ha="center", va="top", fontsize=7)


def finish(figure, axes, rows, title, out):
    """Label the rows, hide the frame and write the drawing."""
    axes.set_yticks([row + HIGH / 2 for row in rows.values()], list(rows))
    axes.set_xticks([])
    axes.set_xlim(-0.1, STOP)
    axes.set_ylim(-0.55, len(rows) + 0.3)
    for side in ("top", "right", "left", "bottom"):
        axes.spines[side].set_visible(False)
    axes.tick_params(axis="y", length=0, labelsize=8)
    axes.set_title(f"{title}: a drawing, not a simulation, not to scale", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


def draw(out):
    names = ["CLK", "RSTB", "CE", "WE", "ADDR", "DIN", "PD", "DOUT"]
    rows = {name: (len(names) - 1 - index) * 1.0 for index, name in enumerate(names)}
    figure, axes = plt.subplots(figsize=(7.0, 4.2))

    # draw the signals
    clock(axes, rows["CLK"])
    levels(axes, rows["RSTB"], RSTB)
    levels(axes, rows["CE"], CE)
    levels(axes, rows["WE"], WE)
    levels(axes, rows["PD"], PD)
    bus(axes, rows["ADDR"], ADDR)
    bus(axes, rows["DIN"], DIN)
    bus(axes, rows["DOUT"], DOUT)
    for edge in CLOCK_EDGES:
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.6, zorder=0)

    # mark the edges after the reset release
    top = rows["CLK"] + HIGH + 0.1
    for count, edge in enumerate(CLOCK_EDGES[:3], start=1):
        axes.text(edge, top, str(count), ha="center", va="bottom", fontsize=7)
    axes.text(3.05, top + 0.3, "first access (write A)", ha="left", va="bottom", fontsize=7)
    axes.text(4.05, top + 0.05, "read A", ha="left", va="bottom", fontsize=7)
    axes.text(5.05, top + 0.05, "PD registered", ha="left", va="bottom", fontsize=7)
    axes.text(6.75, rows["CLK"] + 0.25, "CLK may stop", ha="center", va="center", fontsize=7)
    axes.text(8.05, top + 0.05, "read B", ha="left", va="bottom", fontsize=7)

    # mark the access and wake times
    span(axes, rows["DOUT"] + HIGH + 0.14, 4, 4 + ACCESS, "t_acc")
    span(axes, rows["PD"] - 0.15, 7.6, 8, "at least 2 ns")
    span(axes, rows["DOUT"] - 0.12, 7.6, 8 + ACCESS, "t_wake", side="below")
    axes.text(0.02, rows["RSTB"] + 0.08, "supplies ramp", ha="left", va="bottom", fontsize=6)

    finish(figure, axes, rows, "Cycle timing", out)


def rail(axes, row, points, labels=()):
    """Draw a supply rail from (time, fraction of its supply) points, with labels at given points."""
    axes.plot([time for time, _ in points], [row + HIGH * level for _, level in points], color="black", linewidth=1)
    for time, level, text in labels:
        axes.text(time, row + HIGH * level + 0.05, text, ha="left", va="bottom", fontsize=6)


def draw_retention(out):
    names = ["CLK", "PD", "RET", "CE", "ADDR", "VDDP", "VDDAR", "DOUT"]
    rows = {name: (len(names) - 1 - index) * 1.0 for index, name in enumerate(names)}
    figure, axes = plt.subplots(figsize=(7.0, 4.2))

    # draw the pins
    changes = [(0, 0)]
    for edge in RETENTION_EDGES:
        changes += [(edge, 1), (edge + 0.5, 0)]
    levels(axes, rows["CLK"], changes)
    levels(axes, rows["PD"], RETENTION_PD)
    levels(axes, rows["RET"], RETENTION_RET)
    levels(axes, rows["CE"], RETENTION_CE)
    bus(axes, rows["ADDR"], RETENTION_ADDR)
    bus(axes, rows["DOUT"], RETENTION_DOUT)

    # draw the internal rails
    rail(axes, rows["VDDP"], [(0, 1), (1.65, 1), (2.6, 0.05), (3.2, 0), (5.0, 0), (5.1, 1), (STOP, 1)],
         [(2.7, 0.05, "drained to VSS")])
    rail(axes, rows["VDDAR"], [(0, 1), (1.65, 1), (2.2, 0.8), (3.0, 0.66), (3.6, 0.62), (5.0, 0.62), (5.05, 1),
                               (STOP, 1)], [(3.1, 0.66, "V_RET")])
    for edge in RETENTION_EDGES:
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.6, zorder=0)

    # mark the edges after the exit
    top = rows["CLK"] + HIGH + 0.1
    for count, edge in enumerate(RETENTION_EDGES[1:4], start=1):
        axes.text(edge, top, str(count), ha="center", va="bottom", fontsize=7)
    axes.text(1.05, top + 0.05, "PD registered", ha="left", va="bottom", fontsize=7)
    axes.text(8.05, top + 0.3, "first access (read B)", ha="right", va="bottom", fontsize=7)
    axes.text(3.3, rows["CLK"] + 0.25, "CLK may stop; the rails settle over tens of us", ha="center",
              va="center", fontsize=7)
    span(axes, rows["VDDAR"] - 0.15, 5.0, 5.6, "ret_wake", side="below")

    finish(figure, axes, rows, "Retention timing", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "img")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    draw(arguments.out / "timing.png")
    draw_retention(arguments.out / "retention_timing.png")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
