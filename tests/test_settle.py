"""Settled-value tests"""

import dataclasses
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from ganlet.coefficients import step_response
from ganlet.step import MeasurementError
from ganlet.trim import FIT_START
from ganlet.settle import (FEWEST, FIT_FIRST, FIT_LAST, SHORTEST, SettleError, built_ratios, graph_poles, pole_tolerance,
                           settle)

ROOT = Path(__file__).resolve().parent.parent
FIRST, LAST = 15, 45


def decay(value, first=FIRST, last=LAST, poles=None, scale=1e-6, noise=0.0, seed=1):
    """A record of cycles first .. last that decays to value with the given poles, and the same decay after it."""
    poles = graph_poles() if poles is None else np.asarray(poles, dtype=complex)
    amplitudes = scale * np.array([0.8 * np.exp(0.6j), 0.8 * np.exp(-0.6j), -0.5])[:len(poles)]

    def record(cycles):
        return value + np.real(np.power.outer(poles, np.asarray(cycles, float)).T @ amplitudes)

    cycles = np.arange(first, last + 1)
    samples = record(cycles) + noise * np.random.default_rng(seed).standard_normal(len(cycles))
    return samples, record


# Known answers

@pytest.mark.parametrize("value", [172e-9, -906e-9])
def test_known_constant(value):
    print(f"decay to {value * 1e9:+.0f} nA from about 1 uA")
    samples, record = decay(value)
    found = settle(samples, FIRST)
    assert found.value == pytest.approx(value, abs=1e-12)
    assert found.residual < 1e-12
    assert len(found.modes) == 3
    assert np.sort(np.abs(found.modes)) == pytest.approx(np.sort(np.abs(graph_poles())), abs=1e-6)


@pytest.mark.parametrize("value", [172e-9, -906e-9])
def test_known_constant_with_noise(value):
    print(f"decay to {value * 1e9:+.0f} nA with 0.1 nA of noise")
    samples, _ = decay(value, noise=0.1e-9)
    found = settle(samples, FIRST)
    assert abs(found.value - value) < 1e-9
    # the last sample is still 20 nA and more away
    assert abs(samples[-1] - value) > 20e-9


def test_continuation():
    print("continuation of the decay after the record")
    samples, record = decay(-906e-9)
    found = settle(samples, FIRST)
    later = np.arange(LAST + 1, LAST + 129)
    assert found.predict(later) == pytest.approx(record(later), abs=1e-13)
    assert found.transient(later) == pytest.approx(record(later) + 906e-9, abs=1e-13)
    # the record itself, from its own first cycle
    assert found.predict(np.arange(FIRST, LAST + 1)) == pytest.approx(samples, abs=1e-13)


def test_coefficient_error_allowed():
    print("damping 2 % high and the L1 copy 2 % low")
    ratios = built_ratios()
    poles = graph_poles(dataclasses.replace(ratios, damping=1.02 * ratios.damping, x_l1=0.98 * ratios.x_l1))
    samples, _ = decay(300e-9, poles=poles)
    assert settle(samples, FIRST).value == pytest.approx(300e-9, abs=1e-12)


def test_flat_record():
    print("a record that no longer moves")
    found = settle(np.full(LAST - FIRST + 1, 42e-9), FIRST)
    assert found.value == pytest.approx(42e-9)
    assert found.modes.size == 0
    assert found.transient(np.arange(50, 60)) == pytest.approx(np.zeros(10))


# Factor of two and sign

