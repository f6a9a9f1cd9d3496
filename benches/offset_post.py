#!/usr/bin/env python3
"""Ganlet offset figures"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.cost import CostError, deck_cost  # noqa: E402
from ganlet.settle import FIT_FIRST, FIT_LAST, SettleError, settle  # noqa: E402
from ganlet.step import MeasurementError, log_samples  # noqa: E402

# a full-length run also gives the mean of these cycles
SETTLED = range(92, 100)


def read(log, cycles=None):
    """Samples of cycles 0 .. record_cycles - 1 from the deck's log, or of as many cycles as given."""
    cycles = cycles or log_samples(log, "record_cycles", 1)[0]
    if cycles != int(cycles) or cycles < FIT_LAST + 1:
        raise MeasurementError(f"{log}: a record of {cycles:g} cycles does not reach cycle {FIT_LAST}")
    return np.array(log_samples(log, "sample", int(cycles)))


def figures(samples):
    """Settled output from the fit window, and the mean of cycles 92 to 99 where the record reaches them."""
    settled = settle(samples[FIT_FIRST:FIT_LAST + 1], FIT_FIRST)
    mean = float(samples[SETTLED.start:SETTLED.stop].mean()) if len(samples) >= SETTLED.stop else None
    return settled, mean


def compliance(log):
    """Output before and after the pin step, and their difference, from the settled value and the fit's continuation."""
    step_cycle = log_samples(log, "step_cycle", 1)[0]
    if step_cycle != FIT_LAST:
        raise MeasurementError(f"{log}: the pin steps in cycle {step_cycle:g}, but the fit window ends at cycle {FIT_LAST}")
    samples = read(log)
    after = np.arange(FIT_LAST + 1, len(samples))
    if len(after) < 1:
        raise MeasurementError(f"{log}: no sample after the pin step")
    settled = settle(samples[FIT_FIRST:FIT_LAST + 1], FIT_FIRST)
    change = float(np.mean(samples[after] - settled.predict(after)))
    return settled, change, len(after)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extrapolated offset of a run.")
    parser.add_argument("--compliance", action="store_true", help="the compliance deck's run: the pin steps after the fit window")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # compare the readings after the pin step with the fit's continuation
    if args.compliance:
        try:
            settled, change, count = compliance(os.path.join(folder, "run.log"))
            cost = deck_cost(os.path.join(folder, "run.log"))
        except (OSError, MeasurementError, SettleError, CostError) as error:
            print(f"offset_post: {error}", file=sys.stderr)
            return 1
        print(f"offset_post: {count} cycles after the pin step, {settled.describe()}")
        print(f"iout_1v0_ua = {settled.value * 1e6:.5f}")
        print(f"iout_2v0_ua = {(settled.value + change) * 1e6:.5f}")
        print(f"compliance_error_na = {abs(change) * 1e9:.3f}")
        print("\n".join(cost.figures(cycles=False)))
        return 0

    # read the deck's samples from its log
    try:
        samples = read(os.path.join(folder, "run.log"))
        print(f"offset_post: {len(samples)} samples read")
        settled, mean = figures(samples)
        cost = deck_cost(os.path.join(folder, "run.log"))
    except (OSError, MeasurementError, SettleError, CostError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_post: {settled.describe()}, modes at |z| " + ", ".join(f"{abs(z):.4f}" for z in settled.modes))
    print(f"offset_ua = {settled.value * 1e6:.4f}")
    print(f"fit_rms_na = {settled.residual * 1e9:.3f}")
    if mean is not None:
        print(f"settled_ua = {mean * 1e6:.4f}")
        print(f"extrapolation_error_na = {(settled.value - mean) * 1e9:.3f}")
    print("\n".join(cost.figures(cycles=False)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
