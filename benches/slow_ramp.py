#!/usr/bin/env python3
"""En tied high through a slow supply ramp: VOUT once the supply has settled, against an en step."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402

# Fast to 1.40 V, then 1.8 mV/us (a 1 ms ramp to 1.8 V) through the BIAS_OK threshold, the
# search and on to the final supply, which saves the CPU of the first 0.78 ms.
SLOPE = 1.8e3
KNEE = 1.40
SETTLE = 20e-6
# An en step with the supply held at the top of the BIAS_OK window: the code that a search at the
# ramp's done point should find.
HELD = 1.58

ANALYSIS = """
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture

.control
save v(vout) v(done) v(en) v(vdd) v(xchain.xdut.d0) v(xchain.xdut.d1) v(xchain.xdut.d2) v(xchain.xdut.d3) v(xchain.xdut.d4) v(xchain.xdut.d5)
tran 20n %(stop)s
set wr_singlescale
set wr_vecnames
wrdata slow_ramp.txt v(vdd) v(en) v(done) v(vout)
%(code)s
.endc
.end
"""


def body(setting):
    ramp_end = 10e-6 + (setting.vdd - KNEE) / SLOPE
    cases = {
        "step": ("Vdd vdd 0 {vdd}\nVen_source en_source 0 pwl 0 0 5u 0 5.01u {vdd}\n"
                 "Ren_source en_source en 50\n", 50e-6),
        "ramp": (f"Vdd vdd 0 pwl 0 0 10u {KNEE} {ramp_end * 1e6:.3f}u {{vdd}}\nRen_tie vdd en 50\n",
                 ramp_end + SETTLE),
        "held": (f"Vdd vdd 0 {HELD}\nVen_source en_source 0 pwl 0 0 5u 0 5.01u {HELD}\n"
                 "Ren_source en_source en 50\n", 50e-6),
    }
    supplies = {name: HELD if name == "held" else setting.vdd for name in cases}
    decks = {}
    for name, (stimulus, stop) in cases.items():
        # read at the end of the run, divided by the case's final supply, as VDD starts at 0 V in the ramp
        code = chain_run.trim_code_reading(f"{(stop - 0.5e-6) * 1e6:.3f}u", supplies[name])
        decks[name] = chain_run.deck(setting, f"Lugtec slow supply ramp, case {name}",
                                     stimulus + ANALYSIS % {"stop": f"{stop * 1e6:.3f}u", "code": code})
    logs = chain_run.run_all(setting, decks)

    levels = {}
    for name in cases:
        table = setting.table(name, "slow_ramp.txt")
        time = measure.column(table, "time")
        done_vdd = measure.value_at(time, measure.column(table, "vdd"),
                                    measure.done_time(table, supplies[name]))
        print(f"done_{name}_vdd_v = {done_vdd:.4f}")
        levels[name] = measure.level_after(time, measure.column(table, "vout"), time[-1] - 5e-6, 5e-6)
        print(f"vout_{name}_v = {levels[name]:.6f}")
        print(f"trim_code_{name} = {chain_run.figure(logs[name], 'trim_code'):.0f}")
    print(f"vout_diff_mv = {(levels['ramp'] - levels['step']) * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(chain_run.main("slow_ramp", body))
