"""Simulated netlist of the drawn core from Magic's extraction.

Two changes are made, both to the HBTs. Every npn13G2 gets back the schematic's
selft=0, because the extraction carries no instance parameter that the layout
does not draw, so its HBTs fall back to the kit's self-heating (under 1 mK at
70 nA a unit). The dummies of the array, with collector, base and emitter on
one net, are left out as LVS leaves them out, because their internal nodes at
zero bias stop ngspice's operating point at tt.
"""

import re
import sys
from pathlib import Path

HBT = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\b", re.I)


def rework(text):
    lines, kept, dropped = [], 0, 0
    for line in text.split("\n"):
        match = HBT.match(line)
        if match:
            collector, base, emitter = match.groups()
            if collector == base == emitter:
                dropped += 1
                continue
            if not re.search(r"\bselft\s*=", line, re.I):
                line += " selft=0"
            kept += 1
        lines.append(line)
    if not kept:
        raise ValueError("no npn13G2 instance in the netlist")
    return "\n".join(lines), kept, dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: extracted.py MAGIC_NETLIST OUTPUT")
    source, target = Path(argv[1]), Path(argv[2])
    if not source.is_file():
        sys.exit(f"extracted: no extracted netlist at {source}")
    try:
        text, kept, dropped = rework(source.read_text())
    except ValueError as error:
        sys.exit(f"extracted: {source}: {error}")
    target.write_text(f"* written by layout/extracted.py from {source.name}: selft=0 on {kept} npn13G2, "
                      f"{dropped} shorted dummies left out\n" + text)
    print(f"extracted: {kept} npn13G2 with selft=0, {dropped} dummies left out, in {target}")


if __name__ == "__main__":
    main(sys.argv)
