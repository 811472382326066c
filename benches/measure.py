#!/usr/bin/env python3
"""Figures of the Lugtec benches, read from ngspice wrdata tables."""
import argparse
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"no table at {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
        for name, value in zip(names, values):
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            columns[name].append(value)
    return columns


def column(table, name):
    """A column by its vector name, bare or as v(name)."""
    wanted = {name.lower(), f"v({name.lower()})"}
    for key in table:
        if key.lower() in wanted:
            return table[key]
    raise MeasureError(f"no column {name} (have {', '.join(table)})")


def window_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run {time[0]} to {time[-1]}")
    area = 0.0
    for index in range(1, len(time)):
        left = max(time[index - 1], start)
        right = min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]

        def at(t):
            return values[index - 1] + (values[index] - values[index - 1]) * (t - time[index - 1]) / span

        area += 0.5 * (at(left) + at(right)) * (right - left)
    return area / (stop - start)


def ph_plateaus(time, ph, after=0.0, tolerance=0.01):
    """Stretches of constant pH after a given time, as (pH, start, stop)."""
    plateaus = []
    start = None
    for index, t in enumerate(time):
        if t < after:
            continue
        if start is None:
            start = index
            continue
        if abs(ph[index] - ph[start]) > tolerance:
            if index - 1 > start:
                plateaus.append((round(ph[start], 2), time[start], time[index - 1]))
            start = index
    if start is not None and len(time) - 1 > start:
        plateaus.append((round(ph[start], 2), time[start], time[-1]))
    return plateaus


# pH levels of the benches' own stimulus tables
PLANNED_PH = (4.0, 7.0, 10.0)


def planned_name(value, planned, tolerance=0.05):
    """The planned level that a measured level stands for, or None."""
    nearest = min(planned, key=lambda level: abs(level - value))
    return nearest if abs(nearest - value) <= tolerance else None


def name_levels(levels, planned=PLANNED_PH):
    """Key measured levels by the planned pH each stands for; every planned pH must be there.

    A level away from every planned one is left out, since a stimulus table also holds steps
    that no figure reads."""
    named = {}
    for value, level in levels:
        name = planned_name(value, planned)
        if name is not None:
            named[name] = level
    missing = [p for p in planned if p not in named]
    if missing:
        have = ", ".join(f"{value:g}" for value, _ in levels)
        raise MeasureError(f"no level at pH {', '.join(f'{p:g}' for p in missing)} (have {have})")
    return named


def settled_levels(time, vout, ph, after=0.0, settle_share=0.25, planned=PLANNED_PH):
    """VOUT at each planned pH: the mean over the last quarter of its last plateau."""
    levels = []
    for value, start, stop in ph_plateaus(time, ph, after):
        levels.append((value, window_mean(time, vout, stop - settle_share * (stop - start), stop)))
    return name_levels(levels, planned)


def slope_mv_per_ph(levels):
    """(VOUT at pH 4 - VOUT at pH 10)/6 in mV/pH; a right chain reads +52."""
    for needed in (4.0, 10.0):
        if needed not in levels:
            raise MeasureError(f"no settled VOUT at pH {needed:g} (have {sorted(levels)})")
    return (levels[4.0] - levels[10.0]) / 6.0 * 1e3


def value_at(time, values, t):
    """Linear interpolation of a waveform at time t."""
    if not time[0] <= t <= time[-1]:
        raise MeasureError(f"time {t} outside the run {time[0]} to {time[-1]}")
    for index in range(1, len(time)):
        if time[index] >= t:
            span = time[index] - time[index - 1]
            share = (t - time[index - 1]) / span if span > 0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def level_after(time, values, start, least_span=1e-6):
    """Mean from start to the end of the run, which must leave at least least_span."""
    # a relative margin of 1e-9 absorbs the rounding of time points
    if time[-1] - start < least_span * (1 - 1e-9):
        raise MeasureError(f"the run ends {time[-1] - start:.3g} s after {start:.3g} s, "
                           f"less than the {least_span:.3g} s needed")
    return window_mean(time, values, start, time[-1])


def box_tc(temperatures, values):
    """Box-method TC: (max - min) over the temperature span, per C."""
    if len(temperatures) != len(values) or len(values) < 2:
        raise MeasureError("box TC needs at least two temperatures, each with a value")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("box TC needs two different temperatures")
    return (max(values) - min(values)) / span


