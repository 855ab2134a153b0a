"""Real-value model of one conversion of the unattended-rssi-adc dual-slope ADC, clock by clock.

One model serves two uses: the trim procedure's tests run it with given parameters, and the model
benches (benches/model_*.py) run it with parameters measured by block benches at one corner
(benches/blockparams.py). The form follows real-value modelling: each block is reduced to the few
numbers that decide the count, measured on its own, and nothing is fitted to a transistor conversion
("Exploration of Real Value Modelling for Complex Mixed Signal Verification", section 4.4; parameters
extracted by block testbenches as in "A Hierarchical Modeling and Virtual Prototyping Methodology for
Functional Verification of RF Mixed-Signal SoCs", section 4.2.5).

State, per clock of Tclk (SI units):
    Qt   charge that has entered SUM since the reset opened (Cint and the capacitance at SUM)
    e    SUM's error from its reset level; the charge on Cint is q = Qt - Cs * e
    Cs   capacitance at SUM besides Cint: Cpd in INT (photodiode on SUM), Cpar in DEINT

OTA, single pole (DC gain A0, unity-gain angular frequency wu), on Cint and Cs. A0 falls as OUT
leaves VCM: in INT it is taken at each clock's start from OUT's level (a0_at). Qt moves only with
the current into SUM, I, and e relaxes towards the level that keeps OUT on its ramp:
    Qt(t + T) = Qt(t) + I * T
    e_p(Qt, I) = (Qt + I * A0**2 / (wu * (1 + A0 + c))) / (Cint * (1 + A0 + c)),   c = Cs / Cint
    e(t + T)  = e_p(Qt(t + T), I) + (e(t) - e_p(Qt(t), I)) * exp(-lambda * T)
    lambda    = wu * (1 + A0 + c) / (A0 * (1 + c))
With 1/wu = 0 the OTA is static and e = e_p.

Sequence:
    RESET   the settling window leaves Iin * Ron on Cint: q = Iin * Ron * Cint
    edge    the reset opens and injects q_rst into SUM
    INT     M = 256 clocks with I = Iin + Ileak
    edge    the photodiode leaves SUM with its charge Cpd * e; the steering injects q_edge
    DEINT   I = -Iref(GAIN) + Ileak until the comparator sees q / Cint fall through -Vth
    Vth = pedestal + comparator offset; the comparator answers td later, so the trip lies
    x = t_cross / Tclk + td / Tclk clocks after DEINT starts.
The controller counts N = ceil(x) + L (L = 1, rtl/adc_ctrl.sv), or times out when N > 320, and
    CODE = clamp(N - OFFSET, 0, 255);  OVF = time-out or N - OFFSET > 256;  UNF = N - L <= 3.
Iref(GAIN) is the table measured at all 64 codes, or, for given parameters, I_fixed plus the bit
weights. The noise term (C rms on Cint) is the .noise estimate of benches/noise.py and is applied only
where a caller asks for a noisy conversion.
"""

import math
from dataclasses import dataclass, replace

TCLK = 250e-9
M_INT = 256
DEINT_MAX = 320
LATENCY = 1
# Reference array (cells/iref.spice): Iref(GAIN) = I_FIXED + GAIN * I_UNIT with I_FIXED = 218 units of
# 62.5 nA / 77 = 0.8117 nA (177.0 nA), 177..228 nA, so that GAIN reaches 200 nA for reference errors
# from -12.3 % to +13.0 % (the specification's +-12 %). Only the ratio I_FIXED / I_UNIT = 218 enters
# the trim.
I_UNIT = 62.5e-9 / 77
I_FIXED = 218 * I_UNIT
LSB = 200e-9 / 256
CINT = 21e-12
CPD = 10e-12
# OTA unity-gain angular frequency: the integrator loop crosses over at 123.96 kHz with a feedback factor
# Cint / (Cint + Cpd + wiring) = 0.677 (bench ota_loop at tt), so wu = 2 pi 123.96 kHz / 0.677.
WU_OTA = 2 * math.pi * 123.96e3 / 0.677
# Comparator delay on the de-integration ramp at tt (bench cmp_delay).
TD_CMP = 62.7e-9
T_NOMINAL = 27.0
VCM = 1.1
VOUT_LOW = 0.3                         # V, the low end of OUT's linear range (bench ota_loop)


