"""Datasheet plots from signoff run folders."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from homram import table  # noqa: E402


RSNM_COLUMNS = ["v-sweep", "v(x1.q)", "v(x1.qb)"]
WM_COLUMNS = ["time", "v(wl)", "v(bl)", "v(blb)", "v(x1.q)", "v(x1.qb)"]


def finish(figure, axes, xlabel, ylabel, title, out):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def plot_butterfly(run, out):
    q_sweep = table.read_table(run / "rsnm_q.txt", RSNM_COLUMNS)
    qb_sweep = table.read_table(run / "rsnm_qb.txt", RSNM_COLUMNS)
    figure, axes = plt.subplots(figsize=(3.6, 3.6), dpi=110)
    axes.plot(q_sweep["v(x1.q)"], q_sweep["v(x1.qb)"], label="qb = f(q)")
    axes.plot(qb_sweep["v(x1.q)"], qb_sweep["v(x1.qb)"], label="q = f(qb)")
    finish(figure, axes, "q (V)", "qb (V)", "Read butterfly, " + run.name, out)


def plot_write(run, out):
    sweep = table.read_table(run / "wm.txt", WM_COLUMNS)
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    time_ns = sweep["time"] * 1e9
    for name in ("v(wl)", "v(x1.q)", "v(x1.qb)"):
        axes.plot(time_ns, sweep[name], label=name[2:-1])
    finish(figure, axes, "time (ns)", "V", "Write margin wordline sweep, " + run.name, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rsnm", type=pathlib.Path, required=True, help="rsnm run folder")
    parser.add_argument("--wm", type=pathlib.Path, required=True, help="wm run folder")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/img"))
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot_butterfly(arguments.rsnm, arguments.out / "butterfly.png")
    plot_write(arguments.wm, arguments.out / "write_sweep.png")


if __name__ == "__main__":
    main()
