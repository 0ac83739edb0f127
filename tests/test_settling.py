"""Known answers of the settling record"""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import settling  # noqa: E402


def test_settle_read_from_log():
    assert settling.settle_ns("level at 10 ns: -60 dBV\nsettle_ns = 70\n") == 70


@pytest.mark.parametrize("text", ["", "settle_ns = 70\nsettle_ns = 80\n", "settle_ns = seventy\n", "settle_ns = 0\n", "settle_ns = 130\n"])
def test_settle_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        settling.settle_ns(text)


@pytest.mark.parametrize("settle, clock, expected", [
    (110, 100, 12),   # strobe rises 110 ns after the change
    (111, 100, 13),
    (110, 10, 3),     # 100 ns is short by 10 ns
    (40, 25, 2),
    (5, 10, 2),       # 1 would be taken as 2
])
def test_least_hold_count(settle, clock, expected):
    print(f"{settle} ns at {clock} MHz: {settling.least_hold_count(settle, clock)}, expected {expected}")
    assert settling.least_hold_count(settle, clock) == expected


def test_least_hold_count_over_range_fails():
    with pytest.raises(ValueError):
        settling.least_hold_count(3000, 100)


def test_record_names_slowest_corner_in_either_order():
    for settles in ({"typ": 70, "slow_hot": 120}, {"typ": 120, "slow_hot": 70}):
        text = settling.record(settles, {}, "signoff sim X settling", "2026-12-20")
        slowest = max(settles, key=settles.get)
        assert f"The slowest corner is {slowest} at 120 ns" in text
        assert "| 100 | 13 | 120 |" in text
