#!/usr/bin/env python3
"""Jujra datasheet plots"""
import argparse
import csv
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold"]
HEADER = ["row", "where", "value", "unit", "netlist"]
GAIN_ROWS = {"gain_1g75": 1.75, "function": 3.0, "gain_3g5": 3.5}
GAIN_LIMIT_DB = 30
S11_LIMIT_DB = -10
QUADRATURE_LIMIT_DEG = 3
QUADRATURE_SAMPLES = 30
STEPS = (1, 2, 3, 4)
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
EXTRACTED = "* core, extracted by the project"


class InputError(Exception):
    pass


def read_values(path):
    """Rows of a sign-off run's spec/values.csv as (row, corner, detail, value)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != HEADER:
            raise InputError(f"{path}: header {header} is not {HEADER}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(HEADER):
                raise InputError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
            row, where, value = fields[0], fields[1], fields[2]
            try:
                number_value = float(value)
            except ValueError:
                raise InputError(f"{path} line {number}: value '{value}' is not a number")
            if not math.isfinite(number_value):
                raise InputError(f"{path} line {number}: value '{value}' is not finite")
            corner, _, detail = where.partition(" ")
            if corner not in CORNERS:
                raise InputError(f"{path} line {number}: unknown corner '{corner}'")
            rows.append((row, corner, detail, number_value))
    if not rows:
        raise InputError(f"{path} holds no rows")
    return rows


def one_value(rows, row, corner):
    found = [value for name, where, _, value in rows if name == row and where == corner]
    if not found:
        raise InputError(f"no {row} value at {corner}")
    if len(set(found)) > 1:
        raise InputError(f"{row} at {corner} has differing values {found}")
    return found[0]


def gains(rows):
    """Conversion gain in dB by corner, at 1.75, 3 and 3.5 GHz."""
    return {corner: {frequency: one_value(rows, row, corner) for row, frequency in GAIN_ROWS.items()}
            for corner in CORNERS}


def loopback_steps(rows):
    """Input-referred loopback level of each step in dBV by corner."""
    return {corner: [one_value(rows, f"loopback_{step}_high", corner) for step in STEPS]
            for corner in CORNERS}


def worst_s11(rows):
    return {corner: one_value(rows, "s11", corner) for corner in CORNERS}


def quadrature_samples(rows):
    """Quadrature error of each mismatch sample in degrees, in sample order."""
    samples = {}
    for name, corner, detail, value in rows:
        if name != "quadrature":
            continue
        match = SAMPLE.match(f"{corner} {detail}")
        if not match:
            raise InputError(f"quadrature row at '{corner} {detail}' is not a sample")
        index = int(match.group(2))
        if index in samples:
            raise InputError(f"quadrature sample {index} appears twice")
        samples[index] = value
    if sorted(samples) != list(range(1, QUADRATURE_SAMPLES + 1)):
        raise InputError(f"quadrature samples {sorted(samples)} are not 1 to {QUADRATURE_SAMPLES}")
    return [samples[index] for index in sorted(samples)]


def read_sweep(path):
    """Frequency in GHz and S11 in dB from the s11 bench's wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    frequencies, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise InputError(f"{path} line {number}: {len(fields)} columns, not 2")
        try:
            frequency, level = float(fields[0]), float(fields[1])
        except ValueError:
            raise InputError(f"{path} line {number}: '{line.strip()}' is not two numbers")
        if not (math.isfinite(frequency) and math.isfinite(level)):
            raise InputError(f"{path} line {number}: '{line.strip()}' is not finite")
        frequencies.append(frequency / 1e9)
        levels.append(level)
    if len(frequencies) < 2:
        raise InputError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise InputError(f"{path}: frequencies do not rise")
    return frequencies, levels


def sweeps(run):
    """The S11 sweep of each corner, or None where the run kept none."""
    found = {corner: run / "spec" / "s11" / corner / "s11_sweep.txt" for corner in CORNERS}
    present = [corner for corner, path in found.items() if path.is_file()]
    if not present:
        return None
    if len(present) != len(CORNERS):
        missing = [corner for corner in CORNERS if corner not in present]
        raise InputError(f"S11 sweep missing at {', '.join(missing)}")
    return {corner: read_sweep(path) for corner, path in found.items()}


def core_netlist(run, bench):
    """Which core netlist every run of a bench simulated, from the cells that signoff wrote."""
    cells = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise InputError(f"{run / 'spec' / bench} holds no run with its cells.spice")
    extracted = [EXTRACTED in path.read_text(errors="replace").splitlines()[:5] for path in cells]
    if all(extracted):
        return "extracted core"
    if not any(extracted):
        return "schematic core"
    return "extracted core in some runs only"


def check_sweeps(curves, worst):
    """Each sweep's worst point must be the figure that its run printed."""
    for corner, (_, levels) in curves.items():
        if abs(max(levels) - worst[corner]) > 0.01:
            raise InputError(f"S11 sweep at {corner} peaks at {max(levels):.3f} dB, "
                             f"but the run printed {worst[corner]:.3f} dB")


