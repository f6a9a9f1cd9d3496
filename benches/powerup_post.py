#!/usr/bin/env python3
"""Ganlet power-up figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.cost import CostError, deck_cost  # noqa: E402
from ganlet.settle import SettleError, built_ratios, pole_tolerance, settle  # noqa: E402
from ganlet.coefficients import step_response  # noqa: E402
from ganlet.step import MeasurementError, log_samples  # noqa: E402

# The supplies reach 90 % at 9 us, and the fit starts once the macro has left its power-up swing.
# The real mode of a record that still swings by microamps sits near the edge of its allowance, and
# windows from 25 to 27 each lost one corner in some run. Windows from 28 and 29 fit every record
# kept, and give the same settling times.
RAMP_90 = 9
FIT_FIRST = 29
BAND_AMPS = 100e-9
STEP_AMPS = 2e-6
# cycles after the step whose mean is read: the top of the first overshoot, where the response hardly moves
RESPONSE = range(16, 20)
# the prediction runs this far to find the last cycle outside the band
HORIZON = 1000
# The window still swings by microamps, where the cells' square law bends the weak real mode, so
# its poles get three times the offset bench's allowance. Across windows from cycle 22 to 30 the
# constant then moves by under 10 nA, and the rows need it to tens of nA only.
POLE_ALLOWANCE = 3.0


def figures(samples, step_cycle, first=FIT_FIRST):
    """(settle_us, settled amps, step error in %) of a power-up record, one sample a cycle from cycle 0.

    The settled value comes from the fit of cycles first to step_cycle. The output has settled after the last cycle
    that lies more than BAND_AMPS from it, counting the fit's continuation after the record. A 2 uA step enters in
    step_cycle, and its mean response over RESPONSE, with the decay subtracted, is compared with the realised graph's.
    """
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the samples are not numbers: {error}") from None
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("the samples are not one finite number a cycle")
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, (int, np.integer)) or step_cycle <= first:
        raise MeasurementError(f"the step must come after cycle {first}, not at {step_cycle!r}")
    if len(samples) != step_cycle + 1 + RESPONSE.stop:
        raise MeasurementError(f"expected {step_cycle + 1 + RESPONSE.stop} samples, got {len(samples)}")
    try:
        start = settle(samples[first:step_cycle + 1], first, tolerance=POLE_ALLOWANCE * pole_tolerance())
    except SettleError as error:
        raise MeasurementError(f"the power-up decay: {error}") from None

    # last cycle outside the band, in the record and then in the fit's continuation
    away = np.abs(samples[:step_cycle + 1] - start.value) > BAND_AMPS
    later = np.arange(step_cycle + 1, HORIZON)
    away = np.concatenate([away, np.abs(start.transient(later)) > BAND_AMPS])
    if away[-1]:
        raise MeasurementError(f"the fit is still {BAND_AMPS * 1e9:g} nA away from its constant at cycle {HORIZON}")
    last = int(np.nonzero(away)[0][-1]) if away.any() else 0
    settle_us = last + 1 + 0.4 - RAMP_90

    # step response against the realised graph's, one cycle later as the output hold presents it
    cycles = step_cycle + 1 + np.array(RESPONSE)
    response = np.mean(samples[cycles] - start.predict(cycles))
    graph = -step_response(built_ratios(), RESPONSE.stop)
    expected = STEP_AMPS * np.mean(graph[RESPONSE.start - 1:RESPONSE.stop - 1])
    return settle_us, start.value, 100 * (response / expected - 1), start


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    log = os.path.join(folder, "run.log")
    try:
        step_cycle = log_samples(log, "step_cycle", 1)[0]
        cycles = log_samples(log, "record_cycles", 1)[0]
        if step_cycle != int(step_cycle) or cycles != int(cycles):
            raise MeasurementError(f"{log}: the step cycle and record length must be whole numbers")
        samples = log_samples(log, "sample", int(cycles))
        print(f"powerup_post: {len(samples)} samples read, step in cycle {step_cycle:.0f}")
        settle_us, settled, error, start = figures(samples, int(step_cycle))
        cost = deck_cost(log)
    except (OSError, MeasurementError, CostError) as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    print(f"powerup_post: cycles {FIT_FIRST} to {step_cycle:.0f}, {start.describe()}, "
          f"modes at |z| " + ", ".join(f"{abs(z):.4f}" for z in start.modes))
    print(f"settle_us = {settle_us:.3f}")
    print(f"settled_ua = {settled * 1e6:.4f}")
    print(f"step_error_pct = {error:.3f}")
    print("\n".join(cost.figures(cycles=False)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
