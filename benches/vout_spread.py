#!/usr/bin/env python3
"""VOUT at pH 7 in run mode after the chain's own calibration, against the same chain with no
mismatch, and the summer's own share of that difference."""
import copy
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402

SETTLE_AFTER_DONE = 6e-6

# summer inputs inside the chain fixture
INPUTS = {"vcm": "xchain.xdut.xcore.vcm", "vg": "xchain.refe", "vt": "xchain.xdut.xcore.vt",
          "vtrim": "xchain.xdut.xcore.vtrim", "vtc": "xchain.xdut.xcore.vtc"}

# Nominal path gains from the summer's unit resistors: Rf is eight 50 k units, Ri eight, Rt six
# 48.4 k units, Rtrim seven 200 k and one 50 k, Rtc eight 200 k. The switch in series with Rf
# and Ri cancels; on the other paths it is left out, and that systematic part drops out in
# the difference against the nominal chain.
RF = 8 * 50e3
GAINS = {"vg": RF / (8 * 50e3), "vt": RF / (6 * 48.4e3), "vtrim": RF / (7 * 200e3 + 50e3),
         "vtc": RF / (8 * 200e3)}

STIMULUS = chain_run.POWER_UP + """
.control
save v(vout) v(done) v(vdd) %(inputs)s
tran 20n 44u
set wr_singlescale
set wr_vecnames
wrdata spread.txt v(vout) v(done) %(inputs)s
.endc
.end
""" % {"inputs": " ".join(f"v({node})" for node in INPUTS.values())}


def ideal_output(levels):
    """VCM plus each path's nominal gain times (VCM - its input)."""
    return levels["vcm"] + sum(gain * (levels["vcm"] - levels[name]) for name, gain in GAINS.items())


def settled(setting, run):
    """VOUT and the summer inputs, each the mean from settling after done to the run's end."""
    table = setting.table(run, "spread.txt")
    start = measure.done_time(table, setting.vdd) + SETTLE_AFTER_DONE
    time = measure.column(table, "time")
    levels = {"vout": measure.level_after(time, measure.column(table, "vout"), start)}
    for name, node in INPUTS.items():
        levels[name] = measure.level_after(time, measure.column(table, node), start)
    return levels


def nominal_header(header):
    """The same corner with the mismatch switched off."""
    text, count = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", ".param MC_MM_SWITCH=0", header,
                          flags=re.M)
    return text, count


def body(setting):
    decks = {"seed": chain_run.deck(setting, "Lugtec pH 7 output after calibration", STIMULUS)}
    header, count = nominal_header(setting.header)
    if count:
        nominal = copy.copy(setting)
        nominal.header = header
        decks["nominal"] = chain_run.deck(nominal, "Lugtec pH 7 output, no mismatch", STIMULUS)
    chain_run.run_all(setting, decks)

    seed = settled(setting, "seed")
    reference = settled(setting, "nominal") if count else seed
    spread = seed["vout"] - reference["vout"]
    share = (seed["vout"] - ideal_output(seed)) - (reference["vout"] - ideal_output(reference))
    print(f"vout_ph7_v = {seed['vout']:.6f}")
    print(f"vout_nominal_ph7_v = {reference['vout']:.6f}")
    print(f"vout_spread_ph7_mv = {spread * 1e3:.4f}")
    print(f"summer_share_ph7_mv = {share * 1e3:.4f}")
    for name in INPUTS:
        print(f"{name}_shift_mv = {(seed[name] - reference[name]) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(chain_run.main("vout_spread", body))
