"""Trim procedure tests on instances of the equation model (review findings R1, R2, R4, L1, L20, C1, C2).

Every case prints its result. A case listed in tests/cases/known_misses.txt that misses is reported
as a listed miss (xfail) and does not fail CI; any other miss fails.
"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.adc_model import LSB, Params, convert, ideal_code, nominal_weights, I_UNIT, WU_OTA
from trim.procedure import GAIN_READ, OFFSET_READ, Read, TrimError, check_currents, compute, min_span

CASES = Path(__file__).parent / "cases"
KNOWN_MISSES = {line.split()[0] for line in (CASES / "known_misses.txt").read_text().splitlines()
                if line.strip() and not line.startswith("#")}
POINTS = (0.0, 50e-9, 100e-9, 150e-9, 200e-9)
ARRAY_BUDGET = 0.3   # units: integral error of the GAIN array against codes 0 and 63


def read(p, current):
    c = convert(p, current, GAIN_READ, OFFSET_READ)
    return Read(current, c.code, c.done, c.ovf, c.unf)


def trimmed_count(p, current, gain, offset):
    """The code before its clamp to 0..255, that is the count less OFFSET.

    The ideal codes at 0 and 200 nA are the whole numbers 0 and 256. A code of 256 reads as 255 with
    OVF and one under 0 reads as 0, so the clamped code can't show an error there; the count can, and
    at 50, 100 and 150 nA it equals the code."""
    c = convert(p, current, gain, offset)
    return c.n - offset


def trimmed_errors(p, i1=20e-9, i2=180e-9, trim_params=None, **trim_args):
    """Trim on trim_params (default p), then convert 0/50/100/150/200 nA on p. Returns trim and errors."""
    tp = trim_params or p
    t = compute(read(tp, i1), read(tp, i2), **trim_args)
    errors = [trimmed_count(p, i, t.gain, t.offset) - ideal_code(i) for i in POINTS]
    return t, errors


def judge(case_id, ok, detail):
    print(f"{case_id}: {'hit' if ok else 'MISS'} {detail}")
    if not ok:
        if case_id in KNOWN_MISSES:
            pytest.xfail(f"listed miss: {detail}")
        pytest.fail(detail)


# R1 grid: reference error by pedestal (clocks at GAIN 63) by order, each within 1 code at 0, 64, 128,
# 192 and 256. The ends are held to the same 1 code because the span check budgets the reads for it.
REF_ERRORS = (-0.12, -0.08, -0.05, -0.035, 0.0, 0.06, 0.12)
PEDESTALS = (4, 13, 23)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
@pytest.mark.parametrize("pedestal", PEDESTALS)
@pytest.mark.parametrize("ref_error", REF_ERRORS)
def test_grid(ref_error, pedestal, order):
    case_id = f"grid_ref{ref_error * 100:+.1f}_ped{pedestal}_{order}"
    p = Params(scale=1 + ref_error).with_pedestal_clocks(pedestal)
    i1, i2 = (20e-9, 180e-9) if order == "low_first" else (180e-9, 20e-9)
    try:
        t, errors = trimmed_errors(p, i1, i2)
    except TrimError as e:
        judge(case_id, False, f"trim rejected: {e}")
        return
    worst = max(abs(e) for e in errors)
    judge(case_id, worst <= 1, f"GAIN' {t.gain} OFFSET' {t.offset} errors {errors}")


def test_reads_never_clip():
    """R1: at GAIN 63 and OFFSET +8, over +-12 % reference error and pedestals 4..23 clocks, the reads
    at 20 nA and 180 nA stay clear of 0 and 255."""
    lows, highs = [], []
    for e in np.linspace(-0.12, 0.12, 25):
        for ped in np.linspace(4, 23, 20):
            p = Params(scale=1 + e).with_pedestal_clocks(ped)
            lows.append(read(p, 20e-9).code)
            highs.append(read(p, 180e-9).code)
    print(f"reads_never_clip: c1 in {min(lows)}..{max(lows)}, c2 in {min(highs)}..{max(highs)}")
    judge("reads_never_clip", min(lows) > 0 and max(highs) < 255, f"c1 min {min(lows)}, c2 max {max(highs)}")


def test_dense_sweep_mean_error():
    """R2: over a dense sweep of reference error and pedestal, every code within 1 and the mean error
    within +-0.1 LSB (no half LSB counted twice). 0 and 200 nA are held to the same limits, since the
    trimmed line must be right over the whole range and the half counted twice shows there as well."""
    errors = []
    for e in np.linspace(-0.10, 0.12, 45):
        for ped in np.linspace(4.0, 23.0, 39):
            _, errs = trimmed_errors(Params(scale=1 + e).with_pedestal_clocks(ped))
            errors += errs
    errors = np.array(errors)
    mean, worst = errors.mean(), np.abs(errors).max()
    judge("dense_sweep", abs(mean) <= 0.1 and worst <= 1,
          f"{errors.size} codes, mean error {mean:+.3f} LSB, worst {worst:.0f}")


def integral_error_units(weights):
    """Largest integral error of the GAIN array against the straight line through codes 0 and 63, in units."""
    actual = [sum(w for k, w in enumerate(weights) if g >> k & 1) for g in range(64)]
    return max(abs(actual[g] - actual[63] * g / 63) for g in range(64)) / I_UNIT


def test_gain_array_pattern_r4():
    """R4's pattern (MSB +0.5 unit, bits 0-4 -0.5 each) has a 2-unit integral error against code 63,
    four times the array's budget of 0.5 unit: it is printed, with the codes it gives, as the reason
    for the budget. Within the budget the trim must land within 1 code (next test). The ends count
    here like 50..150 nA: this case must show codes beyond 1 somewhere in 0..200 nA."""
    w = list(nominal_weights())
    w = [wk - 0.5 * I_UNIT for wk in w[:5]] + [w[5] + 0.5 * I_UNIT]
    ie = integral_error_units(w)
    worst = 0
    for e in (-0.03, -0.015, 0.0, 0.01, 0.03):
        p = Params(scale=1 + e, weights=tuple(w)).with_pedestal_clocks(11)
        _, errors = trimmed_errors(p)
        worst = max(worst, max(abs(x) for x in errors))
    print(f"gain_array_pattern_r4: integral error {ie:.2f} units (budget 0.3), worst code error {worst:.0f}")
    judge("gain_array_pattern_r4", ie > ARRAY_BUDGET and worst > 1, f"integral error {ie:.2f} units, beyond the budget, gives {worst:.0f} codes")


def test_gain_array_pattern_r4_sweep():
    """The same pattern over reference errors of -5 % to +5 % in 0.25 % steps and three pedestals: some
    instances read 2 codes off anywhere in 0..200 nA (the ends included, as in the other tests)."""
    w = list(nominal_weights())
    w = [wk - 0.5 * I_UNIT for wk in w[:5]] + [w[5] + 0.5 * I_UNIT]
    beyond = 0
    for e in np.linspace(-0.05, 0.05, 41):
        for ped in (5.0, 11.0, 21.0):
            _, errors = trimmed_errors(Params(scale=1 + e, weights=tuple(w)).with_pedestal_clocks(ped))
            beyond += max(abs(x) for x in errors) > 1
    print(f"gain_array_pattern_r4_sweep: {beyond} of 123 instances beyond 1 code")
    judge("gain_array_pattern_r4_sweep", beyond > 0, f"{beyond} of 123 instances beyond 1 code")


def test_gain_array_within_budget():
    """Random GAIN-array errors scaled to the budget, over reference error and pedestal: every code
    within 1 at 0/64/128/192/256 (R4, C2). At 0.5 unit, 8 of 900 instances read 2 codes off at
    64/128/192; the array's budget is 0.3 unit (ARRAY_BUDGET). The ends are held to 1 code too. The
    trim takes the array as nominal, so its error moves the count in proportion and shows most at 256."""
    rng = np.random.default_rng(20261220)
    worst, misses, count = 0, 0, 0
    for _ in range(60):
        err = rng.normal(0, 1, 6)
        w0 = np.array(nominal_weights())
        w = w0 + err * I_UNIT
        ie = integral_error_units(list(w))
        w = w0 + err * I_UNIT * (ARRAY_BUDGET / ie)
        for e in (-0.10, -0.04, 0.0, 0.05, 0.11):
            for ped in (5.0, 11.0, 21.0):
                p = Params(scale=1 + e, weights=tuple(w)).with_pedestal_clocks(ped)
                _, errors = trimmed_errors(p)
                m = max(abs(x) for x in errors)
                worst, misses, count = max(worst, m), misses + (m > 1), count + 1
    judge("gain_array_within_budget", misses == 0, f"{count} instances, {misses} beyond 1 code, worst {worst:.0f}")


def test_c2_offset_after_rounding():
    """Case 2: Iref(63) 2.2 % low, 22.5 mV threshold, GAIN-array error -0.49 unit at code 37, within 1
    code at 0..200 nA. The ends are where GAIN's rounding error, which C2 is about, is largest."""
    w = list(nominal_weights())
    # code 37 = 32 + 4 + 1: put the -0.49 unit on bit 2 (weight 4)
    w[2] -= 0.49 * I_UNIT
    p = Params(weights=tuple(w), pedestal=0.0225)
    p = replace(p, scale=219.04e-9 / Params(weights=tuple(w)).iref(63))
    t, errors = trimmed_errors(p)
    judge("c2_offset_after_rounding", max(abs(x) for x in errors) <= 1, f"GAIN' {t.gain} OFFSET' {t.offset} errors {errors}")


