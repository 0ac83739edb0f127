#!/usr/bin/env python3
"""Jujra tester run at typical"""
import datetime
import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNER = "typ"
STEPS = (1, 2, 3, 4)
TOLERANCE_DB = 0.5
COSIM = ROOT / "build" / "tester_cosim"
SOURCES = [ROOT / "bench" / "sequencer_cosim.sv", ROOT / "rtl" / "sequencer.sv"]
TESTER = ["signoff", "sim", "bench/records.toml", "tester", "--corner", CORNER, "--out", "build/tester"]
LOOPBACK = ["signoff", "sim", "signoff/jujra.toml", "loopback", "--corner", CORNER,
            "--out", "build/tester_loopback"]
TESTER_LOG = ROOT / "build" / "tester" / "spec" / "tester" / CORNER / "run.log"
LOOPBACK_LOG = ROOT / "build" / "tester_loopback" / "spec" / "loopback" / CORNER / "run.log"
RECORD = ROOT / "runs" / f"tester_{CORNER}.md"
DECK = ROOT / "bench" / "tester.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
EXTRACTED = "* core, extracted by the project"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class LogError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise LogError(f"unreadable value in line: {line.strip()}")
        if not math.isfinite(value):
            raise LogError(f"value is not finite in line: {line.strip()}")
        found[match.group(1)] = value
    return found


def hold_count():
    """The deck's hold parameter, checked against the bits that it feeds the sequencer."""
    text = DECK.read_text()
    hold = re.search(r"^\.param hold=(\d+)\s*$", text, re.M)
    bits = re.search(r"^asequencer \[ref_clk rst_n test_en ((?:(?:zero|one) ?){8})\]", text, re.M)
    if not hold or not bits:
        raise LogError(f"{DECK} has no hold parameter or no hold_count bits")
    pattern = "".join("1" if bit == "one" else "0" for bit in bits.group(1).split())
    if int(pattern, 2) != int(hold.group(1)):
        raise LogError(f"{DECK}: hold={hold.group(1)} but hold_count bits {pattern}")
    return int(hold.group(1))


def hold_text():
    try:
        return f"hold_count {hold_count()} ({10 * hold_count()} ns a step)"
    except LogError as error:
        return f"hold_count unreadable ({error})"


