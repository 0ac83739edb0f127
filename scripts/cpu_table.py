#!/usr/bin/env python3
"""CPU table of a sign-off run"""
import argparse
import ast
import math
import operator
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ANALYSIS = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)
PRINTED_CPU = re.compile(rf"^\s*(cpu_\w*_s|cpu_s)\s*=\s*({NUMBER})\s*$", re.M)
WINDOW = re.compile(rf"\b(?:from|to|at)=\s*({NUMBER})")
SECTION = "Initial Transient Solution"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs, "exp": math.exp,
             "log10": math.log10, "ln": math.log, "pow": pow, "min": min, "max": max}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class TableError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix, such as 20n or 3.5e9."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate(expression, names):
    """An arithmetic expression of numbers, known names and a few functions; anything else is unknown."""
    text = expression.strip().strip("{}").strip().strip("'\"")
    text = re.sub(r"\$&?(\w+)", r"\1", text).replace("^", "**")
    text = re.sub(rf"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])(?![\w(])",
                  lambda m: repr(spice_number(m.group(0))), text, flags=re.I)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return float(FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args]))
        raise ValueError(ast.dump(node))

    try:
        return walk(ast.parse(text, mode="eval"))
    except (ValueError, SyntaxError, TypeError, ZeroDivisionError, OverflowError):
        return None


def deck_lines(deck_text, folder=None, depth=0):
    """A deck's lines, with the files that it includes from its own folder read in place."""
    for raw in deck_text.splitlines():
        words = raw.split()
        if folder and depth < 2 and len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(folder) / words[1].strip("'\"")
            if path.is_file() and path.stat().st_size < 1_000_000:
                yield from deck_lines(path.read_text(errors="replace"), folder, depth + 1)
                continue
        yield raw


def transient_stops(deck_text, folder=None):
    """The stop time of each tran command of a deck, in the order written; None where it is unknown."""
    names = {}
    stops = []
    in_control = False
    for raw in deck_lines(deck_text, folder):
        line = raw.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()

        # Take parameters before the control section, the first definition winning
        if head in (".param", ".csparam") and not in_control:
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[len(words[0]):]):
                if name.lower() not in names:
                    result = evaluate(value, names)
                    if result is not None:
                        names[name.lower()] = result
            continue
        if head == ".control":
            in_control = True
            continue
        if head == ".endc":
            in_control = False
            continue
        if not in_control:
            continue

        # Follow let, set and alterparam, and forget a name whose value cannot be had
        match = re.fullmatch(r"(let|set|alterparam)\s+(\w+)\s*=\s*(.+)", line, re.I)
        if match:
            name, value = match.group(2).lower(), evaluate(match.group(3), names)
            if value is None:
                names.pop(name, None)
            else:
                names[name] = value
            continue
        if head == "tran" and len(words) >= 3:
            stops.append(evaluate(words[2], names))
    return stops


def log_sections(log_text):
    """The text of each transient in a log."""
    parts = log_text.split(SECTION)
    return parts[1:]


def section_end(section):
    """The latest time that a transient's own measures printed; None if they printed none."""
    times = [float(value) for value in WINDOW.findall(section)]
    return max(times) if times else None


def simulated_ns(deck_text, log_text, folder=None):
    """Simulated time of a run over its transients, in ns, and where each stop came from.

    A stop is read from the deck where its tran commands match the log's transients one for one,
    else from the latest window that the transient's measures printed. A transient with neither
    adds nothing and counts as unread.
    """
    sections = log_sections(log_text)
    stops = transient_stops(deck_text, folder) if deck_text else []
    total = 0.0
    sources = []
    for index, section in enumerate(sections):
        stop = stops[index] if len(stops) == len(sections) else None
        source = "deck"
        if stop is None:
            stop = section_end(section)
            source = "log" if stop is not None else "unread"
        total += (stop or 0.0) * 1e9
        sources.append(source)
    return total, sources


def run_cpu(log_text):
    """CPU seconds that a run printed: ngspice's analysis time, or a command's own cpu figures."""
    printed = PRINTED_CPU.findall(log_text)
    if printed:
        return sum(float(value) for _, value in printed)
    found = ANALYSIS.findall(log_text)
    if found:
        return float(found[-1])
    return None


def resets(deck_text):
    """Whether a deck resets the circuit, which restarts ngspice's analysis time."""
    return any(line.split()[:1] == ["reset"] for line in deck_text.lower().splitlines())


def wall_seconds(folder, log_name):
    """Time from the start of a run, when signoff writes its command file, to the end of its log."""
    start = pathlib.Path(folder) / f"{log_name}.cmd"
    end = pathlib.Path(folder) / log_name
    if not start.exists() or not end.exists():
        return None
    return max(0.0, end.stat().st_mtime - start.stat().st_mtime)


