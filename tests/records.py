"""Synthetic bench records for the tests"""

import numpy as np

from homram.pattern import BITS

VDD = 1.8


def figures_of(text):
    """Return the name = number lines of a post script's output."""
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def run_post(main, folder, monkeypatch, capsys, vdd=VDD, vdda=None):
    """Run a post script's main on a synthetic run folder."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    if vdda is not None:
        monkeypatch.setenv("SIGNOFF_VDDA", str(vdda))
    code = main()
    output = capsys.readouterr()
    return code, figures_of(output.out), output


def write_table(path, columns, data):
    """Write columns of equal length in the layout of ngspice wrdata."""
    lines = [" ".join(f"{name:<14}" for name in columns)]
    for row in zip(*data):
        lines.append(" ".join(f"{value: .7e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def evaluate(points, grid):
    """Return a PWL list of (time, value) points on a time grid."""
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    return np.interp(grid, times, values)


def clock_points(sequence, vdd=VDD, ramp=0.1e-9):
    points = [(0.0, 0.0)]
    for edge, cycle in enumerate(sequence.cycles):
        if cycle.clock:
            rise = sequence.edge_time(edge)
            fall = rise + sequence.period / 2
            points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd), (fall + ramp / 2, 0.0)]
    return points


def dout_points(sequence, bit, delay=3e-9, vdd=VDD, ramp=0.1e-9, values=None):
    """Return DOUT bit points that move to each read's word a delay after its edge."""
    reads = sequence.reads()
    words = values if values is not None else [read.value for read in reads]
    level = 0.0
    points = [(0.0, level)]
    for read, word in zip(reads, words):
        new = vdd * ((word >> bit) & 1) if isinstance(word, int) else word[bit]
        if new != level:
            moment = sequence.edge_time(read.edge) + delay
            points += [(moment - ramp / 2, level), (moment + ramp / 2, new)]
            level = new
    return points


def dout_record(path, sequence, values=None, delay=3e-9, stop=None, swap=None, start=0.0):
    """Write dout.txt for a sequence; values may replace each read's word or give per-bit levels."""
    stop = sequence.stop_time() if stop is None else stop
    grid = np.arange(start, stop, 0.25e-9)
    columns = ["time", "v(clk)"] + [f"v(dout{bit})" for bit in range(BITS)]
    data = [grid, evaluate(clock_points(sequence), grid)]
    for bit in range(BITS):
        data.append(evaluate(dout_points(sequence, bit, delay=delay, values=values), grid))
    if swap:
        first, second = swap
        data[2 + first], data[2 + second] = data[2 + second], data[2 + first]
    write_table(path, columns, data)
