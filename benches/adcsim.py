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
T_START = 0.51e-6           # START rises between the clock edges at 0.5 us and 0.75 us
FIRST_EDGE = 250e-9         # clock rising edges at k * 250 ns, k >= 1 (d_osc below)
VCM = 1.1
CPD = 10e-12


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


@dataclass
class Scenario:
    """One transient: inputs as piecewise-linear lists of (time, value) and the DONE pulses to read."""

    name: str
    ipd: list                      # [(t, amps)], current into IPD
    gain: int = 32
    offset: int = 0
    start: list = None             # [(t, 0 or 1)]; default: one START pulse at T_START
    rst_n: list = None             # [(t, 0 or 1)]; default: low until 0.4 us (power-up)
    conversions: int = 1           # DONE pulses to read
    t_end: float = 165e-6
    probes: list = field(default_factory=list)   # extra lines for the .control block (measures)
    maxstep: float = 20e-9         # transient step limit
    cpd: float = CPD               # capacitance at IPD (the photodiode's, or a tester's)
    vcm: float = VCM               # the OTA's reference input
    vdum: float = VCM              # the dummy node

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
    rst_n = s.rst_n if s.rst_n is not None else [(0, 0), (0.4e-6, 1)]
    gain_bits = [(s.gain >> k) & 1 for k in range(6)]
    off = s.offset & 0x7F
    off_bits = [(off >> k) & 1 for k in range(7)]
    lines = [f"* conversion deck {s.name} (generated by benches/adcsim.py)", header_text.rstrip(),
             f'.include "{netlist_path}"', f'.include "{ROOT / "cells/adc_top.spice"}"',
             "VDDA vdda 0 {vdd}", f"VCM vcm 0 {s.vcm:.6g}", f"VDUM vdum 0 {s.vdum:.6g}",
             "* 1 uA bias reference from VDDA into the IBIAS pin: counted in the analog power",
             "IBIAS vdda ibias 1u",
             "* photodiode: current into IPD, 10 pF",
             f"IPD 0 ipd {s.pwl(s.ipd)}", f"CPD ipd 0 {s.cpd:g}"]
    for k, b in enumerate(gain_bits):
        lines.append(f"VG{k} g{k} 0 {{vdd*{b}}}")
    lines += ["Xtop vdda 0 vcm vdum ibias ipd phr phi phd g0 g1 g2 g3 g4 g5 comp adc_top",
              "* controller inputs. The 4 MHz clock is digital (XSPICE d_osc): it reaches only the controller,",
              "* and an analog clock's edges would cost the transient 3 times the time steps (docs/failures.md)",
              "VCNTL cntl 0 0", "aclk cntl dclk clk4m",
              f".model clk4m d_osc cntl_array=[0 1] freq_array=[{1 / TCLK:.6g} {1 / TCLK:.6g}] duty_cycle=0.5 "
              "init_phase=180 rise_delay=10p fall_delay=10p",
              f"VRST rstn 0 {s.pwl(rst_n, 1.8)}", f"VSTART start 0 {s.pwl(start, 1.8)}",
              "aadc [rstn start comp] [drstn dstart dcomp] bridge_in",
              ".model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p"]
    for k, b in enumerate(off_bits):
        lines.append(f"aoff{k} doff{k} {'hi' if b else 'lo'}")
    lines += [".model hi d_pullup", ".model lo d_pulldown",
              "acos [doff6 doff5 doff4 doff3 doff2 doff1 doff0 dcomp dstart drstn dclk] "
              "[dphrn dphi dphd dbusy dunf dovf ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl",
              f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
              "* phase lines to the analog top; PH_RST comes inverted (rtl/adc_cosim.sv) so that it is high at the",
              "* operating point, before the Verilog runs: the controller powers up in reset",
              "ainv dphrn dphr dinv", ".model dinv d_inverter rise_delay=10p fall_delay=10p",
              "aphr [dphr] [phr] bridge_lo", "aphs [dphi dphd] [phi phd] bridge_lo",
              "aflg [dbusy dunf dovf ddone dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] "
              "[busy unf ovf done c7 c6 c5 c4 c3 c2 c1 c0] bridge_lo",
              ".model bridge_lo dac_bridge out_low=0 out_high={vdd} out_undef=0 input_load=1e-15 t_rise=2n t_fall=2n",
              ".control", "set num_threads=1",
              "save vdda#branch v(vdda) v(xtop.out) v(xtop.sum) v(done) v(busy) v(phi) v(phd) v(comp) v(unf) v(ovf) "
              + " ".join(f"v(c{k})" for k in range(8)) + (" all" if save_waves else ""),
              *(["* one conversion: the run stops as DONE is high, so nothing after the result is simulated",
                  "stop when v(done)>1.5"] if s.conversions == 1 else []),
              f"tran 10n {s.t_end:.6g} 0 {s.maxstep:.3g}"]
    for n in range(1, s.conversions + 1):
        # the bridges swing 0..vdd (1.7 to 1.9 V): 0.8 V is a safe logic threshold at every corner
        lines.append(f"meas tran t_done{n} when v(done)=0.8 rise={n}")
        if s.conversions == 1:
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
        lines.append(f"meas tran t_trip{n} when v(comp)=0.9 rise=1 from=$&t_from{n}")
    lines.append("let t_last = time[length(time) - 1]")
    lines += ["meas tran out_min min v(xtop.out) from=2u to=$&t_last",
              "meas tran out_max max v(xtop.out) from=2u to=$&t_last", *s.probes]
    if save_waves:
        lines.append("write waves.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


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


REVERSAL = "time reversal"


def run(scenario, header_text, netlist_path, folder, vvp, save_waves=False):
    """Run one scenario in its own folder. Returns the parsed values; raises SimError on any failure.

    The controller runs in Icarus through d_cosim, which cannot step back: when ngspice rejects a time
    point at which the Verilog has already run, the shim prints 'time reversal' and the Verilog keeps
    its later time (it is not run twice). Such messages are counted (values['reversals']); whether the
    count is still right is checked for every conversion against the analog comparator's trip time
    (check_count), so a run that went out of step is an error, not a result.
    """
    sub = Path(folder) / scenario.name
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "deck.sp").write_text(deck(scenario, header_text, netlist_path, vvp, save_waves))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=sub, capture_output=True, text=True, env=env)
    text = done.stdout + "\n" + done.stderr
    (sub / "run.log").write_text(text)
    bad = [ln for ln in text.splitlines() if FATAL.search(ln) and REVERSAL not in ln]
    if done.returncode != 0 or bad:
        raise SimError(f"ngspice failed in {sub}: {'; '.join(bad[:3]) or 'exit ' + str(done.returncode)}")
    values = parse(text)
    values["reversals"] = text.count(REVERSAL)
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
        check_count(scenario, values, n, code)
    return out


