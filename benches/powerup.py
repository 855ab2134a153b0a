"""powerup: conversions started during and after power-up from 0 V, against a settled conversion.

VDDA, IBIAS, VCM and VDUM rise from 0 V together (uic), over 1 us, and once over 100 us; 150 nA flows into
IPD throughout, and RST_N is released 0.1 us after the start. START comes 10, 50 and 100 us (part early)
or 150 and 300 us (part late) after the 1 us ramp ends, and in part early also 10 us after the 100 us
ramp ends. The settled code is that of the same input in a conversion started from the operating point.
A code more than 1 off it must carry OVF or UNF; a conversion started after the wake-up time must read
within 1 of it and carry no flag (after_wakeup_diff).

wakeup_us is the time from the end of the ramp until a START is converted without waiting: the
supervisor's last rise of RDY plus the controller's hold. first_code_us is the time from the end of the
ramp to DONE of the conversion started 10 us after it. iref_error_deint_*_pct is the reference's error at
that conversion's de-integration, from OUT's slope against the settled conversion's.
"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import RESET_LONG, TCLK, Scenario  # noqa: E402

GAIN, OFFSET = 32, 0
IIN = 150e-9
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
AFTER_FAST = {"early": (10e-6, 50e-6, 100e-6), "late": (150e-6, 300e-6)}
RAMPS = {"fast": 1e-6, "slow": 100e-6}
FLAGGED = 255          # a flag on a conversion started after the wake-up time, as a code difference
# OUT's slope early in the first de-integration: the reference over Cint, against the settled run's
SLOPE_FROM, SLOPE_TO = 5e-6, 25e-6
PROBES = ["meas tran t_rdy when v(rdy)=0.8 rise=last",
          f"let t_slope_a = t_deint1 + {SLOPE_FROM:g}", "meas tran out_slope_a find v(xtop.out) at=$&t_slope_a",
          f"let t_slope_b = t_deint1 + {SLOPE_TO:g}", "meas tran out_slope_b find v(xtop.out) at=$&t_slope_b",
          f"let deint_slope = (out_slope_b - out_slope_a)/{SLOPE_TO - SLOPE_FROM:g}", "print deint_slope"]


def conversion_window(t_start, hold_until):
    """t_end for one conversion whose START comes at t_start, held at most until hold_until."""
    begin = max(t_start, hold_until)
    return adcsim.conversion_end(adcsim.int_start(begin, RESET_LONG), 321) + 4 * TCLK


def scenarios(part):
    # the hold cannot end before the reference's slowest start-up seen (about 110 us after a 100 us ramp)
    # plus the controller's hold; the window only bounds the run, which stops at DONE
    hold = adcsim.ready_hold() * TCLK
    out = [Scenario("settled", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, probes=PROBES,
                    t_end=adcsim.conversion_end(adcsim.first_int_start(), 321) + 4 * TCLK)]
    ramp = RAMPS["fast"]
    for after in AFTER_FAST[part]:
        t = ramp + after
        out.append(Scenario(f"fast_{after * 1e6:.0f}us", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, ramp=ramp,
                            start=[(0, 0), (t, 1), (t + 2 * TCLK, 0)], probes=PROBES,
                            t_end=conversion_window(t, 150e-6 + hold)))
    if part == "early":
        ramp = RAMPS["slow"]
        t = ramp + 10e-6
        out.append(Scenario("slow_10us", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, ramp=ramp,
                            start=[(0, 0), (t, 1), (t + 2 * TCLK, 0)], probes=PROBES,
                            t_end=conversion_window(t, ramp + 150e-6 + hold)))
    return out


def wakeup(t_rdy, ramp):
    """The first clock edge at which the hold has run out, from the end of the ramp."""
    return adcsim.hold_end(t_rdy) - ramp


def main():
    part = sys.argv[1] if len(sys.argv) == 2 else ""
    if part not in AFTER_FAST:
        print("usage: powerup.py early|late", file=sys.stderr)
        return 2
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s.name, (s, adcsim.results(values, s)[0], values)

    with ThreadPoolExecutor(WORKERS) as pool:
        out = dict(pool.map(job, scenarios(part)))
    settled = out["settled"][1]
    settled_x = adcsim.trip_clocks(out["settled"][2])
    settled_slope = out["settled"][2]["deint_slope"]
    worst, flagged, shift, after = 0, 0, 0.0, []
    for name, (s, r, values) in out.items():
        print(f"{name}: code {r.code} (ovf {r.ovf} unf {r.unf}), DONE at {r.t_done * 1e6:.1f} us")
        if name == "settled":
            continue
        flagged += r.ovf + r.unf
        worst = max(worst, 0 if r.ovf or r.unf else abs(r.code - settled.code))
        x = adcsim.trip_clocks(values)
        if x is not None and settled_x is not None:
            shift = max(shift, abs(x - settled_x))
        error_pct = (values["deint_slope"] / settled_slope - 1) * 100
        print(f"iref_error_deint_{name}_pct = {error_pct:+.3f}")
        if "t_rdy" not in values or math.isnan(values["t_rdy"]):
            raise adcsim.SimError(f"{name}: the supervisor's RDY never rose")
        t_start = s.start[1][0]
        if t_start >= adcsim.hold_end(values["t_rdy"]):
            after.append(FLAGGED if r.ovf or r.unf else abs(r.code - settled.code))
    print(f"code_settled = {settled.code}")
    print(f"powerup_code_diff = {worst}")
    print(f"powerup_flagged = {flagged}")
    # the comparator's trip against the settled conversion's, in clocks: a code step of 1 can be
    # quantization alone, this shows how far the reference really was from settled
    print(f"powerup_trip_shift_clocks = {shift:.4f}")
    if part == "late":
        if not after:
            raise adcsim.SimError("no conversion started after the wake-up time: the row has nothing to judge")
        print(f"after_wakeup_conversions = {len(after)}")
        print(f"after_wakeup_diff = {max(after)}")
    else:
        for kind, ramp in RAMPS.items():
            name = "fast_10us" if kind == "fast" else "slow_10us"
            s, r, values = out[name]
            print(f"wakeup_{kind}_us = {wakeup(values['t_rdy'], ramp) * 1e6:.1f}")
            print(f"first_code_{kind}_us = {(r.t_done - ramp) * 1e6:.1f}")
            print(f"iref_error_first_deint_{kind}_pct = {(values['deint_slope'] / settled_slope - 1) * 100:+.3f}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "powerup")
