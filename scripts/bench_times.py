#!/usr/bin/env python3
"""CPU time of each bench at tt, one nominal run each, from the sign-off command's own child processes."""
import os
import subprocess
import sys
import tomllib


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/lugtec.toml"
    with open(config, "rb") as handle:
        benches = [bench["name"] for bench in tomllib.load(handle).get("bench", [])]
    if not benches:
        sys.exit(f"bench_times: no benches in {config}")

    print("| Bench | CPU (s) | Simulations |")
    print("|---|---|---|")
    failed = False
    for name in benches:
        process = subprocess.Popen(["signoff", "sim", config, name, "--corner", "tt", "--samples", "0",
                                    "--out", os.path.join("build", "cpu", name)],
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        if os.waitstatus_to_exitcode(status) != 0 or "no value" in output:
            failed = True
            print(f"bench_times: {name} failed:\n{output}", file=sys.stderr)
        runs = {"tc": "6 transients, 1 DC sweep", "startup": "2 transients"}.get(name, "1")
        print(f"| {name} | {usage.ru_utime + usage.ru_stime:.1f} | {runs} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
