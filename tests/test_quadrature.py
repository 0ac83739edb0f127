"""Known-answer tests of the quadrature bench, on an ideal LO stand-in"""
import pytest

import benchrun
from benchrun import one

FRF = 3.5e9
DELAY = 4e-12
LO = {"skew_0": 0, "skew_90": 0, "skew_180": 0, "skew_270": 0,
      "width_0": 0.25, "width_90": 0.25, "width_180": 0.25, "width_270": 0.25,
      "place_90": 0.25, "place_270": 0.75, "live_90": 1, "floor_270": 0, "rf_level": 0.3,
      "amps_divider": 2.0e-3, "amps_buffer": 0.8e-3, "amps_convert": 0.4e-3, "amps_drive": 5.0e-3,
      "amps_ref": 0.6e-3}
EDGE = 10e-12
REVERSED = {"place_90": 0.75, "place_270": 0.25}


def quadrature(tmp_path, **changes):
    params = dict(LO, **changes)
    hints = {".include bench/core_start.inc": "* the ideal core needs no operating-point hints"}
    return benchrun.run("quadrature", tmp_path, hints, params=params, cells="tests/cases/lo_ideal.spice")


def degrees(delay):
    return 360 * delay * FRF


def test_ideal_lo_has_no_error(tmp_path):
    figures, log = quadrature(tmp_path)
    print(f"ideal: error_deg {one(figures, 'error_deg'):.4f}, skew_ps {one(figures, 'skew_ps'):.3f}")
    assert one(figures, "error_deg") == pytest.approx(0, abs=0.02)
    assert one(figures, "skew_ps") == pytest.approx(0, abs=0.1)
    assert one(figures, "pulse_width_pct") == pytest.approx(25, abs=0.5)


# Delay I or Q in either sense of rotation, and the error is the delay's phase
@pytest.mark.parametrize("late, order", [
    (("skew_90", "skew_270"), {}),
    (("skew_0", "skew_180"), {}),
    (("skew_90", "skew_270"), REVERSED),
    (("skew_0", "skew_180"), REVERSED),
])
def test_delayed_channel_gives_its_phase(tmp_path, late, order):
    changes = dict(order, **{name: DELAY for name in late})
    figures, log = quadrature(tmp_path, **changes)
    expected = degrees(DELAY)
    print(f"{late} late by 4 ps, {order or 'normal order'}: error_deg {one(figures, 'error_deg'):.4f}, "
          f"expected {expected:.4f}")
    assert one(figures, "error_deg") == pytest.approx(expected, abs=0.05)
    assert one(figures, "skew_ps") == pytest.approx(4.0, abs=0.1)


# One gate alone moves its channel's fundamental by half its own delay
@pytest.mark.parametrize("order", [{}, REVERSED])
def test_one_late_gate_gives_half(tmp_path, order):
    figures, log = quadrature(tmp_path, skew_0=DELAY, **order)
    expected = degrees(DELAY) / 2
    print(f"g0 late by 4 ps, {order or 'normal order'}: error_deg {one(figures, 'error_deg'):.4f}, "
          f"expected {expected:.4f}")
    assert one(figures, "error_deg") == pytest.approx(expected, abs=0.05)
    assert one(figures, "skew_ps") == pytest.approx(4.0, abs=0.1)


# Skew between the two switches of one channel is no quadrature error
def test_opposite_gates_moved_apart_cancel(tmp_path):
    figures, log = quadrature(tmp_path, skew_0=DELAY, skew_180=-DELAY)
    print(f"g0 late, g180 early: error_deg {one(figures, 'error_deg'):.4f}, skew_ps {one(figures, 'skew_ps'):.3f}")
    assert one(figures, "error_deg") == pytest.approx(0, abs=0.05)
    assert one(figures, "skew_ps") == pytest.approx(4.0, abs=0.1)


@pytest.mark.parametrize("widths", [(0.20, 0.22), (0.22, 0.20)])
def test_narrowest_pulse(tmp_path, widths):
    figures, log = quadrature(tmp_path, width_180=widths[0], width_270=widths[1])
    print(f"widths {widths}: pulse_width_pct {one(figures, 'pulse_width_pct'):.2f}")
    assert one(figures, "pulse_width_pct") == pytest.approx(20, abs=0.5)


