"""Shared code of the convergence and crossing records"""
import json
import os
import pathlib
import re
import signal
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
DATA = re.compile(rf"^\s*data\s+([A-Za-z_]\w*)\s+({NUMBER})\s*$", re.M)
ANALYSIS = re.compile(rf"^Total analysis time \(seconds\) = ({NUMBER})\s*$", re.M)
SPICE_ERROR = re.compile(r"^\s*error\b|timestep too small|simulation interrupted|aborted", re.I | re.M)
PASSIVES = {"bcs": "bcs", "wcs": "wcs", "typical": None, "typ": None}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}


class RecordError(Exception):
    pass


def figures(log_text):
    """Every 'name = number' and 'data name number' line of a log, in order, by name."""
    found = {}
    for pattern in (FIGURE, DATA):
        for name, value in pattern.findall(log_text):
            found.setdefault(name, []).append(float(value))
    return found


def one_figure(found, name):
    """The single value printed under a name; none or two is an error."""
    values = found.get(name, [])
    if len(values) != 1:
        raise RecordError(f"{name} printed {len(values)} times")
    return values[0]


def analysis_seconds(log_text):
    """ngspice's own analysis time, which the decks print last and which adds up over analyses."""
    found = ANALYSIS.findall(log_text)
    return float(found[-1]) if found else None


def spice_errors(log_text):
    return [line.strip() for line in log_text.splitlines() if SPICE_ERROR.search(line)]


def read_crossings(text):
    """The crossing table of doc/crossed_corners.md as corner tables for signoff."""
    rows = [line for line in text.splitlines() if line.startswith("|")]
    header = None
    corners = []
    for line in rows:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[0] == "Crossing":
            header = [cell.lower() for cell in cells]
            continue
        if header is None or set(cells[0]) <= set("-: "):
            continue
        if len(cells) != len(header) or "process" not in header[1]:
            header = None
            continue
        name, process, passives, vdd, temp = cells[:5]
        if not re.fullmatch(r"[a-z]\w*", name) or process not in PROCESSES or passives not in PASSIVES:
            raise RecordError(f"crossing row not understood: {line.strip()}")
        try:
            corner = {"name": name, "process": process, "vdd": float(vdd), "temp": float(temp)}
        except ValueError:
            raise RecordError(f"crossing row not understood: {line.strip()}") from None
        if PASSIVES[passives]:
            corner.update(res=passives, cap=passives, hbt=passives)
        corners.append(corner)
    if not corners:
        raise RecordError("no crossing table found")
    names = [corner["name"] for corner in corners]
    if len(set(names)) != len(names):
        raise RecordError("a crossing is listed twice")
    return corners


def load_config(path):
    """A signoff configuration with its included files merged, tables of arrays added up."""
    path = pathlib.Path(path)
    data = tomllib.loads(path.read_text())
    merged = {}
    for include in [data.pop("include")] if isinstance(data.get("include"), str) else data.pop("include", []):
        for key, value in load_config(ROOT / include).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in data.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def reltol_of(options):
    match = re.search(r"\breltol\s*=\s*(" + NUMBER + ")", options)
    if not match:
        raise RecordError(f"no reltol in the options '{options}'")
    return float(match.group(1))


def with_reltol(options, reltol):
    """The same options line with another reltol."""
    if re.search(r"\breltol\s*=", options):
        return re.sub(r"\breltol\s*=\s*\S+", f"reltol={reltol:g}", options)
    return f"{options} reltol={reltol:g}".strip()


def corner_table(corner):
    lines = ["[[corner]]", f'name = "{corner["name"]}"', f'process = "{corner["process"]}"',
             f'vdd = {corner["vdd"]:g}', f'temp = {corner["temp"]:g}']
    lines += [f'{key} = "{corner[key]}"' for key in ("res", "cap", "hbt") if key in corner]
    return "\n".join(lines)


def scratch_config(base_text, options=None, corners=(), benches=(), minutes=None):
    """The sign-off configuration's text with another options line, more corners and benches."""
    text = base_text
    if options is not None:
        text, count = re.subn(r'(?m)^options\s*=\s*".*"\s*$', f'options = "{options}"', text)
        if count != 1:
            raise RecordError("the configuration has no single [spice] options line")

    # Lift signoff's 30-minute run limit where a bench sets none
    if minutes:
        blocks = re.split(r"(?m)^(?=\[\[bench\]\]\s*$)", text)
        for index, block in enumerate(blocks):
            if block.startswith("[[bench]]") and not re.search(r"(?m)^minutes\s*=", block.split("\n[")[0]):
                blocks[index] = block.replace("[[bench]]\n", f"[[bench]]\nminutes = {minutes}\n", 1)
        text = "".join(blocks)

    # Drop the project's rows pinned to named corners, such as the ff crossing rows
    # Their own 'at' would add a second run of rx and quadrature at every scratch corner.
    blocks = re.split(r"(?m)^(?=\[\[)", text)
    text = "".join(block for block in blocks
                   if not (block.startswith("[[spec]]") and re.search(r"(?m)^corners\s*=", block)))

    extra = [corner_table(corner) for corner in corners]
    for bench in benches:
        lines = ["[[bench]]"] + [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}"
                                 for key, value in bench.items()]
        extra.append("\n".join(lines))
    if extra:
        text = text.rstrip("\n") + "\n\n# Scratch tables of the records\n" + "\n\n".join(extra) + "\n"
    return text


