"""Known-answer tests of the bench measurements, on ideal stand-in cells"""
import cmath
import math

import pytest

import benchrun
from benchrun import one

IDEAL_RX = {".include spice/rx.spice": ".include tests/cases/rx_ideal.spice",
            ".include bench/start.inc": "* the ideal receiver has no divider to start"}
IDEAL = {"ideal_clp": 1e-12, "ideal_gain": 40, "ideal_rnoise": 1e-3, "ideal_rin": 50, "ideal_lshunt": 1, "ideal_phase": 30, "ideal_sat": 1e3,
         "ideal_step1": 70e-6, "ideal_step2": 35e-6, "ideal_step3": 17.5e-6, "ideal_step4": 8.75e-6,
         "ideal_cross": 0, "ideal_offset_i": 0, "ideal_offset_q": 0, "ideal_ramp": 0, "ideal_ramp_from": 0, "ideal_ramp_to": 1}


def front_impedances(frf):
    """Source side and load side of rf_in, with the bond wire and pad."""
    omega = 2 * math.pi * frf
    source = 50 + omega * 0.5e-9 / 20 + 1j * omega * 0.5e-9
    load = 1 / (1 / 50 + 1j * omega * 60e-15)
    return source, load


def expected_gain_db(gain, frf):
    source, load = front_impedances(frf)
    return 20 * math.log10(gain * 2 * abs(load / (source + load)))


@pytest.mark.parametrize("frf", [1.75e9, 3e9])
def test_rx_gain_and_power(tmp_path, frf):
    figures, log = benchrun.run("rx", tmp_path, IDEAL_RX, IDEAL, {"frf": frf})
    gain = one(figures, "gain_db")
    print(f"frf {frf:g}: gain_db {gain:.3f}, expected {expected_gain_db(40, frf):.3f}")
    assert gain == pytest.approx(expected_gain_db(40, frf), abs=0.1)
    loads = {"bias": 1000, "lna": 240, "balun": 360, "core": 320, "logen": 96, "loopback": 14400}
    for block, ohms in loads.items():
        expected = 1e3 * 1.2 * 1.2 / (ohms + 0.1)
        assert one(figures, f"power_{block}_mw") == pytest.approx(expected, rel=0.01), block
    assert one(figures, "power_mw") == pytest.approx(sum(1e3 * 1.44 / (ohms + 0.1) for ohms in loads.values()), rel=0.01)
    if frf == 3e9:
        assert one(figures, "compression_db") < 0.05
    else:
        assert "compression_db" not in figures


@pytest.mark.parametrize("phase", [30, 200])
def test_rx_compression_lands_on_one_channel(tmp_path, phase):
    params = dict(IDEAL, ideal_phase=phase, ideal_sat=0.8)
    figures, log = benchrun.run("rx", tmp_path, IDEAL_RX, params, {"frf": 3e9})
    small = one(figures, "gain_db")
    large = one(figures, "gain_big_db")
    # all of the vector on one channel gives tanh(x)/x on that channel alone
    x = 10 ** (small / 20) * math.sqrt(2 * 50 * 1e-3 * 10 ** (-3)) / params["ideal_sat"]
    expected = -20 * math.log10(math.tanh(x) / x)
    print(f"phase {phase}: compression {one(figures, 'compression_db'):.3f} dB, expected {expected:.3f}")
    assert one(figures, "compression_db") == pytest.approx(expected, abs=0.1)
    assert abs(math.sin(math.radians(one(figures, "rotation_residual_deg")))) < 0.05