def figure(quantity, label):
    # Import matplotlib only to draw, so that the parsing tests run where it is not installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    chart, axes = pyplot.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.set_title(f"{quantity}\n{label}", fontsize=9)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.tick_params(labelsize=8)
    return pyplot, chart, axes


def save(pyplot, chart, path):
    chart.tight_layout()
    chart.savefig(path, dpi=100)
    pyplot.close(chart)
    size = path.stat().st_size
    print(f"wrote {path} ({size // 1024} kB)", flush=True)


def plot_gain(table, netlist, label, path):
    pyplot, chart, axes = figure(f"Conversion gain ({netlist})", label)
    for corner in CORNERS:
        points = sorted(table[corner].items())
        axes.plot([frequency for frequency, _ in points], [gain for _, gain in points], marker="o", markersize=3,
                  linewidth=1, label=corner)
    axes.axhline(GAIN_LIMIT_DB, color="red", linewidth=1, linestyle="--", label="limit")
    axes.set_xlabel("RF frequency (GHz)", fontsize=8)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    axes.set_ylim(GAIN_LIMIT_DB - 2, None)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    save(pyplot, chart, path)


def plot_s11(curves, worst, netlist, label, path):
    if curves is None:
        pyplot, chart, axes = figure(f"S11, worst of 1.75 to 3.5 GHz ({netlist}, the run kept no sweep)", label)
        positions = range(len(CORNERS))
        axes.plot(positions, [worst[corner] for corner in CORNERS], "o", markersize=5, label="worst of the band")
        for position, corner in zip(positions, CORNERS):
            axes.annotate(f"{worst[corner]:.2f}", (position, worst[corner]), textcoords="offset points",
                          xytext=(8, -3), fontsize=7)
        axes.set_xticks(positions)
        axes.set_xticklabels(CORNERS)
        axes.set_xlabel("Corner", fontsize=8)
    else:
        pyplot, chart, axes = figure(f"S11 at the antenna port ({netlist})", label)
        for corner in CORNERS:
            frequencies, levels = curves[corner]
            axes.plot(frequencies, levels, linewidth=1, label=corner)
        axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.axhline(S11_LIMIT_DB, color="red", linewidth=1, linestyle="--", label="limit")
    axes.set_ylabel("S11 (dB)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, chart, path)


def plot_loopback(table, netlist, label, path):
    pyplot, chart, axes = figure(f"Loopback steps referred to the input, 3 GHz ({netlist})", label)
    for corner in CORNERS:
        axes.plot(STEPS, table[corner], marker="o", markersize=3, linewidth=1, label=corner)
    spreads = [max(table[corner][index] for corner in CORNERS) - min(table[corner][index] for corner in CORNERS)
               for index in range(len(STEPS))]
    axes.set_xticks(STEPS)
    axes.set_xticklabels([f"{step}\nspread {spread:.2f} dB" for step, spread in zip(STEPS, spreads)])
    axes.set_xlabel("Step (limit: spread at most 3 dB)", fontsize=8)
    axes.set_ylabel("Level (dBV)", fontsize=8)
    axes.legend(fontsize=7)
    save(pyplot, chart, path)


def plot_quadrature(samples, netlist, label, path):
    pyplot, chart, axes = figure(f"Quadrature error, 3.5 GHz, typ ({netlist} as load)", label)
    numbers = range(1, len(samples) + 1)
    axes.bar(numbers, samples, width=0.7, label="mismatch samples")
    axes.axhline(QUADRATURE_LIMIT_DEG, color="red", linewidth=1, linestyle="--", label="limit")
    axes.set_xlabel("Sample", fontsize=8)
    axes.set_ylabel("Error (deg)", fontsize=8)
    axes.set_ylim(0, QUADRATURE_LIMIT_DEG * 1.2)
    axes.legend(fontsize=7)
    save(pyplot, chart, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run")
    parser.add_argument("label", help="names the run in each title, for example 'sign-off run 2026-12-20'")
    parser.add_argument("--run", default="build/signoff/jujra", help="the run's folder")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    options = parser.parse_args(arguments)
    run = (ROOT / options.run).resolve()
    out = ROOT / options.out
    try:
        print(f"reading {run / 'spec' / 'values.csv'}", flush=True)
        rows = read_values(run / "spec" / "values.csv")
        gain_table = gains(rows)
        worst = worst_s11(rows)
        curves = sweeps(run)
        if curves is not None:
            check_sweeps(curves, worst)
        steps = loopback_steps(rows)
        samples = quadrature_samples(rows)
        netlists = {bench: core_netlist(run, bench) for bench in ("rx", "s11", "loopback", "quadrature")}
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if curves is None:
        print("note: the run kept no S11 sweep, so doc/s11.png shows the worst figure of each corner", flush=True)
    out.mkdir(parents=True, exist_ok=True)
    plot_gain(gain_table, netlists["rx"], options.label, out / "gain.png")
    plot_s11(curves, worst, netlists["s11"], options.label, out / "s11.png")
    plot_loopback(steps, netlists["loopback"], options.label, out / "loopback.png")
    plot_quadrature(samples, netlists["quadrature"], options.label, out / "quadrature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
