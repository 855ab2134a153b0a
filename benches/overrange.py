"""overrange: over-range currents inside a conversion, each then 50 nA, against a clean 50 nA conversion.

  settle_I_K  I (1.2, 1.5 or 2 uA) from the start of the settling window to K clocks before INT
              (12, 4 or 1.5), then 50 nA: above what the OTA can sink, below what reaches the clamp
  int_end     10 uA in the last two clocks of INT, then 50 nA; the conversion after it too
Every transient runs at GAIN 32 and OFFSET 0 (raw counts) with the controller in the loop. A code more
than 1 off the clean code must carry OVF or UNF, and the clean conversions must carry no flag.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import RESET_LONG, RESET_SHORT, SETTLE, T_START, TCLK, Scenario, error, pulses  # noqa: E402

GAIN, OFFSET = 32, 0
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
LEVELS = (1.2e-6, 1.5e-6, 2e-6)
ENDS = (12, 4, 1.5)                 # clocks before INT


def scenarios():
    n50 = adcsim.expected_count(50e-9, GAIN)
    t1 = adcsim.first_int_start()
    single_end = adcsim.conversion_end(t1, 321) + 4 * TCLK
    out = [Scenario("clean", ipd=[(0, 50e-9)], gain=GAIN, offset=OFFSET, t_end=single_end)]

    # bursts in the settling window of the first conversion
    for level in LEVELS:
        for end in ENDS:
            name = f"settle_{level * 1e6:.1f}u_{end:g}".replace(".", "p")
            out.append(Scenario(name, ipd=[(0, 50e-9), (t1 - SETTLE * TCLK, level), (t1 - end * TCLK, 50e-9)],
                                gain=GAIN, offset=OFFSET, t_end=single_end))

    # 10 uA in the last two clocks of INT, then a second conversion at 50 nA
    t_deint = t1 + 256 * TCLK
    s2 = adcsim.conversion_end(t1, 321) + 2e-6
    t2 = adcsim.int_start(s2, RESET_LONG)
    out.append(Scenario("int_end", ipd=[(0, 50e-9), (t_deint - 2 * TCLK, 10e-6), (t_deint, 50e-9)], gain=GAIN,
                        offset=OFFSET, start=pulses(T_START, s2), conversions=2, stop_after=t2,
                        t_end=adcsim.conversion_end(t2, n50) + 30 * TCLK))
    return out


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s.name, adcsim.results(values, s)

    with ThreadPoolExecutor(WORKERS) as pool:
        out = dict(pool.map(job, scenarios()))
    for name, results in out.items():
        print(f"{name}: " + ", ".join(f"{r.code} (ovf {r.ovf} unf {r.unf})" for r in results))

    clean = out["clean"][0]
    settle = [error(results[0], clean) for name, results in out.items() if name.startswith("settle_")]
    late = out["int_end"]
    print(f"code_clean_50na = {clean.code}")
    print(f"clean_flags = {clean.ovf + clean.unf}")
    print(f"settle_burst_diff = {max(settle)}")
    print(f"settle_burst_flagged = {sum(results[0].ovf for name, results in out.items() if name.startswith('settle_'))}")
    print(f"int_end_burst_diff = {max(error(late[0], clean), error(late[1], clean))}")
    print(f"int_end_burst_flagged = {late[0].ovf}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "overrange")
