#!/usr/bin/env python3
"""Enable to done with VOUT settled: an en step after the supply, and en tied to a 10 us ramp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_run  # noqa: E402
import measure  # noqa: E402

# d_cosim keeps one copy of the logic per process, so each case is a run of its own
CASES = {
    "step": """
Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 5u 0 5.01u {vdd}
Ren_source en_source en 50
""",
    # The ramp starts a quarter period in. From time 0, en and the clock's high level, both on
    # VDD, crossed the logic threshold together on a clock edge (0.7 of a 10 us ramp is 7 us)
    # at every corner, and d_cosim can drop one of two input changes that fall in one step.
    "ramp": """
Vdd vdd 0 pwl 0 0 0.25u 0 10.25u {vdd}
Ren_tie vdd en 50
""",
}

ANALYSIS = """
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture

.control
save v(vout) v(done) v(en)
tran 20n 50u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(done) v(vout)
.endc
.end
"""


def body(setting):
    decks = {name: chain_run.deck(setting, f"Lugtec start-up, enable {name}", stimulus + ANALYSIS)
             for name, stimulus in CASES.items()}
    chain_run.run_all(setting, decks)
    for name in CASES:
        table = setting.table(name, "startup.txt")
        seconds = measure.cal_time(measure.column(table, "time"), measure.column(table, "en"),
                                   measure.column(table, "done"), measure.column(table, "vout"),
                                   setting.vdd)
        print(f"cal_time_us = {seconds * 1e6:.3f}")


if __name__ == "__main__":
    sys.exit(chain_run.main("startup", body))
