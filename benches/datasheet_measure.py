"""Figures of the datasheet benches: slopes, rejection, bandwidth and integrated noise."""
import math
import re

from measure import MeasureError


def end_slope(x, y):
    """(y at the last x - y at the first x) over the span of x."""
    if len(x) != len(y) or len(x) < 2:
        raise MeasureError("a slope needs at least two points, each with a value")
    if x[-1] == x[0]:
        raise MeasureError("a slope needs two different end points")
    return (y[-1] - y[0]) / (x[-1] - x[0])


def rejection_db(ratio):
    """Supply rejection in dB from dVOUT/dVDD (V/V); larger is better."""
    if ratio == 0:
        raise MeasureError("a supply ratio of exactly zero has no rejection in dB")
    return -20.0 * math.log10(abs(ratio))


def reference_tc_ppm(sensitivity_mv_per_v, vref_v, budget_mv_per_c):
    """The VREF TC (ppm/C) whose share of the output drift stays within the budget."""
    if sensitivity_mv_per_v == 0:
        raise MeasureError("the output does not move with VREF, so no TC follows")
    if vref_v <= 0 or budget_mv_per_c <= 0:
        raise MeasureError("VREF and the drift budget must be positive")
    return budget_mv_per_c / (abs(sensitivity_mv_per_v) * vref_v) * 1e6


def corner_frequency(frequency, gain):
    """First frequency where |gain| falls 3 dB below its lowest-frequency value, interpolated in
    log frequency and dB."""
    if len(frequency) != len(gain) or len(frequency) < 2:
        raise MeasureError("a bandwidth needs at least two frequencies, each with a gain")
    reference = abs(gain[0])
    if reference == 0:
        raise MeasureError("the gain is zero at the lowest frequency")
    target = 20 * math.log10(reference) - 10 * math.log10(2)
    for index in range(1, len(frequency)):
        low, high = abs(gain[index - 1]), abs(gain[index])
        if high <= 0:
            raise MeasureError(f"the gain reaches zero at {frequency[index]} Hz")
        low_db, high_db = 20 * math.log10(low), 20 * math.log10(high)
        if low_db > target >= high_db:
            share = (low_db - target) / (low_db - high_db)
            log_f = math.log10(frequency[index - 1]) + share * (
                math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            return 10 ** log_f
    raise MeasureError("the gain never falls 3 dB within the sweep")


def integrated_noise(frequency, density, low, high):
    """RMS over [low, high] of a noise density in units/sqrt(Hz), taking each interval's power
    density as a power law between its end points, which is exact for 1/f and white noise."""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise MeasureError("a noise integral needs at least two frequencies, each with a density")
    if not frequency[0] <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low} to {high} Hz is outside the sweep "
                           f"{frequency[0]} to {frequency[-1]} Hz")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise MeasureError("noise frequencies must rise")
    power = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        left, right = max(f1, low), min(f2, high)
        if right <= left:
            continue
        s1, s2 = density[index - 1] ** 2, density[index] ** 2
        if s1 <= 0 or s2 <= 0:
            raise MeasureError(f"noise density is not positive near {f1} Hz")
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        scale = s1 / f1 ** exponent
        if abs(exponent + 1) < 1e-9:
            power += scale * math.log(right / left)
        else:
            power += scale * (right ** (exponent + 1) - left ** (exponent + 1)) / (exponent + 1)
    return math.sqrt(power)


def noise_totals(text):
    """The integrated noise of each device, by name, and the total (name ""), from ngspice's print
    of its noise2 plot to a file."""
    totals = {}
    for name, value in re.findall(r"^onoise_total(\S*)\s*=\s*(\S+)", text, re.M):
        try:
            totals[name[1:] if name[:1] in "._" else name] = float(value)
        except ValueError:
            raise MeasureError(f"unreadable noise total {name} = {value}") from None
    if "" not in totals:
        raise MeasureError("no onoise_total in the noise print")
    return totals


def is_part(name, totals):
    """True for a device's own noise part (m1.id, r1.rbody_thermal) listed beside the device."""
    return any(name[index] in "._" and name[:index] in totals for index in range(1, len(name)))


def noise_share(totals, pattern):
    """Power share of the total from the devices whose name matches pattern, each device once."""
    total = totals.get("")
    if not total:
        raise MeasureError("the total noise is missing or zero")
    parts = [value for name, value in totals.items()
             if name and re.search(pattern, name) and not is_part(name, totals)]
    if not parts:
        raise MeasureError(f"no noise source matches {pattern}")
    return sum(value ** 2 for value in parts) / total ** 2
