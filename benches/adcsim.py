"""Transistor conversions of the ADC with the SystemVerilog controller co-simulated (d_cosim, Icarus).

Every bench that converts on transistors builds its deck here: the sign-off header (models, .temp, vdd)
and netlist (the leaf cells) come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the analog top from
cells/adc_top.spice, the controller from rtl/ compiled by Icarus into the run folder.

The bench around the macro (architecture, "Ports"): VDDA from the corner's supply; VCM and VDUM at 1.1 V
from their own sources; IBIAS 1 uA from VDDA into the pin (counted in VDDA's power); the photodiode as an
ideal current source into IPD with Cpd = 10 pF; CLK at 4 MHz; GAIN as static levels; OFFSET as static
digital inputs of the controller.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))      # model/ and trim/, for trim_from and bench_main
TCLK = 250e-9
LATENCY = 1                 # rtl/adc_ctrl.sv: N = ceil(x) + LATENCY
START_SYNC = 2              # clocks of START's synchroniser
READY_SYNC = 1              # clocks from RDY's rise to the hold's first count
RESET_SYNC = 2              # clocks of RST_N's release synchroniser
RESET_LONG = 64             # empty part of the reset after power-up, RST_N, OVF or UNF
RESET_SHORT = 8
SETTLE = 32                 # settling window at the end of RESET, photodiode on SUM
T_START = 0.51e-6           # START rises between the clock edges at 0.5 us and 0.75 us
RST_RELEASE = 0.1e-6        # power-up RST_N release; the controller leaves reset two edges later, at 0.5 us
FIRST_EDGE = 250e-9         # clock rising edges at k * 250 ns, k >= 1 (d_osc below)
EDGE_LEAD = 0.1e-9          # the analog time point ahead of each rising edge (deck, check_count)
VCM = 1.1
CPD = 10e-12
COSIM_DELAY = 2e-9          # the controller's outputs after each clock edge (deck)


class SimError(RuntimeError):
    """A simulation that failed or gave no result: never a pass."""


def bench_setup():
    """What every command bench starts with, from signoff's environment: its run folder, the header
    (models, .temp, vdd), the netlist of the leaf cells, and the controller compiled into the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    return folder, header, netlist, compile_controller(folder)


def bench_main(main, name):
    """Run a command bench's main(); a failed simulation or trim exits non-zero with its reason."""
    from trim.procedure import TrimError
    try:
        sys.exit(main())
    except SimError as e:
        print(f"{name} bench failed: {e}", file=sys.stderr)
        sys.exit(2)
    except TrimError as e:
        print(f"{name} bench: the trim can't be computed: {e}", file=sys.stderr)
        sys.exit(3)


def trim_from(reads, **trim_args):
    """GAIN' and OFFSET' (trim/procedure.py) from [(current, Result)] of two transistor reads."""
    from trim.procedure import Read, compute
    return compute(*[Read(i, r.code, True, bool(r.ovf), bool(r.unf)) for i, r in reads], **trim_args)


def compile_controller(folder):
    """Compile the controller and its d_cosim wrapper into the run folder."""
    folder = Path(folder)
    vvp = folder / "adc_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/adc_ctrl.sv"),
                           str(ROOT / "rtl/adc_cosim.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise SimError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def header_at(header_text, temp=None, vdd=None):
    """The sign-off header with its .temp and vdd replaced (the trim conversions run at 27 C, 1.8 V)."""
    text = header_text
    if temp is not None:
        text, n = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if n != 1:
            raise SimError("the header has no single .temp line to replace")
    if vdd is not None:
        text, n = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
        if n != 1:
            raise SimError("the header has no single vdd parameter to replace")
    return text


def header_sample(header_text, seed):
    """The sign-off header with the kit's mismatch switched on and its seed set: one mismatch sample."""
    text, n = re.subn(r"(?m)^\.param MC_MM_SWITCH=\S+", ".param MC_MM_SWITCH=1", header_text)
    text, k = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)
    if n != 1 or k != 1:
        raise SimError("the header has no single mismatch switch and seed to set")
    return text


