"""Behavioural model tests"""

import dataclasses
import math

import numpy as np
import pytest

from ganlet import model
from ganlet.coefficients import adaptors, choose_units, graph_figures, reference_ladder
from ganlet.model import ModelError


@pytest.fixture(scope="module")
def built():
    return choose_units(adaptors(reference_ladder()))[1].ratios()


def graph_f3db(ratios, **scaled):
    return graph_figures(dataclasses.replace(ratios, **{name: getattr(ratios, name) * factor
                                                        for name, factor in scaled.items()}))[0]


# The ideal graph

def test_ideal_figures(built):
    print("ideal model against the coefficient script's graph")
    f3db, gain, attenuation = model.step_figures(model.ideal())
    expected = graph_figures(built)
    print(f"model {f3db:.4f} kHz {gain:+.5f} dB {attenuation:.3f} dB; graph {expected[0]:.4f} kHz {expected[2]:.3f} dB")
    assert f3db == pytest.approx(expected[0], abs=0.01)
    assert gain == pytest.approx(expected[1], abs=0.01)
    assert attenuation == pytest.approx(expected[2], abs=0.02)
    # the built unit ratios sit 0.2 % above the ideal graph's 50.0 kHz
    assert f3db == pytest.approx(50.0, rel=0.003)
    assert attenuation == pytest.approx(46.4, abs=0.05)


def test_ideal_follows_input():
    print("iout follows iin one cycle late")
    outputs = model.respond(model.ideal(), np.concatenate([np.zeros(5), np.full(200, 1e-6)]))
    assert outputs[5] == 0.0
    assert outputs[6] != 0.0
    assert outputs[-1] == pytest.approx(1e-6, rel=1e-3)
    assert model.offset(model.ideal()) == 0.0


@pytest.mark.parametrize("term, graph_name", [("x1_s", "x1_s"), ("s_l1", "s_l1"), ("u_l1", "u_l1")])
def test_ratio_sensitivity(built, term, graph_name):
    print(f"f3dB shift from a 1 % error on {term}")
    step = 1e-3
    slope = (graph_f3db(built, **{graph_name: 1 + step}) - graph_f3db(built, **{graph_name: 1 - step})) / (2 * step)
    base = model.step_figures(model.ideal())[0]
    moved = model.step_figures(model.ideal().with_values(ratio_error={term: 0.01}))[0]
    print(f"predicted {slope * 0.01:+.4f} kHz, model {moved - base:+.4f} kHz")
    assert moved - base == pytest.approx(slope * 0.01, rel=0.03)


def test_shared_ratio_pairs(built):
    print("the two copies behind one coefficient add their sensitivities")
    step = 1e-3
    slope = (graph_f3db(built, x_s=1 + step) - graph_f3db(built, x_s=1 - step)) / (2 * step)
    base = model.step_figures(model.ideal())[0]
    both = model.step_figures(model.ideal().with_values(ratio_error={"x0_s": 0.005, "x2_s": 0.005}))[0]
    only_x0 = model.step_figures(model.ideal().with_values(ratio_error={"x0_s": 0.005}))[0]
    assert both - base == pytest.approx(slope * 0.005, rel=0.03)
    assert abs(only_x0 - base) < abs(both - base)


# Offsets

def test_output_offsets():
    print("offsets with known answers")
    assert model.offset(model.ideal().with_values(pedestal={"hold": 5e-9})) == pytest.approx(5e-9, rel=1e-9)
    # y is taken by the hold with its sign turned, and the hold's gain scales it
    moved = model.ideal().with_values(node_offset={"y": 10e-9}, gain={"hold": 0.99})
    assert model.offset(moved) == pytest.approx(-9.9e-9, rel=1e-9)


