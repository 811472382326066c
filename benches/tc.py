#!/usr/bin/env python3
"""Residual output TC at pH 7: a calibrated start-up at each of six temperatures, then the box TC,
and the same box with the code found at 26 C held."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402

TEMPERATURES = [0, 13, 26, 39, 52, 65]
HELD_AT = 26
SETTLE_AFTER_DONE = 6e-6

STIMULUS = chain_run.POWER_UP + """
.control
save v(vout) v(done) v(vdd) v(xchain.xdut.d0) v(xchain.xdut.d1) v(xchain.xdut.d2) v(xchain.xdut.d3) v(xchain.xdut.d4) v(xchain.xdut.d5)
tran 20n 44u
set wr_singlescale
set wr_vecnames
wrdata tc.txt v(vout) v(done)
%s
.endc
.end
""" % chain_run.trim_code_reading("43.5u")

# A powered sensor keeps its power-up code while the temperature moves slowly, so the held-code
# points are operating points of the chain in run mode. BIAS_OK shows that the bias runs at each.
HELD_STIMULUS = """
Vdd vdd 0 {vdd}
%(bits)s
Vph ph 0 7
Xchain vdd ph vout d0 d1 d2 d3 d4 d5 held_code_fixture

.control
save v(vout) v(xchain.bias_ok)
dc temp %(first)d %(last)d %(step)d
set wr_singlescale
set wr_vecnames
wrdata held.txt v(vout) v(xchain.bias_ok)
.endc
.end
"""


def held_deck(setting, code):
    """The run-mode chain at a fixed code, swept over the tc temperatures."""
    bits = chain_run.code_bits(code, setting.vdd)
    step = TEMPERATURES[1] - TEMPERATURES[0]
    if TEMPERATURES != list(range(TEMPERATURES[0], TEMPERATURES[-1] + 1, step)):
        raise measure.MeasureError("the held-code sweep needs evenly spaced temperatures")
    stimulus = HELD_STIMULUS % {"bits": bits, "first": TEMPERATURES[0], "last": TEMPERATURES[-1],
                                "step": step}
    return chain_run.deck(setting, f"Lugtec residual TC with code {code} held", stimulus,
                          fixture="held_code_fixture.spice")


def body(setting):
    decks = {f"t{t}": chain_run.deck(setting, f"Lugtec residual TC point at {t} C", STIMULUS, t)
             for t in TEMPERATURES}
    logs = chain_run.run_all(setting, decks)

    levels = []
    codes = {}
    for t in TEMPERATURES:
        table = setting.table(f"t{t}", "tc.txt")
        start = measure.done_time(table, setting.vdd) + SETTLE_AFTER_DONE
        level = measure.level_after(measure.column(table, "time"), measure.column(table, "vout"), start)
        levels.append(level)
        codes[t] = round(chain_run.figure(logs[f"t{t}"], "trim_code"))
        print(f"vout_t{t}_v = {level:.6f}")
        print(f"trim_code_t{t} = {codes[t]}")
    print(f"tc_mv_per_c = {measure.box_tc(TEMPERATURES, levels) * 1e3:.5f}")

    chain_run.run(os.path.join(setting.outdir, "held"), held_deck(setting, codes[HELD_AT]))
    table = setting.table("held", "held.txt")
    held = measure.column(table, "vout")
    bias_ok = measure.column(table, "xchain.bias_ok")
    if len(held) != len(TEMPERATURES):
        raise measure.MeasureError(f"held-code sweep gave {len(held)} points, expected {len(TEMPERATURES)}")
    if min(bias_ok) < 0.5 * setting.vdd:
        raise measure.MeasureError("BIAS_OK is low in the held-code sweep, so the bias did not start")
    for t, level in zip(TEMPERATURES, held):
        print(f"vout_fixed_t{t}_v = {level:.6f}")
    print(f"tc_fixed_code_mv_per_c = {measure.box_tc(TEMPERATURES, held) * 1e3:.5f}")


if __name__ == "__main__":
    sys.exit(chain_run.main("tc", body))
