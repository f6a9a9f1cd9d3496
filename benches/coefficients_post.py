#!/usr/bin/env python3
"""Ganlet adaptor copy-ratio figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.coefficient_bench import copy_errors, log_readings, worst  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# read the deck's currents from its log
folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("coefficients_post: SIGNOFF_DIR is not set")
try:
    readings = log_readings(os.path.join(folder, "run.log"))
    print(f"coefficients_post: {readings.size} readings read")
    errors = copy_errors(readings)
    copy, value = worst(errors)
except (OSError, MeasurementError) as error:
    sys.exit(f"coefficients_post: {error}")

# print each copy, then the worst
for name, error in errors.items():
    print(f"{name.lower()}_error_pct = {error:.4f}")
print(f"coefficients_post: worst copy {copy}")
print(f"coefficient_error_pct = {value:.4f}")
