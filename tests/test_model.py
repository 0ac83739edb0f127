"""Known-answer tests of the model's extraction and of the model"""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import extract
import simulate
from extract import ExtractionError

FRONT_COLUMNS = ["frequency", "s11_re", "s11_im", "gm_re"]


def test_table_reads_columns():
    table = extract.read_table(CASES / "model_front_low.dat", FRONT_COLUMNS)
    print(f"{len(table['frequency'])} rows")
    assert table["frequency"][0] == pytest.approx(1.75e9)
    assert table["gm_re"][3] == pytest.approx(0.01)


@pytest.mark.parametrize("name, columns", [("model_front_garbled.dat", FRONT_COLUMNS),
                                           ("model_front_low.dat", FRONT_COLUMNS + ["zt"]),
                                           ("model_absent.dat", FRONT_COLUMNS)])
def test_table_refuses_bad_input(name, columns):
    with pytest.raises((ExtractionError, OSError)):
        extract.read_table(CASES / name, columns)


def test_data_lines():
    values = extract.read_data_lines(CASES / "model_front.log", ["s_front", "h_front"])
    assert values["s_front"] == pytest.approx(4.5e-18)
    for name in ("model_front_missing.log", "model_front_garbled.log"):
        with pytest.raises(ExtractionError):
            extract.read_data_lines(CASES / name, ["s_front", "h_front"])


@pytest.mark.parametrize("name, worst_hz", [("model_front_low.dat", 1.75e9),
                                            ("model_front_high.dat", 3.5e9)])
def test_worst_reflection_either_end(name, worst_hz):
    table = extract.read_table(CASES / name, FRONT_COLUMNS)
    worst, where = extract.worst_reflection(table["frequency"], table["s11_re"], table["s11_im"])
    print(f"{name}: {worst:.2f} dB at {where:g} Hz")
    assert worst == pytest.approx(20 * math.log10(0.30), abs=1e-3)
    assert where == pytest.approx(worst_hz)


def test_bandwidth_of_first_order():
    table = extract.read_table(CASES / "model_baseband.dat", ["frequency", "zt"])
    found = extract.bandwidth(table["frequency"], table["zt"])
    print(f"bandwidth {found / 1e6:.2f} MHz")
    assert found == pytest.approx(35e6, rel=0.02)
    with pytest.raises(ExtractionError):
        extract.bandwidth(table["frequency"][:20], table["zt"][:20])


@pytest.mark.parametrize("phase_deg", [40.0, -130.0])
def test_phasor_amplitude_and_phase(phase_deg):
    time = np.linspace(0, 10e-9, 4001)
    wave = 0.3 * np.cos(2 * math.pi * 3e9 * time + math.radians(phase_deg)) + 0.1
    value = extract.phasor(time, wave, 3e9, 10e-9, 12)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(phase_deg, abs=0.1)


