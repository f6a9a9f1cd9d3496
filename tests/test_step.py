"""Step measurement tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ganlet.coefficients import Ratios, adaptors, choose_units, reference_ladder, step_response
from ganlet.step import RECORD, MeasurementError, figures

ROOT = Path(__file__).resolve().parent.parent


def first_order(pole, before=1, step=1.0, cycles=RECORD):
    """Sampled step response of (1 - a) / (1 - a z^-1), with `before` zero samples ahead of it."""
    n = np.arange(cycles)
    return np.concatenate([np.zeros(before), step * (1 - pole ** (n + 1))])


def first_order_f3db_khz(pole, clock_hz=1e6):
    cosine = (4 * pole - 1 - pole ** 2) / (2 * pole)
    return math.acos(cosine) / (2 * math.pi) * clock_hz / 1e3


def first_order_atten_db(pole, hz=200e3, clock_hz=1e6):
    return 20 * math.log10(abs(1 - pole * np.exp(-2j * math.pi * hz / clock_hz)) / (1 - pole))


def ideal_graph():
    gamma = adaptors(reference_ladder())
    k, _ = choose_units(gamma)
    # the graph inverts at DC, and the circuit places one more inversion
    return np.concatenate([[0.0], -step_response(Ratios.ideal(gamma, k))])


# Known answers

def test_first_order():
    print("first-order lowpass")
    f3db, gain, atten = figures(first_order(0.75), 1.0)
    assert f3db == pytest.approx(first_order_f3db_khz(0.75), rel=1e-5)
    assert f3db == pytest.approx(46.105, abs=0.001)
    assert gain == pytest.approx(0.0, abs=1e-6)
    assert atten == pytest.approx(first_order_atten_db(0.75), abs=1e-4)


def test_ideal_graph():
    print("ideal wave flow graph")
    f3db, gain, atten = figures(ideal_graph(), 1.0)
    assert round(f3db, 1) == 50.0
    assert abs(gain) < 0.01
    assert round(atten, 1) == 46.4


def test_step_scale():
    print("step size")
    samples = first_order(0.75)
    f3db, gain, atten = figures(samples, 0.5)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert figures(samples, 2.0)[1] == pytest.approx(-20 * math.log10(2), abs=1e-6)
    assert f3db == pytest.approx(figures(samples, 1.0)[0], rel=1e-9)
    # a step of 2 uA read in amps
    f3db, gain, _ = figures(first_order(0.75, step=2e-6), 2e-6)
    assert gain == pytest.approx(0.0, abs=1e-6)


def test_gain_below_one():
    print("DC gain of 0.9")
    _, gain, _ = figures(0.9 * first_order(0.75), 1.0)
    assert gain == pytest.approx(20 * math.log10(0.9), abs=1e-6)


def test_time_axis_stretched():
    print("time axis stretched by 2")
    # twice as many samples per time constant halves f3dB, up to the warping of the sampled pole
    f3db = figures(first_order(0.75), 1.0)[0]
    stretched = figures(first_order(math.sqrt(0.75)), 1.0)[0]
    assert stretched == pytest.approx(first_order_f3db_khz(math.sqrt(0.75)), rel=1e-5)
    assert stretched / f3db == pytest.approx(0.5, abs=0.01)
    # the same samples read at half the clock rate
    assert figures(first_order(0.75), 1.0, clock_hz=0.5e6)[0] == pytest.approx(f3db / 2, rel=1e-6)


# Edges and signs

def test_falling_step_read_as_rising():
    print("falling step read as a rising one")
    falling = 1.0 - first_order(0.75)
    with pytest.raises(MeasurementError):
        figures(falling, 1.0)
    # read with its own sign it is the same response
    assert figures(falling, -1.0)[0] == pytest.approx(first_order_f3db_khz(0.75), rel=1e-5)


def test_inverted_sign():
    print("inverted response")
    with pytest.raises(MeasurementError):
        figures(-first_order(0.75), 1.0)
    with pytest.raises(MeasurementError):
        figures(first_order(0.75), -1.0)
    with pytest.raises(MeasurementError):
        figures(-ideal_graph(), 1.0)


def test_record_shifted_one_cycle():
    print("record one cycle late")
    late = np.concatenate([first_order(0.75)[1:], [1.0]])
    # with one sample ahead, the first response sample becomes the baseline and DC gain drops 2.5 dB
    _, gain, _ = figures(late, 1.0)
    assert gain == pytest.approx(20 * math.log10(0.75), abs=1e-3)
    # with several, the baseline holds a step and fails
    late = np.concatenate([first_order(0.75, before=4)[1:], [1.0]])
    with pytest.raises(MeasurementError):
        figures(late, 1.0, before=4)
    # one cycle early only delays the response, so the figures hold
    early = np.concatenate([[0.0], first_order(0.75)[:-1]])
    assert figures(early, 1.0)[0] == pytest.approx(first_order_f3db_khz(0.75), rel=1e-3)


def test_baseline_not_settled():
    print("decaying baseline")
    before = 8
    # the start state decays with a 12-cycle time constant and still moves 10 % of the step
    decay = 0.3 * np.exp(-np.arange(before + RECORD) / 12.0)
    samples = first_order(0.75, before=before) + decay
    with pytest.raises(MeasurementError):
        figures(samples, 1.0, before=before)
    # a settled baseline with an offset passes
    settled = first_order(0.75, before=before) + 0.3
    assert figures(settled, 1.0, before=before)[1] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_end():
    print("record ends before the response settles")
    with pytest.raises(MeasurementError):
        figures(first_order(0.99), 1.0)


# Bad input

@pytest.mark.parametrize("samples", [
    [],
    np.zeros(RECORD),
    np.zeros(RECORD + 2),
    np.concatenate([first_order(0.75)[:-1], [math.nan]]),
    np.concatenate([first_order(0.75)[:-1], [math.inf]]),
    [*first_order(0.75)[:-1], "garbled"],
    [*first_order(0.75)[:-1], None],
    np.zeros((2, RECORD + 1)),
])
def test_bad_samples(samples):
    print(f"bad samples of length {len(samples)}")
    with pytest.raises(MeasurementError):
        figures(samples, 1.0)


@pytest.mark.parametrize("step", [0, math.nan, math.inf, "one", None])
def test_bad_step(step):
    with pytest.raises(MeasurementError):
        figures(first_order(0.75), step)


@pytest.mark.parametrize("before", [0, -1, 1.5, None])
def test_bad_before(before):
    with pytest.raises(MeasurementError):
        figures(first_order(0.75), 1.0, before=before)


def test_flat_response():
    print("no response")
    with pytest.raises(MeasurementError):
        figures(np.zeros(RECORD + 1), 1.0)


# Command line

def command(*words):
    done = subprocess.run([sys.executable, "-m", "ganlet.step", *map(str, words)], cwd=ROOT, capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "python"), "PATH": "/usr/bin:/bin"}, timeout=60)
    print(done.stdout + done.stderr)
    return done.returncode, done.stdout


def test_command_line(tmp_path):
    print("command line")
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(f"iout = {value:.12e}" for value in first_order(0.75, step=2e-6)) + "\n")
    status, output = command(path, "--step", "2e-6")
    assert status == 0
    printed = dict(line.split(" = ") for line in output.splitlines())
    assert float(printed["f3db_khz"]) == pytest.approx(first_order_f3db_khz(0.75), abs=1e-3)
    assert float(printed["dc_gain_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["atten_200k_db"]) == pytest.approx(first_order_atten_db(0.75), abs=1e-2)


def test_command_line_bare_numbers(tmp_path):
    print("command line, bare numbers and a baseline")
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(f"{value:.12e}" for value in first_order(0.75, before=3)) + "\n")
    status, output = command(path, "--step", "1", "--before", "3")
    assert status == 0
    printed = dict(line.split(" = ") for line in output.splitlines())
    assert float(printed["dc_gain_db"]) == pytest.approx(0.0, abs=1e-3)
    assert float(printed["f3db_khz"]) == pytest.approx(first_order_f3db_khz(0.75), abs=1e-3)


@pytest.mark.parametrize("text", ["iout = 1.0e-6 extra", "1.0 2.0", "iout =", "garbled", "nan", "x = 1e-6e"])
def test_command_line_garbled(tmp_path, text):
    print(f"command line, line {text!r}")
    values = [f"{value:.12e}" for value in first_order(0.75)]
    values[40] = text
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(values) + "\n")
    status, output = command(path, "--step", "1")
    assert status != 0
    assert "=" not in output


def test_command_line_missing(tmp_path):
    print("command line, missing input")
    assert command(tmp_path / "absent.txt", "--step", "1")[0] != 0
    (tmp_path / "empty.txt").write_text("")
    assert command(tmp_path / "empty.txt", "--step", "1")[0] != 0
    short = tmp_path / "short.txt"
    short.write_text("\n".join(f"{value:.12e}" for value in first_order(0.75)[:-1]) + "\n")
    assert command(short, "--step", "1")[0] != 0
    path = tmp_path / "samples.txt"
    path.write_text("\n".join(f"{value:.12e}" for value in first_order(0.75)) + "\n")
    assert command(path)[0] != 0
    assert command(path, "--step", "one")[0] != 0
    assert command(path, "--step", "1", "--before", "0")[0] != 0


# Start transient under the step

def with_start(step_cycle=45, step=2e-6, sign=1.0, value=-906e-9):
    """Cycles 0 to step_cycle + 128: a decay with the filter's poles, then a first-order step after step_cycle."""
    from ganlet.settle import graph_poles
    cycles = np.arange(step_cycle + 1 + RECORD)
    amplitudes = 1e-6 * np.array([0.8 * np.exp(0.6j), 0.8 * np.exp(-0.6j), -0.5])
    samples = value + np.real(np.power.outer(graph_poles(), cycles.astype(float)).T @ amplitudes)
    samples[step_cycle:] += sign * first_order(0.75, step=step)
    return samples