@pytest.mark.parametrize("cross", [0, 0.5, -0.5])
def test_rx_gain_extrapolates_a_slow_tail(tmp_path, cross):
    # a 10 ns pole leaves 5% of the vector at the end of the 30 ns window; the three reads recover it,
    # also when the tail turns in either sense
    params = dict(IDEAL, ideal_cross=cross)
    fast, log = benchrun.run("rx", tmp_path, IDEAL_RX, params, {"frf": 3e9})
    slow, log = benchrun.run("rx", tmp_path, IDEAL_RX, dict(params, ideal_clp=10e-12), {"frf": 3e9})
    print(f"cross {cross}: gain {one(fast, 'gain_db'):.3f} dB with a 1 ns pole, {one(slow, 'gain_db'):.3f} dB with 10 ns, "
          f"tail ratio {one(slow, 'tail_ratio'):.3f}, compression {one(slow, 'compression_db'):.3f} dB")
    assert one(slow, "tail_ratio") == pytest.approx(math.exp(-0.5), abs=0.01)
    assert one(fast, "gain_db") == pytest.approx(expected_gain_db(40 / abs(1 - 1j * cross), 3e9), abs=0.1)
    assert one(slow, "gain_db") == pytest.approx(one(fast, "gain_db"), abs=0.02)
    assert one(slow, "vector_phase_deg") == pytest.approx(one(fast, "vector_phase_deg"), abs=0.2)
    assert one(slow, "compression_db") == pytest.approx(one(fast, "compression_db"), abs=0.02)


def test_rx_subtracts_the_offset(tmp_path):
    clean, log = benchrun.run("rx", tmp_path, IDEAL_RX, IDEAL, {"frf": 3e9})
    params = dict(IDEAL, ideal_offset_i=0.02, ideal_offset_q=-0.01)
    offset, log = benchrun.run("rx", tmp_path, IDEAL_RX, params, {"frf": 3e9})
    print(f"offset {one(offset, 'offset_i_mv'):.3f}, {one(offset, 'offset_q_mv'):.3f} mV, "
          f"gain {one(offset, 'gain_db'):.3f} against {one(clean, 'gain_db'):.3f} dB")
    assert one(offset, "offset_i_mv") == pytest.approx(20, abs=0.01)
    assert one(offset, "offset_q_mv") == pytest.approx(-10, abs=0.01)
    assert one(offset, "gain_db") == pytest.approx(one(clean, "gain_db"), abs=0.01)
    assert one(offset, "compression_db") == pytest.approx(one(clean, "compression_db"), abs=0.01)


@pytest.mark.parametrize("start, end", [(0, 40e-9), (40e-9, 70.1e-9)])
def test_rx_refuses_a_ramp_in_either_window(tmp_path, start, end):
    # a ramp gives a tail ratio of 1, in the lead-in that reads the offset or in the tone window
    params = dict(IDEAL, ideal_ramp=0.01, ideal_ramp_from=start, ideal_ramp_to=end)
    figures, log = benchrun.run("rx", tmp_path, IDEAL_RX, params, {"frf": 3e9})
    print(f"ramp from {start * 1e9:g} to {end * 1e9:g} ns:", sorted(figures))
    assert "gain_db" not in figures and "compression_db" not in figures
    assert "power_mw" in figures


@pytest.mark.parametrize("bench", ["rx", "noise"])
def test_still_offset_is_kept_as_read(tmp_path, bench):
    # a 2 uV ramp over the lead-in (40 ns in rx, 30 ns in noise) has a tail ratio of 1 but moves
    # under a thousandth of the tone
    lead_in = 40e-9 if bench == "rx" else 30e-9
    params = dict(IDEAL, ideal_ramp=2e-6, ideal_ramp_from=0, ideal_ramp_to=lead_in)
    figures, log = benchrun.run(bench, tmp_path, IDEAL_RX, params, {"frf": 3e9})
    (tmp_path / "clean").mkdir()
    clean, clean_log = benchrun.run(bench, tmp_path / "clean", IDEAL_RX, IDEAL, {"frf": 3e9})
    print(f"{bench}: offset ratio {one(figures, 'tail_ratio_offset'):.2f}, "
          f"change share {one(figures, 'offset_change_share'):.2e}")
    assert one(figures, "tail_ratio_offset") >= 0.8
    assert one(figures, "offset_change_share") < 1e-3
    name = "gain_db" if bench == "rx" else "nf_db"
    assert one(figures, name) == pytest.approx(one(clean, name), abs=0.02)


