#!/usr/bin/env python3
"""Write bench/array_rw.sp, the write and read bench of the drawn array."""

import argparse

BITS = 4
SELECTS = 4
ROWS = 16

# cycle period, first cycle and the check of each cycle's result, in ns
# Every phase ends 1.7 ns into a cycle. The rest of the cycle only lets the
# lines settle before the next precharge, under the coarse ceiling.
PERIOD = 5.0
START = 2.0
CHECK = 4.9

# step ceiling between accesses, in ns
# The control edges set the steps inside an access, so a coarse ceiling loses no accuracy there.
CEILING = 0.5

# fine steps around each sense enable, where the split is measured, in ns
# Start them at the sense enable's source edge, not near its crossing: begun
# 0.15 ns later, they left the delay to the sense amplifiers 6 ps long. They
# end 0.6 ns after it, past SAE's crossing at ss (0.34 ns after the edge at fs).
FINE_STEP = 0.02
FINE_BEGIN = 0.0
FINE_END = 0.6

TITLE = "homram array write and read, rows 0 and 15"


def physical_column(bit, select):
    """Return the place of a column from the array's left edge, as the array's layout script places it."""
    return SELECTS * bit + select


def pattern(bit, select):
    """Return the checkerboard value of a column, so that neighbouring columns differ."""
    return physical_column(bit, select) % 2


def cycles():
    """Return the cycles as (mode, operation, row, select, data by bit)."""
    plan = []
    for row, mode in ((0, "fast"), (15, "economy")):
        for invert in (0, 1):
            for operation in ("write", "read"):
                for select in range(SELECTS):
                    data = [pattern(bit, select) ^ invert for bit in range(BITS)]
                    plan.append((mode, operation, row, select, data))
    return plan


class Names:
    """Inner nets of the array, flat as extracted or hierarchical as in the schematic."""

    def __init__(self, schematic):
        self.join = "." if schematic else "_"

    def path(self, *parts):
        return "xarr." + self.join.join(parts)

    def q(self, bit, select, row):
        return self.path(f"xs{bit}", f"xc{select}", f"xr{row}", "q")

    def qb(self, bit, select, row):
        return self.path(f"xs{bit}", f"xc{select}", f"xr{row}", "qb")

    def latch(self, bit, side):
        return self.path(f"xs{bit}", "xsa", side)

    def line(self, bit, name):
        return self.path(f"xs{bit}", name)


def ns(value):
    return f"{value:.3f}n"


def start(index):
    return START + PERIOD * index


def pwl(name, node, points):
    """Return a PWL source, four points a line."""
    pairs = [f"{time} {level}" for time, level in points]
    lines = [f"{name} {node} 0 pwl({' '.join(pairs[:4])}"]
    for first in range(4, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[first:first + 4]))
    lines[-1] += ")"
    return lines


def pulse(begin, end):
    """Return the points of a high pulse between two parameter expressions."""
    return [(f"{{{begin}}}", 0), (f"{{{begin}+edge}}", "{vdd}"), (f"{{{end}}}", "{vdd}"), (f"{{{end}+edge}}", 0)]


def access_end(operation):
    return "wlwrite" if operation == "write" else "tsense+saewl"


