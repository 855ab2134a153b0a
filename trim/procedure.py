"""Production trim of the unattended-rssi-adc.

The tester sets GAIN = 63 and OFFSET = +8 (R1: neither read can clip over +-12 % of reference error
and +-4 sigma of pedestal), forces two currents I1 and I2 (in either order) and reads two codes. From
the reads:

    N_i   = c_i + 8 - L                      counts less the controller's latency (L1)
    s     = (N_2 - N_1) / (I_2 - I_1)        clocks per ampere at GAIN 63
    P     = N_1 - s * I_1                    intercept (pedestal and delay), in clocks at GAIN 63
    GAIN' = round(((I_fixed + 63 * I_unit) * s / s_ideal - I_fixed) / I_unit),  s_ideal = 256 / 200 nA
            with Iref(GAIN) = I_fixed + GAIN * I_unit = 177 nA + GAIN * 0.812 nA (model/adc_model.py)

The offset is computed after GAIN' is rounded (C2): at GAIN' the slope and the pedestal scale by
r = Iref(63) / Iref(GAIN') (nominal weights), and OFFSET' puts the predicted count right at mid-scale
(100 nA, code 128), so that GAIN's rounding error splits evenly over the range:

    OFFSET' = round(s * r * I_mid + (P - 1/2 - d) * r + d + 1/2 + L - 128),   d = td / Tclk

with no added half LSB (R2): a count is ceil(x), x + 1/2 on average, so the half is kept once. The half
and the comparator delay d are taken out of P before the scaling by r and put back after, since they
are a count and a time, not part of the pedestal's voltage (L11).

The tester's capacitance at IPD (C1). To ramp OUT at Iin/Cint the OTA needs (Iin/Cint)/wu at SUM, and
that charge on the capacitance at IPD never reaches Cint: a gain loss of Cpd * k_cpd, with
k_cpd = 1/(Cint wu T_int) (0.065 % per pF at tt). The slope is corrected from the tester's capacitance
to the product's:

    s_product = s * (1 - k_cpd * C_product) / (1 - k_cpd * C_tester)

wu is the OTA's unity-gain frequency at the trim's conditions (L11). The tester's capacitance is
allowed from 0 to 50 pF. The photodiode's offset charge needs no term: the controller settles the
capacitance at IPD to SUM's level in the last clocks of RESET.

Before any read, a pair of currents too close to fix the slope is refused (R15). Each read is
quantized to one count and can lie up to half a count from its mean, so the difference of two reads
can be off by up to one count. Spread over the span it tilts the trimmed line about the mid-scale point
where OFFSET' is set. For a pair centred on 100 nA the reads also shift that point by their mean error,
and at 0 and at 200 nA the shift and the tilt together stay within (spans up to 200 nA)

    e = 1 * Iref(63) / (2 * |I_2 - I_1|)     codes

Half a code would ask for a span of Iref(63), 228 nA, wider than the input range. The reads' share is
taken from the 1 LSB the trim must land within instead. At a whole-number ideal (0, 64, ... 256) the
code is within 1 while the trimmed line is within 1.5 codes. OFFSET' rounding takes half a code of
that (L6) and GAIN' rounding half a step, I_unit / 2 of 200 nA or 20/77 code at the ends, which leaves

    e_max = 1.5 - 0.5 - 128 * I_unit / 400 nA = 57/77 = 0.74 code

and a span of at least Iref(63) / (2 * e_max) = 154.06 nA. The figures are for the nominal reference
and a GAIN' within the array. A pair off centre that still straddles 100 nA adds up to half a count.

Rejections (each says why): a read without DONE, with OVF or UNF, or pinned at 0 or 255; equal
currents; a non-monotonic pair (the larger current must give the larger code); an intercept under
4 clocks (the pedestal is gone: codes near zero would read UNF, R8); GAIN' more than one step outside
0..63 (within one step it is clamped to the end, since the reads' quantization alone can put it
there); OFFSET' outside -64..63.
"""

import math
from dataclasses import dataclass

from model.adc_model import CINT, CPD, I_FIXED, I_UNIT, LATENCY, M_INT, TCLK, TD_CMP, WU_OTA

GAIN_READ = 63
OFFSET_READ = 8
S_IDEAL = 256 / 200e-9
I_MID = 100e-9
CODE_MID = 128
MIN_INTERCEPT = 4.0
MAX_TESTER_CPD = 50e-12
READ_DIFFERENCE = 1.0     # counts, the worst error in the difference of two reads
GAIN_ROUNDING = 128 * (I_UNIT / 2) / 200e-9     # codes at 0 and 200 nA, half a GAIN step
MAX_SLOPE_ERROR = 1.5 - 0.5 - GAIN_ROUNDING     # codes at 0 and 200 nA from the reads' quantization


def gain_loss_per_farad(wu):
    """The gain lost per farad at IPD for an OTA of unity-gain angular frequency wu, 1/F."""
    return 1 / (CINT * wu * M_INT * TCLK)



class TrimError(ValueError):
    """The trim can't be computed from these reads; the message says why."""


