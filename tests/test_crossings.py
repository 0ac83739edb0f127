"""Known answers of the crossing record's limits and judgement"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import records  # noqa: E402

SPECS = [
    {"name": "gain_1g75", "figure": "rx.gain_db", "at": {"frf": 1.75e9}, "min": 30},
    {"name": "gain_3g5", "figure": "rx.gain_db", "at": {"frf": 3.5e9}, "min": 30},
    {"name": "compression", "figure": "rx.compression_db", "at": {"frf": 3e9}, "max": 1},
    {"name": "power", "figure": "rx.power_mw", "at": {"frf": 3e9}, "corners": ["typ"], "max": 36},
    {"name": "quadrature", "figure": "quadrature.error_deg", "samples": 30, "max": 3},
    {"name": "lo_pulse_width", "figure": "quadrature.pulse_width_pct", "min": 20},
    {"name": "loopback_1_high", "figure": "loopback.step1_dbv", "max": -40, "stretch": True},
    {"name": "startup", "figure": "startup.started", "min": 1},
]


def bounds(bench, at):
    return {check["figure"]: (check["min"], check["max"]) for check in crossings.checks_for(SPECS, bench, at)}


def test_gain_limits_at_each_frequency():
    print("3.5 GHz:", bounds("rx", {"frf": 3.5e9}), "1.75 GHz:", bounds("rx", {"frf": 1.75e9}))
    assert bounds("rx", {"frf": 3.5e9}) == {"gain_db": (31.0, None)}
    assert bounds("rx", {"frf": 1.75e9}) == {"gain_db": (30.0, None)}


def test_pulse_limits_and_quadrature_without_mismatch():
    found = bounds("quadrature", {})
    print("quadrature:", found)
    assert found == {"error_deg": (None, 3), "pulse_width_pct": (20, None), "on_min_pct": (22.0, None),
                     "on_max_pct": (None, 28.0)}


def test_stretch_and_typical_rows_left_out():
    assert bounds("loopback", {}) == {}
    assert bounds("startup", {}) == {"started": (1, None)}


def test_project_rows_reach_every_block_bench():
    config = records.load_config(records.ROOT / "signoff" / "jujra.toml")
    for bench in ("tia_loop", "lna_loop", "startup", "s11"):
        found = {check["figure"] for check in crossings.checks_for(config["spec"], bench, {})}
        print(bench, found)
        assert found, f"no row holds {bench}"
    assert crossings.checks_for(config["spec"], "dc", {}) == []


def statuses(found, bench="quadrature", at=None, failure=None):
    rows = crossings.judge(found, failure, crossings.checks_for(SPECS, bench, at or {}))
    print({row["figure"]: (row["value"], row["status"]) for row in rows})
    return {row["figure"]: row["status"] for row in rows}


GOOD = {"error_deg": [0.1], "pulse_width_pct": [29.0], "on_min_pct": [24.0], "on_max_pct": [26.0]}


def test_pulses_inside_the_window_pass():
    assert set(statuses(GOOD).values()) == {"met"}


# The narrowest and the widest pulse, each just outside, in both orders of the other
@pytest.mark.parametrize("low, high, missed", [
    (21.9, 26.0, "on_min_pct"), (24.0, 28.1, "on_max_pct"),
    (26.0, 21.9, "on_min_pct"), (28.1, 24.0, "on_max_pct"),
])
def test_pulse_outside_the_window_missed(low, high, missed):
    found = dict(GOOD, on_min_pct=[min(low, high)], on_max_pct=[max(low, high)])
    result = statuses(found)
    assert result[missed] == "missed"
    assert [name for name, status in result.items() if status != "met"] == [missed]


def test_missing_pulse_figure_fails():
    found = dict(GOOD)
    del found["on_max_pct"]
    assert statuses(found)["on_max_pct"] == "missing"


# Every value printed under a name is held, and the worst is shown, in either order
@pytest.mark.parametrize("values", [[24.0, 21.5], [21.5, 24.0]])
def test_worst_of_repeated_figure(values):
    rows = crossings.judge(dict(GOOD, on_min_pct=values), None, crossings.checks_for(SPECS, "quadrature", {}))
    row = next(row for row in rows if row["figure"] == "on_min_pct")
    print(row)
    assert row["status"] == "missed" and row["value"] == 21.5


@pytest.mark.parametrize("values", [[2.1, 3.2], [3.2, 2.1]])
def test_worst_of_repeated_figure_under_a_most(values):
    rows = crossings.judge(dict(GOOD, error_deg=values), None, crossings.checks_for(SPECS, "quadrature", {}))
    row = next(row for row in rows if row["figure"] == "error_deg")
    assert row["status"] == "missed" and row["value"] == 3.2
    rows = crossings.judge(dict(GOOD, error_deg=[values[0] / 2, values[1] / 2]), None,
                           crossings.checks_for(SPECS, "quadrature", {}))
    row = next(row for row in rows if row["figure"] == "error_deg")
    assert row["status"] == "met" and row["value"] == 1.6


def test_gain_missed_at_the_margin():
    assert statuses({"gain_db": [30.9]}, "rx", {"frf": 3.5e9}) == {"gain_db": "missed"}
    assert statuses({"gain_db": [30.9]}, "rx", {"frf": 1.75e9}) == {"gain_db": "met"}


def test_failed_run_and_bare_bench():
    assert list(statuses({}, failure="timed out").values()) == ["failed: timed out"]
    assert list(statuses({"dc_lna_out_v": [0.59]}, "dc").values()) == ["ran"]
    assert list(statuses({}, "dc").values()) == ["failed: no figure printed"]


def test_record_fails_on_any_miss():
    rows = crossings.judge(dict(GOOD, on_min_pct=[21.0]), None, crossings.checks_for(SPECS, "quadrature", {}))
    context = {"date": "2026-12-20", "commit": "abc1234", "netlist": "core extracted", "options": "reltol=1e-3",
               "scratch": "build/x.toml", "partial": "", "runs": [], "jobs": 2}
    corner = [{"name": "ss_bcs_hot", "process": "ss", "vdd": 1.08, "temp": 85.0, "res": "bcs"}]
    text = crossings.record(corner, [("ss_bcs_hot", "quadrature", "no mismatch", rows)], context)
    print(text)
    assert "Result: FAIL" in text
    assert "| ss_bcs_hot | quadrature | no mismatch | on_min_pct | 21 | at least 22 | plan margin | missed |" in text
    good = crossings.judge(GOOD, None, crossings.checks_for(SPECS, "quadrature", {}))
    assert "Result: PASS" in crossings.record(corner, [("ss_bcs_hot", "quadrature", "", good)], context)
    assert "Result: FAIL" in crossings.record(corner, [("ss_bcs_hot", "quadrature", "", good)],
                                              dict(context, partial="benches left out: rx"))