def test_window_average():
    time = np.linspace(0, 1, 101)
    assert extract.window_average(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(ExtractionError):
        extract.window_average(time, time, 0.5, 1.5)


@pytest.mark.parametrize("late_deg", [2.0, -3.0])
def test_quadrature_error_both_senses(late_deg):
    time = np.linspace(0, 4e-9, 8001)
    omega = 2 * math.pi * 3e9

    def gate(delay_deg):
        return 0.6 + 0.5 * np.cos(omega * time - math.radians(delay_deg))

    error = extract.quadrature_error(time, gate(0), gate(90 + late_deg), gate(180),
                                     gate(270 + late_deg), 3e9, 4e-9, 12)
    print(f"late by {late_deg} deg: error {error:.3f} deg")
    assert error == pytest.approx(late_deg, abs=0.05)


def clipping(current, positive, negative):
    """tanh clip, 1 dB down where tanh(u)/u = 0.891, that is at u = 0.6125."""
    limit = np.where(current >= 0, positive, negative)
    return limit * np.tanh(6000.0 * current / limit)


@pytest.mark.parametrize("positive, negative", [(1.0, 0.8), (0.8, 1.0)])
def test_compression_point_takes_the_worse_side(positive, negative):
    current = np.linspace(-400e-6, 400e-6, 401)
    found = extract.compression_point(current, clipping(current, positive, negative))
    print(f"clip at {positive} and -{negative} V: 1 dB output {found:.4f} V")
    assert found == pytest.approx(0.8 * math.tanh(0.6125), rel=0.005)


def test_compression_point_refuses_a_linear_or_one_sided_sweep():
    current = np.linspace(-100e-6, 100e-6, 101)
    with pytest.raises(ExtractionError):
        extract.compression_point(current, 6000.0 * current)
    with pytest.raises(ExtractionError):
        extract.compression_point(current[60:], clipping(current[60:], 1.0, 1.0))


def test_intercept_lies_9_6_db_above_compression():
    gain, input_1db = 60.0, 0.02
    found = extract.intercept_from_compression(10 ** (-1 / 20) * gain * input_1db, gain)
    assert extract.dbm(found) - extract.dbm(input_1db) == pytest.approx(9.636, abs=0.01)


def test_noise_factor():
    source = 4 * extract.BOLTZMANN * 290 * 50
    assert extract.noise_factor(source, 0, 1, 0, 10, 16.85) == pytest.approx(1.0, rel=1e-6)
    # A second source's worth at the front doubles it, and the baseband counts over both sidebands
    assert extract.noise_factor(2 * source, 0, 1, 0, 10, 16.85) == pytest.approx(2.0, rel=1e-6)
    assert extract.noise_factor(source, 0, 1, 2 * 100 * source, 10, 16.85) == pytest.approx(2.0, rel=1e-6)
    assert extract.noise_factor(source, 9 * source, 1, 0, 10, 16.85) == pytest.approx(2.0, rel=1e-6)


def test_intercepts():
    assert extract.intercept_from_tones(-30.0, 1.0, 1e-3) == pytest.approx(0.0)
    levels = [-40.0, -35.0, -30.0]
    fundamental = [level + 30.0 for level in levels]
    product = [3 * level + 50.0 for level in levels]
    assert extract.intercept_from_sweep(levels, fundamental, product) == pytest.approx(-10.0)
    with pytest.raises(ExtractionError):
        extract.intercept_from_sweep([-40.0], [-10.0], [-70.0])


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_tone_amplitude_either_rotation(sense):
    time = np.arange(20000) * 1e-9
    record = 0.3 * np.exp(sense * 2j * math.pi * 1e6 * time) + 0.01 * np.exp(2j * math.pi * 1.4e6 * time)
    assert simulate.tone_amplitude(record, 1e6) == pytest.approx(0.3, rel=1e-6)
    assert simulate.tone_amplitude(record, 1.4e6) == pytest.approx(0.01, rel=1e-6)


def test_noise_density_of_white_noise():
    generator = np.random.default_rng(3)
    density = 4e-12
    record = generator.normal(0, math.sqrt(density / (2 * 1e-9)), 65536) + 0j
    found = simulate.noise_density(record)
    print(f"density {found:.3e}, expected {density:.3e}")
    assert found == pytest.approx(density, rel=0.1)


def test_model_in_icarus(tmp_path):
    corner = CASES / "model_corner"
    lines = simulate.gain_lines(3e9, -50.0)
    lines += ["rf_im = 1e-3;"] + simulate.average_lines("quarter", 100) + ["rf_im = 0.0;"]
    lines += simulate.reflection_lines(1.75e9, 3.5e9, 3)
    lines += ["lb_step = 4'b0100;", f"#{simulate.SETTLE_NS};",
              '$display("result loop_q %.9e", q_out);', "lb_step = 4'b0000;"]
    results = simulate.run(tmp_path, corner, lines, 1)
    print(results)

    # Gain 30 dB turned by 90 degrees onto Q, offsets apart
    assert results["off_i"] == pytest.approx(0.01, abs=1e-6)
    assert results["off_q"] == pytest.approx(-0.02, abs=1e-6)
    assert results["on_i"] - results["off_i"] == pytest.approx(0.0, abs=1e-4)
    assert simulate.gain_db(results, -50.0) == pytest.approx(30.0, abs=0.02)
    assert results["on_q"] > results["off_q"]

    # An input at +90 degrees turns the vector back onto I
    assert results["quarter_i"] - 0.01 == pytest.approx(10 ** 1.5 * 1e-3, rel=1e-3)
    assert results["quarter_q"] + 0.02 == pytest.approx(0.0, abs=1e-4)

    # Reflection from 0.1 to 0.4, step 3 referred to the input
    assert simulate.worst_reflection_db(results, 3) == pytest.approx(20 * math.log10(0.4), abs=0.01)
    assert results["s11_0"] == pytest.approx(-20.0, abs=0.01)
    assert results["loop_q"] + 0.02 == pytest.approx(10 ** 1.5 * 0.5e-3, rel=1e-3)


def test_model_holds_its_peak(tmp_path):
    # IIP3_V of 0.1 V peaks at 0.0577 V in, where the output is 30 dB times 0.0385 V
    lines = []
    for name, level in (("peak", 0.1 / math.sqrt(3)), ("beyond", 0.3)):
        lines += [f"rf_im = {level};"] + simulate.average_lines(name, 100)
    results = simulate.run(tmp_path, CASES / "model_corner", lines, 1)
    for name in ("peak", "beyond"):
        assert results[f"{name}_i"] - 0.01 == pytest.approx(10 ** 1.5 * 0.1 / math.sqrt(3) * 2 / 3, rel=1e-3)


def test_model_lints_in_verilator():
    import subprocess
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-BLKSEQ", "-Wno-UNUSEDSIGNAL",
                             "-Wno-PROCASSINIT", f"-I{CASES / 'model_corner'}", str(simulate.MODEL)],
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 0


