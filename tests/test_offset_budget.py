"""Offset budget"""

import math

import pytest

from ganlet.coefficients import adaptors, choose_units, reference_ladder
from ganlet.offset_budget import budget, node_gains, node_sigmas, relative_sigma


@pytest.fixture(scope="module")
def gains():
    return node_gains(choose_units(adaptors(reference_ladder()))[1].ratios())


def test_node_gains_match_the_graph(gains):
    print("DC gains of the update nodes to the output")
    assert gains["u0"] == pytest.approx(-4.97, abs=0.01)
    assert gains["u1"] == pytest.approx(-2.69, abs=0.01)
    assert gains["u2"] == pytest.approx(4.95, abs=0.01)
    assert gains["y"] == 1.0
    # an error in S reaches the output through C0, L1, C2 and y, which cancel
    assert abs(gains["s"]) < 1e-9


def test_threshold_term_of_one_group():
    print("a 13-unit NMOS group at gm/Id 4.02 over 46.8 um2")
    threshold, _ = relative_sigma("n", 13, silicon=False)
    assert threshold == pytest.approx(4.02 * 7e-3 / math.sqrt(13 * 0.3 * 12), rel=1e-9)


def test_silicon_edges_are_worse_than_one_draw():
    print("units that draw their own edges against one draw a group")
    _, model = relative_sigma("n", 13, silicon=False)
    _, silicon = relative_sigma("n", 13, silicon=True)
    assert silicon > model


def test_totals_add_in_quadrature():
    print("the printed total is the root sum of the rows")
    _, rows = budget()
    threshold = math.sqrt(sum(row[3] ** 2 for row in rows))
    assert 100e-9 < threshold < 1e-6
    sigmas = node_sigmas()
    assert set(sigmas) == {"u0", "u1", "u2", "y", "s"}