def test_update_offsets():
    print("update-node errors reach iout with the gains of the realised graph")
    gains = {node: model.offset(model.ideal().with_values(node_offset={node: 10e-9})) / 10e-9 for node in ("u0", "u1", "u2")}
    print(", ".join(f"{node} {gain:+.3f}" for node, gain in gains.items()))
    # an error after the C0 and C2 delays reaches iout with 5.9, one at their update nodes is first
    # divided by 1 + 13/70 through the damping copy
    for node, delay in (("u0", "c0_hold"), ("u1", "l1_hold"), ("u2", "c2_hold")):
        after = model.transfer_to_output(model.ideal(), delay, 0.0)[0].real
        assert gains[node] == pytest.approx(after / (1 + 13 / 70 if node != "u1" else 1), rel=1e-6)
    assert abs(model.transfer_to_output(model.ideal(), "c0_hold", 0.0)[0]) == pytest.approx(5.9, rel=0.01)
    assert abs(gains["u1"]) == pytest.approx(2.69, rel=0.01)
    assert gains["u0"] * gains["u2"] < 0


# Distortion

def test_cubic_hold_thd():
    print("a cubic output hold gives HD3 = a3 Y^2 / (4 gain)")
    a3, gain = 2e8, 0.98
    parameters = model.ideal().with_values(a3={"hold": a3}, gain={"hold": gain})
    peak = model.sampled_peaks(parameters, 2e-6)[3]
    expected = 20 * math.log10(a3 * peak ** 2 / 4 / gain)
    found = model.thd_dbc(parameters, 2e-6)
    print(f"expected {expected:.3f} dBc, model {found:.3f} dBc")
    assert found == pytest.approx(expected, abs=0.05)
    # twice the amplitude adds 12 dB
    assert model.thd_dbc(parameters, 4e-6) - found == pytest.approx(12.04, abs=0.1)


def test_square_hold_thd():
    print("a square-law output hold gives HD2 = a2 Y / (2 gain)")
    a2 = 500.0
    parameters = model.ideal().with_values(a2={"hold": a2})
    peak = model.sampled_peaks(parameters, 2e-6)[3]
    expected = 20 * math.log10(a2 * peak / 2)
    assert model.thd_dbc(parameters, 2e-6) == pytest.approx(expected, abs=0.05)


def test_cubic_delay_in_loop():
    print("a cubic C2 delay inside its loop, against its error's path to iout at 30 kHz")
    a3, amplitude = 5e7, 2e-6
    parameters = model.ideal().with_values(a3={"c2": a3})
    inner = model.sampled_peaks(model.ideal(), amplitude)[2]
    path = abs(model.transfer_to_output(model.ideal(), "c2_hold", 30e3)[0])
    fundamental = abs(model.transfer_to_output(model.ideal(), "out_drive", 10e3)[0]) * model.sampled_peaks(model.ideal(), amplitude)[3]
    expected = 20 * math.log10(path * a3 * inner ** 3 / 4 / fundamental)
    found = model.thd_dbc(parameters, amplitude)
    print(f"expected {expected:.3f} dBc, model {found:.3f} dBc")
    assert found == pytest.approx(expected, abs=0.3)


def test_largest_signal_searches_thd():
    print("the largest signal is where THD crosses -45 dBc, or where the first state reaches its span")
    parameters = model.ideal().with_values(a3={"hold": 2e9})
    amplitude, state = model.largest_signal(parameters)
    assert state is None
    assert model.thd_dbc(parameters, amplitude) == pytest.approx(-45.0, abs=0.05)
    gentle = model.ideal().with_values(a3={"hold": 1e6})
    amplitude, state = model.largest_signal(gentle)
    assert state in model.STATES
    assert model.state_peaks(gentle, amplitude)[state] == pytest.approx(gentle.span[model.STATES[state]], rel=1e-4)


WIDE = {name: 1e-3 for name in model.SPANS}


@pytest.mark.parametrize("first, second", [(("l1", 6e-6), ("output", 9e-6)), (("l1", 9e-6), ("output", 6e-6))])
def test_span_limit_takes_the_first_state(first, second):
    print(f"spans of {first} and {second}: the state that reaches its own first ends the search")
    parameters = model.ideal().with_values(span={**WIDE, first[0]: first[1], second[0]: second[1]})
    unit = model.state_peaks(parameters, 1e-6)
    expected = min((first[1] / unit["x1"], "x1"), (second[1] / unit["iout"], "iout"))
    amplitude, state = model.span_limit(parameters)
    assert state == expected[1]
    assert amplitude == pytest.approx(expected[0] * 1e-6, rel=1e-4)
    assert model.largest_signal(parameters) == (amplitude, state)


