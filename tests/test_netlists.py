"""Jujra netlist rules"""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["lna", "balun", "core", "logen", "loopback", "bias"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim"}
ESTIMATE = re.compile(r"wire|plate|rail|pad|esd|stub", re.I)


def logical_lines(path):
    """Join continuation lines and drop full-line comments."""
    lines = []
    for raw in path.read_text().splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def elements(path):
    """Yield (name, fields, comment) of every element line."""
    for line in logical_lines(path):
        if line.startswith("."):
            continue
        body, _, comment = line.partition("$")
        fields = body.split()
        yield fields[0], fields, comment.strip()


def subcircuits(path):
    return {line.split()[1].lower() for line in logical_lines(path) if line.lower().startswith(".subckt")}


def instance_model(fields):
    """The subcircuit an X line calls: the last field that is no parameter."""
    plain = [field for field in fields[1:] if "=" not in field and not field.startswith("{")]
    return plain[-1].lower()


def check_leaf(name, root=ROOT):
    path = root / "spice" / f"{name}.spice"
    assert path.exists(), f"{path} is missing"
    local = subcircuits(path)
    assert name in local, f"{path} defines no subcircuit {name}"
    problems = []
    for element, fields, comment in elements(path):
        kind = element[0].upper()
        if kind == "X":
            model = instance_model(fields)
            if model not in KIT_DEVICES and model not in local:
                problems.append(f"{element}: {model} is neither a kit device nor a subcircuit of this file")
        elif kind in "RC":
            if not comment and not ESTIMATE.search(element):
                problems.append(f"{element}: a plain {kind} must say which parasitic it estimates")
        else:
            problems.append(f"{element}: element kind {kind} has no place in a block")
    return problems


def test_leaf_blocks_hold_kit_devices_only():
    for name in LEAVES:
        print(f"checking spice/{name}.spice")
        problems = check_leaf(name)
        assert not problems, "\n".join(problems)


def test_top_level_only_connects_blocks():
    path = ROOT / "spice" / "rx.spice"
    print("checking spice/rx.spice")
    for element, fields, comment in elements(path):
        kind = element[0].upper()
        if kind == "X":
            assert instance_model(fields) in LEAVES, f"{element} is not one of the blocks"
        elif kind in "RC":
            assert comment or element.lower().startswith(("cw_", "rrail_")), f"{element} is an unlabelled {kind}"
        else:
            raise AssertionError(f"{element}: element kind {kind} has no place at the top level")


BAD_BLOCKS = {
    "a controlled source": "E1 out 0 in 0 10",
    "a device of no kit here": "XM1 out in 0 0 nokit_nmos w=1u l=1u",
    "an unlabelled capacitor": "C1 out 0 1p",
}


@pytest.mark.parametrize("fault", sorted(BAD_BLOCKS))
def test_checker_refuses(tmp_path, fault):
    folder = tmp_path / "spice"
    folder.mkdir()
    (folder / "lna.spice").write_text(f"* test block\n.subckt lna in out vdd vss ibias\n{BAD_BLOCKS[fault]}\n.ends lna\n")
    print(f"checking a block with {fault}")
    assert check_leaf("lna", tmp_path)
