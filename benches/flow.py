#!/usr/bin/env python3
"""sar_cal through the stock sky130hd flow, then OpenSTA at the slow and fast corners alone."""
import os
import subprocess
import sys
import time

import flow_reports

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
LIB_DIR = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.ref",
                       "sky130_fd_sc_hd", "lib")
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def step(command, log_path, cwd, env):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise flow_reports.ReportError(f"{' '.join(command[:3])} failed, see {log_path}")


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")))
    os.makedirs(work, exist_ok=True)
    flow_home = os.environ["FLOW_HOME"]
    env = dict(os.environ, FLOW_DIR=FLOW_DIR, WORK_HOME=work, NUM_CORES="2")
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}", f"WORK_HOME={work}"]
    started = time.time()

    # a fresh run every time
    step(make + ["clean_all"], os.path.join(work, "clean.log"), work, env)
    step(make + ["finish"], os.path.join(work, "finish.log"), work, env)
    step(make + ["drc"], os.path.join(work, "drc.log"), work, env)

    results = os.path.join(work, "results", "sky130hd", "sar_cal", "base")
    reports = os.path.join(work, "reports", "sky130hd", "sar_cal", "base")
    violations = (flow_reports.route_violations(flow_reports.read(os.path.join(reports, "5_route_drc.rpt")))
                  + flow_reports.drc_count(flow_reports.read(os.path.join(reports, "6_drc_count.rpt"))))

    setup, hold = {}, {}
    for corner, lib in CORNER_LIBS.items():
        sta_env = dict(env, STA_LIB=os.path.join(LIB_DIR, lib),
                       STA_NETLIST=os.path.join(results, "6_final.v"),
                       STA_SPEF=os.path.join(results, "6_final.spef"),
                       STA_SDC=os.path.join(FLOW_DIR, "constraint.sdc"))
        for name in ("STA_LIB", "STA_NETLIST", "STA_SPEF"):
            if not os.path.exists(sta_env[name]):
                raise flow_reports.ReportError(f"missing {sta_env[name]}")
        log_path = os.path.join(work, f"sta_{corner}.log")
        step(["sta", "-no_init", "-exit", os.path.join(FLOW_DIR, "sta.tcl")], log_path, work, sta_env)
        text = flow_reports.read(log_path)
        setup[corner] = flow_reports.worst_slack(text, "setup")
        hold[corner] = flow_reports.worst_slack(text, "hold")

    setup_slack, setup_corner = flow_reports.worst_of(setup)
    hold_slack, hold_corner = flow_reports.worst_of(hold)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"# worst setup at {setup_corner}, worst hold at {hold_corner}, "
          f"flow wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (flow_reports.ReportError, OSError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