def test_loopback_keeps_a_still_offset_as_read(tmp_path):
    params = dict(IDEAL, ideal_ramp=2e-6, ideal_ramp_from=0, ideal_ramp_to=30e-9)
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, params)
    (tmp_path / "clean").mkdir()
    clean, clean_log = benchrun.run("loopback", tmp_path / "clean", IDEAL_RX, IDEAL)
    assert one(figures, "tail_ratio_offset") >= 0.8
    for step in range(1, 5):
        assert one(figures, f"step{step}_dbv") == pytest.approx(one(clean, f"step{step}_dbv"), abs=0.02)


def test_rx_refuses_an_unsettled_tail(tmp_path):
    # a 100 ns pole shrinks by only 5% in 5 ns, too slow to extrapolate
    figures, log = benchrun.run("rx", tmp_path, IDEAL_RX, dict(IDEAL, ideal_clp=100e-12), {"frf": 3e9})
    assert "gain_db" not in figures and "compression_db" not in figures


def test_rx_without_output_gives_no_gain(tmp_path):
    params = dict(IDEAL, ideal_gain=0)
    figures, log = benchrun.run("rx", tmp_path, IDEAL_RX, params, {"frf": 3e9})
    print("dead receiver:", figures.get("gain_db"))
    assert "gain_db" not in figures or not math.isfinite(figures["gain_db"][0])


def test_rx_missing_receiver_fails(tmp_path):
    missing = dict(IDEAL_RX)
    missing[".include spice/rx.spice"] = ".include tests/cases/no_such_receiver.spice"
    figures, log = benchrun.run("rx", tmp_path, missing, IDEAL, {"frf": 3e9})
    print("missing receiver:", sorted(figures))
    assert "gain_db" not in figures


def test_loopback_levels(tmp_path):
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, IDEAL)
    source, load = front_impedances(3e9)
    node = 1 / (1 / source + 1 / load)
    ratio = 2 * abs(load / (source + load))
    for step in range(1, 5):
        expected = 20 * math.log10(IDEAL[f"ideal_step{step}"] * abs(node) / ratio)
        level = one(figures, f"step{step}_dbv")
        print(f"step {step}: {level:.2f} dBV, expected {expected:.2f}")
        assert level == pytest.approx(expected, abs=0.1)


def test_loopback_steps_in_either_order(tmp_path):
    params = dict(IDEAL, ideal_step1=8.75e-6, ideal_step4=70e-6)
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, params)
    assert one(figures, "step4_dbv") - one(figures, "step1_dbv") == pytest.approx(20 * math.log10(8), abs=0.1)


@pytest.mark.parametrize("cross", [0, 0.5, -0.5])
def test_loopback_levels_extrapolate_a_slow_tail(tmp_path, cross):
    # a 10 ns pole leaves the 22 ns windows 11% short of the change; the three reads recover it, also
    # when the tail turns in either sense
    params = dict(IDEAL, ideal_cross=cross)
    fast, log = benchrun.run("loopback", tmp_path, IDEAL_RX, params)
    slow, log = benchrun.run("loopback", tmp_path, IDEAL_RX, dict(params, ideal_clp=10e-12))
    for step in range(1, 5):
        print(f"cross {cross}, step {step}: {one(fast, f'step{step}_dbv'):.3f} dBV with a 1 ns pole, "
              f"{one(slow, f'step{step}_dbv'):.3f} dBV with 10 ns")
        assert one(slow, f"step{step}_dbv") == pytest.approx(one(fast, f"step{step}_dbv"), abs=0.03)
        assert one(slow, f"tail_ratio_step{step}") == pytest.approx(math.exp(-0.5), abs=0.01)
    assert one(slow, "gain_db") == pytest.approx(one(fast, "gain_db"), abs=0.03)


def test_loopback_refuses_an_unsettled_tail(tmp_path):
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, dict(IDEAL, ideal_clp=100e-12))
    assert not any(f"step{step}_dbv" in figures for step in range(1, 5))


