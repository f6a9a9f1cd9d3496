"""Copy ratios of the drawn adaptor"""

import math
from dataclasses import dataclass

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


@dataclass(frozen=True)
class Plan:
    """What a bench reads: its currents in order, the rows where each driver sits at +delta and
    -delta, and each copy as (driving current, output, ideal ratio)."""
    currents: tuple
    readings: int
    moves: dict
    copies: dict


P0_PLAN = Plan(CURRENTS, READINGS, MOVES,
               {copy: (driver, output, units / DIODE_UNITS) for copy, (driver, output, units) in COPIES.items()})


def copy_errors(readings, plan=P0_PLAN):
    """Error of each copy ratio against its ideal value, in %, from the plan's rows of currents.

    Each ratio is the change of its output over the change of its driving current between the
    +delta and the -delta reading of that driver.
    """
    try:
        table = np.asarray(readings, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"the readings are not numbers: {error}") from None
    if table.shape != (plan.readings, len(plan.currents)):
        raise MeasurementError(f"expected {plan.readings} x {len(plan.currents)} readings, got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError("a reading is not a finite number")
    column = {name: index for index, name in enumerate(plan.currents)}

    # each driver moves alone
    changes = {}
    for driver, (plus, minus) in plan.moves.items():
        change = table[plus] - table[minus]
        moved = change[column[driver]]
        if moved <= 0:
            raise MeasurementError(f"the {driver} current did not rise with its source ({moved:.4g})")
        for other in plan.moves:
            if other != driver and abs(change[column[other]]) > STILL * moved:
                raise MeasurementError(f"the {other} current moved with the {driver} source")
        changes[driver] = change

    errors = {}
    for copy, (driver, output, ideal) in plan.copies.items():
        change = changes[driver]
        ratio = change[column[output]] / change[column[driver]]
        errors[copy] = (ratio / ideal - 1) * 100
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


def log_readings(path, plan=P0_PLAN):
    """The deck's readings from an ngspice log, as the plan's rows."""
    values = log_samples(path, "reading", plan.readings * len(plan.currents))
    return np.reshape(values, (plan.readings, len(plan.currents)))


# The filter's three adaptors and the load port on one bench: P0 and P2 share the sampling and holding cells, and
# S1's x1 copy is read through its C0 output, so that ratio carries MSC0's error as well.
# The x1 copy takes current out of the S node, so it enters with a negative ratio.
S1_UNITS = 107
FILTER_PLAN = Plan(
    ("in", "sample", "hold", "sum", "p0_elem", "p0_s", "p0_l1", "p2_elem", "p2_s", "p2_l1",
     "s1_c0", "s1_c2", "s1_l1", "s1_y", "port_y"),
    10,
    {"in": (1, 2), "sample": (3, 4), "hold": (5, 6), "sum": (7, 8)},
    {"P0 MUE": ("in", "p0_elem", 13 / DIODE_UNITS), "P0 MA": ("sample", "p0_elem", 13 / DIODE_UNITS),
     "P0 MUS": ("in", "p0_s", 1 / DIODE_UNITS), "P0 MXS": ("hold", "p0_s", 12 / DIODE_UNITS),
     "P0 MUL": ("in", "p0_l1", 2 / DIODE_UNITS), "P0 MXL": ("hold", "p0_l1", 24 / DIODE_UNITS),
     "P2 MA": ("sample", "p2_elem", 13 / DIODE_UNITS), "P2 MXS": ("hold", "p2_s", 12 / DIODE_UNITS),
     "P2 MXL": ("hold", "p2_l1", 24 / DIODE_UNITS),
     "S1 MSC0": ("sum", "s1_c0", 13 / S1_UNITS), "S1 MSC2": ("sum", "s1_c2", 13 / S1_UNITS),
     "S1 MSL1": ("sum", "s1_l1", 4 / S1_UNITS), "S1 MSY": ("sum", "s1_y", 11 / S1_UNITS),
     "S1 MX1": ("hold", "s1_c0", -13 / S1_UNITS), "Load M2GE": ("hold", "port_y", 129 / DIODE_UNITS)})
