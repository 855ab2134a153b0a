"""range_ends: 0 nA and 0.5 nA must still de-integrate several clocks with neither flag, and 220 nA must
raise OVF, at GAIN 32 and OFFSET 0 (each code is the raw count N). 0 nA and 0.5 nA run again on the
mismatch sample, of seeds 1 to 50, whose comparator threshold is lowest; the threshold of each sample is
read on the whole analog top with SUM forced and OUT rising slowly, so that its devices draw their
mismatch in the same order as in the conversion.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import ROOT  # noqa: E402

GAIN, OFFSET = 32, 0
SEEDS = range(1, 51)
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
THRESHOLD_DECK = """* comparator threshold in place
{header}
.include "{netlist}"
.include "{top}"
VDDA vdda 0 {{vdd}}
VCM vcm 0 1.1
VDUM vdum 0 1.1
IBIAS vdda ibias 1u
IPD 0 ipd 0
CPD ipd 0 10p
VPHR phr 0 0
VPHI phi 0 0
VPHD phd 0 0
VG0 g0 0 0
VG1 g1 0 0
VG2 g2 0 0
VG3 g3 0 0
VG4 g4 0 0
VG5 g5 0 {{vdd}}
Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp ovl rdy shi adc_top
VSUM xtop.sum 0 1.1
* OUT rises 1 mV/us through the threshold, as in de-integration but slow enough for the comparator's
* delay to add under 0.1 mV. A DC sweep needed gmin stepping at every point, 24 s a sample
VOUT xtop.out 0 PWL(0 1.1 5u 1.1 75u 1.17)
.control
set num_threads=1
tran 100n 75u 0 250n
meas tran vtrip find v(xtop.out) when v(comp)=0.9 rise=1
let threshold_mv = (vtrip - 1.1)*1000
print threshold_mv
.endc
.end
"""


def threshold(header, netlist, folder, seed):
    text = THRESHOLD_DECK.format(header=adcsim.header_sample(header, seed), netlist=netlist,
                                 top=ROOT / "cells/adc_top.spice")
    return adcsim.simulate(Path(folder) / f"threshold_{seed}", text, ["threshold_mv"])["threshold_mv"]


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()

    with ThreadPoolExecutor(WORKERS) as pool:
        thresholds = dict(zip(SEEDS, pool.map(lambda k: threshold(header, netlist, folder, k), SEEDS)))
        low = min(thresholds, key=thresholds.get)
        low_header = adcsim.header_sample(header, low)

        def job(args):
            name, iin, hdr = args
            res, _ = adcsim.convert(name, iin, GAIN, OFFSET, hdr, netlist, folder, vvp)
            return name, res

        out = dict(pool.map(job, [("nominal_0n", 0.0, header), ("nominal_0.5n", 0.5e-9, header),
                                  ("nominal_220n", 220e-9, header), ("low_0n", 0.0, low_header),
                                  ("low_0.5n", 0.5e-9, low_header)]))
    values = sorted(thresholds.values())
    print(f"thresholds of {len(values)} samples: {values[0]:.2f} to {values[-1]:.2f} mV; lowest: seed {low}")
    print(f"threshold_low_mv = {thresholds[low]:.3f}")
    for name, r in out.items():
        print(f"{name}: count {r.code} ({r.code - adcsim.LATENCY} de-integration clocks) ovf {r.ovf} unf {r.unf}")
    for tag in ("nominal", "low"):
        zero, half = out[f"{tag}_0n"], out[f"{tag}_0.5n"]
        print(f"deint_clocks_0na_{tag} = {zero.code - adcsim.LATENCY}")
        print(f"deint_clocks_0p5na_{tag} = {half.code - adcsim.LATENCY}")
        print(f"flags_small_{tag} = {zero.unf + zero.ovf + half.unf + half.ovf}")
    print(f"ovf_220na = {out['nominal_220n'].ovf}")
    ok = all(out[f"{tag}_0n"].code - adcsim.LATENCY > 3 and not out[f"{tag}_0n"].unf and not out[f"{tag}_0n"].ovf
             and not out[f"{tag}_0.5n"].unf and out[f"{tag}_0.5n"].code >= out[f"{tag}_0n"].code
             for tag in ("nominal", "low")) and out["nominal_220n"].ovf
    print(f"range_ends_ok = {int(ok)}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "range_ends")
