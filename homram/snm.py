"""Static noise margins from butterfly curves"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from homram.table import InputError, crossings, env_float, read_table, run_dir

COLUMNS = ["v-sweep", "v(x1.q)", "v(x1.qb)"]
SUPPLY_COLUMN = "v(vddar)"
SWEEP_FILES = {"q": "rsnm_q.txt", "qb": "rsnm_qb.txt"}
HOLD_FILES = {"q": "ret_hold_q.txt", "qb": "ret_hold_qb.txt"}
MIN_POINTS = 100
GRID_POINTS = 4001
SUPPLY_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Bench:
    files: dict
    figure: str
    state: str


BENCHES = {
    "rsnm": Bench(SWEEP_FILES, "rsnm_mv", "while read"),
    "ret_hold": Bench(HOLD_FILES, "hold_mv", "in retention"),
}


def rotate(q, qb):
    """Return the butterfly in axes along (u) and across (v) the square diagonals."""
    q = np.asarray(q, dtype=float)
    qb = np.asarray(qb, dtype=float)
    return (q - qb) / math.sqrt(2.0), (q + qb) / math.sqrt(2.0)


def along_diagonal(q, qb):
    """Return one half curve as v(u), with u strictly rising."""
    u, v = rotate(q, qb)
    if len(u) < 2:
        raise InputError("half curve has fewer than two points")
    if u[-1] < u[0]:
        u, v = u[::-1], v[::-1]
    if not np.all(np.diff(u) > 0):
        raise InputError("half curve is not a falling transfer curve")
    return u, v


def lobe_squares(curve_a, curve_b):
    """Return the side of the largest square in each lobe, in volts.

    Each curve is a pair of arrays (q, qb). Both boundaries of a lobe fall
    monotonically, so the largest square has its diagonal at 45 degrees with
    one corner on each curve, and its side is the widest gap between the
    curves along that diagonal divided by sqrt(2). The lobes lie between the
    first and last of the three crossings, and the stretches beyond the
    stable points belong to neither. A butterfly that crosses once keeps only
    one state, and both squares are 0.
    """
    u_a, v_a = along_diagonal(*curve_a)
    u_b, v_b = along_diagonal(*curve_b)

    # sample the common range
    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not high > low:
        raise InputError("half curves do not overlap")
    inside = np.concatenate([u_a[(u_a > low) & (u_a < high)], u_b[(u_b > low) & (u_b < high)]])
    grid = np.unique(np.concatenate([np.linspace(low, high, GRID_POINTS), inside]))
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # find the crossings
    points = [position for position, _ in crossings(grid, gap, 0.0)]
    if len(points) == 1:
        return 0.0, 0.0
    if len(points) != 3:
        raise InputError(f"butterfly has {len(points)} crossings, expected 3")

    # measure the widest gap in each lobe
    sides = []
    for start, end in ((points[0], points[1]), (points[1], points[2])):
        mask = (grid > start) & (grid < end)
        if not np.any(mask):
            raise InputError("lobe holds no sample, the sweep step is too coarse")
        sides.append(float(np.max(np.abs(gap[mask]))) / math.sqrt(2.0))
    return sides[0], sides[1]


def check_span(path, node, vdd, rail="vdd"):
    """Check that the forced node runs past both rails."""
    margin = 0.02 * vdd
    if node[0] > -margin or node[-1] < vdd + margin:
        raise InputError(
            f"{path}: forced node spans {node[0]:.3f}..{node[-1]:.3f} V, "
            f"short of both rails at {rail} = {vdd} V"
        )


def read_half(path, forced, vdd):
    """Read one sweep and check that the forced node spans both rails."""
    table = read_table(path, COLUMNS, min_rows=MIN_POINTS)
    if not np.all(np.diff(table["v-sweep"]) > 0):
        raise InputError(f"{path}: sweep does not rise")
    check_span(path, table[f"v(x1.{forced})"], vdd)
    return table["v(x1.q)"], table["v(x1.qb)"]


def read_hold_half(path, forced):
    """Read one hold sweep and return its half curve and the cell supply it records.

    The supply comes from the sweep itself because the deck sets the
    retention level, which signoff does not know.
    """
    table = read_table(path, COLUMNS + [SUPPLY_COLUMN], min_rows=MIN_POINTS)
    if not np.all(np.diff(table["v-sweep"]) > 0):
        raise InputError(f"{path}: sweep does not rise")

    # check the supply is one positive level
    supply = table[SUPPLY_COLUMN]
    level = float(np.median(supply))
    if not level > 0:
        raise InputError(f"{path}: cell supply is {level} V")
    if np.max(np.abs(supply - level)) > SUPPLY_TOLERANCE:
        raise InputError(f"{path}: cell supply moves over {supply.min():.4f}..{supply.max():.4f} V")

    check_span(path, table[f"v(x1.{forced})"], level, rail="cell supply")
    return (table["v(x1.q)"], table["v(x1.qb)"]), level


def read_butterfly(folder, name):
    """Return both half curves of a bench, and the cell supply of a hold bench or None."""
    files = BENCHES[name].files
    if name == "rsnm":
        vdd = env_float("SIGNOFF_VDD")
        print(f"reading butterfly from {folder}")
        curve_q = read_half(folder / files["q"], "q", vdd)
        curve_qb = read_half(folder / files["qb"], "qb", vdd)
        return curve_q, curve_qb, None

    # take the cell supply from both sweeps
    print(f"reading butterfly from {folder}")
    curve_q, supply_q = read_hold_half(folder / files["q"], "q")
    curve_qb, supply_qb = read_hold_half(folder / files["qb"], "qb")
    if abs(supply_q - supply_qb) > SUPPLY_TOLERANCE:
        raise InputError(f"the two sweeps hold the cell at {supply_q:.4f} and {supply_qb:.4f} V")
    return curve_q, curve_qb, supply_q


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m homram.snm {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = argv[0]
    bench = BENCHES[name]

    try:
        folder = run_dir()
        curve_q, curve_qb, supply = read_butterfly(folder, name)
        first, second = lobe_squares(curve_q, curve_qb)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if supply is not None:
        print(f"supply_mv = {1000 * supply:.1f}")
    if first == 0.0 and second == 0.0:
        print(f"butterfly crosses once: the cell keeps only one state {bench.state}")
    else:
        print(f"lobe_low_q_mv = {1000 * first:.2f}")
        print(f"lobe_high_q_mv = {1000 * second:.2f}")
    print(f"{bench.figure} = {1000 * min(first, second):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
