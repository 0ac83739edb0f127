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


# Reads of a tone at a half, three quarters and the whole of its time
def test_tail_reads_extrapolate_a_single_pole():
    import model_bench
    frequency = 3e9
    time = np.linspace(0, 40e-9, 120001)
    start, stop = 12e-9, 32e-9
    final = complex(0.03, -0.02)
    rise = np.where(time > start, 1 - np.exp(-(time - start) / 6e-9), 0.0)
    # the LO ripple averages out over whole periods
    ripple = 0.005 * np.sin(2 * np.pi * frequency * time)
    offset = complex(1e-3, 2e-3)
    vi = offset.real + final.real * rise + ripple
    vq = offset.imag + final.imag * rise - ripple
    reads = model_bench.tail_reads(time, vi, vq, start, stop, frequency)
    # the last read averages 1 - e^(-t/6 ns) over 4 ns up to 20 ns
    share = 1 - 6e-9 / 4e-9 * (np.exp(-16e-9 / 6e-9) - np.exp(-20e-9 / 6e-9))
    assert reads[2] - offset == pytest.approx(final * share, rel=1e-3)
    found = model_bench.settled([read - offset for read in reads])
    print(f"settled {found:.5f}, last read {reads[2] - offset:.5f}")
    assert found == pytest.approx(final, rel=1e-3)


def test_tail_reads_refuse_a_short_tone_or_a_tone_past_the_run():
    import model_bench
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ExtractionError):
        model_bench.tail_reads(time, time, time, 12e-9, 24e-9, 3e9)
    with pytest.raises(ExtractionError):
        model_bench.tail_reads(time, time, time, 30e-9, 50e-9, 3e9)


# The band in one core run, on ideal cells whose squared drive settles through one pole
IDEAL_CORE = {"ideal_balun": 4.0, "ideal_k": 20.0, "ideal_q": -0.5, "ideal_tau": 4e-9}


def run_core_deck(folder, tau):
    import benchrun
    import model_bench
    # an LNA gain rising with frequency gives each tone its own drive
    rf = {"frequency": np.array([1e9, 4e9]), "lna_re": np.array([1.0, 4.0]), "lna_im": np.zeros(2)}
    (folder / "model").mkdir()
    model_bench.write_drive(folder, {"lna_level": 0.6, "z_lna_re": 20.0}, rf)
    replacements = {".include corner.inc": "* ideal cells from the test",
                    ".include drive.inc": f".include {folder / 'drive.inc'}"}
    params = dict(IDEAL_CORE, ideal_tau=tau, drive_dc=0.6)
    figures, log = benchrun.run("model/core", folder, replacements, params, cells="tests/cases/core_ideal.spice")
    (folder / "core.log").write_text(log)
    return model_bench.read_core(folder / "core_tran.dat", folder / "core.log"), rf


