"""Offset drift figures"""

import numpy as np
import pytest

from ganlet.drift import DriftError, drift_figures, main, read_runs


def write_runs(folder, offsets, temps=(-40.0, 27.0, 85.0)):
    for sample, row in enumerate(offsets, start=1):
        for temp, amps in zip(temps, row):
            run = folder / f"typical_temp_{temp}_sample_{sample}"
            run.mkdir()
            (run / "run.log").write_text(f"offset_ua = {amps * 1e6:.6e}\n")


def known_offsets(count=30):
    # 27 C offsets, then +21 % at -40 C and -12 % at 85 C
    base = np.linspace(-600e-9, 600e-9, count)
    return [(1.21 * value, value, 0.88 * value) for value in base], base


def test_known_drift(tmp_path):
    print("reading 30 samples with a known drift")
    offsets, base = known_offsets()
    write_runs(tmp_path, offsets)
    figures = drift_figures(read_runs(tmp_path))
    sigma = np.std(base, ddof=1)
    assert figures["samples"] == 30
    assert figures["untrimmed_sigma"] == pytest.approx(sigma, rel=1e-4)
    assert figures["drift_sigma"][-40.0] == pytest.approx(0.21 * sigma, rel=1e-3)
    assert figures["drift_sigma"][85.0] == pytest.approx(0.12 * sigma, rel=1e-3)
    # the larger drift, cold, sets the residual
    assert figures["residual_4sigma"] == pytest.approx(25e-9 + 4 * 0.21 * sigma, rel=1e-3)


def test_hot_end_sets_the_residual_when_it_drifts_more(tmp_path):
    print("checking that the worse end is picked in either order")
    base = np.linspace(-600e-9, 600e-9, 30)
    write_runs(tmp_path, [(0.9 * value, value, 1.3 * value) for value in base])
    figures = drift_figures(read_runs(tmp_path))
    assert figures["residual_4sigma"] == pytest.approx(25e-9 + 4 * 0.3 * np.std(base, ddof=1), rel=1e-3)


def test_missing_temperature_fails(tmp_path):
    print("dropping the 85 C run of one sample")
    offsets, _ = known_offsets()
    write_runs(tmp_path, offsets)
    for log in (tmp_path / "typical_temp_85.0_sample_3").iterdir():
        log.unlink()
    (tmp_path / "typical_temp_85.0_sample_3").rmdir()
    with pytest.raises(DriftError):
        drift_figures(read_runs(tmp_path))


def test_too_few_samples_fail(tmp_path):
    print("offering 29 samples")
    offsets, _ = known_offsets(29)
    write_runs(tmp_path, offsets)
    with pytest.raises(DriftError):
        drift_figures(read_runs(tmp_path))


def test_garbled_figure_fails(tmp_path):
    print("garbling one figure")
    offsets, _ = known_offsets()
    write_runs(tmp_path, offsets)
    (tmp_path / "typical_temp_27.0_sample_5" / "run.log").write_text("offset_ua = nan-ish\n")
    with pytest.raises(DriftError):
        read_runs(tmp_path)


def test_empty_folder_exits_non_zero(tmp_path):
    print("running on an empty folder")
    assert main([str(tmp_path)]) == 1
