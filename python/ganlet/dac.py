"""Trim DAC linearity"""

import math

LSB_AMPS = 32e-9
MAGNITUDE_BITS = 5
CODES = 1 << (MAGNITUDE_BITS + 1)
FULL_SCALE = (1 << MAGNITUDE_BITS) - 1
SIGN = 1 << MAGNITUDE_BITS


class MeasurementError(ValueError):
    pass


def read_points(lines):
    """{output voltage: {code: current}} from 'dac_point CODE VOLTS AMPS' lines"""
    points = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "dac_point":
            continue
        if len(words) != 4:
            raise MeasurementError("line %d: expected 'dac_point CODE VOLTS AMPS': %r" % (number, line.strip()))
        try:
            code = int(words[1])
            volts = float(words[2])
            amps = float(words[3])
        except ValueError:
            raise MeasurementError("line %d: unreadable number: %r" % (number, line.strip())) from None
        if not 0 <= code < CODES:
            raise MeasurementError("line %d: code %d out of range" % (number, code))
        if not math.isfinite(amps):
            raise MeasurementError("line %d: current is %s" % (number, words[3]))
        currents = points.setdefault(volts, {})
        if code in currents:
            raise MeasurementError("line %d: code %d at %g V given twice" % (number, code, volts))
        currents[code] = amps
    if not points:
        raise MeasurementError("no dac_point lines")
    return points


def figures(currents, lsb_amps=LSB_AMPS):
    """(dnl_lsb, lsb_error_pct, monotonic) from the current at each of the 64 codes.

    Currents are positive out of the pin, so code5 = 0 must give positive values. The levels run from -31 through
    -0 and +0 to +31; the step from -0 to +0 should be zero and every other step one LSB of the end-point line.
    """
    missing = [code for code in range(CODES) if code not in currents]
    if missing:
        raise MeasurementError("missing codes: %s" % ", ".join(str(code) for code in missing))
    for code in range(CODES):
        if not math.isfinite(currents[code]):
            raise MeasurementError("code %d: current is %r" % (code, currents[code]))

    # order the levels
    order = [SIGN | magnitude for magnitude in range(FULL_SCALE, -1, -1)] + list(range(FULL_SCALE + 1))
    levels = [currents[code] for code in order]
    ideal = [1.0] * (len(levels) - 1)
    ideal[FULL_SCALE] = 0.0

    # end-point LSB, whole range and each sign
    lsb = (levels[-1] - levels[0]) / (2 * FULL_SCALE)
    if lsb == 0:
        raise MeasurementError("output does not change with the code")
    lsb_positive = (currents[FULL_SCALE] - currents[0]) / FULL_SCALE
    lsb_negative = (currents[SIGN] - currents[SIGN | FULL_SCALE]) / FULL_SCALE
    lsb_error_pct = max(abs(lsb_positive / lsb_amps - 1), abs(lsb_negative / lsb_amps - 1)) * 100

    steps = [after - before for before, after in zip(levels, levels[1:])]
    dnl_lsb = max(abs(step / lsb - target) for step, target in zip(steps, ideal))

    # both zeros must lie between -1 and +1
    monotonic = all(step > 0 for step, target in zip(steps, ideal) if target)
    monotonic = monotonic and currents[SIGN | 1] < currents[0] and currents[SIGN] < currents[1]
    return dnl_lsb, lsb_error_pct, monotonic
