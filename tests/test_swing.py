"""Working-range tests"""

import math

import numpy as np
import pytest

from ganlet import swing
from ganlet.blocks import BlockError

UA = 1e-6


def linear(currents, at_zero, per_ua):
    return at_zero + per_ua * np.asarray(currents) / UA


# Detection of the span

def test_span_ends_where_the_first_limit_crosses():
    print("two limits, one on each side, crossing at +6.3 and -8 uA between the levels")
    currents = np.linspace(-10, 10, 21) * UA
    margins = {"xm1 saturation": linear(currents, 0.315, -0.05), "xm2 saturation": linear(currents, 0.4, 0.05)}
    found = swing.working_span({"cell": (currents, margins)})
    assert found.positive == pytest.approx(6.3 * UA, rel=1e-9)
    assert found.negative == pytest.approx(8 * UA, rel=1e-9)
    assert found.span == found.positive
    assert (found.cell, found.limit, found.side) == ("cell", "xm1 saturation", "positive")


def test_span_in_both_orders_and_signs():
    print("the same limits mirrored, and the readings shuffled")
    currents = np.linspace(-10, 10, 21) * UA
    margins = {"xm1 saturation": linear(currents, 0.315, 0.05), "xm2 saturation": linear(currents, 0.4, -0.05)}
    order = np.random.default_rng(3).permutation(currents.size)
    found = swing.working_span({"cell": (currents[order], {name: values[order] for name, values in margins.items()})})
    assert found.negative == pytest.approx(6.3 * UA, rel=1e-9)
    assert found.positive == pytest.approx(8 * UA, rel=1e-9)
    assert (found.limit, found.side) == ("xm1 saturation", "negative")


@pytest.mark.parametrize("first, second", [((7.0, "a"), (5.0, "b")), ((5.0, "a"), (7.0, "b"))])
def test_span_takes_the_worst_cell(first, second):
    print(f"cells crossing at {first[0]} and {second[0]} uA, in both orders")
    currents = np.linspace(-12, 12, 25) * UA
    records = {}
    for at, cell in (first, second):
        records[cell] = (currents, {"xm1 saturation": 0.1 * (1 - np.abs(currents) / (at * UA))})
    worst = min((first, second))
    found = swing.working_span(records)
    assert found.span == pytest.approx(worst[0] * UA, rel=1e-9)
    assert found.cell == worst[1]


def test_current_floor_limit():
    print("a cell's current falls to a tenth of its bias at -18 uA, its drain to the limit at +15 uA")
    currents = np.linspace(-20, 20, 41) * UA
    ids = 20 * UA + currents
    margins = swing.device_margins("xm1", "nmos", linear(currents, 0.55, -0.01), np.full(41, 0.3), ids, 20 * UA)
    found = swing.working_span({"cell": (currents, margins)})
    assert found.negative == pytest.approx(18 * UA, rel=1e-9)
    assert found.positive == pytest.approx(15 * UA, rel=1e-9)
    assert found.limit == "xm1 saturation" and found.side == "positive"
    assert swing._crossing(currents[20:], {"xm1 current": margins["xm1 current"][20:]}) == (math.inf, None)


def test_side_beyond_the_readings():
    print("a side that never ends counts only where its readings reach past the other side's end")
    currents = np.linspace(-10, 10, 21) * UA
    found = swing.working_span({"cell": (currents, {"xm1 saturation": linear(currents, 0.3, -0.05)})})
    assert found.span == pytest.approx(6 * UA, rel=1e-9) and math.isinf(found.negative)
    short = currents[currents >= -5 * UA]
    with pytest.raises(BlockError, match="negative side up to 5.00 uA"):
        swing.working_span({"cell": (short, {"xm1 saturation": linear(short, 0.3, -0.05)})})


def test_out_of_range_with_no_signal():
    print("a device out of saturation at zero signal gives a span of zero")
    currents = np.linspace(-5, 5, 11) * UA
    found = swing.working_span({"cell": (currents, {"xm4 saturation": np.full(11, -0.02)})})
    assert found.span == 0.0 and found.positive == 0.0 and found.negative == 0.0


