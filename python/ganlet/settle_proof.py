"""Settle proof on long records"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from .settle import FIT_FIRST, FIT_LAST, SettleError, settle
from .step import MeasurementError, log_samples
from .trim import FIT_START

# the mean of these cycles stands for the settled output
SETTLED = range(92, 100)
# the window's continuation that the trim bench subtracts
CONTINUATION = range(FIT_LAST + 1, 32)
# the proof's bar, against the trimmed offset row's 25 nA
BAR_AMPS = 2e-9
# signoff numbers a row's samples 1, 2, ... and, under --seed N, from 10,000 N + 1. CI gives no
# --seed and at most 30 samples, so a lower seed is one that CI may draw.
HELD_OUT_FIRST = 10_001


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    first: int          # the window's first cycle
    log: str            # what the run printed
    decks: tuple        # the run's header and deck, read in this order


KINDS = {"offset": Kind("offset", FIT_FIRST, "run.log", ("run.sp",)),
         "trim": Kind("trim", FIT_START, "command.log", ("header.spice", "trim_record.sp"))}


class ProofError(ValueError):
    pass


@dataclasses.dataclass
class Record:
    name: str
    where: str              # process, supply and temperature
    seed: int
    first: int
    samples: np.ndarray


@dataclasses.dataclass
class Result:
    name: str
    where: str = "?"
    seed: int = 0
    first: int = 0
    constant_error: float = math.nan       # window's constant less the mean of SETTLED, amps
    continuation_error: float = math.nan   # worst of the window's continuation less the record, amps, with its sign
    residual: float = math.nan             # window fit's rms misfit, amps
    failure: str = ""

    @property
    def missed(self):
        return not self.failure and max(abs(self.constant_error), abs(self.continuation_error)) > BAR_AMPS


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if not errors.size or not np.all(np.isfinite(errors)):
        raise ProofError(f"no finite errors to compare: {errors!r}")
    return float(errors[np.argmax(np.abs(errors))])


def judge(record):
    """The record's window against its own later cycles."""
    result = Result(record.name, record.where, record.seed, record.first)
    samples = np.asarray(record.samples, dtype=float)
    if samples.ndim != 1 or len(samples) < SETTLED.stop:
        result.failure = f"{len(samples)} samples do not reach cycle {SETTLED.stop - 1}"
        return result
    if not np.all(np.isfinite(samples)):
        result.failure = "a sample is not a finite number"
        return result
    if record.seed < HELD_OUT_FIRST:
        result.failure = f"mismatch seed {record.seed} is one that CI may draw"
        return result
    try:
        settled = settle(samples[record.first:FIT_LAST + 1], record.first)
    except SettleError as error:
        result.failure = f"window fit: {error}"
        return result
    cycles = np.arange(CONTINUATION.start, CONTINUATION.stop)
    result.constant_error = settled.value - float(samples[SETTLED.start:SETTLED.stop].mean())
    result.continuation_error = worst(settled.predict(cycles) - samples[cycles])
    result.residual = settled.residual
    return result


def _conditions(texts, folder):
    """Process, supply, temperature and mismatch seed that a run's deck and header set."""
    text = "\n".join(texts)
    process = re.findall(r"(?im)^\.lib\s+\S*cornerMOShv\.lib\s+mos_(\w+?)(_mismatch)?\s*$", text)
    seeds = set(re.findall(r"(?im)^\.option\b.*\bseed\s*=\s*(\d+)\b", text))
    celsius = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    vdd = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(process) != 1 or len(seeds) != 1 or not celsius or not vdd:
        raise ProofError(f"{folder}: the deck does not set one process, one seed, a temperature and vdd")
    if not process[0][1]:
        raise ProofError(f"{folder}: the run has no mismatch")
    try:
        where = f"{process[0][0]} {float(vdd[-1]):.1f} V {float(celsius[-1]):g} C"
    except ValueError:
        raise ProofError(f"{folder}: vdd {vdd[-1]!r} or temperature {celsius[-1]!r} is not a number") from None
    return where, int(seeds.pop())


