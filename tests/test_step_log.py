"""Step samples from an ngspice log"""

import pytest

from ganlet.step import MeasurementError, log_samples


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
