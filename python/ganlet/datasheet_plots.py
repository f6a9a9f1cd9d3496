"""Ganlet datasheet plots"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from . import dac
from .coefficients import CLOCK_HZ, F3DB_HZ, Ratios, adaptors, choose_units, graph_figures, reference_ladder, step_response
from .plots import BEFORE, magnitude_db
from .step import ATTENUATION_HZ, RECORD, STEP_AMPS, MeasurementError, figures, step_log

CONFIG = Path(__file__).resolve().parents[2] / "signoff" / "ganlet.toml"
CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
SIZE = (6.4, 4.0)
DPI = 100
# The whole-macro benches hold iout at the ADC's 1.5 V, so the DAC is drawn at that output voltage.
DAC_VOLTS = 1.5
THD_LINE = re.compile(r"model: THD (\S+) dBc at (\S+) uA peak")


class PlotError(ValueError):
    pass


class MissingInput(PlotError):
    pass


@dataclass
class StepRun:
    corner: str
    response: np.ndarray        # iout minus its value in the step cycle, BEFORE samples then RECORD
    f3db_khz: float


def corner_key(name):
    base = name.split("_sample_")[0]
    return (CORNERS.index(base) if base in CORNERS else len(CORNERS), name)


def run_folders(folder, bench):
    if not folder.is_dir():
        raise MissingInput(f"no {bench} runs: {folder} does not exist")
    runs = sorted((path for path in folder.iterdir() if path.is_dir()), key=lambda path: corner_key(path.name))
    if not runs:
        raise MissingInput(f"no {bench} runs: {folder} holds no run folders")
    return runs


def limits(name, config=CONFIG):
    """(min, max) of a spec row in the sign-off configuration or the limits file it includes; None where unset."""
    config = Path(config)
    try:
        with open(config, "rb") as stream:
            top = tomllib.load(stream)
        rows = list(top.get("spec", []))
        if "include" in top:
            with open(config.resolve().parents[1] / top["include"], "rb") as stream:
                rows += tomllib.load(stream).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"limits of {name}: {error}") from None
    for row in rows:
        if row.get("name") == name:
            return row.get("min"), row.get("max")
    raise PlotError(f"{config} has no spec row {name}")


def new_figure(rows=1, **options):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    axes = figure.subplots(rows, 1, **options)
    return figure, axes


def finish(axis, xlabel, ylabel, title, **legend):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, **legend)


def described(folder, runs):
    return f"{len(runs)} run{'s' if len(runs) > 1 else ''} in {folder} ({', '.join(runs)})"


# Step records

def step_runs(spec):
    runs = []
    for folder in run_folders(Path(spec) / "step", "step"):
        log = folder / "step_macro.log"
        if not log.exists():
            log = folder / "run.log"
        if not log.exists():
            raise PlotError(f"{folder} holds neither step_macro.log nor run.log")
        try:
            samples = step_log(log, BEFORE)[0]
        except (OSError, MeasurementError) as error:
            raise PlotError(str(error)) from None
        try:
            f3db = figures(samples, STEP_AMPS, BEFORE)[0]
        except MeasurementError as error:
            raise PlotError(f"{log}: {error}") from None
        runs.append(StepRun(folder.name, samples - samples[BEFORE - 1], f3db))
    return runs


def ideal_step():
    """Unit-step output of the ideal realised graph, one cycle late as the output hold presents it."""
    gamma = adaptors(reference_ladder())
    k, _ = choose_units(gamma)
    ratios = Ratios.ideal(gamma, k)
    return np.concatenate([[0.0], -step_response(ratios)[:-1]]), graph_figures(ratios)[0]


def plot_step(spec, config):
    runs = step_runs(spec)
    ideal, _ = ideal_step()
    cycles = np.arange(1 - BEFORE, RECORD + 1)
    figure, axis = new_figure()

    # ideal graph under the corners
    steps = STEP_AMPS * 1e6 * np.concatenate([np.zeros(BEFORE), ideal])
    axis.plot(cycles, steps, color="0.55", linewidth=2.5, label="ideal graph")
    for run, marker in zip(runs, "o^sv<>Dp"):
        axis.plot(cycles, run.response * 1e6, marker=marker, markersize=3, linewidth=0.8, label=f"{run.corner}, transistors")
    axis.set_xlim(1 - BEFORE, 64)
    finish(axis, "cycle after the step (1 us each)", "iout change (uA)", f"Sampled response of iout to a {STEP_AMPS * 1e6:g} uA step",
           loc="lower right")
    return figure, described(Path(spec) / "step", [run.corner for run in runs])


def plot_frequency(spec, config):
    runs = step_runs(spec)
    ideal, ideal_f3db = ideal_step()
    freqs = np.linspace(0, CLOCK_HZ / 2, 501)
    figure, axis = new_figure()

    # magnitude from each record's impulse response
    axis.plot(freqs / 1e3, magnitude_db(ideal, freqs), color="0.55", linewidth=2.5, label=f"ideal graph, {ideal_f3db:.2f} kHz")
    for run in runs:
        steps = run.response[BEFORE:] / STEP_AMPS
        axis.plot(freqs / 1e3, magnitude_db(steps, freqs), linewidth=1, label=f"{run.corner}, transistors, {run.f3db_khz:.2f} kHz")

    # -3 dB, corner and attenuation frequencies
    axis.axhline(-3, color="0.3", linewidth=0.8, linestyle="--")
    for hz in (F3DB_HZ, ATTENUATION_HZ):
        axis.axvline(hz / 1e3, color="0.3", linewidth=0.8, linestyle=":")
        axis.annotate(f"{hz / 1e3:g} kHz", (hz / 1e3, -76), xytext=(3, 0), textcoords="offset points", fontsize=8)
    axis.annotate("-3 dB", (CLOCK_HZ / 2e3, -3), xytext=(-3, 3), textcoords="offset points", fontsize=8, ha="right")
    axis.set_xlim(0, CLOCK_HZ / 2e3)
    axis.set_ylim(-80, 6)
    finish(axis, "frequency (kHz)", "iout / iin (dB)", f"Magnitude from the {RECORD}-cycle step record, -3 dB frequency in the legend")
    return figure, described(Path(spec) / "step", [run.corner for run in runs])


# Untrimmed offset

def offsets_from_values(path):
    """{netlist: {corner: {sample: uA}}} from the offset_untrimmed rows of values.csv; empty if it has none."""
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise PlotError(f"{path}: the header is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if not fields or fields[0] != "offset_untrimmed":
                continue
            where = re.fullmatch(r"(.+) sample (\d+)", fields[1]) if len(fields) == 5 else None
            try:
                value = float(fields[2]) if where and fields[3] == "uA" else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: expected 'offset_untrimmed,CORNER sample N,VALUE,uA,NETLIST': {','.join(fields)!r}")
            samples = found.setdefault(fields[4], {}).setdefault(where[1], {})
            if int(where[2]) in samples:
                raise PlotError(f"{path}:{number}: {fields[1]} on the {fields[4]} netlist is given twice")
            samples[int(where[2])] = value
    return found


def offsets_from_runs(folder):
    """{None: {corner: {sample: uA}}} from the offset_ua line of each run's post.log."""
    found = {}
    for run in run_folders(folder, "offset"):
        name = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if not name:
            raise PlotError(f"{run} is not a CORNER_sample_N run folder")
        log = run / "post.log"
        values = re.findall(r"^\s*offset_ua\s*=\s*(\S+)\s*$", log.read_text(), re.M) if log.exists() else []
        if len(values) != 1:
            raise PlotError(f"{log} prints offset_ua {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PlotError(f"{log}: offset_ua = {values[0]!r} is not a number")
        found.setdefault(name[1], {})[int(name[2])] = value
    return {None: found}


def plot_offset(spec, config):
    values = Path(spec) / "values.csv"
    found = offsets_from_values(values) if values.exists() else {}
    about = f"offset_untrimmed rows of {values}"
    if not found:
        try:
            found = offsets_from_runs(Path(spec) / "offset")
        except MissingInput as error:
            raise MissingInput(f"no offset_untrimmed rows in {values}, and {error}") from None
        about = f"offset runs in {Path(spec) / 'offset'}"
    low, high = limits("offset_untrimmed", config)
    corners = sorted({corner for by_corner in found.values() for corner in by_corner}, key=corner_key)
    count = sum(len(samples) for by_corner in found.values() for samples in by_corner.values())
    figure, axis = new_figure()

    # one column per corner, samples spread evenly across it, a colour for each netlist
    for color, netlist in enumerate(sorted(found, key=str)):
        label = "mismatch sample, transistors" + (f", {netlist} netlist" if netlist else "")
        for place, corner in enumerate(corners):
            samples = found[netlist].get(corner, {})
            if not samples:
                continue
            spread = np.linspace(-0.15, 0.15, len(samples)) if len(samples) > 1 else np.zeros(1)
            axis.plot(place + spread, [samples[sample] for sample in sorted(samples)], "o", color=f"C{color}", markersize=5, label=label)
            label = None
    for limit in (high, low):
        if limit is not None:
            axis.axhline(limit, color="C3", linewidth=1, linestyle="--", label=f"limit {limit:+g} uA")
    axis.axhline(0, color="0.3", linewidth=0.6)
    axis.set_xticks(range(len(corners)), corners)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylim(-1.25, 1.25)
    finish(axis, "corner", "untrimmed iout offset (uA)", f"Output offset before trim, input open, {count} samples",
           loc="lower right", bbox_to_anchor=(1, 0.15))
    return figure, f"{about} ({count} samples)"


# Trim DAC

def signed_codes():
    """DAC codes from -31 through -0 and +0 to +31, as dac.figures orders them, and their signed values."""
    order = [dac.SIGN | magnitude for magnitude in range(dac.FULL_SCALE, -1, -1)] + list(range(dac.FULL_SCALE + 1))
    return order, np.array([-(code & ~dac.SIGN) if code & dac.SIGN else code for code in order])


def step_dnl(currents):
    """DNL of each of the 63 steps in LSB of the end-point line, the step across zero against 0 LSB."""
    order, _ = signed_codes()
    levels = np.array([currents[code] for code in order])
    lsb = (levels[-1] - levels[0]) / (2 * dac.FULL_SCALE)
    ideal = np.ones(len(levels) - 1)
    ideal[dac.FULL_SCALE] = 0.0
    return np.diff(levels) / lsb - ideal


def dac_runs(spec):
    runs = [path for path in run_folders(Path(spec) / "dac", "DAC") if re.fullmatch(r"typical_sample_\d+", path.name)]
    if not runs:
        raise MissingInput(f"no typical_sample_N runs in {Path(spec) / 'dac'}")
    found = []
    for run in runs:
        log = run / "run.log"
        try:
            with open(log) as stream:
                points = dac.read_points(stream)
        except OSError as error:
            raise PlotError(str(error)) from None
        except dac.MeasurementError as error:
            raise PlotError(f"{log}: {error}") from None
        if DAC_VOLTS not in points:
            raise PlotError(f"{log} has no dac_point lines at {DAC_VOLTS:g} V")
        currents = points[DAC_VOLTS]
        try:
            largest = dac.figures(currents)[0]
        except dac.MeasurementError as error:
            raise PlotError(f"{log}: at {DAC_VOLTS:g} V: {error}") from None

        # the step DNL must agree with the judged figure
        dnl = step_dnl(currents)
        if not math.isclose(np.abs(dnl).max(), largest, rel_tol=1e-9, abs_tol=1e-12):
            raise PlotError(f"{log}: step DNL {np.abs(dnl).max():.4f} LSB against dac.figures {largest:.4f} LSB")
        found.append((run, currents, dnl))
    return found


def plot_dac(spec, config):
    runs = dac_runs(spec)
    _, high = limits("dac_dnl", config)
    order, codes = signed_codes()
    middles = (codes[:-1] + codes[1:]) / 2
    middles[dac.FULL_SCALE] = 0.0
    figure, (transfer, linearity) = new_figure(2, sharex=True, height_ratios=(3, 2))

    # current and step DNL of each sample
    ideal_na = codes * dac.LSB_AMPS * 1e9
    transfer.plot(codes, ideal_na, color="0.55", linewidth=2.5, label=f"ideal, {dac.LSB_AMPS * 1e9:g} nA LSB")
    for run, currents, dnl in runs:
        label = run.name.replace("_sample_", " sample ") + ", transistors"
        transfer.plot(codes, [currents[code] * 1e9 for code in order], ".", markersize=3, label=label)
        linearity.plot(middles, dnl, ".-", markersize=3, linewidth=0.6)
    if high is not None:
        for limit in (-high, high):
            linearity.axhline(limit, color="C3", linewidth=1, linestyle="--")
        linearity.annotate(f"limit {high:g} LSB", (-31, high), xytext=(0, -10), textcoords="offset points", fontsize=8, color="C3")
    transfer.set_ylabel("current out of iout (nA)")
    transfer.set_title(f"Trim DAC, output at {DAC_VOLTS:g} V", fontsize=10)
    transfer.grid(alpha=0.3)
    transfer.legend(fontsize=7, loc="upper left")
    linearity.set_xlabel("signed code (DNL at the middle of each step)")
    linearity.set_ylabel("DNL (LSB)")
    linearity.set_xlim(-32, 32)
    linearity.set_ylim(-0.4, 0.4)
    linearity.grid(alpha=0.3)
    return figure, described(Path(spec) / "dac", [run.name for run, _, _ in runs])


# THD of the model

def read_thd(lines, source="model log"):
    """{uA peak: dBc} from 'model: THD -61.23 dBc at 2.00 uA peak' lines; other lines are ignored."""
    points = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not re.match(r"model:\s*THD", text, re.I):
            continue
        found = THD_LINE.fullmatch(text)
        try:
            thd, amplitude = (float(found[1]), float(found[2])) if found else (math.nan, math.nan)
        except ValueError:
            thd = amplitude = math.nan
        if not (math.isfinite(thd) and math.isfinite(amplitude) and amplitude > 0):
            raise PlotError(f"{source}:{number}: expected 'model: THD <dBc> dBc at <amplitude> uA peak': {text!r}")
        if amplitude in points:
            raise PlotError(f"{source}:{number}: {amplitude:g} uA given twice")
        points[amplitude] = thd
    if not points:
        raise PlotError(f"{source} has no 'model: THD' lines")
    return points


def plot_thd(spec, config):
    found = []
    for run in run_folders(Path(spec) / "model", "model"):
        log = run / "command.log"
        try:
            with open(log) as stream:
                found.append((run.name, read_thd(stream, log)))
        except OSError as error:
            raise PlotError(str(error)) from None
    _, high = limits("thd", config)
    figure, axis = new_figure()

    for (corner, points), marker in zip(found, "o^sv<>Dp"):
        amplitudes = sorted(points)
        axis.plot(amplitudes, [points[amplitude] for amplitude in amplitudes], marker=marker, markersize=4, label=f"{corner}, model")
    if high is not None:
        axis.axhline(high, color="C3", linewidth=1, linestyle="--", label=f"limit {high:g} dBc")
    finish(axis, "amplitude (uA peak)", "THD (dBc)", "Harmonic distortion of the model")
    return figure, described(Path(spec) / "model", [corner for corner, _ in found])


PLOTS = {
    "step_corners": plot_step,
    "frequency_corners": plot_frequency,
    "offset_spread": plot_offset,
    "dac_transfer": plot_dac,
    "thd_amplitude": plot_thd,
}


def plot_names(text):
    chosen = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        raise argparse.ArgumentTypeError(f"choose from {', '.join(PLOTS)}, not {text!r}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a finished sign-off run.")
    parser.add_argument("spec", type=Path, help="the run's spec folder (build/signoff/ganlet/spec)")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    parser.add_argument("--only", type=plot_names, metavar="NAME[,NAME]", help=f"make only these, and fail where an input is missing: {', '.join(PLOTS)}")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration whose limits are drawn")
    args = parser.parse_args(argv)
    if not args.spec.is_dir():
        print(f"datasheet_plots: {args.spec} is not a folder", file=sys.stderr)
        return 1
    args.output.mkdir(parents=True, exist_ok=True)

    status = 0
    for name in args.only or PLOTS:
        path = args.output / f"{name}.png"
        try:
            figure, about = PLOTS[name](args.spec, args.config)
        except MissingInput as error:
            if args.only:
                print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
                status = 1
            else:
                print(f"datasheet_plots: skipped {name}: {error}")
            continue
        except (OSError, ValueError) as error:
            print(f"datasheet_plots: {name} failed: {error}", file=sys.stderr)
            status = 1
            continue

        # fixed metadata, so an unchanged plot writes an unchanged file
        figure.savefig(path, dpi=DPI, metadata={"Software": None})
        print(f"datasheet_plots: wrote {path} from {about}")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
