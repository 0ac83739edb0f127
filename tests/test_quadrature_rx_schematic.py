"""Tests of the deck that bench/quadrature_rx_schematic.py composes"""
import pathlib
import re

import pytest

from loader import ROOT, script

bench = script("bench/quadrature_rx_schematic.py", "quadrature_rx_schematic")


def includes(text):
    return re.findall(r"^\.include\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)


def test_deck_puts_the_core_schematic_beside_the_corner(tmp_path):
    bench.compose(tmp_path)
    text = (tmp_path / "quadrature_rx.sp").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* Jujra LO quadrature in the whole receiver")
    assert lines[1] == ".include corner.inc"
    assert lines[2] == f".include {ROOT / 'spice' / 'core.spice'}"
    # Every other include is the bench's own, made absolute, and exists
    for path in includes(text)[1:]:
        assert pathlib.Path(path).is_absolute() and pathlib.Path(path).is_file(), path
    assert str(ROOT / "spice" / "rx.spice") in includes(text)


def test_deck_keeps_the_bench_unchanged(tmp_path):
    bench.compose(tmp_path)
    composed = [line for line in (tmp_path / "quadrature_rx.sp").read_text().splitlines()[3:]
                if not line.lower().startswith(".include")]
    original = [line for line in (ROOT / "bench" / "quadrature_rx.sp").read_text().splitlines()[1:]
                if not line.lower().startswith(".include")]
    assert composed == original


def test_missing_include_stops(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include bench/no_such_file.inc\n.end\n")
    monkeypatch.setattr(bench, "DECK", deck)
    with pytest.raises(SystemExit, match="no_such_file.inc is missing"):
        bench.compose(tmp_path)
