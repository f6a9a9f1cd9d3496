"""Trim tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ganlet.settle_proof import Record, judge
from ganlet.step import log_samples
from ganlet.trim import FIT_START, FULL_SCALE, LSB_AMPS, TrimError, code_bits, trim, worst_end

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def dac(offset, lsb=LSB_AMPS, log=None):
    """Output current of an ideal sign-magnitude DAC on top of an offset."""
    def measure(code):
        amps = offset + code * lsb
        if log is not None:
            log.append(code)
        return amps
    return measure


# Code words

def test_code_bits():
    print("code words")
    assert code_bits(0) == (0, 0, 0, 0, 0, 0)
    assert code_bits(5) == (1, 0, 1, 0, 0, 0)
    assert code_bits(-5) == (1, 0, 1, 0, 0, 1)
    assert code_bits(-31) == (1, 1, 1, 1, 1, 1)
    assert code_bits(16) == (0, 0, 0, 0, 1, 0)
    for bad in (32, -32, 1.0, True, "3", None):
        with pytest.raises(TrimError):
            code_bits(bad)


# Synthetic DAC

@pytest.mark.parametrize("offset, code", [(300e-9, -9), (-300e-9, 9), (150e-9, -5), (-150e-9, 5), (10e-9, 0), (-10e-9, 0),
                                          (992e-9, -31), (-992e-9, 31)])
def test_known_codes(offset, code):
    print(f"offset {offset * 1e9:+.0f} nA")
    result = trim(dac(offset))
    assert result.code == code
    assert result.untrimmed == pytest.approx(offset)
    assert result.residual == pytest.approx(offset + code * LSB_AMPS)
    assert abs(result.residual) <= LSB_AMPS / 2 + 1e-15


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_between_codes(sign):
    print(f"between codes, sign {sign:+d}")
    # 4.4 and 4.6 LSB round to different codes and leave residuals below half an LSB
    assert trim(dac(sign * 4.4 * LSB_AMPS)).code == -sign * 4
    assert trim(dac(sign * 4.6 * LSB_AMPS)).code == -sign * 5
    assert abs(trim(dac(sign * 4.6 * LSB_AMPS)).residual) == pytest.approx(0.4 * LSB_AMPS)


@pytest.mark.parametrize("sign", [1, -1])
def test_beyond_full_scale(sign):
    print(f"beyond full scale, sign {sign:+d}")
    offset = sign * 1.5e-6
    result = trim(dac(offset))
    assert result.code == -sign * FULL_SCALE
    assert result.residual == pytest.approx(offset - sign * FULL_SCALE * LSB_AMPS)
    # the verify step wants to go further, and the end of the range stops it
    assert [code for code, _ in result.steps] == [0, -sign * FULL_SCALE]


@pytest.mark.parametrize("scale", [0.95, 1.05])
@pytest.mark.parametrize("sign", [1, -1])
def test_lsb_off_by_five_percent(scale, sign):
    print(f"LSB {scale:.2f} of nominal, sign {sign:+d}")
    lsb = scale * LSB_AMPS
    offset = sign * 900e-9
    result = trim(dac(offset, lsb))
    best = min(range(-FULL_SCALE, FULL_SCALE + 1), key=lambda code: abs(offset + code * lsb))
    assert result.code == best
    assert abs(result.residual) <= lsb / 2 + 1e-15
    assert len(result.steps) >= 3


def test_steps_taken():
    print("step sequence")
    # 900 nA on a 30.4 nA LSB: 28, then 29 and 30 improve, 31 does not
    log = []
    result = trim(dac(-900e-9, 0.95 * LSB_AMPS, log))
    assert log == [0, 28, 29, 30, 31]
    assert [code for code, _ in result.steps] == log
    assert result.code == 30
    # one step that gets worse stops the search
    log = []
    result = trim(dac(300e-9, LSB_AMPS, log))
    assert log == [0, -9, -10]
    assert result.code == -9


def test_direction_of_first_step():
    print("first step direction")
    # the verify residual has the other sign from the offset, so the first step goes back toward zero
    log = []
    trim(dac(-900e-9, 1.05 * LSB_AMPS, log))
    assert log[:3] == [0, 28, 27]
    log = []
    trim(dac(900e-9, 1.05 * LSB_AMPS, log))
    assert log[:3] == [0, -28, -27]


def test_best_kept_in_both_orders():
    print("best code in both orders")
    # a nonmonotonic DAC: the search keeps the smaller residual whichever comes first
    readings = {0: 200e-9, -6: 13e-9, -7: -5e-9, -8: -40e-9}
    result = trim(readings.get)
    assert (result.code, result.residual) == (-7, -5e-9)
    readings = {0: 200e-9, -6: 5e-9, -7: -13e-9}
    result = trim(readings.get)
    assert (result.code, result.residual) == (-6, 5e-9)
    readings = {0: -200e-9, 6: -13e-9, 7: 5e-9, 8: 40e-9}
    assert trim(readings.get).code == 7
    readings = {0: -200e-9, 6: -5e-9, 7: 13e-9}
    assert trim(readings.get).code == 6


def test_worst_end_in_both_orders():
    print("worst end")
    assert worst_end(-120e-9, 80e-9) == -120e-9
    assert worst_end(80e-9, -120e-9) == -120e-9
    assert worst_end(30e-9, 90e-9) == 90e-9
    assert worst_end(90e-9, 30e-9) == 90e-9
    with pytest.raises(TrimError):
        worst_end(30e-9, math.nan)


# Bad measurements

@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "1.2e-7", "garbled", b"\x00", [1e-7], True])
def test_bad_first_measurement(bad):
    print(f"bad measurement {bad!r}")
    with pytest.raises(TrimError):
        trim(lambda code: bad)


@pytest.mark.parametrize("bad", [None, math.nan, "3e-9 A"])
def test_bad_later_measurement(bad):
    print(f"bad verify measurement {bad!r}")
    with pytest.raises(TrimError):
        trim(lambda code: 300e-9 if code == 0 else bad)


def test_missing_step_measurement():
    print("missing step measurement")
    readings = {0: 200e-9, -6: 13e-9}
    with pytest.raises(TrimError):
        trim(readings.get)


@pytest.mark.parametrize("lsb", [0, -32e-9, math.nan, None])
def test_bad_lsb(lsb):
    with pytest.raises(TrimError):
        trim(dac(100e-9), lsb)


# Command bench on the stand-in

HEADER = """* trim test header
.option seed=1
.temp 50
.param vdd=3.3
.param dvdd=1.2
.param standin_offset={offset}
.param standin_lsb={lsb}
.param standin_tc={tc}
.param standin_glitch=1u
"""


def bench(tmp_path, offset, lsb=32e-9, tc=0.0, macro="trim_standin.spice", extra=(), environment=None):
    (tmp_path / "init").mkdir(exist_ok=True)
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "header.spice").write_text(HEADER.format(offset=offset, lsb=lsb, tc=tc))
    variables = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path / "init"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                     SIGNOFF_NETLIST=str(CASES / "trim_cells.spice"), SIGNOFF_DIR=str(tmp_path),
                     SIGNOFF_CORNER="test", SIGNOFF_TEMP="50", SIGNOFF_DVDD="1.2")
    variables.update(environment or {})
    variables = {name: value for name, value in variables.items() if value is not None}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py"), "--macro", str(CASES / macro), "--start-node=", *extra],
                          cwd=ROOT, env=variables, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    (tmp_path / "command.log").write_text(done.stdout)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


@pytest.mark.parametrize("offset, code, residual", [(300e-9, -9, 12e-9), (-300e-9, 9, 12e-9), (-700e-9, 22, 4e-9)])
def test_bench_finds_code(tmp_path, offset, code, residual):
    print(f"bench, offset {offset * 1e9:+.0f} nA")
    status, figures = bench(tmp_path, f"{offset:.4e}")
    assert status == 0
    assert figures["trim_code"] == code
    # the ADC's 1 kOhm takes 0.1 % of the offset
    assert figures["untrimmed_na"] == pytest.approx(offset * 1e9 / 1.001, abs=0.05)
    assert figures["residual_27c_na"] == pytest.approx(residual * 1e9, abs=0.5)
    assert set(figures) == {"untrimmed_na", "trim_code", "residual_27c_na", "residual_m40c_na", "residual_85c_na",
                            "residual_ends_na", "macro_cycles", "timepoints_per_cycle", "iterations_per_cycle"}
    # one 27 C run to the fit window and two readings (the code and one step past it), and two end runs
    # that stop just after their last sample
    from ganlet.settle import FIT_LAST
    from ganlet.trim import AVERAGE_CYCLES
    assert figures["macro_cycles"] == pytest.approx(FIT_LAST + 0.75 + 2 * AVERAGE_CYCLES + 2 * (FIT_LAST + 0.45), abs=0.01)
    assert figures["timepoints_per_cycle"] > 100
    assert figures["iterations_per_cycle"] > figures["timepoints_per_cycle"]


def corners_config(tmp_path, corners):
    """A sign-off configuration that includes a file of corners, each (process, temperature)."""
    (tmp_path / "corners.toml").write_text("".join(f'[[corner]]\nname = "c{index}"\nprocess = "{process}"\ntemp = {celsius}\n'
                                                   for index, (process, celsius) in enumerate(corners)))
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "corners.toml"}"\n')
    return tmp_path / "config.toml"


@pytest.mark.parametrize("celsius, read, other", [("-40", "residual_m40c_na", "residual_85c_na"),
                                                  ("85", "residual_85c_na", "residual_m40c_na")])
def test_bench_split_ends(tmp_path, celsius, read, other):
    print(f"bench at a {celsius} C corner of a process with a corner at each end: that end alone is read")
    config = corners_config(tmp_path, [("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40)])
    split = {"SIGNOFF_TEMP": celsius, "SIGNOFF_PROCESS": "ss"}
    status, figures = bench(tmp_path, "-900n", lsb="30.4n", tc=2e-3, extra=("--corners", str(config)), environment=split)
    assert status == 0
    assert read in figures and other not in figures
    assert figures["residual_ends_na"] == pytest.approx(abs(figures[read]), abs=1e-3)
    # the same end from a corner between the ends, and both ends from another process's corner at this end
    status, both = bench(tmp_path, "-900n", lsb="30.4n", tc=2e-3, extra=("--corners", str(config)))
    assert both[read] == pytest.approx(figures[read], abs=1e-3)
    assert figures["macro_cycles"] < both["macro_cycles"]
    status, fast = bench(tmp_path, "-900n", lsb="30.4n", tc=2e-3, extra=("--corners", str(config)),
                         environment={"SIGNOFF_TEMP": celsius, "SIGNOFF_PROCESS": "ff"})
    assert status == 0
    assert read in fast and other in fast


def test_split_processes(tmp_path):
    print("processes split by the configuration's corners, and the project's own")
    from ganlet.trim import SimulationError, split_processes
    assert split_processes(corners_config(tmp_path, [("tt", 27), ("ss", -40), ("ss", 85), ("ff", -40)])) == {"ss"}
    assert split_processes(corners_config(tmp_path, [("ss", 85), ("ff", -40), ("ff", 85.0), ("ss", 27)])) == {"ff"}
    assert split_processes(corners_config(tmp_path, [("ss", -40), ("ff", 85)])) == set()
    assert split_processes(ROOT / "signoff" / "ganlet.toml", ROOT) == {"ss"}
    for corners in ([], [("ss", "cold")]):
        with pytest.raises(SimulationError):
            split_processes(corners_config(tmp_path, corners))
    (tmp_path / "garbled.toml").write_text("[[corner]\n")
    for path in (tmp_path / "absent.toml", tmp_path / "garbled.toml"):
        with pytest.raises(SimulationError):
            split_processes(path)


def test_bench_garbled_temperature(tmp_path):
    print("bench with a garbled corner temperature")
    assert bench(tmp_path, "100n", environment={"SIGNOFF_TEMP": "cold"})[0] != 0


@pytest.mark.parametrize("tc", [2e-3, -2e-3])
def test_bench_ends(tmp_path, tc):
    print(f"bench ends, tc1 {tc:+g}")
    # 900 nA and a 5 % low LSB need two steps, and a resistor tempco moves the ends apart
    status, figures = bench(tmp_path, "-900n", lsb="30.4n", tc=tc)
    assert status == 0
    assert figures["trim_code"] == 30
    assert figures["residual_27c_na"] == pytest.approx(12.0, abs=0.5)
    # the offset resistor of 1 MOhm and the ADC's 1 kOhm share the output current
    for name, celsius in (("residual_m40c_na", -40), ("residual_85c_na", 85)):
        factor = 1 + tc * (celsius - 27)
        assert figures[name] == pytest.approx((-900 / factor + 30 * 30.4) / (1 + 1e-3 / factor), abs=0.3)
    worst = max(abs(figures["residual_m40c_na"]), abs(figures["residual_85c_na"]))
    assert figures["residual_ends_na"] == pytest.approx(worst, abs=1e-3)
    assert abs(figures["residual_m40c_na"] - figures["residual_85c_na"]) > 100


@pytest.mark.parametrize("inject, code", [(0.5e-6, -16), (-0.5e-6, 16), (0.95e-6, -30), (-0.95e-6, 30)])
def test_bench_inject(tmp_path, inject, code):
    print(f"bench, {inject * 1e6:+.2f} uA injected")
    status, figures = bench(tmp_path, "0", extra=("--inject", f"{inject:g}"))
    assert status == 0
    assert figures["trim_code"] == code
    assert figures["untrimmed_na"] == pytest.approx(inject * 1e9, rel=2e-3)


@pytest.mark.parametrize("macro", ["trim_broken.spice", "trim_diverges.spice"])
def test_bench_simulation_fails(tmp_path, macro):
    print(f"bench on {macro}")
    status, figures = bench(tmp_path, "100n", macro=macro)
    assert status != 0
    assert not figures


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_bench_missing_input(tmp_path, missing):
    print(f"bench without {missing}")
    status, figures = bench(tmp_path, "100n", environment={missing: None})
    assert status != 0
    assert not figures


def test_bench_garbled_input(tmp_path):
    print("bench with garbled inputs")
    assert bench(tmp_path, "100n", extra=("--inject", "half"))[0] != 0
    assert bench(tmp_path, "100n", extra=("--inject", "nan"))[0] != 0
    assert bench(tmp_path, "100n", environment={"SIGNOFF_HEADER": str(tmp_path / "absent.spice")})[0] != 0
    assert bench(tmp_path, "100n", environment={"SIGNOFF_DVDD": "high"})[0] != 0


def test_bench_injected_cases(tmp_path):
    print("bench: four injected cases inside one transient")
    status, figures = bench(tmp_path, "20n", extra=("--cases", "5e-7,-5e-7,9.5e-7,-9.5e-7"))
    assert status == 0
    assert figures["residual_cases_na"] < 17
    assert figures["code_p0500"] != figures["code_m0500"]


@pytest.mark.parametrize("offset, code, residual", [(300e-9, -9, 12e-9), (-700e-9, 22, 4e-9)])
def test_bench_start_transient(tmp_path, offset, code, residual):
    print(f"bench with a start transient, offset {offset * 1e9:+.0f} nA")
    # a decay of about 1 uA with the filter's poles, which the fit must take off every window
    status, figures = bench(tmp_path, f"{offset:.4e}", macro="trim_decaying.spice")
    assert status == 0
    assert figures["trim_code"] == code
    assert figures["untrimmed_na"] == pytest.approx(offset * 1e9 / 1.001, abs=0.5)
    assert figures["residual_27c_na"] == pytest.approx(residual * 1e9, abs=0.5)
    for name in ("residual_m40c_na", "residual_85c_na"):
        assert figures[name] == pytest.approx(residual * 1e9, abs=0.5)


def test_bench_reversed_register(tmp_path):
    print("bench with the register wired to the DAC in reverse bit order")
    # code -9 lands on the DAC as -5, and the next step as +21, so the search stops far from zero
    status, figures = bench(tmp_path, "300n", macro="trim_reversed.spice")
    assert status == 0
    assert figures["residual_27c_na"] > 25


# Long records for the settle proof

@pytest.mark.parametrize("seed, code", [("10001", 6), ("10002", -6)])
def test_bench_record(tmp_path, seed, code):
    print(f"bench: a 100-cycle record of the stand-in's start transient on seed {seed}, with code {code:+d}")
    status, figures = bench(tmp_path, "300n", macro="trim_decaying.spice", extra=("--record", "100", "--code", "6"),
                            environment={"SIGNOFF_SEED": seed})
    assert status == 0
    assert figures["record_code"] == code
    assert figures["record_cycles"] == 100
    assert figures["macro_cycles"] == pytest.approx(99.75, abs=0.05)
    assert (tmp_path / "trim_record.sp").is_file()
    samples = np.array(log_samples(tmp_path / "command.log", "sample", 100))
    # the ADC's 1 kOhm takes 0.1 % of the output
    assert samples[92:].mean() == pytest.approx((300e-9 + code * LSB_AMPS) / 1.001, abs=0.5e-9)
    assert abs(samples[FIT_START] - samples[92:].mean()) > 100e-9
    row = judge(Record("trim", "stand-in", int(seed), FIT_START, samples))
    assert not row.failure and not row.missed


@pytest.mark.parametrize("extra, environment", [(("--record", "100"), {}),
                                                (("--record", "100"), {"SIGNOFF_SEED": "seven"}),
                                                (("--record", "100", "--code", "0"), {"SIGNOFF_SEED": "10001"}),
                                                (("--record", "100", "--code", "32"), {"SIGNOFF_SEED": "10001"}),
                                                (("--record", "12"), {"SIGNOFF_SEED": "10001"}),
                                                (("--record", "100"), {"SIGNOFF_SEED": "10001", "SIGNOFF_TEMP": None}),
                                                (("--record", "100"), {"SIGNOFF_SEED": "10001", "SIGNOFF_TEMP": "hot"})])
def test_bench_record_refused(tmp_path, extra, environment):
    print(f"bench record with {' '.join(extra)} and {environment}")
    status, figures = bench(tmp_path, "300n", macro="trim_decaying.spice", extra=extra, environment=environment)
    assert status != 0
    assert not figures
