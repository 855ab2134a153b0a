"""tester_cpd: second review, case 1, on transistors. The trim is read with a tester's 30 pF at IPD; the
product then converts with its 10 pF photodiode. An OTA offset of -6 mV (about 2 sigma) is stood in for
by VCM 6 mV below VDUM (SUM sits at VCM plus the offset, the photodiode node at VDUM during reset).
Before the fix, the capacitance at IPD carried offset x capacitance onto Cint when integration began,
so the 30 pF trim mis-corrected the 10 pF part by about 2.4 LSB. Fixed by keeping the photodiode at SUM
in every phase but de-integration (rtl/adc_ctrl.sv) and by the trim's slope correction from the tester's
capacitance to the product's (trim/procedure.py: the OTA's finite bandwidth leaves Iin/(Cint wu) at SUM,
whose charge on the capacitance at IPD never reaches Cint). The codes must stay within the typical
row's 1.5 LSB.
Prints code_error_lsb at 50/100/150 nA, the trim codes and each code against its ideal value.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import adcsim  # noqa: E402
from model.adc_model import ideal_code  # noqa: E402
from trim.procedure import GAIN_READ, OFFSET_READ  # noqa: E402

TESTER_CPD, PRODUCT_CPD = 30e-12, 10e-12
VOS = -0.006


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()
    bench = dict(vcm=adcsim.VCM + VOS, vdum=adcsim.VCM)

    def job(args):
        name, iin, gain, offset, cpd = args
        res, _ = adcsim.convert(name, iin, gain, offset, header, netlist, folder, vvp, cpd=cpd, **bench)
        return iin, res

    with ThreadPoolExecutor(2) as pool:
        reads = list(pool.map(job, [(f"tester_{i * 1e9:g}n", i, GAIN_READ, OFFSET_READ, TESTER_CPD)
                                    for i in (20e-9, 180e-9)]))
        t = adcsim.trim_from(reads, cpd_tester=TESTER_CPD, cpd_product=PRODUCT_CPD)
        print(f"trim_gain = {t.gain}")
        print(f"trim_offset = {t.offset}")
        runs = list(pool.map(job, [(f"product_{i * 1e9:g}n", i, t.gain, t.offset, PRODUCT_CPD)
                                   for i in (50e-9, 100e-9, 150e-9)]))
    errors = []
    for iin, r in runs:
        print(f"{iin * 1e9:g} nA with 10 pF: code {r.code} against ideal {ideal_code(iin):g}")
        errors.append(abs(r.code - ideal_code(iin)))
    print(f"code_error_lsb = {max(errors):g}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "tester_cpd")