def nominal_weights():
    return [I_UNIT * (1 << k) for k in range(6)]


@dataclass(frozen=True)
class Params:
    scale: float = 1.0                 # reference error: Iref multiplied by this
    i_fixed: float = I_FIXED
    weights: tuple = tuple(nominal_weights())
    iref_table: tuple = ()             # A at GAIN 0..63, measured; replaces i_fixed and weights
    cint: float = CINT
    cpd: float = CPD                   # F at SUM in INT (photodiode)
    cpar: float = 0.0                  # F at SUM in DEINT besides Cint
    a0: float = 3000.0                 # OTA DC gain with OUT at VCM
    a0_low: float = 0.0                # OTA DC gain with OUT at VOUT_LOW (0: the same as a0)
    wu: float = math.inf               # rad/s; the OTA of cells/ota.spice has about 1.15e6
    pedestal: float = 0.025            # V, designed threshold across Cint
    cmp_offset: float = 0.0            # V
    td: float = TD_CMP                 # s, comparator delay
    q0: float = 0.0                    # C into SUM as the reset opens
    q_edge: float = 0.0                # C into SUM at the INT to DEINT edge
    vos: float = 0.0                   # V, OTA offset
    pd_early: bool = True              # photodiode steered to SUM before the reset opens
    leak: float = 0.0                  # A into SUM over the whole conversion
    ron: float = 0.0                   # ohm, reset switch
    noise: float = 0.0                 # C rms on Cint at the decision, .noise estimate
    temp: float = T_NOMINAL            # C
    tc_iref: float = 0.0               # 1/K, reference ratio drift from 27 C
    tc_pedestal: float = 0.0           # V/K
    tc_td: float = 0.0                 # s/K
    tc_ron: float = 0.0                # 1/K
    tclk: float = TCLK
    latency: int = LATENCY

    @property
    def dtemp(self):
        return self.temp - T_NOMINAL

    def iref(self, gain):
        if not 0 <= gain <= 63:
            raise ValueError(f"GAIN {gain} is outside 0..63")
        if self.iref_table:
            array = self.iref_table[gain]
        else:
            array = self.i_fixed + sum(w for k, w in enumerate(self.weights) if gain >> k & 1)
        return self.scale * array * (1 + self.tc_iref * self.dtemp)

    def with_pedestal_clocks(self, clocks, gain=63):
        """Set the pedestal so that it lasts this many clocks of de-integration at this GAIN."""
        return replace(self, pedestal=clocks * self.iref(gain) * self.tclk / self.cint)


@dataclass
class Conversion:
    code: int
    n: int
    ovf: bool
    unf: bool
    done: bool = True
    x: float = 0.0


def a0_at(p, vcint):
    """OTA DC gain with Cint holding vcint (OUT about VCM - vcint), log-interpolated between its
    gain at VCM and at VOUT_LOW."""
    if not p.a0_low:
        return p.a0
    share = min(max(vcint / (VCM - VOUT_LOW), 0.0), 1.0)
    return p.a0 * (p.a0_low / p.a0) ** share


class Loop:
    """The integrator over one clock: Cint, the capacitance cs at SUM and the single-pole OTA."""

    def __init__(self, p, cs, a0=None):
        a0 = p.a0 if a0 is None else a0
        self.cint, self.cs = p.cint, cs
        c = cs / p.cint
        self.g = 1 + a0 + c
        self.slew = a0 ** 2 / (p.wu * self.g)
        self.decay = math.exp(-p.wu * self.g / (a0 * (1 + c)) * p.tclk) if p.wu < math.inf else 0.0
        self.tclk = p.tclk

    def e_p(self, qt, i):
        return (qt + i * self.slew) / (self.cint * self.g)

    def clock(self, qt, e, i, dt=None):
        dt = self.tclk if dt is None else dt
        decay = self.decay if dt == self.tclk else self.decay ** (dt / self.tclk)
        qt_next = qt + i * dt
        return qt_next, self.e_p(qt_next, i) + (e - self.e_p(qt, i)) * decay

    def vcint(self, qt, e):
        return (qt - self.cs * e) / self.cint


