#!/usr/bin/env python3
"""Ganlet adaptor copy-ratio figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))
from ganlet.coefficient_bench import FILTER_PLAN, P0_PLAN, copy_errors, log_readings, worst  # noqa: E402
from ganlet.step import MeasurementError  # noqa: E402

# the drawn adaptor alone, or the filter's three adaptors with their own figure name
parser = argparse.ArgumentParser(description="Copy-ratio errors from a copy-ratio bench's log.")
parser.add_argument("--filter", action="store_true", help="the three-adaptor bench of the whole filter")
args = parser.parse_args()
plan, figure = (FILTER_PLAN, "adaptor_ratio_error_pct") if args.filter else (P0_PLAN, "coefficient_error_pct")

# read the deck's currents from its log
folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("coefficients_post: SIGNOFF_DIR is not set")
try:
    readings = log_readings(os.path.join(folder, "run.log"), plan)
    print(f"coefficients_post: {readings.size} readings read")
    errors = copy_errors(readings, plan)
    copy, value = worst(errors)
except (OSError, MeasurementError) as error:
    sys.exit(f"coefficients_post: {error}")

# print each copy, then the worst
for name, error in errors.items():
    print(f"{name.lower().replace(' ', '_')}_error_pct = {error:.4f}")
print(f"coefficients_post: worst copy {copy}")
print(f"{figure} = {value:.4f}")
