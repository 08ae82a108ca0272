#!/usr/bin/env python3
# homram extraction figures

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SUPPLIES = {"VSS", "VDD", "VDDP", "VDDA", "VDDAR", "0"}
BITLINE = re.compile(r"^xs(\d)_xc(\d)_(bl|blb)$")
DATA_LINE = re.compile(r"^xs(\d)_(dl|dlb)$")


def capacitors(path):
    """Return ({net: total fF}, {(net, net): coupling fF}) of an extracted netlist."""
    total = defaultdict(float)
    coupling = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise SystemExit(f"{path}: capacitor line not understood: {line}")
        first, second, value = words[1], words[2], float(words[3]) * 1e15
        total[first] += value
        total[second] += value
        coupling[tuple(sorted((first, second)))] += value
    return total, coupling


def largest(coupling, net, others):
    """Return the largest coupling of net to a net that others accepts, as (fF, net)."""
    found = [(value, pair[1] if pair[0] == net else pair[0]) for pair, value in coupling.items()
             if net in pair and others(pair[1] if pair[0] == net else pair[0])]
    return max(found, default=(0.0, "none"))


def array_figures(path):
    total, coupling = capacitors(path)
    print(f"read {path}: {len(coupling)} capacitor pairs")

    # bitlines: totals, own partner, other columns
    lines = sorted(net for net in total if BITLINE.match(net))
    if len(lines) != 32:
        raise SystemExit(f"{path}: {len(lines)} bitlines found, expected 32")
    values = [total[net] for net in lines]
    print(f"bitline total: {min(values):.2f} to {max(values):.2f} fF")
    partner = max(coupling.get(tuple(sorted((f"xs{b}_xc{c}_bl", f"xs{b}_xc{c}_blb"))), 0.0)
                  for b in range(4) for c in range(4))
    print(f"bitline to its own partner: at most {partner:.3f} fF")
    neighbour = max((largest(coupling, net, lambda other, net=net: BITLINE.match(other) and other[:6] != net[:6]), net)
                    for net in lines)
    (value, other), net = neighbour
    print(f"bitline to another column's bitline: at most {value:.3f} fF ({net} to {other})")

    # data lines: totals and their largest signal neighbour
    for bit in range(4):
        dl, dlb = total[f"xs{bit}_dl"], total[f"xs{bit}_dlb"]
        if not dl or not dlb:
            raise SystemExit(f"{path}: no data lines of slice {bit}")
        pair = coupling.get((f"xs{bit}_dl", f"xs{bit}_dlb"), 0.0)
        signal = [largest(coupling, f"xs{bit}_{side}", lambda other: other not in SUPPLIES
                          and other not in (f"xs{bit}_dl", f"xs{bit}_dlb") and not other.startswith(f"xs{bit}_xsa"))
                  for side in ("dl", "dlb")]
        print(f"slice {bit}: DL {dl:.2f} fF, DLB {dlb:.2f} fF ({100 * (dl - dlb) / dlb:+.1f} %), to each other"
              f" {pair:.3f} fF, largest other signal"
              f" coupling DL {signal[0][0]:.3f} fF to {signal[0][1]}, DLB {signal[1][0]:.3f} fF to {signal[1][1]}")


def senseamp_figures(path):
    total, coupling = capacitors(path)
    print(f"read {path}: {len(coupling)} capacitor pairs")
    for net in ("ol", "or", "xl", "xr"):
        if net not in total:
            raise SystemExit(f"{path}: no net {net}")
    sae = [coupling.get(tuple(sorted(("SAE", net))), 0.0) for net in ("ol", "or", "xl", "xr")]
    print(f"SAE into OL {sae[0]:.3f} fF, OR {sae[1]:.3f} fF, XL {sae[2]:.3f} fF, XR {sae[3]:.3f} fF")
    print(f"OL {total['ol']:.3f} fF, OR {total['or']:.3f} fF, XL {total['xl']:.3f} fF, XR {total['xr']:.3f} fF")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Capacitances of the extracted array and sense amplifier")
    parser.add_argument("--array", type=Path, help="the array's netlist from signoff extract")
    parser.add_argument("--senseamp", type=Path, help="the sense amplifier's netlist from signoff extract")
    arguments = parser.parse_args(argv)
    if not arguments.array and not arguments.senseamp:
        parser.error("give --array, --senseamp or both")
    if arguments.array:
        array_figures(arguments.array)
    if arguments.senseamp:
        senseamp_figures(arguments.senseamp)
    return 0


if __name__ == "__main__":
    sys.exit(main())
