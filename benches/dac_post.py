"""Trim DAC figures from the testbench log"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from ganlet.dac import MeasurementError, figures, read_points  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dac_post: SIGNOFF_DIR is not set")
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            points = read_points(handle)
    except OSError as error:
        sys.exit("dac_post: %s" % error)
    except MeasurementError as error:
        sys.exit("dac_post: %s: %s" % (log, error))
    print("dac_post: %d output voltages from %s" % (len(points), log))

    # judge each output voltage, report the worst
    worst_dnl = worst_lsb = 0.0
    monotonic = True
    for volts in sorted(points):
        try:
            dnl, lsb_error, rising = figures(points[volts])
        except MeasurementError as error:
            sys.exit("dac_post: at %g V: %s" % (volts, error))
        print("dac_post: %g V: DNL %.3f LSB, LSB error %.2f %%, monotonic %s" % (volts, dnl, lsb_error, rising))
        worst_dnl = max(worst_dnl, dnl)
        worst_lsb = max(worst_lsb, lsb_error)
        monotonic = monotonic and rising

    print("dac_dnl_lsb = %.4f" % worst_dnl)
    print("dac_lsb_error_pct = %.3f" % worst_lsb)
    print("dac_monotonic = %d" % monotonic)


if __name__ == "__main__":
    main()
