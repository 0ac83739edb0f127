"""Known answers of the CPU table"""
import os
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import cpu_table  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("text, value", [("20n", 20e-9), ("3.5e9", 3.5e9), ("2meg", 2e6), ("0.5NS", 0.5e-9), ("3u", 3e-6)])
def test_spice_numbers(text, value):
    assert cpu_table.spice_number(text) == pytest.approx(value)


def test_expression_with_names_and_functions():
    names = {"tper": 1 / 3.5e9, "frf": 3.5e9}
    assert cpu_table.evaluate("floor(6e-9*frf)*tper + 6*tper", names) == pytest.approx(6e-9 + 6 / 3.5e9)
    assert cpu_table.evaluate("{20n+25n}", {}) == pytest.approx(45e-9)
    assert cpu_table.evaluate("atan(dq/di)", names) is None
    assert cpu_table.evaluate("__import__('os')", names) is None


def test_quadrature_stop_from_the_deck():
    stops = cpu_table.transient_stops((CASES / "cpu_quadrature.sp").read_text())
    print("stops:", stops)
    assert stops == [pytest.approx(6e-9 + 6 / 3.5e9)]
    total, sources = cpu_table.simulated_ns((CASES / "cpu_quadrature.sp").read_text(),
                                            (CASES / "cpu_quadrature.log").read_text())
    assert total == pytest.approx(7.714, abs=0.001) and sources == ["deck"]


def test_first_parameter_wins_and_unknown_stop_falls_back_to_the_log():
    deck = (CASES / "cpu_deck.sp").read_text()
    stops = cpu_table.transient_stops(deck)
    print("stops:", stops)
    assert stops == [pytest.approx(145e-9), None]
    total, sources = cpu_table.simulated_ns(deck, (CASES / "cpu_deck.log").read_text())
    assert total == pytest.approx(265.0)
    assert sources == ["deck", "log"]


def test_transient_without_a_stop_is_unread():
    total, sources = cpu_table.simulated_ns("", "Initial Transient Solution\nerror_deg = 1\n")
    assert total == 0 and sources == ["unread"]


def test_parameters_read_from_an_included_file(tmp_path):
    (tmp_path / "drive.inc").write_text(".param tsettle=10n\n.param ton=50n\n")
    deck = ".include corner.inc\n.include drive.inc\n.control\nlet tstop = tsettle + ton\ntran 1p $&tstop\n.endc\n"
    assert cpu_table.transient_stops(deck, tmp_path) == [pytest.approx(60e-9)]
    assert cpu_table.transient_stops(deck) == [None]


def test_cpu_printed_by_each_kind_of_run():
    assert cpu_table.run_cpu((CASES / "cpu_deck.log").read_text()) == pytest.approx(545.25)
    assert cpu_table.run_cpu((CASES / "cpu_command.log").read_text()) == pytest.approx(250.0)
    assert cpu_table.run_cpu((CASES / "cpu_no_time.log").read_text()) is None
    assert cpu_table.run_cpu((CASES / "records_garbled.log").read_text()) is None


def sign_off_folder(tmp_path, runs):
    """A sign-off run's folder from case logs: (bench, run, log case, deck case, wall seconds or None)."""
    for bench, run, log, deck, wall in runs:
        folder = tmp_path / "spec" / bench / run
        folder.mkdir(parents=True)
        name = "command.log" if log in ("cpu_command.log", "cpu_no_time.log") else "run.log"
        shutil.copy(CASES / log, folder / name)
        if deck:
            shutil.copy(CASES / deck, folder / "run.sp")
        if wall is not None:
            (folder / f"{name}.cmd").write_text("cd somewhere && ngspice -b run.sp\n")
            end = (folder / name).stat().st_mtime
            os.utime(folder / f"{name}.cmd", (end - wall, end - wall))
    return tmp_path


# The longest run is named whichever comes first
@pytest.mark.parametrize("names", [("slow_cold", "typ"), ("typ", "slow_cold")])
def test_longest_run_named_in_either_order(tmp_path, names):
    folder = sign_off_folder(tmp_path, [("rx", names[0], "cpu_deck.log", "cpu_deck.sp", 600),
                                        ("rx", names[1], "records_rx.log", None, 450),
                                        ("quadrature", "typ_sample_1", "cpu_quadrature.log", "cpu_quadrature.sp", 50),
                                        ("tia_loop", "typ", "cpu_ac.log", "cpu_quadrature.sp", 3)])
    text, failures = cpu_table.table(cpu_table.collect(folder))
    print(text)
    assert failures == []
    assert f"| rx | 2 | 410 | 995 | 545 | rx/{names[0]} | 2.43 | printed and wall clock |" in text
    assert "| quadrature | 1 | 8 | 44 | 44 | quadrature/typ_sample_1 | 5.7 | printed |" in text
    assert "| tia_loop | 1 | 0 | 2 | 2 | tia_loop/typ | no transient | printed |" in text
    assert text.index("| rx |") < text.index("| quadrature |") < text.index("| tia_loop |")


# ngspice's analysis time restarts at a reset, so such a deck is timed by the wall clock
def test_deck_that_resets_timed_by_the_wall_clock(tmp_path):
    folder = sign_off_folder(tmp_path, [("noise", "slow_cold", "cpu_reset.log", "cpu_reset.sp", 873)])
    text, failures = cpu_table.table(cpu_table.collect(folder))
    print(text)
    assert failures == []
    assert "| noise | 1 | 75 | 873 | 873 | noise/slow_cold | 11.6 | wall clock |" in text


def test_command_bench_time_and_missing_time(tmp_path, monkeypatch):
    folder = sign_off_folder(tmp_path, [("model", "typ", "cpu_command.log", None, 400),
                                        ("sequencer", "typ", "cpu_no_time.log", None, None)])
    text, failures = cpu_table.table(cpu_table.collect(folder))
    print(text, failures)
    assert "| model | 1 | 0 | 250 | 250 | model/typ | no transient | printed |" in text
    assert failures == ["sequencer sequencer/typ: no time printed and no start time"]
    monkeypatch.setattr(sys, "argv", ["cpu_table.py", str(folder)])
    assert cpu_table.main() == 1
    (folder / "spec" / "sequencer" / "typ" / "command.log.cmd").write_text("bash bench/sequencer.sh\n")
    text, failures = cpu_table.table(cpu_table.collect(folder))
    assert failures == [] and "| sequencer | 1 | 0 | 0 |" in text


def test_garbled_log_without_start_fails(tmp_path):
    folder = sign_off_folder(tmp_path, [("rx", "typ", "records_garbled.log", "cpu_deck.sp", None)])
    text, failures = cpu_table.table(cpu_table.collect(folder))
    print(text, failures)
    assert failures == ["rx rx/typ: no time printed and no start time"]


def test_empty_or_absent_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path / "none")
    with pytest.raises(cpu_table.TableError):
        cpu_table.collect(tmp_path)
