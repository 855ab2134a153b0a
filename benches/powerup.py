"""powerup: conversions started during and after power-up from 0 V, against a settled conversion.

VDDA, IBIAS, VCM and VDUM rise from 0 V together (uic), over 1 us, and once over 100 us; 150 nA flows into
IPD throughout, and RST_N is released 0.1 us after the start. START comes 10, 50, 100, 150 and 300 us after
the 1 us ramp ends, and 10 us after the 100 us ramp ends. The settled code is that of the same input in a
conversion started from the operating point. A code more than 1 off it must carry OVF or UNF.

wakeup_us is the time from the end of the ramp until a START is converted without waiting: the start-up
detector's last rise (RDY) plus the controller's hold (READY_HOLD clocks after its two-flop synchroniser).
first_code_us is the time from the end of the ramp to DONE of the conversion started 10 us after it.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adcsim  # noqa: E402
from adcsim import RESET_LONG, SETTLE, T_START, TCLK, Scenario  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GAIN, OFFSET = 32, 0
IIN = 150e-9
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
AFTER_FAST = (10e-6, 50e-6, 100e-6, 150e-6, 300e-6)
RAMPS = {"fast": 1e-6, "slow": 100e-6}
PROBES = ["meas tran t_rdy when v(rdy)=0.8 rise=last"]


def ready_hold():
    """READY_HOLD of the controller, read from its source so that the bench follows the design."""
    found = re.search(r"parameter int READY_HOLD\s*=\s*(\d+)", (ROOT / "rtl/adc_ctrl.sv").read_text())
    if not found:
        raise adcsim.SimError("rtl/adc_ctrl.sv has no READY_HOLD parameter")
    return int(found[1])


def conversion_window(t_start, hold_until):
    """t_end for one conversion whose START comes at t_start, held at most until hold_until."""
    begin = max(t_start, hold_until)
    return adcsim.conversion_end(adcsim.int_start(begin, RESET_LONG), 321) + 4 * TCLK


def scenarios():
    # the hold cannot end before the reference's slowest start-up seen (about 110 us after a 100 us ramp)
    # plus the controller's hold; the window only bounds the run, which stops at DONE
    hold = ready_hold() * TCLK
    out = [Scenario("settled", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, t_end=conversion_window(T_START, 0))]
    ramp = RAMPS["fast"]
    for after in AFTER_FAST:
        t = ramp + after
        out.append(Scenario(f"fast_{after * 1e6:.0f}us", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, ramp=ramp,
                            start=[(0, 0), (t, 1), (t + 2 * TCLK, 0)], probes=PROBES,
                            t_end=conversion_window(t, 120e-6 + hold)))
    ramp = RAMPS["slow"]
    t = ramp + 10e-6
    out.append(Scenario("slow_10us", ipd=[(0, IIN)], gain=GAIN, offset=OFFSET, ramp=ramp,
                        start=[(0, 0), (t, 1), (t + 2 * TCLK, 0)], probes=PROBES,
                        t_end=conversion_window(t, ramp + 120e-6 + hold)))
    return out


def wakeup(t_rdy, ramp):
    """The first clock edge at which the hold has run out, from the end of the ramp."""
    edge = adcsim.next_edge(t_rdy) + (2 + ready_hold()) * TCLK
    return edge - ramp


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()

    def job(s):
        values = adcsim.run(s, header, netlist, folder, vvp)
        return s.name, (s, adcsim.results(values, s)[0], values)

    with ThreadPoolExecutor(WORKERS) as pool:
        out = dict(pool.map(job, scenarios()))
    settled = out["settled"][1]
    settled_x = adcsim.trip_clocks(out["settled"][2])
    worst, flagged, shift = 0, 0, 0.0
    for name, (s, r, values) in out.items():
        print(f"{name}: code {r.code} (ovf {r.ovf} unf {r.unf}), DONE at {r.t_done * 1e6:.1f} us")
        if name == "settled":
            continue
        flagged += r.ovf + r.unf
        worst = max(worst, 0 if r.ovf or r.unf else abs(r.code - settled.code))
        x = adcsim.trip_clocks(values)
        if x is not None and settled_x is not None:
            shift = max(shift, abs(x - settled_x))
    print(f"code_settled = {settled.code}")
    print(f"powerup_code_diff = {worst}")
    print(f"powerup_flagged = {flagged}")
    # the comparator's trip against the settled conversion's, in clocks: a code step of 1 can be
    # quantization alone, this shows how far the reference really was from settled
    print(f"powerup_trip_shift_clocks = {shift:.4f}")
    for kind, ramp in RAMPS.items():
        name = "fast_10us" if kind == "fast" else "slow_10us"
        s, r, values = out[name]
        if "t_rdy" not in values or math.isnan(values["t_rdy"]):
            raise adcsim.SimError(f"{name}: the start-up detector's RDY never rose")
        print(f"wakeup_{kind}_us = {wakeup(values['t_rdy'], ramp) * 1e6:.1f}")
        print(f"first_code_{kind}_us = {(r.t_done - ramp) * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "powerup")
