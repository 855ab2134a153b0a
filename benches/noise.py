"""noise: input-referred noise of one conversion, estimated from .noise of its blocks at fixed operating points.

Each term is a charge error on Cint at the comparator's decision, in counts of Iref * Tclk:

| Term | Deck and output | Weighting |
|---|---|---|
| reference | noise_iref.sp: output current into SUM | de-integration window, (sin(pi f T) / (pi f))^2 |
| integrator, INT | noise_integrator.sp: OUT - SUM | two samples 256 clocks apart, 4 sin^2(pi f T) |
| integrator, DEINT | the same, reference parked on VDUM | two samples one window apart |
| reset | the same, reset switch closed | one sample |
| comparator | noise_cmp.sp: Y over its low-frequency gain | one sample |
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import ROOT, SimError, TCLK  # noqa: E402

BENCHES = ROOT / "benches"
FULL_SCALE = 200e-9
INT_CLOCKS = 256
SWEEP_POINTS = 181           # dec 20 from 1 Hz to 1 GHz
F_LOW, F_HIGH = 1.0, 1e9
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# phase lines, photodiode current and voltage across Cint (SUM - OUT) of each integrator deck
INTEGRATOR_PHASES = {
    "int": dict(ph_rst=0, ph_int=1, ph_deint=0, ipd=200e-9, vcint=0.61),
    # The reference is parked on VDUM, because its noise into SUM is the reference's own term.
    "deint": dict(ph_rst=0, ph_int=0, ph_deint=0, ipd=200e-9, vcint=-0.029),
    "reset": dict(ph_rst=1, ph_int=1, ph_deint=0, ipd=200e-9, vcint=0.0),
}


# SPECTRA AND WEIGHTED INTEGRALS

def read_spectrum(path):
    """Frequency and noise density from wrdata; anything short, unsorted or not finite is an error."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise SimError(f"no spectrum in {path}: {e}") from e
    if data.shape != (SWEEP_POINTS, 2):
        raise SimError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, {SWEEP_POINTS} x 2 expected")
    f, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(f) > 0) and np.all(density > 0)):
        raise SimError(f"{path}: frequencies not rising, or a density not finite and positive")
    return f, density


def weighted_power(f, density, weight="flat", period=None):
    """Integral of density^2 times a weighting over the swept band, the density interpolated as a power
    law between points.

    weight "window": (sin(pi f T) / (pi f))^2, the charge of a current over a window of T seconds.
    weight "cds": 4 sin^2(pi f T), the difference of two samples T seconds apart.
    The weightings oscillate with period 1/T in frequency. They are taken exactly up to 64/T, on 32
    points a period, and by their mean above, where the density changes little over one period.
    """
    log_f, log_power = np.log(f), np.log(density**2)

    def power(grid):
        return np.exp(np.interp(np.log(grid), log_f, log_power))

    if weight == "flat":
        grid = np.geomspace(f[0], f[-1], 20000)
        return np.trapezoid(power(grid), grid)

    if weight == "window":
        def exact(g):
            return (np.sin(np.pi * g * period) / (np.pi * g))**2

        def mean(g):
            return 1 / (2 * np.pi**2 * g**2)
    elif weight == "cds":
        def exact(g):
            return 4 * np.sin(np.pi * g * period)**2

        def mean(g):
            return np.full_like(g, 2.0)
    else:
        raise ValueError(weight)
    first, split = 1 / period, 64 / period
    if not f[0] < first < split < f[-1]:
        raise SimError(f"a weighting of period {period:.3g} s does not fit in the sweep")
    low = np.geomspace(f[0], first, 400)
    mid = np.linspace(first, split, 64 * 32 + 1)
    high = np.geomspace(split, f[-1], 4000)
    return sum(np.trapezoid(power(g) * w(g), g) for g, w in ((low, exact), (mid, exact), (high, mean)))


