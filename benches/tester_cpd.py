"""tester_cpd: the trim read with a tester's capacitance at IPD, then the product with its 10 pF
photodiode, on transistors. An OTA offset of -6 mV (about 2 sigma) is stood in for by VCM 6 mV below
VDUM. The trim reads run at 27 C and 1.8 V on the corner's process, with 30 pF and with 50 pF at IPD;
the trim corrects the slope with the design's constants only, as on the tester. The product's codes at 50/100/150 nA, at the corner's own supply and temperature, must stay within the
typical row's 1.5 LSB.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adcsim  # noqa: E402
from model.adc_model import ideal_code  # noqa: E402
from trim.procedure import GAIN_READ, OFFSET_READ  # noqa: E402

TESTER_CPDS = (30e-12, 50e-12)
PRODUCT_CPD = 10e-12
VOS = -0.006
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()
    trim_header = adcsim.header_at(header, temp=27, vdd=1.8)
    bench = dict(vcm=adcsim.VCM + VOS, vdum=adcsim.VCM)

    def job(args):
        name, iin, gain, offset, cpd, hdr = args
        res, _ = adcsim.convert(name, iin, gain, offset, hdr, netlist, folder, vvp, cpd=cpd, **bench)
        return iin, res

    errors = []
    with ThreadPoolExecutor(WORKERS) as pool:
        reads = list(pool.map(job, [(f"tester{c * 1e12:.0f}p_{i * 1e9:g}n", i, GAIN_READ, OFFSET_READ, c, trim_header)
                                    for c in TESTER_CPDS for i in (20e-9, 180e-9)]))
        trims = {}
        for k, c in enumerate(TESTER_CPDS):
            t = adcsim.trim_from(reads[2 * k:2 * k + 2], cpd_tester=c, cpd_product=PRODUCT_CPD)
            trims[c] = t
            print(f"trim with {c * 1e12:.0f} pF: GAIN {t.gain} OFFSET {t.offset}")
            print(f"trim_gain_{c * 1e12:.0f}p = {t.gain}")
            print(f"trim_offset_{c * 1e12:.0f}p = {t.offset}")
        runs = list(pool.map(job, [(f"product{c * 1e12:.0f}p_{i * 1e9:g}n", i, trims[c].gain, trims[c].offset,
                                    PRODUCT_CPD, header) for c in TESTER_CPDS for i in (50e-9, 100e-9, 150e-9)]))
    for k, (iin, r) in enumerate(runs):
        c = TESTER_CPDS[k // 3]
        print(f"{iin * 1e9:g} nA with 10 pF after a {c * 1e12:.0f} pF trim: code {r.code} against ideal "
              f"{ideal_code(iin):g} (ovf {r.ovf} unf {r.unf})")
        errors.append(abs(r.code - ideal_code(iin)) if not (r.ovf or r.unf) else math.inf)
    print(f"code_error_lsb = {max(errors):g}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "tester_cpd")
