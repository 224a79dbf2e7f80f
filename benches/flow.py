#!/usr/bin/env python3
"""The select register through the OpenROAD flow scripts, with its slack at each Liberty corner."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from photoamp import logic, spice  # noqa: E402

ENVIRONMENT = ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT")

CONFIG = ROOT / "flow" / "config.mk"
SLACK = ROOT / "flow" / "slack.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_TIMEOUT = 1800
STA_TIMEOUT = 300


def run(environ):
    folder = Path(environ["SIGNOFF_DIR"])
    work = folder / "flow"
    make = ["make", "-C", environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    logic.run_tool(make + [f"NUM_CORES={CORES}"], folder, "flow", FLOW_TIMEOUT)

    platform = "sky130hd/select_reg/base"
    results = work / "results" / platform
    route = work / "logs" / platform / "5_2_route.json"
    try:
        drc, antenna = logic.read_route(route.read_text())
    except OSError as error:
        raise logic.LogicError(f"{route.name} cannot be read: {error}") from error

    # one corner loaded in each session, on the final database and its parasitics
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = logic.run_tool(make + ["-s"] + [f"print-{name}" for name in names], folder, "corners", STA_TIMEOUT)
    libraries = logic.read_printed(printed, names)
    figures = {}
    for corner, name in zip(CORNERS, names):
        env = dict(os.environ, CORNER_LIB=libraries[name], RESULTS=str(results), REGISTER_SDC=str(SDC))
        text = logic.run_tool(["openroad", "-exit", "-no_splash", str(SLACK)], folder, f"sta_{corner}",
                              STA_TIMEOUT, env)
        figures[f"setup_{corner}_ns"], figures[f"hold_{corner}_ns"] = logic.read_slack(text)
        figures[f"area_{corner}_um2"] = logic.read_design_area(text)

    for corner in CORNERS:
        print(f"setup_{corner}_ns = {figures[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {figures[f'hold_{corner}_ns']:.4f}")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"area_um2 = {figures['area_slow_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(spice.bench_main("flow", ENVIRONMENT, run))