@pytest.mark.parametrize("records", [
    {},
    {"cell": (np.linspace(-5, 5, 11) * UA, {})},
    {"cell": (np.linspace(-5, 5, 11) * UA, {"xm1 saturation": np.linspace(0.2, -0.2, 10)})},
    {"cell": (np.linspace(-5, 5, 11) * UA, {"xm1 saturation": np.r_[np.linspace(0.2, -0.2, 10), np.nan]})},
    {"cell": (np.r_[np.linspace(-5, 4, 10), np.nan] * UA, {"xm1 saturation": np.linspace(0.2, -0.2, 11)})},
    {"cell": (np.linspace(-5, 5, 11) * UA, {"xm1 saturation": np.linspace(-0.2, 0.2, 11) + 0.3})},
])
def test_missing_or_unfinished_readings_fail(records):
    print("missing, garbled or never-ending readings fail")
    with pytest.raises(BlockError):
        swing.working_span(records)


def test_device_margins():
    print("margins of a device whose source and drain are swapped")
    margins = swing.device_margins("x3", "nmos", [-0.6, 0.45], [0.4, 0.4], [2 * UA, -30 * UA], 20 * UA)
    assert margins["x3 saturation"] == pytest.approx([0.1, -0.05])
    assert margins["x3 current"] == pytest.approx([0.0, 1.4])
    with pytest.raises(BlockError):
        swing.device_margins("x3", "nmos", [0.6], [0.4], [1e-6], 0.0)
    with pytest.raises(BlockError):
        swing.device_margins("x3", "resistor", [0.6], [0.4])


# Netlists

SCHEMATIC = """** sch_path: adaptor_parallel.sch
.subckt adaptor_parallel avdd avss in_term term_gate g_sample g_hold out_elem out_s out_l1 vbp vbp_term vcp vcn
XMTP term_p vbp_term avdd avdd sg13_hv_pmos w=28u l=7.5u ng=70 m=1
XMTPC in_term vcp term_p avdd sg13_hv_pmos w=20.00u l=2u ng=1 m=1
XMTC in_term vcn term_n avss sg13_hv_nmos w=20.00u l=2u ng=1 m=1
XMT term_n term_gate avss avss sg13_hv_nmos w=21u l=12u ng=70 m=1
XMUE elem_n term_gate avss avss sg13_hv_nmos w=3.9u l=12u ng=13 m=1
XMCELEM out_elem vcn elem_n avss sg13_hv_nmos w=7.43u l=2u ng=1 m=1
.ends
"""

# as Magic writes it: ports continued, devices numbered, source and drain in either order
EXTRACTED = """.subckt adaptor_parallel avdd avss in_term term_gate g_sample g_hold out_elem out_s
+ out_l1 vbp vbp_term vcp vcn
X1 avdd vbp_term punit_99/D avdd sg13_hv_pmos w=28u l=7.5u ng=70
X3 avss term_gate nunit_97/D avss sg13_hv_nmos w=21u l=12u ng=70
X8 avss term_gate nunit_94/D avss sg13_hv_nmos w=3.9u l=12u ng=13
X14 nunit_94/D vcn out_elem avss sg13_hv_nmos w=7.43u l=2u
X17 nunit_97/D vcn in_term avss sg13_hv_nmos w=20u l=2u
X21 punit_99/D vcp in_term avdd sg13_hv_pmos w=20u l=2u
C0 avdd in_term 1.07746f
.ends
"""


@pytest.mark.parametrize("text, expected", [
    (SCHEMATIC, {"xmtp": "pmos", "xmtpc": "pmos", "xmtc": "nmos", "xmt": "nmos"}),
    (EXTRACTED, {"x1": "pmos", "x21": "pmos", "x17": "nmos", "x3": "nmos"}),
])
def test_branch_of_the_input_diode(text, expected):
    print("the devices in series from in_term, in the schematic and the extraction")
    assert swing.branch(text, "adaptor_parallel", "in_term") == expected


def test_branch_refuses_a_missing_cell_or_port():
    print("a missing subcircuit, port or device fails")
    with pytest.raises(BlockError):
        swing.branch(SCHEMATIC, "adaptor_series", "s_in")
    with pytest.raises(BlockError):
        swing.branch(SCHEMATIC, "adaptor_parallel", "iin")
    with pytest.raises(BlockError):
        swing.branch(SCHEMATIC.replace("in_term", "x_in"), "adaptor_parallel", "vbp")
    with pytest.raises(BlockError):
        swing.subcircuit(SCHEMATIC + SCHEMATIC, "adaptor_parallel")