@dataclass
class Scenario:
    """One transient: inputs as piecewise-linear lists of (time, value) and the DONE pulses to read."""

    name: str
    ipd: list                      # [(t, amps)], current into IPD
    gain: int = 32
    offset: int = 0
    start: list = None             # [(t, 0 or 1)]; default: one START pulse at T_START
    rst_n: list = None             # [(t, 0 or 1)]; default: low until 0.1 us (power-up)
    conversions: int = 1           # DONE pulses to read
    t_end: float = 165e-6
    probes: list = field(default_factory=list)   # extra lines for the .control block (measures)
    maxstep: float = TCLK          # transient step limit
    cpd: float = CPD               # capacitance at IPD (the photodiode's, or a tester's)
    vcm: float = VCM               # the OTA's reference input
    vdum: float = VCM              # the dummy node
    ramp: float = 0.0              # > 0: VDDA, IBIAS, VCM and VDUM rise from 0 V over this time (uic)
    vdda: list = None              # [(t, volts)], VDDA as straight segments; default the corner's supply
    stop_after: float = None       # several conversions: the run stops at the first DONE after this time,
                                   # which must fall after the DONE before it (the last INT's start)

    def pwl(self, points, scale=1.0, edge=1e-9):
        out, last = [], None
        for t, v in points:
            if last is not None and t > 0:
                out.append(f"{max(t - edge, 0):.12g} {last * scale:.6g}")
            out.append(f"{t:.12g} {v * scale:.6g}")
            last = v
        return "PWL(" + " ".join(out) + ")"


