"""recovery: review R6 on transistors. A conversion after a fault must equal one after a long idle.

Three transients at the corner, GAIN 32 and OFFSET 0 (raw counts), controller in the loop:
  idle        power-up, then 100 nA (the reference code)
  back2back   START held high: 300 nA times out (OVF), and the next conversion, at 100 nA, follows at
              once (the input changes while the photodiode is on VDUM, during the first de-integration)
  rst_n       220 nA, RST_N pulled low at clock 200 of the integration, then START again at 100 nA
Prints each code and r6_back2back_diff / r6_rst_n_diff (codes, against idle). Exit non-zero on any
failed simulation or a missing DONE.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import FIRST_EDGE, T_START, TCLK, Scenario  # noqa: E402

GAIN, OFFSET = 32, 0


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()
    edge0 = T_START + TCLK - (T_START - FIRST_EDGE) % TCLK      # the edge that takes START
    t_int = edge0 + 64 * TCLK                                     # first INT after the power-up reset
    t_deint = t_int + 256 * TCLK
    n100 = adcsim.expected_count(100e-9, GAIN)
    idle = adcsim.single("idle", 100e-9, GAIN, OFFSET)
    # back to back: the first conversion times out at 320 clocks; START stays high until the second runs
    t_second_deint = t_deint + (321 + 2 + 64 + 256) * TCLK
    b2b = Scenario("back2back", ipd=[(0, 300e-9), (t_deint + 2 * TCLK, 100e-9)], gain=GAIN, offset=OFFSET,
                   start=[(0, 0), (T_START, 1), (t_deint + 330 * TCLK, 0)], conversions=2,
                   t_end=t_second_deint + (n100 + 30) * TCLK)
    # RST_N at clock 200 of a 220 nA integration, then a fresh START at 100 nA
    t_rst = t_int + 200 * TCLK + 0.3 * TCLK
    t_start2 = t_rst + 4 * TCLK + 0.1e-6
    rst = Scenario("rst_n", ipd=[(0, 220e-9), (t_rst, 100e-9)], gain=GAIN, offset=OFFSET,
                   rst_n=[(0, 0), (0.4e-6, 1), (t_rst, 0), (t_rst + 2 * TCLK, 1)],
                   start=[(0, 0), (T_START, 1), (T_START + 2 * TCLK, 0), (t_start2, 1), (t_start2 + 2 * TCLK, 0)],
                   t_end=t_start2 + (2 + 64 + 256 + n100 + 30) * TCLK)

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s, adcsim.results(values, s)

    with ThreadPoolExecutor(2) as pool:
        out = {s.name: res for s, res in pool.map(job, [idle, b2b, rst])}
    ref = out["idle"][0]
    first, second = out["back2back"]
    after = out["rst_n"][0]
    print(f"idle: 100 nA code {ref.code} ovf {ref.ovf} unf {ref.unf}")
    print(f"back2back: 300 nA code {first.code} ovf {first.ovf}; then 100 nA code {second.code}")
    print(f"rst_n: 100 nA after RST_N mid-integration code {after.code}")
    print(f"code_idle = {ref.code}")
    print(f"code_back2back = {second.code}")
    print(f"code_after_rst_n = {after.code}")
    print(f"ovf_300na = {first.ovf}")
    print(f"r6_back2back_diff = {abs(second.code - ref.code)}")
    print(f"r6_rst_n_diff = {abs(after.code - ref.code)}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "recovery")
