"""Settle proof tests"""

import numpy as np
import pytest

from ganlet.settle import graph_poles
from ganlet.settle_proof import (BAR_AMPS, KINDS, ProofError, Record, judge, main, read, results, summary, table,
                                 worst)

CYCLES = 100
SEED = 10_001


def decay(value, cycles=CYCLES, scale=1e-6):
    """Samples of cycles 0 .. cycles - 1 that decay to value with the filter's poles."""
    amplitudes = scale * np.array([0.8 * np.exp(0.6j), 0.8 * np.exp(-0.6j), -0.5])
    return value + np.real(np.power.outer(graph_poles(), np.arange(cycles, dtype=float)).T @ amplitudes)


def left(value, scale=1e-6):
    """What is left of the decay in the mean of cycles 92 to 99, about 0.07 nA a microamp."""
    return decay(value, scale=scale)[92:100].mean() - value


def record(samples, kind="offset", seed=SEED):
    return Record(kind, "tt 3.3 V 27 C", seed, KINDS[kind].first, np.asarray(samples))


def write_run(folder, samples, kind="offset", seed=SEED, celsius=27, cycles=None, code=6, mismatch=True):
    """A run folder as signoff sim leaves it: the deck or header, and the log with the record."""
    folder.mkdir(parents=True, exist_ok=True)
    header = (f"* run at tt, 3.3 V, 27 C\n.lib /pdk/cornerMOShv.lib mos_tt{'_mismatch' * mismatch}\n"
              f".option seed={seed} method=gear reltol=1e-4\n.temp 27\n.param vdd=3.3\n")
    lines = [f"record_cycles = {len(samples) if cycles is None else cycles:.6e}"]
    if kind == "offset":
        (folder / "run.sp").write_text(header + f".temp {celsius}\n")
    else:
        (folder / "header.spice").write_text(header)
        (folder / "trim_record.sp").write_text(f"* ganlet record\n.include header.spice\n.temp {celsius}\n")
        lines.append(f"record_code = {code}")
    lines += [f"sample = {value:.12e}" for value in samples]
    (folder / KINDS[kind].log).write_text("\n".join(lines) + "\n")
    return folder


# Known answers

@pytest.mark.parametrize("kind", ["offset", "trim"])
@pytest.mark.parametrize("value", [172e-9, -906e-9])
def test_known_constant_passes(kind, value):
    print(f"{kind} record decaying to {value * 1e9:+.0f} nA with the filter's modes")
    row = judge(record(decay(value), kind))
    assert not row.failure and not row.missed
    assert row.constant_error == pytest.approx(-left(value), abs=1e-13)
    assert 0.05e-9 < abs(row.constant_error) < 0.1e-9
    assert abs(row.continuation_error) < 1e-12
    assert row.residual < 1e-12
    assert row.first == KINDS[kind].first


@pytest.mark.parametrize("shift, missed", [(1.9e-9, False), (2.1e-9, True), (-2.1e-9, True), (4.2e-9, True)])
def test_late_cycles_shifted(shift, missed):
    print(f"cycles 92 to 99 moved by {shift * 1e9:+.1f} nA")
    samples = decay(300e-9, scale=0.1e-6)
    samples[92:] += shift
    row = judge(record(samples))
    assert row.constant_error == pytest.approx(-shift - left(300e-9, 0.1e-6), abs=1e-13)
    assert row.missed == missed
    assert abs(row.continuation_error) < 1e-12


def test_extra_slow_mode_is_a_miss(tmp_path, capsys):
    print("an extra mode at z = 0.95 of 50 nA, which the window on the filter's poles can't see")
    cycles = np.arange(CYCLES)
    samples = decay(200e-9) + 50e-9 * 0.95 ** (cycles - 3)
    row = judge(record(samples))
    assert not row.failure
    assert row.residual < 1e-9
    assert row.missed
    assert abs(row.constant_error) > 5 * BAR_AMPS
    line = table([row])[1]
    assert line.endswith("MISS")
    # the same record in a folder fails the whole proof and stays in its table
    write_run(tmp_path / "records" / "typical_sample_10001", samples)
    write_run(tmp_path / "records" / "typical_sample_10002", decay(-100e-9), seed=10_002)
    assert main(["--offset", str(tmp_path / "records"), "2"]) == 1
    printed = capsys.readouterr().out
    assert printed.count("MISS") == 1
    assert "2 records, 1 missed and 0 failed" in printed


def test_continuation_error_is_measured_after_the_window():
    print("an error in cycle 20 is in the continuation, and one in cycle 40 is not")
    samples = decay(-50e-9)
    samples[20] -= 3e-9
    row = judge(record(samples))
    assert row.continuation_error == pytest.approx(3e-9, abs=1e-13)
    assert row.missed
    samples = decay(-50e-9)
    samples[40] -= 3e-9
    assert not judge(record(samples)).missed


