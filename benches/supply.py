"""supply: conversions through supply events, on transistors with the controller in the loop.

  step 50n, step 200n   100 mV steps of VDDA in 1 us, inside 1.7 to 1.9 V (towards the middle of the
                        range and back), in the settling window, in INT and in DEINT; each code against
                        the unstepped conversion, which must carry no flag
  stall                 VDDA from 0 V stalls at 1.3 V for 100 us, then completes; a START 10 us into the
                        stall must not convert before the supply is up, and its code is judged
  brownout_deint        VDDA down to 1.1 V for 5 us inside the DEINT of a conversion, and the next one
  brownout_idle         the same between two conversions
The conversions run at GAIN 32 with an OFFSET that keeps the count of 200 nA well inside the range (31); the
supply events at 150 nA, as the power-up bench. A code more than 1 off the clean code must carry a flag
wherever a flag is allowed (stall, brown-outs); after a supply step none is allowed.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import RESET_LONG, SETTLE, T_START, TCLK, Scenario, error, pulses  # noqa: E402

GAIN = 32
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
STEP = 0.1
EDGE = 1e-6
BROWNOUT_LEVEL = 1.1
BROWNOUT_TIME = 5e-6
STALL_LEVEL = 1.3
STALL_TIME = 100e-6
EVENT_CURRENT = 150e-9
FLAGGED = 255          # a flag where none is allowed, as a code difference
SUM_PROBE = "meas tran sum_peak_v max v(xtop.sum) from={:.9g} to={:.9g}"


def step_wave(vdd, begin, end):
    """VDDA stepping by STEP towards the middle of the range at begin and back at end, each in EDGE."""
    level = vdd + (STEP if vdd < 1.85 else -STEP)
    return [(0, vdd), (begin, vdd), (begin + EDGE, level), (end, level), (end + EDGE, vdd)]


def dip(vdd, begin, level, hold):
    return [(0, vdd), (begin, vdd), (begin + EDGE, level), (begin + EDGE + hold, level),
            (begin + 2 * EDGE + hold, vdd)]


def step_scenarios(iin, vdd):
    offset = 31
    t1 = adcsim.first_int_start()
    t_deint = t1 + 256 * TCLK
    t_end = adcsim.conversion_end(t1, 321) + 4 * TCLK
    windows = {"settle": (t1 - SETTLE * TCLK + 1e-6, t1 - 4e-6),
               "int": (t1 + 16e-6, t1 + 40e-6),
               "deint": (t_deint + 2e-6, t_deint + 8e-6)}
    out = [Scenario("clean", ipd=[(0, iin)], gain=GAIN, offset=offset, t_end=t_end)]
    for phase, (begin, end) in windows.items():
        out.append(Scenario(f"step_{phase}", ipd=[(0, iin)], gain=GAIN, offset=offset, t_end=t_end,
                            vdda=step_wave(vdd, begin, end),
                            probes=[SUM_PROBE.format(begin, end + 4e-6)]))
    return out


def stall_scenarios(vdd):
    settled = Scenario("settled", ipd=[(0, EVENT_CURRENT)], gain=GAIN, offset=0,
                       t_end=adcsim.conversion_end(adcsim.first_int_start(), 321) + 4 * TCLK)
    up = EDGE + STALL_TIME
    start = EDGE + 10e-6
    # the window only bounds the run, which stops at DONE: up to 150 us for the supervisor after the stall
    t_end = adcsim.conversion_end(adcsim.int_start(start, RESET_LONG, ready=up + 150e-6), 321) + 4 * TCLK
    stall = Scenario("stall", ipd=[(0, EVENT_CURRENT)], gain=GAIN, offset=0, ramp=EDGE,
                     vdda=[(0, 0), (EDGE, STALL_LEVEL), (up, STALL_LEVEL), (up + EDGE, vdd)],
                     start=pulses(start), t_end=t_end,
                     probes=["meas tran t_int when v(phi)=0.8 rise=1",
                             f"meas tran rdy_stall_max_v max v(rdy) from={2 * EDGE:.9g} to={up:.9g}",
                             "meas tran t_rdy when v(rdy)=0.8 rise=last"])
    return [settled, stall]


def brownout_scenarios(vdd, where):
    n = adcsim.expected_count(EVENT_CURRENT, GAIN)
    t1 = adcsim.first_int_start()
    s2 = adcsim.conversion_end(t1, n) + 2e-6
    probes = ["meas tran t_rdy_fall when v(rdy)=0.8 fall=1", "meas tran t_rdy when v(rdy)=0.8 rise=last",
              f"meas tran rdy_dip_min_v min v(rdy) from={T_START:.9g}"]
    if where == "deint":
        t2 = adcsim.int_start(s2)
        begin = t2 + 256 * TCLK + 10e-6
        s3 = adcsim.conversion_end(t2, 321) + 0.5e-6
        ready = begin + 2 * EDGE + BROWNOUT_TIME + 150e-6
        t3 = adcsim.int_start(s3, RESET_LONG, ready=ready)
        return [Scenario("brownout_deint", ipd=[(0, EVENT_CURRENT)], gain=GAIN, offset=0,
                         vdda=dip(vdd, begin, BROWNOUT_LEVEL, BROWNOUT_TIME), start=pulses(T_START, s2, s3),
                         conversions=3, stop_after=s3, t_end=adcsim.conversion_end(t3, 321) + 4 * TCLK,
                         probes=probes)]
    begin = s2
    s3 = begin + 2 * EDGE + BROWNOUT_TIME + 2e-6
    ready = begin + 2 * EDGE + BROWNOUT_TIME + 150e-6
    t3 = adcsim.int_start(s3, RESET_LONG, ready=ready)
    return [Scenario("brownout_idle", ipd=[(0, EVENT_CURRENT)], gain=GAIN, offset=0,
                     vdda=dip(vdd, begin, BROWNOUT_LEVEL, BROWNOUT_TIME), start=pulses(T_START, s3),
                     conversions=2, stop_after=s3, t_end=adcsim.conversion_end(t3, 321) + 4 * TCLK,
                     probes=probes)]


def run_all(scenarios):
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s.name, (s, adcsim.results(values, s), values)

    with ThreadPoolExecutor(WORKERS) as pool:
        out = dict(pool.map(job, scenarios))
    for name, (_, results, _) in out.items():
        print(f"{name}: " + ", ".join(f"{r.code} (ovf {r.ovf} unf {r.unf}, DONE at {r.t_done * 1e6:.1f} us)"
                                      for r in results))
    return out


def flags(result):
    return result.ovf + result.unf


def main_step(iin, vdd):
    out = run_all(step_scenarios(iin, vdd))
    clean = out["clean"][1][0]
    tag = f"{iin * 1e9:.0f}"
    print(f"code_clean = {clean.code}")
    print(f"clean_flags = {flags(clean)}")
    judged = {}
    for phase in ("settle", "int", "deint"):
        _, (r,), values = out[f"step_{phase}"]
        judged[phase] = r
        print(f"sum_peak_step_{phase}_mv = {(values['sum_peak_v'] - adcsim.VCM) * 1e3:.1f}")
        print(f"step_{phase}_code_off = {r.code - clean.code}")
        print(f"step_{phase}_flags = {flags(r)}")
    # INT and DEINT conserve the charge a step moves; in the settling window SUM must also have
    # settled again before INT, so that step is judged on its own
    steady = [judged["int"], judged["deint"]]
    print(f"step_{tag}na_code_diff = {max(FLAGGED if flags(r) else abs(r.code - clean.code) for r in steady)}")
    print(f"step_{tag}na_flags = {sum(flags(r) for r in steady)}")
    settle = judged["settle"]
    print(f"step_settle_{tag}na_code_diff = {FLAGGED if flags(settle) else abs(settle.code - clean.code)}")
    print(f"step_settle_{tag}na_right_or_flagged = {error(settle, clean)}")
    return 0


def main_stall(vdd):
    out = run_all(stall_scenarios(vdd))
    settled = out["settled"][1][0]
    _, (r,), values = out["stall"]
    up = EDGE + STALL_TIME + EDGE
    if "t_int" not in values:
        raise adcsim.SimError("stall: INT never began")
    print(f"code_settled = {settled.code}")
    print(f"rdy_stall_max_v = {values['rdy_stall_max_v']:.3f}")
    print(f"stall_int_after_supply_us = {(values['t_int'] - up) * 1e6:.1f}")
    print(f"stall_wakeup_us = {(adcsim.hold_end(values['t_rdy']) - up) * 1e6:.1f}")
    print(f"stall_converted_in_stall = {int(values['t_int'] < up)}")
    print(f"stall_code_diff = {error(r, settled)}")
    print(f"stall_flagged = {flags(r)}")
    return 0


def main_brownout(vdd, where):
    (name, (s, results, values)), = run_all(brownout_scenarios(vdd, where)).items()
    clean, judged = results[0], results[1:]
    print(f"code_clean = {clean.code}")
    print(f"clean_flags = {flags(clean)}")
    print(f"rdy_dip_min_v = {values['rdy_dip_min_v']:.3f}")
    for k, r in enumerate(judged, 2):
        print(f"code_{k} = {r.code}")
        print(f"flags_{k} = {flags(r)}")
    print(f"brownout_{where}_code_diff = {max(error(r, clean) for r in judged)}")
    if "t_rdy" in values and "t_rdy_fall" in values:
        print(f"rdy_low_us = {(values['t_rdy'] - values['t_rdy_fall']) * 1e6:.1f}")
    return 0


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    part = sys.argv[1:]
    if part[:1] == ["step"] and len(part) == 2 and part[1] in ("50n", "200n"):
        return main_step(float(part[1][:-1]) * 1e-9, vdd)
    if part == ["stall"]:
        return main_stall(vdd)
    if part in (["brownout_deint"], ["brownout_idle"]):
        return main_brownout(vdd, part[0].split("_")[1])
    print("usage: supply.py step 50n|200n | stall | brownout_deint | brownout_idle", file=sys.stderr)
    return 2


if __name__ == "__main__":
    adcsim.bench_main(main, "supply")
