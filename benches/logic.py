#!/usr/bin/env python3
"""Trim register logic bench"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ganlet.tool import ToolError, run_logged  # noqa: E402

RTL = ROOT / "rtl" / "trim_register.sv"

# testbench, its source and the figure it prints last
BENCHES = [
    ("trim_register_tb", ROOT / "tb" / "trim_register_tb.sv", "failures"),
    ("trim_register_reset_tb", ROOT / "tb" / "trim_register_reset_tb.sv", "reset_unknowns"),
]


class LogicError(Exception):
    pass


def parse_figure(text, name):
    """The count on the one line 'NAME = N' of a testbench's output."""
    candidates = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not candidates:
        raise LogicError(f"no line '{name} = N' in the output")
    if len(candidates) > 1:
        raise LogicError(f"{len(candidates)} lines '{name} = ...' in the output, expected one")
    found = re.fullmatch(rf"{re.escape(name)} = (0|[1-9][0-9]*)", candidates[0])
    if not found:
        raise LogicError(f"garbled result line '{candidates[0]}'")
    return int(found[1])


def run(command, log, echo=False):
    """Run a tool into its log, and return the output; echo shows each line as it comes."""
    def show(line):
        if echo and not re.match(r"\s*\w+\s*=", line):
            print(line.rstrip(), flush=True)

    try:
        return run_logged(command, log, on_line=show)
    except ToolError as error:
        raise LogicError(str(error)) from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures, failed = {}, False

    for top, source, figure in BENCHES:
        try:
            # compile and run one testbench
            print(f"logic: compiling {top}", flush=True)
            image = folder / f"{top}.vvp"
            image.unlink(missing_ok=True)
            run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(RTL), str(source)], folder / f"{top}.compile.log")
            if not image.is_file():
                raise LogicError(f"iverilog wrote no {image.name}")
            print(f"logic: running {top}", flush=True)
            output = run(["vvp", "-n", str(image)], folder / f"{top}.log", echo=True)
            figures[figure] = parse_figure(output, figure)
        except (LogicError, OSError) as error:
            print(f"logic: {top} failed: {error}", file=sys.stderr, flush=True)
            failed = True

    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