def deck(scenario, header_text, netlist_path, vvp, save_waves=False):
    s = scenario
    start = s.start if s.start is not None else [(0, 0), (T_START, 1), (T_START + 2 * TCLK, 0)]
    rst_n = s.rst_n if s.rst_n is not None else [(0, 0), (RST_RELEASE, 1)]
    gain_bits = [(s.gain >> k) & 1 for k in range(6)]
    off = s.offset & 0x7F
    off_bits = [(off >> k) & 1 for k in range(7)]
    if s.ramp:
        rise = lambda level: f"PWL(0 0 {s.ramp:.6g} {level})"  # noqa: E731
        supplies = ["* power-up: every supply and the bias reference rise together from 0 V",
                    f"VDDA vdda 0 {rise('{vdd}')}", f"VDUM vdum 0 {rise(f'{s.vdum:.6g}')}",
                    f"IVCM 0 vcm {rise(f'{s.vcm * 1e-3:.6g}')}", "RVCM vcm 0 1k",
                    f"IBIAS vdda ibias {rise('1u')}"]
    else:
        supplies = ["VDDA vdda 0 {vdd}", f"VDUM vdum 0 {s.vdum:.6g}",
                    "* VCM and the GAIN levels as Norton sources (1 kOhm). A voltage source whose only load is",
                    "* gate capacitance failed the current convergence test on the short step after an edge point",
                    f"IVCM 0 vcm {s.vcm * 1e-3:.6g}", "RVCM vcm 0 1k",
                    "* 1 uA bias reference from VDDA into the IBIAS pin: counted in the analog power",
                    "IBIAS vdda ibias 1u"]
    if s.vdda:
        segments = " ".join(f"{t:.12g} {v:.6g}" for t, v in s.vdda)
        supplies = [f"VDDA vdda 0 PWL({segments})" if line.startswith("VDDA ") else line for line in supplies]
    lines = [f"* conversion deck {s.name} (generated by benches/adcsim.py)", header_text.rstrip(),
             f'.include "{netlist_path}"', f'.include "{ROOT / "cells/adc_top.spice"}"', *supplies,
             "* photodiode: current into IPD, 10 pF",
             f"IPD 0 ipd {s.pwl(s.ipd)}", f"CPD ipd 0 {s.cpd:g}"]
    lines += ["Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp ovl rdy shi adc_top",
              "* controller inputs. The 4 MHz clock is digital (XSPICE d_osc): it reaches only the controller,",
              "* and an analog clock's edges would cost the transient 3 times the time steps (doc/failures.md)",
              "VCNTL cntl 0 0", "aclk cntl dclk clk4m",
              f".model clk4m d_osc cntl_array=[0 1] freq_array=[{1 / TCLK:.6g} {1 / TCLK:.6g}] duty_cycle=0.5 "
              "init_phase=180 rise_delay=10p fall_delay=10p",
              "* an analog point 0.1 ns before every rising edge. Without it a step could cross an edge by up to",
              "* maxstep, d_cosim cut it back to the Verilog's output, and a rejected retry landed before the time",
              "* the Verilog had reached ('time reversal', doc/failures.md)",
              *edge_points(s.t_end),
              *([f"VGATE gate 0 PWL(0 0 {s.stop_after:.12g} 0 {s.stop_after + 1e-9:.12g} 1)", "RGATE gate 0 1meg"]
                if s.conversions > 1 and s.stop_after else []),
              f"VRST rstn 0 {s.pwl(rst_n, 1.8)}", f"VSTART start 0 {s.pwl(start, 1.8)}",
              "aadc [rstn start comp ovl rdy shi] [drstn dstart dcomp dovl drdy dshi] bridge_in",
              ".model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p"]
    for k, b in enumerate(off_bits):
        lines.append(f"aoff{k} doff{k} {'hi' if b else 'lo'}")
    for k, b in enumerate(gain_bits):
        lines.append(f"again{k} dgain{k} {'hi' if b else 'lo'}")
    lines += [".model hi d_pullup", ".model lo d_pulldown",
              "acos [dshi drdy dovl dgain5 dgain4 dgain3 dgain2 dgain1 dgain0 doff6 doff5 doff4 doff3 doff2 doff1 doff0 "
              "dcomp dstart drstn dclk] "
              "[dg5 dg4 dg3 dg2 dg1 dg0 dphrn dphi dphd dbusy dunf dovf ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl",
              "* the compiled controller by a path without capitals: ngspice lowercases d_cosim's sim_args",
              "* outputs come 2 ns after the edge, longer than the first step after an edge point, so d_cosim",
              "* posts them at once and never cuts a step back",
              f'.model ctrl d_cosim delay={COSIM_DELAY:.3g} simulation="ivlng" sim_args=["{vvp}"]',
              "agq [dg0 dg1 dg2 dg3 dg4 dg5] [g0 g1 g2 g3 g4 g5] bridge_lo",
              "* phase lines to the analog top; PH_RST comes inverted (rtl/adc_cosim.sv) so that it is high at the",
              "* operating point, before the Verilog runs: the controller powers up in reset",
              "ainv dphrn dphr dinv", ".model dinv d_inverter rise_delay=10p fall_delay=10p",
              "aphr [dphr] [phr] bridge_lo", "aphs [dphi dphd] [phi phd] bridge_lo",
              "aflg [dbusy dunf dovf ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] "
              "[busy unf ovf done c7 c6 c5 c4 c3 c2 c1 c0] bridge_lo",
              ".model bridge_lo dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=2n t_fall=2n",
              "* Gear: trapezoidal integration rang point to point on the supply current and the comparator",
              ".option method=gear",
              ".control", "set num_threads=1",
              "save vdda#branch v(vdda) v(xtop.out) v(xtop.sum) v(done) v(busy) v(phi) v(phd) v(comp) v(unf) v(ovf) v(rdy) v(shi) "
              + " ".join(f"v(c{k})" for k in range(8)) + (" v(gate)" if s.conversions > 1 and s.stop_after else "")
              + (" all" if save_waves else ""),
              *(["* one conversion: the run stops as DONE is high, so nothing after the result is simulated",
                  "stop when v(done)>1.5"] if s.conversions == 1 else []),
              *(["* the last conversion: the run stops at the first DONE after the gate has risen",
                  "stop when v(done)>1.5 when v(gate)>0.5"] if s.conversions > 1 and s.stop_after else []),
              f"tran 10n {s.t_end:.6g} 0 {s.maxstep:.3g}" + (" uic" if s.ramp else "")]
    for n in range(1, s.conversions + 1):
        # the bridges swing 0..vdd (1.7 to 1.9 V): 0.8 V is a safe logic threshold at every corner
        lines.append(f"meas tran t_done{n} when v(done)=0.8 rise={n}")
        if n == s.conversions and (s.conversions == 1 or s.stop_after):
            # read at the run's last point, where DONE (and with it CODE and the flags) is above 1.5 V
            lines.append("let last = length(time) - 1")
            for name in ["unf", "ovf"] + [f"c{k}" for k in range(8)]:
                lines += [f"let {name}_{n} = v({name})[last]", f"print {name}_{n}"]
        else:
            lines.append(f"let t_read{n} = t_done{n} + 100n")
            for name in ["unf", "ovf"] + [f"c{k}" for k in range(8)]:
                lines.append(f"meas tran {name}_{n} find v({name}) at=$&t_read{n}")
        # de-integration start and the comparator's trip, for the count's cross-check in results()
        lines.append(f"meas tran t_deint{n} when v(phd)=0.8 rise={n}")
        lines.append(f"let t_from{n} = t_deint{n}")
        for k in range(1, 4):
            lines.append(f"meas tran t_rise{n}_{k} when v(comp)=0.9 rise={k} from=$&t_from{n}")
            lines.append(f"meas tran t_fall{n}_{k} when v(comp)=0.9 fall={k} from=$&t_from{n}")
    lines.append("let t_last = time[length(time) - 1]")
    lines += ["meas tran out_min min v(xtop.out) from=2u to=$&t_last",
              "meas tran out_max max v(xtop.out) from=2u to=$&t_last", *s.probes]
    if save_waves:
        lines.append("write waves.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edge_points(t_end):
    """A 0 V source whose PWL corners put an analog time point EDGE_LEAD before each rising clock edge,
    up to t_end. The d_osc's edges reach the controller at exactly k * TCLK (eprint dclk)."""
    times, k = [], 1
    while k * TCLK < t_end:
        times.append(f"{k * TCLK - EDGE_LEAD:.12g} 0")
        k += 1
    rows = [" ".join(times[i:i + 8]) for i in range(0, len(times), 8)]
    return ["VEDGE edge 0 PWL(0 0", *[f"+ {row}" for row in rows], "+ )", "REDGE edge 0 1meg"]


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)")