def test_loopback_subtracts_the_offset(tmp_path):
    clean, log = benchrun.run("loopback", tmp_path, IDEAL_RX, IDEAL)
    offset, log = benchrun.run("loopback", tmp_path, IDEAL_RX, dict(IDEAL, ideal_offset_i=0.005, ideal_offset_q=-0.02))
    for step in range(1, 5):
        assert one(offset, f"step{step}_dbv") == pytest.approx(one(clean, f"step{step}_dbv"), abs=0.01)


@pytest.mark.parametrize("window, refused", [(0, [1, 2, 3, 4]), (2, [2]), (5, [1, 2, 3, 4])])
def test_loopback_refuses_the_levels_that_a_ramp_reaches(tmp_path, window, refused):
    # windows: 0 the offset, 1 to 4 the steps, 5 the tone; the offset and the tone reach every level
    ends = [30e-9, 60e-9, 82e-9, 104e-9, 126e-9, 148.1e-9]
    start = 0 if window == 0 else ends[window - 1]
    end = ends[window]
    clean, log = benchrun.run("loopback", tmp_path, IDEAL_RX, IDEAL)
    params = dict(IDEAL, ideal_ramp=0.01, ideal_ramp_from=start, ideal_ramp_to=end)
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, params)
    print(f"ramp in window {window}:", sorted(name for name in figures if name.endswith("_dbv")))
    for step in range(1, 5):
        if step in refused:
            assert f"step{step}_dbv" not in figures
        else:
            assert one(figures, f"step{step}_dbv") == pytest.approx(one(clean, f"step{step}_dbv"), abs=0.01)


def test_loopback_without_output_gives_no_levels(tmp_path):
    figures, log = benchrun.run("loopback", tmp_path, IDEAL_RX, dict(IDEAL, ideal_gain=0))
    print("dead receiver:", sorted(figures))
    assert not any(f"step{step}_dbv" in figures for step in range(1, 5)) and "gain_db" not in figures


@pytest.mark.parametrize("clp, expected", [(1e-12, 10), (5e-12, 30), (10e-12, 50)])
def test_settling_time(tmp_path, clp, expected):
    # 0.1 dB is 1.14% of the level, reached after 4.47 time constants; reads fall every 10 ns
    figures, log = benchrun.run("settling", tmp_path, IDEAL_RX, dict(IDEAL, ideal_clp=clp))
    print(f"time constant {clp * 1e12:.0f} ns: settle_ns {one(figures, 'settle_ns'):g}, expected {expected}")
    assert one(figures, "settle_ns") == expected
    source, load = front_impedances(3e9)
    node = 1 / (1 / source + 1 / load)
    ratio = 2 * abs(load / (source + load))
    assert one(figures, "step1_dbv") == pytest.approx(20 * math.log10(IDEAL["ideal_step1"] * abs(node) / ratio), abs=0.1)


def test_settling_never_settled(tmp_path):
    # a time constant longer than the hold leaves no settled read before the last
    figures, log = benchrun.run("settling", tmp_path, IDEAL_RX, dict(IDEAL, ideal_clp=200e-12))
    assert one(figures, "settle_ns") == 120


@pytest.mark.parametrize("cross", [0, 0.5])
def test_noise_gain_extrapolates_a_slow_tail(tmp_path, cross):
    # a 10 ns pole leaves 5% of the vector at the last read; the three reads recover it
    params = dict(IDEAL, ideal_cross=cross)
    fast, log = benchrun.run("noise", tmp_path, IDEAL_RX, params)
    slow, log = benchrun.run("noise", tmp_path, IDEAL_RX, dict(params, ideal_clp=10e-12))
    print(f"cross {cross}: conversion gain {one(fast, 'conversion_gain_db'):.3f} dB with a 1 ns pole, "
          f"{one(slow, 'conversion_gain_db'):.3f} dB with 10 ns, tail ratio {one(slow, 'tail_ratio'):.3f}")
    assert one(slow, "tail_ratio") == pytest.approx(math.exp(-0.5), abs=0.01)
    assert one(slow, "conversion_gain_db") == pytest.approx(one(fast, "conversion_gain_db"), abs=0.02)
    assert one(slow, "nf_db") == pytest.approx(one(fast, "nf_db"), abs=0.02)


