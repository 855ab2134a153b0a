"""recovery: conversions after faults and over-range bursts, each against a clean conversion.

Every transient runs at GAIN 32 and OFFSET 0 (raw counts) with the controller in the loop:
  clean      power-up, 100 nA; after 20 us of idle 100 nA again (the clean 100 nA code) and 50 nA
  back2back  START held high: 300 nA times out (OVF), then 100 nA twice
  rst_n      220 nA with RST_N at clock 200 of INT, then 100 nA, then 100 nA after 2 us of idle
  burst_idle 1 uA for 30 us in IDLE, ending 0.3 us before START, then 50 nA
  burst_held START held high with 10 uA for two conversions, then 50 nA; SUM's rise above VDDA
  burst_reset  10 uA ending inside RESET, while the photodiode is parked on VDUM, then 50 nA
  burst_settle 10 uA ending inside the settling window, the photodiode on SUM, then 50 nA
A later code that differs from the clean one by more than 1 must carry OVF or UNF. Part faults runs clean,
back2back, rst_n and burst_idle; part bursts runs the three 10 uA bursts against clean_50, one 50 nA
conversion after power-up.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import RESET_LONG, RESET_SHORT, SETTLE, T_START, TCLK, Scenario, error, pulses  # noqa: E402

GAIN, OFFSET = 32, 0
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
PARTS = {"faults": ("clean", "back2back", "rst_n", "burst_idle"),
         "bursts": ("clean_50", "burst_held", "burst_reset", "burst_settle")}
SUM_PROBES = ["meas tran sum_max max v(xtop.sum)", "meas tran vdda_v find v(vdda) at=1u",
              "let sum_rise_mv = (sum_max - vdda_v)*1000", "print sum_rise_mv"]


def held(t_end):
    return [(0, 0), (T_START, 1), (t_end, 1)]


def scenarios(part):
    n50, n100 = adcsim.expected_count(50e-9, GAIN), adcsim.expected_count(100e-9, GAIN)
    idle = 20e-6
    out = []

    # clean
    t1 = adcsim.first_int_start()
    s2 = adcsim.conversion_end(t1, n100) + idle
    t2 = adcsim.int_start(s2)
    s3 = adcsim.conversion_end(t2, n100) + idle
    t3 = adcsim.int_start(s3)
    out.append(Scenario("clean", ipd=[(0, 100e-9), (s3 - idle / 2, 50e-9)], gain=GAIN, offset=OFFSET,
                        start=pulses(T_START, s2, s3), conversions=3, stop_after=t3,
                        t_end=adcsim.conversion_end(t3, n50) + 30 * TCLK))

    # clean_50: the reference of the bursts, one 50 nA conversion after power-up
    out.append(adcsim.single("clean_50", 50e-9, GAIN, OFFSET))

    # back2back: the first conversion times out at 320 clocks
    t1 = adcsim.first_int_start()
    t_deint1 = t1 + 256 * TCLK
    t2 = t_deint1 + (321 + 2 + RESET_LONG + SETTLE) * TCLK
    t3 = adcsim.conversion_end(t2, n100) + (1 + RESET_SHORT + SETTLE) * TCLK
    t_end = adcsim.conversion_end(t3, n100) + 30 * TCLK
    out.append(Scenario("back2back", ipd=[(0, 300e-9), (t_deint1 + 2 * TCLK, 100e-9)], gain=GAIN, offset=OFFSET,
                        start=held(t_end), conversions=3, stop_after=t3, t_end=t_end))

    # rst_n at clock 200 of a 220 nA integration
    t1 = adcsim.first_int_start()
    t_rst = t1 + 200.3 * TCLK
    s2 = t_rst + 4 * TCLK + 0.1e-6
    t2 = adcsim.int_start(s2, RESET_LONG, rst_n=t_rst + 2 * TCLK)
    s3 = adcsim.conversion_end(t2, n100) + 2e-6
    t3 = adcsim.int_start(s3)
    out.append(Scenario("rst_n", ipd=[(0, 220e-9), (t_rst, 100e-9)], gain=GAIN, offset=OFFSET,
                        rst_n=[(0, 0), (adcsim.RST_RELEASE, 1), (t_rst, 0), (t_rst + 2 * TCLK, 1)],
                        start=pulses(T_START, s2, s3), conversions=2, stop_after=t3,
                        t_end=adcsim.conversion_end(t3, n100) + 30 * TCLK))

    # burst_idle: 1 uA for 30 us in IDLE, back to 50 nA 0.3 us before START
    t1 = adcsim.first_int_start()
    s2 = adcsim.conversion_end(t1, n50) + 32e-6
    t2 = adcsim.int_start(s2)
    out.append(Scenario("burst_idle", ipd=[(0, 50e-9), (s2 - 30.3e-6, 1e-6), (s2 - 0.3e-6, 50e-9)],
                        gain=GAIN, offset=OFFSET, start=pulses(T_START, s2), conversions=2, stop_after=t2,
                        t_end=adcsim.conversion_end(t2, 321) + 4 * TCLK))

    # burst_held: two timed-out conversions at 10 uA, then 50 nA
    t1 = adcsim.first_int_start()
    t_deint2 = t1 + (256 + 321 + 2 + RESET_LONG + SETTLE + 256) * TCLK
    t3 = t_deint2 + (321 + 2 + RESET_LONG + SETTLE) * TCLK
    t_end = adcsim.conversion_end(t3, n50) + 30 * TCLK
    out.append(Scenario("burst_held", ipd=[(0, 10e-6), (t_deint2 + 2 * TCLK, 50e-9)], gain=GAIN, offset=OFFSET,
                        start=held(t_end), conversions=3, stop_after=t3, t_end=t_end, probes=SUM_PROBES))

    # burst_reset and burst_settle: 10 uA from the first DONE into the next RESET
    t1 = adcsim.first_int_start()
    done1 = adcsim.conversion_end(t1, n50)
    s2 = done1 + 10e-6
    t2 = adcsim.int_start(s2)
    t_reset2 = t2 - (RESET_SHORT + SETTLE) * TCLK
    for name, t_stop in (("burst_reset", t_reset2 + 4.3 * TCLK), ("burst_settle", t_reset2 + (RESET_SHORT + 4.3) * TCLK)):
        out.append(Scenario(name, ipd=[(0, 50e-9), (done1 + 2e-6, 10e-6), (t_stop, 50e-9)], gain=GAIN,
                            offset=OFFSET, start=pulses(T_START, s2), conversions=2, stop_after=t2,
                            t_end=adcsim.conversion_end(t2, 321) + 4 * TCLK, probes=SUM_PROBES))
    return [s for s in out if s.name in PARTS[part]]


def main():
    part = sys.argv[1] if len(sys.argv) == 2 else ""
    if part not in PARTS:
        print("usage: recovery.py faults|bursts", file=sys.stderr)
        return 2
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s.name, (adcsim.results(values, s), values)

    with ThreadPoolExecutor(WORKERS) as pool:
        out = dict(pool.map(job, scenarios(part)))
    for name, (results, values) in out.items():
        codes = ", ".join(f"{r.code} (ovf {r.ovf} unf {r.unf})" for r in results)
        print(f"{name}: {codes}")

    if part == "faults":
        clean100, clean50 = out["clean"][0][1], out["clean"][0][2]
        print(f"code_clean_100na = {clean100.code}")
        print(f"code_clean_50na = {clean50.code}")
        print(f"code_power_up_100na = {out['clean'][0][0].code}")
        b2b = out["back2back"][0]
        rst = out["rst_n"][0]
        rows = {
            "r6_back2back_diff": error(b2b[1], clean100),
            "r6_rst_n_diff": error(rst[0], clean100),
            "l8_back2back_diff": error(b2b[2], clean100),
            "l8_idle_2us_diff": error(rst[1], clean100),
            "r10_idle_burst_diff": error(out["burst_idle"][0][1], clean50),
        }
        print(f"ovf_300na = {b2b[0].ovf}")
    else:
        clean50 = out["clean_50"][0][0]
        print(f"code_clean_50na = {clean50.code}")
        rows = {
            "r10_held_burst_diff": error(out["burst_held"][0][2], clean50),
            "r10_reset_burst_diff": error(out["burst_reset"][0][1], clean50),
            "r10_settle_burst_diff": error(out["burst_settle"][0][1], clean50),
        }
        rise = out["burst_held"][1]["sum_rise_mv"]
        print(f"sum_above_vdda_mv = {max(0.0, rise):.1f}")
        print(f"sum_rise_settle_burst_mv = {out['burst_settle'][1]['sum_rise_mv']:.1f}")
    for name, value in rows.items():
        print(f"{name} = {value}")
    print(f"recovery_worst_diff = {max(rows.values())}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "recovery")