def sources(plan):
    lines = []

    # precharge
    points = [(0, 0)]
    level = 0
    for index, (mode, operation, _, _, _) in enumerate(plan):
        t, w = f"t{index}", f"w{index}"
        if mode == "economy" and level:
            points += [(f"{{{t}}}", "{vdd}"), (f"{{{t}+edge}}", 0)]
        points += [(f"{{{t}+tdec}}", 0), (f"{{{t}+tdec+edge}}", "{vdd}")]
        level = 1
        if mode == "fast":
            end = f"{w}+{access_end(operation)}+colenoff"
            points += [(f"{{{end}}}", "{vdd}"), (f"{{{end}+edge}}", 0)]
            level = 0
    lines.append("* precharge: low between fast accesses, a pulse of tdec in economy mode")
    lines += pwl("vpre", "prein", points)

    # wordlines
    lines.append("")
    lines.append("* wordlines: row 0 in fast mode, row 15 in economy mode")
    for row in (0, 15):
        points = [(0, 0)]
        for index, (_, operation, open_row, _, _) in enumerate(plan):
            if open_row == row:
                points += pulse(f"w{index}", f"w{index}+{access_end(operation)}")
        lines += pwl(f"vwl{row}", f"wl{row}in", points)

    # column enables
    lines.append("")
    lines.append("* column enable of each select")
    for select in range(SELECTS):
        points = [(0, 0)]
        for index, (_, operation, _, chosen, _) in enumerate(plan):
            if chosen == select:
                points += pulse(f"w{index}+colenskew", f"w{index}+{access_end(operation)}+colenoff")
        lines += pwl(f"vcolen{select}", f"colen{select}in", points)

    # write and sense enables
    lines.append("")
    lines.append("* write enable and sense enable")
    points = [(0, 0)]
    for index, (_, operation, _, _, _) in enumerate(plan):
        if operation == "write":
            points += pulse(f"w{index}+wdenrise", f"w{index}+wdenrise+wdenwidth")
    lines += pwl("vwden", "wdenin", points)
    points = [(0, 0)]
    for index, (_, operation, _, _, _) in enumerate(plan):
        if operation == "read":
            points += pulse(f"w{index}+tsense", f"w{index}+tsense+saewidth")
    lines += pwl("vsae", "saein", points)

    # write data, changed at the start of a write cycle
    lines.append("")
    lines.append("* write data")
    writes = [(index, data) for index, (_, operation, _, _, data) in enumerate(plan) if operation == "write"]
    for bit in range(BITS):
        level = writes[0][1][bit]
        points = [(0, "{vdd}" if level else 0)]
        for index, data in writes:
            if data[bit] != level:
                old, new = ("{vdd}", 0) if level else (0, "{vdd}")
                points += [(f"{{t{index}}}", old), (f"{{t{index}+edge}}", new)]
                level = data[bit]
        lines += pwl(f"vd{bit}", f"d{bit}in", points)

    # forced time points
    lines.append("")
    lines.append(f"* time points every {FINE_STEP * 1e3:g} ps from each sense enable's source edge")
    points = [(0, 0)]
    first = int(round(FINE_BEGIN / FINE_STEP))
    last = int(round(FINE_END / FINE_STEP))
    for index, (_, operation, _, _, _) in enumerate(plan):
        if operation == "read":
            for step in range(first, last + 1):
                points.append((f"{{w{index}+tsense+{step * FINE_STEP:.2f}n}}", f"{(step % 2) * 1e-3:g}"))
    lines += pwl("vfine", "fine", points)
    return lines


def drivers():
    return """* precharge enable
xbpre0 prein 0 0 vbench vbench pre1 sky130_fd_sc_hd__buf_2
xbpre1 pre1 0 0 vbench vbench preb sky130_fd_sc_hd__buf_8

* rows 0 and 15
xbwl0a wl0in 0 0 vbench vbench wl0a sky130_fd_sc_hd__buf_2
xbwl0b wl0a 0 0 vbench vbench wl0 sky130_fd_sc_hd__buf_4
xbwl15a wl15in 0 0 vbench vbench wl15a sky130_fd_sc_hd__buf_2
xbwl15b wl15a 0 0 vbench vbench wl15 sky130_fd_sc_hd__buf_4

* column selects and their complements
""" + "\n".join(
        f"xbsel{s}a colen{s}in 0 0 vbench vbench sel{s}a sky130_fd_sc_hd__buf_2\n"
        f"xbsel{s}b sel{s}a 0 0 vbench vbench sel{s} sky130_fd_sc_hd__buf_4\n"
        f"xselb{s} sel{s} 0 0 vbench vbench selb{s} sky130_fd_sc_hd__inv_4" for s in range(SELECTS)) + """

* write enable and sense enable
xbwden0 wdenin 0 0 vbench vbench wden1 sky130_fd_sc_hd__buf_2
xbwden1 wden1 0 0 vbench vbench wden sky130_fd_sc_hd__buf_4
xbsae0 saein 0 0 vbench vbench sae1 sky130_fd_sc_hd__buf_2
xbsae1 sae1 0 0 vbench vbench sae sky130_fd_sc_hd__buf_4

* data inputs
""" + "\n".join(f"xbd{b} d{b}in 0 0 vbench vbench d{b} sky130_fd_sc_hd__buf_2" for b in range(BITS))


