"""range_ends: reviews R7 and R8 on transistors. At 0 nA and 0.5 nA the de-integration must still last
several clocks (the comparator's pedestal; no early trip), with neither flag; 220 nA must raise OVF.
GAIN 32 and OFFSET 0, so that each code is the raw count N (de-integration clocks plus the latency).
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402

GAIN, OFFSET = 32, 0


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(iin):
        res, _ = adcsim.convert(f"ends_{iin * 1e9:g}n", iin, GAIN, OFFSET, header, netlist, folder, vvp)
        return iin, res

    with ThreadPoolExecutor(2) as pool:
        out = dict(pool.map(job, [0.0, 0.5e-9, 220e-9]))
    for iin, r in out.items():
        print(f"{iin * 1e9:g} nA: count {r.code} ({r.code - adcsim.LATENCY} de-integration clocks) ovf {r.ovf} unf {r.unf}")
    print(f"deint_clocks_0na = {out[0.0].code - adcsim.LATENCY}")
    print(f"deint_clocks_0p5na = {out[0.5e-9].code - adcsim.LATENCY}")
    print(f"unf_0na = {out[0.0].unf}")
    print(f"unf_0p5na = {out[0.5e-9].unf}")
    print(f"ovf_0na = {out[0.0].ovf}")
    print(f"ovf_220na = {out[220e-9].ovf}")
    ok = (out[0.0].code - adcsim.LATENCY > 3 and not out[0.0].unf and not out[0.0].ovf and not out[0.5e-9].unf
          and out[0.5e-9].code >= out[0.0].code and out[220e-9].ovf)
    print(f"range_ends_ok = {int(ok)}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "range_ends")
