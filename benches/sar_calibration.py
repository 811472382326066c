#!/usr/bin/env python3
"""Residual output offset after calibration over fixed-seed offset draws."""
import argparse
import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import sar_check  # noqa: E402
import sar_run  # noqa: E402

RELEASE = 2.2e-6
STOP = RELEASE + (sar_check.DONE_EDGE + 4) * sar_run.CLOCK_PERIOD
LIMIT = 3e-3


def summary(residuals, limit=LIMIT):
    """Mean, sample sigma, worst (largest magnitude, with its sign) and the count beyond +-limit."""
    if len(residuals) < 2:
        raise measure.MeasureError(f"{len(residuals)} residuals, at least 2 needed")
    mean = sum(residuals) / len(residuals)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residuals) / (len(residuals) - 1))
    worst = max(residuals, key=abs)
    return mean, sigma, worst, sum(1 for value in residuals if abs(value) > limit)


def draw(index, vos_sum, vos_cmp, tools, folder):
    """The final code and the residual VOUT - VCM in tie at that code, for one draw."""
    sar_run.ngspice(folder, sar_run.transient_deck(tools, vos_sum, vos_cmp, sar_run.step(1.2e-6),
                                                   sar_run.step(RELEASE), STOP), tools)
    run = sar_check.Run(measure.read_table(os.path.join(folder, "sar.txt")), sar_run.VDD)
    final = run.state(run.time[-1])
    if not final["done"]:
        raise measure.MeasureError(f"draw {index}: done is low at the end")
    levels = sar_run.levels(os.path.join(folder, "levels"), tools, vos_sum, vos_cmp)
    code = final["code"]
    expected = sar_check.expected_code(levels, vos_cmp)
    distance = abs(levels[max(code, expected)] - vos_cmp) if code != expected else None
    return code, levels[code], expected, distance


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=20261)
    parser.add_argument("--sigma-sum", type=float, default=3.0e-3)
    parser.add_argument("--sigma-cmp", type=float, default=0.44e-3)
    parser.add_argument("--out", default=os.path.join(sar_run.ROOT, "build", "calibration_record"))
    args = parser.parse_args(argv)
    out = os.path.abspath(args.out)

    generator = random.Random(args.seed)
    offsets = [(generator.gauss(0.0, args.sigma_sum), generator.gauss(0.0, args.sigma_cmp))
               for _ in range(args.draws)]
    tools = sar_run.Tools(os.path.join(out, "build")).build()
    null = sar_run.levels(os.path.join(out, "levels"), tools, 0.0)
    low, high = -null[0], -null[63]

    # each draw reuses one of two folders, so the record stays small
    def job(index):
        vos_sum, vos_cmp = offsets[index]
        return draw(index, vos_sum, vos_cmp, tools, os.path.join(out, f"worker{index % 2}"))

    results = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        for start in range(0, args.draws, 2):
            results += list(pool.map(job, range(start, min(start + 2, args.draws))))

    with open(os.path.join(out, "draws.csv"), "w") as handle:
        handle.write("draw,vos_sum_mv,vos_cmp_mv,code,expected_code,residual_mv\n")
        for index, ((vos_sum, vos_cmp), (code, residual, expected, _)) in enumerate(zip(offsets, results)):
            handle.write(f"{index},{vos_sum * 1e3:.4f},{vos_cmp * 1e3:.4f},{code},{expected},{residual * 1e3:.4f}\n")

    residuals = [result[1] for result in results]
    distances = [result[3] for result in results if result[3] is not None]
    mean, sigma, worst, outside = summary(residuals)
    print(f"draws = {len(residuals)} (seed {args.seed}, vos_sum sigma {args.sigma_sum * 1e3:g} mV, "
          f"vos_cmp sigma {args.sigma_cmp * 1e3:g} mV)")
    print(f"trim range = {low * 1e3:.3f} to {high * 1e3:.3f} mV of vos_sum")
    print(f"residual_mean_mv = {mean * 1e3:.4f}")
    print(f"residual_sigma_mv = {sigma * 1e3:.4f}")
    print(f"residual_worst_mv = {worst * 1e3:.4f}")
    print(f"outside_3mv = {outside}")
    print(f"outside_trim_range = {sum(1 for vos_sum, _ in offsets if not low <= vos_sum <= high)}")
    print(f"code_not_expected = {len(distances)}")
    if distances:
        print(f"farthest_from_boundary_uv = {max(distances) * 1e6:.1f} (tie output against the "
              f"comparator threshold where the code differs from the DC table)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sar_calibration: {error}", file=sys.stderr)
        sys.exit(1)