def parse(text):
    values = {}
    for line in text.splitlines():
        m = VALUE.match(line)
        if m:
            try:
                values[m[1].lower()] = float(m[2])
            except ValueError:
                pass
    return values


FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)(?!.*measure)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|could not find a valid modelname")


# d_cosim and the Icarus shim when ngspice asks for a time the Verilog has already passed
OUT_OF_STEP = re.compile(r"time reversal|time is behind vtime")


def ngspice(sub, deck_name="deck.sp"):
    """Run a deck in its folder on one thread; its output is kept in run.log."""
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=sub, capture_output=True, text=True, env=env)
    text = done.stdout + "\n" + done.stderr
    (Path(sub) / "run.log").write_text(text)
    return done, text


def run(scenario, header_text, netlist_path, folder, vvp, save_waves=False):
    """Run one scenario in its own folder. Returns the parsed values; raises SimError on any failure.

    The controller runs in Icarus through d_cosim, which cannot step back. The deck keeps ngspice from
    ever asking for an earlier time than the Verilog has reached (edge points, d_cosim's delay), so a
    'time reversal' from the shim means the two simulators went out of step: an error, never a result.
    """
    sub = Path(folder) / scenario.name
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "deck.sp").write_text(deck(scenario, header_text, netlist_path, os.path.relpath(vvp, sub), save_waves))
    done, text = ngspice(sub)
    bad = [ln for ln in text.splitlines() if FATAL.search(ln) or OUT_OF_STEP.search(ln)]
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed in {sub}: {'; '.join(bad[:3]) or 'exit ' + str(done.returncode)}")
    return parse(text)


def simulate(sub, text, needs):
    """Write a deck into its own folder and run it; its printed figures, which must hold needs."""
    sub = Path(sub)
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "deck.sp").write_text(text)
    done, log = ngspice(sub)
    values = parse(log)
    missing = [name for name in needs if name not in values]
    if done.returncode != 0 or missing:
        raise SimError(f"ngspice failed in {sub}: {', '.join(missing) or 'exit ' + str(done.returncode)}")
    return values


@dataclass
class Result:
    code: int
    ovf: int
    unf: int
    t_done: float


def results(values, scenario):
    """The code and flags of each DONE pulse. A DONE that never came is an error, never a zero."""
    out = []
    for n in range(1, scenario.conversions + 1):
        if f"t_done{n}" not in values:
            raise SimError(f"{scenario.name}: DONE pulse {n} never came before {scenario.t_end * 1e6:.1f} us")
        bit = lambda name: int(values[f"{name}_{n}"] > 0.9)  # noqa: E731
        code = sum(bit(f"c{k}") << k for k in range(8))
        out.append(Result(code, bit("ovf"), bit("unf"), values[f"t_done{n}"]))
        check_count(scenario, values, n, code, bit("ovf"))
    return out


