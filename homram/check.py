"""DOUT and supply checks of the whole-macro benches"""

import sys

import numpy as np

from homram.pattern import BITS, EDGE, sequence_for, split_address, word_text
from homram.table import InputError, crossings, env_float, read_table, run_dir

DOUT_FILE = "dout.txt"
DOUT_COLUMNS = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(BITS)]
POWER_FILE = "power.txt"
POWER_COLUMNS = ["time", "i(vvdd)", "i(vvdda)"]
BENCHES = ("func_fast", "func_economy", "power")
RAIL_FRACTION = 0.2
CLOCK_TOLERANCE = 1e-9
SHOWN_ERRORS = 20


def decode(level, vdd):
    """Return 0 or 1 for a level within 20 % of a rail, None in between."""
    if level < RAIL_FRACTION * vdd:
        return 0
    if level > (1 - RAIL_FRACTION) * vdd:
        return 1
    return None


def check_clock(table, sequence, vdd):
    """Check that the recorded CLK pin rises at the sequence's edges, up to the record's end."""
    time = table["time"]
    rises = [moment for moment, direction in crossings(time, table["v(clk)"], vdd / 2) if direction > 0]
    expected = [
        sequence.edge_time(edge)
        for edge, cycle in enumerate(sequence.cycles)
        if cycle.clock and sequence.edge_time(edge) < time[-1] - CLOCK_TOLERANCE
    ]
    if len(rises) != len(expected):
        raise InputError(f"CLK rises {len(rises)} times in the record, the stimulus {len(expected)} times")
    for index, (seen, wanted) in enumerate(zip(rises, expected)):
        if abs(seen - wanted) > CLOCK_TOLERANCE:
            raise InputError(f"CLK edge {index} at {seen:.4e} s, expected {wanted:.4e} s")


def check_reads(table, sequence, vdd):
    """Compare DOUT before the edge after each read with the expected word.

    Returns (bit errors, reads checked, messages). Raises InputError when the
    record starts after the first CLK edge or ends before the last read's
    sample, so a short run cannot pass. A run started with uic records its
    first point one step after zero.
    """
    time = table["time"]
    reads = sequence.reads()
    if not reads:
        raise InputError(f"bench {sequence.name} expects no reads")
    last = sequence.sample_time(reads[-1].edge)
    if time[0] >= sequence.edge_time(0) - EDGE or time[-1] < last:
        raise InputError(
            f"record spans {time[0]:.4e}..{time[-1]:.4e} s, reads are sampled up to {last:.4e} s"
        )
    check_clock(table, sequence, vdd)

    errors = 0
    checked = 0
    messages = []
    for number, read in enumerate(reads):
        moment = sequence.sample_time(read.edge)
        seen = [decode(float(np.interp(moment, time, table[f"v(dout{bit})"])), vdd) for bit in range(BITS)]
        wrong = [bit for bit in range(BITS) if seen[bit] != (read.value >> bit) & 1]
        checked += 1
        if wrong:
            errors += len(wrong)
            got = "".join("X" if seen[bit] is None else str(seen[bit]) for bit in reversed(range(BITS)))
            row, select = split_address(read.address)
            messages.append(
                f"read {number} at edge {read.edge} ({moment * 1e9:.1f} ns), word {read.address} "
                f"(row {row}, column {select}): expected {word_text(read.value)}, got {got}"
            )
    return errors, checked, messages


def average_power(table, window, vdd, vdda):
    """Return the mean supply power over the window, in watts."""
    time = table["time"]
    start, end = window
    if not time[0] <= start < end <= time[-1]:
        raise InputError(f"record spans {time[0]:.4e}..{time[-1]:.4e} s, window is {start:.4e}..{end:.4e} s")

    # integrate over the window
    inside = (time > start) & (time < end)
    moments = np.concatenate([[start], time[inside], [end]])
    power = -(table["i(vvdd)"] * vdd + table["i(vvdda)"] * vdda)
    samples = np.interp(moments, time, power)
    energy = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(moments))
    return energy / (end - start)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m homram.check {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    try:
        folder = run_dir()
        vdd = env_float("SIGNOFF_VDD")
        sequence = sequence_for(bench)
        print(f"checking {bench} in {folder}: {len(sequence.reads())} reads expected")
        table = read_table(folder / DOUT_FILE, DOUT_COLUMNS)
        errors, checked, messages = check_reads(table, sequence, vdd)
        for message in messages[:SHOWN_ERRORS]:
            print(message)
        if len(messages) > SHOWN_ERRORS:
            print(f"... {len(messages) - SHOWN_ERRORS} more wrong reads")
        print(f"errors = {errors}")
        print(f"reads = {checked}")

        # report power only when every read was right
        if bench == "power":
            if errors:
                print(f"error: no power figure, {errors} wrong bits in the reads", file=sys.stderr)
                return 1
            vdda = env_float("SIGNOFF_VDDA")
            currents = read_table(folder / POWER_FILE, POWER_COLUMNS)
            power = average_power(currents, sequence.window, vdd, vdda)
            print(f"power_uw = {power * 1e6:.3f}")
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
