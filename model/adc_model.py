"""Equation model of one conversion of the unattended-rssi-adc dual-slope ADC.

One model serves two uses (architecture, "Model"): the trim procedure's tests run it with given
parameters, and the real-value model will run it with parameters measured by block benches.

Quantities (SI units):
    Iin     input current into SUM during integration
    Iref    reference current, Iref(GAIN) = scale * (I_fixed + sum_k bit_k(GAIN) * w_k)
    Cint    integrating capacitor; Cpd the photodiode capacitance at SUM during integration
    A0      OTA DC gain: SUM moves by dOUT/A0, and Cpd takes that charge from the input
    wu      OTA unity-gain angular frequency: to ramp OUT at Iin/Cint the OTA needs an input error of
            (Iin/Cint)/wu at SUM, whose charge on Cpd also never reaches Cint (0.65 % of the input
            with 10 pF at wu = 1.15e6 rad/s: a gain term that the trim removes only for the same Cpd)
    Vth     comparator threshold across Cint (OUT - SUM) = pedestal + comparator offset
    td      comparator delay on the de-integration ramp
    q0      charge on Cint when the reset switch opens (injection), counted like integrated charge
    Vos     OTA offset: with the photodiode settled at SUM before INT (pd_early, rtl/adc_ctrl.sv), its
            capacitance carries no offset charge; without it, Cpd * Vos lands on Cint (review case C1)

Integration of exactly M = 256 clocks leaves on Cint
    Q = Iin * M * Tclk - Cpd * (dOUT / A0 + Iin / (Cint * wu)) + q0 + Q_pd,   dOUT = Iin * M * Tclk / Cint
and de-integration at Iref/Cint crosses the threshold x clocks after it starts:
    x = (Q / Cint + Vth) * Cint / (Iref * Tclk) + td / Tclk
The controller counts N = max(0, ceil(x) + L) (L = 1, rtl/adc_ctrl.sv), or times out when N > 320, and
    CODE = clamp(N - OFFSET, 0, 255); OVF = time-out or N - OFFSET > 256; UNF = N - L <= 3.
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
TD_CMP = 207e-9
T_NOMINAL = 27.0


def nominal_weights():
    return [I_UNIT * (1 << k) for k in range(6)]


@dataclass(frozen=True)
class Params:
    scale: float = 1.0                 # reference error: Iref multiplied by this
    i_fixed: float = I_FIXED
    weights: tuple = tuple(nominal_weights())
    cint: float = CINT
    cpd: float = CPD
    a0: float = 3000.0
    wu: float = math.inf               # rad/s; the OTA of cells/ota.spice has about 1.15e6
    pedestal: float = 0.025            # V, designed threshold across Cint
    cmp_offset: float = 0.0            # V
    td: float = TD_CMP                 # s, comparator delay
    q0: float = 0.0                    # C, reset injection
    vos: float = 0.0                   # V, OTA offset
    pd_early: bool = True              # photodiode steered to SUM before the reset opens
    leak: float = 0.0                  # A into SUM over the whole conversion
    ron: float = 0.0                   # ohm, reset switch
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


def crossing(p, iin, gain):
    """Clocks from the start of de-integration to the comparator's (delayed) trip."""
    t_int = M_INT * p.tclk
    q_in = (iin + p.leak) * t_int
    ron = p.ron * (1 + p.tc_ron * p.dtemp)
    q = q_in - p.cpd * (q_in / p.cint / p.a0 + iin / (p.cint * p.wu)) + p.q0 + iin * ron * p.cint
    if not p.pd_early:
        q += p.cpd * (-p.vos)
    iref = p.iref(gain) - p.leak
    vth = p.pedestal + p.tc_pedestal * p.dtemp + p.cmp_offset
    td = p.td + p.tc_td * p.dtemp
    return (q / p.cint + vth) * p.cint / (iref * p.tclk) + td / p.tclk


def convert(p, iin, gain, offset):
    """One conversion as the controller counts it."""
    if not -64 <= offset <= 63:
        raise ValueError(f"OFFSET {offset} is outside -64..63")
    x = crossing(p, iin, gain)
    n = max(0, math.ceil(x) + p.latency)
    if n > DEINT_MAX:
        return Conversion(255, DEINT_MAX, True, False, True, x)
    diff = n - offset
    code = min(255, max(0, diff))
    return Conversion(code, n, diff > 256, n - p.latency <= 3, True, x)


def ideal_code(iin):
    return iin / LSB