def check_count(scenario, values, n, code):
    """Cross-check of the co-simulation: the controller's count must be the one that the analog
    comparator's trip time gives, N = ceil(x) + L with x in clocks from the edge that started the
    de-integration (rtl/adc_ctrl.sv). A trip within 5 ns of an edge is not judged (either count is
    right there: the comparator's output reaches the controller through an adc_bridge that sees it
    only at analog time points, and the Verilog runs in 1 ns ticks; a trip 3 ns before an edge was
    seen counted at the next one). A mismatch beyond that means the two simulators went out of step:
    an error, never a result."""
    t_deint, t_trip = values.get(f"t_deint{n}"), values.get(f"t_trip{n}")
    if t_deint is None or t_trip is None or t_trip < t_deint:
        return
    edge0 = math.floor((t_deint - FIRST_EDGE) / TCLK + 1e-6) * TCLK + FIRST_EDGE
    x = (t_trip - edge0) / TCLK
    if abs(x - round(x)) * TCLK < 5e-9:
        return
    expect = max(0, math.ceil(x) + LATENCY)
    offset = scenario.offset
    if expect <= 320 and 0 <= expect - offset <= 255 and code != expect - offset:
        raise SimError(f"{scenario.name}: conversion {n} counted {code + offset} clocks, but the comparator "
                       f"tripped {x:.3f} clocks into de-integration (count {expect}): co-simulation out of step")


def single(name, iin, gain, offset):
    """One conversion after power-up (long reset); the run stops at DONE, within the 320-clock window."""
    t_end = T_START + TCLK * (2 + 64 + 256 + 321 + 4)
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

    One 200 nA conversion after power-up at GAIN 32 and OFFSET 0, the controller in d_cosim (compiled by
    `make rtl` into build/rtl/). power_uw is the average of VDDA's voltage times its current (IBIAS's
    1 uA included) over the whole conversion, from the START edge to DONE, measured in the transient.
    """
    s = single("power", 200e-9, 32, 0)
    text = deck(s, "", "CELLS", "$ROOT/build/rtl/adc_cosim.vvp")
    lines = text.split("\n")
    lines[0] = ("power: analog supply power over one full-scale (200 nA) conversion, controller in the loop "
                "(generated by benches/adcsim.py power_deck; do not edit)")
    lines = [ln for ln in lines if ln and ln != '.include "CELLS"']
    lines = [ln.replace(f'.include "{ROOT / "cells/adc_top.spice"}"', ".include $ROOT/cells/adc_top.spice")
             for ln in lines]
    lines.insert(1, ".param vdd=1.8")
    edge0 = T_START + TCLK - (T_START - FIRST_EDGE) % TCLK
    end = lines.index(".endc")
    lines[end:end] = [
        "* average VDDA power from the START edge to the end of DONE",
        f"meas tran idd_avg avg vdda#branch from={edge0:.6g} to=$&t_done1",
        "let power_uw = -idd_avg * $&vdda_v * 1e6",
        "print power_uw",
    ]
    # the supply's value for the power product, read from the source at the end of the run
    lines.insert(end, "meas tran vdda_v find v(vdda) at=2u")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["power"]:
        (ROOT / "benches/power.sp").write_text(power_deck())
    else:
        print("usage: python3 benches/adcsim.py power   (writes benches/power.sp)")
        sys.exit(2)
