"""The co-simulation's count check (benches/adcsim.py) on made-up comparator events."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adcsim  # noqa: E402
from adcsim import TCLK, Scenario, SimError, check_count, trip_time  # noqa: E402

T_DEINT = 100 * TCLK + 2e-9          # phase line 2 ns after the edge that starts DEINT


def events(rises, falls):
    values = {"t_deint1": T_DEINT}
    for k, t in enumerate(rises, 1):
        values[f"t_rise1_{k}"] = t
    for k, t in enumerate(falls, 1):
        values[f"t_fall1_{k}"] = t
    return values


def test_trip_is_first_rise_held_across_an_edge():
    trip = 100 * TCLK + 40.3 * TCLK
    assert trip_time(events([trip], []), 1) == trip


def test_short_kick_is_not_a_trip():
    kick, trip = T_DEINT + 0.1 * TCLK, 100 * TCLK + 40.3 * TCLK
    assert trip_time(events([kick, trip], [kick + 0.2 * TCLK]), 1) == trip


def test_pulse_across_an_edge_is_a_trip():
    rise = 100 * TCLK + 3.9 * TCLK
    assert trip_time(events([rise, rise + 2 * TCLK], [rise + 0.2 * TCLK]), 1) == rise


def test_count_matches_trip():
    s = Scenario("case", ipd=[(0, 0)], offset=0)
    trip = 100 * TCLK + 40.3 * TCLK
    check_count(s, events([trip], []), 1, 41 + adcsim.LATENCY, 0)
    with pytest.raises(SimError):
        check_count(s, events([trip], []), 1, 40 + adcsim.LATENCY, 0)
    with pytest.raises(SimError):
        check_count(s, events([trip], []), 1, 42 + adcsim.LATENCY, 0)


def test_kick_alone_must_time_out():
    s = Scenario("case", ipd=[(0, 0)], offset=0)
    kick = T_DEINT + 0.1 * TCLK
    check_count(s, events([kick], [kick + 0.2 * TCLK]), 1, 255, 1)
    with pytest.raises(SimError):
        check_count(s, events([kick], [kick + 0.2 * TCLK]), 1, 3, 0)


def test_flagged_conversion_is_not_counted():
    s = Scenario("case", ipd=[(0, 0)], offset=0)
    trip = 100 * TCLK + 40.3 * TCLK
    check_count(s, events([trip], []), 1, 255, 1)