def first_crossing(time, values, level, rising=True, after=0.0):
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        low, high = values[index - 1], values[index]
        crossed = low < level <= high if rising else low > level >= high
        if crossed:
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def cal_time(time, en, done, vout, vdd_level, band=1e-3, final_share=0.1):
    """Enable to done, and on to VOUT within band of its final value, in seconds.

    Enable counts from en passing a tenth of the supply, so en tied to a ramping supply counts
    from near the start of the ramp. The final value is the mean of the last tenth of the run after
    done; the time is the later of done and the last moment VOUT was outside the band."""
    t_en = first_crossing(time, en, vdd_level / 10, rising=True)
    t_done = first_crossing(time, done, vdd_level / 2, rising=True, after=t_en)
    final = window_mean(time, vout, time[-1] - final_share * (time[-1] - t_done), time[-1])
    t_settled = t_done
    for t, v in zip(time, vout):
        if t > t_done and abs(v - final) > band:
            t_settled = t
    if t_settled >= time[-1]:
        raise MeasureError("VOUT never stays within the band before the run ends")
    return max(t_done, t_settled) - t_en


def offsets(time, vout, vcm, tie, done, vdd_level, clock_period=1e-6, settle=4e-6):
    """Summer offset VOUT - VCM before the search and after release, in volts.

    Before: the two clock cycles that end with the first decision, 8.5 cycles after tie rises,
    where the code is still mid scale. After: from settle past done to the end of the run."""
    t_tie = first_crossing(time, tie, vdd_level / 2, rising=True)
    t_done = first_crossing(time, done, vdd_level / 2, rising=True, after=t_tie)
    difference = [a - b for a, b in zip(vout, vcm)]
    before = window_mean(time, difference, t_tie + 6.5 * clock_period, t_tie + 8.5 * clock_period)
    if time[-1] - (t_done + settle) < 2 * clock_period:
        raise MeasureError("the run ends too soon after done to read the calibrated offset")
    after = window_mean(time, difference, t_done + settle, time[-1])
    return before, after


def mean_current(time, current, start, stop):
    return abs(window_mean(time, current, start, stop))


# d_cosim's own words when an input edge reached the logic too late to be applied
DROPPED_INPUT = ("simulated event is in the past", "Event queue overflow")


def check_cosim_log(path):
    """Fail when d_cosim dropped an input edge of the SAR logic in this run.

    "XSPICE time is behind vtime" alone is allowed: the logic was stepped up to a point that
    ngspice then cut back from, with no input pending in between (design notes)."""
    if not os.path.exists(path):
        raise MeasureError(f"no simulator log at {path}")
    text = open(path).read()
    if "xspice 'A' devices" not in text or "No. of Data Rows" not in text:
        raise MeasureError(f"{path} is not the log of a finished run with XSPICE devices")
    for words in DROPPED_INPUT:
        if words in text:
            raise MeasureError(f"{path}: d_cosim says '{words}', so a logic input was lost")


# Working-point guard. A DC or operating-point deck echoes one line for each named point,
#   guard POINT name value name value ...
# and every point must hold: the ISFET's Vds within 5 mV of 5/12 VREF, BIAS_OK above 0.9 VDD,
# each bias current above its floor.
VDS_SHARE = 5.0 / 12.0
VDS_BAND = 5e-3
BIAS_OK_SHARE = 0.9
CURRENT_FLOORS = {"ib_src": 1e-6, "ib_gate": 1e-6, "ib_sum": 1e-6, "ib_cmp": 1e-6, "ib": 1e-6,
                  "ie_pnp": 6e-6, "ie": 6e-6}
NEEDS = {"vds": "vref", "bias_ok": "vdd"}


def read_guard_lines(text):
    """Working points from a simulator log, as {point: {name: value}}."""
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != "guard":
            continue
        if len(fields) < 4 or len(fields) % 2 != 0:
            raise MeasureError(f"line {number}: a guard line is 'guard POINT name value ...': {line!r}")
        point = fields[1]
        if point in points:
            raise MeasureError(f"line {number}: working point {point} is reported twice")
        values = {}
        for name, text_value in zip(fields[2::2], fields[3::2]):
            try:
                value = float(text_value)
            except ValueError:
                raise MeasureError(f"line {number}: {name} of {point} is {text_value!r}") from None
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"line {number}: {name} of {point} is {value}")
            values[name] = value
        points[point] = values
    return points


