"""Coefficient tests"""

import pytest

from ganlet.coefficients import (LADDER, SOURCE_OHMS, TOLERANCE, Ratios, adaptors, choose_units, graph_figures,
                                 reference_ladder, reflection_free)


@pytest.fixture(scope="module")
def design():
    ladder = reference_ladder()
    gamma = adaptors(ladder)
    k, units = choose_units(gamma)
    return ladder, gamma, k, units


def test_ladder(design):
    print("reference ladder")
    ladder = design[0]
    assert ladder.prewarp == pytest.approx(0.13566, abs=5e-6)
    assert ladder.ripple_edge_hz == pytest.approx(42.92e3, abs=10)
    assert ladder.g_c0 == pytest.approx(11.767, abs=5e-4)
    assert ladder.g_c2 == pytest.approx(11.767, abs=5e-4)
    assert ladder.r_l1 == pytest.approx(8.084, abs=5e-4)
    assert ladder.g_c0 * ladder.prewarp == pytest.approx(LADDER[0], rel=1e-12)


def test_link_resistance(design):
    print("link resistances")
    gamma = design[1]
    assert gamma.link_a == pytest.approx(1 / 12.767, rel=5e-5)
    assert gamma.link_b == pytest.approx(1 / 12.767, rel=5e-5)


def test_reflection_coefficients(design):
    print("reflection coefficients")
    gamma = design[1]
    assert gamma.gt == pytest.approx(0.07833, abs=5e-6)
    assert gamma.ge == pytest.approx(0.92167, abs=5e-6)
    assert gamma.gl == pytest.approx(0.01901, abs=5e-6)
    assert gamma.g_l1 == pytest.approx(1.96198, abs=5e-6)
    # a parallel adaptor's coefficients add to 2, and so do a series adaptor's
    assert gamma.gt + gamma.ge + 1 == pytest.approx(2, abs=1e-12)
    assert 2 * gamma.gl + gamma.g_l1 == pytest.approx(2, abs=1e-12)


def test_reflection_free_ports(design):
    print("reflection-free ports")
    ladder, gamma = design[:2]
    assert gamma.free_ports == ["P0 link a", "P2 link b"]
    # recomputed from the port conductances of each parallel adaptor
    for termination, element, link in ((1 / SOURCE_OHMS, ladder.g_c0, 1 / gamma.link_a),
                                       (1 / SOURCE_OHMS, ladder.g_c2, 1 / gamma.link_b)):
        total = termination + element + link
        assert 2 * link / total == pytest.approx(1, abs=1e-12)
        assert 2 * termination / total == pytest.approx(gamma.gt, rel=1e-12)
        assert 2 * element / total == pytest.approx(gamma.ge, rel=1e-12)
    assert reflection_free([gamma.link_a, ladder.r_l1, gamma.link_b]) == []
    # the helper does find a port whose resistance is the sum of the others
    assert reflection_free([1.0, 3.0, 2.0]) == [1]


def test_reflection_free_unequal_ends():
    print("reflection-free ports with unequal capacitors")
    # each link is judged by its own adaptor, so P2 stays reflection-free when C2 differs from C0
    ladder = reference_ladder()
    ladder.g_c2 *= 1.1
    assert adaptors(ladder).free_ports == ["P0 link a", "P2 link b"]


def test_ideal_graph(design):
    print("ideal realised graph")
    _, gamma, k, _ = design
    f3db, gain, atten = graph_figures(Ratios.ideal(gamma, k))
    assert round(f3db, 1) == 50.0
    assert abs(gain) < 0.01
    assert round(atten, 1) == 46.4


def test_quantised_ratios(design):
    print("quantised ratios")
    _, gamma, k, units = design
    ideal, built = Ratios.ideal(gamma, k), units.ratios()
    assert 1 / 8 <= k <= 1 / 3
    for name, tolerance in TOLERANCE.items():
        error = getattr(built, name) / getattr(ideal, name) - 1
        print(f"  {name} {100 * error:+.3f} % of {100 * tolerance:.1f} %")
        assert abs(error) <= tolerance, name
    assert built.x1_s == ideal.x1_s == 1.0


def test_quantised_graph(design):
    print("quantised graph")
    f3db, gain, atten = graph_figures(design[3].ratios())
    assert f3db == pytest.approx(50.0, abs=0.5)
    assert abs(gain) < 0.05
    assert atten > 46.0
