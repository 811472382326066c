#!/usr/bin/env python3
"""Datasheet figures of the whole chain: a calibrated start-up, then run mode at the code found."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import datasheet_measure as sheet  # noqa: E402
import measure  # noqa: E402

SETTLE_AFTER_DONE = 5e-6
PH_TEMPERATURES = [0, 25, 65]
DRIFT_PH = [4, 7, 10]
VREF = 1.2
DRIFT_BUDGET_MV_PER_C = 0.05
RF_UNIT_OHM = 50e3
BOLTZMANN = 1.380649e-23

# noise sources by ngspice name: the kit resistor's head and body, and the sensor model
POLY_RESISTORS = r"^r\..*\.r(body|head)$"
ISFET_MODEL = r"^n\.xchain\.xsensor\.nsensor$"
TRANSISTORS = r"^m\."

CALIBRATION = chain_run.POWER_UP + """
.control
save v(vout) v(done) v(vdd) i(Vdd) i(v.xchain.vref_source) v(xchain.xdut.d0) v(xchain.xdut.d1) v(xchain.xdut.d2) v(xchain.xdut.d3) v(xchain.xdut.d4) v(xchain.xdut.d5)
tran 20n 52u
set wr_singlescale
set wr_vecnames
let idd = -i(Vdd)
let iref = -i(v.xchain.vref_source)
let code = %s
wrdata calibration.txt v(vout) v(done) code idd iref
.endc
.end
""" % chain_run.code_expression()

# The code lines follow VDD, as the logic's outputs do, so the supply sweep moves them too.
HELD = """
Vdd vdd 0 {vdd}
%(bits)s
Vph ph 0 dc %(ph)s ac 1
Xchain vdd ph vout d0 d1 d2 d3 d4 d5 held_code_fixture

.control
set wr_singlescale
set wr_vecnames
%(analysis)s
.endc
.end
"""

PH_SWEEP = """save v(vout) v(xchain.bias_ok)
dc Vph 4 10 0.5
wrdata ph.txt v(vout) v(xchain.bias_ok)"""

DRIFT = """save v(vout) v(xchain.bias_ok)
dc temp 0 65 5
wrdata drift.txt v(vout) v(xchain.bias_ok)"""

SUPPLY = """save v(vout) v(xchain.bias_ok)
dc Vdd 1.62 1.98 0.06
wrdata supply.txt v(vout) v(xchain.bias_ok)
dc v.xchain.vref_source 1.19 1.21 0.01
wrdata vref.txt v(vout) v(xchain.bias_ok)"""

# KLU breaks .noise, so this deck keeps ngspice's default solver. A save list would leave the
# noise analysis with nothing to write, so every vector is kept.
NOISE = """op
let bias_ok = v(xchain.bias_ok)
echo "noise_bias_ok_v = $&bias_ok"
ac dec 20 0.1 100Meg
let gain = mag(v(vout))
wrdata gain.txt gain
noise v(vout) Vph dec 20 0.1 10 1
setplot noise2
print all > noise_totals.txt
noise v(vout) Vph dec 20 0.1 100Meg
setplot noise3
wrdata noise.txt onoise_spectrum"""

# one 50 k Rf unit alone, so its output noise can be set against 4kTR
UNIT_NOISE = """
Runit_probe probe 0 1e12
Iunit 0 unit dc 1u ac 0
Xunit unit 0 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
Vsense unit probe 0

