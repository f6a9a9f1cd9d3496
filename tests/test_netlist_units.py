"""Unit counts in the netlists"""

import re
from pathlib import Path

import pytest

from ganlet.coefficients import adaptors, choose_units, reference_ladder

ROOT = Path(__file__).resolve().parents[1]


def counts(path):
    """{device name: units} of a netlist, a unit being one finger of one multiple."""
    found = {}
    for line in path.read_text().splitlines():
        multiple = re.match(r"(?i)^x(\w+)\s.*\bm=(\d+)", line)
        if multiple:
            fingers = re.search(r"(?i)\bng=(\d+)", line)
            found[multiple[1].lower()] = int(multiple[2]) * (int(fingers[1]) if fingers else 1)
    return found


@pytest.fixture(scope="module")
def units():
    return choose_units(adaptors(reference_ladder()))[1]


def netlist(name):
    path = ROOT / "build" / "cells" / f"{name}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make cells first")
    return counts(path)


def test_parallel_adaptor_carries_the_printed_units(units):
    print("checking adaptor_parallel against the coefficient script")
    found = netlist("adaptor_parallel")
    assert found["mt"] == units.term
    assert found["mue"] == units.u_elem
    assert found["mus"] == units.u_s
    assert found["mul"] == units.u_l1
    assert found["ma"] == units.damping
    assert found["mxs"] == units.x_s
    assert found["mxl"] == units.x_l1
    # balances carry the copies' own count
    assert found["mbelem"] == units.damping and found["mbuelem"] == units.u_elem
    assert found["mbs"] == units.x_s and found["mbus"] == units.u_s
    assert found["mbl1"] == units.x_l1 and found["mbul1"] == units.u_l1


def test_series_adaptor_carries_the_printed_units(units):
    print("checking adaptor_series against the coefficient script")
    found = netlist("adaptor_series")
    assert found["ms"] == units.sum_diode
    assert found["mx1"] == units.cell
    assert found["msc0"] == found["msc2"] == units.s_elem
    assert found["msl1"] == units.s_l1
    assert found["msy"] == units.s_y


def test_matched_adaptor_carries_the_element_copies(units):
    print("checking adaptor_parallel_matched against the coefficient script")
    found = netlist("adaptor_parallel_matched")
    assert found["ma"] == units.damping
    assert found["mxs"] == units.x_s
    assert found["mxl"] == units.x_l1
    assert found["mbelem"] == units.damping and found["mbs"] == units.x_s and found["mbl1"] == units.x_l1
    assert not {"mt", "mue", "mus", "mul"} & set(found)


def test_memory_cell_and_load_copy(units):
    print("checking memory_cell and the load-port copy")
    assert netlist("memory_cell")["m1"] == units.cell
    wave = counts(ROOT / "spice" / "wave_filter.spice")
    assert wave["copy"] == units.x2_y


def devices(path):
    """(name, drain, gate, source, model, units, width in um) of each MOS in a netlist."""
    found = []
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0][0] in "xX" or len(words) < 6 or not words[5].startswith("sg13_hv_"):
            continue
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        units = int(values.get("ng", 1)) * int(values.get("m", 1))
        found.append((words[0], words[1], words[2], words[3], words[5], units, float(values["w"].rstrip("u"))))
    return found


CASCODE_UM_PER_UNIT = 20 / 70


@pytest.mark.parametrize("path", ["build/cells/memory_cell.spice", "build/cells/adaptor_parallel.spice",
                                  "build/cells/adaptor_parallel_matched.spice", "build/cells/adaptor_series.spice",
                                  "build/cells/bias_generator.spice", "spice/wave_filter.spice"])
def test_every_cascode_follows_its_units(path):
    print(f"checking cascode width per unit in {path}")
    full = ROOT / path
    if not full.exists():
        pytest.fail(f"{full} is missing: run make cells first")
    found = devices(full)
    cascodes = [device for device in found if device[2] in ("vcn", "vcp") and device[3] not in ("avss", "avdd")]
    assert cascodes, f"no cascode found in {path}"
    for name, _, gate, source, model, _, width in cascodes:
        carried = sum(units for _, drain, g, _, kind, units, _ in found
                      if drain == source and kind == model and g not in ("vcn", "vcp"))
        assert carried, f"{name} in {path} carries no units"
        assert width == pytest.approx(carried * CASCODE_UM_PER_UNIT, rel=0.01), \
            f"{name} in {path} is {width} um wide for {carried} units"