def array_line():
    wordlines = " ".join("wl0" if row == 0 else "wl15" if row == 15 else "0" for row in range(ROWS))
    selects = " ".join(f"sel{s}" for s in range(SELECTS)) + " " + " ".join(f"selb{s}" for s in range(SELECTS))
    data = " ".join(f"d{b}" for b in range(BITS))
    outputs = " ".join(f"dout{b}" for b in range(BITS))
    return (f"xarr {wordlines} preb\n+ {selects} wden sae {data}\n+ {outputs} vdd vdda vddar 0 0 array")


def initial_state(names, plan):
    """Return .ic lines: every cell holds the inverse of the first pattern, each latch the inverse of its first read."""
    lines = ["* array state: every row holds the opposite of the first data written into rows 0 and 15"]
    for bit in range(BITS):
        for select in range(SELECTS):
            low = names.q if pattern(bit, select) else names.qb
            nodes = [f"v({low(bit, select, row)})=0" for row in range(ROWS)]
            for first in range(0, ROWS, 4):
                lines.append(".ic " + " ".join(nodes[first:first + 4]))
    first_read = next(data for _, operation, _, _, data in plan if operation == "read")
    lines.append("")
    lines.append("* output latches start opposite to the first read")
    # DOUT is the inverse of QR, so QR low holds DOUT high.
    nodes = [f"v({names.latch(bit, 'ql' if first_read[bit] else 'qr')})=0" for bit in range(BITS)]
    lines.append(".ic " + " ".join(nodes))
    return lines


def saves(names):
    lines = [".save v(vdd) v(vdda) v(vddar) v(wl0) v(wl15) v(sae) " + " ".join(f"v(dout{b})" for b in range(BITS))]
    lines.append(".save " + " ".join(f"v({names.line(b, 'dl')}) v({names.line(b, 'dlb')})" for b in range(BITS)))
    nodes = [f"v({names.q(b, s, r)})" for r in (0, 15) for b in range(BITS) for s in range(SELECTS)]
    for first in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[first:first + 4]))
    return lines


def control(names, plan):
    lines = [".control", "run", "let half = v(vdd)[0] / 2", "let halfa = v(vdda)[0] / 2"]

    # cells after writes
    lines += ["", "* written cells at the end of each write", "let cell_errors = 0"]
    for index, (_, operation, row, select, data) in enumerate(plan):
        if operation != "write":
            continue
        for bit in range(BITS):
            name = f"q{index}_{bit}"
            lines.append(f"meas tran {name} find v({names.q(bit, select, row)}) at={ns(start(index) + CHECK)}")
            lines.append(f"let cell_errors = cell_errors + ({name} {'lt' if data[bit] else 'gt'} halfa)")

    # outputs after reads
    lines += ["", "* DOUT at the end of each read", "let dout_errors = 0"]
    for index, (_, operation, _, _, data) in enumerate(plan):
        if operation != "read":
            continue
        for bit in range(BITS):
            name = f"o{index}_{bit}"
            lines.append(f"meas tran {name} find v(dout{bit}) at={ns(start(index) + CHECK)}")
            lines.append(f"let dout_errors = dout_errors + ({name} {'lt' if data[bit] else 'gt'} half)")
    lines += ['echo "cell_errors = $&cell_errors"', 'echo "dout_errors = $&dout_errors"',
              "let errors = cell_errors + dout_errors", 'echo "errors = $&errors"']

    # split at sense enable
    lines += ["", "* data-line split at sense enable, signed by the data read so that a positive split reads right"]
    for bit in range(BITS):
        lines.append(f"let split{bit} = v({names.line(bit, 'dl')}) - v({names.line(bit, 'dlb')})")
    lines.append("let dl_split_min_mv = 1e4")
    read = 0
    for index, (_, operation, _, _, data) in enumerate(plan):
        if operation != "read":
            continue
        read += 1
        lines.append(f"meas tran ts{index} when v(sae)=$&half rise={read}")
        for bit in range(BITS):
            name = f"s{index}_{bit}"
            sign = "" if data[bit] else "-"
            lines.append(f"meas tran {name} find split{bit} at=ts{index}")
            lines.append(f"let signed = {sign}1e3 * {name}")
            lines.append("let dl_split_min_mv = (signed lt dl_split_min_mv) * signed"
                         " + (signed ge dl_split_min_mv) * dl_split_min_mv")
    lines.append('echo "dl_split_min_mv = $&dl_split_min_mv"')

    # timing at the array's pins
    first_read = next(index for index, cycle in enumerate(plan) if cycle[1] == "read")
    lines += ["", "* sense delay and write pulse as they reach the array",
              f"meas tran twl trig v(wl0) val=$&half rise={first_read + 1} targ v(sae) val=$&half rise=1",
              "meas tran twp trig v(wl0) val=$&half rise=1 targ v(wl0) val=$&half fall=1",
              "let wl_sae_ns = 1e9 * twl", "let wl_write_ns = 1e9 * twp",
              'echo "wl_sae_ns = $&wl_sae_ns"', 'echo "wl_write_ns = $&wl_write_ns"']

    lines += ["", "* record CPU time and peak memory", "shell PYTHONPATH=$ROOT python3 -m homram.usage array_rw",
              ".endc"]
    return lines


