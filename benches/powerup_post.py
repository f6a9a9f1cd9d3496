#!/usr/bin/env python3
"""Ganlet power-up figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.cost import CostError, deck_cost  # noqa: E402
from ganlet.settle import FIT_FIRST, FIT_LAST, SettleError, built_ratios, settle  # noqa: E402
from ganlet.coefficients import step_response  # noqa: E402
from ganlet.step import MeasurementError, log_samples  # noqa: E402

# The supplies reach 90 % at 9 us. Reset clears the delays and ends after the supplies are up, so
# the filter starts from rest and its record is fitted on the benches' own window after the release.
RAMP_90 = 9
BAND_AMPS = 100e-9
STEP_AMPS = 2e-6
# Cycles after the step whose mean is read: the rise through 0.43 and 0.55 of the final value, where a
# stuck, slow or inverted part is far off and 1 % of f3dB moves the reading by about 1.8 %.
RESPONSE = range(8, 10)
# the prediction runs this far to find the last cycle outside the band
HORIZON = 1000


def figures(samples, release, step_cycle):
    """(settle_us, settled amps, step error in %, fit) of a power-up record, one sample a cycle from cycle 0.

    Reset ends in cycle release, and the settled value comes from the benches' fit window counted from there,
    which ends in step_cycle. The output has settled after the last cycle that lies more than BAND_AMPS from it,
    counting the fit's continuation after the record. A 2 uA step enters in step_cycle, and its mean response over
    RESPONSE, with the decay subtracted, is compared with the realised graph's.
    """
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the samples are not numbers: {error}") from None
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise MeasurementError("the samples are not one finite number a cycle")
    for name, value in (("release", release), ("step_cycle", step_cycle)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"{name} must be a whole cycle, not {value!r}")
    if release < RAMP_90 or step_cycle != release + FIT_LAST:
        raise MeasurementError(f"reset must end after the supplies are up and the step come {FIT_LAST} cycles later, "
                               f"not in cycles {release!r} and {step_cycle!r}")
    if len(samples) != step_cycle + 1 + RESPONSE.stop:
        raise MeasurementError(f"expected {step_cycle + 1 + RESPONSE.stop} samples, got {len(samples)}")
    first = release + FIT_FIRST
    try:
        start = settle(samples[first:step_cycle + 1], first)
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
        release, step_cycle, cycles = (log_samples(log, name, 1)[0] for name in ("release", "step_cycle", "record_cycles"))
        if any(value != int(value) for value in (release, step_cycle, cycles)):
            raise MeasurementError(f"{log}: the release, step cycle and record length must be whole numbers")
        samples = log_samples(log, "sample", int(cycles))
        print(f"powerup_post: {len(samples)} samples read, reset ends in cycle {release:.0f}, step in cycle {step_cycle:.0f}")
        settle_us, settled, error, start = figures(samples, int(release), int(step_cycle))
        cost = deck_cost(log)
    except (OSError, MeasurementError, CostError) as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    print(f"powerup_post: cycles {start.first} to {step_cycle:.0f}, {start.describe()}")
    print(f"settle_us = {settle_us:.3f}")
    print(f"settled_ua = {settled * 1e6:.4f}")
    print(f"step_error_pct = {error:.3f}")
    print("\n".join(cost.figures(cycles=False)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