def check_integrals():
    """Known answers on a white density: T/2 for the window, 2 (f_high - f_low) for two samples."""
    f = np.geomspace(F_LOW, F_HIGH, SWEEP_POINTS)
    white = np.ones_like(f)
    period = 67e-6
    window = weighted_power(f, white, "window", period) / (period / 2)
    cds = weighted_power(f, white, "cds", period) / (2 * (F_HIGH - F_LOW))
    flat = weighted_power(f, white) / (F_HIGH - F_LOW)
    for name, ratio in (("window", window), ("cds", cds), ("flat", flat)):
        if abs(ratio - 1) > 0.01:
            raise SimError(f"the {name} integral of a white density is {ratio:.4f} of its known value")


# DECKS

def deck_text(name, **params):
    """A deck from benches/, with its .param line set for the integrator's phases."""
    text = (BENCHES / f"{name}.sp").read_text()
    if params:
        line = ".param " + " ".join(f"{k}={v:g}" for k, v in params.items())
        text, n = re.subn(r"(?m)^\.param ph_rst=.*$", line, text)
        if n != 1:
            raise SimError(f"{name}.sp has no single phase .param line")
    return text


def run(folder, sub, name, needs, header, netlist, **params):
    """Run one deck in its own folder beside the header, cells and top it includes."""
    where = Path(folder) / sub
    where.mkdir(parents=True, exist_ok=True)
    (where / "header.spice").write_text(header)
    (where / "cells.spice").write_text(f'.include "{netlist}"\n')
    (where / "top.spice").write_text(f'.include "{ROOT / "cells/adc_top.spice"}"\n')
    (where / "spectrum.txt").unlink(missing_ok=True)
    values = adcsim.simulate(where, deck_text(name, **params), needs)
    log = (where / "run.log").read_text()
    bad = [ln for ln in log.splitlines() if adcsim.FATAL.search(ln) or re.search(r"(?i)transient op", ln)]
    if bad:
        raise SimError(f"{where}: {'; '.join(bad[:3])}")
    return values, where


def within(name, value, low, high):
    if not low <= value <= high:
        raise SimError(f"{name} = {value:.4g} is outside {low:g} .. {high:g}: the operating point is wrong")


def origin(netlist):
    """Which leaf cells the netlist brings as extractions."""
    text = Path(netlist).read_text()
    drawn = re.findall(r"(?m)^\* (\w+), extracted", text)
    return f"extracted: {', '.join(drawn)}; schematic: the rest" if drawn else "schematic"


# NOISE TERMS