def test_state_limits():
    print("each state's limit is its span over its peak per unit input")
    parameters = model.ideal().with_values(span={**WIDE, "hold": 5e-6, "input": 7e-6})
    unit = model.state_peaks(parameters, 1e-6)
    limits = model.state_limits(parameters)
    assert limits["y"] == pytest.approx(5e-6 / (unit["y"] / 1e-6), rel=1e-9)
    assert limits["u"] == pytest.approx(7e-6, rel=1e-9)
    assert set(limits) == set(model.STATES)


def test_state_peaks():
    print("state peaks of the linear graph at 10 kHz: the input itself, S about as large as x1, iout near the input")
    small, large = model.state_peaks(model.ideal(), 1e-6), model.state_peaks(model.ideal(), 3e-6)
    for state in model.STATES:
        assert large[state] == pytest.approx(3 * small[state], rel=1e-9)
    assert small["u"] == 1e-6
    assert small["iout"] == pytest.approx(1e-6, rel=0.07)
    assert small["S"] == pytest.approx(small["x1"], rel=0.05)
    assert max(small["x0"], small["x2"]) < small["x1"] < small["y"] < small["u"]
    # the L1 loop peaks near the band edge
    edge = model.state_peaks(model.ideal(), 1e-6, 40e3)
    assert edge["x1"] == pytest.approx(1.35e-6, rel=0.02) and edge["S"] == pytest.approx(1.36e-6, rel=0.02)


def test_search_reach():
    print("each state's reach at the span-limited amplitude, or at full scale when that is smaller")
    unit = model.state_peaks(model.ideal(), 1e-6)
    reach = model.search_reach(model.ideal().with_values(span={**WIDE, "input": 7e-6}))
    assert reach["u"] == pytest.approx(7e-6, rel=1e-6)
    assert reach["x1"] == pytest.approx(7 * unit["x1"], rel=1e-6)
    floor = model.search_reach(model.ideal().with_values(span={**WIDE, "input": 2e-6}))
    assert floor["u"] == pytest.approx(model.FULL_SCALE, rel=1e-9)


def test_zero_span():
    print("a block out of its range with no signal leaves no largest signal and no dynamic range")
    parameters = model.ideal().with_values(span={"output": 0.0}, noise={"out_hold": 20e-9})
    assert model.largest_signal(parameters) == (0.0, "iout")
    assert model.thd_dbc(parameters) < -200
    with pytest.raises(ModelError, match="iout"):
        model.dynamic_range_db(parameters)
    with pytest.raises(ModelError):
        model.thd_dbc(model.ideal().with_values(span={"sum": -1e-6}))


# Noise

def test_noise_at_output():
    print("white noise after the hold keeps band / Nyquist of its variance")
    parameters = model.ideal().with_values(noise={"out_hold": 10e-9})
    assert model.noise_rms(parameters) == pytest.approx(10e-9 * math.sqrt(0.1), rel=1e-4)
    assert model.noise_rms(parameters, band_hz=500e3) == pytest.approx(10e-9, rel=1e-4)


def test_noise_inside_loop_against_time_domain():
    print("in-band noise of the C0 holding cell, against a seeded time-domain run")
    sigma, cycles = 10e-9, 2 ** 16
    parameters = model.ideal().with_values(noise={"c0_hold": sigma})
    predicted = model.noise_rms(parameters)
    draws = np.random.default_rng(7).normal(0, sigma, cycles + 400)
    outputs = model.respond(model.ideal(), np.zeros(cycles + 400), injected={"c0_hold": draws})[400:]
    spectrum = np.abs(np.fft.rfft(outputs)) ** 2 * 2 / cycles ** 2
    band = np.fft.rfftfreq(cycles, 1e-6) <= 50e3
    measured = math.sqrt(spectrum[band][1:].sum())
    print(f"predicted {predicted * 1e9:.2f} nA, time domain {measured * 1e9:.2f} nA")
    assert measured == pytest.approx(predicted, rel=0.05)
    assert predicted > 3 * sigma * math.sqrt(0.1)


