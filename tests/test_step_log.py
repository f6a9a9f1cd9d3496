"""Step samples from an ngspice log"""

import numpy as np
import pytest

from ganlet.step import MeasurementError, log_samples, step_log


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_reads_samples_in_order(tmp_path):
    print("reading three samples among other lines")
    path = write(tmp_path, "Doing analysis\nsample              =  1.0e-06\nother = 5\nsample = -2e-9\nsample = 3\n")
    assert log_samples(path, "sample", 3) == [1e-6, -2e-9, 3.0]


def test_wrong_count_fails(tmp_path):
    print("a missing sample must fail")
    path = write(tmp_path, "sample = 1\nsample = 2\n")
    with pytest.raises(MeasurementError):
        log_samples(path, "sample", 3)


def test_failed_measure_fails(tmp_path):
    print("a failed measure must fail")
    path = write(tmp_path, "sample = 1\nsample = failed\nsample = 2\n")
    with pytest.raises(MeasurementError):
        log_samples(path, "sample", 3)


def test_missing_log_fails(tmp_path):
    print("a missing log must fail")
    with pytest.raises(OSError):
        log_samples(tmp_path / "absent.log", "sample", 1)


def step_deck_log(tmp_path, step_cycle, count):
    from ganlet.settle import graph_poles
    cycles = np.arange(count)
    amplitudes = 1e-6 * np.array([0.8 * np.exp(0.6j), 0.8 * np.exp(-0.6j), -0.5])
    samples = 1e-7 + np.real(np.power.outer(graph_poles(), cycles.astype(float)).T @ amplitudes)
    lines = [f"step_cycle = {step_cycle:.6e}"] + [f"sample = {value:.9e}" for value in samples]
    return write(tmp_path, "\n".join(lines) + "\n")


def test_step_log_reads_deck(tmp_path):
    print("a step deck's log with its step cycle")
    from ganlet.step import STEP_CYCLE
    samples, start = step_log(step_deck_log(tmp_path, STEP_CYCLE, STEP_CYCLE + 129))
    assert len(samples) == 8 + 128
    assert start.value == pytest.approx(1e-7, abs=1e-12)
    assert samples == pytest.approx(np.full(136, 1e-7), abs=1e-12)


def test_step_log_other_cycle_fails(tmp_path):
    print("a deck that steps in another cycle than two after the fit window, or logs too few cycles, must fail")
    from ganlet.settle import FIT_LAST
    from ganlet.step import STEP_CYCLE
    for cycle in (FIT_LAST, STEP_CYCLE + 1):
        with pytest.raises(MeasurementError):
            step_log(step_deck_log(tmp_path, cycle, cycle + 129))
    with pytest.raises(MeasurementError):
        step_log(step_deck_log(tmp_path, STEP_CYCLE, STEP_CYCLE + 128))
