"""Whole-receiver LO quadrature with every block on its schematic.

signoff simulates the drawn core from its extraction in every deck bench. The specification's
quadrature row is a schematic row, so this bench runs bench/quadrature_rx.sp unchanged on the
five blocks that signoff supplies on their schematics (the command's cells) and on the core's
own schematic, spice/core.spice. The instances keep the order of spice/rx.spice, so sample N
draws the mismatch that option seed=N gives that netlist.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from model_bench import prepare  # noqa: E402

DECK = ROOT / "bench" / "quadrature_rx.sp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
# An ngspice error line, and not a figure such as error_deg
ERRORS = re.compile(r"^\s*error\b|interrupted due to error|timestep too small|aborted", re.IGNORECASE)


def compose(folder):
    """Write quadrature_rx.sp: the corner and the five blocks, the core's schematic, then the deck.

    signoff keeps its own log of the command as command.log; the deck and its ngspice log take
    the bench deck's name, so that no run.log beside it reads as a second run.
    """
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            path = ROOT / match.group(1)
            if not path.is_file():
                raise SystemExit(f"quadrature_rx_schematic: {match.group(1)} is missing")
            line = f".include {path}"
        body.append(line)
    core = ROOT / "spice" / "core.spice"
    if not core.is_file():
        raise SystemExit("quadrature_rx_schematic: spice/core.spice is missing")
    text = [lines[0] + ", every block on its schematic", ".include corner.inc", f".include {core}"] + body
    (folder / "quadrature_rx.sp").write_text("\n".join(text) + "\n")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    compose(folder)
    result = subprocess.run(["ngspice", "-b", "quadrature_rx.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "quadrature_rx.log").write_text(result.stdout + result.stderr)
    print(result.stdout, end="")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if ERRORS.search(line)]
    if result.returncode != 0 or errors:
        sys.exit(f"quadrature_rx_schematic: ngspice failed: {(errors or [result.stderr.strip()[-300:]])[0]}")


if __name__ == "__main__":
    main()