.control
op
let r_unit = v(unit)/1u/1000
echo "rf_unit_kohm = $&r_unit"
noise v(unit) Iunit lin 3 1k 3k 1
setplot noise1
let density = onoise_spectrum[0]
echo "rf_unit_density = $&density"
.endc
.end
"""


def held_bits(code):
    if not 0 <= code <= 63:
        raise measure.MeasureError(f"trim code {code} is outside 0 to 63")
    return "\n".join(f"Ed{bit} d{bit} 0 vdd 0 {(code >> bit) & 1}" for bit in range(6))


def held_deck(setting, title, code, analysis, ph=7, temperature=None):
    stimulus = HELD % {"bits": held_bits(code), "ph": ph, "analysis": analysis}
    return chain_run.deck(setting, title, stimulus, temperature, fixture="held_code_fixture.spice")


def bias_running(table, setting, what):
    if min(measure.column(table, "xchain.bias_ok")) < 0.5 * setting.vdd:
        raise measure.MeasureError(f"BIAS_OK is low in the {what}, so the bias did not start")


def calibrate(setting):
    """Enable step at pH 7: the code found, and the currents in run mode after done."""
    log = chain_run.run(os.path.join(setting.outdir, "calibration"),
                        chain_run.deck(setting, "Lugtec datasheet calibration at pH 7", CALIBRATION))
    table = setting.table("calibration", "calibration.txt")
    time = measure.column(table, "time")
    done = measure.done_time(table, setting.vdd)
    start = done + SETTLE_AFTER_DONE
    code = round(measure.value_at(time, measure.column(table, "code"), time[-1]))
    idd = measure.level_after(time, measure.column(table, "idd"), start)
    iref = measure.level_after(time, measure.column(table, "iref"), start)
    vout = measure.level_after(time, measure.column(table, "vout"), start)
    print(f"done_us = {(done - 2e-6) * 1e6:.3f}")
    print(f"trim_code = {code}")
    print(f"vout_ph7_cal_v = {vout:.6f}")
    print(f"idd_run_ua = {idd * 1e6:.3f}")
    print(f"iref_run_ua = {iref * 1e6:.3f}")
    return code, log


def report_ph_sweeps(setting):
    for temperature in PH_TEMPERATURES:
        table = setting.table(f"ph_t{temperature}", "ph.txt")
        bias_running(table, setting, f"pH sweep at {temperature} C")
        ph = measure.column(table, "v-sweep")
        vout = measure.column(table, "vout")
        levels = {round(p, 2): v for p, v in zip(ph, vout)}
        for value in (4.0, 7.0, 10.0):
            if value not in levels:
                raise measure.MeasureError(f"the pH sweep at {temperature} C has no point at pH {value:g}")
            print(f"vout_ph{value:g}_t{temperature}_v = {levels[value]:.6f}")
        print(f"slope_t{temperature}_mv_per_ph = {measure.slope_mv_per_ph(levels):.4f}")


def report_drift(setting):
    for ph in DRIFT_PH:
        table = setting.table(f"drift_ph{ph}", "drift.txt")
        bias_running(table, setting, f"temperature sweep at pH {ph}")
        temperature = measure.column(table, "temp-sweep")
        vout = measure.column(table, "vout")
        print(f"drift_box_ph{ph}_mv_per_c = {measure.box_tc(temperature, vout) * 1e3:.5f}")
        print(f"drift_end_ph{ph}_mv_per_c = {sheet.end_slope(temperature, vout) * 1e3:.5f}")


def report_supply(setting):
    table = setting.table("supply", "supply.txt")
    bias_running(table, setting, "supply sweep")
    ratio = sheet.end_slope(measure.column(table, "v-sweep"), measure.column(table, "vout"))
    print(f"dvout_dvdd_mv_per_v = {ratio * 1e3:.4f}")
    print(f"psrr_dc_db = {sheet.rejection_db(ratio):.2f}")

    table = setting.table("supply", "vref.txt")
    bias_running(table, setting, "VREF sweep")
    ratio = sheet.end_slope(measure.column(table, "v-sweep"), measure.column(table, "vout"))
    print(f"dvout_dvref_mv_per_v = {ratio * 1e3:.3f}")
    print(f"vref_tc_max_ppm_per_c = {sheet.reference_tc_ppm(ratio * 1e3, VREF, DRIFT_BUDGET_MV_PER_C):.1f}")


def report_noise(setting, log):
    if chain_run.figure(log, "noise_bias_ok_v") < 0.5 * setting.vdd:
        raise measure.MeasureError("BIAS_OK is low at the noise operating point")
    gain = setting.table("noise", "gain.txt")
    frequency = measure.column(gain, "frequency")
    magnitude = measure.column(gain, "gain")
    bandwidth = sheet.corner_frequency(frequency, magnitude)
    volts_per_ph = magnitude[0]
    spectrum = setting.table("noise", "noise.txt")
    frequency = measure.column(spectrum, "frequency")
    density = measure.column(spectrum, "onoise_spectrum")
    low_band = sheet.integrated_noise(frequency, density, 0.1, 10.0)
    wide_band = sheet.integrated_noise(frequency, density, 0.1, bandwidth)
    print(f"noise_sensitivity_mv_per_ph = {volts_per_ph * 1e3:.3f}")
    print(f"bandwidth_khz = {bandwidth / 1e3:.2f}")
    print(f"noise_0p1_10hz_uv = {low_band * 1e6:.3f}")
    print(f"noise_0p1_10hz_mph = {low_band / volts_per_ph * 1e3:.4f}")
    print(f"noise_0p1hz_bw_uv = {wide_band * 1e6:.3f}")
    print(f"noise_0p1hz_bw_mph = {wide_band / volts_per_ph * 1e3:.4f}")

    with open(os.path.join(setting.outdir, "noise", "noise_totals.txt")) as handle:
        totals = sheet.noise_totals(handle.read())
    print(f"noise_0p1_10hz_ngspice_uv = {totals[''] * 1e6:.3f}")
    print(f"noise_share_poly_resistors_pct = {100 * sheet.noise_share(totals, POLY_RESISTORS):.3f}")
    print(f"noise_share_mos_pct = {100 * sheet.noise_share(totals, TRANSISTORS):.3f}")
    print(f"noise_share_isfet_model_pct = {100 * sheet.noise_share(totals, ISFET_MODEL):.3f}")


def report_unit_noise(setting, log):
    resistance = chain_run.figure(log, "rf_unit_kohm") * 1e3
    density = chain_run.figure(log, "rf_unit_density")
    kelvin = setting.temperature + 273.15
    ideal = math.sqrt(4 * BOLTZMANN * kelvin * resistance)
    print(f"rf_unit_kohm = {resistance / 1e3:.3f}")
    print(f"rf_unit_noise_over_4ktr = {density / ideal:.4f}")


def body(setting):
    setting.temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    code, _ = calibrate(setting)

    decks = {f"ph_t{t}": held_deck(setting, f"Lugtec output against pH at {t} C, code {code}",
                                    code, PH_SWEEP, temperature=t)
             for t in PH_TEMPERATURES}
    decks.update({f"drift_ph{ph}": held_deck(setting, f"Lugtec drift at pH {ph}, code {code}",
                                             code, DRIFT, ph=ph)
                  for ph in DRIFT_PH})
    decks["supply"] = held_deck(setting, f"Lugtec supply and VREF sweeps, code {code}", code, SUPPLY)
    decks["noise"] = held_deck(setting, f"Lugtec output noise at pH 7, code {code}", code, NOISE)
    decks["unit"] = "\n".join(["Lugtec Rf unit noise", setting.header, UNIT_NOISE])
    logs = chain_run.run_all(setting, decks)

    report_ph_sweeps(setting)
    report_drift(setting)
    report_supply(setting)
    report_noise(setting, logs["noise"])
    report_unit_noise(setting, logs["unit"])


if __name__ == "__main__":
    sys.exit(chain_run.main("ds_chain", body))
