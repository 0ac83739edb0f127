"""Run a bench deck of bench/ on stand-in cells and collect its figures"""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfINFnaN]+)\s*$")


def deck_text(bench, replacements, params, cells=None):
    """The bench deck with its includes made absolute and stand-ins swapped in."""
    text = (ROOT / "bench" / f"{bench}.sp").read_text()
    for original, stand_in in replacements.items():
        assert original in text, f"bench/{bench}.sp has no line {original!r}"
        text = text.replace(original, stand_in)
    text = re.sub(r"^\.include (?!/)(\S+)", lambda m: f".include {ROOT / m.group(1)}", text, flags=re.M)
    title, _, body = text.partition("\n")
    header = "\n".join(f".param {name}={value}" for name, value in params.items())
    if cells:
        header += f"\n.include {ROOT / cells}"
    return f"{title}\n{header}\n{body}"


def run(bench, folder, replacements=(), params=None, override=None, cells=None):
    """Run ngspice on the deck; return (figures, log). Later .param lines win, as signoff's do."""
    params = {"vdd": 1.2, **(params or {})}
    text = deck_text(bench, dict(replacements), params, cells)
    if override:
        tail = "\n".join(f".param {name}={value}" for name, value in override.items())
        text = text.replace("\n.end\n", f"\n{tail}\n.end\n")
    deck = pathlib.Path(folder) / f"{bench}.sp"
    deck.write_text(text)
    print(f"running ngspice on {deck}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures, log


def one(figures, name):
    """The single value that a run printed for a figure."""
    assert name in figures, f"no figure {name}"
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]