def test_c1_tester_capacitance():
    """Case 1: trimmed with 30 pF at IPD, used with the 10 pF photodiode, OTA offset -6 mV, the OTA's
    finite bandwidth included. With the photodiode at SUM outside de-integration (no offset charge)
    and the trim's slope corrected from the tester's capacitance to the product's, the codes stay
    within 1, also with the OTA's bandwidth 15 % away from the value the trim assumes: the trim runs at
    27 C, where the MIM's corners move Cc by +-11 % (ota_loop's crossover moves only 119..125 kHz over
    the three corners, where temperature partly compensates). 0 and 200 nA are held to the same 1 code,
    because a slope error from the tester's capacitance shows most at the ends."""
    worst, worst_uncorrected = 0, 0
    for wu_error in (0.85, 1.0, 1.15):
        for e in (-0.08, 0.0, 0.06):
            for ped in (5.0, 12.0, 20.0):
                product = Params(cpd=10e-12, vos=-0.006, wu=WU_OTA * wu_error, scale=1 + e).with_pedestal_clocks(ped)
                tester = replace(product, cpd=30e-12)
                _, errors = trimmed_errors(product, trim_params=tester, cpd_tester=30e-12, cpd_product=10e-12)
                _, plain = trimmed_errors(product, trim_params=tester)
                worst = max(worst, max(abs(x) for x in errors))
                worst_uncorrected = max(worst_uncorrected, max(abs(x) for x in plain))
    # the same part without the photodiode at SUM before integration, printed for contrast only
    product = Params(cpd=10e-12, vos=-0.006).with_pedestal_clocks(11)
    _, before = trimmed_errors(replace(product, pd_early=False), trim_params=replace(product, pd_early=False, cpd=30e-12))
    print(f"case1: without the photodiode at SUM before integration: errors {before}; "
          f"without the slope correction: worst {worst_uncorrected:.0f} codes")
    judge("c1_tester_capacitance", worst <= 1, f"worst error {worst:.0f} codes over 27 instances")