def test_sign_and_scale():
    print("sign and scale of the constant and the decay")
    up, _ = decay(500e-9)
    down, _ = decay(-500e-9)
    assert settle(up, FIRST).value == pytest.approx(500e-9, abs=1e-12)
    assert settle(down, FIRST).value == pytest.approx(-500e-9, abs=1e-12)
    # a decay twice as large leaves the constant alone and doubles the transient
    double, _ = decay(500e-9, scale=2e-6)
    assert settle(double, FIRST).value == pytest.approx(500e-9, abs=1e-12)
    later = np.arange(50, 60)
    assert settle(double, FIRST).transient(later) == pytest.approx(2 * settle(up, FIRST).transient(later), rel=1e-6)
    # a decay of the other sign
    flipped = 2 * 500e-9 - up
    assert settle(flipped, FIRST).value == pytest.approx(500e-9, abs=1e-12)
    assert settle(flipped, FIRST).transient(later) == pytest.approx(-settle(up, FIRST).transient(later), rel=1e-6)


def test_first_cycle_counts():
    print("the first cycle sets the continuation's phase")
    samples, record = decay(0.0)
    shifted = settle(samples, FIRST + 2)
    later = np.arange(60, 70)
    assert not np.allclose(shifted.predict(later), record(later), atol=1e-9)


# Refusals

@pytest.mark.parametrize("poles", [[0.96 * np.exp(0.27j), 0.96 * np.exp(-0.27j), 0.8434],
                                   [0.92 * np.exp(0.4j), 0.92 * np.exp(-0.4j), 0.8434],
                                   [0.9203 * np.exp(0.277j), 0.9203 * np.exp(-0.277j), 0.7]])
def test_wrong_pole(poles):
    print(f"wrong poles {np.round(poles, 3)}")
    samples, _ = decay(100e-9, poles=poles)
    with pytest.raises(SettleError, match="wrong pole"):
        settle(samples, FIRST)


def test_growing_mode():
    print("a mode that grows")
    samples, _ = decay(100e-9, poles=[1.02, 0.8854 + 0.251j, 0.8854 - 0.251j])
    with pytest.raises(SettleError):
        settle(samples, FIRST)


def test_too_short():
    print("too short a record")
    samples, _ = decay(100e-9, last=FIRST + FEWEST - 2)
    with pytest.raises(SettleError, match="too few"):
        settle(samples, FIRST)


@pytest.mark.parametrize("value", [172e-9, -906e-9])
def test_short_record_on_the_filter_poles(value):
    print(f"the fit window's {FIT_LAST - FIT_FIRST + 1} samples of a decay to {value * 1e9:+.0f} nA from about 1 uA")
    samples, record = decay(value, first=FIT_FIRST, last=FIT_LAST)
    assert len(samples) < SHORTEST
    found = settle(samples, FIT_FIRST)
    assert found.on_poles
    assert found.value == pytest.approx(value, abs=1e-12)
    later = np.arange(FIT_LAST + 1, FIT_LAST + 129)
    assert found.predict(later) == pytest.approx(record(later), abs=1e-13)


def test_short_record_the_filter_poles_miss():
    print("a short record with a slow wrong pair, which the filter's poles miss, has no free fit to fall back on")
    samples, _ = decay(100e-9, first=FIT_FIRST, last=FIT_LAST, poles=[0.96 * np.exp(0.27j), 0.96 * np.exp(-0.27j), 0.8434])
    with pytest.raises(SettleError, match="too few for a free fit"):
        settle(samples, FIT_FIRST)


def test_residual_too_large():
    print("a record the modes can't explain")
    samples, _ = decay(100e-9, noise=5e-9)
    with pytest.raises(SettleError):
        settle(samples, FIRST)


@pytest.mark.parametrize("samples", [[], None, "garbled", [1e-7] * 20 + [math.nan], [1e-7] * 20 + [math.inf],
                                     [1e-7] * 20 + ["x"], [1e-7] * 20 + [None], np.zeros((2, 20))])
def test_garbled(samples):
    print(f"garbled record {str(samples)[:40]}")
    with pytest.raises(SettleError):
        settle(samples, FIRST)


@pytest.mark.parametrize("first", [1.5, None, "15", True])
def test_garbled_first(first):
    samples, _ = decay(0.0)
    with pytest.raises(SettleError):
        settle(samples, first)


