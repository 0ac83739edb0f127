#!/usr/bin/env python3
"""Convergence record of the sign-off settings"""
import argparse
import datetime
import pathlib
import sys

import records

LEVELS = [1e-3, 1e-4, 1e-5]
MODEL_DECK = "bench/model/receiver.sp"

# Allow these differences between the finest two levels and from the sign-off's setting to the finest
TOLERANCES = {
    "gain": (0.1, 0.2, "dB"),
    "level": (0.1, 0.2, "dB"),
    "noise": (0.1, 0.2, "dB"),
    "quadrature": (None, 0.1, "deg"),
    "flag": (0.0, 0.0, ""),
}

JUDGED = {
    "rx": [("gain_db", "gain")],
    "loopback": [("gain_db", "gain")] + [(f"step{step}_dbv", "level") for step in range(1, 5)],
    "noise": [("nf_db", "noise"), ("conversion_gain_db", "gain")],
    "quadrature": [("error_deg", "quadrature")],
    "model_receiver": [("receiver_gain_db", "gain")],
    "startup": [("started", "flag")],
}

SHOWN = {
    "rx": ["compression_db", "power_mw"],
    "loopback": [],
    "noise": ["tail_ratio"],
    "quadrature": ["pulse_width_pct", "on_min_pct", "on_max_pct", "skew_ps"],
    "model_receiver": ["receiver_tail_ratio"],
    "startup": ["tia_i_cm_error_mv", "tia_q_cm_error_mv"],
}

# Run these worst cases (name, bench, corner, settings, mismatch samples)
CASES = [
    ("rx_3g5_slow_cold", "rx", "slow_cold", {"frf": 3.5e9}, None),
    ("rx_3g25_slow_cold", "rx", "slow_cold", {"frf": 3.25e9}, None),
    ("rx_3g5_ff_low_hot", "rx", "ff_low_hot", {"frf": 3.5e9}, None),
    ("rx_3g5_ss_bcs_hot", "rx", "ss_bcs_hot", {"frf": 3.5e9}, None),
    ("loopback_slow_cold", "loopback", "slow_cold", {"frf": 3e9}, None),
    ("noise_slow_cold", "noise", "slow_cold", {}, None),
    ("quadrature_slow_cold", "quadrature", "slow_cold", {}, 0),
    ("model_receiver_slow_cold", "model_receiver", "slow_cold", {}, None),
    ("startup_slow_cold", "startup", "slow_cold", {}, None),
]


def level_name(level):
    return f"{level:.0e}".replace("e-0", "e-")


def judge(results, levels, signoff_level, cases):
    """Rows of the record, the verdict and the setting that the runs support.

    results[case][level] is a dict of figures, or a string that says why the run failed.
    """
    levels = sorted(levels, reverse=True)
    finest, second = levels[-1], levels[-2]
    rows, failures = [], []
    supported = {level: True for level in levels[:-1]}
    finest_agree = True

    for name, bench in cases:
        runs = results.get(name, {})
        for level in levels:
            if not isinstance(runs.get(level), dict):
                failures.append(f"{name} at reltol {level_name(level)}: {runs.get(level) or 'not run'}")
        for figure, kind in JUDGED[bench]:
            near, far, unit = TOLERANCES[kind]
            values = {level: runs[level].get(figure) for level in levels if isinstance(runs.get(level), dict)}
            row = {"case": name, "figure": figure, "unit": unit, "values": values, "status": "met"}
            missing = [level for level in levels if values.get(level) is None]
            if missing:
                failures.append(f"{name}: no {figure} at reltol " + ", ".join(level_name(level) for level in missing))
                row["status"] = "missing"
                finest_agree = False
                rows.append(row)
                continue
            row["finest_two"] = values[second] - values[finest]
            row["signoff"] = values[signoff_level] - values[finest] if signoff_level != finest else 0.0
            notes = []
            if near is not None and abs(row["finest_two"]) > near + 1e-12:
                finest_agree = False
                notes.append(f"finest two differ by {abs(row['finest_two']):.3g} {unit}".rstrip())
            if abs(row["signoff"]) > far + 1e-12:
                notes.append(f"sign-off setting off by {abs(row['signoff']):.3g} {unit}".rstrip())
            for level in levels[:-1]:
                if abs(values[level] - values[finest]) > far + 1e-12:
                    supported[level] = False
            if notes:
                row["status"] = "; ".join(notes)
                failures.append(f"{name}: {figure} {row['status']}")
            rows.append(row)

    setting = None
    if finest_agree and not any(row["status"] == "missing" for row in rows):
        passing = [level for level in levels[:-1] if supported[level]]
        setting = max(passing) if passing else None
    return rows, failures, setting, not failures


