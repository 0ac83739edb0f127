"""Known answers of the code shared by the convergence and crossing records"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import records  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_figures_read_from_log():
    found = records.figures((CASES / "records_rx.log").read_text())
    print("figures:", found)
    assert records.one_figure(found, "gain_db") == pytest.approx(30.4412)
    assert records.one_figure(found, "power_lna_mw") == pytest.approx(6.10028)
    assert records.one_figure(found, "receiver_tail_ratio") == pytest.approx(0.546748)
    assert "i_off" not in found, "a measure line with its window is no figure"
    assert records.analysis_seconds((CASES / "records_rx.log").read_text()) == pytest.approx(443.27)
    assert records.spice_errors((CASES / "records_rx.log").read_text()) == []


def test_garbled_log_gives_nothing():
    text = (CASES / "records_garbled.log").read_text()
    found = records.figures(text)
    print("garbled:", found)
    assert found == {}
    assert records.analysis_seconds(text) is None
    with pytest.raises(records.RecordError):
        records.one_figure(found, "gain_db")


def test_figure_printed_twice_fails():
    with pytest.raises(records.RecordError):
        records.one_figure(records.figures("gain_db = 30\ngain_db = 31\n"), "gain_db")


def test_spice_errors_found():
    errors = records.spice_errors((CASES / "records_error.log").read_text())
    print("errors:", errors)
    assert len(errors) == 2


def test_crossing_table_read():
    corners = records.read_crossings((CASES / "crossings_table.md").read_text())
    print("crossings:", corners)
    assert [corner["name"] for corner in corners] == ["ff_low_hot", "sf", "ss_bcs_hot"]
    assert corners[0] == {"name": "ff_low_hot", "process": "ff", "vdd": 1.08, "temp": 85.0,
                          "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    assert "res" not in corners[1]
    assert corners[2]["process"] == "ss" and corners[2]["temp"] == 85.0


def test_project_crossing_table_read():
    corners = records.read_crossings((records.ROOT / "doc" / "crossed_corners.md").read_text())
    names = [corner["name"] for corner in corners]
    print("project crossings:", names)
    assert "ff_low_hot" in names and "ss_bcs_hot" in names


@pytest.mark.parametrize("text", [(CASES / "crossings_garbled.md").read_text(), "", "no table here\n",
                                  "| Crossing | Process | Resistors and capacitors | Supply (V) | Temperature (C) |\n"
                                  "|---|---|---|---|---|\n| a | ff | bcs | 1.08 | 85 |\n| a | ss | bcs | 1.08 | 85 |\n"])
def test_garbled_crossing_table_fails(text):
    with pytest.raises(records.RecordError):
        records.read_crossings(text)


def test_scratch_config():
    base = ('include = "x.toml"\n\n[spice]\noptions = "reltol=1e-3 method=gear"\n\n'
            '[[bench]]\nname = "rx"\ndeck = "bench/rx.sp"\n\n'
            '[[bench]]\nname = "flow"\ncommand = "bash flow/run.sh"\nminutes = 60\n\n'
            '[[spec]]\nname = "gain"\nfigure = "rx.gain_db"\n')
    corner = {"name": "ss_bcs_hot", "process": "ss", "vdd": 1.08, "temp": 85.0, "res": "bcs", "cap": "bcs", "hbt": "bcs"}
    text = records.scratch_config(base, records.with_reltol("reltol=1e-3 method=gear", 1e-5), [corner],
                                  [{"name": "extra", "deck": "build/x.sp"}], minutes=90)
    print(text)
    assert 'options = "reltol=1e-05 method=gear"' in text
    assert '[[bench]]\nminutes = 90\nname = "rx"' in text
    assert "minutes = 60" in text and text.count("minutes = 90") == 1
    assert 'name = "ss_bcs_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\nres = "bcs"' in text
    assert '[[bench]]\nname = "extra"\ndeck = "build/x.sp"' in text


def test_scratch_config_without_options_fails():
    with pytest.raises(records.RecordError):
        records.scratch_config("[spice]\n", "reltol=1e-4")


@pytest.mark.parametrize("options, level, expected", [
    ("reltol=1e-3 method=gear", 1e-4, "reltol=0.0001 method=gear"),
    ("method=gear reltol=0.001", 1e-5, "method=gear reltol=1e-05"),
    ("method=gear", 1e-4, "method=gear reltol=0.0001"),
])
def test_reltol_replaced(options, level, expected):
    assert records.with_reltol(options, level) == expected
    assert records.reltol_of(expected) == pytest.approx(level)


def test_options_without_reltol_fail():
    with pytest.raises(records.RecordError):
        records.reltol_of("method=gear")


def test_sim_command():
    command = records.sim_command("build/a.toml", "rx", "ss_bcs_hot", "build/out", {"frf": 3.5e9}, 0, schematic=True)
    print(command)
    assert command == ["signoff", "sim", "build/a.toml", "rx", "--corner", "ss_bcs_hot", "--out", "build/out",
                       "-j", "1", "--schematic", "--at", "frf=3.5e+09", "--samples", "0"]


def test_missing_run_log_fails(tmp_path):
    figures, failure = records.read_case({"out": str(tmp_path / "none"), "exit": 1}, "rx")
    assert figures == {} and failure == "not run"
    figures, failure = records.read_case({"out": str(tmp_path), "exit": 1}, "rx")
    assert figures == {} and "exit 1" in failure
    figures, failure = records.read_case({"out": str(tmp_path), "timed_out": True}, "rx")
    assert failure == "timed out"


def test_case_read_from_run_folder(tmp_path):
    folder = tmp_path / "spec" / "rx" / "slow_cold_frf_3500000000.0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text((CASES / "records_rx.log").read_text())
    case = {"out": str(tmp_path), "exit": 0}
    found, failure = records.read_case(case, "rx")
    assert failure is None and found["gain_db"] == [30.4412] and case["analysis_s"] == pytest.approx(443.27)
    (folder / "run.log").write_text((CASES / "records_error.log").read_text())
    found, failure = records.read_case(case, "rx")
    print("error run:", failure)
    assert failure.startswith("ngspice:")


def test_missed_row_is_no_failed_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "quadrature" / "ss_bcs_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("error_deg = 0.0037\npulse_width_pct = 19.95\n")
    case = {"out": str(tmp_path / "run"), "exit": 1}
    (tmp_path / "run.out").write_text("row lo_pulse_width, missed on the schematic: 19.9528 % (at least 20) at ss_bcs_hot\n")
    found, failure = records.read_case(case, "quadrature")
    assert failure is None and found["pulse_width_pct"] == [19.95]
    (tmp_path / "run.out").write_text("quadrature ss_bcs_hot: no figure\n")
    found, failure = records.read_case(case, "quadrature")
    assert failure == "signoff sim exit 1"


def test_scratch_config_drops_rows_pinned_to_corners():
    base = ('[[spec]]\nname = "wide"\nfigure = "rx.gain_db"\nmin = 30\n\n'
            '[[spec]]\nname = "pinned"\nfigure = "rx.gain_db"\ncorners = ["fast_cold"]\n'
            'at = {vdd = 1.08}\nmin = 31\n\n[[bench]]\nname = "rx"\ndeck = "bench/rx.sp"\n')
    text = records.scratch_config(base)
    print(text)
    assert 'name = "wide"' in text and 'name = "rx"' in text
    assert "pinned" not in text
