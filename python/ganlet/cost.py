"""Cost of the whole-macro transients"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

# most cycles of the whole macro in one CI run, faults included
BUDGET_CYCLES = 1500
# The cost of a cycle as landed with the 1,500-cycle budget, from the clean-clone CI run of revision
# 912a425. A cycle made dearer would pass a count of cycles, so its timepoints and Newton iterations
# may rise by RISE at most.
LANDED_TIMEPOINTS = 724
LANDED_ITERATIONS = 2167
RISE = 0.05
# Benches that simulate the whole macro; every run of one must print its cycles.
WHOLE_MACRO = ("step", "offset", "idle", "powerup", "trim", "trim_cases")
# what a deck, its post script and a command bench print; a command's own decks keep other logs
LOGS = ("run.log", "post.log", "command.log")

_STATISTIC = re.compile(r"^\s*Transient (timepoints|iterations)\s*=\s*(\S+)\s*$")
_CYCLES = re.compile(r"^\s*macro_cycles\s*=\s*(\S+)\s*$")


class CostError(ValueError):
    pass


@dataclasses.dataclass
class Cost:
    cycles: float = 0.0
    timepoints: int = 0
    iterations: int = 0

    def __add__(self, other):
        return Cost(self.cycles + other.cycles, self.timepoints + other.timepoints, self.iterations + other.iterations)

    def per_cycle(self):
        if self.cycles <= 0:
            raise CostError("no cycle was simulated")
        return self.timepoints / self.cycles, self.iterations / self.cycles

    def figures(self, cycles=True):
        """The lines a bench prints about its whole-macro runs; a deck prints its cycles itself."""
        timepoints, iterations = self.per_cycle()
        return [f"macro_cycles = {self.cycles:.2f}"] * cycles + [f"timepoints_per_cycle = {timepoints:.1f}",
                                                                 f"iterations_per_cycle = {iterations:.1f}"]


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise CostError(f"no count in {line.strip()!r}")
    return value


def statistics(lines):
    """Timepoints and Newton iterations of one transient from ngspice's 'rusage tranpoints traniter' lines."""
    found = {}
    for line in lines:
        if match := _STATISTIC.match(line):
            if match[1] in found:
                raise CostError(f"ngspice printed its transient {match[1]} twice")
            found[match[1]] = _number(match[2], line)
    missing = {"timepoints", "iterations"} - set(found)
    if missing:
        raise CostError(f"ngspice printed no transient {' or '.join(sorted(missing))}")
    return int(found["timepoints"]), int(found["iterations"])


def deck_cost(log):
    """Cost of a deck's one transient, from its log: the deck prints macro_cycles and ngspice's statistics."""
    lines = Path(log).read_text(errors="replace").splitlines()
    cycles = [_number(match[1], line) for line in lines if (match := _CYCLES.match(line))]
    if len(cycles) != 1:
        raise CostError(f"{log}: expected one line 'macro_cycles = number', found {len(cycles)}")
    return Cost(cycles[0], *statistics(lines))


def run_cost(folder):
    """(cycles, timepoints a cycle, iterations a cycle) that a run's logs print, each exactly once."""
    logs = [Path(folder) / name for name in LOGS if (Path(folder) / name).is_file()]
    if not logs:
        raise CostError(f"{folder}: no {', '.join(LOGS)}")
    lines = [line for log in logs for line in log.read_text(errors="replace").splitlines()]
    values = []
    for name in ("macro_cycles", "timepoints_per_cycle", "iterations_per_cycle"):
        found = [_number(line.split("=", 1)[1], line) for line in lines if re.match(rf"^\s*{name}\s*=", line)]
        if len(found) != 1:
            raise CostError(f"{folder}: expected one line '{name} = number', found {len(found)}")
        values.append(found[0])
    return tuple(values)


def runs(folder):
    """Every run folder of a whole-macro bench under a sign-off output folder, faults included."""
    found = []
    for path in sorted(Path(folder).rglob("*")):
        if path.is_dir() and path.parent.name in WHOLE_MACRO and path.parent.parent.name == "spec":
            found.append(path)
    return found


def tally(folders):
    """(cycles, timepoints, iterations, rows) over every whole-macro run under the folders; fails on a run without its count."""
    total = Cost()
    rows = []
    for folder in folders:
        if not Path(folder).is_dir():
            raise CostError(f"{folder} does not exist")
        for run in runs(folder):
            cycles, timepoints, iterations = run_cost(run)
            total = total + Cost(cycles, timepoints * cycles, iterations * cycles)
            rows.append((run, cycles, timepoints, iterations))
    if not rows:
        raise CostError(f"no whole-macro run under {', '.join(map(str, folders))}")
    return total, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add up the whole-macro cycles of a sign-off run, faults included.")
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/ganlet")
    parser.add_argument("--budget", type=int, default=BUDGET_CYCLES, help="most cycles allowed")
    parser.add_argument("-v", "--verbose", action="store_true", help="print every run")
    args = parser.parse_args(argv)
    try:
        total, rows = tally(args.folders)
        timepoints, iterations = total.per_cycle()
    except (OSError, CostError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1

    # sum by bench, faults apart
    benches = {}
    for run, cycles, _, _ in rows:
        key = run.parent.name + (" (faults)" if "faults" in run.parts else "")
        count, runs_of = benches.get(key, (0.0, 0))
        benches[key] = (count + cycles, runs_of + 1)
    for run, cycles, per_timepoints, per_iterations in rows if args.verbose else []:
        print(f"cost: {run}: {cycles:.2f} cycles, {per_timepoints:.0f} timepoints and {per_iterations:.0f} iterations a cycle")
    for key, (count, number) in sorted(benches.items()):
        print(f"cost: {key:22} {number:3d} runs {count:8.1f} cycles")
    print(f"cost: whole-macro cycles {total.cycles:.0f} of {args.budget}, "
          f"{timepoints:.0f} timepoints and {iterations:.0f} Newton iterations a cycle")
    status = 0
    if total.cycles > args.budget:
        print(f"cost: {total.cycles:.0f} whole-macro cycles are over the budget of {args.budget}", file=sys.stderr)
        status = 1
    for name, value, landed in (("timepoints", timepoints, LANDED_TIMEPOINTS), ("Newton iterations", iterations, LANDED_ITERATIONS)):
        if value > landed * (1 + RISE):
            print(f"cost: {value:.0f} {name} a cycle are more than {RISE:.0%} over the landed {landed}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
