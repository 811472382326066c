#!/usr/bin/env python3
"""SAR calibration logic in d_cosim against the chain model, self-checking."""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sar_check  # noqa: E402
import sar_run  # noqa: E402
from sar_run import CLOCK_PERIOD, pulse_low, step  # noqa: E402

# Boundary cases sit this far either side of a code boundary. The model's output settles for
# 4 tau between a trial's bit and its decision, which leaves up to 0.22 mV of a 16-code step, so
# a closer case would test the chain's settling rather than the logic.
BOUNDARY_MARGIN = 0.3e-3
BEYOND = (30e-3, 50e-3, 100e-3)
SEARCH_CYCLES = sar_check.DONE_EDGE + 4


class Case:
    def __init__(self, name, vos_sum, en, bias_ok, stop, phases):
        self.name = name
        self.vos_sum = vos_sum
        self.en = en
        self.bias_ok = bias_ok
        self.stop = stop
        self.phases = phases


def single(name, vos_sum, en_at, bias_at):
    release = max(en_at, bias_at)
    stop = release + SEARCH_CYCLES * CLOCK_PERIOD
    return Case(name, vos_sum, step(en_at), step(bias_at), stop, [("search", release, stop)])


def sweep_cases(levels):
    """Every code boundary from either side, the trim range's ends and offsets beyond them."""
    lsb = (levels[0] - levels[63]) / 63
    # a stale comparator read turns the +1 mV case's code 33 into 48
    offsets = {"vos_zero": 0.0,
               "vos_plus_1mV": 1e-3,
               "range_low_end": -levels[0] - 0.5 * lsb,
               "range_high_end": -levels[63] + 0.5 * lsb}
    for offset in BEYOND:
        offsets[f"beyond_low_{offset * 1e3:.0f}mV"] = -levels[0] - offset
        offsets[f"beyond_high_{offset * 1e3:.0f}mV"] = -levels[63] + offset
    for code, boundary in sar_check.boundaries(levels).items():
        offsets[f"boundary_{code}_below"] = boundary - BOUNDARY_MARGIN
        offsets[f"boundary_{code}_above"] = boundary + BOUNDARY_MARGIN
    return [single(name, vos_sum, 1.2e-6, 2.2e-6) for name, vos_sum in offsets.items()]


def sequence_cases():
    vos_sum = 5.1e-3
    cases = [single("en_before_bias_ok", vos_sum, 2.2e-6, 5.2e-6),
             single("en_after_bias_ok", vos_sum, 5.2e-6, 2.2e-6),
             single("en_tied_high", vos_sum, 0.0, 3.2e-6)]

    # bias_ok drops in the fourth trial and returns, and a whole new search must follow
    drop, back = 19.7e-6, 23.2e-6
    stop = back + SEARCH_CYCLES * CLOCK_PERIOD
    cases.append(Case("bias_ok_drop_and_return", -7.4e-3, step(1.2e-6), pulse_low(2.2e-6, drop, back), stop,
                      [("idle", drop + 20e-9, back), ("search", back, stop)]))

    # en drops in the second trial and stays low
    drop = 14.7e-6
    cases.append(Case("en_drop", vos_sum, pulse_low(1.2e-6, drop), step(2.2e-6), 40e-6,
                      [("idle", drop + 20e-9, 40e-6)]))

    # en drops in the settling cycles and returns
    drop, back = 8.7e-6, 12.2e-6
    stop = back + SEARCH_CYCLES * CLOCK_PERIOD
    cases.append(Case("en_drop_and_return", 12.9e-3, pulse_low(1.2e-6, drop, back), step(2.2e-6), stop,
                      [("idle", drop + 20e-9, back), ("search", back, stop)]))
    return cases


def run_case(case, tools, folder):
    """Problems of one case, or []; a case that cannot run reports that as its problem."""
    try:
        levels = sar_run.levels(os.path.join(folder, "levels"), tools, case.vos_sum)
        code = sar_check.expected_code(levels)
        sar_run.ngspice(folder, sar_run.transient_deck(tools, case.vos_sum, 0.0, case.en, case.bias_ok,
                                                       case.stop), tools)
        run = sar_check.Run(measure.read_table(os.path.join(folder, "sar.txt")), sar_run.VDD)
        problems = []
        for kind, start, end in case.phases:
            if kind == "search":
                problems += sar_check.check_search(run, start, end, code)
            else:
                problems += sar_check.check_idle(run, start, end)
        return problems
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        return [f"did not run: {error}"]


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(sar_run.ROOT, "build", "sar_bench")))
    jobs = min(2, int(os.environ.get("LUGTEC_JOBS", "2")))
    tools = sar_run.Tools(os.path.join(out, "build")).build()
    levels = sar_run.levels(os.path.join(out, "levels"), tools, 0.0)

    cases = sweep_cases(levels) + sequence_cases()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(case, tools, os.path.join(out, "cases", case.name)), cases))

    failed = [(case, problems) for case, problems in zip(cases, results) if problems]
    for case, problems in failed:
        print(f"failed: {case.name} (vos_sum {case.vos_sum * 1e3:+.4f} mV): {problems[0]}")
    print(f"cases = {len(cases)}")
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        sys.exit(1)
