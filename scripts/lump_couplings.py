#!/usr/bin/env python3
"""Move the small coupling capacitors of an extracted cell to ground at both ends."""
import argparse
import re
import sys


class LumpError(Exception):
    pass


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnua]?)[fF]?", text)
    if not match:
        raise LumpError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


# Each coupling under the threshold, between two nets that are not ground, becomes a capacitor of
# the same value from each of its nets to ground, so every net keeps its total capacitance. Every
# other line, devices first among them, keeps its place, so the mismatch draws do not move.
def lump(lines, threshold, ground="VSS"):
    out = []
    added = {}
    inside = False
    lumped = 0
    for line in lines:
        fields = line.split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            if inside:
                raise LumpError("a .subckt inside another")
            inside = True
            added = {}
        elif head == ".ends":
            if not inside:
                raise LumpError(".ends without .subckt")
            for index, (net, value) in enumerate(added.items()):
                out.append(f"Clump{index} {net} {ground} {value:.6g}\n")
            inside = False
        elif head.startswith("c") and inside:
            if len(fields) < 4:
                raise LumpError(f"a capacitor with no value: {line.strip()!r}")
            first, second, value = fields[1], fields[2], farads(fields[3])
            if value < threshold and ground not in (first, second):
                added[first] = added.get(first, 0.0) + value
                added[second] = added.get(second, 0.0) + value
                lumped += 1
                continue
        out.append(line)
    if inside:
        raise LumpError("no .ends after the last .subckt")
    return out, lumped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--threshold", type=float, default=0.2e-15, help="in farads")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise LumpError(f"{args.netlist}: no .subckt")
        out, lumped = lump(lines, args.threshold)
    except (LumpError, OSError) as error:
        print(f"lump_couplings: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(f"* {args.netlist} with {lumped} couplings under {args.threshold:g} F moved to "
                     "ground, written by scripts/lump_couplings.py\n")
        handle.writelines(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