def test_mean_noise_at_output():
    print("white noise after the hold: the mean of N samples keeps 1/N of its variance, sqrt(10/N) of the in-band rms")
    for samples in (1, 4, 64):
        ratio = model.mean_noise_ratio(model.ideal(), samples)
        assert ratio["out_drive"] == pytest.approx(math.sqrt(10 / samples), rel=1e-3)
        assert ratio["out_hold"] == pytest.approx(math.sqrt(10 / samples), rel=1e-3)


def test_mean_noise_inside_loop_against_time_domain():
    print("mean of 64 samples of the C0 holding cell's noise, against a seeded time-domain run")
    sigma, means, samples = 10e-9, 4000, 64
    cycles = means * samples
    draws = np.random.default_rng(11).normal(0, sigma, cycles + 400)
    outputs = model.respond(model.ideal(), np.zeros(cycles + 400), injected={"c0_hold": draws})[400:]
    measured = outputs.reshape(means, samples).mean(axis=1).std()
    predicted = model.mean_noise_ratio(model.ideal(), samples)["c0_hold"] \
        * model.noise_rms(model.ideal().with_values(noise={"c0_hold": sigma}))
    print(f"predicted {predicted * 1e9:.3f} nA, time domain {measured * 1e9:.3f} nA")
    assert measured == pytest.approx(predicted, rel=0.05)


@pytest.mark.parametrize("samples", [0, -4, 2.5, True, "64"])
def test_mean_noise_needs_a_count(samples):
    with pytest.raises(ModelError, match="whole number"):
        model.mean_noise_ratio(model.ideal(), samples)


def test_start_cycles():
    print("cycles from rest until iout stays within the bound, checked on the response itself")
    found = model.start_cycles(model.ideal(), settled=0.99e-6, within=1e-9)
    assert found["y"] == 1  # an error into y reaches iout through the hold alone
    for node in ("u0", "u1", "u2"):
        graph_parameters = model.ideal().with_values(node_offset={node: 1e-6})
        outputs = model.respond(graph_parameters, np.zeros(600))
        residual = np.abs(outputs - outputs[-1]) * 0.99e-6 / abs(outputs[-1])
        assert residual[found[node] - 1] > 1e-9
        assert residual[found[node]:].max() <= 1e-9
    # ten times the offset needs ln(10) / -ln|z| more cycles, about 28 at |z| = 0.920
    larger = model.start_cycles(model.ideal(), settled=-9.9e-6, within=1e-9)
    assert all(20 <= larger[node] - found[node] <= 36 for node in ("u0", "u1", "u2"))
    for settled, within in ((0.0, 1e-9), (1e-6, 0.0), (1e-6, float("nan"))):
        with pytest.raises(ModelError):
            model.start_cycles(model.ideal(), settled=settled, within=within)


def test_trim_timing_figures():
    print("the datasheet's production trim: the wait and the length of a reading, on the built ratios")
    assert max(model.start_cycles(model.ideal(), within=1e-9).values()) == 84
    assert max(model.start_cycles(model.ideal(), within=1e-13).values()) == 196
    ratios = model.mean_noise_ratio(model.ideal(), 4096)
    assert max(ratios.values()) == pytest.approx(0.0517, abs=5e-4)
    assert max(model.mean_noise_ratio(model.ideal(), 4).values()) == pytest.approx(1.581, abs=1e-3)


def test_dynamic_range():
    print("dynamic range from the largest signal and the noise")
    parameters = model.ideal().with_values(a3={"hold": 2e9}, noise={"out_hold": 20e-9})
    amplitude, _ = model.largest_signal(parameters)
    expected = 20 * math.log10(amplitude / math.sqrt(2) / (20e-9 * math.sqrt(0.1)))
    assert model.dynamic_range_db(parameters) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ModelError):
        model.dynamic_range_db(model.ideal())


# Missing and garbled parameters

@pytest.mark.parametrize("change", [
    {"ratio_error": {"x1_s": 0.0}},
    {"gain": {"c0": 1.0, "l1": 1.0, "c2": 1.0}},
    {"noise": {}},
    {"span": {name: model.FULL_SCALE for name in model.DELAYS}},
])
def test_missing_entry_fails(change):
    print(f"missing entries: {change}")
    with pytest.raises(ModelError, match="lacks"):
        model.step_figures(dataclasses.replace(model.ideal(), **change))


