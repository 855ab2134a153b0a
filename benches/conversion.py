"""conversion: trim reads at 20 nA and 180 nA (GAIN 63, OFFSET +8) at 27 C and 1.8 V on the corner's
process, resistor and capacitor models; the trim; then 50, 100 and 150 nA and 220 nA (110 % of full
scale, for the swing) at the corner's own supply and temperature. Every conversion is a transistor
transient with the SystemVerilog controller in d_cosim.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adcsim  # noqa: E402
from model.adc_model import ideal_code  # noqa: E402
from trim.procedure import GAIN_READ, OFFSET_READ  # noqa: E402

WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
TRIM_CURRENTS = (20e-9, 180e-9)
POINTS = (50e-9, 100e-9, 150e-9)
SWING_POINT = 220e-9
# Inputs whose ideal codes are not whole numbers (fractions 0.14 to 0.85), at the typical corner only:
# at 50/100/150 nA the ideal codes are whole, so the half code of offset that the trim's reads leave
# does not show there.
# With --mismatch (one mismatch sample a run) only the trim, the three row points and full scale are
# converted.
MISMATCH = "--mismatch" in sys.argv[1:]
FRACTION_POINTS = (23.55e-9, 48.63e-9, 71.37e-9, 88.63e-9, 117.62e-9, 137.23e-9, 163.87e-9, 185.04e-9)
# Full scale with no flag on every mismatch sample: GAIN 32 and OFFSET 31 keep its count inside the
# range, so that a flag can only come from the overload watch.
CLEAN_POINT, CLEAN_GAIN, CLEAN_OFFSET = 200e-9, 32, 31


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()
    vdd = float(os.environ["SIGNOFF_VDD"])
    trim_header = adcsim.header_at(header, temp=27, vdd=1.8)
    t0 = time.time()

    def job(args):
        name, iin, gain, offset, hdr = args
        t = time.time()
        res, values = adcsim.convert(name, iin, gain, offset, hdr, netlist, folder, vvp)
        return name, iin, res, values, time.time() - t

    with ThreadPoolExecutor(WORKERS) as pool:
        reads = list(pool.map(job, [(f"trim_{i * 1e9:g}n", i, GAIN_READ, OFFSET_READ, trim_header)
                                    for i in TRIM_CURRENTS]))
        for name, iin, res, _, secs in reads:
            print(f"trim read {iin * 1e9:g} nA at 27 C, 1.8 V: code {res.code} ovf {res.ovf} unf {res.unf} ({secs:.0f} s)")
        trim = adcsim.trim_from([(iin, res) for _, iin, res, _, _ in reads])
        print(f"trim_gain = {trim.gain}")
        print(f"trim_offset = {trim.offset}")
        if MISMATCH:
            points = POINTS
        elif os.environ["SIGNOFF_CORNER"] == "tt":
            points = (*POINTS, SWING_POINT, *FRACTION_POINTS)
        else:
            points = (*POINTS, SWING_POINT)
        runs = list(pool.map(job, [(f"conv_{i * 1e9:g}n", i, trim.gain, trim.offset, header) for i in points]))
        if MISMATCH:
            full = job(("clean_200n", CLEAN_POINT, CLEAN_GAIN, CLEAN_OFFSET, header))
    errors, fraction_errors = [], []
    for name, iin, res, values, secs in runs:
        ideal = ideal_code(iin)
        print(f"{iin * 1e9:g} nA: code {res.code} against ideal {ideal:g} (error {res.code - ideal:+g}), "
              f"ovf {res.ovf} unf {res.unf} ({secs:.0f} s)")
        print(f"code_{iin * 1e9:.0f}na = {res.code}")
        if iin in POINTS or iin in FRACTION_POINTS:
            (errors if iin in POINTS else fraction_errors).append(res.code - ideal)
            if res.ovf or res.unf:
                print(f"{iin * 1e9:g} nA raised a flag", file=sys.stderr)
                return 4
        else:
            swing = min(values["out_min"], vdd - values["out_max"])
            print(f"out_min_v = {values['out_min']:.4f}")
            print(f"out_max_v = {values['out_max']:.4f}")
            print(f"swing_margin_v = {swing:.4f}")
            print(f"ovf_220na = {res.ovf}")
    print(f"code_error_lsb = {max(abs(e) for e in errors):g}")
    if MISMATCH:
        _, _, res, _, secs = full
        print(f"200 nA at GAIN {CLEAN_GAIN}, OFFSET {CLEAN_OFFSET}: code {res.code}, ovf {res.ovf} unf {res.unf} ({secs:.0f} s)")
        print(f"clean_200na_flags = {res.ovf + res.unf}")
    if fraction_errors:
        print(f"code_error_fraction_lsb = {max(abs(e) for e in fraction_errors):.3f}")
        print(f"code_error_fraction_mean_lsb = {sum(fraction_errors) / len(fraction_errors):+.3f}")
    print(f"conversions_s = {time.time() - t0:.0f}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "conversion")
