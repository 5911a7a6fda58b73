#!/usr/bin/env python3
"""flow: the kit's stock OpenROAD flow on the PLL logic, then its timing at the slow and fast corners."""

import os
import resource
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from tulipring.logic import ROOT, LogicError, drc_entries, figures, route_violations, run, worse_of

DESIGN = "tulip_pll_logic"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORNER_FIGURES = ["corner_setup_slack_ns", "corner_hold_slack_ns", "corner_pulse_slack_ns", "corner_cells",
                  "corner_area_um2"]


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "platforms" / "ihp-sg13g2" / "config.mk").exists():
        raise LogicError(f"no ihp-sg13g2 platform under {flow_home}; set FLOW_HOME")
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # stock flow, one thread
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"PROJECT={ROOT}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    run(make, work / "make.log", timeout=1500)
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    logs = work / "logs" / "ihp-sg13g2" / DESIGN / "base"
    reports = work / "reports" / "ihp-sg13g2" / DESIGN / "base"

    # routing
    try:
        violations = route_violations((logs / "5_2_route.log").read_text())
        listed = drc_entries((reports / "5_route_drc.rpt").read_text())
    except OSError as err:
        raise LogicError(f"cannot read the flow's route results: {err}") from err
    if listed != violations:
        raise LogicError(f"the route log counts {violations} violations and its report lists {listed}")

    # timing, one corner loaded in each session
    found = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, FLOW_HOME=str(flow_home), ODB=str(results / "6_final.odb"),
                   LIBERTY=str(flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty),
                   SPEF=str(work / f"{DESIGN}_{corner}.spef"), SDC=str(ROOT / "flow" / f"{DESIGN}.sdc"))
        output = run(["openroad", "-threads", "1", "-no_splash", "-exit", str(ROOT / "flow" / "timing.tcl")],
                     work / f"timing_{corner}.log", timeout=300, env=env)
        found[corner] = figures(output, CORNER_FIGURES)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    for kind in ("setup", "hold", "pulse"):
        slack, corner = worse_of(found, f"corner_{kind}_slack_ns")
        print(f"{kind}_slack_ns = {slack:.3f}")
        print(f"{kind}: worst at the {corner} corner", file=sys.stderr)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[corner]['corner_setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {found[corner]['corner_hold_slack_ns']:.3f}")
    print(f"cells = {found['slow']['corner_cells']:.0f}")
    print(f"area_um2 = {found['slow']['corner_area_um2']:.1f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as err:
        print(f"flow: {err}", file=sys.stderr)
        sys.exit(1)
