"""Step bench's model terms"""

import pytest

from ganlet.coefficient_bench import FILTER_PLAN
from ganlet.model import TERMS
from ganlet.step import MeasurementError


def load_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "step.py"
    spec = importlib.util.spec_from_file_location("step_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_every_model_term_has_a_copy():
    print("each model term maps to copies that the adaptor bench reads")
    bench = load_bench()
    assert set(bench.RATIO_COPIES) == set(TERMS)
    for copy, carried in bench.RATIO_COPIES.values():
        assert copy in FILTER_PLAN.copies
        assert carried is None or carried in FILTER_PLAN.copies


def test_ratio_errors_from_copies():
    print("copy errors in % become the model's fractions, with MSC0 taken off the x1 copy")
    bench = load_bench()
    copies = {name: 0.0 for name in FILTER_PLAN.copies}
    copies.update({"P0 MUE": 0.2, "S1 MX1": 0.3, "S1 MSC0": 0.1})
    errors = bench.ratio_errors(copies)
    assert errors["u_elem"] == pytest.approx(0.002)
    assert errors["s_c0"] == pytest.approx(0.001)
    assert errors["x1_s"] == pytest.approx(1.003 / 1.001 - 1)
    assert errors["x2_y"] == 0.0


def test_missing_copy_fails():
    print("an adaptor bench result without a copy fails")
    bench = load_bench()
    copies = {name: 0.0 for name in FILTER_PLAN.copies if name != "Load M2GE"}
    with pytest.raises(MeasurementError):
        bench.ratio_errors(copies)
