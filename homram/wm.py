"""Write margin by wordline sweep"""

import sys

import numpy as np

from homram.table import InputError, crossings, env_float, interpolate, read_table, run_dir

COLUMNS = ["time", "v(wl)", "v(bl)", "v(blb)", "v(x1.q)", "v(x1.qb)"]
DATA_FILE = "wm.txt"
MIN_POINTS = 200

# node written low: (bitline held low, bitline held high, sign of q - qb after the flip)
SIDES = {
    "q": ("v(bl)", "v(blb)", -1),
    "qb": ("v(blb)", "v(bl)", 1),
}


def flip_wordline(table, side, vdd):
    """Return the wordline voltage at which the write of one side flips the cell."""
    low_line, high_line, direction = SIDES[side]
    time = table["time"]

    # select the write phase by its bitline levels
    phase = (table[low_line] < 0.1 * vdd) & (table[high_line] > 0.9 * vdd)
    index = np.flatnonzero(phase)
    if len(index) < MIN_POINTS // 4:
        raise InputError(f"no write phase for {side}: bitlines never set for it")
    if not np.all(np.diff(index) == 1):
        raise InputError(f"write phase for {side} is not one stretch")
    window = slice(index[0], index[-1] + 1)
    wordline = table["v(wl)"][window]
    split = table["v(x1.q)"][window] - table["v(x1.qb)"][window]
    moments = time[window]

    # check the starting state
    if -direction * split[0] < 0.5 * vdd:
        raise InputError(f"cell does not hold {side} high at the start of its write")
    if wordline[0] > 0.1 * vdd:
        raise InputError(f"wordline is not low at the start of the write of {side}")

    # find the one flip on the rising wordline
    found = crossings(moments, split, 0.0)
    if not found:
        raise InputError(f"{side} was not written up to {wordline.max():.3f} V on the wordline")
    if len(found) != 1 or found[0][1] != direction:
        raise InputError(f"write of {side}: q - qb crosses {len(found)} times, expected once")
    moment = found[0][0]
    step = np.searchsorted(moments, moment)
    if not wordline[step] > wordline[step - 1]:
        raise InputError(f"write of {side} flipped while the wordline was not rising")
    return interpolate(moments, wordline, moment)


def main():
    try:
        folder = run_dir()
        vdd = env_float("SIGNOFF_VDD")
        print(f"reading wordline sweep from {folder}")
        table = read_table(folder / DATA_FILE, COLUMNS, min_rows=MIN_POINTS)
        flips = {side: flip_wordline(table, side, vdd) for side in SIDES}
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    margins = {side: 1000 * (vdd - level) for side, level in flips.items()}
    for side, margin in margins.items():
        print(f"wm_{side}_mv = {margin:.2f}")
    print(f"wm_mv = {min(margins.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
