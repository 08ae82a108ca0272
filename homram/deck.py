"""Decks written from the project's own levels and benches"""

import re
from pathlib import Path

INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(text):
    """Return the names of the subcircuits that a netlist defines."""
    return set(SUBCKT_LINE.findall(text))


def inline(path, root=".", prefixes=("netlist/",), defined=frozenset(), seen=None):
    """Return the lines of a file with its includes under prefixes inlined, each after a '* from' line.

    An included file that defines one of the subcircuits in defined is left
    out, so that a netlist given beside the deck (an extracted core) stands in
    for it. Each file is inlined once.
    """
    seen = set() if seen is None else seen
    lines = []
    for line in (Path(root) / path).read_text().splitlines():
        match = INCLUDE_LINE.match(line.strip())
        if not (match and match.group(1).startswith(tuple(prefixes))):
            lines.append(line)
            continue
        child = match.group(1)
        if child in seen:
            continue
        seen.add(child)
        if subcircuits((Path(root) / child).read_text()) & set(defined):
            lines.append(f"* {child} left out: its subcircuit comes from the signoff netlist")
        else:
            lines.append(f"* from {child}")
            lines += inline(child, root, prefixes, defined, seen)
    return lines
