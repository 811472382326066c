#!/usr/bin/env python3
"""Summed run time of each bench of a sign-off run, and the CPU time of a whole shell script."""
import argparse
import os
import re
import sys


class RunTimeError(Exception):
    pass


# A run folder holds the command line of its simulation (run.log.cmd for a deck, command.log.cmd
# for a command bench), written when the simulation starts, and its log, written to its end. Post
# steps are left out: their command lines are written when they are queued, not when they start.
MAIN_STEPS = ("run.log", "command.log")


def run_seconds(folder):
    steps = [log for log in MAIN_STEPS if os.path.isfile(os.path.join(folder, log + ".cmd"))]
    if len(steps) != 1:
        raise RunTimeError(f"{folder}: not one simulation's command line ({len(steps)})")
    path = os.path.join(folder, steps[0])
    if not os.path.isfile(path):
        raise RunTimeError(f"{folder}: {steps[0]} is missing")
    seconds = os.stat(path).st_mtime - os.stat(path + ".cmd").st_mtime
    if seconds < 0:
        raise RunTimeError(f"{folder}: {steps[0]} ends before it starts")
    return seconds


def bench_times(spec):
    if not os.path.isdir(spec):
        raise RunTimeError(f"{spec}: no such folder")
    times = {}
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        runs = [os.path.join(path, run) for run in sorted(os.listdir(path))
                if os.path.isdir(os.path.join(path, run))]
        if not runs:
            raise RunTimeError(f"{path}: no runs")
        times[bench] = (sum(run_seconds(run) for run in runs), len(runs))
    if not times:
        raise RunTimeError(f"{spec}: no benches")
    return times


def table(times):
    lines = ["| Bench | Runs | Summed run time (s) |", "|---|---|---|"]
    for bench, (seconds, count) in sorted(times.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {bench} | {count} | {seconds:.0f} |")
    total = sum(seconds for seconds, _ in times.values())
    lines.append(f"| all | {sum(count for _, count in times.values())} | {total:.0f} |")
    return "\n".join(lines)


# bash's `times`: the shell's user and system time, then those of its waited-for children
def shell_cpu(text):
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(line) != 2 for line in lines):
        raise RunTimeError(f"not the two lines of bash's times: {text!r}")
    total = 0.0
    for field in lines[0] + lines[1]:
        match = re.fullmatch(r"(\d+)m(\d+(?:\.\d+)?)s", field)
        if not match:
            raise RunTimeError(f"not a time: {field!r}")
        total += int(match.group(1)) * 60 + float(match.group(2))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="?", help="a spec folder of a sign-off run")
    parser.add_argument("--shell-times", help="a file with the output of bash's times")
    args = parser.parse_args(argv)
    if not args.spec and not args.shell_times:
        parser.error("give a spec folder or --shell-times")
    try:
        if args.spec:
            print(table(bench_times(args.spec)))
        if args.shell_times:
            with open(args.shell_times) as handle:
                seconds = shell_cpu(handle.read())
            print(f"ci: CPU time of every process, user + sys: {seconds:.0f} s")
    except (RunTimeError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
