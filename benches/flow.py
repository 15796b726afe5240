#!/usr/bin/env python3
# Sequencer flow bench

import json
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logged import RunError, run  # noqa: E402

FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "ringadc_seq"
CORNERS = ["slow", "fast"]
STAGE = re.compile(r"^\d_\d?_?\w+\s+\d+\s+\d+\s+\w+")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RunError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def route_violations(reports, logs):
    """Detailed-route DRC markers, antenna violations and global-route overflow."""
    markers = read(reports / "5_route_drc.rpt")
    drc = len(re.findall(r"^violation type:", markers, re.MULTILINE))
    unparsed = [line for line in markers.splitlines()
                if line.strip() and not re.match(r"(violation type:|\s+srcs:|\s+bbox = )", line)]
    if unparsed:
        raise FlowError(f"unparsed line in 5_route_drc.rpt: {unparsed[0]}")

    metrics = json.loads(read(logs / "5_2_route.json"))
    counts = [metrics.get(key) for key in ("detailedroute__route__drc_errors",
                                           "detailedroute__antenna__violating__nets")]
    if None in counts:
        raise FlowError("the route metrics hold no DRC or antenna count")
    if int(counts[0]) != drc:
        raise FlowError(f"the route metrics give {counts[0]} DRC errors, the report {drc}")
    antennas = int(counts[1])

    # Take the last congestion report, after the repairs
    totals = re.findall(r"^Total\s+\d+\s+\d+\s+[\d.]+%\s+(\d+)\s*/\s*(\d+)\s*/\s*(\d+)\s*$",
                        read(logs / "5_1_grt.log"), re.MULTILINE)
    if not totals:
        raise FlowError("5_1_grt.log holds no congestion report")
    overflow = int(totals[-1][2])
    print(f"flow: {drc} DRC markers, {antennas} antenna nets, global-route overflow {overflow}", flush=True)
    return drc + antennas + overflow


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    start = time.monotonic()
    try:
        # Start from an empty work folder
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        environment = {name: value for name, value in os.environ.items()
                       if name not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "MAKEFLAGS")}
        environment.update(FLOW_HOME=str(flow_home), OPENROAD_EXE=tool("openroad"),
                           OPENSTA_EXE=tool("sta"), YOSYS_EXE=tool("yosys"))

        # Run the stock flow
        print(f"flow: ORFS {PLATFORM} in {work}", flush=True)
        run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
             f"WORK_HOME={work}", "finish"], work / "make.log", work, timeout=12 * 60, env=environment,
            echo=STAGE)
        print(f"flow: routed after {time.monotonic() - start:.0f} s", flush=True)

        # Time the routed design at each corner alone
        environment.update(SEQ_RESULTS=str(results), SEQ_SDC=str(FLOW / "constraint.sdc"),
                           PLATFORM_DIR=str(flow_home / "platforms" / PLATFORM))
        setup, hold = [], []
        for corner in CORNERS:
            environment["SEQ_CORNER"] = corner
            output = run([tool("openroad"), "-exit", "-no_init", "-threads", "2", FLOW / "timing.tcl"],
                         work / f"timing_{corner}.log", work, timeout=3 * 60, env=environment,
                         echo=re.compile(r"^seq_timing "))
            if re.search(r"^\[(ERROR|WARNING) (STA|ORD|ODB)-", output, re.MULTILINE):
                line = re.search(r"^\[(ERROR|WARNING) (STA|ORD|ODB)-.*$", output, re.MULTILINE).group(0)
                raise FlowError(f"timing at {corner}: {line}")
            setup.append(float(one(rf"^seq_timing {corner} setup ({NUMBER})$", output, f"{corner} setup")))
            hold.append(float(one(rf"^seq_timing {corner} hold ({NUMBER})$", output, f"{corner} hold")))

        violations = route_violations(reports, logs)
    except (RunError, OSError, ValueError) as error:
        print(f"flow: cannot judge the sequencer layout, {error}", file=sys.stderr, flush=True)
        return 1

    print(f"flow: done after {time.monotonic() - start:.0f} s", flush=True)
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
