#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys JSON netlist of sky130_fd_sc_hd cells."""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def fail(message):
    sys.exit("yosys_spice: " + message)


def read_kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt "):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def read_liberty_outputs(path):
    outputs = {}
    cell = pin = None
    with open(path) as handle:
        for line in handle:
            found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
            if found:
                cell, pin = found.group(1), None
                continue
            found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
            if found:
                pin = found.group(1)
                continue
            found = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
            if found and cell and pin and found.group(1) == "output":
                outputs.setdefault(cell, set()).add(pin)
    return outputs


def port_bit_names(module):
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            spice = name if len(bits) == 1 else "%s%d" % (name, index + port.get("offset", 0))
            if bit in ("0", "1", "x", "z"):
                fail("port %s is tied to constant %s" % (spice, bit))
            if bit in names:
                fail("port %s shares its net with port %s" % (spice, names[bit]))
            names[bit] = spice
            order.append(spice)
    return names, order


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--liberty", required=True, help="Liberty file that gives the pin directions")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--ports", required=True,
                        help="subcircuit port order, space separated, supplies last")
    args = parser.parse_args()

    print("yosys_spice: reading %s" % args.json)
    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        fail("no module %s in %s" % (args.top, args.json))
    module = design["modules"][args.top]
    kit = read_kit_ports(args.kit_spice)
    outputs = read_liberty_outputs(args.liberty)
    print("yosys_spice: %d kit subcircuits in %s" % (len(kit), args.kit_spice), flush=True)

    # name every net, ports first
    names, module_ports = port_bit_names(module)
    taken = set(names.values()) | {"VDD", "VSS"}
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        for index, bit in enumerate(net["bits"]):
            if bit in ("0", "1", "x", "z") or bit in names:
                continue
            spice = clean if len(net["bits"]) == 1 else "%s_%d" % (clean, index)
            if spice.upper() in {t.upper() for t in taken}:
                fail("net %s would reuse the name %s" % (name, spice))
            names[bit] = spice
            taken.add(spice)

    def net_name(bit, where):
        if bit in ("0", "1", "x", "z"):
            fail("%s is tied to constant %s; map constants to tie cells" % (where, bit))
        if bit not in names:
            if "n%d" % bit in taken:
                fail("net name n%d is taken" % bit)
            names[bit] = "n%d" % bit
        return names[bit]

    # check the requested port order against the module
    wanted = args.ports.split()
    for port in module_ports:
        if port not in wanted:
            fail("module port %s is missing from the subcircuit port list" % port)
    for supply in ("VDD", "VSS"):
        if supply not in wanted:
            fail("supply %s is missing from the subcircuit port list" % supply)
    for port in wanted:
        if port not in module_ports and port not in ("VDD", "VSS"):
            fail("subcircuit port %s is not a port of %s" % (port, args.top))

    # place the cells
    lines = []
    counts = {}
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            fail("cell %s of type %s is not in the kit" % (instance, kind))
        connections = cell["connections"]
        label = "x%d" % number
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    fail("pin %s of %s has %d bits" % (pin, instance, len(bits)))
                nodes.append(net_name(bits[0], "pin %s of %s" % (pin, instance)))
            elif pin in outputs.get(kind, ()):
                nodes.append("%s_%s" % (label, pin))
            else:
                fail("pin %s of %s (%s) is not connected" % (pin, instance, kind))
        for pin in connections:
            if pin not in kit[kind]:
                fail("pin %s of %s is not a port of %s" % (pin, instance, kind))
        lines.append("%s %s %s" % (label, " ".join(nodes), kind))
        counts[kind] = counts.get(kind, 0) + 1

    with open(args.output, "w") as handle:
        handle.write("* Generated by scripts/yosys_spice.py from %s; do not edit\n" % args.json)
        handle.write(".subckt %s %s\n" % (args.top, " ".join(wanted)))
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends %s\n" % args.top)
    print("yosys_spice: wrote %s, %d cells" % (args.output, sum(counts.values())))
    for kind in sorted(counts):
        print("  %4d %s" % (counts[kind], kind))


if __name__ == "__main__":
    main()
