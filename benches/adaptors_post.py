#!/usr/bin/env python3
"""Ganlet adaptor ratio figures"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.coefficient_bench import FILTER_PLAN, copy_errors, log_readings, worst  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# read the deck's currents from its log
folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("adaptors_post: SIGNOFF_DIR is not set")
try:
    readings = log_readings(os.path.join(folder, "run.log"), FILTER_PLAN)
    print(f"adaptors_post: {readings.size} readings read")
    errors = copy_errors(readings, FILTER_PLAN)
    copy, value = worst(errors)
except (OSError, MeasurementError) as error:
    sys.exit(f"adaptors_post: {error}")

# print each copy, then the worst
for name, error in errors.items():
    print(f"{name.lower().replace(' ', '_')}_error_pct = {error:.4f}")
print(f"adaptors_post: worst copy {copy}")
print(f"adaptor_ratio_error_pct = {value:.4f}")
