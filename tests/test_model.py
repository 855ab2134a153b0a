"""The real-value model against its own equations, the parameter map of its block benches, and the
noise bench's weighted integrals."""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockparams  # noqa: E402
import noise  # noqa: E402
from adcsim import SimError  # noqa: E402
from model.adc_model import (DEINT_MAX, LSB, M_INT, WU_OTA, Params, convert, crossing,  # noqa: E402
                             linearity, transition_levels)


def steady_state_x(p, iin, gain):
    """The closed form of a conversion once the OTA has settled (the equation model)."""
    q_in = (iin + p.leak) * M_INT * p.tclk
    q = q_in - p.cpd * (q_in / p.cint / p.a0 + iin / (p.cint * p.wu)) + p.q0 + p.q_edge + iin * p.ron * p.cint
    return (q / p.cint + p.pedestal) * p.cint / ((p.iref(gain) - p.leak) * p.tclk) + p.td / p.tclk


@pytest.mark.parametrize("iin", [0.5e-9, 50e-9, 128e-9, 199e-9])
def test_per_clock_model_meets_its_closed_form(iin):
    p = Params(wu=WU_OTA, a0=20000, q0=1e-15, q_edge=8e-15, leak=-0.6e-12, ron=3.4e3)
    assert crossing(p, iin, 26) == pytest.approx(steady_state_x(p, iin, 26), abs=2e-3)


def test_static_ota_needs_no_bandwidth():
    p = Params(a0=1e9)
    assert crossing(p, 100e-9, 32) == pytest.approx(steady_state_x(replace(p, wu=math.inf), 100e-9, 32), abs=1e-6)


def test_time_out_and_flags():
    p = Params()
    over = convert(p, 300e-9, 32, 0)
    assert (over.code, over.ovf, over.n) == (255, True, DEINT_MAX)
    zero = convert(p.with_pedestal_clocks(2, gain=32), 0.0, 32, 0)
    assert zero.unf


@pytest.mark.parametrize("gain,offset", [(64, 0), (-1, 0), (32, 64), (32, -65)])
def test_settings_out_of_range_are_refused(gain, offset):
    with pytest.raises(ValueError):
        convert(Params(), 100e-9, gain, offset)


def test_measured_table_replaces_the_weights():
    table = tuple(177e-9 + g * 0.8e-9 for g in range(64))
    p = Params(iref_table=table)
    assert p.iref(0) == table[0] and p.iref(63) == table[63]


def test_noise_draw_moves_the_trip_by_its_charge():
    p = Params(noise=10e-15)
    shift = crossing(p, 100e-9, 32, 1.0) - crossing(p, 100e-9, 32)
    assert shift == pytest.approx(10e-15 / (p.iref(32) * p.tclk), rel=1e-6)


def test_linearity_of_a_known_bow():
    levels = [(k + 0.5 + 0.3 * math.sin(math.pi * k / 254)) * LSB for k in range(255)]
    inl, dnl = linearity(levels)
    assert max(abs(v) for v in inl) == pytest.approx(0.3, abs=1e-3)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert len(dnl) == 254


def test_ideal_model_has_no_inl():
    p = Params(a0=1e9).with_pedestal_clocks(11, gain=32)
    levels = transition_levels(p, 32, 13)
    assert None not in levels
    inl, _ = linearity(levels)
    assert max(abs(v) for v in inl) < 0.01


def test_parameters_from_block_bench_figures():
    figures = {
        "ota_loop": {"dc_gain_db": 80.0, "a0_lo_db": 60.0, "ugf_khz": 100.0},
        "iref_gain": {f"iref_g{g:02d}_na": 177.0 + 0.8 * g for g in range(64)},
        "cmp_threshold": {"threshold_mv": 29.0},
        "cmp_delay": {"delay_ns": 200.0},
        "switch_ron": {"ron_rst_kohm_t": 3.5},
        "charge": {"cint_pf": 21.0, "q_rst_fc": 1.0, "q_edge_fc": 8.0, "leak_pa": -0.5},
    }
    p = blockparams.params_from(figures)
    assert p.a0 == pytest.approx(1e4) and p.a0_low == pytest.approx(1e3)
    assert p.wu == pytest.approx(2 * math.pi * 1e5 * 31 / 21)
    assert p.iref(63) == pytest.approx(227.4e-9)
    assert (p.pedestal, p.td, p.ron) == pytest.approx((0.029, 200e-9, 3500))
    assert (p.cint, p.q0, p.q_edge, p.leak) == pytest.approx((21e-12, 1e-15, 8e-15, -0.5e-12))
    assert blockparams.table_inl_units(p) == pytest.approx(0, abs=1e-9)


def test_noise_weightings_meet_known_integrals():
    noise.check_integrals()


def test_garbled_spectrum_is_an_error(tmp_path):
    (tmp_path / "spectrum.txt").write_text("1 2\n3 nan\n")
    with pytest.raises(SimError):
        noise.read_spectrum(tmp_path / "spectrum.txt")
    with pytest.raises(SimError):
        noise.read_spectrum(tmp_path / "missing.txt")


def test_white_window_scales_with_period():
    f = np.geomspace(noise.F_LOW, noise.F_HIGH, noise.SWEEP_POINTS)
    white = np.ones_like(f)
    a = noise.weighted_power(f, white, "window", 50e-6)
    b = noise.weighted_power(f, white, "window", 100e-6)
    assert b / a == pytest.approx(2, rel=0.01)


def test_levels_in_range():
    """Steps below 0 nA are left out at the bottom; a gap anywhere else, or no step at all, fails."""
    from model.adc_model import levels_in_range
    first, rest = levels_in_range([None, None, 1e-9, 2e-9, 3e-9])
    print(f"levels_in_range: first code {first}, {len(rest)} levels")
    assert first == 3 and rest == [1e-9, 2e-9, 3e-9]
    assert levels_in_range([1e-9, 2e-9])[0] == 1
    with pytest.raises(ValueError):
        levels_in_range([None, 1e-9, None, 3e-9])
    with pytest.raises(ValueError):
        levels_in_range([None, None])
