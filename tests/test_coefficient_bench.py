"""Copy ratios of the drawn adaptor"""

import numpy as np
import pytest

from ganlet.coefficient_bench import COPIES, CURRENTS, DIODE_UNITS, READINGS, copy_errors, log_readings, worst
from ganlet.step import MeasurementError

DELTA = 2e-6


def table(gains=None, offset=1e-8):
    """Readings of an adaptor whose copies have the given gains over their unit ratio."""
    gains = gains or {}
    column = {name: index for index, name in enumerate(CURRENTS)}
    moves = {"in": (1, 2), "sample": (3, 4), "hold": (5, 6)}
    rows = np.full((READINGS, len(CURRENTS)), offset)
    for driver, (plus, minus) in moves.items():
        rows[plus, column[driver]] += DELTA / 2
        rows[minus, column[driver]] -= DELTA / 2
    for copy, (driver, output, units) in COPIES.items():
        ratio = units / DIODE_UNITS * gains.get(copy, 1.0)
        plus, minus = moves[driver]
        rows[plus, column[output]] += ratio * DELTA / 2
        rows[minus, column[output]] -= ratio * DELTA / 2
    return rows


def test_exact_ratios_read_zero():
    print("unit-count ratios give no error")
    errors = copy_errors(table())
    assert set(errors) == set(COPIES)
    assert max(abs(value) for value in errors.values()) < 1e-9


def test_known_error_of_one_copy():
    print("MUS 0.25 % high reads +0.25 % and is the worst")
    errors = copy_errors(table({"MUS": 1.0025}))
    assert errors["MUS"] == pytest.approx(0.25, abs=1e-6)
    assert worst(errors) == ("MUS", pytest.approx(0.25, abs=1e-6))


def test_factor_of_two_is_caught():
    print("MXL of twice its units reads 100 %")
    errors = copy_errors(table({"MXL": 2.0}))
    assert errors["MXL"] == pytest.approx(100.0, rel=1e-6)


def test_inverted_copy_is_caught():
    print("an inverted MA reads -200 %, magnitude 200")
    errors = copy_errors(table({"MA": -1.0}))
    assert errors["MA"] == pytest.approx(-200.0, rel=1e-6)
    assert worst(errors)[1] == pytest.approx(200.0, rel=1e-6)


def test_worst_in_both_orders():
    print("the larger magnitude wins whichever copy holds it")
    first = worst(copy_errors(table({"MUE": 1.001, "MXS": 0.997})))
    second = worst(copy_errors(table({"MUE": 1.003, "MXS": 0.999})))
    assert first[0] == "MXS" and first[1] == pytest.approx(0.3, abs=1e-6)
    assert second[0] == "MUE" and second[1] == pytest.approx(0.3, abs=1e-6)


def test_swapped_moves_fail():
    print("a driver that fell with its source fails")
    rows = table()
    rows[[1, 2]] = rows[[2, 1]]
    with pytest.raises(MeasurementError):
        copy_errors(rows)


def test_driver_moving_with_another_fails():
    print("the holding cell moving with iin fails")
    rows = table()
    rows[1, CURRENTS.index("hold")] += 0.05 * DELTA
    with pytest.raises(MeasurementError):
        copy_errors(rows)


def test_short_or_garbled_readings_fail():
    print("too few readings or a NaN fail")
    with pytest.raises(MeasurementError):
        copy_errors(table()[:-1])
    rows = table()
    rows[3, 4] = np.nan
    with pytest.raises(MeasurementError):
        copy_errors(rows)
    with pytest.raises(MeasurementError):
        copy_errors([["x"] * len(CURRENTS)] * READINGS)


def test_log_readings(tmp_path):
    print("readings come from the log in order, and a failed measure fails")
    values = table().ravel()
    path = tmp_path / "run.log"
    path.write_text("".join(f"reading             =  {value:.6e}\n" for value in values))
    assert np.allclose(log_readings(path), table(), rtol=1e-6, atol=0)
    path.write_text("reading = failed\n" * values.size)
    with pytest.raises(MeasurementError):
        log_readings(path)
    path.write_text("reading = 1e-9\n" * (values.size - 1))
    with pytest.raises(MeasurementError):
        log_readings(path)


def test_deck_wraps_netlists_with_their_ports():
    print("the bench's wrappers carry the ports of the xschem netlists")
    deck = open("benches/coefficients.sp").read().splitlines()
    wrapped = 0
    for number, line in enumerate(deck):
        if not line.startswith(".include ../build/cells/"):
            continue
        name = line.rsplit("/", 1)[1].removesuffix(".spice")
        header = next(text for text in open(f"build/cells/{name}.spice") if text.startswith("**.subckt "))
        assert deck[number - 1].split() == header[2:].split(), name
        assert deck[number + 1].split() == [".ends", name]
        wrapped += 1
    assert wrapped == 2


def filter_table(gains=None, offset=1e-8):
    """Readings of the three-adaptor bench whose copies have the given gains over their ideal ratio."""
    from ganlet.coefficient_bench import FILTER_PLAN
    gains = gains or {}
    column = {name: index for index, name in enumerate(FILTER_PLAN.currents)}
    rows = np.full((FILTER_PLAN.readings, len(FILTER_PLAN.currents)), offset)
    for driver, (plus, minus) in FILTER_PLAN.moves.items():
        rows[plus, column[driver]] += DELTA / 2
        rows[minus, column[driver]] -= DELTA / 2
    for copy, (driver, output, ideal) in FILTER_PLAN.copies.items():
        plus, minus = FILTER_PLAN.moves[driver]
        rows[plus, column[output]] += ideal * gains.get(copy, 1.0) * DELTA / 2
        rows[minus, column[output]] -= ideal * gains.get(copy, 1.0) * DELTA / 2
    return rows


def test_filter_plan_reads_each_adaptor():
    from ganlet.coefficient_bench import FILTER_PLAN
    print("the plan of the three adaptors and the load port reads zero on ideal ratios and catches a halved P2 copy")
    errors = copy_errors(filter_table(), FILTER_PLAN)
    assert len(errors) == 15 and max(abs(value) for value in errors.values()) < 1e-9
    errors = copy_errors(filter_table({"P2 MXL": 0.5}), FILTER_PLAN)
    assert worst(errors) == ("P2 MXL", pytest.approx(50.0, rel=1e-6))


def test_filter_plan_catches_a_sign_slip_of_the_x1_copy():
    from ganlet.coefficient_bench import FILTER_PLAN
    print("an x1 copy that adds to S in place of taking from it reads -200 %")
    errors = copy_errors(filter_table({"S1 MX1": -1.0}), FILTER_PLAN)
    assert errors["S1 MX1"] == pytest.approx(-200.0, rel=1e-6)


def test_filter_plan_refuses_the_p0_shape():
    from ganlet.coefficient_bench import FILTER_PLAN
    print("readings of the wrong shape fail")
    with pytest.raises(MeasurementError):
        copy_errors(table(), FILTER_PLAN)
