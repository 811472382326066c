#!/usr/bin/env python3
"""Residual output TC at pH 7: a calibrated start-up at each of six temperatures, then the box TC."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402

TEMPERATURES = [0, 13, 26, 39, 52, 65]
SETTLE_AFTER_DONE = 6e-6

STIMULUS = """
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture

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


def body(setting):
    decks = {f"t{t}": chain_run.deck(setting, f"Lugtec residual TC point at {t} C", STIMULUS, t)
             for t in TEMPERATURES}
    logs = chain_run.run_all(setting, decks)

    levels = []
    for t in TEMPERATURES:
        table = setting.table(f"t{t}", "tc.txt")
        start = measure.done_time(table, setting.vdd) + SETTLE_AFTER_DONE
        level = measure.level_after(measure.column(table, "time"), measure.column(table, "vout"), start)
        levels.append(level)
        print(f"vout_t{t}_v = {level:.6f}")
        print(f"trim_code_t{t} = {chain_run.figure(logs[f't{t}'], 'trim_code'):.0f}")
    print(f"tc_mv_per_c = {measure.box_tc(TEMPERATURES, levels) * 1e3:.5f}")


if __name__ == "__main__":
    sys.exit(chain_run.main("tc", body))
