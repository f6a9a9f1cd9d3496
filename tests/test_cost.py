"""Whole-macro cost tests"""

import re
from pathlib import Path

import pytest

from ganlet.cost import (BUDGET_CYCLES, LANDED_ITERATIONS, LANDED_TIMEPOINTS, WHOLE_MACRO, Cost, CostError, deck_cost,
                         main, run_cost, statistics, tally)

ROOT = Path(__file__).resolve().parent.parent
RUSAGE = ["Transient timepoints = 8808", "", "Transient iterations = 26424"]


# ngspice's statistics

def test_statistics_known_answer():
    print("timepoints and iterations of one transient")
    assert statistics(["circuit: x", *RUSAGE, "done"]) == (8808, 26424)
    assert statistics(list(reversed(RUSAGE))) == (8808, 26424)


@pytest.mark.parametrize("lines", [[], RUSAGE[:1], RUSAGE[2:], RUSAGE + RUSAGE[:1], ["Transient timepoints = many", *RUSAGE[2:]],
                                   ["Transient timepoints = -5", *RUSAGE[2:]], ["Transient timepoints = nan", *RUSAGE[2:]]])
def test_statistics_garbled(lines):
    print(f"garbled statistics {lines}")
    with pytest.raises(CostError):
        statistics(lines)


def test_per_cycle():
    print("a cost a cycle, and its factor of two")
    cost = Cost(12.0, 8808, 26424)
    assert cost.per_cycle() == pytest.approx((734.0, 2202.0))
    assert (cost + cost).per_cycle() == pytest.approx((734.0, 2202.0))
    assert (cost + Cost(12.0, 0, 0)).per_cycle() == pytest.approx((367.0, 1101.0))
    assert cost.figures() == ["macro_cycles = 12.00", "timepoints_per_cycle = 734.0", "iterations_per_cycle = 2202.0"]
    assert cost.figures(cycles=False) == cost.figures()[1:]
    with pytest.raises(CostError):
        Cost().per_cycle()


# A deck's log

def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_deck_cost(tmp_path):
    print("a deck's cycles and statistics")
    log = write(tmp_path / "run.log", ["sample = 1e-9", "macro_cycles = 1.200000e+01", *RUSAGE])
    assert deck_cost(log) == Cost(12.0, 8808, 26424)
    with pytest.raises(CostError):
        deck_cost(write(tmp_path / "bare.log", ["sample = 1e-9", *RUSAGE]))
    with pytest.raises(CostError):
        deck_cost(write(tmp_path / "twice.log", ["macro_cycles = 12", "macro_cycles = 12", *RUSAGE]))
    with pytest.raises(CostError):
        deck_cost(write(tmp_path / "garbled.log", ["macro_cycles = twelve", *RUSAGE]))


# A sign-off output folder

def deck_run(folder, cycles, timepoints, iterations):
    write(folder / "run.log", [f"macro_cycles = {cycles:.6e}", "Transient timepoints = 1"])
    write(folder / "post.log", [f"timepoints_per_cycle = {timepoints}", f"iterations_per_cycle = {iterations}"])


def command_run(folder, cycles, timepoints, iterations):
    write(folder / "command.log", [f"macro_cycles = {cycles}", f"timepoints_per_cycle = {timepoints}",
                                   f"iterations_per_cycle = {iterations}"])
    # a command's own decks keep logs of their own, which are not read
    write(folder / "step_macro.log", [f"macro_cycles = {cycles}"])


def signoff_tree(root, dearer=1.0):
    deck_run(root / "spec" / "offset" / "typical_sample_1", 12, 700, 2000)
    deck_run(root / "spec" / "offset" / "slow_hot_sample_1", 12, 800, 2400)
    command_run(root / "spec" / "trim" / "typical_sample_1", 40, 720 * dearer, 2150 * dearer)
    deck_run(root / "faults" / "vcn_wire_load_picofarads" / "spec" / "idle" / "typical", 36, 730, 2200)
    # a block bench prints no count
    write(root / "spec" / "delay" / "typical" / "run.log", ["delay_gain_error_pct = 0.01"])
    return root


