"""Known-answer tests of the finger merge of the extracted core"""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(lines):
    others, merged = merge_fingers.merge(lines)
    return others, {line.split()[0]: line.split() for line in merged}


def params(words):
    return {key: merge_fingers.value(text) for key, _, text in (word.partition("=") for word in words[6:])}


def test_fingers_in_both_orientations_merge():
    lines = [
        "X1 d g s b sg13_lv_nmos ad=1p pd=3u as=2p ps=5u w=4u l=0.13u pre_layout=0",
        "X2 s g d b sg13_lv_nmos ad=0.5p pd=2u as=0.25p ps=1u w=4u l=0.13u pre_layout=0",
    ]
    print("merging two fingers, the second with drain and source swapped")
    _, merged = devices(lines)
    assert list(merged) == ["X1"]
    words = merged["X1"]
    assert words[1:6] == ["d", "g", "s", "b", "sg13_lv_nmos"]
    got = params(words)
    assert got["w"] == pytest.approx(8e-6)
    assert got["ng"] == 2
    assert got["ad"] == pytest.approx(1.25e-12)
    assert got["as"] == pytest.approx(2.5e-12)
    assert got["pd"] == pytest.approx(4e-6)
    assert got["ps"] == pytest.approx(7e-6)


def test_other_gate_length_or_model_stays_apart():
    lines = [
        "X1 d g s b sg13_lv_nmos w=4u l=0.13u",
        "X2 d h s b sg13_lv_nmos w=4u l=0.13u",
        "X3 d g s b sg13_lv_nmos w=4u l=0.5u",
        "X4 d g s b sg13_lv_pmos w=4u l=0.13u",
        "X5 d g other b sg13_lv_nmos w=4u l=0.13u",
    ]
    print("five devices that differ in gate, length, model or source")
    _, merged = devices(lines)
    assert sorted(merged) == ["X1", "X2", "X3", "X4", "X5"]
    assert all(params(words)["ng"] == 1 for words in merged.values())


def test_fingers_of_a_multi_finger_device_add_up():
    lines = ["X1 d g s b sg13_lv_pmos w=10u l=0.3u ng=4", "X2 d g s b sg13_lv_pmos w=5u l=0.3u ng=2"]
    _, merged = devices(lines)
    got = params(merged["X1"])
    assert got["w"] == pytest.approx(15e-6)
    assert got["ng"] == 6


def test_resistors_capacitors_and_ports_pass_unchanged():
    lines = [".subckt core a b", "X9 a b vss rppd l=19u w=0.5u", "C1 a b 1e-15", "X1 a g b vss sg13_lv_nmos w=1u l=0.13u", ".ends core"]
    others, merged = devices(lines)
    assert others == [".subckt core a b", "X9 a b vss rppd l=19u w=0.5u", "C1 a b 1e-15", ".ends core"]
    assert list(merged) == ["X1"]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s b sg13_lv_nmos w=4u l=0.13u junk"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s b sg13_lv_nmos w=4q l=0.13u", "X2 d g s b sg13_lv_nmos w=4q l=0.13u"])
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 d g s b sg13_lv_nmos l=0.13u"])


def test_file_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing extracted\n")
    print(f"merging {source}")
    done = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
