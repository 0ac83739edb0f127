#!/usr/bin/env python3
"""Crossed-corner record"""
import argparse
import datetime
import sys

import records

# Run these benches at every crossing (name, bench, settings, mismatch samples)
BENCHES = [
    ("rx_1g75", "rx", {"frf": 1.75e9}, None),
    ("rx_3g5", "rx", {"frf": 3.5e9}, None),
    ("quadrature", "quadrature", {}, 0),
    ("dc", "dc", {}, None),
    ("lna_loop", "lna_loop", {}, None),
    ("tia_loop", "tia_loop", {}, None),
    ("startup", "startup", {}, None),
    ("s11", "s11", {}, None),
]

# Run dc on the core's schematic, as scripts/dc_table.py does, since it probes inner nets by their schematic names
SCHEMATIC = {"dc"}

# Hold the plan's margins, which no configuration holds (bench, settings, figure, least, most)
TARGETS = [
    ("rx", {"frf": 3.5e9}, "gain_db", 31.0, None),
    ("rx", {"frf": 1.75e9}, "gain_db", 30.0, None),
    ("quadrature", {}, "on_min_pct", 22.0, None),
    ("quadrature", {}, "on_max_pct", None, 28.0),
]


def same_settings(row_at, at):
    """Whether a row's settings are those of a run; a swept row matches any of its values."""
    for name, value in (row_at or {}).items():
        values = value if isinstance(value, list) else [value]
        if name not in at or not any(abs(float(v) - at[name]) <= 1e-9 * abs(at[name]) for v in values):
            return False
    return True


def checks_for(specs, bench, at):
    """Bounds on a run's figures: the configuration's rows that hold at any corner, then the plan's margins.

    Stretch rows and rows kept to some corners are left out. A row with samples is held on the
    run without mismatch. Two bounds on one figure merge into the tighter of each side.
    """
    checks = {}

    def add(figure, low, high, source):
        check = checks.setdefault(figure, {"figure": figure, "min": None, "max": None, "sources": []})
        if low is not None:
            check["min"] = low if check["min"] is None else max(check["min"], low)
        if high is not None:
            check["max"] = high if check["max"] is None else min(check["max"], high)
        check["sources"].append(source)

    for spec in specs:
        owner, _, figure = spec["figure"].partition(".")
        if owner != bench or spec.get("stretch") or spec.get("corners") or not same_settings(spec.get("at"), at):
            continue
        add(figure, spec.get("min"), spec.get("max"), spec["name"])
    for owner, target_at, figure, low, high in TARGETS:
        if owner == bench and target_at == {name: at.get(name) for name in target_at}:
            add(figure, low, high, "plan margin")
    return list(checks.values())


def judge(found, failure, checks):
    """Each check's value and status for one run; a run that failed or printed no figure fails."""
    rows = []
    if failure:
        return [{"figure": "run", "value": None, "limit": "", "sources": [], "status": f"failed: {failure}"}]
    if not checks:
        status = "ran" if found else "failed: no figure printed"
        return [{"figure": f"{len(found)} figures", "value": None, "limit": "", "sources": [], "status": status}]
    for check in checks:
        limit = " and ".join(part for part in (
            f"at least {check['min']:g}" if check["min"] is not None else "",
            f"at most {check['max']:g}" if check["max"] is not None else "") if part)
        row = {"figure": check["figure"], "limit": limit, "sources": check["sources"], "value": None}
        values = found.get(check["figure"], [])
        if not values:
            row["status"] = "missing"
        else:
            # Hold every value printed under the name, as signoff does, and show the worst
            low_ok = check["min"] is None or min(values) >= check["min"]
            high_ok = check["max"] is None or max(values) <= check["max"]
            row["value"] = min(values) if check["min"] is not None and (not low_ok or high_ok) else max(values)
            row["status"] = "met" if low_ok and high_ok else "missed"
        rows.append(row)
    return rows


