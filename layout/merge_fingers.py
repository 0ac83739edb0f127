#!/usr/bin/env python3
"""Jujra finger merge of the extracted core"""
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_device(line):
    """Nodes, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise ValueError(f"no {name} in: {line}")
    return words[0], words[1:5], words[5], params


def value(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def merge(lines):
    """Merge the fingers that share gate, bulk, length and both diffusion nets into one device."""
    groups, order, others = {}, [], []
    for line in lines:
        device = parse_device(line)
        if device is None:
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        key = (model, gate, bulk, params["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, source, params))

    merged = []
    for key in order:
        model, gate, bulk, length, _ = key
        name, drain, source, first = groups[key][0]
        totals = {field: 0.0 for field in SUMMED}
        fingers = 0
        for _, this_drain, _, params in groups[key]:
            flipped = this_drain != drain
            for field in SUMMED:
                taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) if flipped else field
                totals[field] += value(params.get(taken, "0"))
            fingers += int(params.get("ng", "1"))
        text = " ".join(f"{field}={totals[field]:.6g}" for field in SUMMED)
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} {text} l={length} ng={fingers}")
    return others, merged


def main():
    source, target = sys.argv[1], sys.argv[2]
    lines = open(source).read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"{source}: no subcircuit")
    others, merged = merge(lines)
    count = sum(parse_device(line) is not None for line in lines)
    ends = max(index for index, line in enumerate(others) if line.startswith(".ends"))
    text = others[:ends] + merged + others[ends:]
    with open(target, "w") as file:
        file.write("\n".join(text) + "\n")
    print(f"merge_fingers: {count} fingers into {len(merged)} devices, wrote {target}")


if __name__ == "__main__":
    main()
