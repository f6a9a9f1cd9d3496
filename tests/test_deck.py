"""Command-bench decks"""

import pytest

from ganlet.deck import DeckError, command_deck, run


def write(path, text):
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "spice").mkdir()
    (root / "build").mkdir()
    write(root / "spice" / "top.spice", "* top\n.include inner.spice\n.model reg d_cosim simulation=\"$ROOT/build/reg.so\"\n")
    write(root / "spice" / "inner.spice", "* inner\n.subckt inner a b\nr1 a b 1k\n.ends inner\n")
    write(root / "build" / "reg.so", "built\n")
    write(tmp_path / "header.spice", "* header\n")
    write(tmp_path / "cells.spice", "* cells\n")
    return root


def test_deck_reads_includes_and_fills_root(project, tmp_path):
    print("a deck with nested includes, a kit .lib and a co-simulation under $ROOT")
    source = write(project / "benches" / "bench.sp",
                   "* my bench\n.lib /kit/models.lib mos_tt\n.include ../spice/top.spice\n.param cycles=10 other=2\n.end\n")
    out = tmp_path / "run"
    out.mkdir()
    deck = command_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", out / "deck.sp",
                        params={"cycles": 33}, root=project)
    lines = deck.read_text().split("\n")
    assert lines[0] == "* my bench"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert not any(line.startswith(".lib") for line in lines)
    assert "r1 a b 1k" in lines
    assert ".param cycles=33 other=2" in lines
    assert f'simulation="{project}/build/reg.so"' in deck.read_text()


def test_missing_include_fails(project, tmp_path):
    print("an include that does not exist must fail")
    source = write(project / "benches" / "bench.sp", "* my bench\n.include absent.inc\n")
    with pytest.raises(DeckError):
        command_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck.sp", root=project)


def test_missing_cosim_file_fails(project, tmp_path):
    print("a co-simulation that was never built must fail")
    (project / "build" / "reg.so").unlink()
    source = write(project / "benches" / "bench.sp", "* my bench\n.include ../spice/top.spice\n")
    with pytest.raises(DeckError):
        command_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck.sp", root=project)


def test_parameter_missing_fails(project, tmp_path):
    print("a parameter that the deck does not set must fail")
    source = write(project / "benches" / "bench.sp", "* my bench\n.param cycles=10\n")
    with pytest.raises(DeckError):
        command_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck.sp",
                     params={"window": 3}, root=project)


def test_untitled_deck_fails(project, tmp_path):
    print("a deck with no title line must fail")
    source = write(project / "benches" / "bench.sp", ".param cycles=10\n")
    with pytest.raises(DeckError):
        command_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "deck.sp", root=project)


def test_failed_run_fails(tmp_path):
    print("a deck that ngspice rejects must fail")
    deck = write(tmp_path / "broken.sp", "* broken\nr1 a 0 1k\nxmissing a b nosuchcell\n.tran 1n 10n\n.end\n")
    with pytest.raises(DeckError):
        run(deck, tmp_path / "broken.log")

