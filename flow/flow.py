#!/usr/bin/env python3
"""Output logic through the stock flow"""

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import logic  # noqa: E402
from harflash.measure import MeasureError  # noqa: E402

DESIGN = "output_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORES = "2"


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def run(command, log, timeout, **options):
    progress(f"{pathlib.Path(command[0]).name} {' '.join(command[1:])[:120]}")
    try:
        with log.open("w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"flow: {command[0]} timed out after {timeout} s, see {log}")
    if done.returncode:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        raise SystemExit(f"flow: {pathlib.Path(command[0]).name} exited with {done.returncode}, see {log}")
    return log.read_text()


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()

    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is not on PATH")
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not hold the flow's Makefile")
    platform = flow_home / "platforms" / PLATFORM

    # start from an empty work folder, so no stage is taken from an earlier run
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    environment = dict(os.environ, HARFLASH_ROOT=str(ROOT), NUM_CORES=CORES, OMP_NUM_THREADS=CORES)

    # synthesise, place and route, and stop there because the kit's LVS fails as installed
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}", "route"],
        work / "make.log", 1800, env=environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    routed = results / "5_route.odb"
    if not routed.is_file():
        raise SystemExit(f"flow: the flow left no {routed}")

    # time the routed layout at each corner alone
    reports = []
    for corner, liberty in CORNERS.items():
        corner_environment = dict(environment, CORNER=corner, LIBERTY=str(platform / "lib" / liberty),
                                  ROUTED_ODB=str(routed), TIMED_SDC=str(ROOT / "flow" / "constraint.sdc"),
                                  RCX_RULES=str(platform / "rcx_patterns.rules"), SPEF=str(work / f"{corner}.spef"))
        reports.append(run(["openroad", "-no_init", "-exit", "-threads", CORES, str(ROOT / "flow" / "timing.tcl")],
                           work / f"timing_{corner}.log", 600, env=corner_environment))

    try:
        setup, hold = logic.worst_slacks("\n".join(reports), list(CORNERS))
        route_log = logs / "5_2_route.log"
        if not route_log.is_file():
            raise MeasureError(f"no route log {route_log}")
        violations = logic.route_violations(route_log.read_text())
    except MeasureError as error:
        raise SystemExit(f"flow: {error}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"{used.ru_utime + used.ru_stime:.0f} s of CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