def read_figures(path, names):
    if not path.is_file():
        raise LogError(f"{path} is missing")
    found = figures(path.read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogError(f"{path} printed no {', '.join(missing)}")
    return found


def analysis_seconds(path):
    """ngspice's own analysis time at the end of a log, or None."""
    if not path.is_file():
        return None
    times = [float(match.group(1)) for match in map(ANALYSIS.match, path.read_text(errors="replace").splitlines())
             if match]
    return times[-1] if times else None


def simulated_extracted_core(log):
    """True when the run beside this log simulated the extracted core."""
    cells = log.parent / "cells.spice"
    if not cells.is_file():
        raise LogError(f"{cells} is missing")
    return EXTRACTED in cells.read_text(errors="replace").splitlines()[:5]


def tester_names(strobes):
    names = ["strobes", "done", "steps_off"]
    for step in range(1, strobes + 1):
        names += [f"step{step}_{key}" for key in ("strobe_ns", "onehot", "i", "q", "out_dbv")]
    return names


def read_tester(path):
    """Protocol flags and output levels that the tester deck printed."""
    found = read_figures(path, ["strobes"])
    strobes = found["strobes"]
    if strobes != int(strobes) or not 0 <= strobes <= 16:
        raise LogError(f"{path}: strobe count {strobes} is not a small whole number")
    return read_figures(path, tester_names(int(min(strobes, len(STEPS)))))


def read_loopback(path):
    """Gain and input-referred step levels that the loopback bench printed."""
    return read_figures(path, ["gain_db"] + [f"step{step}_dbv" for step in STEPS])


def compare(tester, loopback):
    """Rows of the record and the verdict, comparing raw output magnitudes in dBV."""
    gain = loopback["gain_db"]
    rows = []
    failures = []
    strobes = int(tester["strobes"])
    if strobes != len(STEPS):
        failures.append(f"{strobes} strobes, not {len(STEPS)}")
    if tester["done"] != 1:
        failures.append("done was not set at the end")
    if tester["steps_off"] != 1:
        failures.append("a step line was still on after done")
    for step in STEPS:
        reference = loopback[f"step{step}_dbv"] + gain
        if step > strobes:
            failures.append(f"step {step} had no strobe")
            rows.append({"step": step, "reference": reference})
            continue
        level = tester[f"step{step}_out_dbv"]
        difference = level - reference
        if tester[f"step{step}_onehot"] != 1:
            failures.append(f"step {step}: lb_step{step} was not the only step line on at its strobe")
        if abs(difference) > TOLERANCE_DB:
            failures.append(f"step {step} is {difference:+.2f} dB from the loopback bench")
        rows.append({
            "step": step,
            "strobe_ns": tester[f"step{step}_strobe_ns"],
            "i": tester[f"step{step}_i"],
            "q": tester[f"step{step}_q"],
            "level": level,
            "input": level - gain,
            "reference": reference,
            "reference_input": loopback[f"step{step}_dbv"],
            "difference": difference,
        })
    return rows, failures


def vlnggen_command():
    return ["ngspice", "vlnggen"] + [os.path.relpath(source, COSIM) for source in SOURCES]


def build_cosim():
    """Verilate the sequencer's wrapper into the shared object that the deck loads."""
    COSIM.mkdir(parents=True, exist_ok=True)
    target = COSIM / "sequencer_cosim.so"
    unnamed = COSIM / ".so"
    for stale in (target, unnamed):
        stale.unlink(missing_ok=True)
    command = vlnggen_command()
    print("building the sequencer's shared object: " + shlex.join(command), flush=True)
    done = subprocess.run(command, cwd=COSIM, capture_output=True, text=True)
    (COSIM / "vlnggen.log").write_text(done.stdout + done.stderr)

    # vlnggen names its output after a source ending in .v, and ".so" alone for .sv sources
    if unnamed.is_file():
        unnamed.rename(target)
    if done.returncode != 0 or not target.is_file():
        raise RuntimeError(f"vlnggen made no shared object (exit {done.returncode}), see {COSIM / 'vlnggen.log'}")
    return command


def run_both():
    """Run the tester deck and the loopback bench side by side, one thread each."""
    jobs = {}
    for name, command in (("tester", TESTER), ("loopback", LOOPBACK)):
        print("starting " + shlex.join(command), flush=True)
        output = open(COSIM / f"{name}_sim.log", "w")
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        jobs[process.pid] = {"name": name, "process": process, "output": output, "start": time.time()}
    results = {}
    while jobs:
        pid, status, usage = os.wait4(-1, 0)
        if pid not in jobs:
            continue
        job = jobs.pop(pid)
        job["output"].close()
        code = os.waitstatus_to_exitcode(status)
        seconds = time.time() - job["start"]
        cpu = usage.ru_utime + usage.ru_stime
        print(f"{job['name']} ended with exit {code} after {seconds:.0f} s, {cpu:.0f} CPU s", flush=True)
        results[job["name"]] = {"code": code, "wall": seconds, "cpu": cpu}
    return results


def record(date, commands, results, protocol, rows, failures, verdict):
    lines = [
        f"# Tester run at {CORNER}",
        "",
        "Generated by scripts/tester.py (make tester). Run the script again to renew it.",
        "",
        "The sequencer (rtl/sequencer.sv) was co-simulated by ngspice through d_cosim with Verilator,",
        "and stepped the loopback of the whole receiver on transistors at 3 GHz with the RF off.",
        "The core was its extraction with merged fingers and every other block its schematic, as in",
        f"the sign-off benches. The reference clock was 100 MHz and {hold_text()}.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Date | {date} |",
        f"| Corner | {CORNER} (tt, 1.2 V, 27 C) |",
        "| Netlist | extracted core, other blocks schematic |",
    ]
    for label, command in commands:
        lines.append(f"| {label} | `{command}` |")
    for name, result in results.items():
        analysis = result.get("analysis")
        analysis_text = f", ngspice analysis {analysis:.0f} s" if analysis is not None else ""
        lines.append(f"| {name.capitalize()} run | exit {result['code']}, {result['wall']:.0f} s, "
                     f"{result['cpu']:.0f} CPU s{analysis_text} |")
    if protocol:
        lines += [
            f"| Strobes | {protocol['strobes']:.0f} |",
            f"| done at the end | {protocol['done']:.0f} |",
            f"| Every step line off at the end | {'yes' if protocol['steps_off'] == 1 else 'no'} |",
        ]
    lines += [
        "",
        "## Levels at each strobe",
        "",
        "I and Q are differential, averaged over the 12 LO periods that end where the strobe falls,",
        "less the offset read before test_en rose. The levels are compared as raw output magnitudes",
        "in dBV with the loopback bench's step level plus its own gain. The input-referred columns",
        "divide both by the loopback bench's gain, so their difference is the same.",
        "",
        "| Step | Strobe (ns) | I (mV) | Q (mV) | Output (dBV) | Loopback bench output (dBV) "
        "| Difference (dB) | Input-referred (dBV) | Loopback bench (dBV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if "level" not in row:
            lines.append(f"| {row['step']} | none | | | | {row['reference']:.2f} | | | |")
            continue
        lines.append(
            f"| {row['step']} | {row['strobe_ns']:.2f} | {1e3 * row['i']:.3f} | {1e3 * row['q']:.3f} "
            f"| {row['level']:.2f} | {row['reference']:.2f} | {row['difference']:+.2f} "
            f"| {row['input']:.2f} | {row['reference_input']:.2f} |")
    lines += ["", "## Verdict", "", f"{verdict}: each step must lie within {TOLERANCE_DB} dB of the loopback "
              "bench, with four strobes, one step line on at each, and done set with every step off at the end."]
    if failures:
        lines += [""] + [f"- {failure}" for failure in failures]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"wrote {RECORD}", flush=True)


def main():
    date = datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")
    commands = []
    results = {}
    protocol = {}
    rows = []
    failures = []
    try:
        print(f"hold_count {hold_count()}", flush=True)
        commands.append(("Shared object", "cd build/tester_cosim && " + shlex.join(vlnggen_command())))
        build_cosim()
        commands.append(("Tester", shlex.join(TESTER)))
        commands.append(("Loopback bench", shlex.join(LOOPBACK)))
        results = run_both()
        results["tester"]["analysis"] = analysis_seconds(TESTER_LOG)
        results["loopback"]["analysis"] = analysis_seconds(LOOPBACK_LOG)
        for name, result in results.items():
            if result["code"] != 0:
                failures.append(f"{name} run exited {result['code']} (see build/tester_cosim/{name}_sim.log)")
        print("reading the logs", flush=True)
        for name, log in (("tester", TESTER_LOG), ("loopback", LOOPBACK_LOG)):
            if not simulated_extracted_core(log):
                failures.append(f"the {name} run did not simulate the extracted core")
        tester = read_tester(TESTER_LOG)
        protocol = {name: tester[name] for name in ("strobes", "done", "steps_off")}
        loopback = read_loopback(LOOPBACK_LOG)
        rows, compared = compare(tester, loopback)
        failures += compared
    except (LogError, RuntimeError, OSError) as error:
        failures.append(str(error))
    verdict = "FAIL" if failures else "PASS"
    record(date, commands, results, protocol, rows, failures, verdict)
    for failure in failures:
        print("fail: " + failure, flush=True)
    print(f"tester at {CORNER}: {verdict}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
