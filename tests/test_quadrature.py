"""Known-answer tests of the quadrature bench, on an ideal LO stand-in"""
import pytest

import benchrun

FRF = 3.5e9
DELAY = 4e-12
LO = {"skew_0": 0, "skew_90": 0, "skew_180": 0, "skew_270": 0,
      "width_0": 0.25, "width_90": 0.25, "width_180": 0.25, "width_270": 0.25,
      "place_90": 0.25, "place_270": 0.75, "live_90": 1}
REVERSED = {"place_90": 0.75, "place_270": 0.25}


def quadrature(tmp_path, **changes):
    params = dict(LO, **changes)
    hints = {".include bench/core_start.inc": "* the ideal core needs no operating-point hints"}
    return benchrun.run("quadrature", tmp_path, hints, params=params, cells="tests/cases/lo_ideal.spice")


def one(figures, name):
    assert name in figures, f"no figure {name}"
    assert len(figures[name]) == 1, f"{name} printed {len(figures[name])} times"
    return figures[name][0]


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


def test_dead_gate_reports_nothing(tmp_path):
    figures, log = quadrature(tmp_path, live_90=0)
    print("dead lo90:", sorted(figures))
    assert "error_deg" not in figures