def trip_time(values, n):
    """The comparator's trip as the controller's flops can see it: the first rise of COMP after
    de-integration starts that is still high at the next clock edge. A shorter pulse (a kick at a
    phase edge) is not a trip. None when there is no such rise among the first three."""
    t_deint = values.get(f"t_deint{n}")
    if t_deint is None:
        return None
    falls = sorted(values[f"t_fall{n}_{k}"] for k in range(1, 4) if f"t_fall{n}_{k}" in values)
    for k in range(1, 4):
        rise = values.get(f"t_rise{n}_{k}")
        if rise is None:
            return None
        fall = next((f for f in falls if f > rise), None)
        if fall is None or next_edge(rise) < fall:
            return rise
    return None


def trip_clocks(values, n=1):
    """The comparator's trip in clocks from the edge that started de-integration, or None."""
    t_deint, t_trip = values.get(f"t_deint{n}"), trip_time(values, n)
    if t_deint is None or t_trip is None:
        return None
    edge0 = math.floor((t_deint - FIRST_EDGE) / TCLK + 1e-6) * TCLK + FIRST_EDGE
    return (t_trip - edge0) / TCLK


def check_count(scenario, values, n, code, ovf):
    """Cross-check of the co-simulation: the controller's count must be the one that the analog
    comparator's trip time gives, N = ceil(x) + L with x in clocks from the edge that started the
    de-integration (rtl/adc_ctrl.sv), and with no trip the conversion must carry OVF. The adc_bridge
    sees the comparator only at analog points, and the last one before each edge is EDGE_LEAD ahead of
    it. A trip in those 0.1 ns may be taken by either edge and is not judged, which is about a flop's
    setup-and-hold window. A mismatch anywhere else is an error, never a result."""
    t_deint = values.get(f"t_deint{n}")
    if t_deint is None:
        return
    x = trip_clocks(values, n)
    if x is None:
        if not ovf and f"t_rise{n}_1" in values:
            raise SimError(f"{scenario.name}: conversion {n} gave code {code} without OVF, but the comparator "
                           "never held a trip across a clock edge: co-simulation out of step")
        return
    before_edge = (round(x) - x) * TCLK
    if 0 <= before_edge < EDGE_LEAD:
        return
    expect = max(0, math.ceil(x) + LATENCY)
    offset = scenario.offset
    # an OVF conversion reads 255 whatever its count (the time-out, or the SUM clamp seen in INT)
    if not ovf and expect <= 320 and 0 <= expect - offset <= 255 and code != expect - offset:
        raise SimError(f"{scenario.name}: conversion {n} counted {code + offset} clocks, but the comparator "
                       f"tripped {x:.3f} clocks into de-integration (count {expect}): co-simulation out of step")


def pulses(*times):
    """START as two-clock pulses at the given times."""
    points = [(0, 0)]
    for t in times:
        points += [(t, 1), (t + 2 * TCLK, 0)]
    return points


def error(result, clean):
    """Codes off a clean conversion; 0 where the conversion carries a flag."""
    return 0 if result.ovf or result.unf else abs(result.code - clean.code)


def next_edge(t):
    """The first rising clock edge after t."""
    return FIRST_EDGE + (math.floor((t - FIRST_EDGE) / TCLK) + 1) * TCLK


def ready_hold():
    """READY_HOLD of the controller, read from its source so that the benches follow the design."""
    found = re.search(r"parameter int READY_HOLD\s*=\s*(\d+)", (ROOT / "rtl/adc_ctrl.sv").read_text())
    if not found:
        raise SimError("rtl/adc_ctrl.sv has no READY_HOLD parameter")
    return int(found[1])


def hold_end(t_ready, reset=False):
    """The clock edge after which a conversion may leave its empty reset, for RDY risen at t_ready, or
    with reset, RST_N released at t_ready (its own synchroniser first): RDY's synchroniser, then
    READY_HOLD clocks of RDY high."""
    return next_edge(t_ready) + (READY_SYNC + (RESET_SYNC if reset else 0) + ready_hold()) * TCLK


