#!/usr/bin/env python3
"""Ganlet step figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.step import MeasurementError, figures, step_log  # noqa: E402

BEFORE = 8
STEP = 2e-6

# read the deck's samples from its log
folder = os.environ.get("SIGNOFF_DIR", ".")
try:
    samples, start = step_log(os.path.join(folder, "run.log"), BEFORE)
    print(f"step_post: start transient fitted with {start.residual * 1e9:.2f} nA rms, settled at {start.value * 1e9:+.1f} nA")
    f3db, gain, attenuation = figures(samples, STEP, BEFORE)
except (OSError, MeasurementError) as error:
    sys.exit(f"step_post: {error}")
print(f"f3db_khz = {f3db:.4f}")
print(f"dc_gain_db = {gain:.4f}")
print(f"atten_200k_db = {attenuation:.3f}")
