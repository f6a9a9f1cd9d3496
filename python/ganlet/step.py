"""Step-response figures"""

import argparse
import math
import numbers
import re
import sys

import numpy as np

from .settle import FIT_FIRST, FIT_LAST, SettleError, settle

CLOCK_HZ = 1e6
RECORD = 128
# input step of the step bench
STEP_AMPS = 3e-6
# The step comes two cycles after the fit window, so that the baseline check also reads samples that the fit never saw.
STEP_CYCLE = FIT_LAST + 2
ATTENUATION_HZ = 200e3
# Pre-step samples may move by this share of the step before the start state counts as unsettled.
# A baseline off by 0.5 % of the step moves the DC gain by 0.04 dB.
BASELINE_DRIFT = 0.005


class MeasurementError(ValueError):
    pass


def _response(impulse, hz, clock_hz):
    n = np.arange(len(impulse))
    return np.abs(np.sum(impulse * np.exp(-2j * np.pi * hz / clock_hz * n)))


def figures(samples, step, before=1, clock_hz=CLOCK_HZ):
    """(f3db_khz, dc_gain_db, atten_200k_db) from one sample a cycle.

    samples holds `before` samples ahead of the step, then RECORD samples after it. The -3 dB point is
    taken 3 dB below the measured DC gain.
    """
    if isinstance(before, bool) or not isinstance(before, numbers.Integral) or before < 1:
        raise MeasurementError(f"at least one sample must come ahead of the step, not {before!r}")
    try:
        samples = np.asarray(samples, dtype=float)
        step = float(step)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the samples or the step are not numbers: {error}") from None
    if samples.ndim != 1 or len(samples) != before + RECORD:
        raise MeasurementError(f"expected {before} + {RECORD} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)) or not math.isfinite(step) or step == 0:
        raise MeasurementError("samples or step size are not finite numbers")

    # check the start state
    baseline = samples[:before]
    if before > 1 and np.ptp(baseline) > BASELINE_DRIFT * abs(step):
        raise MeasurementError(f"the baseline still moves by {np.ptp(baseline):.4g} before the step")
    settled = (samples[before:] - baseline[-1]) / step

    # impulse response and DC gain
    impulse = np.diff(np.concatenate([[0.0], settled]))
    dc = float(np.sum(impulse))
    if dc <= 0:
        raise MeasurementError(f"the response is inverted or missing (DC gain {dc:.4g})")
    tail = np.abs(settled[-16:] - dc).max()
    if tail > 0.01 * dc:
        raise MeasurementError(f"the step response has not settled by its last samples ({tail / dc:.3%} of DC)")

    # -3 dB point below the measured DC gain
    target = dc / math.sqrt(2)
    grid = np.linspace(0, clock_hz / 2, 2001)
    levels = np.array([_response(impulse, hz, clock_hz) for hz in grid])
    below = np.nonzero(levels < target)[0]
    if not below.size or below[0] == 0:
        raise MeasurementError("the response never falls 3 dB below its DC gain")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if _response(impulse, middle, clock_hz) >= target else (low, middle)
    f3db = (low + high) / 2

    attenuation = 20 * math.log10(dc / _response(impulse, ATTENUATION_HZ, clock_hz))
    return f3db / 1e3, 20 * math.log10(dc), attenuation


def after_start(samples, step_cycle, before=8, first=FIT_FIRST, last=FIT_LAST):
    """Samples around a step applied after the fit window, with the start transient subtracted.

    samples runs from cycle 0 to 128 cycles after step_cycle. The settled value is extrapolated from cycles first to
    last, and what is left of the decay is taken off every sample. Returns `before` samples up to the step, then
    RECORD after it, and the fit.
    """
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the samples are not numbers: {error}") from None
    if isinstance(step_cycle, bool) or not isinstance(step_cycle, numbers.Integral) or not first < last <= step_cycle:
        raise MeasurementError(f"the step must come after cycle {last}, not at {step_cycle!r}")
    if samples.ndim != 1 or len(samples) != step_cycle + 1 + RECORD:
        raise MeasurementError(f"expected {step_cycle + 1 + RECORD} samples, got {samples.size}")
    try:
        start = settle(samples[first:last + 1], first)
    except SettleError as error:
        raise MeasurementError(f"the start transient: {error}") from None
    cleared = samples - start.transient(np.arange(len(samples)))
    return cleared[step_cycle + 1 - before:], start


def step_log(path, before=8):
    """The step deck's samples with the start transient subtracted, as after_start gives them."""
    step_cycle = log_samples(path, "step_cycle", 1)[0]
    if step_cycle != STEP_CYCLE:
        raise MeasurementError(f"{path}: the step comes in cycle {step_cycle:g}, not in cycle {STEP_CYCLE}, two after the fit window")
    return after_start(log_samples(path, "sample", STEP_CYCLE + 1 + RECORD), STEP_CYCLE, before)


def pin_change(record, pins, tail=16):
    """Output change from the pin at 1.0 V to the pin at 2.0 V, read in the two cycles after a settled record.

    record ends settled, and what is left of its decay is extrapolated from its last `tail` samples on the filter's
    poles and taken off each pin reading.
    """
    try:
        record = np.asarray(record, dtype=float)
        pins = np.asarray(pins, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the samples are not numbers: {error}") from None
    if record.ndim != 1 or len(record) < tail or pins.shape != (2,):
        raise MeasurementError(f"expected at least {tail} settled samples and two pin readings")
    if not (np.all(np.isfinite(record)) and np.all(np.isfinite(pins))):
        raise MeasurementError("a sample or pin reading is not a finite number")
    first = len(record) - tail
    try:
        end = settle(record[first:], first)
    except SettleError as error:
        raise MeasurementError(f"the record's end: {error}") from None
    low, high = pins - end.predict(np.arange(len(record), len(record) + 2))
    return float(high - low), end


def read_samples(path):
    """Numbers of a file, one a line, each alone or as 'name = number'; anything else fails."""
    values = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            text = line.strip()
            if not text:
                continue
            found = re.fullmatch(r"(?:[A-Za-z_][\w.()#]*\s*=\s*)?(\S+)", text)
            try:
                value = float(found[1])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: no number in {text!r}")
            values.append(value)
    if not values:
        raise MeasurementError(f"{path} holds no samples")
    return values


def log_samples(path, name, count):
    """The values of every 'name = number' line of an ngspice log, in order; exactly count of them."""
    values = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.I)
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            found = pattern.match(line)
            if not found:
                continue
            try:
                value = float(found[1])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {name} has no number in {line.strip()!r}")
            values.append(value)
    if len(values) != count:
        raise MeasurementError(f"{path}: expected {count} lines '{name} = number', found {len(values)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print f3db_khz, dc_gain_db and atten_200k_db of a sampled step response.")
    parser.add_argument("samples", help="file with the pre-step samples, then 128 samples after the step")
    parser.add_argument("--step", type=float, required=True, help="input step, in the samples' unit")
    parser.add_argument("--before", type=int, default=1, help="samples ahead of the step")
    args = parser.parse_args(argv)
    try:
        f3db, gain, attenuation = figures(read_samples(args.samples), args.step, args.before)
    except (OSError, MeasurementError) as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    print(f"f3db_khz = {f3db:.4f}")
    print(f"dc_gain_db = {gain:.4f}")
    print(f"atten_200k_db = {attenuation:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