def deck(schematic):
    names = Names(schematic)
    plan = cycles()
    stop = start(len(plan))
    lines = [TITLE, "* Generated by scripts/gen_array_rw.py; edit the script and rerun it, not this deck", ""]

    lines += ["* supplies", "vvdd vdd 0 {vdd}", "vvdda vdda 0 {vdda}", "vbench vbench 0 {vdd}", ""]

    lines += [
        "* phase timing",
        "* These are the shortest phases of the delay chain over the five corners, all",
        "* at ff, from signoff sim signoff/homram.toml chain_timing --corner",
        "* tt,ss,ff,sf,fs (fast-mode read and write), as in core_rw. They are used",
        "* unchanged at every corner, and wl_sae_ns and wl_write_ns print what arrives",
        "* at the array's pins.",
        ".param tdec=0.669n guard=0.097n tsense=0.379n saewl=0.162n saewidth=0.471n",
        ".param wlwrite=0.544n wdenrise=0.172n wdenwidth=0.647n colenskew=0.113n colenoff=0.204n",
        ".param edge=0.05n",
        "",
    ]

    lines.append("* cycle starts and the wordline rise in each")
    starts = [f"t{index}={ns(start(index))}" for index in range(len(plan))]
    for first in range(0, len(starts), 8):
        lines.append(".param " + " ".join(starts[first:first + 8]))
    rises = [f"w{index}={{t{index}+tdec+guard}}" for index in range(len(plan))]
    for first in range(0, len(rises), 4):
        lines.append(".param " + " ".join(rises[first:first + 4]))
    lines.append("")

    lines += [
        "* Row 0 runs in fast mode and row 15 in economy mode. Each row is written",
        "* with a checkerboard across the sixteen columns at selects 0 to 3, read",
        "* back, written with the inverse and read back, so that during every read",
        "* the neighbouring columns on the open row hold the opposite data.",
    ]
    for index, (mode, operation, row, select, data) in enumerate(plan):
        word = "".join(str(value) for value in reversed(data))
        lines.append(f"* cycle {index}: {mode} {operation} row {row} select {select} data {word}")
    lines.append("")

    lines += sources(plan)
    lines.append("")
    lines.append(drivers())
    lines.append("")

    lines += ["* the drawn array, its switch on", array_line(), ""]

    lines += ["* output pin loads"]
    for bit in range(BITS):
        lines.append(f"xff{bit} 0 dout{bit} 0 0 vbench vbench q{bit} sky130_fd_sc_hd__dfxtp_1")
        lines.append(f"cdout{bit} dout{bit} 0 5f")
    lines.append("")

    lines += initial_state(names, plan)
    lines.append("")
    lines += saves(names)
    lines.append("")
    lines.append(f".tran {CEILING:g}n {ns(stop)}")
    lines.append("")
    lines += control(names, plan)
    lines += ["", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="bench/array_rw.sp")
    parser.add_argument("--schematic", action="store_true",
                        help="name inner nets hierarchically, for signoff sim --schematic")
    args = parser.parse_args()
    text = deck(args.schematic)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"gen_array_rw: wrote {args.out}, {len(cycles())} cycles")


if __name__ == "__main__":
    main()
