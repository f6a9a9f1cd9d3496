"""Datasheet plots from made-up runs"""

import os

import numpy as np
import pytest

from ganlet import dac
from ganlet.datasheet_plots import PlotError, ideal_step, main, read_thd
from ganlet.step import RECORD, STEP_CYCLE

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
PNG = b"\x89PNG\r\n\x1a\n"


def step_lines(corrupt=False):
    ideal, _ = ideal_step()
    samples = np.concatenate([np.full(STEP_CYCLE + 1, 12e-9), 12e-9 + 2e-6 * ideal[:RECORD]])
    lines = [f"step_cycle = {STEP_CYCLE:.6e}"] + [f"sample = {value:.9e}" for value in samples]
    if corrupt:
        lines[50] = "sample = failed"
    return "\n".join(lines) + "\n"


def dac_lines(skip=None, volts=1.5):
    currents = {code: (-(code & ~dac.SIGN) if code & dac.SIGN else code) * dac.LSB_AMPS * 1.01 for code in range(dac.CODES)}
    return "".join(f"dac_point {code} {volts} {amps:.6e}\n" for code, amps in currents.items() if code != skip)


def run_folder(spec, bench, corner, name, text):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_step_log_gives_plots(tmp_path):
    print("a step log at one corner gives the step and frequency plots")
    run_folder(tmp_path / "spec", "step", "typical", "run.log", step_lines())
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "step_corners,frequency_corners"]) == 0
    for name in ("step_corners", "frequency_corners"):
        data = (tmp_path / "plots" / f"{name}.png").read_bytes()
        assert data.startswith(PNG) and len(data) > 10000


def test_step_macro_log_comes_first(tmp_path):
    print("step_macro.log is read ahead of a garbled run.log")
    run_folder(tmp_path / "spec", "step", "typical", "step_macro.log", step_lines())
    (tmp_path / "spec" / "step" / "typical" / "run.log").write_text(step_lines(corrupt=True))
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "step_corners"]) == 0


def test_garbled_step_log_fails(tmp_path, capsys):
    print("a failed measure in a step log fails the plot and writes no file")
    run_folder(tmp_path / "spec", "step", "typical", "run.log", step_lines())
    run_folder(tmp_path / "spec", "step", "slow_hot", "run.log", step_lines(corrupt=True))
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "step_corners"]) == 1
    assert "slow_hot" in capsys.readouterr().err
    assert not (tmp_path / "plots" / "step_corners.png").exists()


def test_dac_log_gives_plot(tmp_path):
    print("two typical DAC samples give the transfer plot")
    for sample in (1, 2):
        run_folder(tmp_path / "spec", "dac", f"typical_sample_{sample}", "run.log", dac_lines())
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "dac_transfer"]) == 0
    assert (tmp_path / "plots" / "dac_transfer.png").read_bytes().startswith(PNG)


def test_dac_log_missing_point_fails(tmp_path, capsys):
    print("a DAC log without code 37 fails")
    run_folder(tmp_path / "spec", "dac", "typical_sample_1", "run.log", dac_lines(skip=37))
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "dac_transfer"]) == 1
    assert "missing codes: 37" in capsys.readouterr().err
    assert not (tmp_path / "plots" / "dac_transfer.png").exists()


def test_dac_log_other_voltage_fails(tmp_path):
    print("a DAC log with no points at 1.5 V fails")
    run_folder(tmp_path / "spec", "dac", "typical_sample_1", "run.log", dac_lines(volts=2.0))
    assert main([str(tmp_path / "spec"), str(tmp_path / "plots"), "--only", "dac_transfer"]) == 1


def test_offset_rows_give_plot(tmp_path):
    print("offset_untrimmed rows of values.csv give the strip plot")
    spec = tmp_path / "spec"
    spec.mkdir()
    rows = [f"offset_untrimmed,{corner} sample {sample},{0.05 * sample:.4f},uA,schematic"
            for corner in ("typical", "slow_cold") for sample in (1, 2, 3)]
    (spec / "values.csv").write_text("\n".join(["row,where,value,unit,netlist", "f3db,typical,50.2,kHz,schematic"] + rows) + "\n")
    assert main([str(spec), str(tmp_path / "plots"), "--only", "offset_spread"]) == 0
    assert (tmp_path / "plots" / "offset_spread.png").read_bytes().startswith(PNG)


def test_offset_row_without_number_fails(tmp_path):
    print("an offset_untrimmed row without a number fails")
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text("row,where,value,unit,netlist\noffset_untrimmed,typical sample 1,,uA,schematic\n")
    assert main([str(spec), str(tmp_path / "plots"), "--only", "offset_spread"]) == 1


def test_thd_parser_reads_lines():
    print("THD lines are read and other model lines are passed over")
    with open(os.path.join(CASES, "model_command.log")) as stream:
        points = read_thd(stream)
    assert points == {0.5: -72.40, 1.0: -66.15, 2.0: -61.23}


@pytest.mark.parametrize("line", ["model: THD nan dBc at 1.00 uA peak", "model: THD -61.23 dB at 2.00 uA peak",
                                  "model: THD -61.23 dBc at 2.00 uA", "Model: THD -61.23 dBc at -2 uA peak"])
def test_thd_parser_rejects_garbled_line(line):
    print(f"rejecting {line!r}")
    with pytest.raises(PlotError):
        read_thd([line + "\n"])


def test_thd_parser_needs_lines():
    print("a model log without THD lines fails")
    with pytest.raises(PlotError):
        read_thd(["model: done\n"])


def test_thd_plot_from_model_runs(tmp_path):
    print("a model run per corner gives the THD plot, and a garbled one fails it")
    spec = tmp_path / "spec"
    with open(os.path.join(CASES, "model_command.log")) as stream:
        run_folder(spec, "model", "typical", "command.log", stream.read())
    assert main([str(spec), str(tmp_path / "plots"), "--only", "thd_amplitude"]) == 0
    assert (tmp_path / "plots" / "thd_amplitude.png").read_bytes().startswith(PNG)
    with open(os.path.join(CASES, "model_command_garbled.log")) as stream:
        run_folder(spec, "model", "slow_hot", "command.log", stream.read())
    assert main([str(spec), str(tmp_path / "again"), "--only", "thd_amplitude"]) == 1


def test_missing_model_fails_only_when_asked(tmp_path, capsys):
    print("without model runs the THD plot is skipped, unless it is asked for")
    spec = tmp_path / "spec"
    run_folder(spec, "step", "typical", "run.log", step_lines())
    assert main([str(spec), str(tmp_path / "plots")]) == 0
    output = capsys.readouterr().out
    assert "skipped thd_amplitude" in output and "wrote" in output
    assert main([str(spec), str(tmp_path / "plots"), "--only", "thd_amplitude"]) == 1
    assert "no model runs" in capsys.readouterr().err
