#!/usr/bin/env python3
"""Trim register flow bench"""

import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ganlet.tool import ToolError, run_logged  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "trim_register" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "trim_register" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "trim_register" / "base"
SDC = ROOT / "flow" / "trim_register.sdc"
LIBERTY = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner's Liberty alone, the routed design and its extracted parasitics. check_setup
# lists unclocked registers and unconstrained endpoints, which would leave paths untimed.
STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 4 -fields {{slew cap fanout}}
"""


class FlowError(Exception):
    pass


def run(command, log, progress=None, cwd=None):
    """Run a tool into its log and return its output; progress(line) may print a line as it comes."""
    try:
        return run_logged(command, log, cwd=cwd, on_line=progress)
    except ToolError as error:
        raise FlowError(str(error)) from None


def need(path, what, empty=False):
    if not path.is_file() or not empty and path.stat().st_size == 0:
        raise FlowError(f"no {what} ({path})")
    return path


def read(path, what, empty=False):
    return need(path, what, empty).read_text(errors="replace")


def parse_route_violations(metrics, route_log, drc_report):
    """Violations of the final detailed route: the metric, checked against the log and the DRC report."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from None
    except (KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {value!r}, not a count")
    counts = re.findall(r"Number of violations = (\S+?)\.?\s*$", route_log, re.M)
    if not counts:
        raise FlowError("the route log has no line 'Number of violations = N'")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"garbled violation count '{counts[-1]}' in the route log")
    if int(counts[-1]) != value:
        raise FlowError(f"the route log ends with {counts[-1]} violations and the metrics say {value}")
    if (value == 0) != (drc_report.strip() == ""):
        raise FlowError(f"the DRC report does not agree with {value} violations")
    return value


def parse_slacks(text):
    """(setup, hold) worst slack in ns from one corner's STA output."""
    found = {}
    for side in ("max", "min"):
        lines = re.findall(rf"^worst slack {side}\b(.*)$", text, re.M)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines 'worst slack {side}' in the STA output, expected one")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"garbled slack '{lines[0].strip()}'") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"slack {value} is not a timed path's")
        found[side] = value
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if block is None:
        raise FlowError("the STA output has no check_setup section")
    if block[1].strip():
        raise FlowError(f"check_setup reports: {block[1].strip().splitlines()[0]}")
    if re.search(r"^\s*(\[ERROR|Error)", text, re.M):
        raise FlowError("the STA output holds an error")
    return found["max"], found["min"]


def check_derate(sdc):
    for side, factor in (("early", 0.95), ("late", 1.05)):
        if not re.search(rf"^\s*set_timing_derate\s+-{side}\s+{factor}\s*$", sdc, re.M):
            raise FlowError(f"the SDC has no set_timing_derate -{side} {factor}")


def stage_progress(line):
    found = re.match(r"Running (\S+), stage (\S+)", line)
    if found:
        print(f"flow: stage {found[2]}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place and route the trim register and read its violations and slack.")
    parser.add_argument("--no-run", action="store_true", help="read the results of the last flow run without running it")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        check_derate(read(SDC, "SDC"))
        for path in CORNERS.values():
            need(path, "Liberty")

        # run the flow afresh under build/flow
        if not args.no_run:
            print(f"flow: running flow/run.sh into {WORK.relative_to(ROOT)}", flush=True)
            shutil.rmtree(WORK, ignore_errors=True)
            run([str(ROOT / "flow" / "run.sh")], folder / "flow.log", stage_progress, cwd=ROOT)

        # read the violations of the detailed route
        violations = parse_route_violations(read(LOGS / "5_2_route.json", "route metrics"),
                                            read(LOGS / "5_2_route.log", "route log"),
                                            read(REPORTS / "5_route_drc.rpt", "DRC report", empty=True))
        print(f"flow: {violations} violations after detailed routing", flush=True)

        # time each corner alone on the final layout
        odb, spef = need(RESULTS / "6_final.odb", "final layout"), need(RESULTS / "6_final.spef", "final parasitics")
        setups, holds = [], []
        for corner, liberty in CORNERS.items():
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef))
            output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(script)], folder / f"sta_{corner}.log")
            setup, hold = parse_slacks(output)
            print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
            setups.append(setup)
            holds.append(hold)
    except (FlowError, OSError) as error:
        print(f"flow: failed: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setups):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
