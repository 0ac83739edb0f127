"""Tester record from the deck's and the loopback bench's logs"""
import pytest

from loader import CASES, script

tester = script("scripts/tester.py", "tester")


@pytest.fixture
def run():
    return tester.read_tester(CASES / "tester_run.log")


@pytest.fixture
def loopback():
    return tester.read_loopback(CASES / "tester_loopback.log")


def test_reads_echoed_figures_only(run):
    assert run["strobes"] == 4
    assert run["step3_i"] == 0.015
    assert run["i_off"] == -0.002
    assert "done_level" not in run
    assert "strobe_fall1" not in run


def test_known_differences_pass(run, loopback):
    rows, failures = tester.compare(run, loopback)
    assert failures == []
    assert [row["reference"] for row in rows] == pytest.approx([-20.2, -26.4, -31.6, -38.0])
    assert [row["difference"] for row in rows] == pytest.approx([0.2, 0.3794, -0.4412, -0.0618])
    assert rows[1]["input"] == pytest.approx(-26.0206 - 36.0)


@pytest.mark.parametrize("step, shift, reference", [(2, 0.2, -26.4), (3, -0.1, -31.6)])
def test_step_off_by_more_than_half_a_db_fails(run, loopback, step, shift, reference):
    run[f"step{step}_out_dbv"] += shift
    _, failures = tester.compare(run, loopback)
    difference = run[f"step{step}_out_dbv"] - reference
    assert abs(difference) > 0.5
    assert failures == [f"step {step} is {difference:+.2f} dB from the loopback bench"]


def test_gain_moves_the_reference(run, loopback):
    loopback["gain_db"] += 1.0
    _, failures = tester.compare(run, loopback)
    assert len(failures) == 4


def test_second_line_on_fails(run, loopback):
    run["step3_onehot"] = 0
    _, failures = tester.compare(run, loopback)
    assert any("lb_step3" in failure for failure in failures)


def test_three_strobes_fail(loopback):
    run = tester.read_tester(CASES / "tester_three_strobes.log")
    rows, failures = tester.compare(run, loopback)
    assert "3 strobes, not 4" in failures
    assert "done was not set at the end" in failures
    assert "step 4 had no strobe" in failures
    assert len(rows) == 4 and "level" not in rows[3]


def test_missing_log_fails(tmp_path):
    with pytest.raises(tester.LogError, match="missing"):
        tester.read_tester(tmp_path / "run.log")


def test_garbled_value_fails():
    with pytest.raises(tester.LogError, match="unreadable"):
        tester.read_tester(CASES / "tester_garbled.log")


def test_not_finite_value_fails():
    with pytest.raises(tester.LogError, match="not finite"):
        tester.read_tester(CASES / "tester_nan.log")


def test_missing_step_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "tester_run.log").read_text().replace("step4_q = 0.01\n", ""))
    with pytest.raises(tester.LogError, match="step4_q"):
        tester.read_tester(log)


def test_loopback_without_gain_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "tester_loopback.log").read_text().replace("gain_db = 36.0\n", ""))
    with pytest.raises(tester.LogError, match="gain_db"):
        tester.read_loopback(log)


@pytest.mark.parametrize("case, extracted", [("tester_cells_extracted.spice", True),
                                             ("tester_cells_schematic.spice", False)])
def test_extracted_core_is_recognised(tmp_path, case, extracted):
    (tmp_path / "cells.spice").write_text((CASES / case).read_text())
    assert tester.simulated_extracted_core(tmp_path / "run.log") is extracted


def test_run_without_cells_fails(tmp_path):
    with pytest.raises(tester.LogError, match="cells.spice"):
        tester.simulated_extracted_core(tmp_path / "run.log")