def record(rows, failures, setting, verdict, context):
    """The record's text."""
    levels = context["levels"]
    head = "PASS" if verdict else "FAIL"
    lines = [
        "# Convergence of the sign-off settings",
        "",
        f"Result: {head}",
        "",
        f"Written by scripts/convergence.py on {context['date']} at commit {context['commit']}, with "
        f"{context['netlist']}. Every case ran `signoff sim` with the sign-off's options "
        f"(\"{context['options']}\") at each reltol, through scratch configurations in {context['scratch']}. "
        f"The crossings are those of doc/crossed_corners.md.",
        "",
    ]
    if context.get("partial"):
        lines += [f"This is a partial record: {context['partial']}.", ""]
    if context.get("from_runs"):
        lines += ["The runs were not repeated for this record: it judges the run folders of an earlier "
                  "run again, and its date is that of the judgement.", ""]

    # List the judged figures by case and level
    level_heads = " | ".join(f"reltol {level_name(level)}" for level in levels)
    lines += [f"| Case | Corner | Settings | Figure | {level_heads} | Finest two | Sign-off less finest | Status |",
              "|---|---|---|---|" + "---|" * len(levels) + "---|---|---|"]
    for row in rows:
        case = context["cases"][row["case"]]
        values = " | ".join(f"{row['values'][level]:.3f}" if row["values"].get(level) is not None else "none"
                            for level in levels)
        finest_two = f"{row['finest_two']:+.3f}" if "finest_two" in row else ""
        signoff = f"{row['signoff']:+.3f}" if "signoff" in row else ""
        lines.append(f"| {row['case']} | {case['corner']} | {case['settings']} | {row['figure']} "
                     f"({row['unit'] or 'flag'}) | {values} | {finest_two} | {signoff} | {row['status']} |")
    lines += ["", "The limits are 0.1 dB between the finest two levels for every gain, loopback level and the "
              "noise estimate, and 0.2 dB (0.1 degree for the quadrature error) between the sign-off's "
              "setting and the finest. started must read the same at every level.", ""]

    # List the other figures
    shown = [item for item in context["shown"] if item[2]]
    if shown:
        lines += ["Other figures of the same runs, not judged:", "",
                  f"| Case | Figure | {level_heads} |", "|---|---|" + "---|" * len(levels)]
        for name, figure, values in shown:
            text = " | ".join(f"{values[level]:.4g}" if values.get(level) is not None else "none" for level in levels)
            lines.append(f"| {name} | {figure} | {text} |")
        lines.append("")

    # List the time of each run
    lines += ["| Case | reltol | CPU (s) | Wall (s) | Run log |", "|---|---|---|---|---|"]
    for run in context["runs"]:
        cpu = f"{run['cpu_s']:.1f}" if run.get("cpu_s") is not None else "none"
        wall = f"{run['wall_s']:.0f}" if run.get("wall_s") is not None else "none"
        lines.append(f"| {run['case']} | {level_name(run['level'])} | {cpu} | {wall} | {run.get('log', 'none')} |")
    lines += ["", "CPU is the whole process tree of each `signoff sim` run, one thread, with at most "
              f"{context['jobs']} run{'s' if context['jobs'] != 1 else ''} at a time on this machine.", ""]

    if setting is None:
        lines.append("The record supports no setting for the sign-off.")
    else:
        lines.append(f"The record supports reltol {level_name(setting)} with \"{context['options_rest']}\" "
                     f"for the sign-off, which runs at reltol {level_name(context['signoff_level'])}.")
    if failures:
        lines += ["", "Failures:", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    records.add_common_arguments(parser, "convergence", 240)
    parser.add_argument("--levels", default=",".join(level_name(level) for level in LEVELS))
    parser.add_argument("--cases", help="only these cases, with commas between them (a partial record)")
    args = parser.parse_args()
    root = records.ROOT

    # Read the sign-off's settings and the crossings
    config_text = (root / args.config).read_text()
    config = records.load_config(root / args.config)
    options = config["spice"]["options"]
    signoff_level = records.reltol_of(options)
    levels = sorted({float(level) for level in args.levels.split(",")} | {signoff_level}, reverse=True)
    corners = records.read_crossings((root / args.crossings).read_text())
    crossing_names = {corner["name"] for corner in corners}
    chosen = CASES
    partial = []
    if args.cases:
        wanted = args.cases.split(",")
        unknown = set(wanted) - {case[0] for case in CASES}
        if unknown:
            parser.error(f"unknown cases: {', '.join(sorted(unknown))}")
        chosen = [case for case in CASES if case[0] in wanted]
        left = [case[0] for case in CASES if case[0] not in wanted]
        if left:
            partial.append("cases left out: " + ", ".join(left))
    if [level_name(level) for level in levels] != [level_name(level) for level in LEVELS]:
        partial.append("levels " + ", ".join(level_name(level) for level in levels) + " in place of "
                       + ", ".join(level_name(level) for level in LEVELS))
    if len(levels) < 2:
        parser.error("the record needs at least two levels")

    # Write one scratch configuration a level, with the crossings and the model's receiver deck
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    model_deck = out / "model_receiver.sp"
    model_deck.write_text("".join(line for line in (root / MODEL_DECK).read_text().splitlines(keepends=True)
                                  if line.split()[:2] != [".include", "corner.inc"]))
    bench = {"name": "model_receiver", "deck": str(model_deck.relative_to(root)), "minutes": int(args.timeout) + 1}
    configs = {}
    for level in levels:
        path = out / f"reltol_{level_name(level)}.toml"
        path.write_text(records.scratch_config(config_text, records.with_reltol(options, level), corners,
                                               [bench], minutes=int(args.timeout) + 1))
        configs[level] = path.relative_to(root)

    # Run every case at every level
    runs, missing_corner = [], []
    for name, bench_name, corner, at, samples in chosen:
        if corner not in crossing_names and corner not in {c["name"] for c in config["corner"]}:
            missing_corner.append(f"{name}: corner {corner} is neither a sign-off corner nor a crossing")
            continue
        for level in levels:
            folder = out / f"{name}_reltol_{level_name(level)}"
            runs.append({"name": f"{name} at reltol {level_name(level)}", "case": name, "bench": bench_name,
                         "level": level, "out": str(folder),
                         "command": records.sim_command(configs[level], bench_name, corner, folder.relative_to(root),
                                                        at, samples)})
    # Start the finest levels first, since they take longest
    if args.from_runs:
        records.reload_cases(runs, "convergence")
    else:
        records.run_cases(sorted(runs, key=lambda run: run["level"]), args.jobs, args.timeout, "convergence")

    # Read every run
    results = {}
    for run in runs:
        found, failure = records.read_case(run, run["bench"])
        values = {}
        for figure, _ in JUDGED[run["bench"]] + [(name, None) for name in SHOWN[run["bench"]]]:
            if len(found.get(figure, [])) == 1:
                values[figure] = found[figure][0]
            elif found.get(figure):
                failure = failure or f"{figure} printed {len(found[figure])} times"
        results.setdefault(run["case"], {})[run["level"]] = failure or values
        for figure, _ in JUDGED[run["bench"]]:
            print(f"convergence: {run['name']}: {figure} = {values.get(figure, 'none')}", flush=True)
        if failure:
            print(f"convergence: {run['name']}: {failure}", flush=True)

    # Judge and write the record, pass or fail
    cases = [(name, bench_name) for name, bench_name, corner, _, _ in chosen]
    rows, failures, setting, verdict = judge(results, levels, signoff_level, cases)
    failures = missing_corner + failures
    verdict = verdict and not missing_corner and not partial
    shown = []
    for name, bench_name in cases:
        for figure in SHOWN[bench_name]:
            values = {level: run.get(figure) for level, run in results.get(name, {}).items() if isinstance(run, dict)}
            shown.append((name, figure, {level: value for level, value in values.items() if value is not None}))
    context = {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": records.git_state(),
        "netlist": records.netlist_note(config),
        "options": options,
        "options_rest": records.with_reltol(options, 1).replace("reltol=1", "").strip(),
        "signoff_level": signoff_level,
        "scratch": args.out,
        "levels": levels,
        "partial": "; ".join(partial),
        "from_runs": args.from_runs,
        "cases": {name: {"corner": corner, "settings": records.at_text(at) + (", no mismatch" if samples == 0 else "")}
                  for name, _, corner, at, samples in chosen},
        "shown": shown,
        "runs": runs,
        "jobs": args.jobs,
    }
    text = record(rows, failures, setting, verdict, context)
    (root / args.record).write_text(text)
    print(text)
    print(f"convergence: wrote {args.record}: {'PASS' if verdict else 'FAIL'}")
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