@pytest.mark.parametrize("group, value", [
    ("ratio_error", {"x1_s": float("nan")}),
    ("gain", {"l1": "1.0"}),
    ("pedestal", {"c2": float("inf")}),
    ("a3", {"hold": None}),
    ("node_offset", {"u9": 1e-9}),
    ("gain", {"c0": 0.0}),
    ("noise", {"c0_sample": -1e-9}),
    ("ratio_error", {"s_y": True}),
])
def test_garbled_entry_fails(group, value):
    print(f"garbled {group}: {value}")
    parameters = dataclasses.replace(model.ideal(), **{group: {**getattr(model.ideal(), group), **value}})
    with pytest.raises(ModelError):
        model.thd_dbc(parameters)


def test_garbled_calls_fail():
    print("garbled inputs and groups")
    with pytest.raises(ModelError):
        model.respond(model.ideal(), [0.0, float("nan")])
    with pytest.raises(ModelError):
        model.respond(model.ideal(), [])
    with pytest.raises(ModelError):
        model.respond(model.ideal(), [0.0, 1e-6], injected={"nowhere": [0.0, 0.0]})
    with pytest.raises(ModelError):
        model.ideal().with_values(gains={"c0": 1.0})
    with pytest.raises(ModelError):
        model.thd_dbc(model.ideal(), amplitude=-1e-6)
    with pytest.raises(ModelError):
        model.thd_dbc(model.ideal(), hz=13e3)
    with pytest.raises(ModelError):
        model.step_figures("typical")


# Noise sources

SOURCES = {"cells": {"c0_sample": 10e-9, "c0_hold": 11e-9, "out_hold": 14e-9, "out_drive": 8e-9},
           "copies": {"c0_sample": 4e-9, "out_sample": 12e-9},
           "flicker": {"l1_hold": 0.5e-9},
           "bias": {"out_hold": 50e-9}}


def test_merged_noise():
    print("sources add in power at each position")
    merged = model.merged_noise(SOURCES)
    assert set(merged) == set(model.NOISE)
    assert merged["c0_sample"] == pytest.approx(math.hypot(10e-9, 4e-9))
    assert merged["out_hold"] == pytest.approx(math.hypot(14e-9, 50e-9))
    assert merged["c2_hold"] == 0.0
    for broken in ({}, {"cells": {"nowhere": 1e-9}}, {"cells": {"c0_hold": -1e-9}}, {"cells": {"c0_hold": float("nan")}},
                   {"cells": {"c0_hold": True}}, {"cells": [1e-9]}, {"cells": {"c0_hold": "1e-9"}}):
        with pytest.raises(ModelError):
            model.merged_noise(broken)


def test_each_share_is_what_its_removal_takes():
    print("removing a source lowers the estimate by exactly its printed share, in power")
    total, shares = model.noise_shares(model.ideal(), SOURCES)
    print(f"total {total * 1e9:.3f} nA, " + ", ".join(f"{name} {share * 1e9:.3f} nA" for name, share in shares.items()))
    assert total ** 2 == pytest.approx(sum(share ** 2 for share in shares.values()), rel=1e-9)
    for name in SOURCES:
        rest = {other: positions for other, positions in SOURCES.items() if other != name}
        without = model.noise_rms(dataclasses.replace(model.ideal(), noise=model.merged_noise(rest)))
        assert total ** 2 - without ** 2 == pytest.approx(shares[name] ** 2, rel=1e-6)
    # white noise after the hold keeps band / Nyquist of its variance
    assert shares["bias"] == pytest.approx(50e-9 * math.sqrt(0.1), rel=1e-4)
    # the unequal shares keep their order whichever way the sources are listed
    reordered = model.noise_shares(model.ideal(), dict(reversed(list(SOURCES.items()))))[1]
    assert reordered == pytest.approx(shares)
    assert shares["cells"] > shares["bias"] > shares["copies"] > shares["flicker"] > 0


NOISE_HZ = np.logspace(3, 9, 121)