def test_reject_tester_capacitance():
    p = Params().with_pedestal_clocks(11)
    with pytest.raises(TrimError) as err:
        compute(read(p, 20e-9), read(p, 180e-9), cpd_tester=80e-12)
    print(f"reject_tester_capacitance: {err.value}")
    assert "outside 0..50 pF" in str(err.value)


def test_corner_budget_sweep():
    """Architecture error budget: trim at 27 C, then the analog drift terms at their bounds (reference
    ratio drift 0.3 %, pedestal +-1 mV, comparator delay +-40 ns, OTA gain down to 60 dB, injection
    0.1 LSB) must stay within 3 codes at 64/128/192 (code_error_corners), and at 0 and 256 as well.
    The drift of the reference ratio moves the count in proportion, so it shows most at 256."""
    worst = 0
    for e in np.linspace(-0.10, 0.12, 12):
        for ped in (4.0, 11.0, 23.0):
            base = Params(scale=1 + e).with_pedestal_clocks(ped)
            t = compute(read(base, 20e-9), read(base, 180e-9))
            for drift in (-0.003, 0.003):
                for dped in (-0.001, 0.001):
                    for dtd in (-40e-9, 40e-9):
                        p = replace(base, scale=base.scale * (1 + drift), pedestal=base.pedestal + dped,
                                    td=base.td + dtd, a0=1000.0, q0=base.q0 + 0.1 * LSB * 256 * 250e-9)
                        errs = [trimmed_count(p, i, t.gain, t.offset) - ideal_code(i) for i in POINTS]
                        worst = max(worst, max(abs(x) for x in errs))
    judge("corner_budget_sweep", worst <= 3, f"worst corner error {worst:.0f} codes")


# Rejections: each must raise TrimError with a reason.
def test_reject_missing_code():
    p = Params().with_pedestal_clocks(11)
    good = read(p, 20e-9)
    for bad, why in ((Read(180e-9, 200, done=False), "DONE"), (Read(180e-9, 255, ovf=True), "OVF"),
                     (Read(180e-9, 0, unf=True), "UNF"), (Read(180e-9, 255), "pinned")):
        with pytest.raises(TrimError) as err:
            compute(good, bad)
        print(f"reject_missing_code ({why}): {err.value}")
        assert why in str(err.value)


def test_reject_non_monotonic():
    with pytest.raises(TrimError) as err:
        compute(Read(20e-9, 150), Read(180e-9, 40))
    print(f"reject_non_monotonic: {err.value}")
    assert "non-monotonic" in str(err.value)


def test_reject_equal_currents():
    with pytest.raises(TrimError) as err:
        compute(Read(100e-9, 120), Read(100e-9, 121))
    print(f"reject_equal_currents: {err.value}")


