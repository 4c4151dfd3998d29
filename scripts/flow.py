#!/usr/bin/env python3
"""fromb_ctrl through the stock OpenROAD flow, timed after routing at the slow and fast library corners.

Run by signoff as the command bench flow, or directly as scripts/flow.py.
"""

import os
from pathlib import Path
import resource
import shutil
import subprocess
import sys

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fromb import flowreport  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
TIMING = ROOT / "flow/timing.tcl"
VARIANT = "fromb"
PLATFORM = "ihp-sg13g2"
DESIGN = "fromb_ctrl"
THREADS = 2
FLOW_LIMIT = 1800
TIMING_LIMIT = 600

# library and the wire RC scale of each corner
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}


class FlowError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not on the PATH")
    return path


def run(command, log, environment, limit):
    try:
        with log.open("w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment, timeout=limit)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} did not end within {limit} s; see {log}") from None
    return done.returncode


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not os.environ.get("FLOW_HOME") or not (flow_home / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    platform = flow_home / "platforms" / PLATFORM
    for name in ("make", "openroad", "yosys"):
        tool(name)

    work = (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build") / "flow"
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects", "timing"):
        shutil.rmtree(work / stale, ignore_errors=True)
    (work / "timing").mkdir()

    environment = dict(os.environ, NUM_CORES=str(THREADS))
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", "route"]
    log = work / "flow.log"
    if run(command, log, environment, FLOW_LIMIT) != 0:
        raise FlowError(f"the stock flow failed; see {log}")

    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    database = results / "5_route.odb"
    if not database.is_file():
        raise FlowError(f"the flow wrote no {database}")
    drc = max(flowreport.drt_violations((logs / "5_2_route.log").read_text()),
              flowreport.drc_report_entries((reports / "5_route_drc.rpt").read_text()))

    corners = []
    for corner, (library, rc_factor) in CORNERS.items():
        session = dict(environment, FROMB_DB=str(database), FROMB_LIB=str(platform / "lib" / library),
                       FROMB_SDC=str(SDC), FROMB_RCX_RULES=str(platform / "rcx_patterns.rules"),
                       FROMB_RC_FACTOR=str(rc_factor), FROMB_CORNER=corner,
                       FROMB_SPEF=str(work / "timing" / f"{corner}.spef"),
                       FROMB_ANTENNA_REPORT=str(work / "timing" / f"{corner}_antenna.rpt"))
        log = work / "timing" / f"{corner}.log"
        status = run(["openroad", "-no_init", "-exit", str(TIMING)], log, session, TIMING_LIMIT)
        if status != 0:
            raise FlowError(f"the {corner} timing session failed (exit {status}); see {log}")
        figures = flowreport.timing(log.read_text())
        if figures["corner"] != corner:
            raise FlowError(f"{log} times corner {figures['corner']}, not {corner}")
        corners.append(figures)

    unrouted = max(corner["unrouted_nets"] for corner in corners)
    antenna = max(corner["antenna_nets"] + corner["antenna_pins"] for corner in corners)
    for figures in corners:
        print(f"setup_slack_{figures['corner']}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{figures['corner']}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {flowreport.worst(corners, 'setup_slack_ns'):.4f}")
    print(f"hold_slack_ns = {flowreport.worst(corners, 'hold_slack_ns'):.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"antenna_violations = {antenna}")
    print(f"electrical_violations = {max(corner['electrical'] for corner in corners)}")
    print(f"violations = {drc + unrouted + antenna}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, flowreport.FlowReportError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