def test_start_transient_subtracted():
    print("step over a decaying start state")
    from ganlet.step import after_start
    samples, start = after_start(with_start(), 45)
    assert start.value == pytest.approx(-906e-9, abs=1e-12)
    clean = figures(first_order(0.75, step=2e-6), 2e-6)
    assert figures(samples, 2e-6, before=8) == pytest.approx(clean, rel=1e-6)
    # without the subtraction the baseline still moves
    with pytest.raises(MeasurementError):
        figures(with_start()[45 + 1 - 8:], 2e-6, before=8)


def test_start_transient_inverted():
    print("inverted step over a decaying start state")
    from ganlet.step import after_start
    samples, _ = after_start(with_start(sign=-1.0), 45)
    with pytest.raises(MeasurementError):
        figures(samples, 2e-6, before=8)


def test_start_transient_bad():
    print("start transient that is not the filter's, or a record of the wrong length")
    from ganlet.step import after_start
    cycles = np.arange(45 + 1 + RECORD)
    wrong = 1e-6 * 0.97 ** cycles
    # the short window's fit on the filter's poles takes it, but its continuation leaves the baseline moving
    samples, start = after_start(wrong, 45)
    assert start.on_poles
    with pytest.raises(MeasurementError):
        figures(samples, 2e-6, before=8)
    with pytest.raises(MeasurementError):
        after_start(with_start()[:-1], 45)
    with pytest.raises(MeasurementError):
        after_start(with_start(), 10)
    with pytest.raises(MeasurementError):
        after_start(with_start(), 45.0)


