#!/usr/bin/env python3
"""Ganlet offset figures"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.cost import CostError, deck_cost  # noqa: E402
from ganlet.settle import FIT_FIRST, FIT_LAST, LONG_LAST, SettleError, free_fit, settle  # noqa: E402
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


def window_check(samples):
    """The fit window's fit, the long record's, and the window's worst miss of the record between them.

    The long record of cycles FIT_FIRST to LONG_LAST is settled as every bench settles its own, a free fit checked
    against the filter's poles that falls back to those poles where the free modes are too loose. A record whose
    modes fail that check is still read, from its unchecked free fit, so that the window's miss is measured.
    Returns the window's fit, the long fit, the free fit whose share gives the modes' distance from the poles,
    and the worst miss.
    """
    if len(samples) < LONG_LAST + 1:
        raise MeasurementError(f"a record of {len(samples)} cycles does not reach cycle {LONG_LAST}")
    window = settle(samples[FIT_FIRST:FIT_LAST + 1], FIT_FIRST)
    record = samples[FIT_FIRST:LONG_LAST + 1]
    free = free_fit(record, FIT_FIRST)
    try:
        long = settle(record, FIT_FIRST)
    except SettleError:
        long = free
    between = np.arange(FIT_LAST + 1, LONG_LAST + 1)
    return window, long, free, float(np.abs(window.predict(between) - samples[between]).max())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the extrapolated offset of a run, or check the fit window on a long run.")
    parser.add_argument("--settle", action="store_true", help="a record to cycle 30: the fit window against a free fit of it")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # check the fit window against the long record's free fit
    if args.settle:
        log = os.path.join(folder, "run.log")
        try:
            window, long, free, drift = window_check(read(log))
            cost = deck_cost(log)
        except (OSError, MeasurementError, SettleError, CostError) as error:
            print(f"offset_post: {error}", file=sys.stderr)
            return 1
        print(f"offset_post: cycles {FIT_FIRST} to {FIT_LAST}, {window.describe()}")
        print(f"offset_post: cycles {FIT_FIRST} to {LONG_LAST}, {long.describe()}; the free modes at "
              + ", ".join(f"{z.real:.4f}{z.imag:+.4f}j" for z in free.modes) + f", {free.share:.2f} of their allowance")
        print(f"settle_window_na = {abs(window.value - long.value) * 1e9:.3f}")
        print(f"settle_continuation_na = {drift * 1e9:.3f}")
        print(f"settle_pole_share = {free.share:.3f}")
        print(f"settled_long_ua = {long.value * 1e6:.5f}")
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