def test_correlated_noise_of_white_density():
    print("a white density sampled at one position equals a white current a sample of the same variance")
    density = np.full(NOISE_HZ.size, 1e-12)
    found = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(density, 0)]})
    white = model.noise_rms(model.ideal().with_values(noise={"c0_hold": 1e-12 * math.sqrt(1e9)}))
    assert found == pytest.approx(white, rel=1e-3)
    # twice the density is twice the noise, and the same density negated in the same sample is none
    assert model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(density, 0), (density, 0)]}) \
        == pytest.approx(2 * found, rel=1e-9)
    assert model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(density, 0), (-density, 0)]}) < 1e-6 * found


def test_correlated_noise_cancels_with_its_phase():
    print("one slow noise at two positions half a cycle apart cancels; a fast one does not")
    slow = np.where(NOISE_HZ < 2e4, 1e-12, 0.0)
    once = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"out_hold": [(slow, 0)]})
    pair = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"out_hold": [(slow, 0), (-slow, 1)]})
    assert pair < 0.1 * once
    # near the clock frequency the two reads are in opposite phase: four times the power
    fast = np.where(np.abs(NOISE_HZ - 1e6) < 6e4, 1e-12, 0.0)
    once = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"out_hold": [(fast, 0)]})
    pair = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"out_hold": [(fast, 0), (-fast, 1)]})
    assert pair == pytest.approx(2 * once, rel=0.03)


def test_correlated_noise_follows_the_positions_transfers():
    print("a common slow noise into C0 and C2, whose DC gains are opposite, cancels; one sign flipped adds")
    slow = np.where(NOISE_HZ < 2e3, 1e-12, 0.0)
    alone = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(slow, 0)]})
    opposite = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(slow, 0)], "c2_hold": [(slow, 0)]})
    alike = model.correlated_noise_rms(model.ideal(), NOISE_HZ, {"c0_hold": [(slow, 0)], "c2_hold": [(-slow, 0)]})
    print(f"alone {alone:.3e}, both {opposite:.3e}, one negated {alike:.3e}")
    assert opposite < 0.1 * alone
    assert alike == pytest.approx(2 * alone, rel=0.05)


def test_correlated_noise_refuses_garbled_input():
    print("a garbled density, delay, position or scale fails")
    good = np.full(NOISE_HZ.size, 1e-12)
    for hz, terms in ((NOISE_HZ, {"c0_hold": [(good[:-1], 0)]}),
                      (NOISE_HZ, {"c0_hold": [(np.r_[good[:-1], np.nan], 0)]}),
                      (NOISE_HZ, {"c0_hold": [(good, 3)]}),
                      (NOISE_HZ, {"nowhere": [(good, 0)]}),
                      (NOISE_HZ, {}),
                      (NOISE_HZ[::-1], {"c0_hold": [(good, 0)]}),
                      (np.r_[0.0, NOISE_HZ[1:]], {"c0_hold": [(good, 0)]})):
        with pytest.raises(ModelError):
            model.correlated_noise_rms(model.ideal(), hz, terms)


def test_white_equivalent():
    print("the white current at out_hold that gives a chosen in-band noise")
    sigma = model.white_equivalent(model.ideal(), 7e-9)
    assert sigma == pytest.approx(7e-9 / math.sqrt(0.1), rel=1e-4)
    assert model.noise_rms(model.ideal().with_values(noise={"out_hold": sigma})) == pytest.approx(7e-9, rel=1e-9)
    with pytest.raises(ModelError):
        model.white_equivalent(model.ideal(), float("nan"))


def test_diode_positions():
    print("noise of the input diode passes like the input, and the S sum's has no path to iout at DC")
    assert abs(model.transfer_to_output(model.ideal(), "input", 0.0)[0]) == pytest.approx(1.0, rel=1e-6)
    assert abs(model.transfer_to_output(model.ideal(), "s_node", 0.0)[0]) < 1e-9
    assert abs(model.transfer_to_output(model.ideal(), "s_node", 40e3)[0]) > 0.5
    # a current injected at the input node is the input itself
    inputs = np.concatenate([np.zeros(5), np.full(300, 1e-6)])
    assert np.allclose(model.respond(model.ideal(), inputs),
                       model.respond(model.ideal(), np.zeros(inputs.size), injected={"input": inputs}))