def _swing_netlist():
    sum_cell = """.subckt adaptor_series avdd avss s_in sum_gate g_x1 out_c0 out_c2 out_l1 out_y vbp vcp vcn
XMS sum_n sum_gate avss avss sg13_hv_nmos w=32.1u l=12u ng=107 m=1
XMSC s_in vcn sum_n avss sg13_hv_nmos w=30.57u l=2u ng=1 m=1
XMSB sum_p vbp avdd avdd sg13_hv_pmos w=42.8u l=7.5u ng=107 m=1
XMSBC s_in vcp sum_p avdd sg13_hv_pmos w=30.57u l=2u ng=1 m=1
.ends
"""
    dac = ".subckt trim_dac avdd dvdd avss code0 code1 code2 code3 code4 code5 idac out\n" + "".join(
        f"{name.upper()} out idac avss avss sg13_hv_{kind} w=1u l=40u ng=1 m=1\n"
        for name, kind in swing.DAC_DEVICES.items()) + ".ends\n"
    return EXTRACTED + sum_cell + dac


def test_swing_decks(tmp_path):
    print("the swing decks: sweeps, pin voltages, DAC signs and the vectors they write")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(_swing_netlist())
    tests = swing.swing_decks(tmp_path, header, netlist, netlist.read_text())
    assert set(tests) == {"cell", "input", "sum", "output_1v_add", "output_1v_subtract", "output_2v_add",
                          "output_2v_subtract"}
    high = tests["output_2v_subtract"][0].read_text()
    assert "vpin iout 0 2\n" in high and "vsign sign 0 {dvdd}\n" in high and "vdac " not in high
    assert "@n.xout.xm4.nsg13_hv_pmos[vdss]" in high and "@n.xdac.xmpso.nsg13_hv_pmos[vds]" in high
    assert "wrdata swing_output_2v_subtract.txt i(vpin) " in high
    assert "vsign sign 0 0\n" in tests["output_1v_add"][0].read_text()
    diode = tests["input"][0].read_text()
    assert "dc iinput -2.4e-05 3e-05 5e-07" in diode and "@n.xp0.x17.nsg13_hv_nmos[vds]" in diode
    assert "@n.xp0.x3.nsg13_hv_nmos[ids]" in diode and "vdac idac 0 0.9" in diode
    assert "@n.xs1.xmsbc.nsg13_hv_pmos[vdss]" in tests["sum"][0].read_text()
    assert "klu" not in high.lower()

    # a DAC without its output mirror
    with pytest.raises(BlockError, match="xmpso"):
        swing.swing_decks(tmp_path, header, netlist, netlist.read_text().replace("XMPSO ", "XMPSX "))


def test_sweep_records(tmp_path):
    print("a sweep table read back into a span, and a garbled one")
    memory = swing.memory_devices()
    forced = np.linspace(-20, 20, 81) * UA
    columns = {}
    for device, (kind, floored) in memory.items():
        columns[swing.probe("xcell", device, kind, "vds")] = np.full(81, 0.8)
        columns[swing.probe("xcell", device, kind, "vdss")] = np.full(81, 0.3)
        if floored:
            columns[swing.probe("xcell", device, kind, "ids")] = 20 * UA + forced
    # the memory transistor's drain falls by 50 mV a microamp
    columns[swing.probe("xcell", "xm1", "nmos", "vds")] = 0.8 - 0.05 * forced / UA
    path = tmp_path / "swing_cell.txt"
    names = ["i-sweep", *columns]
    rows = np.column_stack([forced, *columns.values()])
    body = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)
    path.write_text(" ".join(names) + "\n" + body + "\n")
    records = swing._sweep_records(path, {"xcell": memory})
    found = swing.working_span(records)
    assert found.span == pytest.approx(8 * UA, rel=1e-6) and found.limit == "xm1 saturation"
    assert found.negative == pytest.approx(18 * UA, rel=1e-6)
    curves = swing.memory_curves(tmp_path)
    assert np.interp(0.0, curves["current"], curves["xm1 ids"]) == pytest.approx(20 * UA)
    assert np.all(curves["xm4 vdss"] == 0.3)

    path.write_text(" ".join(names[:-1]) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row[:-1])
                                                          for row in rows) + "\n")
    with pytest.raises(BlockError):
        swing._sweep_records(path, {"xcell": memory})


# Transfer run

def test_staircase_reach():
    print("the staircase reaches a quarter past the cell's span, within its bounds")
    assert swing.staircase_reach(8 * UA) == pytest.approx(10 * UA)
    assert swing.staircase_reach(0.0) == swing.LEAST_REACH
    assert swing.staircase_reach(40 * UA) == swing.MOST_REACH
    for bad in (-1 * UA, math.nan):
        with pytest.raises(BlockError):
            swing.staircase_reach(bad)