def read(folder, kind):
    """The record of one run folder of a signoff sim of the offset deck or of the trim bench's record."""
    folder = Path(folder)
    try:
        texts = [(folder / name).read_text(errors="replace") for name in kind.decks]
        where, seed = _conditions(texts, folder)
        log = folder / kind.log
        cycles = log_samples(log, "record_cycles", 1)[0]
        if cycles != int(cycles) or cycles < 1:
            raise ProofError(f"{log}: a record of {cycles:g} cycles")
        samples = np.array(log_samples(log, "sample", int(cycles)))
        name = kind.name
        if kind.name == "trim":
            name += f" {int(log_samples(log, 'record_code', 1)[0]):+d}"
    except (OSError, MeasurementError) as error:
        raise ProofError(str(error)) from None
    return Record(name, where, seed, kind.first, samples)


def results(folder, kind, expected):
    """One result for every run folder, and a failed one for each record short of expected."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    found = []
    for run in runs:
        try:
            found.append(judge(read(run, kind)))
        except ProofError as error:
            found.append(Result(f"{kind.name} {run.name}", failure=str(error)))
    for number in range(len(runs), expected):
        found.append(Result(kind.name, failure=f"record {number + 1} of {expected} is missing under {folder}"))
    if len(runs) > expected:
        found.append(Result(kind.name, failure=f"{len(runs)} runs under {folder}, where {expected} were expected"))
    return found


def table(rows):
    """The proof's table, a record a line, with every miss and failure marked."""
    lines = [f"{'record':<9} {'process, supply, temperature':<30} {'seed':>6} {'window':>7} {'constant nA':>12} "
             f"{'continuation nA':>16} {'fit rms nA':>11}"]
    for row in rows:
        if row.failure:
            lines.append(f"{row.name:<9} {row.where:<30} {row.seed or '?':>6} {'':>7} FAILED: {row.failure}")
            continue
        lines.append(f"{row.name:<9} {row.where:<30} {row.seed:>6} {f'{row.first}-{FIT_LAST}':>7} "
                     f"{row.constant_error * 1e9:+12.2f} {row.continuation_error * 1e9:+16.2f} {row.residual * 1e9:11.3f}"
                     + "  MISS" * row.missed)
    return lines


def summary(rows):
    """The closing line and whether the proof holds."""
    failed = [row for row in rows if row.failure]
    missed = [row for row in rows if row.missed]
    judged = [row for row in rows if not row.failure]
    text = f"{len(rows)} records, {len(missed)} missed and {len(failed)} failed against {BAR_AMPS * 1e9:g} nA"
    if judged:
        constant = max(judged, key=lambda row: abs(row.constant_error))
        continuation = max(judged, key=lambda row: abs(row.continuation_error))
        text += (f"; worst constant error {constant.constant_error * 1e9:+.2f} nA ({constant.name}, {constant.where}, "
                 f"seed {constant.seed}), worst continuation error {continuation.continuation_error * 1e9:+.2f} nA "
                 f"({continuation.name}, {continuation.where}, seed {continuation.seed})")
    return text, bool(rows) and not failed and not missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare each long record's fit window with its own later cycles.")
    for kind in KINDS.values():
        parser.add_argument(f"--{kind.name}", nargs=2, action="append", default=[], metavar=("FOLDER", "COUNT"),
                            help=f"signoff sim folder of {kind.name} records (cycles {kind.first} to {FIT_LAST}), "
                                 f"and how many it must hold")
    args = parser.parse_args(argv)
    groups = [(KINDS[name], folder, count) for name in KINDS for folder, count in getattr(args, name)]
    if not groups:
        parser.error("give at least one folder of records")

    # judge every record
    print(f"settle_proof: windows of cycles {FIT_FIRST} to {FIT_LAST} (offset) and {FIT_START} to {FIT_LAST} (trim), "
          f"constant against the mean of cycles {SETTLED.start} to {SETTLED.stop - 1}, continuation over cycles "
          f"{CONTINUATION.start} to {CONTINUATION.stop - 1}", flush=True)
    rows = []
    for kind, folder, count in groups:
        if not count.isdigit() or int(count) < 1:
            rows.append(Result(kind.name, failure=f"{count!r} is not a count of records"))
            continue
        print(f"settle_proof: {kind.name} records under {folder}", flush=True)
        rows += results(folder, kind, int(count))

    # print the table and the verdict
    print("\n".join(table(rows)))
    text, holds = summary(rows)
    print(f"settle_proof: {text}")
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
