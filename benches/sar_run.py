"""ngspice runs of the SAR logic in d_cosim against the chain model, built from this tree."""
import os
import shutil
import subprocess

import chain_run
import measure
from sar_check import CODES, read_levels

ROOT = chain_run.ROOT
TEMPLATE = os.path.join(ROOT, "benches", "sar_deck.spice")
VDD = 1.8
CLOCK_PERIOD = 1e-6


class Tools:
    """The chain model and the SAR library, compiled into a folder of the run."""

    def __init__(self, folder):
        self.folder = os.path.abspath(folder)
        self.osdi = os.path.join(self.folder, "lugtec_chain.osdi")
        self.library = os.path.join(self.folder, "sar_cal_cosim.so")

    def build(self):
        shutil.rmtree(self.folder, ignore_errors=True)
        os.makedirs(self.folder)
        log_path = os.path.join(self.folder, "build.log")
        # vlnggen names its output after the first .v file, so the wrapper is copied under that suffix
        shutil.copy(os.path.join(ROOT, "rtl", "sar_cal_cosim.sv"), os.path.join(self.folder, "sar_cal_cosim.v"))
        commands = [
            ["openvaf", os.path.join(ROOT, "models", "lugtec_chain.va"), "-o", self.osdi],
            ["ngspice", "vlnggen", "--", "--top-module", "sar_cal_cosim",
             os.path.join(ROOT, "rtl", "sar_cal.sv"), "sar_cal_cosim.v"],
        ]
        with open(log_path, "w") as log:
            for command in commands:
                result = subprocess.run(command, cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
                if result.returncode != 0:
                    raise measure.MeasureError(f"{command[0]} failed, see {log_path}")
        for path in (self.osdi, self.library):
            if not os.path.exists(path):
                raise measure.MeasureError(f"the build left no {path}")
        return self


def ngspice(folder, text, tools):
    """Run one deck in its own folder with the chain model loaded and return its log; any ngspice
    error, and any logic input that d_cosim dropped, raises."""
    return chain_run.run(folder, text, osdi=tools.osdi)


def level_deck(vos_sum, vos_cmp):
    """VOUT - VCM in tie at each of the 64 codes, from the model's operating point."""
    lines = ["SAR tie levels of the chain model",
             f"Vdd vdd 0 {VDD}", "Vref vref 0 1.2", "Vph ph 0 7",
             f"Vtie tie 0 {VDD}", f"Vcmp_en cmp_en 0 {VDD}"]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(6)]
    lines += [f".model chain lugtec_chain vos_sum={vos_sum:.9g} vos_cmp={vos_cmp:.9g}",
              "Nchain vdd 0 vref ph tie cmp_en d0 d1 d2 d3 d4 d5 vout cmp chain",
              ".control"]
    for code in range(CODES):
        for bit in range(6):
            lines.append(f"alter vd{bit} dc = {VDD if code >> bit & 1 else 0}")
        lines += ["op", "let level = v(vout) - @chain[f_cm] * v(vref)", f'echo "level_{code} = $&level"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def levels(folder, tools, vos_sum, vos_cmp=0.0):
    return read_levels(ngspice(folder, level_deck(vos_sum, vos_cmp), tools))


def step(at):
    """PWL points of a logic input that rises at `at` (0 = high from the start)."""
    if at == 0:
        return f"0 {VDD}"
    return f"0 0 {at:.9g} 0 {at + 10e-9:.9g} {VDD}"


def pulse_low(rise, fall, rise_again=None):
    """PWL points of an input that rises, falls and may rise again."""
    points = f"0 0 {rise:.9g} 0 {rise + 10e-9:.9g} {VDD} {fall:.9g} {VDD} {fall + 10e-9:.9g} 0"
    if rise_again is not None:
        points += f" {rise_again:.9g} 0 {rise_again + 10e-9:.9g} {VDD}"
    return points


def transient_deck(tools, vos_sum, vos_cmp, en, bias_ok, stop):
    text = open(TEMPLATE).read()
    for key, value in {"EN_PWL": en, "BIAS_PWL": bias_ok, "VOS_SUM": f"{vos_sum:.9g}",
                       "VOS_CMP": f"{vos_cmp:.9g}", "SAR_SO": tools.library,
                       "STOP_TIME": f"{stop:.9g}"}.items():
        if key not in text:
            raise measure.MeasureError(f"the SAR deck has no {key}")
        text = text.replace(key, value)
    return text