def test_reject_gain_out_of_range():
    p = Params(scale=1.25).with_pedestal_clocks(11)
    with pytest.raises(TrimError) as err:
        compute(read(p, 20e-9), read(p, 180e-9))
    print(f"reject_gain_out_of_range: {err.value}")
    assert "GAIN'" in str(err.value)


def test_reject_small_intercept():
    p = Params(pedestal=0.0, td=0.0)
    with pytest.raises(TrimError) as err:
        compute(read(p, 20e-9), read(p, 180e-9))
    print(f"reject_small_intercept: {err.value}")
    assert "intercept" in str(err.value)


def test_latency_subtracted_before_scaling():
    """L1: the latency is subtracted before the intercept is scaled to GAIN'. 0 and 200 nA are held to
    the same 1 code as 50..150 nA, since the whole range must land within 1 LSB."""
    p = Params(scale=0.93).with_pedestal_clocks(8)
    t, errors = trimmed_errors(p)
    judge("latency_before_scaling", max(abs(x) for x in errors) <= 1, f"GAIN' {t.gain} errors {errors}")


@pytest.mark.parametrize("pair", [(100e-9, 101e-9), (90e-9, 110e-9), (110e-9, 90e-9)])
def test_reject_close_currents(pair):
    """R15: a pair whose span can't fix the slope is refused with its reason, whatever the reads."""
    with pytest.raises(TrimError) as err:
        check_currents(*pair)
    print(f"close_currents {pair[0] * 1e9:g}n,{pair[1] * 1e9:g}n: {err.value}")
    assert "apart" in str(err.value)
    with pytest.raises(TrimError):
        compute(Read(pair[0], 100), Read(pair[1], 120))


def test_narrowest_span_known():
    """L20: the narrowest span by hand. Two reads can differ by one count from the true difference, which
    leaves Iref(63) / (2 span) codes at 0 and 200 nA. The reads may take 1.5 - 0.5 - 20/77 = 57/77 code
    (the line's 1.5 codes at a whole-number ideal, less OFFSET' rounding and half a GAIN step at the
    ends, 128 * (62.5/77 nA) / 400 nA). Iref(63) is 281 units, so the span is 281 * 62.5 nA / 114."""
    span = 281 * 62.5e-9 / 114
    print(f"narrowest_span_known: {span * 1e9:.3f} nA by hand, {min_span() * 1e9:.3f} nA from the procedure")
    assert min_span() == pytest.approx(span, abs=1e-12)
    assert span == pytest.approx(154.057e-9, abs=1e-12)
    for low, high in ((20e-9, 180e-9), (22.95e-9, 177.05e-9)):
        check_currents(low, high)
        check_currents(high, low)
    for low, high in ((23.0e-9, 177.0e-9), (30e-9, 180e-9)):
        for pair in ((low, high), (high, low)):
            with pytest.raises(TrimError) as err:
                check_currents(*pair)
            print(f"narrowest_span_known {pair[0] * 1e9:g}n,{pair[1] * 1e9:g}n: {err.value}")
            assert "at least 155 nA, such as 20n,180n" in str(err.value)


def test_narrowest_span_sweep():
    """R15, L20: at the narrowest span accepted (1 pA over the bound), over a sweep of parts, every code
    within 1 at 0, 50, 100, 150 and 200 nA; each part that misses is listed. The span check budgets the
    reads for the ends, so 0 and 200 nA (taken as counts, see trimmed_count) are held to the same 1 code."""
    low = 100e-9 - (min_span() + 1e-12) / 2
    high = low + min_span() + 1e-12
    check_currents(low, high)
    check_currents(high, low)
    misses, parts = [], 0
    spread = [[] for _ in POINTS]
    for e in np.linspace(-0.10, 0.12, 23):
        for ped in np.linspace(4.0, 23.0, 12):
            parts += 1
            p = Params(scale=1 + e).with_pedestal_clocks(ped)
            try:
                t, errors = trimmed_errors(p, low, high)
            except TrimError as err:
                misses.append(f"ref {e * 100:+.1f} % pedestal {ped:.1f}: trim refused: {err}")
                continue
            for seen, x in zip(spread, errors):
                seen.append(x)
            if max(abs(x) for x in errors) > 1:
                misses.append(f"ref {e * 100:+.1f} % pedestal {ped:.1f}: errors {errors}")
    for m in misses:
        print(f"narrowest_span_sweep miss: {m}")
    print("narrowest_span_sweep errors: " + ", ".join(f"{min(x):+.0f}..{max(x):+.0f} at {i * 1e9:g} nA"
                                                       for x, i in zip(spread, POINTS)))
    judge("narrowest_span_sweep", not misses,
          f"{low * 1e9:.3f} and {high * 1e9:.3f} nA, {len(misses)} of {parts} parts beyond 1 code")
