#!/usr/bin/env python3
"""Ganlet step bench"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from ganlet import blocks, model  # noqa: E402
from ganlet.coefficient_bench import FILTER_PLAN, copy_errors, log_readings  # noqa: E402
from ganlet.cost import CostError, deck_cost  # noqa: E402
from ganlet.deck import DeckError, command_deck, run, signoff_inputs  # noqa: E402
from ganlet.settle import SettleError  # noqa: E402
from ganlet.step import RECORD, STEP_AMPS, STEP_CYCLE, MeasurementError, figures, log_samples, pin_change, step_log  # noqa: E402

BEFORE = 8

# model term: (copy of the adaptor bench, copy whose error it carries as well)
RATIO_COPIES = {
    "damping_c0": ("P0 MA", None), "damping_c2": ("P2 MA", None),
    "u_elem": ("P0 MUE", None), "u_s": ("P0 MUS", None), "u_l1": ("P0 MUL", None),
    "x0_s": ("P0 MXS", None), "x0_l1": ("P0 MXL", None), "x2_s": ("P2 MXS", None), "x2_l1": ("P2 MXL", None),
    # the x1 copy is read through MSC0, so MSC0's own error is taken off
    "x1_s": ("S1 MX1", "S1 MSC0"),
    "s_c0": ("S1 MSC0", None), "s_c2": ("S1 MSC2", None), "s_l1": ("S1 MSL1", None), "s_y": ("S1 MSY", None),
    "x2_y": ("Load M2GE", None),
}


def ratio_errors(copies):
    """Each model term's relative error from the copy errors (in %) of the adaptor bench."""
    errors = {}
    for term, (copy, carried) in RATIO_COPIES.items():
        if copy not in copies or carried and carried not in copies:
            raise MeasurementError(f"the adaptor bench gave no ratio for {copy}")
        own = (1 + copies[copy] / 100) / (1 + copies[carried] / 100) if carried else 1 + copies[copy] / 100
        errors[term] = own - 1
    return errors


def say(text):
    print(text, flush=True)


def main():
    try:
        header, netlist, folder = signoff_inputs()

        # whole macro on transistors
        deck = command_deck(ROOT / "benches" / "step.sp", header, netlist, folder / "step_macro.sp")
        clock = time.perf_counter()
        log = run(deck, folder / "step_macro.log", progress=say)
        cost = deck_cost(log)
        timepoints, iterations = cost.per_cycle()
        say(f"step: whole macro took {time.perf_counter() - clock:.0f} s for {cost.cycles:.0f} cycles, "
            f"{timepoints:.0f} timepoints and {iterations:.0f} iterations a cycle")
        samples, start = step_log(log, BEFORE)
        say(f"step: start transient {start.describe()}, settled at {start.value * 1e9:+.1f} nA")
        f3db, gain, attenuation = figures(samples, STEP_AMPS, BEFORE)

        # output compliance at the end of the record
        record = log_samples(log, "sample", STEP_CYCLE + 1 + RECORD)
        pins = log_samples(log, "pin_sample", 2)
        compliance, end = pin_change(record, pins)
        say(f"step: output {end.value * 1e6:.4f} uA at the record's end ({end.describe()}), "
            f"{compliance * 1e9:+.3f} nA from 1.0 V to 2.0 V at the pin")

        # copy ratios of the three adaptors and the load port
        deck = command_deck(ROOT / "benches" / "adaptors.sp", header, netlist, folder / "adaptors.sp")
        copies = copy_errors(log_readings(run(deck, folder / "adaptors.log"), FILTER_PLAN), FILTER_PLAN)
        parameters = model.ideal()
        parameters.ratio_error.update(ratio_errors(copies))
        parameters.source["ratio_error"] = "adaptor block run at this corner (P0 extracted)"
        worst = max(copies, key=lambda name: abs(copies[name]))
        say(f"step: copy ratios read, worst {worst} at {copies[worst]:+.4f} %")

        # transfer of each delay with its filter loads, and of the output hold
        for delay, transfer in blocks.transfers(header, netlist, folder).items():
            parameters.gain[delay], parameters.pedestal[delay] = transfer.gain, transfer.pedestal
            parameters.a2[delay], parameters.a3[delay], parameters.span[delay] = transfer.a2, transfer.a3, transfer.span
            say(f"step: {delay} gain error {(transfer.gain - 1) * 100:+.4f} %, pedestal {transfer.pedestal * 1e9:+.2f} nA")
        parameters.source["transfer"] = "delay and output-hold block run at this corner"

        # model against transistors
        model_f3db, model_gain, model_attenuation = model.step_figures(parameters, STEP_AMPS)
        spent = os.times()
        say(f"step: the runs took {spent.children_user + spent.children_system:.0f} s of CPU")
    except (DeckError, MeasurementError, SettleError, CostError, model.ModelError, blocks.BlockError, OSError) as error:
        print(f"step: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"f3db_khz = {f3db:.4f}")
    print(f"dc_gain_db = {gain:.4f}")
    print(f"atten_200k_db = {attenuation:.3f}")
    for term, error in parameters.ratio_error.items():
        print(f"ratio_{term}_error_pct = {error * 100:.4f}")
    print(f"model_f3db_khz = {model_f3db:.4f}")
    print(f"model_dc_gain_db = {model_gain:.4f}")
    print(f"model_atten_200k_db = {model_attenuation:.3f}")
    print(f"model_f3db_error_pct = {abs(model_f3db - f3db) / f3db * 100:.4f}")
    print(f"iout_1v0_ua = {pins[0] * 1e6:.5f}")
    print(f"iout_2v0_ua = {pins[1] * 1e6:.5f}")
    print(f"compliance_error_na = {abs(compliance) * 1e9:.3f}")
    print("\n".join(cost.figures()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