def int_start(t_start, empty=RESET_SHORT, ready=None, rst_n=None):
    """When INT begins for a START that rises at t_start in IDLE: the synchroniser, then RESET, which
    waits for the hold when RDY rose at ready or RST_N was released at rst_n."""
    begin = next_edge(t_start) + START_SYNC * TCLK
    if ready is not None:
        begin = max(begin, hold_end(ready))
    if rst_n is not None:
        begin = max(begin, hold_end(rst_n, reset=True))
    return begin + (empty + SETTLE) * TCLK


def first_int_start(t_start=T_START):
    """INT of the first conversion after the power-up RST_N, whose START rises at t_start."""
    return int_start(t_start, RESET_LONG, rst_n=RST_RELEASE)


def conversion_end(t_int, count):
    """When DONE has risen for a conversion whose INT begins at t_int and that counts count clocks."""
    return t_int + (256 + count + 1) * TCLK


def single(name, iin, gain, offset):
    """One conversion after power-up (long reset); the run stops at DONE, within the 320-clock window."""
    t_end = conversion_end(first_int_start(), 321) + 4 * TCLK
    return Scenario(name=name, ipd=[(0, iin)], gain=gain, offset=offset, t_end=t_end)


def convert(name, iin, gain, offset, header_text, netlist_path, folder, vvp, **bench):
    """One conversion: its Result (checked against the comparator's trip) and all measured values.
    bench may set the Scenario's cpd, vcm and vdum."""
    scenario = single(name, iin, gain, offset)
    for key, value in bench.items():
        setattr(scenario, key, value)
    values = run(scenario, header_text, netlist_path, folder, vvp)
    return results(values, scenario)[0], values


def expected_count(iin, gain, pedestal_clocks=11.0):
    """A rough count for the simulation window: N = 256 Iin / Iref(GAIN) + pedestal + latency."""
    iref = (218 + gain) * 62.5e-9 / 77
    return int(math.ceil(256 * iin / iref + pedestal_clocks)) + LATENCY


def power_deck():
    """benches/power.sp, the plain deck of the power row (generated by `python3 benches/adcsim.py power`).

    One 200 nA conversion after power-up at GAIN 32 and OFFSET 15 (in range), the controller in d_cosim (compiled by
    `make rtl` into build/rtl/). power_uw is the average of VDDA's voltage times its current (IBIAS's
    1 uA included) over the whole conversion, from the START edge to DONE, measured in the transient.
    """
    s = single("power", 200e-9, 32, 15)
    text = deck(s, "", "CELLS", "adc_cosim.vvp")
    lines = text.split("\n")
    lines[0] = ("power: analog supply power over one full-scale (200 nA) conversion, controller in the loop "
                "(generated by benches/adcsim.py power_deck; do not edit)")
    lines = [ln for ln in lines if ln and ln != '.include "CELLS"']
    lines = [ln.replace(f'.include "{ROOT / "cells/adc_top.spice"}"', ".include $ROOT/cells/adc_top.spice")
             for ln in lines]
    # d_cosim opens the controller at the first analysis: it is copied into the run folder first, so
    # that its path has no capitals for ngspice to lowercase
    control = lines.index(".control")
    lines.insert(control + 1, "shell cp $ROOT/build/rtl/adc_cosim.vvp adc_cosim.vvp")
    edge0 = T_START + TCLK - (T_START - FIRST_EDGE) % TCLK
    end = lines.index(".endc")
    lines[end:end] = [
        "* average VDDA power from the START edge to the end of DONE",
        f"meas tran idd_avg avg vdda#branch from={edge0:.6g} to=$&t_done1",
        "let power_uw = -idd_avg * $&vdda_v * 1e6",
        "print power_uw",
        "* the supply current and the phase lines on the 10 ns grid, for the datasheet's curve",
        "linearize vdda#branch v(phr) v(phi) v(phd)",
        "wrdata supply.txt vdda#branch v(phr) v(phi) v(phd)",
    ]
    # the reset phase line too, for the supply-current curve
    save = next(k for k, ln in enumerate(lines) if ln.startswith("save "))
    lines[save] += " v(phr)"
    # the supply's value for the power product, read from the source at the end of the run
    lines.insert(end, "meas tran vdda_v find v(vdda) at=2u")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["power"]:
        (ROOT / "benches/power.sp").write_text(power_deck())
    else:
        print("usage: python3 benches/adcsim.py power   (writes benches/power.sp)")
        sys.exit(2)
