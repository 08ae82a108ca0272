"""Sense margin: bitline split at sense enable less the sense-amplifier offset"""

import sys

import numpy as np

from homram.pattern import BITS, sequence_for
from homram.table import InputError, crossings, env_float, interpolate, read_table, run_dir

SPLIT_FILE = "sense_split.txt"
SPLIT_COLUMNS = ["time", "v(xdut.xbank.sae)", "v(xdut.xbank.xslice3.dl)", "v(xdut.xbank.xslice3.dlb)"]
OFFSET_FILE = "sense_offset.txt"
INSTANCES = 32
OFFSET_COLUMNS = ["time", "v(s_sae)", "v(measure)", "v(diff)"] + [f"v(sa_out{index})" for index in range(INSTANCES)]
READS = ("split_first", "split_second")
SIGMAS = 4
RAIL_FRACTION = 0.2
MIN_DECISIONS = 20


def signed_split(table, sequence, label, vdd):
    """Return DL - DLB of slice 3 at SAE rising in one read, positive when it favours the stored bit."""
    read = sequence.labelled()[label]
    start = sequence.edge_time(read.edge)
    end = start + sequence.period
    time = table["time"]
    if not (time[0] <= start and end <= time[-1]):
        raise InputError(f"record ends before the read {label} at {start:.4e} s")

    # find the one SAE rise in the read's cycle
    rises = [
        moment
        for moment, direction in crossings(time, table["v(xdut.xbank.sae)"], vdd / 2)
        if direction > 0 and start < moment < end
    ]
    if len(rises) != 1:
        raise InputError(f"SAE rises {len(rises)} times in the cycle of read {label}, expected once")

    split = interpolate(time, table["v(xdut.xbank.xslice3.dl)"] - table["v(xdut.xbank.xslice3.dlb)"], rises[0])
    bit = (read.value >> (BITS - 1)) & 1
    return split if bit else -split


def decide(table, instance, moments, vdd):
    """Return one instance's decisions, read at the given moments."""
    levels = np.interp(moments, table["time"], table[f"v(sa_out{instance})"])
    found = []
    for pulse, level in enumerate(levels):
        if level < RAIL_FRACTION * vdd:
            found.append(0)
        elif level > (1 - RAIL_FRACTION) * vdd:
            found.append(1)
        else:
            raise InputError(f"instance {instance} undecided ({level:.3f} V) at pulse {pulse}")
    return np.array(found, dtype=int)


def decisions(table, vdd):
    """Return the differential input at each measuring SAE pulse and every instance's decision on it.

    Pulses alternate between presets, which must leave every instance at 0,
    and measurements, marked by v(measure) at the SAE rise. A decision is
    read where SAE falls again. Returns (inputs, matrix) with one row per
    measurement and one column per instance. An output between the rail
    bands is an error.
    """
    time = table["time"]
    edges = crossings(time, table["v(s_sae)"], vdd / 2)
    pulses = []
    for index, (moment, direction) in enumerate(edges):
        if direction > 0 and index + 1 < len(edges):
            pulses.append((moment, edges[index + 1][0]))
    measuring = [interpolate(time, table["v(measure)"], rise) > 0.5 for rise, _ in pulses]
    measured = [pulse for pulse, flag in zip(pulses, measuring) if flag]
    presets = [pulse for pulse, flag in zip(pulses, measuring) if not flag]
    if len(measured) < MIN_DECISIONS:
        raise InputError(f"{len(measured)} measuring SAE pulses in the record, expected at least {MIN_DECISIONS}")
    if len(presets) < len(measured):
        raise InputError(f"{len(presets)} preset pulses for {len(measured)} measurements")

    inputs = np.array([interpolate(time, table["v(diff)"], rise) for rise, _ in measured])
    if not np.all(np.diff(inputs) >= 0) or not inputs[-1] > inputs[0]:
        raise InputError("differential input does not ramp upward across the SAE pulses")
    matrix = np.zeros((len(measured), INSTANCES), dtype=int)
    for instance in range(INSTANCES):
        if np.any(decide(table, instance, [fall for _, fall in presets], vdd)):
            raise InputError(f"instance {instance} holds 1 after a preset pulse")
        matrix[:, instance] = decide(table, instance, [fall for _, fall in measured], vdd)
    return inputs, matrix


def offsets(inputs, matrix):
    """Return each instance's offset: the input midway between its last 0 and first 1."""
    found = []
    for instance in range(matrix.shape[1]):
        column = matrix[:, instance]
        flips = np.flatnonzero(np.diff(column))
        if len(flips) == 0:
            raise InputError(f"instance {instance} decides {column[0]} over the whole ramp")
        if len(flips) > 1:
            raise InputError(f"instance {instance} flips {len(flips)} times on the ramp")
        flip = flips[0]
        if column[flip] != 0:
            raise InputError(f"instance {instance} reads 1 below its flip and 0 above it")
        found.append((inputs[flip] + inputs[flip + 1]) / 2)
    return np.array(found)


def main():
    try:
        folder = run_dir()
        vdd = env_float("SIGNOFF_VDD")
        sequence = sequence_for("sense_margin")
        print(f"reading sense runs from {folder}")

        # take the worse split of the two reads
        split_table = read_table(folder / SPLIT_FILE, SPLIT_COLUMNS)
        splits = {label: signed_split(split_table, sequence, label, vdd) for label in READS}

        # find every instance's offset
        offset_table = read_table(folder / OFFSET_FILE, OFFSET_COLUMNS)
        inputs, matrix = decisions(offset_table, vdd)
        values = offsets(inputs, matrix)
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    split = min(splits.values())
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    for label, value in splits.items():
        print(f"{label}_mv = {1000 * value:.2f}")
    print(f"split_mv = {1000 * split:.2f}")
    print(f"offset_mean_mv = {1000 * mean:.3f}")
    print(f"offset_sigma_mv = {1000 * sigma:.3f}")
    print(f"margin_mv = {1000 * (split - (abs(mean) + SIGMAS * sigma)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
