#!/usr/bin/env python3
"""Chain model records: VOUT over the pH range that the CVCC holds, and 0 to 65 C in 1 C steps."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

RECORD = os.path.join(chain_run.ROOT, "build", "model_records.md")
# the datasheet's drift plot reads this
DRIFT_RECORD = os.path.join(chain_run.ROOT, "build", "records", "model_drift.csv")
SPAN_TEMPERATURES = [0, 25, 65]
PH_STEP = 0.25
# transistor check points this far beyond each end of the held pH range, at 25 C
BEYOND = 1.0

MODEL_PH = """.temp %(temperature)s

.control
%(save)s
dc vph %(first).3f %(last).3f %(step).3f
wrdata span.txt v(vout)
%(checks)s
.endc
.end
"""


def gate_voltage(parameters, ph, temperature):
    """V_G of the model before its span limit, at the nominal VREF."""
    dt = temperature + model.KELVIN - model.ROOM
    return (parameters["vg_7"] + parameters["vg_tc"] * dt + parameters["vg_tc2"] * dt * dt
            + parameters["vg_slope"] * (temperature + model.KELVIN) / model.ROOM * (ph - 7.0))


def held_range(parameters, temperature):
    """pH at which V_G reaches the gate amplifier's span, low and high, at one temperature."""
    slope = gate_voltage(parameters, 8.0, temperature) - gate_voltage(parameters, 7.0, temperature)
    if slope == 0:
        raise measure.MeasureError("the gate voltage does not move with pH")
    ends = [7.0 + (parameters[name] - gate_voltage(parameters, 7.0, temperature)) / slope
            for name in ("vg_min", "vg_max")]
    return min(ends), max(ends)


def ph_deck(parameters, code, supply, temperature, first, last, checks=()):
    lines = []
    for index, ph in enumerate(checks):
        lines.append(f"alter vph dc={ph:.3f}\nop\nlet check = v(vout)\necho \"check{index}_v = $&check\"")
    title = f"Lugtec chain model against pH at {temperature} C"
    return model.model_circuit(title, parameters, code, supply) + MODEL_PH % {
        "temperature": temperature, "save": model.SAVE_TABLES, "first": first, "last": last,
        "step": PH_STEP, "checks": "\n".join(lines)}


def body(setting):
    code, parameters = model.calibrate_and_fit(setting)

    ranges = {t: held_range(parameters, t) for t in SPAN_TEMPERATURES}
    low, high = ranges[25]
    checks = [round(low - BEYOND, 2), round(high + BEYOND, 2)]
    decks = {}
    for t in SPAN_TEMPERATURES:
        first, last = ranges[t]
        decks[f"ph_t{t}"] = ph_deck(parameters, code, setting.vdd, t, first - 2.0, last + 2.0,
                                    checks if t == 25 else ())
    decks["drift"] = model.model_deck(parameters, code, setting.vdd, prefix="drift")
    decks["checks"] = model.held_deck(setting, code, points=checks, temperatures=[25], prefix="check")
    logs = chain_run.run_all(setting, decks)

    lines = [f"# Chain model records at {os.environ.get('SIGNOFF_CORNER', 'tt')}", "",
             f"Trim code {code}, found by one calibrated start-up of the transistor chain and held.", "",
             "| Temperature (C) | pH held, low | pH held, high | VOUT at low end (V) | VOUT at high end (V) |",
             "|---|---|---|---|---|"]
    for t in SPAN_TEMPERATURES:
        ph, vout = model.sweep(setting.table(f"ph_t{t}", "span.txt"), "vout")
        first, last = ranges[t]
        at_low, at_high = (measure.value_at(ph, vout, end) for end in (first, last))
        lines.append(f"| {t} | {first:.2f} | {last:.2f} | {at_low:.4f} | {at_high:.4f} |")
        print(f"ph_low_t{t} = {first:.3f}")
        print(f"ph_high_t{t} = {last:.3f}")

    chain = model.chain_levels(setting, "checks", "check", points=checks, temperatures=[25], held=False)
    lines += ["", "| Check at 25 C, pH | Transistors (V) | Model (V) | Difference (mV) |", "|---|---|---|---|"]
    for index, ph in enumerate(checks):
        predicted = chain_run.figure(logs["ph_t25"], f"check{index}_v")
        difference = (predicted - chain[(ph, 25)]) * 1e3
        lines.append(f"| {ph:.2f} | {chain[(ph, 25)]:.4f} | {predicted:.4f} | {difference:+.2f} |")
        print(f"check_ph{ph:g}_mv = {difference:.3f}")

    curves = model.model_levels(setting, "drift", "drift")
    lines += ["", "| pH | VOUT 0 C (V) | VOUT 25 C (V) | VOUT 65 C (V) | Box TC, 1 C steps (mV/C) |",
              "|---|---|---|---|---|"]
    for ph, (temperature, vout) in sorted(curves.items()):
        at = model.at_points(temperature, vout, [0, 25, 65])
        box = measure.box_tc(temperature, vout) * 1e3
        lines.append(f"| {ph} | {at[0]:.4f} | {at[25]:.4f} | {at[65]:.4f} | {box:.4f} |")
        print(f"tc_ph{ph}_mv_per_c = {box:.5f}")

    lines += ["", "| Temperature (C) | Slope, pH 4 to 10 (mV/pH) | pH 7 off the line through 4 and 10 (mV) |",
              "|---|---|---|"]
    worst_slope, worst_bow = [], []
    temperature = curves[4][0]
    for index, t in enumerate(temperature):
        v4, v7, v10 = (curves[ph][1][index] for ph in (4, 7, 10))
        slope = (v4 - v10) / 6 * 1e3
        bow = (v7 - 0.5 * (v4 + v10)) * 1e3
        worst_slope.append(slope)
        worst_bow.append(abs(bow))
        if round(t) in (0, 25, 65):
            lines.append(f"| {t:.0f} | {slope:.3f} | {bow:+.3f} |")
    lines.append(f"| 0 to 65, 1 C steps | {min(worst_slope):.3f} to {max(worst_slope):.3f} | "
                 f"at most {max(worst_bow):.3f} |")
    print(f"slope_min_mv_per_ph = {min(worst_slope):.4f}")
    print(f"slope_max_mv_per_ph = {max(worst_slope):.4f}")

    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    write_drift(DRIFT_RECORD, curves)
    print(f"trim_code = {code}")


def write_drift(path, curves):
    """VOUT against temperature at pH 4, 7 and 10 as CSV; the sweeps must share their points."""
    temperature = curves[4][0]
    if any(len(curves[ph][0]) != len(temperature) for ph in (7, 10)):
        raise measure.MeasureError("the drift sweeps at pH 4, 7 and 10 differ in length")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("temp_c,vout_ph4_v,vout_ph7_v,vout_ph10_v\n")
        for index, t in enumerate(temperature):
            handle.write(f"{t:g}," + ",".join(f"{curves[ph][1][index]:.6f}" for ph in (4, 7, 10)) + "\n")


if __name__ == "__main__":
    sys.exit(chain_run.main("model_records", body))