def read_run(folder, log_name):
    """CPU seconds, where they came from, simulated ns and unread transients of one run folder.

    ngspice's analysis time starts again at every reset, so a deck that resets is timed by the
    wall clock, as is a command that prints no cpu figure.
    """
    folder = pathlib.Path(folder)
    log = folder / log_name
    text = log.read_text(errors="replace")
    if log_name == "run.log":
        deck = folder / "run.sp"
        deck_text = deck.read_text(errors="replace") if deck.exists() else ""
        pairs = [(deck_text, text)]
        cpu = run_cpu(text) if deck_text and not resets(deck_text) else None
    else:
        pairs = [(path.with_suffix(".sp").read_text(errors="replace") if path.with_suffix(".sp").exists() else "",
                  path.read_text(errors="replace"))
                 for path in sorted(folder.glob("*.log")) if path.name != log_name]
        cpu = run_cpu(text)
    source = "printed"
    if cpu is None:
        cpu, source = wall_seconds(folder, log_name), "wall clock"
    nanoseconds, unread = 0.0, 0
    for deck_text, log_text in pairs:
        total, sources = simulated_ns(deck_text, log_text, folder)
        nanoseconds += total
        unread += sources.count("unread")
    return cpu, source, nanoseconds, unread


def collect(run_folder):
    """Every run of a sign-off run's folder, by bench: (run name, CPU seconds, ns, failure)."""
    root = pathlib.Path(run_folder)
    if not root.is_dir():
        raise TableError(f"no run folder {root}")
    benches = {}
    logs = sorted(root.glob("**/run.log")) + sorted(root.glob("**/command.log"))
    if not logs:
        raise TableError(f"no run logs under {root}")
    for log in logs:
        relative = log.relative_to(root)
        parts = relative.parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 4:
            continue
        at = parts.index("spec")
        bench = parts[at + 1]
        if at > 0:
            bench = f"{bench} ({'/'.join(parts[:at])})"
        name = "/".join(parts[at + 1:-1])
        try:
            cpu, source, nanoseconds, unread = read_run(log.parent, log.name)
            failure = None if cpu is not None else "no time printed and no start time"
        except OSError as error:
            cpu, source, nanoseconds, unread, failure = None, None, None, 0, str(error)
        benches.setdefault(bench, []).append((name, cpu, source, nanoseconds, unread, failure))
    return benches


def table(benches):
    """The Markdown table, and the runs that show no time."""
    lines = ["| Bench | Runs | Simulated (ns) | CPU (s) | Longest run (s) | Longest run | CPU per simulated ns (s) | Timed by |",
             "|---|---|---|---|---|---|---|---|"]
    failures = []
    order = sorted(benches, key=lambda bench: -sum(run[1] or 0 for run in benches[bench]))
    for bench in order:
        runs = benches[bench]
        failures += [f"{bench} {name}: {failure}" for name, _, _, _, _, failure in runs if failure]
        timed = [(cpu, name) for name, cpu, _, _, _, failure in runs if not failure]
        total = sum(cpu for cpu, _ in timed)
        nanoseconds = sum(ns for _, _, _, ns, _, failure in runs if not failure and ns)
        unread = sum(run[4] for run in runs)
        longest, longest_name = max(timed) if timed else (None, "")
        per_ns = f"{total / nanoseconds:.3g}" if nanoseconds else "no transient"
        simulated = f"{nanoseconds:.0f}" + (f", {unread} transients unread" if unread else "")
        sources = sorted({run[2] for run in runs if run[2]})
        lines.append(f"| {bench} | {len(runs)} | {simulated} | {total:.0f} | "
                     f"{longest if longest is None else f'{longest:.0f}'} | {longest_name} | {per_ns} | "
                     f"{' and '.join(sources) or 'none'} |")
    grand = sum(run[1] or 0 for runs in benches.values() for run in runs)
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | | {grand:.0f} | | | | |")
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/jujra")
    parser.add_argument("--out", help="write the table to this file as well")
    args = parser.parse_args()
    try:
        benches = collect(args.run)
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    text, failures = table(benches)
    note = (f"\nFrom {args.run}. A run is timed by what it printed (ngspice's analysis time, or a command "
            "bench's own cpu figures) where that covers the whole run, and otherwise by the wall clock from "
            "its start to the end of its log: ngspice restarts its analysis time at every reset.\n")
    if failures:
        note += "\nRuns that show no time, so the table fails:\n\n" + "".join(f"- {item}\n" for item in failures)
    print(text + note, end="")
    if args.out:
        pathlib.Path(args.out).write_text(text + note)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
