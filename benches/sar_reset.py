#!/usr/bin/env python3
"""sar_cal in Icarus from unknown flops: unknown or floating output bits after reset."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class ResetError(Exception):
    pass


def unknowns(log):
    """The count that the testbench printed; anything else is an error."""
    found = re.findall(r"^unknowns = (\d+)$", log, re.M)
    if len(found) != 1:
        raise ResetError(f"expected one 'unknowns = N' line, found {len(found)}")
    return int(found[0])


def run(rtl, folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "sar_reset.vvp")
    testbench = os.path.join(ROOT, "benches", "sar_reset_tb.sv")
    steps = [["iverilog", "-g2012", "-o", image, "-s", "sar_reset_tb", rtl, testbench],
             ["vvp", "-n", image]]
    log = ""
    for command in steps:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        log += result.stdout + result.stderr
        if result.returncode != 0:
            raise ResetError(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    with open(os.path.join(folder, "sar_reset.log"), "w") as handle:
        handle.write(log)
    return unknowns(log)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "sar_cal.sv"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "sar_reset")))
    args = parser.parse_args(argv)
    try:
        count = run(os.path.abspath(args.rtl), os.path.abspath(args.out))
    except (ResetError, OSError) as error:
        print(f"sar_reset: {error}", file=sys.stderr)
        return 1
    print(f"unknowns = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
