#!/usr/bin/env python3
"""Receiver settling record"""
import argparse
import datetime
import math
import pathlib
import re
import subprocess
import sys

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
CLOCKS_MHZ = [10, 25, 50, 100]
HOLD_NS = 120
FIGURE = re.compile(r"^settle_ns\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def settle_ns(log_text):
    """The settling time that a settling run printed; it fails on none, two or a garbled one."""
    found = FIGURE.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"expected one 'settle_ns = number' line, found {len(found)}")
    value = float(found[0])
    if not 0 < value <= HOLD_NS:
        raise ValueError(f"settle_ns = {value} lies outside the run's {HOLD_NS} ns")
    return value


def least_hold_count(settle, clock_mhz):
    """Fewest cycles a step is held so that strobe rises after the receiver has settled.

    A step changes on a clock edge and strobe rises one cycle before the hold ends, so the
    tester can sample (hold - 1) cycles after the change. The sequencer takes 1 as 2.
    """
    period_ns = 1e3 / clock_mhz
    count = 1 + math.ceil(settle / period_ns - 1e-9)
    if count > 256:
        raise ValueError(f"{settle} ns needs more than 256 cycles at {clock_mhz} MHz")
    return max(2, count)


def record(settles, levels, command, date):
    """The record's text from each corner's settling time."""
    worst_corner = max(settles, key=settles.get)
    worst = settles[worst_corner]
    lines = [
        "# Receiver settling after a loopback step",
        "",
        f"Written by scripts/settling.py on {date} from `{command}` at each corner "
        "(whole receiver at 3 GHz, extracted core). Step 1 is held for "
        f"{HOLD_NS} ns from the loopback off, its level is read every 10 ns over whole LO "
        "periods, and the settling time is the first read after which every read stays within "
        "0.1 dB of the last.",
        "",
        "| Corner | Settling to 0.1 dB (ns) | Step 1 at the end (dBV) |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        if corner in settles:
            value, level = settles[corner], levels.get(corner, math.nan)
            flag = " (not settled within the hold)" if value >= HOLD_NS else ""
            lines.append(f"| {corner} | {value:g}{flag} | {level:.2f} |")
    lines += [
        "",
        f"The slowest corner is {worst_corner} at {worst:g} ns. Least hold_count for each reference "
        "clock, so that strobe rises after that time:",
        "",
        "| ref_clk (MHz) | Least hold_count | Strobe after the step change (ns) |",
        "|---|---|---|",
    ]
    for clock in CLOCKS_MHZ:
        count = least_hold_count(worst, clock)
        lines.append(f"| {clock} | {count} | {(count - 1) * 1e3 / clock:g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="bench/records.toml")
    parser.add_argument("--out", default="build/settling")
    parser.add_argument("--record", default="runs/settling.md")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    # Run the settling deck at every corner, two at a time
    runs = {}
    pending = list(CORNERS)
    while pending or runs:
        while pending and len(runs) < args.jobs:
            corner = pending.pop(0)
            command = ["signoff", "sim", args.config, "settling", "--corner", corner, "--out", f"{args.out}_{corner}"]
            print(f"settling: {' '.join(command)}", flush=True)
            runs[corner] = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        corner, process = next(iter(runs.items()))
        output, _ = process.communicate()
        del runs[corner]
        print(output, end="", flush=True)

    # Read each corner's log
    settles, levels, failed = {}, {}, []
    for corner in CORNERS:
        log = pathlib.Path(f"{args.out}_{corner}") / "spec" / "settling" / corner / "run.log"
        try:
            text = log.read_text()
            settles[corner] = settle_ns(text)
            level = re.findall(r"^step1_dbv\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
            levels[corner] = float(level[-1]) if level else math.nan
        except (OSError, ValueError) as error:
            print(f"settling: {corner}: {error}", file=sys.stderr)
            failed.append(corner)

    # Write the record, pass or fail
    command = f"signoff sim {args.config} settling --corner CORNER"
    date = datetime.date.today().isoformat()
    text = record(settles, levels, command, date) if settles else f"# Receiver settling after a loopback step\n\nNo corner gave a figure ({date}).\n"
    if failed:
        text += f"\nNo figure from: {', '.join(failed)}.\n"
    pathlib.Path(args.record).write_text(text)
    print(f"settling: wrote {args.record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