def _curves():
    """A static sweep whose memory transistor saturates 10 mV higher a microamp of signal."""
    current = np.linspace(-24, 30, 109) * UA
    curves = {"current": current, "xm1 ids": 20 * UA + current}
    curves.update({f"{device} vdss": np.full(current.size, 0.3) for device in swing.MEMORY_DEVICES})
    curves["xm1 vdss"] = 0.3 + 0.01 * current / UA
    return curves


def _nodes(readings, path, io, signal, slope=0.04):
    """Node voltages of a cell whose memory transistor's drain falls by slope volts a microamp of its own
    signal from 0.7 V, and whose NMOS cascode has 0.485 V plus 10 mV a microamp."""
    drain = 0.7 - slope * signal / UA
    readings[f"v({path}.drain)"] = drain
    readings[f"v({io})"] = drain + 0.485 + 0.01 * signal / UA
    readings[f"v({path}.source)"] = np.full(signal.size, 2.4)


def test_transfer_spans():
    print("spans of a delay's two cells, which carry opposite signals, and of the hold, from node voltages")
    ramp = np.r_[np.zeros(3), np.linspace(-9, 9, 27)] * UA
    # the current into y stops changing a cycle before the run ends, past the first hold cell's limit
    held = np.r_[-ramp[3:-2], -9 * UA]
    readings = {"v(avdd)": np.full(30, 3.3), "i(vsample_c0)": -ramp, "i(vhold_c0)": ramp, "i(vadc)": -0.5 * ramp}
    # the sampling cell's drain falls faster, so it leaves its range first
    _nodes(readings, "xsample_c0", "ws_c0", -ramp, slope=0.045)
    _nodes(readings, "xhold_c0", "wh_c0", ramp)
    fed = np.r_[np.zeros(3), held, -9 * UA]
    _nodes(readings, "xhold1", "h1", fed)
    _nodes(readings, "xhold2", "h2", 0.5 * ramp)
    spans = swing.transfer_spans(readings, held, _curves(), {"c0": 36})
    # 0.3 - 0.045 s - 0.01 s = 0 at 5.45 uA, and 0.3 - 0.05 s at 6 uA
    assert spans["c0"].span == pytest.approx(0.3 / 0.055 * UA, rel=1e-6)
    assert (spans["c0"].cell, spans["c0"].limit, spans["c0"].side) == ("xsample_c0", "xm1 saturation", "positive")
    assert spans["c0"].negative == pytest.approx(8.5 * UA, rel=1e-6)
    assert spans["hold"].cell == "xhold1" and spans["hold"].span == pytest.approx(6 * UA, rel=1e-6)
    assert spans["hold"].negative == pytest.approx(8.5 * UA, rel=1e-6)

    del readings["v(xhold2.source)"]
    with pytest.raises(BlockError, match="xhold2"):
        swing.transfer_spans(readings, held, _curves(), {"c0": 36})


def test_transfer_probes():
    print("the transfer run saves every cell's inner nodes, its io and the sampling meters")
    vectors = swing.transfer_probes({"c0": 36, "c2": 165})
    for vector in ("v(avdd)", "i(vsample_c2)", "v(xsample_c0.drain)", "v(ws_c0)", "v(wh_c2)", "v(xhold2.source)",
                   "v(h1)"):
        assert vector in vectors
    assert len(vectors) == len(set(vectors)) and not any("@" in vector for vector in vectors)


def test_fit_within_window():
    print("a cubic fitted inside a window, with clipped readings outside it")
    levels = np.linspace(-12, 12, 25) * UA
    outputs = 2e-9 + 0.9995 * levels - 3e6 * levels ** 3
    outputs[np.abs(levels) > 9 * UA] = np.sign(levels[np.abs(levels) > 9 * UA]) * 9 * UA
    found = swing.fit_within((levels, outputs), 8 * UA)
    assert found.gain == pytest.approx(0.9995, rel=1e-9)
    assert found.a3 == pytest.approx(-3e6, rel=1e-6)
    assert found.points == 17
    # the hold's window bounds only its input
    held = swing.fit_within((levels, outputs * 2), 6 * UA, both=False)
    assert held.points == 13 and held.gain == pytest.approx(1.999, rel=1e-9)
    with pytest.raises(BlockError):
        swing.fit_within((levels, outputs), 1.5 * UA)