def test_tally(tmp_path):
    print("every whole-macro run of a sign-off folder, faults included")
    total, rows = tally([signoff_tree(tmp_path / "ganlet")])
    assert len(rows) == 4
    assert total.cycles == pytest.approx(100)
    assert total.per_cycle() == pytest.approx(((12 * 700 + 12 * 800 + 40 * 720 + 36 * 730) / 100,
                                               (12 * 2000 + 12 * 2400 + 40 * 2150 + 36 * 2200) / 100))


def test_run_cost_refuses(tmp_path):
    print("a run whose count is missing, doubled or garbled")
    command_run(tmp_path / "good", 40, 800, 2600)
    assert run_cost(tmp_path / "good") == (40, 800, 2600)
    write(tmp_path / "missing" / "run.log", ["sample = 1e-9"])
    write(tmp_path / "doubled" / "command.log", ["macro_cycles = 4", "macro_cycles = 4", "timepoints_per_cycle = 1",
                                                 "iterations_per_cycle = 1"])
    write(tmp_path / "garbled" / "command.log", ["macro_cycles = 4 cycles", "timepoints_per_cycle = 1", "iterations_per_cycle = 1"])
    (tmp_path / "empty").mkdir()
    for name in ("missing", "doubled", "garbled", "empty"):
        with pytest.raises(CostError):
            run_cost(tmp_path / name)


def test_main(tmp_path, capsys):
    print("the CI's count: under the budget, over it, a run without its count, and no run at all")
    root = signoff_tree(tmp_path / "ganlet")
    assert main([str(root)]) == 0
    assert "whole-macro cycles 100 of 1500" in capsys.readouterr().out
    assert main([str(root), "--budget", "99"]) == 1
    assert main([str(root), str(tmp_path / "absent")]) == 1
    write(root / "spec" / "powerup" / "typical" / "run.log", ["sample = 1e-9"])
    assert main([str(root)]) == 1
    (tmp_path / "blocks" / "spec" / "delay" / "typical").mkdir(parents=True)
    assert main([str(tmp_path / "blocks")]) == 1
    assert BUDGET_CYCLES == 1500


@pytest.mark.parametrize("dearer, status", [(1.0, 0), (1.08, 0), (1.14, 1)])
def test_main_cost_of_a_cycle(tmp_path, capsys, dearer, status):
    print(f"the CI's gate on the cost of a cycle, with 40 of 100 cycles {dearer:.2f} times as dear")
    root = signoff_tree(tmp_path / "ganlet", dearer)
    timepoints, iterations = tally([root])[0].per_cycle()
    assert main([str(root)]) == status
    assert (timepoints > 1.05 * LANDED_TIMEPOINTS or iterations > 1.05 * LANDED_ITERATIONS) == bool(status)
    assert (LANDED_TIMEPOINTS, LANDED_ITERATIONS) == (724, 2167)


def test_whole_macro_benches_are_listed():
    print("every bench that runs the macro is counted")
    config = (ROOT / "signoff" / "ganlet.toml").read_text()
    benches = re.findall(r'\[\[bench\]\]\s*\nname = "(\w+)"\s*\n(deck|command) = "([^"]+)"', config)
    assert benches
    for name, kind, source in benches:
        if kind == "deck":
            whole = ".include ../spice/ganlet.spice" in (ROOT / source).read_text()
        else:
            # a command runs the macro when it defaults to it or runs a deck that includes it
            script = (ROOT / source.split()[1]).read_text()
            decks = re.findall(r'"benches" / "(\w+\.sp)"', script)
            whole = '"spice" / "ganlet.spice"' in script or any(
                ".include ../spice/ganlet.spice" in (ROOT / "benches" / deck).read_text() for deck in decks)
        assert (name in WHOLE_MACRO) == whole, name