def test_noise_refuses_an_unsettled_tail(tmp_path):
    # a 100 ns pole shrinks by only 5% in 5 ns, too slow to extrapolate
    figures, log = benchrun.run("noise", tmp_path, IDEAL_RX, dict(IDEAL, ideal_clp=100e-12))
    assert "conversion_gain_db" not in figures and "nf_db" not in figures


@pytest.mark.parametrize("start, end", [(0, 30e-9), (30e-9, 60.1e-9)])
def test_noise_refuses_a_ramp_in_either_window(tmp_path, start, end):
    params = dict(IDEAL, ideal_ramp=0.01, ideal_ramp_from=start, ideal_ramp_to=end)
    figures, log = benchrun.run("noise", tmp_path, IDEAL_RX, params)
    print(f"ramp from {start * 1e9:g} to {end * 1e9:g} ns:", sorted(figures))
    assert "conversion_gain_db" not in figures and "nf_db" not in figures


def test_noise_without_output_gives_no_figure(tmp_path):
    figures, log = benchrun.run("noise", tmp_path, IDEAL_RX, dict(IDEAL, ideal_gain=0))
    print("dead receiver:", sorted(figures))
    assert "nf_db" not in figures


def test_noise_figure_combination(tmp_path):
    # at phase 90 the ideal mixer passes no baseband input noise to I in the .noise run
    params = dict(IDEAL, ideal_gain=5, ideal_rnoise=1000, ideal_phase=90)
    figures, log = benchrun.run("noise", tmp_path, IDEAL_RX, params)
    boltzmann, kelvin, frf = 1.380649e-23, 300.15, 3e9

    def input_referred(frequency):
        # rsource and rbond in series with the source, rin across the input
        source, load = front_impedances(frf)
        omega = 2 * math.pi * frequency
        source = 50 + 2 * math.pi * frf * 0.5e-9 / 20 + 1j * omega * 0.5e-9
        load = 1 / (1 / 50 + 1j * omega * 60e-15)
        transfer = load / (source + load)
        density = 4 * boltzmann * kelvin * (source.real + abs(source) ** 2 / 50)
        return density, abs(transfer)

    front, h_front = input_referred(frf)
    third, h_third = input_referred(3 * frf)
    gain_oc = 5 * h_front
    tia = 2 * 4 * boltzmann * kelvin * 1000 / (2 * gain_oc ** 2)
    fold = third * h_third ** 2 / (9 * h_front ** 2)
    reference = 4 * boltzmann * 290 * 50
    expected = 10 * math.log10(1 + (front + fold + tia - 4 * boltzmann * kelvin * 50) / reference)
    print(f"nf_db {one(figures, 'nf_db'):.3f}, expected {expected:.3f}")
    assert one(figures, "nf_db") == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("rin, lshunt", [(50, 1), (70, 1), (50, 4e-9)])
def test_s11_worst_over_the_band(tmp_path, rin, lshunt):
    params = dict(IDEAL, ideal_rin=rin, ideal_lshunt=lshunt)
    figures, log = benchrun.run("s11", tmp_path, IDEAL_RX, params)
    worst = -1e9
    for step in range(141):
        frequency = 1.75e9 + step * 1.75e9 / 140
        omega = 2 * math.pi * frequency
        series = 2 * math.pi * 3e9 * 0.5e-9 / 20 + 1j * omega * 0.5e-9
        load = 1 / (1 / rin + 1 / (1j * omega * lshunt) + 1j * omega * 60e-15)
        impedance = series + load
        worst = max(worst, 20 * math.log10(abs((impedance - 50) / (impedance + 50))))
    print(f"rin {rin}, shunt {lshunt}: s11_db {one(figures, 's11_db'):.2f}, expected {worst:.2f}")
    assert one(figures, "s11_db") == pytest.approx(worst, abs=0.05)
