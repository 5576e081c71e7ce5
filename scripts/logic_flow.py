#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_flow.py  sequencer through the stock flow, then DRC and slack
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from logic_reports import (ReportError, check_setup_clean,  # noqa: E402
                           count_antenna_violations, count_drc_violations, read_slack,
                           worst_slack)

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT_LIB = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / \
    "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Same Liberty as the flow's CORNERS in flow/config.mk.
CORNER_LIBS = (("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib"))


def run(command, log, env=None, cwd=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  env=env, cwd=cwd)
        except OSError as error:
            raise ReportError(f"{command[0]} did not start: {error}") from None
    text = pathlib.Path(log).read_text()
    if done.returncode != 0:
        print(text[-3000:])
        raise ReportError(f"{command[0]} exited with status {done.returncode}, see {log}")
    return text


def openroad(script, log, settings):
    env = dict(os.environ, **{name: str(value) for name, value in settings.items()})
    return run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
               log, env=env)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_flow")
    orfs = work / "orfs"
    results = orfs / "results" / "sky130hd" / "fold_sequencer" / "base"

    try:
        if not flow_home:
            raise ReportError("FLOW_HOME is not set")

        # stock flow, from an empty folder
        shutil.rmtree(orfs, ignore_errors=True)
        orfs.mkdir(parents=True)
        # A calling make's flags would reach the flow's own make.
        env = {name: value for name, value in os.environ.items()
               if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
        run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={orfs}", "NUM_CORES=1"],
            work / "flow.log", env=env, cwd=orfs)
        final_odb = results / "6_final.odb"
        final_spef = results / "6_final.spef"
        for needed in (final_odb, final_spef, results / "6_final.gds"):
            if not needed.is_file():
                raise ReportError(f"the flow left no {needed.name}")

        # routing
        drc_report = work / "route_drc.rpt"
        antenna_report = work / "antenna.rpt"
        drc_report.unlink(missing_ok=True)
        log = openroad(FLOW / "report_route.tcl", work / "route.log",
                       {"FINAL_ODB": final_odb, "DRC_REPORT": drc_report,
                        "ANTENNA_REPORT": antenna_report})
        if "route report complete" not in log or not drc_report.is_file():
            raise ReportError("the DRC check did not finish")
        route_violations = count_drc_violations(drc_report.read_text())
        antenna_violations = count_antenna_violations(log)

        # one corner at a time
        slack = {}
        for corner, lib in CORNER_LIBS:
            log = openroad(FLOW / "report_timing.tcl", work / f"timing_{corner}.log",
                           {"FINAL_ODB": final_odb, "FINAL_SPEF": final_spef,
                            "CORNER_LIB": KIT_LIB / lib,
                            "FOLD_SEQUENCER_SDC": FLOW / "fold_sequencer.sdc"})
            if "timing report complete" not in log:
                raise ReportError(f"the {corner} timing report did not finish")
            check_setup_clean(log)
            slack[corner] = (read_slack(log, "setup_slack_ns"), read_slack(log, "hold_slack_ns"))
    except ReportError as error:
        print(f"logic_flow: {error}")
        return 1

    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {antenna_violations}")
    for corner, _ in CORNER_LIBS:
        setup, hold = slack[corner]
        print(f"{corner}_setup_slack_ns = {setup:.4f}")
        print(f"{corner}_hold_slack_ns = {hold:.4f}")
        print(f"{corner}_slack_ns = {worst_slack(setup, hold):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
