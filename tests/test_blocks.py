"""Block-run measurement tests"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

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


# Noise densities

FREQUENCIES = np.logspace(3, 9, 121)


def raw_text(vectors, frequencies=FREQUENCIES, plot="Noise Spectral Density Curves"):
    """An ngspice ASCII raw file of these (name, density) vectors."""
    names = ["frequency", *(name for name, _ in vectors)]
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{density[point]:.15e}" for _, density in vectors]
    return "\n".join(lines) + "\n"


def device(name, white, flicker=None):
    """A device's total and its parts, as the kit's MOS models print them (two flicker parts, one zero)."""
    flicker = np.zeros_like(FREQUENCIES) if flicker is None else flicker
    return [(f"onoise_{name}", np.sqrt(white ** 2 + flicker ** 2)), (f"onoise_{name}_flicker", 0 * white),
            (f"onoise_{name}_flicker", flicker), (f"onoise_{name}_idid", white)]


def flat(value, below=np.inf):
    return np.where(FREQUENCIES < below, value, 0.0)


def test_read_spectrum(tmp_path):
    print("a raw file of densities, with repeated names, and its garbled forms")
    vectors = [("onoise_spectrum", flat(2e-8)), *device("n.x1.nsg13_hv_nmos", flat(1e-8), flat(1e-9))]
    path = tmp_path / "n.raw"
    path.write_text(raw_text(vectors))
    frequencies, found = blocks.read_spectrum(path)
    assert np.allclose(frequencies, FREQUENCIES)
    assert [name for name, _ in found].count("onoise_n.x1.nsg13_hv_nmos_flicker") == 2
    assert np.allclose(found[3][1], 1e-9)

    good = raw_text(vectors)
    broken = [raw_text(vectors, plot="Integrated Noise"),
              good.replace("\t1.000000000000000e-09", "\tnan", 1),
              good.replace("\t1.000000000000000e-09", "\t-1.000000000000000e-09", 1),
              good.replace("\t1.000000000000000e-09", "\tgarbled", 1),
              good.replace("No. Points: 121", "No. Points: 122"),
              good[:len(good) // 2],
              good.replace("Values:", "Numbers:")]
    for text in broken:
        path.write_text(text)
        with pytest.raises(BlockError):
            blocks.read_spectrum(path)
    with pytest.raises(BlockError):
        blocks.read_spectrum(tmp_path / "missing.raw")


def test_device_densities_split_flicker():
    print("each device's flicker parts apart from the rest; parts that don't add up fail")
    vectors = [("onoise_spectrum", np.sqrt(flat(1e-16) + flat(4e-16) + flat(1e-18))),
               *device("n.x1.nsg13_hv_nmos", flat(1e-8), flat(1e-9)), *device("n.x2.nsg13_hv_pmos", flat(2e-8))]
    found, total = blocks.device_densities(FREQUENCIES, vectors)
    assert set(found) == {"n.x1.nsg13_hv_nmos", "n.x2.nsg13_hv_pmos"}
    assert np.allclose(found["n.x1.nsg13_hv_nmos"][1], 1e-18)
    assert np.allclose(found["n.x1.nsg13_hv_nmos"][0], 1.01e-16)
    assert np.allclose(found["n.x2.nsg13_hv_pmos"][1], 0.0)
    assert np.allclose(total, 5.01e-16)

    wrong_part = [(name, value * (1.5 if name.endswith("_idid") else 1)) for name, value in vectors]
    with pytest.raises(BlockError, match="parts"):
        blocks.device_densities(FREQUENCIES, wrong_part)
    wrong_total = [(name, value * (2 if name == "onoise_spectrum" else 1)) for name, value in vectors]
    with pytest.raises(BlockError, match="add up"):
        blocks.device_densities(FREQUENCIES, wrong_total)
    with pytest.raises(BlockError):
        blocks.device_densities(FREQUENCIES, vectors[1:])


# Sampled variances

def test_sampled_variance_of_white_noise():
    print("a white density read once gives its integral")
    assert blocks.sampled_variance(FREQUENCIES, [(flat(2e-12), 0)]) == pytest.approx(4e-24 * (1e9 - 1e3), rel=1e-9)
    both = blocks.sampled_variance(FREQUENCIES, [(flat(2e-12), 0), (flat(1e-12), 0)])
    assert both == pytest.approx(9e-24 * (1e9 - 1e3), rel=1e-9)
    assert blocks.sampled_variance(FREQUENCIES, []) == 0.0


def test_sampled_variance_cancels_slow_noise():
    print("one noise read twice half a cycle apart: cancelled at low frequency, doubled or more at high")
    slow = np.sqrt(1e-20 * 1e3 / FREQUENCIES)
    single = blocks.sampled_variance(FREQUENCIES, [(slow, 0)])
    assert single == pytest.approx(1e-17 * math.log(1e6), rel=0.01)
    # below 100 kHz the pair leaves 2 (1 - cos(pi f / fs)) of 1/f noise, about (pi f / fs)^2
    below = np.logspace(3, 5, 41)
    pink = np.sqrt(1e-14 / below)
    pair = blocks.sampled_variance(below, [(pink, 0), (-pink, 1)])
    expected = quad(lambda f: 1e-14 / f * 2 * (1 - math.cos(math.pi * f / 1e6)), 1e3, 1e5)[0]
    assert pair == pytest.approx(expected, rel=0.01)
    assert pair < 0.02 * blocks.sampled_variance(below, [(pink, 0)])
    # over the whole band 1/f noise keeps more than a single read, because every decade above the clock doubles
    assert 1.1 * single < blocks.sampled_variance(FREQUENCIES, [(slow, 0), (-slow, 1)]) < 1.5 * single

    # a single tone at the clock frequency: the two reads are in opposite phase and add, |1 - exp(-j pi)|^2 = 4
    tone = np.array([1e6 * (1 - 1e-4), 1e6, 1e6 * (1 + 1e-4)])
    peak = np.array([0.0, 1e-12, 0.0])
    ratio = blocks.sampled_variance(tone, [(peak, 0), (-peak, 1)]) / blocks.sampled_variance(tone, [(peak, 0)])
    assert ratio == pytest.approx(4.0, rel=1e-3)
    # and at half the clock frequency, |1 + j|^2 = 2
    half = tone / 2
    assert (blocks.sampled_variance(half, [(peak, 0), (-peak, 1)])
            / blocks.sampled_variance(half, [(peak, 0)])) == pytest.approx(2.0, rel=1e-3)

    # over a wide white band the pair averages twice the single read
    wide = blocks.sampled_variance(FREQUENCIES, [(flat(1e-12), 0), (-flat(1e-12), 1)])
    assert wide / blocks.sampled_variance(FREQUENCIES, [(flat(1e-12), 0)]) == pytest.approx(2.0, rel=1e-3)

    # with the same sign the reads add, four times a single read at low frequency
    low = np.where(FREQUENCIES < 1e4, 1e-12, 0.0)
    assert (blocks.sampled_variance(FREQUENCIES, [(low, 0), (low, 1)])
            / blocks.sampled_variance(FREQUENCIES, [(low, 0)])) == pytest.approx(4.0, rel=1e-3)


# One noise run from its densities

OHMS = 1e4
# a flicker density of 1e-17 V^2/Hz at 1 kHz integrates to 1e-14 ln(1e6) V^2 over the runs' band
PINK = np.sqrt(1e-17 * 1e3 / FREQUENCIES)
BAND = 1e9 - 1e3


def sample_run(switch=1e-9, copy_noise=1e-9, scale_total=1.0):
    """Densities of a sample run: cell, partner, copies and bias generator, each white over the band."""
    cell = [device(f"n.xsample_d.xm{index}.nsg13_hv_{'p' if index in (3, 4) else 'n'}mos", flat(1e-8), PINK)
            for index in (1, 2, 3, 4)]
    parts = [*sum(cell, []),
             *device("n.xsample_d.xm5.nsg13_hv_nmos", flat(switch)),
             *device("n.xpass_d.nsg13_hv_nmos", flat(1e-9)),
             *device("n.xhold_d.xm1.nsg13_hv_nmos", flat(2e-8), 2 * PINK),
             *device("n.xbias.xm1.nsg13_hv_pmos", flat(1.5e-8)),
             *device("n.xbias.xm4.nsg13_hv_nmos", flat(0.5e-8))]
    for name in ("xcopy_a.nsg13_hv_nmos", "xcopy_cascode_a.nsg13_hv_nmos", "xbalance_a.nsg13_hv_pmos",
                 "xbalance_cascode_a.nsg13_hv_pmos"):
        parts += device(f"n.{name}", flat(copy_noise), PINK * copy_noise / 1e-9)
    total = np.sqrt(sum(value ** 2 for name, value in parts
                        if not any(name.endswith(part) for part in ("_flicker", "_idid"))))
    printed = {"": math.sqrt(np.trapezoid(total ** 2, FREQUENCIES)) * scale_total}
    return [("onoise_spectrum", total), *parts], printed


def test_cell_noise_by_source():
    print("a sample run's sources, each against its own integral")
    vectors, printed = sample_run()
    cell = blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3})
    white = (4 * 1e-16 + 1e-18 + 1e-18 + 4e-16) * BAND
    flicker = 1e-14 * math.log(1e6)
    assert cell.amps == pytest.approx(math.sqrt(white) / OHMS, rel=1e-3)
    assert cell.partner_amps == pytest.approx(math.sqrt(4e-16 * BAND) / OHMS, rel=1e-3)
    assert cell.copies_amps == pytest.approx(math.sqrt(4e-18 * BAND) / OHMS, rel=1e-3)
    # the copies' flicker noise is read once, the cells' through the pair's transfer
    assert cell.copies_flicker_amps == pytest.approx(math.sqrt(4 * flicker) / OHMS, rel=0.01)
    pair = blocks.sampled_variance(FREQUENCIES, [(PINK, 0), (-PINK, 1)]) / 2
    assert cell.flicker_amps == pytest.approx(math.sqrt(8 * pair) / OHMS, rel=1e-3)
    assert cell.partner_flicker_amps == pytest.approx(math.sqrt(4 * pair) / OHMS, rel=1e-3)
    assert cell.before_amps == pytest.approx(math.sqrt(white + 8 * flicker) / OHMS, rel=0.01)
    assert np.allclose(cell.bias_density ** 2, 2.5e-16 / OHMS ** 2)
    assert not cell.kt_c_added


def test_cell_noise_adds_kt_c_for_a_silent_switch():
    print("a sampling switch without noise gets kT/C of the gate")
    vectors, printed = sample_run(switch=0.0)
    cell = blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3})
    white = (4 * 1e-16 + 1e-18 + 4e-16) * BAND
    kt_c = blocks.BOLTZMANN * 300.15 / 1e-12
    assert cell.kt_c_added
    assert cell.amps == pytest.approx(math.sqrt(white + kt_c) / OHMS, rel=1e-3)


def test_cell_noise_refuses_a_silent_or_garbled_run():
    print("a copy without noise, a missing copy and a total that the densities miss all fail")
    vectors, printed = sample_run(copy_noise=0.0)
    with pytest.raises(BlockError, match="xcopy_(cascode_)?a"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3})
    vectors, printed = sample_run()
    with pytest.raises(BlockError, match="xcopy_(cascode_)?b"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3, "b": 5})
    vectors, printed = sample_run(scale_total=1.1)
    with pytest.raises(BlockError, match="printed"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3})
    vectors, printed = sample_run()
    no_bias = [(name, value) for name, value in vectors if ".xbias." not in name]
    no_bias[0] = ("onoise_spectrum", np.sqrt(vectors[0][1] ** 2 - 2.5e-16))
    printed = {"": math.sqrt(np.trapezoid(no_bias[0][1] ** 2, FREQUENCIES))}
    with pytest.raises(BlockError, match="bias generator"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, no_bias, copies={"a": 3})


# Sources of the estimate

def runs(bias=1e-12):
    def cell(index, density=bias):
        return blocks.CellNoise(amps=index * 1e-9, gate_volts=0.0, ohms=OHMS, partner_amps=index * 0.5e-9,
                                left_out_volts=0.0, kt_c_added=False, flicker_amps=index * 0.1e-9,
                                partner_flicker_amps=index * 0.05e-9, copies_amps=index * 0.2e-9,
                                copies_flicker_amps=index * 0.01e-9, before_amps=index * 1.1e-9,
                                partner_before_amps=index * 0.6e-9, frequencies=FREQUENCIES,
                                bias_density=flat(density),
                                diodes={"s_node": 9e-9, "input": 3e-9} if index == 1 else {"s_node": 99e-9},
                                diodes_flicker={"s_node": 0.9e-9, "input": 0.3e-9} if index == 1 else {})
    return {position: cell(index + 1) for index, position in enumerate(
        ["c0_sample", "c0_hold", "l1_sample", "l1_hold", "c2_sample", "c2_hold", "out_sample", "out_hold"])}


def test_noise_sources():
    print("the runs as white sources and one bias line with its signs and half-cycle delays")
    cells = runs()
    white, bias, before = blocks.noise_sources(cells)
    assert set(white) == {"cells", "flicker", "copies", "diodes"}
    # the diodes' own noise comes from the u0 run alone
    assert white["diodes"] == {"s_node": 9e-9, "input": 3e-9}
    assert white["flicker"]["s_node"] == pytest.approx(0.9e-9) and white["flicker"]["input"] == pytest.approx(0.3e-9)
    assert white["cells"]["c2_hold"] == pytest.approx(6e-9) and white["cells"]["out_drive"] == pytest.approx(4e-9)
    assert white["flicker"]["l1_sample"] == pytest.approx(math.hypot(0.3e-9, 0.03e-9))
    assert white["flicker"]["out_drive"] == pytest.approx(0.4e-9)
    assert white["copies"]["out_sample"] == pytest.approx(1.4e-9)
    assert before["c0_sample"] == pytest.approx(1.1e-9) and before["out_drive"] == pytest.approx(4.8e-9)

    # a delay takes the line negated at its sampling edge and back half a cycle later
    assert [delay for _, delay in bias["c0_sample"]] == [0] and np.allclose(bias["c0_sample"][0][0], -1e-12)
    assert [delay for _, delay in bias["c0_hold"]] == [1] and np.allclose(bias["c0_hold"][0][0], 1e-12)
    # the output hold: +b_1, then -b_2 half a cycle later and +b_2 / 2 when the ADC samples
    assert np.allclose(bias["out_sample"][0][0], 1e-12)
    assert [delay for _, delay in bias["out_hold"]] == [1, 2]
    assert np.allclose(bias["out_hold"][0][0], -1e-12) and np.allclose(bias["out_hold"][1][0], 0.5e-12)

    del cells["l1_hold"]
    with pytest.raises(BlockError, match="l1_hold"):
        blocks.noise_sources(cells)
    cells = runs()
    cells["c2_sample"] = dataclasses.replace(cells["c2_sample"], frequencies=FREQUENCIES * 2)
    with pytest.raises(BlockError):
        blocks.noise_sources(cells)
    cells = runs()
    cells["c0_sample"] = dataclasses.replace(cells["c0_sample"], diodes={"s_node": 9e-9})
    with pytest.raises(BlockError, match="diode"):
        blocks.noise_sources(cells)


def test_noise_deck_with_copies(tmp_path):
    print("the copies sit on the sampled node with their balances, cascodes and a held gate")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    blocks.noise_deck(tmp_path / "noise_sample_36.sp", header, netlist, "sample", 36, {"s1_c0": 13})
    text = (tmp_path / "noise_sample_36.sp").read_text()
    assert "xcopy_s1_c0 copy_s1_c0 copy_gate avss avss sg13_hv_nmos w=3.9u l=12u ng=13 m=1" in text
    assert "xcopy_cascode_s1_c0 u_d vcn copy_s1_c0 avss sg13_hv_nmos w=3.714u l=2u ng=1 m=1" in text
    assert "xbalance_s1_c0 balance_s1_c0 vbp avdd avdd sg13_hv_pmos w=5.2u l=7.5u ng=13 m=1" in text
    assert "xbalance_cascode_s1_c0 u_d vcp balance_s1_c0 avdd sg13_hv_pmos w=3.714u l=2u ng=1 m=1" in text
    assert "alter vcopy dc = $&held" in text and "alter vheld dc = $&held" in text
    assert "write noise_sample_36.raw" in text and "klu" not in text.lower()
    blocks.noise_deck(tmp_path / "noise_out_sample_0.sp", header, netlist, "out_sample", 0, {"load": 129})
    assert "xcopy_cascode_load y vcn" in (tmp_path / "noise_out_sample_0.sp").read_text()
    with pytest.raises(BlockError):
        blocks.noise_deck(tmp_path / "noise_hold_36.sp", header, netlist, "hold", 36, {"s1_c0": 13})
    with pytest.raises(BlockError):
        blocks.noise_deck(tmp_path / "noise_sample_36.sp", header, netlist, "sample", 36, {"s1_c0": 2.5})


def test_noise_deck_with_diodes(tmp_path):
    print("the S sum's and the input's diodes sit in the u0 deck and feed their share of two copies")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    copies, diodes = blocks.copy_branches()["u0"], blocks.reference_diodes("u0")
    blocks.noise_deck(tmp_path / "noise_sample_36.sp", header, netlist, "sample", 36, copies, diodes)
    text = (tmp_path / "noise_sample_36.sp").read_text()
    for line in ("xsum_diode sum_n s avss avss sg13_hv_nmos w=32.1u l=12u ng=107 m=1",
                 "xsum_cascode s vcn sum_n avss sg13_hv_nmos w=30.57u l=2u ng=1 m=1",
                 "xsum_source sum_p vbp avdd avdd sg13_hv_pmos w=42.8u l=7.5u ng=107 m=1",
                 "xsumcopy_s1_x1 sumcopy_s1_x1 copy_gate avss avss sg13_hv_nmos w=21u l=12u ng=70 m=1",
                 "xterm_diode term_n in avss avss sg13_hv_nmos w=21u l=12u ng=70 m=1",
                 "cterm_source in 0 2p",
                 "xcopy_p0_elem copy_p0_elem copy_gate avss avss sg13_hv_nmos w=3.9u l=12u ng=13 m=1",
                 "xcopy_tap_p0_elem copy_p0_elem in avss avss sg13_hv_nmos w=3.9u l=12u ng=13 m=1",
                 "xcopy_tap_s1_c0 copy_s1_c0 s avss avss sg13_hv_nmos w=3.9u l=12u ng=13 m=1"):
        assert line in text, line
    assert "xcopy_s1_c0 " not in text
    assert text.count("vcopy copy_gate 0 0.9") == 1
    assert set(blocks.reference_diodes("u2")) == {"s_node"} and blocks.reference_diodes("y")["s_node"].branch == "s1_y"
    with pytest.raises(BlockError):
        blocks.reference_diodes("s")
    with pytest.raises(BlockError):
        blocks.noise_deck(tmp_path / "noise_sample_36.sp", header, netlist, "sample", 36, {"s1_c0": 13}, diodes)


def test_copy_branches_follow_the_netlists():
    print("the copies of each node and the diodes that feed them, as the adaptors and the wave filter wire them")
    root = Path(__file__).resolve().parent.parent
    cells = {}
    for name in ("adaptor_parallel", "adaptor_parallel_matched", "adaptor_series"):
        path = root / "build" / "cells" / f"{name}.spice"
        if not path.exists():
            pytest.fail(f"{path} is missing: run make cells first")
        cells[name] = path.read_text()

    def outputs(text):
        """{output port: {gate port: NMOS units behind its cascode}} of one adaptor."""
        devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
        found = {}
        for words in devices:
            drain, gate, source = words[1:4]
            if gate == "vcn" and source not in ("avss", "avdd"):
                for other in devices:
                    if other[1] == source and other[5] == "sg13_hv_nmos":
                        gates = found.setdefault(drain, {})
                        gates[other[2]] = gates.get(other[2], 0) + int(re.search(r"ng=(\d+)", " ".join(other))[1])
        return found

    # the wave filter's instances name each adaptor's nodes
    wave = (root / "spice" / "wave_filter.spice").read_text()
    ports = {"adaptor_parallel": "avdd avss in_term term_gate g_sample g_hold out_elem out_s out_l1 vbp vbp_term vcp vcn",
             "adaptor_parallel_matched": "avdd avss g_sample g_hold out_elem out_s out_l1 vbp vcp vcn",
             "adaptor_series": "avdd avss s_in sum_gate g_x1 out_c0 out_c2 out_l1 out_y vbp vcp vcn"}
    nodes = {}
    for line in wave.splitlines():
        words = line.split()
        if words and words[-1] in ports:
            wiring = dict(zip(ports[words[-1]].split(), words[1:-1]))
            for port, gates in outputs(cells[words[-1]]).items():
                nodes.setdefault(wiring[port], []).append({wiring[gate]: units for gate, units in gates.items()})
    load = re.search(r"^xcopy copy_n g_hold .*ng=(\d+)", wave, re.M)
    nodes.setdefault("y", []).append({"gh2": int(load[1])})

    for node, branches in blocks.copy_branches().items():
        found = sorted(sum(gates.values()) for gates in nodes[node])
        print(f"  {node}: netlists {found}, noise runs {sorted(branches.values())}")
        assert found == sorted(branches.values())
        # the units that copy the S sum (node s) and the input (node iin)
        diodes = blocks.reference_diodes(node)
        for position, gate in (("s_node", "s"), ("input", "iin")):
            copied = sum(gates.get(gate, 0) for gates in nodes[node])
            assert copied == (diodes[position].taps if position in diodes else 0), f"{node} copies {gate}"

    # the diodes' own nodes: the S diode with the x1 copy on one cascode, and the input diode
    diodes = blocks.reference_diodes("u0")
    found = sorted(sum(gates.values()) for gates in nodes["s"])
    sum_node = diodes["s_node"]
    expected = [sum_node.units + sum_node.copies["s1_x1"], sum_node.copies["p0_s"], sum_node.copies["p2_s"]]
    print(f"  s: netlists {found}, noise runs {sorted(expected)}")
    assert found == sorted(expected)
    assert [sum(gates.values()) for gates in nodes["iin"]] == [diodes["input"].units]


def test_cell_noise_refers_each_diode_to_its_node():
    print("a diode's share at the gate, scaled by its copy ratio into u0")
    vectors, printed = sample_run()
    diode = blocks.Diode("sum", "s", 107, {}, "a", 3, 80.0, 0.0)
    extra = []
    for part, kind in (("diode", "n"), ("cascode", "n"), ("source", "p"), ("source_cascode", "p")):
        extra += device(f"n.xsum_{part}.nsg13_hv_{kind}mos", flat(1e-9), PINK)
    total = np.sqrt(vectors[0][1] ** 2 + 4 * (1e-18 + PINK ** 2))
    # all three units of the branch sit on the diode, so the branch has a tap device and no held one
    vectors = [("onoise_spectrum", total), *((name.replace("xcopy_a", "xcopy_tap_a"), value) for name, value in vectors[1:]),
               *extra]
    printed = {"": math.sqrt(np.trapezoid(total ** 2, FREQUENCIES))}
    cell = blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors, copies={"a": 3},
                             diodes={"s_node": diode})
    assert cell.diodes["s_node"] == pytest.approx(math.sqrt(4e-18 * BAND) / OHMS * 107 / 3, rel=1e-3)
    assert cell.diodes_flicker["s_node"] == pytest.approx(math.sqrt(4e-14 * math.log(1e6)) / OHMS * 107 / 3, rel=0.01)
    assert cell.copies_amps == pytest.approx(math.sqrt(4e-18 * BAND) / OHMS, rel=1e-3)
    # the diode's devices are not the cells'
    white = (4 * 1e-16 + 1e-18 + 1e-18 + 4e-16) * BAND
    assert cell.amps == pytest.approx(math.sqrt(white) / OHMS, rel=1e-3)
    with pytest.raises(BlockError, match="xcopy_tap_a"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, vectors[:1] + [
            (name.replace("xcopy_tap_a", "xcopy_a"), value) for name, value in vectors[1:]], copies={"a": 3},
            diodes={"s_node": diode})
    silent = [(name, value * (0 if name.startswith("onoise_n.xsum_source.") else 1)) for name, value in vectors]
    silent[0] = ("onoise_spectrum", np.sqrt(total ** 2 - 1e-18 - PINK ** 2))
    printed = {"": math.sqrt(np.trapezoid(silent[0][1] ** 2, FREQUENCIES))}
    with pytest.raises(BlockError, match="xsum_source"):
        blocks.cell_noise("run", "gs_d", "gh_d", OHMS, 1e-12, printed, FREQUENCIES, silent, copies={"a": 3},
                          diodes={"s_node": diode})
