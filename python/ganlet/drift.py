"""Ganlet offset drift after trim"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

TRIM_CELSIUS = 27.0
END_CELSIUS = (-40.0, 85.0)
RESIDUAL_AT_TRIM = 25e-9
SIGMAS = 4.0
FEWEST_SAMPLES = 30

_FOLDER = re.compile(r"^(?P<corner>\w+?)_temp_(?P<temp>[-+0-9.]+)_sample_(?P<sample>\d+)$")
_FIGURE = re.compile(r"^\s*offset_ua\s*=\s*(?P<value>\S+)\s*$", re.M)


class DriftError(ValueError):
    pass


def read_runs(folder):
    """{sample: {celsius: amps}} from the run folders of a swept offset bench."""
    runs = {}
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not folders:
        raise DriftError(f"{folder} holds no run folders")
    for path in folders:
        name = _FOLDER.match(path.name)
        if not name:
            raise DriftError(f"{path.name} is not a corner_temp_T_sample_N run folder")
        text = "\n".join(log.read_text(errors="replace") for log in sorted(path.glob("*.log")))
        found = _FIGURE.findall(text)
        if len(found) != 1:
            raise DriftError(f"{path} prints offset_ua {len(found)} times, not once")
        try:
            amps = float(found[0]) * 1e-6
        except ValueError:
            raise DriftError(f"{path} prints offset_ua = {found[0]!r}, which is not a number") from None
        if not math.isfinite(amps):
            raise DriftError(f"{path} prints a non-finite offset")
        runs.setdefault(int(name["sample"]), {})[float(name["temp"])] = amps
    return runs


def drift_figures(runs, fewest=FEWEST_SAMPLES):
    """Untrimmed sigma at 27 C, the sigma of the drift to each end, and the residual at 4 sigma of drift."""
    wanted = (TRIM_CELSIUS, *END_CELSIUS)
    complete = {sample: temps for sample, temps in runs.items() if all(t in temps for t in wanted)}
    if len(complete) != len(runs):
        missing = sorted(set(runs) - set(complete))
        raise DriftError(f"samples {missing} lack a run at one of {wanted} C")
    if len(complete) < fewest:
        raise DriftError(f"{len(complete)} samples, fewer than the {fewest} needed")
    samples = sorted(complete)
    trim = np.array([complete[s][TRIM_CELSIUS] for s in samples])
    drifts = {end: np.array([complete[s][end] for s in samples]) - trim for end in END_CELSIUS}
    sigma_drift = {end: float(np.std(values, ddof=1)) for end, values in drifts.items()}
    worst = max(sigma_drift.values())
    return {"samples": len(samples), "untrimmed_sigma": float(np.std(trim, ddof=1)),
            "untrimmed_worst": float(trim[np.argmax(np.abs(trim))]),
            "drift_sigma": sigma_drift, "drift_worst": {end: float(values[np.argmax(np.abs(values))])
                                                        for end, values in drifts.items()},
            "residual_4sigma": RESIDUAL_AT_TRIM + SIGMAS * worst}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset drift from 27 C to -40 C and 85 C over mismatch samples.")
    parser.add_argument("folder", type=Path, help="the offset bench's run folders (spec/offset under --out)")
    parser.add_argument("--fewest", type=int, default=FEWEST_SAMPLES)
    args = parser.parse_args(argv)
    try:
        figures = drift_figures(read_runs(args.folder), args.fewest)
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    print(f"drift: {figures['samples']} samples")
    print(f"untrimmed_sigma_na = {figures['untrimmed_sigma'] * 1e9:.1f}")
    print(f"untrimmed_worst_na = {figures['untrimmed_worst'] * 1e9:.1f}")
    for end in END_CELSIUS:
        name = f"{'m' if end < 0 else 'p'}{abs(end):.0f}c"
        print(f"drift_sigma_{name}_na = {figures['drift_sigma'][end] * 1e9:.1f}")
        print(f"drift_worst_{name}_na = {figures['drift_worst'][end] * 1e9:.1f}")
    print(f"residual_4sigma_na = {figures['residual_4sigma'] * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