def estimate(folder, header, netlist):
    """Every term, printed; returns the total in LSB rms and the charge of one count (C)."""
    check_integrals()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
    if temp is None:
        raise SimError("the header has no .temp line")
    kelvin = float(temp[1]) + 273.15

    # poly resistor check
    poly, _ = run(folder, "poly", "noise_poly", ["r_kohm", "vn_nv"], header, netlist)
    thermal_nv = math.sqrt(4 * BOLTZMANN * kelvin * poly["r_kohm"] * 1e3) * 1e9
    poly_ratio = poly["vn_nv"] / thermal_nv
    print(f"poly_r_kohm = {poly['r_kohm']:.2f}")
    print(f"poly_noise_nv = {poly['vn_nv']:.3f}")
    print(f"poly_noise_ratio = {poly_ratio:.4f}")
    if abs(poly_ratio - 1) > 0.02:
        raise SimError(f"res_high_po gives {poly_ratio:.3f} of its thermal noise in .noise")

    # reference
    ref, where = run(folder, "iref", "noise_iref", ["iref_na", "cint_pf"], header, netlist)
    within("iref_na", ref["iref_na"], 170, 235)
    within("cint_pf", ref["cint_pf"], 17, 27)
    iref, cint = ref["iref_na"] * 1e-9, ref["cint_pf"] * 1e-12
    count = iref * TCLK                       # charge of one de-integration clock
    slope = iref / cint
    print(f"iref_na = {ref['iref_na']:.3f}")
    print(f"cint_pf = {ref['cint_pf']:.3f}")
    print(f"count_fc = {count * 1e15:.2f}")

    # comparator: its threshold also sets the window's pedestal clocks
    cmp, cmp_where = run(folder, "cmp", "noise_cmp", ["inp_v", "y_v", "threshold_mv", "gain_lf", "gain_100k"],
                         header, netlist)
    within("threshold_mv", cmp["threshold_mv"], 10, 60)
    within("y_v", cmp["y_v"], 0.4, 1.4)
    within("gain_lf", cmp["gain_lf"], 100, 1e7)
    pedestal_clocks = cmp["threshold_mv"] * 1e-3 / (slope * TCLK)
    deint_clocks = INT_CLOCKS * FULL_SCALE / iref + pedestal_clocks
    t_int, t_deint = INT_CLOCKS * TCLK, deint_clocks * TCLK
    print(f"deint_clocks = {deint_clocks:.1f}")

    f, density = read_spectrum(where / "spectrum.txt")
    q_iref = math.sqrt(weighted_power(f, density, "window", t_deint))
    print(f"iref_noise_1khz_pa = {np.interp(1e3, f, density) * 1e12:.4f}")
    print(f"noise_iref_fc_rms = {q_iref * 1e15:.3f}")

    f, density = read_spectrum(cmp_where / "spectrum.txt")
    v_cmp = math.sqrt(weighted_power(f, density)) / cmp["gain_lf"]
    print(f"cmp_threshold_mv = {cmp['threshold_mv']:.2f}")
    print(f"cmp_gain_db = {20 * math.log10(cmp['gain_lf']):.1f}")
    print(f"cmp_noise_uv_rms = {v_cmp * 1e6:.2f}")
    q_cmp = v_cmp * cint

    # integrator in its phases
    q_phase = {}
    for phase, params in INTEGRATOR_PHASES.items():
        values, where = run(folder, phase, "noise_integrator", ["out_v", "sum_v"], header, netlist, **params)
        within(f"sum_v ({phase})", values["sum_v"], 1.08, 1.12)
        f, density = read_spectrum(where / "spectrum.txt")
        if phase == "reset":
            power = weighted_power(f, density)
        else:
            power = weighted_power(f, density, "cds", t_int if phase == "int" else t_deint)
        q_phase[phase] = math.sqrt(power) * cint
        print(f"integrator_{phase}_uv_rms = {math.sqrt(power) * 1e6:.2f}")
    q_integrator = math.hypot(q_phase["int"], q_phase["deint"])

    # in counts of Iref * Tclk (1 LSB after trim)
    terms = {
        "noise_iref_lsb_rms": q_iref / count,
        "noise_integrator_int_lsb_rms": q_phase["int"] / count,
        "noise_integrator_deint_lsb_rms": q_phase["deint"] / count,
        "noise_integrator_lsb_rms": q_integrator / count,
        "noise_reset_lsb_rms": q_phase["reset"] / count,
        "noise_cmp_lsb_rms": q_cmp / count,
    }
    total = math.sqrt(sum(terms[k]**2 for k in ("noise_iref_lsb_rms", "noise_integrator_lsb_rms",
                                                "noise_reset_lsb_rms", "noise_cmp_lsb_rms")))
    for name, value in terms.items():
        print(f"{name} = {value:.4f}")
    print(f"noise_lsb_rms = {total:.4f}")

    shot = math.sqrt(ELECTRON * FULL_SCALE * t_int) / count
    print(f"The photodiode's own shot noise at full scale is {shot:.3f} LSB rms; it is the signal's and not "
          "in the total.")
    print(f"noise_lsb_rms is an estimate from .noise ({origin(netlist)}): small-signal noise at fixed "
          f"operating points from {F_LOW:g} Hz to {F_HIGH:g} Hz, at the full-scale window. It leaves out "
          "flicker noise below the lowest frequency swept, the correlation between samples taken in "
          "different phases, noise folded by the switching and the clock, and the noise of the bench's "
          "VCM, VDUM and 1 uA bias reference.")
    return total, count


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    estimate(folder, header, os.environ["SIGNOFF_NETLIST"])
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "noise")
