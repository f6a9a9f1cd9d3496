"""Block-run measurement tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from ganlet import blocks
from ganlet.blocks import BlockError


def known_cubic(x):
    return 3e-9 + 0.999 * x + 100.0 * x ** 2 - 2e8 * x ** 3


# Transfer fit

def test_fit_recovers_known_cubic():
    print("cubic fit of a known transfer, in both orders")
    x = blocks.staircase()
    for order in (x, x[::-1]):
        found = blocks.fit_transfer(order, known_cubic(order))
        assert found.pedestal == pytest.approx(3e-9, rel=1e-6)
        assert found.gain == pytest.approx(0.999, rel=1e-9)
        assert found.a2 == pytest.approx(100.0, rel=1e-6)
        assert found.a3 == pytest.approx(-2e8, rel=1e-6)
        assert found.residual < 1e-15
        assert found.points == 17
        assert found.span == pytest.approx(4e-6)
        assert found(1e-6) == pytest.approx(known_cubic(1e-6), rel=1e-9)


def test_fit_residual():
    print("a known scatter shows in the residual")
    x = blocks.staircase()
    scatter = np.where(np.arange(x.size) % 2, 1e-10, -1e-10)
    found = blocks.fit_transfer(x, known_cubic(x) + scatter)
    assert 0.5e-10 < found.residual < 1e-10


@pytest.mark.parametrize("inputs, outputs", [
    (np.linspace(-4e-6, 4e-6, 5), np.linspace(-4e-6, 4e-6, 5)),
    (np.linspace(-4e-6, 4e-6, 9), np.linspace(-4e-6, 4e-6, 8)),
    (np.linspace(1e-6, 4e-6, 9), np.linspace(1e-6, 4e-6, 9)),
    (np.full(9, 1e-6), np.full(9, 1e-6)),
    (np.linspace(-4e-6, 4e-6, 9), np.r_[np.linspace(-4e-6, 4e-6, 8), np.nan]),
])
def test_fit_refuses_bad_readings(inputs, outputs):
    print("a fit of too few, one-sided or broken readings fails")
    with pytest.raises(BlockError):
        blocks.fit_transfer(inputs, outputs)


# Stimulus

def test_staircase_and_order():
    print("levels and their jumping order")
    levels = blocks.staircase(9, 4e-6)
    assert levels[0] == -4e-6 and levels[-1] == 4e-6 and len(levels) == 9
    order = blocks.interleaved(levels)
    assert sorted(order) == sorted(levels)
    assert list(order[:3]) == [-4e-6, 4e-6, -3e-6]
    with pytest.raises(BlockError):
        blocks.staircase(5)


def test_pwl_changes_in_phi2_of_the_cycle_before():
    print("a value for cycle n starts 700 ns into cycle n - 1")
    text = blocks._pwl([0.0, 2e-6, 0.0], 5)
    numbers = [float(word) for word in re.findall(r"[-+0-9.e]+", text)]
    times, values = numbers[0::2], numbers[1::2]
    assert times[1] == pytest.approx(5.7e-6) and values[2] == pytest.approx(2e-6)
    assert times[3] == pytest.approx(6.7e-6) and values[4] == 0.0


def test_transfer_deck(tmp_path):
    print("the deck's loads, meters and staircase")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    cycles, held = blocks.transfer_deck(tmp_path / "t.sp", header, netlist, {"c2": 165, "c0": 36}, levels=9)
    text = (tmp_path / "t.sp").read_text()
    assert cycles == blocks.START_CYCLES + 2 * 9 + 1
    assert "xload_sample_c2 avdd gs_c2 avss avss sg13_hv_nmos w=49.5u l=12u ng=165 m=1" in text
    assert "xload_hold_c0 avdd gh_c0 avss avss sg13_hv_nmos w=10.8u l=12u ng=36 m=1" in text
    assert f".include {header.resolve()}" in text and f".include {netlist.resolve()}" in text
    assert "wrdata t.txt i(vhold_c2) i(vhold_c0) i(vadc)" in text
    assert "klu" not in text.lower()
    assert re.search(r"^tran 5e-09 \S+ 0 5e-08$", text, re.M)
    blocks.transfer_deck(tmp_path / "p.sp", header, netlist, {"c0": 36}, levels=9, probes=["v(ws_c0)"], max_step=25e-9)
    probed = (tmp_path / "p.sp").read_text()
    assert re.search(r"^tran 5e-09 \S+ 0 2.5e-08$", probed, re.M)
    assert "wrdata p.txt i(vhold_c0) i(vadc) v(ws_c0)" in probed and "save i(vhold_c0) i(vadc) v(ws_c0)" in probed

    # the corrections add up to each level in turn, with the sign of x' = x - i(u)
    pwl = re.search(r"^icor_c0 0 u_c0 pwl\((.*)\)$", text, re.M)[1].split()
    values = [float(word) for word in pwl[1::2]]
    steps = np.array(values[2::2])
    steps = steps[np.nonzero(steps)]
    assert np.allclose(-np.cumsum(steps), blocks.staircase(9))
    assert len(held) == cycles - blocks.START_CYCLES - 1


# Reading ngspice's output

def test_read_table(tmp_path):
    print("a wrdata table, a missing column and a garbled value")
    path = tmp_path / "t.txt"
    rows = "\n".join(f"{t:.3e} {1e-6 * t:.4e} {2e-6:.4e}" for t in np.linspace(0, 5e-6, 20))
    path.write_text(" time i(vhold_c0) i(vadc)\n" + rows + "\n")
    times, found = blocks._read_table(path, ["i(vhold_c0)", "i(vadc)"])
    assert found["i(vadc)"][0] == pytest.approx(2e-6)
    readings = blocks._readings(times, found["i(vadc)"], [1, 2])
    assert np.allclose(readings, 2e-6)
    with pytest.raises(BlockError):
        blocks._readings(times, found["i(vadc)"], [6])
    with pytest.raises(BlockError):
        blocks._readings(times, found["i(vadc)"] * 1e3, [1])
    with pytest.raises(BlockError):
        blocks._read_table(path, ["i(vhold_l1)"])
    path.write_text(" time i(vadc)\n" + "\n".join(f"{t:.3e} nan" for t in np.linspace(0, 5e-6, 20)) + "\n")
    with pytest.raises(BlockError):
        blocks._read_table(path, ["i(vadc)"])
    path.write_text(" time i(vadc)\n0 1\n1 oops\n")
    with pytest.raises(BlockError):
        blocks._read_table(path, ["i(vadc)"])


NOISE_LOG = """
inoise_total = 1.0e-04
onoise_total = 5.0000000000e-05
onoise_total_n.xsample_d.xm1.nsg13_hv_nmos = 3.0000000000e-05
onoise_total_n.xsample_d.xm1.nsg13_hv_nmos_idid = 2.9000000000e-05
onoise_total_n.xsample_d.xm1.nsg13_hv_nmos_flicker = 0.0000000000e+00
onoise_total_n.xbias.xm1.nsg13_hv_pmos = 4.0000000000e-05
onoise_total_n.xbias.xr1.nr1 = 0.0
onoise_total_n.xbias.xr1.nr1_body thermal noise = 0.0
"""


def test_noise_totals():
    print("device totals from the integrated-noise plot")
    totals = blocks._noise_totals(NOISE_LOG)
    assert totals == {"": 5e-5, "n.xsample_d.xm1.nsg13_hv_nmos": 3e-5, "n.xbias.xm1.nsg13_hv_pmos": 4e-5,
                      "n.xbias.xr1.nr1": 0.0}
    with pytest.raises(BlockError):
        blocks._noise_totals(NOISE_LOG.replace("3.0000000000e-05", "nan"))
    assert blocks._echoed("transimpedance = 1.25e4\n", "transimpedance") == 1.25e4
    for text in ("", "transimpedance = -3\n", "transimpedance = x\n", "transimpedance = 1\ntransimpedance = 2\n"):
        with pytest.raises(BlockError):
            blocks._echoed(text, "transimpedance")


def test_noise_refuses_klu(tmp_path):
    print("a header with KLU is refused before .noise runs")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.option method=gear klu\n")
    netlist.write_text("* cells\n")
    with pytest.raises(BlockError, match="KLU"):
        blocks.memory_noise("sample", header, netlist, tmp_path, 36)
    header.write_text("* header\n")
    with pytest.raises(BlockError, match="position"):
        blocks.memory_noise("middle", header, netlist, tmp_path, 36)


def test_ngspice_failure_raises(tmp_path):
    print("an ngspice error fails the run")
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include nowhere.spice\nr1 a 0 1k\n.end\n")
    with pytest.raises(BlockError):
        blocks.run_ngspice(deck, tmp_path / "broken.log")
    with pytest.raises(BlockError):
        blocks.transfers(tmp_path / "none.spice", tmp_path / "none.spice", tmp_path)
    with pytest.raises(BlockError):
        blocks.transfers(deck, deck, tmp_path, {"c0": 3.5})


# The block decks copy the delay and the output hold with meters added, so their devices must
# follow the SPICE levels.
_DEVICE = re.compile(r"^x\S+ .*?\b(sg13_hv_\w+ w=\S+ l=\S+|cparasitic c=\S+|memory_cell)", re.M)


def _sizes(text):
    return sorted(_DEVICE.findall(text))


def test_delay_deck_follows_the_spice_level():
    print("the block deck's delay has the devices of spice/delay.spice")

    level = (Path(__file__).resolve().parent.parent / "spice" / "delay.spice").read_text()
    deck = "\n".join(blocks._delay("d", 0, "phi1e phi1eb", "phi2e phi2eb", "phi1", "phi2"))
    assert _sizes(deck) == _sizes(level)


def test_output_hold_deck_follows_the_spice_level():
    print("the block deck's output hold has the devices of the wave filter's hold")

    root = Path(__file__).resolve().parent.parent
    filter_text = (root / "spice" / "wave_filter.spice").read_text()
    hold = [line for line in filter_text.split("\n")
            if re.match(r"x(hold[12]|y_pass|y_steer|y_dump|h_pass|out_pass|out_pass_p|wire_(y|h1|h2|y_dump)) ", line)]
    top = [line for line in (root / "spice" / "ganlet.spice").read_text().split("\n") if line.startswith("xwire_iout ")]
    deck = "\n".join(blocks._output_hold("phi1e phi1eb", "phi2e phi2eb", "phi1", "phi2", "phi2", "phi1", "phi1eb"))
    assert _sizes(deck) == _sizes("\n".join(hold + top))