def test_windows_of_the_two_kinds():
    print("a 30 nA glitch in cycle 3 spoils the offset window and not the trim window")
    samples = decay(100e-9)
    samples[3] += 30e-9
    trim = judge(record(samples, "trim"))
    assert not trim.failure and not trim.missed
    assert trim.constant_error == pytest.approx(-left(100e-9), abs=1e-13)
    offset = judge(record(samples, "offset"))
    assert offset.failure or offset.missed


# Worst of unequal errors, in both orders

@pytest.mark.parametrize("errors, expected", [([1e-9, -3e-9], -3e-9), ([-3e-9, 1e-9], -3e-9), ([3e-9, -1e-9], 3e-9),
                                              ([-1e-9, 3e-9], 3e-9)])
def test_worst_in_both_orders(errors, expected):
    assert worst(errors) == expected


@pytest.mark.parametrize("first, second", [(-1e-9, 3e-9), (3e-9, -1e-9), (1e-9, -3e-9)])
def test_worst_continuation_in_both_orders(first, second):
    print(f"continuation errors {first * 1e9:+.0f} nA in cycle 14 and {second * 1e9:+.0f} nA in cycle 25")
    samples = decay(0.0)
    samples[14] -= first
    samples[25] -= second
    row = judge(record(samples))
    assert row.continuation_error == pytest.approx(max(first, second, key=abs), abs=1e-13)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_record_in_both_orders(order):
    print("two records 1.2 and 1.7 nA off, in both orders")
    rows = []
    for shift, seed in [(1.2e-9, 10_001), (-1.7e-9, 10_002)][::order]:
        samples = decay(400e-9, scale=0.1e-6)
        samples[92:] += shift
        rows.append(judge(record(samples, seed=seed)))
    text, holds = summary(rows)
    assert holds
    assert "worst constant error +1.71 nA (offset, tt 3.3 V 27 C, seed 10002)" in text


# Records from run folders

def test_read_offset_and_trim_runs(tmp_path):
    print("a run folder of each kind")
    offset = read(write_run(tmp_path / "offset", decay(1e-7), celsius=-40, seed=20_002), KINDS["offset"])
    assert offset.seed == 20_002 and offset.where == "tt 3.3 V -40 C" and offset.first == 3
    assert offset.samples == pytest.approx(decay(1e-7), abs=1e-18)
    trim = read(write_run(tmp_path / "trim", decay(1e-7), "trim", celsius=85, code=-6), KINDS["trim"])
    assert trim.name == "trim -6" and trim.where == "tt 3.3 V 85 C" and trim.first == 4


def test_held_out_seeds_only(tmp_path):
    print("a record on seed 30, which CI draws, fails")
    row = judge(record(decay(1e-7), seed=30))
    assert "CI may draw" in row.failure
    assert not row.missed


# Missing, short or garbled records

@pytest.mark.parametrize("spoil", ["no log", "no deck", "short", "count", "garbled", "nan", "no seed", "no mismatch", "no code"])
def test_broken_run_fails(tmp_path, capsys, spoil):
    print(f"a run folder with {spoil}")
    kind = "trim" if spoil == "no code" else "offset"
    folder = write_run(tmp_path / "records" / "run", decay(1e-7), kind, mismatch=spoil != "no mismatch")
    log = folder / KINDS[kind].log
    text = log.read_text()
    if spoil == "no log":
        log.unlink()
    elif spoil == "no deck":
        (folder / "run.sp").unlink()
    elif spoil == "short":
        write_run(folder, decay(1e-7, CYCLES - 1))
    elif spoil == "count":
        log.write_text(text.replace("sample = ", "# ", 1))
    elif spoil == "garbled":
        log.write_text(text.replace("sample = ", "sample = x", 1))
    elif spoil == "nan":
        log.write_text(text.replace("sample = ", "sample = nan #", 1))
    elif spoil == "no seed":
        (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("seed=", "sid="))
    elif spoil == "no code":
        log.write_text(text.replace("record_code", "code"))
    rows = results(tmp_path / "records", KINDS[kind], 1)
    assert len(rows) == 1 and rows[0].failure
    assert "FAILED" in table(rows)[1]
    assert not summary(rows)[1]
    assert main([f"--{kind}", str(tmp_path / "records"), "1"]) == 1


def test_missing_records_fail(tmp_path):
    print("one run of the two expected, and a folder that is not there")
    write_run(tmp_path / "records" / "typical_sample_10001", decay(1e-7))
    assert main(["--offset", str(tmp_path / "records"), "1"]) == 0
    rows = results(tmp_path / "records", KINDS["offset"], 2)
    assert [bool(row.failure) for row in rows] == [False, True]
    assert main(["--offset", str(tmp_path / "records"), "2"]) == 1
    assert main(["--offset", str(tmp_path / "absent"), "1"]) == 1
    assert main(["--offset", str(tmp_path / "records"), "none"]) == 1


def test_no_folder_given():
    with pytest.raises(SystemExit):
        main([])


def test_worst_of_nothing():
    with pytest.raises(ProofError):
        worst([])
    with pytest.raises(ProofError):
        worst([1e-9, np.nan])
