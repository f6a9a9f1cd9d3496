"""Trim register flow bench"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

STA = """[INFO ORD-0030] Using 1 thread(s).
check_setup begin
check_setup end
worst slack max 198.3137
worst slack min 0.4815
Startpoint: code[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 3, "detailedroute__route__drc_errors": count})


# Route violations

def test_clean_route():
    print("clean route: metric, log and empty report agree")
    assert flow.parse_route_violations(metrics(0), ROUTE_LOG, "") == 0


def test_route_with_violations():
    print("two violations in metric, log and report")
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert flow.parse_route_violations(metrics(2), log, "violation type: Short\nviolation type: Short\n") == 2


@pytest.mark.parametrize("text, log, report, message", [
    ("{}", ROUTE_LOG, "", "no detailedroute"),
    ("", ROUTE_LOG, "", "not JSON"),
    (metrics("0"), ROUTE_LOG, "", "not a count"),
    (metrics(-1), ROUTE_LOG, "", "not a count"),
    (metrics(0), "[INFO DRT-0198] Complete detail routing.\n", "", "no line"),
    (metrics(0), ROUTE_LOG.replace("= 0.", "= none."), "", "garbled"),
    (metrics(0), ROUTE_LOG.replace("= 0.", "= 4."), "", "ends with 4"),
    (metrics(0), ROUTE_LOG, "violation type: Short\n", "does not agree"),
])
def test_bad_route_reports(text, log, report, message):
    print(f"route report refused: {message}")
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_route_violations(text, log, report)


# Slack

def test_good_sta():
    print("slack of one corner")
    assert flow.parse_slacks(STA) == (198.3137, 0.4815)


@pytest.mark.parametrize("text, message", [
    (STA.replace("worst slack min 0.4815\n", ""), "0 lines 'worst slack min'"),
    (STA + "worst slack max 1.0\n", "2 lines 'worst slack max'"),
    (STA.replace("0.4815", "0.48x"), "garbled"),
    (STA.replace("0.4815", "INF"), "not a timed path"),
    (STA.replace("0.4815", "1e+30"), "not a timed path"),
    (STA.replace("0.4815", "nan"), "not a timed path"),
    (STA.replace("check_setup begin\ncheck_setup end\n", ""), "no check_setup"),
    (STA.replace("check_setup end", "Warning: There are 6 unconstrained endpoints.\ncheck_setup end"), "unconstrained"),
    (STA + "[ERROR STA-0001] file not found\n", "error"),
])
def test_bad_sta(text, message):
    print(f"STA output refused: {message}")
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slacks(text)


def test_derate_required():
    print("SDC without its derate")
    flow.check_derate("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError, match="-late 1.05"):
        flow.check_derate("set_timing_derate -early 0.95\n")


def test_missing_results(tmp_path, monkeypatch, capsys):
    print("bench run on a flow that left no results")
    for name in ("RESULTS", "LOGS", "REPORTS"):
        monkeypatch.setattr(flow, name, tmp_path / name.lower())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert flow.main(["--no-run"]) == 1
    captured = capsys.readouterr()
    assert "no route metrics" in captured.err
    assert "route_violations =" not in captured.out