def at_text(at):
    return ", ".join(f"{name}={value:g}" for name, value in at.items()) or "as the deck sets"


def sim_command(config, bench, corner, out, at=None, samples=None, schematic=False):
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out), "-j", "1"]
    if schematic:
        command.append("--schematic")
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:g}"]
    if samples is not None:
        command += ["--samples", str(samples)]
    return command


def run_log(out, bench):
    """The one run log that a single-corner signoff sim leaves."""
    logs = sorted(pathlib.Path(out).glob(f"spec/{bench}/*/run.log"))
    logs += sorted(pathlib.Path(out).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise RecordError(f"expected one run log under {out}/spec/{bench}, found {len(logs)}")
    return logs[0]


def run_cases(cases, jobs, timeout_minutes, label):
    """Run each case's signoff sim, at most jobs at a time, and note its exit, time and log.

    The CPU time is that of the whole process tree, from wait4 on the timeout process.
    """
    pending = list(cases)
    running = {}
    signal.signal(signal.SIGTERM, stop)
    try:
        loop(pending, running, jobs, timeout_minutes, label)
    finally:
        for case, process, _ in running.values():
            process.terminate()
            print(f"{label}: stopped {case['name']}", flush=True)
    return cases


def stop(number, frame):
    raise SystemExit(f"stopped by signal {number}")


def loop(pending, running, jobs, timeout_minutes, label):
    while pending or running:
        while pending and len(running) < jobs:
            case = pending.pop(0)
            pathlib.Path(case["out"]).parent.mkdir(parents=True, exist_ok=True)
            command = ["timeout", f"{timeout_minutes}m"] + case["command"]
            print(f"{label}: start {case['name']}: {' '.join(case['command'])}", flush=True)
            with open(f"{case['out']}.out", "w") as output:
                process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                           env=dict(os.environ, OMP_NUM_THREADS="1"))
            running[process.pid] = (case, process, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        case, process, started = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        case["exit"] = process.returncode
        case["timed_out"] = process.returncode == 124
        case["wall_s"] = time.monotonic() - started
        case["cpu_s"] = usage.ru_utime + usage.ru_stime
        state = "timed out" if case["timed_out"] else f"exit {case['exit']}"
        print(f"{label}: done {case['name']}: {state}, {case['cpu_s']:.0f} CPU s, "
              f"{case['wall_s']:.0f} s", flush=True)
        finished = {key: case[key] for key in ("exit", "timed_out", "wall_s", "cpu_s")}
        pathlib.Path(f"{case['out']}.json").write_text(json.dumps(finished) + "\n")


def reload_cases(cases, label):
    """Take each case's exit and times from its earlier run, for judging again without running."""
    for case in cases:
        try:
            case.update(json.loads(pathlib.Path(f"{case['out']}.json").read_text()))
        except (OSError, ValueError):
            pass
        print(f"{label}: read {case['name']} from {case['out']}", flush=True)
    return cases


def read_case(case, bench):
    """Figures and failure of a finished case; a failure is a reason, or None."""
    if case.get("timed_out"):
        return {}, "timed out"
    if not pathlib.Path(case["out"]).exists():
        return {}, "not run"
    try:
        log = run_log(case["out"], bench)
    except RecordError as error:
        return {}, f"exit {case.get('exit')}, {error}"
    text = log.read_text(errors="replace")
    case["log"] = str(log.relative_to(ROOT)) if log.is_relative_to(ROOT) else str(log)
    case["analysis_s"] = analysis_seconds(text)
    errors = spice_errors(text)
    if errors:
        return figures(text), f"ngspice: {errors[0]}"
    # Accept a non-zero exit after a row line, since signoff sim exits so on a missed row
    if case.get("exit") not in (0, None) and not judged_rows(case):
        return figures(text), f"signoff sim exit {case['exit']}"
    return figures(text), None


def judged_rows(case):
    """The row lines that signoff sim printed for a case."""
    try:
        output = pathlib.Path(f"{case['out']}.out").read_text(errors="replace")
    except OSError:
        return []
    return [line for line in output.splitlines() if re.match(r"row \w+, (met|missed)\b", line)]


def git_state():
    """The commit, and whether the tree carries changes of its own."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "spice", "bench", "signoff", "layout")
    return commit + (" with uncommitted changes to spice/, bench/, signoff/ or layout/" if changed else "")


def netlist_note(config):
    """Which blocks the runs simulate drawn, from the configuration's [[cell]] tables."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("extracted") or cell.get("layout")]
    blocks = config.get("library", {}).get("cells", [])
    schematic = [name for name in blocks if name not in drawn]
    parts = []
    if drawn:
        parts.append(", ".join(drawn) + " extracted")
    if schematic:
        parts.append(", ".join(schematic) + " on the schematic")
    return "; ".join(parts) or "no blocks listed"


def add_common_arguments(parser, name, timeout_minutes):
    """The options that both records take; name picks their run folder and record file."""
    parser.add_argument("--config", default="signoff/jujra.toml")
    parser.add_argument("--crossings", default="doc/crossed_corners.md")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--from-runs", action="store_true",
                        help="judge the run folders of an earlier run again, without running")
    parser.add_argument("--timeout", type=float, default=timeout_minutes, help="minutes a run")
    parser.add_argument("--out", default=f"build/records/{name}")
    parser.add_argument("--record", default=f"runs/{name}.md")
