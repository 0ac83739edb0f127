"""Known-answer tests of the quadrature_rx bench, on an ideal receiver"""
import pytest

import benchrun
from benchrun import one

FRF = 3.5e9
PERIOD = 1 / FRF
DELAY = 4e-12
LO = {"skew_0": 0, "skew_90": 0, "skew_180": 0, "skew_270": 0, "late_0": 0, "t_late": 1,
      "place_90": 0.25, "place_270": 0.75, "live_90": 1, "amps_logen": 10e-3}
REVERSED = {"place_90": 0.75, "place_270": 0.25}
# The second window starts 146 periods in. The lo0 pulses lie in the middle of each period,
# so the switch 0.2 period later falls where both of its trains are low.
SECOND_WINDOW = 146.2 * PERIOD


def quadrature_rx(tmp_path, **changes):
    params = dict(LO, **changes)
    hints = {".include bench/start.inc": "* the ideal receiver needs no operating-point hints"}
    return benchrun.run("quadrature_rx", tmp_path, hints, params=params, cells="tests/cases/rx_lo_ideal.spice")


def degrees(delay):
    return 360 * delay * FRF


def test_ideal_lo_has_no_error(tmp_path):
    figures, log = quadrature_rx(tmp_path)
    print(f"ideal: error_deg {one(figures, 'error_deg'):.4f}, drift_deg {one(figures, 'drift_deg'):.4f}")
    assert one(figures, "error_deg") == pytest.approx(0, abs=0.02)
    assert one(figures, "drift_deg") == pytest.approx(0, abs=0.02)


# Delay Q or I in either sense of rotation, and the error is the delay's phase
@pytest.mark.parametrize("late, order", [
    (("skew_90", "skew_270"), {}),
    (("skew_0", "late_0", "skew_180"), {}),
    (("skew_90", "skew_270"), REVERSED),
    (("skew_0", "late_0", "skew_180"), REVERSED),
])
def test_delayed_channel_gives_its_phase(tmp_path, late, order):
    changes = dict(order, **{name: DELAY for name in late})
    figures, log = quadrature_rx(tmp_path, **changes)
    expected = degrees(DELAY)
    print(f"{late} late by 4 ps, {order or 'normal order'}: error_deg {one(figures, 'error_deg'):.4f}, "
          f"expected {expected:.4f}")
    assert one(figures, "error_deg") == pytest.approx(expected, abs=0.05)


# One gate alone moves its channel's fundamental by half its own delay
@pytest.mark.parametrize("order", [{}, REVERSED])
def test_one_late_gate_gives_half(tmp_path, order):
    figures, log = quadrature_rx(tmp_path, skew_0=DELAY, late_0=DELAY, **order)
    expected = degrees(DELAY) / 2
    print(f"g0 late by 4 ps, {order or 'normal order'}: error_deg {one(figures, 'error_deg'):.4f}, "
          f"expected {expected:.4f}")
    assert one(figures, "error_deg") == pytest.approx(expected, abs=0.05)


# The worse of the two windows is reported, whichever comes first
@pytest.mark.parametrize("first, second", [(DELAY, DELAY / 2), (DELAY / 2, DELAY)])
def test_worse_window(tmp_path, first, second):
    figures, log = quadrature_rx(tmp_path, skew_0=first, late_0=second, t_late=SECOND_WINDOW)
    expected = degrees(max(first, second)) / 2
    change = degrees(abs(first - second)) / 2
    print(f"g0 late by {first * 1e12:.0f} then {second * 1e12:.0f} ps: error_deg "
          f"{one(figures, 'error_deg'):.4f}, expected {expected:.4f}; drift_deg "
          f"{one(figures, 'drift_deg'):.4f}, expected {change:.4f}")
    assert one(figures, "error_deg") == pytest.approx(expected, abs=0.05)
    assert one(figures, "drift_deg") == pytest.approx(change, abs=0.05)


# Skew between the two switches of one channel is no quadrature error
def test_opposite_gates_moved_apart_cancel(tmp_path):
    figures, log = quadrature_rx(tmp_path, skew_0=DELAY, late_0=DELAY, skew_180=-DELAY)
    print(f"g0 late, g180 early: error_deg {one(figures, 'error_deg'):.4f}")
    assert one(figures, "error_deg") == pytest.approx(0, abs=0.05)


def test_logen_power(tmp_path):
    figures, log = quadrature_rx(tmp_path, amps_logen=12e-3)
    print(f"12 mA: power_logen_mw {one(figures, 'power_logen_mw'):.4f}, expected 14.4")
    assert one(figures, "power_logen_mw") == pytest.approx(14.4, rel=0.003)


# A dead gate leaves its channel's angle unchanged, so the bench must refuse it
def test_dead_gate_reports_no_error(tmp_path):
    figures, log = quadrature_rx(tmp_path, live_90=0)
    print("dead lo90:", sorted(figures))
    assert "error_deg" not in figures
    assert "drift_deg" not in figures
    assert "a gate did not swing" in log
