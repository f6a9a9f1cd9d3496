"""Ganlet datasheet plots"""

import argparse
import sys

import numpy as np

from .coefficients import Ratios, adaptors, choose_units, reference_ladder, step_response
from .step import CLOCK_HZ, STEP_AMPS, MeasurementError, step_log

BEFORE = 8


def magnitude_db(steps, freqs):
    """Magnitude of the response whose unit-step record is steps, in dB."""
    impulse = np.diff(np.concatenate([[0.0], steps]))
    n = np.arange(len(impulse))
    response = np.array([np.abs(np.sum(impulse * np.exp(-2j * np.pi * f / CLOCK_HZ * n))) for f in freqs])
    return 20 * np.log10(np.maximum(response, 1e-12))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a step run of the macro against the ideal realised graph.")
    parser.add_argument("log", help="run.log of the step bench")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--label", default="transistors, typical", help="legend of the measured curves")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # read the run and normalise it to the step
    try:
        samples = step_log(args.log, BEFORE)[0]
    except (OSError, MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    measured = (samples[BEFORE:] - samples[BEFORE - 1]) / STEP_AMPS
    print(f"plots: {len(measured)} cycles read from {args.log}")

    # ideal graph with the built k, one cycle later as the output hold presents it
    gamma = adaptors(reference_ladder())
    k, _ = choose_units(gamma)
    ideal = np.concatenate([[0.0], -step_response(Ratios.ideal(gamma, k))[:-1]])

    freqs = np.linspace(1e3, 500e3, 500)
    figure, (time_axis, frequency_axis) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    cycles = np.arange(1, len(measured) + 1)
    time_axis.plot(cycles, ideal, color="0.6", label="ideal graph")
    time_axis.plot(cycles, measured, ".", markersize=3, label=args.label)
    time_axis.set_xlabel("cycle after the step")
    time_axis.set_ylabel("iout / step")
    time_axis.set_title("Sampled step response")
    time_axis.grid(alpha=0.3)
    time_axis.legend(fontsize=8)

    frequency_axis.plot(freqs / 1e3, magnitude_db(ideal, freqs), color="0.6", label="ideal graph")
    frequency_axis.plot(freqs / 1e3, magnitude_db(measured, freqs), label=args.label)
    frequency_axis.axhline(-3, color="0.8", linewidth=0.8)
    frequency_axis.set_xlim(0, 500)
    frequency_axis.set_ylim(-80, 5)
    frequency_axis.set_xlabel("frequency (kHz)")
    frequency_axis.set_ylabel("gain (dB)")
    frequency_axis.set_title("From the 128-cycle record")
    frequency_axis.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(args.output)
    print(f"plots: wrote {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