@dataclass(frozen=True)
class Read:
    current: float     # A, forced into IPD
    code: int
    done: bool = True
    ovf: bool = False
    unf: bool = False


@dataclass(frozen=True)
class Trim:
    gain: int
    offset: int
    slope: float       # clocks per ampere at GAIN 63
    intercept: float   # clocks at GAIN 63, latency removed
    gain_exact: float


def iref_nominal(gain):
    return I_FIXED + gain * I_UNIT


def slope_error_codes(i_a, i_b):
    """The trimmed error at 0 and 200 nA that the reads' quantization can leave, in codes (R15)."""
    return READ_DIFFERENCE * iref_nominal(GAIN_READ) / (2 * abs(i_b - i_a))


def min_span():
    """The narrowest span of trim currents that check_currents accepts, in amperes."""
    return READ_DIFFERENCE * iref_nominal(GAIN_READ) / (2 * MAX_SLOPE_ERROR)


def check_currents(i_a, i_b):
    """Refuses, before anything is read, a pair of trim currents whose span lets the reads'
    quantization leave more than MAX_SLOPE_ERROR codes at 0 and 200 nA."""
    if i_a == i_b:
        raise TrimError("the two trim currents are equal: no slope can be fitted")
    error = slope_error_codes(i_a, i_b)
    if error > MAX_SLOPE_ERROR:
        raise TrimError(f"the trim currents {i_a * 1e9:g} nA and {i_b * 1e9:g} nA are {abs(i_b - i_a) * 1e9:g} nA "
                        f"apart: the reads' quantization could leave {error:.3f} codes of error at 0 and 200 nA, "
                        f"more than {MAX_SLOPE_ERROR:.3f}; use a span of at least {math.ceil(min_span() * 1e9)} nA, "
                        "such as 20n,180n")


def _check_read(r, which):
    if not r.done:
        raise TrimError(f"read {which} ({r.current * 1e9:g} nA) has no DONE: the conversion never ended")
    if r.ovf:
        raise TrimError(f"read {which} ({r.current * 1e9:g} nA) is over range (OVF)")
    if r.unf:
        raise TrimError(f"read {which} ({r.current * 1e9:g} nA) is under range (UNF)")
    if not 0 < r.code < 255:
        raise TrimError(f"read {which} ({r.current * 1e9:g} nA) is pinned at code {r.code}")


def compute(read_a, read_b, latency=LATENCY, offset_read=OFFSET_READ, cpd_tester=CPD, cpd_product=CPD,
            wu=WU_OTA, td=TD_CMP):
    """GAIN' and OFFSET' from two reads taken at GAIN 63 and OFFSET +8, in either order, with the
    tester's capacitance cpd_tester at IPD, for a product whose photodiode has cpd_product. wu is the
    OTA's unity-gain angular frequency and td the comparator's delay, both at the trim conditions."""
    for name, c in (("tester", cpd_tester), ("photodiode", cpd_product)):
        if not 0 <= c <= MAX_TESTER_CPD:
            raise TrimError(f"the {name}'s capacitance at IPD, {c * 1e12:g} pF, is outside 0..{MAX_TESTER_CPD * 1e12:g} pF")
    check_currents(read_a.current, read_b.current)
    _check_read(read_a, "1")
    _check_read(read_b, "2")
    lo, hi = sorted((read_a, read_b), key=lambda r: r.current)
    if hi.code <= lo.code:
        raise TrimError(f"non-monotonic reads: {hi.current * 1e9:g} nA gave code {hi.code}, "
                        f"not above {lo.code} at {lo.current * 1e9:g} nA")
    n_lo = lo.code + offset_read - latency
    n_hi = hi.code + offset_read - latency
    slope_read = (n_hi - n_lo) / (hi.current - lo.current)
    intercept = n_lo - slope_read * lo.current
    k_cpd = gain_loss_per_farad(wu)
    slope = slope_read * (1 - k_cpd * cpd_product) / (1 - k_cpd * cpd_tester)
    if intercept < MIN_INTERCEPT:
        raise TrimError(f"intercept {intercept:.2f} clocks is under {MIN_INTERCEPT:g}: the comparator's pedestal "
                        "is missing, so small inputs would read UNF")
    gain_exact = (iref_nominal(GAIN_READ) * slope / S_IDEAL - I_FIXED) / I_UNIT
    # The reads' quantization alone moves GAIN' by up to about 1.5 steps, so a part within one step
    # beyond an end of the array is clamped to that end; further out it is rejected.
    if not -1.0 <= gain_exact <= 64.0:
        raise TrimError(f"GAIN' {gain_exact:.2f} is outside 0..63: the reference is beyond the trim range")
    gain = min(63, max(0, round(gain_exact)))
    ratio = iref_nominal(GAIN_READ) / iref_nominal(gain)
    delay = td / TCLK
    offset = round(slope * ratio * I_MID + (intercept - 0.5 - delay) * ratio + delay + 0.5 + latency - CODE_MID)
    if not -64 <= offset <= 63:
        raise TrimError(f"OFFSET' {offset} is outside -64..63")
    return Trim(gain, offset, slope, intercept, gain_exact)
