"""Trim register logic bench"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """trim_register_tb: reset at start    checks    3, failures 0
trim_register_tb: writes of every code    checks  131, failures 2
failures = 2
tb/trim_register_tb.sv:125: $finish called at 1200499000 (1ps)
"""


def test_good_log():
    print("result line of a finished bench")
    assert logic.parse_figure(GOOD, "failures") == 2
    assert logic.parse_figure("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_line():
    print("bench that stopped before its result line")
    text = "\n".join(GOOD.splitlines()[:2])
    with pytest.raises(logic.LogicError, match="no line"):
        logic.parse_figure(text, "failures")
    with pytest.raises(logic.LogicError, match="no line"):
        logic.parse_figure(GOOD, "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 1.5", "failures = 3 of 9",
                                  "failures=3", "failures = 0x10", "failures = 07"])
def test_garbled_number(line):
    print(f"garbled: {line!r}")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_figure(f"trim_register_tb: done\n{line}\n", "failures")


def test_two_result_lines():
    print("result line printed twice")
    with pytest.raises(logic.LogicError, match="2 lines"):
        logic.parse_figure(GOOD + "failures = 0\n", "failures")


def test_missing_tool(tmp_path):
    print("bench without iverilog on the PATH")
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "iverilog is not on the PATH" in done.stderr
    assert "failures =" not in done.stdout
