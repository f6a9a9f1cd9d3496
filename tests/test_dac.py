"""Trim DAC linearity tests"""

import os
import subprocess
import sys

import pytest

from ganlet.dac import CODES, LSB_AMPS, SIGN, MeasurementError, figures, read_points

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ideal(lsb=LSB_AMPS, negative_lsb=None):
    negative_lsb = lsb if negative_lsb is None else negative_lsb
    return {code: (-(code & ~SIGN) * negative_lsb if code & SIGN else code * lsb) for code in range(CODES)}


def log_lines(currents, volts=1.5):
    return ["dac_point %d %g %.6e\n" % (code, volts, amps) for code, amps in sorted(currents.items())]


def test_ramp_is_exact():
    dnl, lsb_error, monotonic = figures(ideal())
    assert dnl == pytest.approx(0, abs=1e-9)
    assert lsb_error == pytest.approx(0, abs=1e-9)
    assert monotonic


def test_ramp_survives_the_log():
    points = read_points(log_lines(ideal()))
    assert list(points) == [1.5]
    assert figures(points[1.5])[0] == pytest.approx(0, abs=1e-5)


def test_double_lsb_is_seen():
    assert figures(ideal(2 * LSB_AMPS))[1] == pytest.approx(100)


def test_double_lsb_on_one_sign_is_seen():
    dnl, lsb_error, _ = figures(ideal(LSB_AMPS, 2 * LSB_AMPS))
    assert lsb_error == pytest.approx(100)
    assert dnl > 0.3


def test_swapped_sign_is_seen():
    swapped = {code: -amps for code, amps in ideal().items()}
    _, lsb_error, monotonic = figures(swapped)
    assert not monotonic
    assert lsb_error == pytest.approx(200)


def test_missing_code_fails():
    currents = ideal()
    del currents[17]
    with pytest.raises(MeasurementError, match="17"):
        figures(currents)


def test_garbled_number_fails():
    lines = log_lines(ideal())
    lines[5] = "dac_point 5 1.5 1.6e-0x7\n"
    with pytest.raises(MeasurementError, match="line 6"):
        read_points(lines)


def test_post_script_fails_on_garbled_log(tmp_path):
    lines = log_lines(ideal())
    lines[40] = "dac_point 40 1.5\n"
    (tmp_path / "run.log").write_text("".join(lines))
    script = os.path.join(ROOT, "benches", "dac_post.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "dac_dnl_lsb" not in result.stdout


def test_post_script_fails_without_log(tmp_path):
    script = os.path.join(ROOT, "benches", "dac_post.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
