"""Datasheet plot inputs"""
import pytest

from loader import CASES, script

plots = script("scripts/datasheet_plots.py", "datasheet_plots")


@pytest.fixture
def rows():
    return plots.read_values(CASES / "plot_values.csv")


def test_gain_by_corner_and_frequency(rows):
    table = plots.gains(rows)
    assert table["typ"] == {1.75: 37.0, 3.0: 36.0, 3.5: 35.0}
    assert table["slow_cold"][3.5] == 30.5
    assert table["fast_cold"][1.75] == 38.0


def test_worst_s11_by_corner(rows):
    assert plots.worst_s11(rows) == {"typ": -12.0, "slow_hot": -10.5, "slow_cold": -11.25, "fast_cold": -13.0}


def test_loopback_steps_in_order(rows):
    steps = plots.loopback_steps(rows)
    assert steps["typ"] == [-56.0, -62.0, -68.0, -74.0]
    assert steps["fast_cold"] == [-57.5, -63.5, -69.5, -75.5]


def test_quadrature_samples_in_sample_order(rows):
    samples = plots.quadrature_samples(rows)
    assert len(samples) == 30
    assert samples[0] == pytest.approx(0.1)
    assert samples[29] == pytest.approx(3.0)
    assert samples[16] == pytest.approx(1.7)


def test_sweep_known_answer():
    frequencies, levels = plots.read_sweep(CASES / "plot_s11_sweep.txt")
    assert frequencies == pytest.approx([1.75, 2.1875, 2.625, 3.0625, 3.5])
    assert levels == [-15.0, -14.0, -13.0, -12.5, -12.0]


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(plots.InputError, match="not a number"):
        plots.read_values(CASES / "plot_values_garbled.csv")


def test_missing_quadrature_sample_fails():
    rows = plots.read_values(CASES / "plot_values_no_sample.csv")
    with pytest.raises(plots.InputError, match="not 1 to 30"):
        plots.quadrature_samples(rows)


def test_differing_duplicates_fail(rows):
    with pytest.raises(plots.InputError, match="differing"):
        plots.one_value(rows, "tia_bandwidth", "typ")


def test_missing_corner_fails(rows):
    without = [row for row in rows if not (row[0] == "gain_3g5" and row[1] == "slow_hot")]
    with pytest.raises(plots.InputError, match="gain_3g5 value at slow_hot"):
        plots.gains(without)


def test_garbled_sweep_fails():
    with pytest.raises(plots.InputError, match="3 columns"):
        plots.read_sweep(CASES / "plot_s11_sweep_garbled.txt")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(plots.InputError, match="missing"):
        plots.read_sweep(tmp_path / "s11_sweep.txt")


def test_sweep_at_some_corners_only_fails(tmp_path):
    folder = tmp_path / "spec" / "s11" / "typ"
    folder.mkdir(parents=True)
    (folder / "s11_sweep.txt").write_text((CASES / "plot_s11_sweep.txt").read_text())
    with pytest.raises(plots.InputError, match="missing at slow_hot"):
        plots.sweeps(tmp_path)


def place_cells(run, bench, cases):
    for folder, case in cases.items():
        path = run / "spec" / bench / folder
        path.mkdir(parents=True)
        (path / "cells.spice").write_text((CASES / case).read_text())


def test_core_netlist_extracted_everywhere(tmp_path):
    place_cells(tmp_path, "rx", {"typ": "plot_cells_extracted.spice", "slow_hot": "plot_cells_extracted.spice"})
    assert plots.core_netlist(tmp_path, "rx") == "extracted core"


def test_core_netlist_schematic_or_mixed(tmp_path):
    place_cells(tmp_path, "rx", {"typ": "plot_cells_schematic.spice"})
    place_cells(tmp_path, "s11", {"typ": "plot_cells_extracted.spice", "slow_hot": "plot_cells_schematic.spice"})
    assert plots.core_netlist(tmp_path, "rx") == "schematic core"
    assert plots.core_netlist(tmp_path, "s11") == "extracted core in some runs only"


def test_core_netlist_without_runs_fails(tmp_path):
    with pytest.raises(plots.InputError, match="no run"):
        plots.core_netlist(tmp_path, "rx")


def test_sweep_matching_its_figure_passes():
    curve = plots.read_sweep(CASES / "plot_s11_sweep.txt")
    plots.check_sweeps({"typ": curve}, {"typ": -12.0})


def test_sweep_from_another_run_fails():
    curve = plots.read_sweep(CASES / "plot_s11_sweep.txt")
    with pytest.raises(plots.InputError, match="peaks at -12.000"):
        plots.check_sweeps({"typ": curve}, {"typ": -12.5})