def guard_failures(points):
    """The reasons that any working point is off, one string each."""
    failures = []
    for point, values in points.items():
        for name, value in values.items():
            if name in NEEDS and NEEDS[name] not in values:
                raise MeasureError(f"{point} gives {name} without {NEEDS[name]}")
            if name == "vds":
                target = VDS_SHARE * values["vref"]
                if abs(value - target) > VDS_BAND:
                    failures.append(f"{point}: Vds {value:.4f} V is {1e3 * (value - target):+.1f} mV "
                                    f"from 5/12 VREF ({target:.4f} V)")
            elif name == "bias_ok":
                if value < BIAS_OK_SHARE * values["vdd"]:
                    failures.append(f"{point}: BIAS_OK at {value:.3f} V, below 0.9 VDD")
            elif name in CURRENT_FLOORS:
                if abs(value) < CURRENT_FLOORS[name]:
                    failures.append(f"{point}: {name} {abs(value) * 1e6:.3f} uA, below its floor of "
                                    f"{CURRENT_FLOORS[name] * 1e6:g} uA")
            elif name not in ("vref", "vdd"):
                raise MeasureError(f"{point}: no guard for {name}")
    return failures


def check_guard(path, expected):
    """Fail unless every expected working point was reported and holds."""
    if not os.path.exists(path):
        raise MeasureError(f"no simulator log at {path}")
    points = read_guard_lines(open(path).read())
    missing = [point for point in expected if point not in points]
    if missing:
        raise MeasureError(f"{path}: no guard line for {', '.join(missing)}")
    failures = guard_failures(points)
    if failures:
        raise MeasureError("working point off: " + "; ".join(failures))
    return len(points)


def _table_from_args(name):
    return read_table(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))


def _vdd(args):
    value = args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasureError("no supply level: give --vdd or set SIGNOFF_VDD")
    return float(value)


def done_time(table, vdd):
    return first_crossing(column(table, "time"), column(table, "done"), vdd / 2, rising=True)


def print_slope(levels, name):
    for value in sorted(levels):
        print(f"vout_ph{value:g}_v = {levels[value]:.6f}")
    print(f"{name} = {slope_mv_per_ph(levels):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)

    slope = sub.add_parser("slope", help="sens_mv_per_ph from a pH step run")
    slope.add_argument("table")
    slope.add_argument("--after-done", action="store_true", help="use only what follows done")
    slope.add_argument("--name", default="sens_mv_per_ph")

    dc_slope = sub.add_parser("dc-slope", help="sens_mv_per_ph from a DC sweep of pH")
    dc_slope.add_argument("table")
    dc_slope.add_argument("--name", default="sens_mv_per_ph")

    supply = sub.add_parser("idd", help="idd_ua, the mean supply current after done")
    supply.add_argument("table")
    supply.add_argument("--skip", type=float, default=5e-6, help="settling after done (s)")

    offset = sub.add_parser("offset", help="offset_precal_mv and offset_cal_mv")
    offset.add_argument("table")

    guard = sub.add_parser("guard", help="check the working points that a deck reported")

    for command in (slope, supply, offset):
        command.add_argument("--vdd", type=float, help="supply level (default: SIGNOFF_VDD)")
        command.add_argument("--cosim-log", help="ngspice log of a run with the SAR logic in d_cosim")
    for command in (dc_slope, guard):
        command.add_argument("--points", required=command is guard,
                             help="comma-separated working points that the log must hold")
        command.add_argument("--log", default="run.log", help="simulator log holding the guard lines")
    args = parser.parse_args(argv)

    try:
        if getattr(args, "cosim_log", None):
            check_cosim_log(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.cosim_log))
        if getattr(args, "points", None):
            count = check_guard(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.log),
                                args.points.split(","))
            print(f"working_points_checked = {count}")
        if args.command == "slope":
            table = _table_from_args(args.table)
            time = column(table, "time")
            after = done_time(table, _vdd(args)) if args.after_done else 0.0
            print_slope(settled_levels(time, column(table, "vout"), column(table, "ph"), after),
                        args.name)
        elif args.command == "dc-slope":
            table = _table_from_args(args.table)
            levels = name_levels(list(zip(column(table, "ph"), column(table, "vout"))))
            print_slope(levels, args.name)
        elif args.command == "idd":
            table = _table_from_args(args.table)
            time = column(table, "time")
            start = done_time(table, _vdd(args)) + args.skip
            print(f"idd_ua = {mean_current(time, column(table, 'idd'), start, time[-1]) * 1e6:.3f}")
        elif args.command == "offset":
            table = _table_from_args(args.table)
            before, after = offsets(column(table, "time"), column(table, "vout"), column(table, "vcm"),
                                    column(table, "tie"), column(table, "done"), _vdd(args))
            print(f"offset_precal_mv = {before * 1e3:.4f}")
            print(f"offset_cal_mv = {after * 1e3:.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