# Output compliance after the record

def test_pin_change_known_answer():
    print("pin change: 7 nA lost from 1.0 V to 2.0 V after a record that still decays a little")
    from ganlet.settle import graph_poles
    from ganlet.step import pin_change
    cycles = np.arange(142 + 2)
    amplitudes = 3e-8 * np.array([0.8 * np.exp(0.6j), 0.8 * np.exp(-0.6j), -0.5])
    whole = 3e-6 + np.real(np.power.outer(graph_poles(), (cycles - 100).astype(float)).T @ amplitudes)
    for change in (-7e-9, 4e-9):
        pins = whole[142:] + np.array([2e-9, 2e-9 + change])
        found, end = pin_change(whole[:142], pins)
        assert found == pytest.approx(change, abs=1e-13)
        assert end.value == pytest.approx(3e-6, abs=1e-13)


@pytest.mark.parametrize("record, pins", [(np.full(10, 3e-6), [3e-6, 3e-6]), (np.full(20, 3e-6), [3e-6]),
                                          (np.full(20, 3e-6), [3e-6, math.nan]), ("garbled", [1, 2]),
                                          (3e-6 + 1e-6 * 0.97 ** np.arange(20), [3e-6, 3e-6])])
def test_pin_change_refuses(record, pins):
    from ganlet.step import pin_change
    with pytest.raises(MeasurementError):
        pin_change(record, pins)