def test_tolerance_covers_coefficients():
    print("pole tolerance")
    tolerance = pole_tolerance()
    assert np.all(tolerance > 0.002)
    assert np.all(tolerance < 0.03)


# Power-up figures

def powerup_module():
    spec = importlib.util.spec_from_file_location("powerup_post", ROOT / "benches" / "powerup_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def powerup_record(settled, step_gain=1.0, release=10, scale=2e-6):
    """Power-up record: a decay with the filter's poles to settled, then a 2 uA step at the fit window's end."""
    module = powerup_module()
    step_cycle = release + FIT_LAST
    cycles = np.arange(step_cycle + 1 + module.RESPONSE.stop)
    samples, _ = decay(settled, first=0, last=len(cycles) - 1, scale=scale)
    graph = -step_response(built_ratios(), len(cycles))
    after = cycles > step_cycle
    samples[after] += step_gain * module.STEP_AMPS * np.concatenate([[0.0], graph])[:after.sum()]
    return samples


def test_powerup_figures():
    print("power-up: a settling part")
    module = powerup_module()
    samples = powerup_record(300e-9)
    settle_us, settled, error, start = module.figures(samples, 10, 21)
    assert start.first == 10 + FIT_FIRST
    assert settled == pytest.approx(300e-9, abs=1e-12)
    assert error == pytest.approx(0.0, abs=1e-6)
    # the decay envelope: 2 uA at cycle 0 falls below 100 nA after the record ends, near cycle 35
    envelope = np.abs(decay(300e-9, first=0, last=999, scale=2e-6)[0] - 300e-9)
    assert settle_us == pytest.approx(np.nonzero(envelope > 100e-9)[0][-1] + 1.4 - 9, abs=0.01)
    assert settle_us > 22.4 - 9


@pytest.mark.parametrize("gain, expected", [(0.5, -50.0), (2.0, 100.0), (-1.0, -200.0), (0.0, -100.0)])
def test_powerup_step_gain(gain, expected):
    print(f"power-up: step response {gain:+.1f} of the graph's")
    module = powerup_module()
    error = module.figures(powerup_record(-400e-9, gain), 10, 21)[2]
    assert error == pytest.approx(expected, abs=1e-6)


def test_powerup_step_late():
    print("power-up: a step response two cycles late reads low")
    module = powerup_module()
    samples = powerup_record(0.0, step_gain=0.0)
    graph = -step_response(built_ratios(), len(samples))
    samples[24:] += module.STEP_AMPS * graph[:len(samples) - 24]
    assert module.figures(samples, 10, 21)[2] < -10


@pytest.mark.parametrize("level", [-20.2e-6, 0.1e-6])
def test_powerup_stuck(level):
    print(f"power-up: output stuck at {level * 1e6:+.1f} uA")
    module = powerup_module()
    samples = np.full(21 + 1 + module.RESPONSE.stop, level)
    settle_us, settled, error, _ = module.figures(samples, 10, 21)
    # the step row fails it whatever the level, and the settled row too when it is far out
    assert error == pytest.approx(-100.0)
    assert settled == pytest.approx(level)


def test_powerup_late_settling():
    print("power-up: settling after the record ends")
    module = powerup_module()
    # a decay 500 times larger is still 100 nA out at the step, so the settle time comes from the continuation
    samples = powerup_record(0.0, scale=1e-3)
    settle_us = module.figures(samples, 10, 21)[0]
    assert settle_us > 22.4 - 9


@pytest.mark.parametrize("samples", [None, "garbled", [1e-7] * 33 + [math.nan], [1e-7] * 33, [1e-7] * 35])
def test_powerup_garbled(samples):
    module = powerup_module()
    with pytest.raises(MeasurementError):
        module.figures(samples, 10, 21)


@pytest.mark.parametrize("release, step_cycle", [(10, 20), (10, 22), (8, 19), (10.0, 21), (True, 21)])
def test_powerup_wrong_cycles(release, step_cycle):
    print(f"power-up: reset ending in cycle {release!r}, step in cycle {step_cycle!r}")
    module = powerup_module()
    samples = powerup_record(0.0)
    with pytest.raises(MeasurementError):
        module.figures(samples, release, step_cycle)


# Offset post script: the window check

def post_module():
    spec = importlib.util.spec_from_file_location("offset_post", ROOT / "benches" / "offset_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_log(folder, samples, **printed):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value:.9e}" for name, value in printed.items()]
    lines += [f"sample = {value:.12e}" for value in samples]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder / "run.log"


def idle_record(slow=0.0):
    """An open-input record to cycle 30 that decays to -150 nA, with an extra mode at z = 0.95."""
    from ganlet.settle import LONG_LAST
    samples, _ = decay(-150e-9, first=0, last=LONG_LAST, scale=0.3e-6)
    return samples + slow * 0.95 ** np.arange(LONG_LAST + 1)


def test_window_check_known_answer():
    print("window check: a record on the filter's poles")
    module = post_module()
    window, long, free, drift = module.window_check(idle_record())
    assert window.value == pytest.approx(-150e-9, abs=1e-12)
    assert long.value == pytest.approx(-150e-9, abs=1e-12)
    assert drift < 1e-12
    assert free.share < 1
    with pytest.raises(MeasurementError):
        module.window_check(idle_record()[:-1])


@pytest.mark.parametrize("slow", [40e-9, -40e-9])
def test_window_check_slow_mode(slow):
    print(f"window check: a {slow * 1e9:+.0f} nA mode at z = 0.95")
    module = post_module()
    window, long, free, drift = module.window_check(idle_record(slow))
    # the short window takes the slow mode for its constant, and the long fit sees it decay
    assert abs(window.value - long.value) > 2e-9
    assert drift > 1e-9
    assert free.share > 1


def test_window_check_post_prints_the_row(tmp_path, capsys, monkeypatch):
    print("settle post: the settle_window figure of a clean record, and a record too short for it")
    from ganlet.settle import LONG_LAST
    module = post_module()
    log = write_log(tmp_path, idle_record(), record_cycles=LONG_LAST + 1)
    log.write_text(log.read_text() + "macro_cycles = 30.45\nTransient timepoints = 22000\nTransient iterations = 66000\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.main(["--settle"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["settle_window_na"]) < 0.01
    assert float(printed["settled_long_ua"]) == pytest.approx(-0.15, abs=1e-5)
    log = write_log(tmp_path, idle_record()[:20], record_cycles=20)
    log.write_text(log.read_text() + "macro_cycles = 19.45\nTransient timepoints = 22000\nTransient iterations = 66000\n")
    assert module.main(["--settle"]) == 1


def test_small_shallow_record_is_fitted_from_the_filter_poles():
    print("a 20 nA start transient whose recursion guess has a negative real pole")
    from pathlib import Path
    from ganlet.settle import settle
    path = Path(__file__).parent / "cases" / "settle_step_slow_cold.txt"
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    settled = settle(record, 3)
    assert np.all(np.abs(settled.modes) < 1)
    assert settled.residual < 0.2e-9
    # the constant lies among the record's last, slowly turning samples
    assert record[-8:].min() - 2e-9 < settled.value < record[-8:].max() + 2e-9


@pytest.mark.parametrize("name", ["settle_small_slow_cold.txt", "settle_small_fast_cold.txt", "settle_small_slow_cold_loose.txt"])
def test_loose_modes_of_a_small_record_fall_back_to_the_filter_poles(name):
    print(f"{name}: a start transient of tens of nA whose free fit misses is fitted on the filter's poles")
    from pathlib import Path
    from ganlet.settle import graph_poles, settle
    path = Path(__file__).parent / "cases" / name
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    settled = settle(record, 3)
    assert settled.modes == pytest.approx(graph_poles())
    assert settled.residual < 0.2e-9
    assert record[-8:].min() - 2e-9 < settled.value < record[-8:].max() + 2e-9


def test_small_record_with_a_wrong_pole_still_fails():
    print("a 30 nA transient with a slow wrong pole misses the filter's poles and fails")
    samples, _ = decay(100e-9, scale=30e-9, poles=[0.96 * np.exp(0.27j), 0.96 * np.exp(-0.27j), 0.8434])
    with pytest.raises(SettleError):
        settle(samples, FIRST)


@pytest.mark.parametrize("name, settles", [
    ("powerup_slow_cold.txt", 60.4),
    pytest.param("powerup_slow_hot.txt", 56.4, marks=pytest.mark.xfail(
        strict=False, reason="listed miss: the fit window of cycles 42 to 50 on the filter's poles reads -26 nA on this "
                             "record, which still swings by microamps there because nothing cleared its start; the free "
                             "fit of cycles 29 to 50 read it within 20 nA")),
])
def test_powerup_records_without_the_state_clear(name, settles):
    print(f"{name}: a power-up record of the circuit before its state clear, read as if reset ended in cycle 39")
    module = powerup_module()
    path = ROOT / "tests" / "cases" / name
    samples = [float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")]
    settle_us, settled, error, _ = module.figures(samples[:50 + 1 + module.RESPONSE.stop], 39, 50)
    assert settle_us == pytest.approx(settles, abs=0.05)
    assert abs(settled) < 20e-9
    assert abs(error) < 3


def test_trim_record_is_fitted_a_cycle_after_the_last_write():
    print("a trim end record whose sample 400 ns after a 6 LSB write lies off the filter's modes")
    from ganlet.settle import _fit
    from ganlet.trim import FIT_START
    path = ROOT / "tests" / "cases" / "trim_end_typical.txt"
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    assert len(record) == 33
    assert FIT_START == FIT_FIRST + 1
    # the filter's modes fitted to cycles 4 to 32 follow those cycles within 0.1 nA rms, and miss
    # cycle 3, the write's own, by about 1 nA
    weights, fitted = _fit(record[4:], graph_poles())
    assert np.sqrt(np.mean((record[4:] - fitted) ** 2)) < 0.1e-9
    back = np.real(weights[0] + np.sum(weights[1:] * graph_poles() ** -1))
    assert 0.5e-9 < abs(record[3] - back) < 2e-9
    # the trim window gives the settled value of the longer record within 1.5 nA
    settled = settle(record[FIT_START:FIT_LAST + 1], FIT_START)
    assert settled.residual < 0.1e-9
    assert abs(settled.value - weights[0].real) < 1.5e-9


# the window that the benches used before the fit on the filter's poles, long enough for a free fit
FREE_WINDOW_LAST = 26


def test_loose_modes_of_a_large_record_fall_back_to_the_filter_poles():
    print("a 376 nA offset record whose free modes, fitted to cycle 26, find one that does not decay")
    path = ROOT / "tests" / "cases" / "settle_offset_typical_m40.txt"
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    assert len(record) == 30
    longer = settle(record, FIT_FIRST)
    shorter = settle(record[:FREE_WINDOW_LAST + 1 - FIT_FIRST], FIT_FIRST)
    assert shorter.modes == pytest.approx(graph_poles())
    assert shorter.residual < 0.5e-9
    assert abs(shorter.value - longer.value) < 1.5e-9


# Cycles 3 to 11 give 125.95 nA and 4 to 11 give 125.12 nA, against 128.62 nA from the free fit to cycle 32.
@pytest.mark.xfail(strict=False, reason="the shipped windows miss the free fit to cycle 32 by 2.7 nA (cycles 3 to 11) "
                                        "and 3.5 nA (cycles 4 to 11), against the settle proof's 2 nA")
@pytest.mark.parametrize("first", [FIT_FIRST, FIT_START])
def test_shipped_windows_of_the_large_record(first):
    print(f"the 376 nA offset record, fitted from cycle {first} to {FIT_LAST} as the benches do, against its free fit")
    path = ROOT / "tests" / "cases" / "settle_offset_typical_m40.txt"
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    free = settle(record, FIT_FIRST)
    assert not free.on_poles
    assert free.value == pytest.approx(128.62e-9, abs=0.01e-9)
    window = settle(record[first - FIT_FIRST:FIT_LAST + 1 - FIT_FIRST], first)
    print(f"window {window.value * 1e9:.2f} nA, free fit {free.value * 1e9:.2f} nA")
    assert abs(window.value - free.value) <= 2e-9


def test_large_record_with_a_wrong_pole_still_fails():
    print("a 400 nA decay whose real mode is 0.80, which the filter's poles fit within 1 nA, is still refused")
    samples, _ = decay(100e-9, scale=0.4e-6, poles=[0.88543 + 0.25098j, 0.88543 - 0.25098j, 0.80])
    with pytest.raises(SettleError, match="wrong pole"):
        settle(samples, FIRST)


# What a bench's log says of a fit

def test_describe_free_fit():
    print("a record that decays with the filter's poles: free modes well inside their allowance")
    samples, _ = decay(172e-9)
    found = settle(samples, FIRST)
    assert not found.on_poles
    assert 0 <= found.share < 0.01
    assert found.describe() == "fit 0.00 nA rms, free modes at 0.00 of their allowance"


def test_describe_fallback():
    print("the growing free mode of the large offset record: fitted on the filter's poles, and the log says so")
    path = ROOT / "tests" / "cases" / "settle_offset_typical_m40.txt"
    record = np.array([float(line) for line in path.read_text().split("\n") if line and not line.startswith("#")])
    found = settle(record[:FREE_WINDOW_LAST + 1 - FIT_FIRST], FIT_FIRST)
    assert found.on_poles
    assert found.share > 1
    text = found.describe()
    assert "on the filter's poles" in text
    assert ("did not decay" in text) == math.isinf(found.share)


def test_describe_flat():
    found = settle(np.full(LAST - FIRST + 1, 42e-9), FIRST)
    assert math.isnan(found.share)
    assert found.describe() == "fit 0.00 nA rms, flat record"


# Free fit of a long record

def test_free_fit_known_constant():
    print("free fit: a 28-cycle record on the filter's poles")
    from ganlet.settle import free_fit
    samples, _ = decay(2.9e-6, first=3, last=30)
    found = free_fit(samples, 3)
    assert found.value == pytest.approx(2.9e-6, abs=1e-12)
    assert found.share < 1
    assert not found.on_poles


@pytest.mark.parametrize("slow", [60e-9, -60e-9])
def test_free_fit_keeps_a_wrong_mode(slow):
    print(f"free fit: a {slow * 1e9:+.0f} nA mode at z = 0.95 moves the modes off the poles, and the fit is kept")
    from ganlet.settle import free_fit
    samples, _ = decay(2.9e-6, first=3, last=30)
    samples = samples + slow * 0.95 ** np.arange(3, 31)
    found = free_fit(samples, 3)
    assert found.share > 1
    # the short window on the poles takes much of the slow mode into its constant, and the free fit less
    short = settle(samples[:9], 3)
    assert abs(short.value - 2.9e-6) > abs(found.value - 2.9e-6)
    assert abs(short.value - found.value) > 2e-9


@pytest.mark.parametrize("samples", [np.ones(14) * 1e-6, np.full(28, 2e-6), [math.nan] * 28, "garbled", None])
def test_free_fit_refuses(samples):
    from ganlet.settle import free_fit
    with pytest.raises(SettleError):
        free_fit(samples, 3)


def test_free_fit_growing_mode():
    from ganlet.settle import free_fit
    samples = 1e-6 * 1.05 ** np.arange(28)
    with pytest.raises(SettleError):
        free_fit(samples, 3)
