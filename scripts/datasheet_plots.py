#!/usr/bin/env python3
"""Draws the datasheet plots from the tables of a `make datasheet` run."""
import argparse
import csv
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
PH_TEMPERATURES = [0, 25, 65]
DRIFT_PH = [4, 7, 10]
DRIFT_REFERENCE_C = 25.0
MODEL_COLUMNS = ["temp_c", "vout_ph4_v", "vout_ph7_v", "vout_ph10_v"]
SIZE_INCHES = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def table(root, bench, corner, *parts):
    path = os.path.join(root, "spec", bench, corner, *parts)
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def columns(data, *names):
    try:
        return [measure.column(data, name) for name in names]
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def model_drift(path):
    """The model's VOUT against temperature at pH 4, 7 and 10, from its CSV record."""
    if not os.path.exists(path):
        raise PlotError(f"the model drift record {path} does not exist; run the model bench first "
                        f"or leave out --model-drift")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != MODEL_COLUMNS:
        raise PlotError(f"{path}: the header must read {','.join(MODEL_COLUMNS)}")
    values = {name: [] for name in MODEL_COLUMNS}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(MODEL_COLUMNS):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(MODEL_COLUMNS)}")
        for name, field in zip(MODEL_COLUMNS, row):
            try:
                value = float(field)
            except ValueError:
                raise PlotError(f"{path}:{number}: {name} is not a number ({field!r})") from None
            if math.isnan(value) or math.isinf(value):
                raise PlotError(f"{path}:{number}: {name} is {value}")
            values[name].append(value)
    if len(values["temp_c"]) < 2:
        raise PlotError(f"{path} holds fewer than two temperatures")
    return values


def relative_to(temperature, vout, reference=DRIFT_REFERENCE_C):
    """VOUT minus its value at the reference temperature, in mV."""
    try:
        base = measure.value_at(temperature, vout, reference)
    except measure.MeasureError as error:
        raise PlotError(f"drift curve: {error}") from None
    return [(value - base) * 1e3 for value in vout]


def gather(root, corner="tt", model_path=None):
    """Every curve that the plots need, read and checked before anything is drawn."""
    if not os.path.isdir(os.path.join(root, "spec")):
        raise PlotError(f"{root} holds no sign-off run (no spec folder)")
    data = {"corner": corner}

    data["ph"] = {}
    for temperature in PH_TEMPERATURES:
        ph, vout = columns(table(root, "ds_chain", corner, f"ph_t{temperature}", "ph.txt"), "v-sweep", "vout")
        data["ph"][temperature] = (ph, vout)

    data["drift"] = {}
    for ph in DRIFT_PH:
        temperature, vout = columns(table(root, "ds_chain", corner, f"drift_ph{ph}", "drift.txt"),
                                    "temp-sweep", "vout")
        data["drift"][ph] = (temperature, relative_to(temperature, vout))
    data["model"] = None
    if model_path is not None:
        record = model_drift(model_path)
        data["model"] = {ph: (record["temp_c"], relative_to(record["temp_c"], record[f"vout_ph{ph}_v"]))
                         for ph in DRIFT_PH}

    time, vout, code, done = columns(table(root, "ds_chain", corner, "calibration", "calibration.txt"),
                                     "time", "vout", "code", "done")
    data["calibration"] = ([t * 1e6 for t in time], vout, code, done)

    data["loops"] = {"cvcc_src": {}, "cvcc_gate": {}, "summer": {}}
    for each in CORNERS:
        data["loops"]["cvcc_src"][each] = columns(table(root, "ds_cvcc_loop", each, "src_loop.txt"),
                                                  "frequency", "loop_mag", "loop_phase")
        data["loops"]["cvcc_gate"][each] = columns(table(root, "ds_cvcc_loop", each, "gate_loop.txt"),
                                                   "frequency", "loop_mag", "loop_phase")
        for tie in (0, 1):
            data["loops"]["summer"][(each, tie)] = columns(
                table(root, "ds_summer_loop", each, f"summer_tie{tie}.txt"), "frequency", "mag", "phase")
    return data


def draw(data, outdir, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = data["corner"]
    written = []

    def finish(figure, name, where):
        figure.text(0.99, 0.01, f"{source}, {where}", ha="right", va="bottom", fontsize=7, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = os.path.join(outdir, name)
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        written.append(path)

    # output against pH
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for temperature, (ph, vout) in data["ph"].items():
        axes.plot(ph, vout, marker="o", markersize=3, label=f"{temperature} C")
    axes.set_xlabel("pH")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Output against pH, code held after calibration (transistors)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, "ds_vout_ph.png", corner)

    # drift against temperature
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for ph, (temperature, drift) in data["drift"].items():
        line, = axes.plot(temperature, drift, marker="o", markersize=3, label=f"pH {ph}, transistors")
        if data["model"] is not None:
            model_t, model_drift_mv = data["model"][ph]
            axes.plot(model_t, model_drift_mv, linestyle="--", color=line.get_color(),
                      label=f"pH {ph}, chain model")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel(f"VOUT - VOUT at {DRIFT_REFERENCE_C:g} C (mV)")
    axes.set_title("Output drift, code held after calibration")
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, "ds_drift.png", corner)

    # calibration transient
    time, vout, code, done = data["calibration"]
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=SIZE_INCHES)
    top.plot(time, vout)
    top.set_ylabel("VOUT (V)")
    middle.plot(time, code)
    middle.set_ylabel("trim code")
    bottom.plot(time, done)
    bottom.set_ylabel("DONE (V)")
    bottom.set_xlabel("Time (us)")
    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    top.set_title("Power-up calibration at pH 7, EN rises at 2 us")
    finish(figure, "ds_calibration.png", corner)

    # loop gains
    titles = {"cvcc_src": "CVCC source loop, pH 7", "cvcc_gate": "CVCC gate loop, pH 7",
              "summer": "Summer loop, code 32"}
    for loop, curves in data["loops"].items():
        figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES)
        for key, (frequency, magnitude, phase) in curves.items():
            if loop == "summer":
                label = f"{key[0]}, {'TIE high' if key[1] else 'run'}"
            else:
                label = key
            gain_axes.semilogx(frequency, [20 * math.log10(max(value, 1e-12)) for value in magnitude],
                               label=label)
            phase_axes.semilogx(frequency, phase, label=label)
        gain_axes.axhline(0, color="0.5", linewidth=0.8)
        phase_axes.axhline(-180, color="0.5", linewidth=0.8)
        gain_axes.set_ylabel("Loop gain (dB)")
        phase_axes.set_ylabel("Phase (deg)")
        phase_axes.set_xlabel("Frequency (Hz)")
        gain_axes.set_title(titles[loop])
        gain_axes.legend(fontsize=8)
        for axes in (gain_axes, phase_axes):
            axes.grid(True, which="both", alpha=0.3)
        finish(figure, f"ds_loop_{loop}.png", ", ".join(CORNERS))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the datasheet run")
    parser.add_argument("outdir", help="where the PNGs go")
    parser.add_argument("--corner", default="tt", help="corner of the pH, drift and calibration plots")
    parser.add_argument("--model-drift", help="the model's drift record (CSV), drawn beside the transistors")
    args = parser.parse_args(argv)
    try:
        data = gather(args.run, args.corner, args.model_drift)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in draw(data, args.outdir, "make datasheet"):
        print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
