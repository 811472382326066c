#!/usr/bin/env python3
"""Residual output TC at pH 7: a calibrated start-up at each of six temperatures, then the box TC."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPERATURES = [0, 13, 26, 39, 52, 65]
STOP = 44e-6
SETTLE_AFTER_DONE = 6e-6

STIMULUS = """
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture

.control
save v(vout) v(done) v(vdd) v(xchain.xdut.d0) v(xchain.xdut.d1) v(xchain.xdut.d2) v(xchain.xdut.d3) v(xchain.xdut.d4) v(xchain.xdut.d5)
tran 20n %(stop)s
set wr_singlescale
set wr_vecnames
wrdata tc.txt v(vout) v(done)
let code = (v(xchain.xdut.d0) + 2*v(xchain.xdut.d1) + 4*v(xchain.xdut.d2) + 8*v(xchain.xdut.d3) + 16*v(xchain.xdut.d4) + 32*v(xchain.xdut.d5))/v(vdd)
meas tran trim_code find code at=%(probe)s
.endc
.end
"""

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi '%s'
"""


def expand(path, seen=()):
    """The file with every .include inlined and $ROOT resolved."""
    lines = []
    for line in open(path):
        line = line.replace("$ROOT", ROOT)
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = match.group(1).strip("\"'")
            if target in seen:
                continue
            lines.append(expand(target, seen + (target,)))
        else:
            lines.append(line)
    return "".join(lines)


def deck(header, netlist, temperature):
    header = re.sub(r"^\.temp\s+\S+", f".temp {temperature}", header, flags=re.M)
    if f".temp {temperature}" not in header:
        raise RuntimeError("the header sets no temperature")
    return "\n".join([
        f"Lugtec residual TC point at {temperature} C",
        header,
        netlist,
        expand(os.path.join(ROOT, "benches", "chain_fixture.spice")),
        STIMULUS % {"stop": f"{STOP * 1e6:g}u", "probe": f"{(STOP - 0.5e-6) * 1e6:g}u"},
    ])


def run_point(workdir, text):
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT % os.path.join(ROOT, "build", "models", "isfet.osdi"))
    with open(os.path.join(workdir, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    output = open(os.path.join(workdir, "run.log")).read()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise measure.MeasureError(f"ngspice failed in {workdir} (see run.log)")
    code = re.search(r"^trim_code\s*=\s*(\S+)", output, re.M)
    if not code:
        raise measure.MeasureError(f"no trim code in {workdir}/run.log")
    table = measure.read_table(os.path.join(workdir, "tc.txt"))
    return table, float(code.group(1))


def main():
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        outdir = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"tc: {missing} is not set", file=sys.stderr)
        return 1
    jobs = int(os.environ.get("LUGTEC_TC_JOBS", "2"))
    header = open(header_path).read()
    netlist = open(netlist_path).read()

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {t: pool.submit(run_point, os.path.join(outdir, f"t{t}"), deck(header, netlist, t))
                       for t in TEMPERATURES}
            results = {t: future.result() for t, future in futures.items()}

        levels = []
        for t in TEMPERATURES:
            table, code = results[t]
            time = measure.column(table, "time")
            start = measure.done_time(table, vdd) + SETTLE_AFTER_DONE
            if time[-1] - start < 1e-6:
                raise measure.MeasureError(f"done comes too late at {t} C")
            level = measure.window_mean(time, measure.column(table, "vout"), start, time[-1])
            levels.append(level)
            print(f"vout_t{t}_v = {level:.6f}")
            print(f"trim_code_t{t} = {code:.0f}")
        print(f"tc_mv_per_c = {measure.box_tc(TEMPERATURES, levels) * 1e3:.5f}")
    except (measure.MeasureError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"tc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