def test_model_in_verilator_as_in_icarus(tmp_path):
    import subprocess
    lines = simulate.gain_lines(3e9, -50.0, 200) + simulate.reflection_lines(1.75e9, 3.5e9, 3)
    icarus = simulate.run(tmp_path, CASES / "model_corner", lines, 1)
    (tmp_path / "model_tb.sv").write_text(simulate.testbench(lines, 1))
    print("building the model's testbench in Verilator")
    build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--top-module", "model_tb",
                            f"-I{CASES / 'model_corner'}", "--Mdir", str(tmp_path / "obj"),
                            str(tmp_path / "model_tb.sv"), str(simulate.MODEL)],
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stderr[-2000:]
    run = subprocess.run([str(tmp_path / "obj" / "Vmodel_tb")], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    verilator = {words[1]: float(words[2]) for words in map(str.split, run.stdout.splitlines())
                 if len(words) == 3 and words[0] == "result"}
    print(f"Icarus {icarus}\nVerilator {verilator}")
    assert simulate.gain_db(verilator, -50.0) == pytest.approx(30.0, abs=0.02)
    assert verilator.keys() == icarus.keys()
    for name, value in icarus.items():
        assert verilator[name] == pytest.approx(value, rel=1e-6, abs=1e-9)


def test_model_refuses_missing_corner(tmp_path):
    with pytest.raises(ExtractionError):
        simulate.run(tmp_path, tmp_path, simulate.gain_lines(3e9, -50.0), 1)


def test_settled_tail():
    import model_bench
    readings = [2 - 1j - 1.0 * 0.5 ** k for k in range(3)]
    assert model_bench.settled(readings) == pytest.approx(2 - 1j)
    with pytest.raises(ExtractionError):
        model_bench.settled([1 - 0.9 ** k for k in range(3)])


def test_corner_file_round_trip(tmp_path):
    import model_bench
    parameters = {"GAIN_1G75_DB": 30.0, "GAIN_3G_DB": 34.0, "GAIN_3G5_DB": 30.0,
                  "PHASE_1G75_DEG": 0.0, "PHASE_3G_DEG": 0.0, "PHASE_3G5_DEG": 0.0,
                  "STEP_FAST_S": 4e-9, "STEP_SLOW_S": 20e-9, "STEP_SLOW_SHARE": 0.1, "IIP3_V": 1.0, "NOISE_DENSITY": 0.0,
                  "IQ_GAIN_ERROR_DB": 0.0, "IQ_PHASE_ERROR_DEG": 0.0,
                  "OFFSET_I_V": 0.0, "OFFSET_Q_V": 0.0,
                  "LOOPBACK": [1e-3, 5e-4, 2.5e-4, 1.25e-4 + 1e-4j],
                  "S11": [(1.75e9, 0.05, 0.0), (3e9, 0.0, 0.2), (3.5e9, 0.1, 0.0)]}
    model_bench.corner_file(parameters, "test", tmp_path / "rx_corner.svh")
    assert "Generated by model/model_bench.py" in (tmp_path / "rx_corner.svh").read_text().splitlines()[0]
    lines = simulate.gain_lines(3e9, -50.0) + simulate.reflection_lines(1.75e9, 3.5e9, 3)
    results = simulate.run(tmp_path, tmp_path, lines, 1)
    print(results)
    assert simulate.gain_db(results, -50.0) == pytest.approx(34.0, abs=0.01)
    # 2.625 GHz lies 0.7 of the way from 1.75 to 3 GHz: 0.015 + 0.14j
    assert results["s11_1"] == pytest.approx(20 * math.log10(math.hypot(0.015, 0.14)), abs=0.01)
    assert simulate.worst_reflection_db(results, 3) == pytest.approx(results["s11_1"])
    assert results["s11_2"] == pytest.approx(-20.0, abs=0.01)


def test_bench_fails_without_a_header(tmp_path):
    import os
    import subprocess
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"), SIGNOFF_CORNER="typ",
                       SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")], env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Step response fit: known poles in either order, one pole alone, and a garbled record
@pytest.mark.parametrize("first, second", [((0.7, 3e-9), (0.3, 12e-9)), ((0.3, 12e-9), (0.7, 3e-9))])
def test_fit_step_two_poles(first, second):
    from extract import fit_step, settling_time
    delays = np.arange(1, 130) / 3e9
    shares = 1 - first[0] * np.exp(-delays / first[1]) - second[0] * np.exp(-delays / second[1])
    fast, slow, share = fit_step(delays, shares)
    print(f"fast {fast * 1e9:.2f} ns, slow {slow * 1e9:.2f} ns, slow share {share:.3f}")
    assert fast == pytest.approx(3e-9, rel=0.03)
    assert slow == pytest.approx(12e-9, rel=0.03)
    assert share == pytest.approx(0.3, abs=0.01)
    # 0.3 e^(-t/12 ns) falls to 1.14% at 39.2 ns
    assert settling_time(fast, slow, share) == pytest.approx(39.2e-9, rel=0.03)


def test_fit_step_one_pole():
    from extract import fit_step, settling_time
    delays = np.arange(1, 130) / 3e9
    fast, slow, share = fit_step(delays, 1 - np.exp(-delays / 6e-9))
    assert share == 0.0
    assert fast == pytest.approx(6e-9, rel=0.02) and slow == fast
    # a single pole reaches 0.1 dB after 4.47 time constants
    assert settling_time(fast, slow, share) == pytest.approx(4.47 * 6e-9, rel=0.01)


def test_fit_step_refuses_garbled_records():
    from extract import fit_step
    delays = np.arange(1, 130) / 3e9
    with pytest.raises(ExtractionError):
        fit_step(delays, np.full(delays.shape, np.nan))
    with pytest.raises(ExtractionError):
        fit_step(delays[:5], 1 - np.exp(-delays[:5] / 6e-9))
    with pytest.raises(ExtractionError):
        fit_step(delays, np.exp(-delays / 6e-9))


def test_step_response_reads_one_period_at_a_time():
    from extract import step_response
    frequency = 3e9
    time = np.linspace(0, 60e-9, 60001)
    start = 20e-9
    rise = np.where(time > start, 1 - np.exp(-(time - start) / 5e-9), 0.0)
    # a ripple at the LO frequency averages out over each period
    vi = 0.3 + 0.02 * rise + 0.01 * np.sin(2 * np.pi * frequency * time)
    vq = -0.01 * rise
    delays, shares = step_response(time, vi, vq, complex(0.3, 0), complex(0.02, -0.01), start, 60e-9, frequency)
    expected = 1 - 5e-9 * frequency * (1 - np.exp(-1 / (5e-9 * frequency))) * np.exp(-(delays - 1 / frequency) / 5e-9)
    assert delays[0] == pytest.approx(1 / frequency)
    assert np.max(np.abs(shares - expected)) < 2e-3
    with pytest.raises(ExtractionError):
        step_response(time, vi, vq, complex(0.3, 0), complex(0.02, -0.01), start, 21e-9, frequency)
