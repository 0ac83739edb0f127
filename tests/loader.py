"""Load a project script as a module for its tests"""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def script(relative, name):
    """The module in ROOT/relative, loaded under name."""
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
