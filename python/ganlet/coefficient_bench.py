"""Copy ratios of the drawn adaptor"""

import math

import numpy as np

from ganlet.step import MeasurementError, log_samples

DIODE_UNITS = 70

# currents read at each instant, in the deck's order
CURRENTS = ("in", "sample", "hold", "out_elem", "out_s", "out_l1")

# readings: at rest, iin +delta and -delta, the sampling cell's, the holding cell's, at rest
READINGS = 8
MOVES = {"in": (1, 2), "sample": (3, 4), "hold": (5, 6)}

# copy: (driving current, output, NMOS units)
COPIES = {
    "MUE": ("in", "out_elem", 13),
    "MA": ("sample", "out_elem", 13),
    "MUS": ("in", "out_s", 1),
    "MXS": ("hold", "out_s", 12),
    "MUL": ("in", "out_l1", 2),
    "MXL": ("hold", "out_l1", 24),
}

# A driver that was not moved may drift by this share of the moved one's change.
STILL = 0.01


def copy_errors(readings):
    """Error of each copy ratio against its unit count, in %, from READINGS rows of CURRENTS.

    Each ratio is the change of its output over the change of its driving current between the
    +delta and the -delta reading of that driver.
    """
    try:
        table = np.asarray(readings, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the readings are not numbers: {error}") from None
    if table.shape != (READINGS, len(CURRENTS)):
        raise MeasurementError(f"expected {READINGS} x {len(CURRENTS)} readings, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("a reading is not a finite number")
    column = {name: index for index, name in enumerate(CURRENTS)}

    # each driver moves alone
    changes = {}
    for driver, (plus, minus) in MOVES.items():
        change = table[plus] - table[minus]
        moved = change[column[driver]]
        if moved <= 0:
            raise MeasurementError(f"the {driver} current did not rise with its source ({moved:.4g})")
        for other in MOVES:
            if other != driver and abs(change[column[other]]) > STILL * moved:
                raise MeasurementError(f"the {other} current moved with the {driver} source")
        changes[driver] = change

    errors = {}
    for copy, (driver, output, units) in COPIES.items():
        change = changes[driver]
        ratio = change[column[output]] / change[column[driver]]
        errors[copy] = (ratio / (units / DIODE_UNITS) - 1) * 100
    return errors


def worst(errors):
    """The copy with the largest error magnitude, and that magnitude."""
    if not errors:
        raise MeasurementError("no copy ratios")
    copy = max(errors, key=lambda name: abs(errors[name]))
    value = abs(errors[copy])
    if not math.isfinite(value):
        raise MeasurementError(f"the {copy} error is not a finite number")
    return copy, value


def log_readings(path):
    """The deck's readings from an ngspice log, as READINGS rows."""
    values = log_samples(path, "reading", READINGS * len(CURRENTS))
    return np.reshape(values, (READINGS, len(CURRENTS)))