def on_share(width, level, vdd=1.2):
    """Share of the period that an ideal pulse train of the stand-in spends above level."""
    return 100 * (width + EDGE * FRF * (1 - 2 * level / vdd))


def test_turn_on_level_follows_the_rf_node(tmp_path):
    for rf_level in (0.3, 0.5):
        figures, log = quadrature(tmp_path, rf_level=rf_level)
        print(f"rf_level {rf_level}: turn_on_v {one(figures, 'turn_on_v'):.4f}, "
              f"on_min_pct {one(figures, 'on_min_pct'):.3f}, on_max_pct {one(figures, 'on_max_pct'):.3f}")
        assert one(figures, "turn_on_v") == pytest.approx(rf_level + 0.45, abs=0.005)
        expected = on_share(0.25, rf_level + 0.45)
        assert one(figures, "on_min_pct") == pytest.approx(expected, abs=0.1)
        assert one(figures, "on_max_pct") == pytest.approx(expected, abs=0.1)


# A narrow and a wide pulse on different phases, in both placements
@pytest.mark.parametrize("narrow, wide", [("width_180", "width_270"), ("width_270", "width_0")])
def test_on_time_at_turn_on_level(tmp_path, narrow, wide):
    figures, log = quadrature(tmp_path, **{narrow: 0.22, wide: 0.28})
    level = one(figures, "turn_on_v")
    print(f"{narrow} 22%, {wide} 28%: on_min_pct {one(figures, 'on_min_pct'):.3f}, "
          f"on_max_pct {one(figures, 'on_max_pct'):.3f} at {level:.3f} V")
    assert one(figures, "on_min_pct") == pytest.approx(on_share(0.22, 0.75), abs=0.1)
    assert one(figures, "on_max_pct") == pytest.approx(on_share(0.28, 0.75), abs=0.1)


def test_stage_charges_and_power(tmp_path):
    figures, log = quadrature(tmp_path)
    amps = {name[5:]: value for name, value in LO.items() if name.startswith("amps_")}
    for stage, current in amps.items():
        charge = one(figures, f"q_{stage}_pc")
        print(f"{stage}: q {charge:.4f} pC, expected {1e12 * current / FRF:.4f}")
        assert charge == pytest.approx(1e12 * current / FRF, rel=0.002)
    print(f"power_logen_mw {one(figures, 'power_logen_mw'):.3f}")
    assert one(figures, "power_logen_mw") == pytest.approx(1.2e3 * sum(amps.values()), rel=0.002)


def test_replica_on_from_the_start_reports_nothing(tmp_path):
    figures, log = quadrature(tmp_path, rf_level=-0.4)
    print("replica on before the ramp starts:", sorted(figures))
    assert "on_min_pct" not in figures
    assert "on_max_pct" not in figures
    assert "turn_on_v" not in figures
    assert one(figures, "error_deg") == pytest.approx(0, abs=0.02)


# A gate whose low stays above the turn-on level is on all the time
def test_gate_held_above_the_level(tmp_path):
    figures, log = quadrature(tmp_path, floor_270=0.8)
    print(f"g270 low at 0.8 V: on_min_pct {one(figures, 'on_min_pct'):.2f}, "
          f"on_max_pct {one(figures, 'on_max_pct'):.2f}")
    assert one(figures, "on_min_pct") == pytest.approx(on_share(0.25, 0.75), abs=0.1)
    assert one(figures, "on_max_pct") == pytest.approx(100, abs=0.01)


# A dead gate gives no phase error and counts as never on
def test_dead_gate_reports_no_error(tmp_path):
    figures, log = quadrature(tmp_path, live_90=0)
    print("dead lo90:", sorted(figures))
    assert "error_deg" not in figures
    assert one(figures, "on_min_pct") == 0
    assert one(figures, "on_max_pct") == pytest.approx(on_share(0.25, 0.75), abs=0.1)