def crossing(p, iin, gain, noise_draw=0.0):
    """Clocks from the start of de-integration to the comparator's (delayed) trip, or inf with no
    trip within the time-out. noise_draw is a standard normal draw that scales the noise term."""
    ron = p.ron * (1 + p.tc_ron * p.dtemp)
    vth = p.pedestal + p.tc_pedestal * p.dtemp + p.cmp_offset
    td = p.td + p.tc_td * p.dtemp

    # RESET
    integrate = Loop(p, p.cpd)
    qt = iin * ron * p.cint
    e = 0.0
    if not p.pd_early:
        qt -= p.cpd * p.vos
    qt += p.q0
    e += p.q0 / (p.cpd + p.cint)

    # INT
    for _ in range(M_INT):
        if p.a0_low:
            integrate = Loop(p, p.cpd, a0_at(p, integrate.vcint(qt, e)))
        qt, e = integrate.clock(qt, e, iin + p.leak)

    # INT TO DEINT EDGE
    deint = Loop(p, p.cpar)
    qt = qt - p.cpd * e + p.cpar * e + p.q_edge + p.noise * noise_draw
    e += p.q_edge / (p.cpar + p.cint)

    # DEINT
    i = -p.iref(gain) + p.leak
    above = deint.vcint(qt, e) + vth
    if above <= 0:
        return td / p.tclk
    for k in range(DEINT_MAX + 2):
        qt_next, e_next = deint.clock(qt, e, i)
        above_next = deint.vcint(qt_next, e_next) + vth
        if above_next <= 0:
            lo, hi = 0.0, p.tclk
            for _ in range(40):
                mid = (lo + hi) / 2
                if deint.vcint(*deint.clock(qt, e, i, mid)) + vth > 0:
                    lo = mid
                else:
                    hi = mid
            return k + hi / p.tclk + td / p.tclk
        qt, e = qt_next, e_next
    return math.inf


def convert(p, iin, gain, offset, noise_draw=0.0):
    """One conversion as the controller counts it."""
    if not -64 <= offset <= 63:
        raise ValueError(f"OFFSET {offset} is outside -64..63")
    x = crossing(p, iin, gain, noise_draw)
    n = max(0, math.ceil(x) + p.latency) if x < math.inf else DEINT_MAX + 1
    if n > DEINT_MAX:
        return Conversion(255, DEINT_MAX, True, False, True, x)
    diff = n - offset
    code = min(255, max(0, diff))
    return Conversion(code, n, diff > 256, n - p.latency <= 3, True, x)


def transition_levels(p, gain, offset, top=300e-9, steps=36):
    """Input currents at which the code steps from k - 1 to k, k = 1..255 (None where it never does)."""
    levels = []
    for k in range(1, 256):
        lo, hi = 0.0, top
        if convert(p, lo, gain, offset).code >= k:
            levels.append(None)
            continue
        if convert(p, hi, gain, offset).code < k:
            levels.append(None)
            continue
        for _ in range(steps):
            mid = (lo + hi) / 2
            if convert(p, mid, gain, offset).code >= k:
                hi = mid
            else:
                lo = mid
        levels.append((lo + hi) / 2)
    return levels


def levels_in_range(levels):
    """The transition levels from the first that lies in the input range on: (first code, levels).

    A trimmed part can already read 1 or 2 at 0 nA, and the steps below that lie at negative input,
    outside the range; any other missing step is an error."""
    first = next((k for k, t in enumerate(levels) if t is not None), None)
    if first is None:
        raise ValueError("no code steps within the input range")
    rest = levels[first:]
    missing = [first + k + 1 for k, t in enumerate(rest) if t is None]
    if missing:
        raise ValueError(f"codes {missing[:8]} are never reached within the input range")
    return first + 1, rest


def linearity(levels):
    """INL at each transition and DNL of each code, in LSB, against the end-point line of the
    transition levels."""
    first, last = levels[0], levels[-1]
    width = (last - first) / (len(levels) - 1)
    inl = [(t - first) / width - k for k, t in enumerate(levels)]
    dnl = [(b - a) / width - 1 for a, b in zip(levels, levels[1:])]
    return inl, dnl


def ideal_code(iin):
    return iin / LSB