def record(crossings, results, context):
    failed = [row for _, _, _, rows in results for row in rows if row["status"] not in ("met", "ran")]
    lines = [
        "# Crossed corners",
        "",
        f"Result: {'FAIL' if failed or context.get('partial') else 'PASS'}",
        "",
        f"Written by scripts/crossings.py on {context['date']} at commit {context['commit']}, with "
        f"{context['netlist']}. Every run is `signoff sim` with the sign-off's options "
        f"(\"{context['options']}\") through the scratch configuration {context['scratch']}, which adds the "
        "crossings of doc/crossed_corners.md as corners. The dc bench runs on the core's schematic, "
        "whose inner nets it probes.",
        "",
    ]
    if context.get("partial"):
        lines += [f"This is a partial record: {context['partial']}.", ""]
    if context.get("from_runs"):
        lines += ["The runs were not repeated for this record: it judges the run folders of an earlier "
                  "run again, and its date is that of the judgement.", ""]
    lines += ["| Crossing | Process | Passives | Supply (V) | Temperature (C) |", "|---|---|---|---|---|"]
    for corner in crossings:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner.get('res', 'typical')} | "
                     f"{corner['vdd']:g} | {corner['temp']:g} |")
    lines += ["", "| Crossing | Bench | Settings | Figure | Value | Limit | Row | Status |",
              "|---|---|---|---|---|---|---|---|"]
    for crossing, bench, settings, rows in results:
        for row in rows:
            value = f"{row['value']:.4g}" if row["value"] is not None else ""
            lines.append(f"| {crossing} | {bench} | {settings} | {row['figure']} | {value} | {row['limit']} | "
                         f"{', '.join(row['sources'])} | {row['status']} |")
    lines += ["", "The limits are the rows of signoff/jujra.toml and its locked file that hold at every "
              "corner (stretch rows and rows kept to some corners left out), with the quadrature error "
              "held without mismatch, and the plan's margins: 31 dB at 3.5 GHz, and every LO pulse on for "
              "22 to 28% of the period at the switch turn-on level.", ""]
    lines += ["| Run | CPU (s) | Wall (s) | Run log |", "|---|---|---|---|"]
    for run in context["runs"]:
        cpu = f"{run['cpu_s']:.1f}" if run.get("cpu_s") is not None else "none"
        wall = f"{run['wall_s']:.0f}" if run.get("wall_s") is not None else "none"
        lines.append(f"| {run['name']} | {cpu} | {wall} | {run.get('log', 'none')} |")
    lines += ["", "CPU is the whole process tree of each `signoff sim` run, one thread, with at most "
              f"{context['jobs']} run{'s' if context['jobs'] != 1 else ''} at a time on this machine."]
    if failed:
        lines += ["", f"{len(failed)} checks failed or were missed."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    records.add_common_arguments(parser, "crossings", 60)
    parser.add_argument("--only", help="only these crossings, with commas between them (a partial record)")
    parser.add_argument("--benches", help="only these benches of the list, with commas between them (a partial record)")
    args = parser.parse_args()
    root = records.ROOT

    # Read the configuration, its rows and the crossings
    config_text = (root / args.config).read_text()
    config = records.load_config(root / args.config)
    crossings = records.read_crossings((root / args.crossings).read_text())
    partial = []
    if args.only:
        wanted = args.only.split(",")
        unknown = set(wanted) - {corner["name"] for corner in crossings}
        if unknown:
            parser.error(f"unknown crossings: {', '.join(sorted(unknown))}")
        partial.append("crossings left out: " + ", ".join(c["name"] for c in crossings if c["name"] not in wanted))
        chosen = [corner for corner in crossings if corner["name"] in wanted]
    else:
        chosen = crossings
    benches = BENCHES
    if args.benches:
        wanted = args.benches.split(",")
        unknown = set(wanted) - {bench[0] for bench in BENCHES}
        if unknown:
            parser.error(f"unknown benches: {', '.join(sorted(unknown))}")
        partial.append("benches left out: " + ", ".join(b[0] for b in BENCHES if b[0] not in wanted))
        benches = [bench for bench in BENCHES if bench[0] in wanted]
    partial = [item for item in partial if not item.endswith(": ")]

    # Write the scratch configuration with the crossings as corners
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    scratch = out / "crossings.toml"
    scratch.write_text(records.scratch_config(config_text, corners=crossings, minutes=int(args.timeout) + 1))

    # Run every bench at every crossing
    runs = []
    for corner in chosen:
        for name, bench, at, samples in benches:
            folder = out / f"{corner['name']}_{name}"
            runs.append({"name": f"{name} at {corner['name']}", "crossing": corner["name"], "bench": bench,
                         "at": at, "samples": samples, "out": str(folder),
                         "command": records.sim_command(scratch.relative_to(root), bench, corner["name"],
                                                        folder.relative_to(root), at, samples,
                                                        schematic=bench in SCHEMATIC)})
    if args.from_runs:
        records.reload_cases(runs, "crossings")
    else:
        records.run_cases(runs, args.jobs, args.timeout, "crossings")

    # Judge every run
    results = []
    for run in runs:
        found, failure = records.read_case(run, run["bench"])
        rows = judge(found, failure, checks_for(config.get("spec", []), run["bench"], run["at"]))
        settings = records.at_text(run["at"]) + (", no mismatch" if run["samples"] == 0 else "")
        results.append((run["crossing"], run["bench"], settings, rows))
        for row in rows:
            value = f"{row['value']:.4g}" if row["value"] is not None else ""
            print(f"crossings: {run['name']}: {row['figure']} {value} {row['limit']}: {row['status']}", flush=True)

    # Write the record, pass or fail
    context = {
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": records.git_state(),
        "netlist": records.netlist_note(config),
        "options": config["spice"]["options"],
        "scratch": str(scratch.relative_to(root)),
        "partial": "; ".join(partial),
        "from_runs": args.from_runs,
        "runs": runs,
        "jobs": args.jobs,
    }
    text = record(chosen, results, context)
    (root / args.record).write_text(text)
    print(text)
    passed = text.splitlines()[2] == "Result: PASS"
    print(f"crossings: wrote {args.record}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
