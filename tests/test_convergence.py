"""Known answers of the convergence record's judgement"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import convergence  # noqa: E402

LEVELS = [1e-3, 1e-4, 1e-5]


def runs(figure, coarse, middle, fine):
    return {1e-3: {figure: coarse}, 1e-4: {figure: middle}, 1e-5: {figure: fine}}


def judged(results, cases):
    rows, failures, setting, verdict = convergence.judge(results, LEVELS, 1e-3, cases)
    print("failures:", failures, "setting:", setting, "verdict:", verdict)
    return rows, failures, setting, verdict


def test_converged_gain_supports_signoff():
    rows, failures, setting, verdict = judged({"rx": runs("gain_db", 30.50, 30.55, 30.58)}, [("rx", "rx")])
    assert verdict and setting == 1e-3
    assert rows[0]["finest_two"] == pytest.approx(-0.03)
    assert rows[0]["signoff"] == pytest.approx(-0.08)


def test_record_names_the_settings(tmp_path):
    rows, failures, setting, verdict = judged({"rx": runs("gain_db", 30.50, 30.55, 30.58)}, [("rx", "rx")])
    context = {"date": "2026-12-20", "commit": "abc1234", "netlist": "core extracted", "options": "reltol=1e-3 method=gear",
               "options_rest": "method=gear", "signoff_level": 1e-3, "scratch": "build/x", "levels": LEVELS,
               "partial": "", "cases": {"rx": {"corner": "slow_cold", "settings": "frf=3.5e+09"}}, "shown": [],
               "runs": [{"case": "rx", "level": 1e-3, "cpu_s": 700.0, "wall_s": 710, "analysis_s": 690.0,
                         "log": "build/x/run.log"}], "jobs": 2}
    text = convergence.record(rows, failures, setting, verdict, context)
    print(text)
    assert "Result: PASS" in text and "abc1234" in text and "2026-12-20" in text
    assert "| rx | 1e-3 | 700.0 | 710 | build/x/run.log |" in text
    assert "supports reltol 1e-3 with \"method=gear\"" in text


# The integration error of the sign-off's setting, read low or high, fails in either sense
@pytest.mark.parametrize("coarse", [30.44, 33.44])
def test_signoff_setting_off_fails(coarse):
    rows, failures, setting, verdict = judged({"rx": runs("gain_db", coarse, 32.93, 32.95)}, [("rx", "rx")])
    assert not verdict
    assert setting == 1e-4
    assert "sign-off setting off" in rows[0]["status"]


# 0.15 dB is inside the sign-off's 0.2 dB but outside the 0.1 dB of the finest two
def test_finest_two_apart_fails_and_supports_nothing():
    rows, failures, setting, verdict = judged({"rx": runs("gain_db", 30.60, 30.60, 30.45)}, [("rx", "rx")])
    assert not verdict and setting is None
    assert "finest two differ" in rows[0]["status"]
    assert "sign-off setting off" not in rows[0]["status"]


def test_noise_and_loopback_judged():
    noise = runs("nf_db", 8.40, 8.45, 8.47)
    for level, gain in zip(LEVELS, (34.1, 34.2, 34.25)):
        noise[level]["conversion_gain_db"] = gain
    loopback = {level: {f"step{step}_dbv": -55.0 - step + (0.3 if step == 3 and level == 1e-3 else 0)
                        for step in range(1, 5)} for level in LEVELS}
    for level in LEVELS:
        loopback[level]["gain_db"] = 34.5
    rows, failures, setting, verdict = judged({"noise": noise, "loopback": loopback},
                                              [("noise", "noise"), ("loopback", "loopback")])
    assert not verdict
    assert [row["figure"] for row in rows if row["status"] != "met"] == ["step3_dbv"]
    del noise[1e-4]["conversion_gain_db"]
    rows, failures, setting, verdict = judged({"noise": noise}, [("noise", "noise")])
    assert not verdict and setting is None


# A worse case after a good one, and before it
@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_worse_case_found_in_either_order(order):
    values = {"good": runs("gain_db", 30.0, 30.05, 30.05), "bad": runs("gain_db", 29.7, 30.0, 30.02)}
    cases = [(name, "rx") for name in order]
    rows, failures, setting, verdict = judged({name: values[name] for name in order}, cases)
    assert not verdict and setting == 1e-4
    assert [row["case"] for row in rows if row["status"] != "met"] == ["bad"]


@pytest.mark.parametrize("fine, ok", [(1.19, True), (1.21, False)])
def test_quadrature_error_within_a_tenth_of_a_degree(fine, ok):
    rows, failures, setting, verdict = judged({"quadrature": runs("error_deg", 1.10, 1.40, fine)},
                                              [("quadrature", "quadrature")])
    assert verdict is ok


def test_startup_flag_must_agree():
    rows, failures, setting, verdict = judged({"startup": runs("started", 1, 1, 0)}, [("startup", "startup")])
    assert not verdict and setting is None


def test_failed_or_missing_run_fails():
    results = {"rx": {1e-3: {"gain_db": 30.5}, 1e-4: "timed out", 1e-5: {"gain_db": 30.5}}}
    rows, failures, setting, verdict = judged(results, [("rx", "rx")])
    assert not verdict and setting is None
    assert any("timed out" in failure for failure in failures)
    rows, failures, setting, verdict = judged({"rx": {1e-3: {}, 1e-4: {}, 1e-5: {}}}, [("rx", "rx")])
    assert not verdict and rows[0]["status"] == "missing"
    rows, failures, setting, verdict = judged({}, [("rx", "rx")])
    assert not verdict


def test_level_names():
    assert [convergence.level_name(level) for level in LEVELS] == ["1e-3", "1e-4", "1e-5"]