@pytest.mark.parametrize("tau, tone", [(4e-9, 16e-9), (10e-9, 32e-9)])
def test_core_deck_steps_through_the_band(tmp_path, tau, tone):
    import model_bench
    from extract import amplitude, window_average
    (run, core), rf = run_core_deck(tmp_path, tau)
    start = model_bench.SETTLE
    offset = complex(window_average(run["time"], run["vi"], start - 4e-9, start),
                     window_average(run["time"], run["vq"], start - 4e-9, start))
    for label, frequency in model_bench.BAND:
        begin, end = core[label]
        print(f"{label}: tone from {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
        # a single pole changes by e^(-T/4 tau) a quarter, within tail_stop first at this tone time
        assert begin == pytest.approx(start) and end - begin == pytest.approx(tone)
        start = end
        reads = model_bench.tail_reads(run["time"], run["vi"], run["vq"], begin, end, frequency)
        found = model_bench.settled([read - offset for read in reads])
        drive = np.interp(frequency, rf["frequency"], rf["lna_re"]) * amplitude(model_bench.LEVEL_DBM)
        level = IDEAL_CORE["ideal_k"] * (IDEAL_CORE["ideal_balun"] * drive) ** 2 / 2
        assert found == pytest.approx(complex(level, IDEAL_CORE["ideal_q"] * level), rel=5e-3)
        # the LO of each tone runs at twice its frequency: 24, 28 or 14 rising crossings in 4 ns
        inside = (run["time"] > end - 4e-9) & (run["time"] <= end)
        lo = run["g0"][inside]
        rising = np.count_nonzero((lo[:-1] < 0) & (lo[1:] >= 0))
        assert abs(rising - 2 * frequency * 4e-9) <= 1


def test_core_deck_holds_a_slow_tail_to_the_longest_tone_and_is_refused(tmp_path):
    import model_bench
    (run, core), rf = run_core_deck(tmp_path, 100e-9)
    for label, frequency in model_bench.BAND:
        begin, end = core[label]
        assert end - begin == pytest.approx(model_bench.TONE_ON)
    # a 100 ns pole shrinks by only 10% a quarter, too slow to extrapolate
    reads = model_bench.tail_reads(run["time"], run["vi"], run["vq"], *core["3G"], 3e9)
    with pytest.raises(ExtractionError):
        model_bench.settled(reads)


def test_core_reading_refuses_missing_tones_and_columns(tmp_path):
    import model_bench
    time = np.linspace(0, 100e-9, 11)
    columns = ["time", "vi", "vq", "vin", "irf", "g0", "g90", "g180", "g270"]
    table = "\n".join([" ".join(columns)] + [" ".join([f"{t:g}"] + ["0"] * 8) for t in time])
    (tmp_path / "core_tran.dat").write_text(table + "\n")
    tones = [f"data segment{index}_{end} {value:g}" for index, (first, last) in
             enumerate([(12e-9, 32e-9), (32e-9, 52e-9), (52e-9, 72e-9)], start=1)
             for end, value in (("start", first), ("stop", last))]
    (tmp_path / "core.log").write_text("\n".join(tones) + "\n")
    model_bench.read_core(tmp_path / "core_tran.dat", tmp_path / "core.log")
    (tmp_path / "short.log").write_text("\n".join(tones[:-1]) + "\n")
    with pytest.raises(ExtractionError):
        model_bench.read_core(tmp_path / "core_tran.dat", tmp_path / "short.log")
    (tmp_path / "late.log").write_text("\n".join(tones[:-1] + ["data segment3_stop 1.2e-07"]) + "\n")
    with pytest.raises(ExtractionError):
        model_bench.read_core(tmp_path / "core_tran.dat", tmp_path / "late.log")
    (tmp_path / "narrow.dat").write_text(table.replace(" g270", "") + "\n")
    with pytest.raises(ExtractionError):
        model_bench.read_core(tmp_path / "narrow.dat", tmp_path / "core.log")


# The receiver deck's tone on the ideal receiver, held until its tail can be extrapolated
IDEAL_MODEL_RX = {".include corner.inc": "* the ideal receiver needs no corner",
                  ".include spice/rx.spice": ".include tests/cases/rx_ideal.spice",
                  ".include bench/start.inc": "* the ideal receiver has no divider to start"}
IDEAL_RX_PARAMS = {"ideal_clp": 1e-12, "ideal_gain": 40, "ideal_rnoise": 1e-3, "ideal_rin": 50, "ideal_lshunt": 1,
                   "ideal_phase": 30, "ideal_sat": 1e3, "ideal_step1": 0, "ideal_step2": 0, "ideal_step3": 0,
                   "ideal_step4": 0, "ideal_cross": 0, "ideal_offset_i": 0, "ideal_offset_q": 0, "ideal_ramp": 0,
                   "ideal_ramp_from": 0, "ideal_ramp_to": 1}


def run_receiver_deck(folder, clp):
    import benchrun
    (folder / "model").mkdir()
    figures, log = benchrun.run("model/receiver", folder, IDEAL_MODEL_RX, dict(IDEAL_RX_PARAMS, ideal_clp=clp))
    (folder / "receiver.log").write_text(log)
    return extract.read_data_lines(folder / "receiver.log", ["receiver_gain_db", "receiver_tail_ratio",
                                                             "receiver_tone_start", "receiver_tone_stop"])


@pytest.mark.parametrize("clp, tone", [(5e-12, 20e-9), (8e-12, 30e-9)])
def test_receiver_deck_stops_once_the_tail_extrapolates(tmp_path, clp, tone):
    found = run_receiver_deck(tmp_path, clp)
    # 1 kohm and clp make the pole; matched 50 ohm behind the bond wire and pad
    omega = 2 * math.pi * 3e9
    source = 50 + omega * 0.5e-9 / 20 + 1j * omega * 0.5e-9
    load = 1 / (1 / 50 + 1j * omega * 60e-15)
    expected = 20 * math.log10(40 * 2 * abs(load / (source + load)))
    print(f"clp {clp:g}: tone {1e9 * (found['receiver_tone_stop'] - found['receiver_tone_start']):.1f} ns, "
          f"gain {found['receiver_gain_db']:.3f} dB, expected {expected:.3f}")
    assert found["receiver_tone_stop"] - found["receiver_tone_start"] == pytest.approx(tone)
    assert found["receiver_tail_ratio"] == pytest.approx(math.exp(-tone / 4 / (1e3 * clp)), abs=0.01)
    assert found["receiver_gain_db"] == pytest.approx(expected, abs=0.02)


def test_receiver_deck_holds_a_slow_tail_to_the_longest_tone(tmp_path):
    found = run_receiver_deck(tmp_path, 100e-12)
    assert found["receiver_tone_stop"] - found["receiver_tone_start"] == pytest.approx(40e-9)
    assert found["receiver_tail_ratio"] > 0.8


def test_receiver_deck_follows_a_turning_vector(tmp_path):
    # Cross-coupling the I and Q low-passes puts the pole at -(1 + j 0.3)/5 ns, so the vector turns
    # as it settles, to the gain less 10 log(1 + 0.3^2). Magnitudes alone would read 0.06 dB high.
    ideal = (ROOT / "tests" / "cases" / "rx_ideal.spice").read_text()
    turning = ideal.replace("clp_q lp_q vss {ideal_clp}\n", "clp_q lp_q vss {ideal_clp}\n"
                            "bturn_i vss lp_i i = 0.3*v(lp_q)/1k\nbturn_q vss lp_q i = -0.3*v(lp_i)/1k\n")
    assert turning != ideal
    (tmp_path / "rx_turning.spice").write_text(turning)
    plain = run_receiver_deck(tmp_path, 5e-12)
    replacements = dict(IDEAL_MODEL_RX)
    replacements[".include spice/rx.spice"] = f".include {tmp_path / 'rx_turning.spice'}"
    import benchrun
    figures, log = benchrun.run("model/receiver", tmp_path, replacements, dict(IDEAL_RX_PARAMS, ideal_clp=5e-12))
    (tmp_path / "turning.log").write_text(log)
    found = extract.read_data_lines(tmp_path / "turning.log", ["receiver_gain_db", "receiver_tone_stop"])
    print(f"gain {found['receiver_gain_db']:.4f} dB turning, {plain['receiver_gain_db']:.4f} dB straight")
    assert found["receiver_tone_stop"] == pytest.approx(plain["receiver_tone_stop"])
    assert found["receiver_gain_db"] == pytest.approx(plain["receiver_gain_db"] - 10 * math.log10(1.09), abs=0.01)
