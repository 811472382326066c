"""Whole-chain transients for the command benches: decks from the sign-off header and netlist."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
osdi '%s'
"""
ISFET_OSDI = os.path.join(ROOT, "build", "models", "isfet.osdi")


# the chain fixture at pH 7 with en stepped at 2 us, ahead of a deck's own control lines
POWER_UP = """
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture
"""


def code_expression(supply="v(vdd)"):
    """The trim code as an ngspice expression of the chain's code lines, which swing to VDD, so
    they are divided by the supply (a vector or a number)."""
    lines = " + ".join(f"{1 << bit}*v(xchain.xdut.d{bit})" for bit in range(6))
    return f"({lines})/{supply}"


def trim_code_reading(at, supply="v(vdd)"):
    """ngspice control lines, after a tran that saved d0 to d5, that print the trim code at a time
    as trim_code."""
    return f"let code = {code_expression(supply)}\nmeas tran trim_code find code at={at}"


def code_bits(code, supply):
    """Sources that hold the six code lines at a trim code, at the supply's level."""
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"trim code {code} is outside 0 to 63")
    return "\n".join(f"Vd{bit} d{bit} 0 {supply * ((code >> bit) & 1)}" for bit in range(6))


class Setting:
    """The corner that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.header = open(environ["SIGNOFF_HEADER"]).read()
            self.netlist = open(environ["SIGNOFF_NETLIST"]).read()
            self.outdir = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise measure.MeasureError(f"{missing} is not set") from None
        self.jobs = int(environ.get("LUGTEC_JOBS", "2"))

    def table(self, run, name):
        """A wrdata table that one run of this bench wrote."""
        return measure.read_table(os.path.join(self.outdir, run, name))


def expand(path, seen=()):
    """The file with every .include inlined and $ROOT resolved."""
    lines = []
    for line in open(path):
        line = line.replace("$ROOT", ROOT)
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            target = match.group(1).strip("\"'")
            if target not in seen:
                lines.append(expand(target, seen + (target,)))
        else:
            lines.append(line)
    return "".join(lines)


def deck(setting, title, stimulus, temperature=None, fixture="chain_fixture.spice"):
    """A chain deck at the corner around one of the bench fixtures, optionally at another
    temperature."""
    header = setting.header
    if temperature is not None:
        header, count = re.subn(r"^\.temp\s+\S+", f".temp {temperature}", header, flags=re.M)
        if count != 1:
            raise measure.MeasureError("the header does not set the temperature once")
    return "\n".join([title, header, setting.netlist,
                      expand(os.path.join(ROOT, "benches", fixture)), stimulus])


def run(workdir, text, timeout=1800, osdi=ISFET_OSDI):
    """Run one deck in its own folder, with one compiled model loaded; the log text, or an error
    for any ngspice failure."""
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT % osdi)
    log_path = os.path.join(workdir, "run.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout)
    output = open(log_path).read()
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise measure.MeasureError(f"ngspice failed in {workdir} (exit {result.returncode}, see run.log)")
    if "d_cosim" in text:
        measure.check_cosim_log(log_path)
    return output


def run_all(setting, decks):
    """Run {name: deck text} in parallel, each in SIGNOFF_DIR/name; the logs by name."""
    with ThreadPoolExecutor(max_workers=setting.jobs) as pool:
        futures = {name: pool.submit(run, os.path.join(setting.outdir, name), text)
                   for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def figure(log, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not match:
        raise measure.MeasureError(f"no {name} in the log")
    return float(match.group(1))


def main(name, body):
    """Run a command bench's body with the corner's setting; any failure exits non-zero."""
    try:
        body(Setting())
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
