import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent))
sys.path.insert(0, str(Path(__file__).parent))
from adcsim import RESET_LONG, RESET_SHORT, SETTLE  # noqa: E402
from model.adc_model import DEINT_MAX, M_INT, Params, convert, crossing  # noqa: E402

RTL = "rtl/adc_ctrl.sv"
READY_HOLD = re.compile(r"parameter int READY_HOLD\s*=\s*(\d+)")
NEVER = 1.0e9
NOT_SET = -99

NOMINAL = Params()
LOW_THRESHOLD = Params(cmp_offset=-0.022)        # 3 mV across Cint: zero input trips within 3 clocks
BELOW_ZERO = Params(cmp_offset=-0.026)           # 1 mV below zero: tripped as DEINT starts
LOW_REFERENCE = Params(scale=0.88)


@dataclass
class Line:
    name: str
    op: str
    gain: int
    offset: int
    x: float
    n: int = 0
    code: int = 0
    ovf: bool = False
    unf: bool = False
    empty: int = 0
    hold: bool = False
    change_after: int = -1
    new_gain: int = NOT_SET
    new_offset: int = NOT_SET
    event: tuple = ("none", "idle", 0, 0)

    def text(self):
        return (f"{self.name} {self.op} {self.gain} {self.offset} {self.x:.6f} {self.n} {self.code} "
                f"{int(self.ovf)} {int(self.unf)} {self.empty} {int(self.hold)} {self.change_after} "
                f"{self.new_gain} {self.new_offset} {' '.join(map(str, self.event))}")


def flagged(event, n, empty):
    """Whether a pulse of SHI, OVL or RDY (low) must flag the conversion.

    The pulse starts half a clock into clock `clock` of its phase, so the controller samples it on the
    edges clock + 1 to clock + clocks of that phase. Edges are counted from the one that starts the
    settling window: INT starts on edge SETTLE, DEINT on SETTLE + M_INT, and DONE n + 1 edges later.
    SHI counts on every edge from the one before the settling window to the one that starts INT, and on
    the last edge of INT and the edge that starts DEINT. OVL counts on every edge from the one before the
    settling window to the last one before DONE, and RDY low on every edge of INT and DEINT up to that
    same one.
    """
    signal, phase, clock, clocks = event
    if signal == "none" or phase == "idle":
        return False
    if phase == "busy":
        # The pulse must end two clocks before the empty reset can, so that RDY low keeps the conversion
        # there and SHI or OVL meet no window.
        if clock + clocks > empty - 2:
            raise ValueError(f"a pulse at clock {clock} for {clocks} clocks reaches the settling window")
        return False
    begin = {"settle": 0, "int": SETTLE, "deint": SETTLE + M_INT}[phase]
    deint, done = SETTLE + M_INT, SETTLE + M_INT + n + 1
    if phase == "deint" and clock + clocks > n + 1:
        raise ValueError(f"a pulse at DEINT clock {clock} for {clocks} clocks outlasts DONE")
    edges = range(begin + clock + 1, begin + clock + clocks + 1)
    if signal == "shi":
        return any(-1 <= e <= SETTLE or e in (deint - 1, deint) for e in edges)
    if signal == "ovl":
        return any(-1 <= e <= done - 1 for e in edges)
    if signal == "rdy":
        if phase == "settle":
            raise ValueError("RDY low in the settling window restarts it; no case here")
        return edges[0] <= done - 1
    raise ValueError(f"unknown signal {signal}")


class Plan:
    """The case list, with the reset length that each conversion must get from the ones before it."""

    def __init__(self):
        self.lines = []
        self.long_next = True    # power-up

    def conv(self, name, p, iin, gain, offset, hold=False, change=None, event=None):
        # A trip within a picosecond or so of a clock edge races the synchroniser's sample, so such an
        # input is moved by 10 pA.
        x = crossing(p, iin, gain)
        if x < math.inf and abs(x - round(x)) < 1e-3:
            iin += 0.01e-9
            x = crossing(p, iin, gain)
        if x < 0:
            raise ValueError(f"{name}: the model trips {x:.3f} clocks before DEINT starts")
        r = convert(p, iin, gain, offset)
        empty = RESET_LONG if self.long_next else RESET_SHORT
        event = event or ("none", "idle", 0, 0)
        held = self.lines and self.lines[-1].op == "conv" and self.lines[-1].hold
        if held and event[1] == "idle" and (event[0] != "none" or event[2] > 0):
            raise ValueError(f"{name}: START is still held, so nothing can come before it")
        flag = flagged(event, r.n, empty)
        line = Line(f"{len(self.lines):03d}_{name}_{iin * 1e9:.2f}nA_g{gain}_o{offset}", "conv", gain, offset,
                    min(x, NEVER), r.n, 255 if flag else r.code, r.ovf or flag, r.unf, empty, hold, event=event)
        if change:
            line.change_after, line.new_gain, line.new_offset = change
        self.lines.append(line)
        self.long_next = r.ovf or r.unf or flag
        return r

    def conv_at(self, name, p, x, gain, offset, **kw):
        """A conversion whose input makes the comparator trip x clocks after DEINT starts."""
        lo, hi = 0.0, 100e-9
        x_lo, x_hi = crossing(p, lo, gain), crossing(p, hi, gain)
        for _ in range(8):
            iin = lo + (x - x_lo) / (x_hi - x_lo) * (hi - lo)
            lo, x_lo, hi, x_hi = hi, x_hi, iin, crossing(p, iin, gain)
            if abs(x_hi - x) < 1e-4:
                break
        if not 0 <= iin <= 300e-9 or abs(x_hi - x) > 0.01:
            raise ValueError(f"{name}: x {x} needs {iin * 1e9:.2f} nA, outside 0 .. 300 nA")
        return self.conv(name, p, iin, gain, offset, **kw)

    def abort(self, phase, p=NOMINAL, iin=100e-9, gain=32, offset=11):
        x = crossing(p, iin, gain)
        self.lines.append(Line(f"{len(self.lines):03d}_rst_n_in_{phase}", phase, gain, offset, x))
        self.long_next = True


def cases():
    plan = Plan()
    nA = 1e-9

    # POWER-UP AND RANGE ENDS
    plan.conv("power_up", NOMINAL, 100 * nA, 32, 11)
    plan.conv("zero", NOMINAL, 0.0, 32, 0)
    plan.conv("half_na", NOMINAL, 0.5 * nA, 32, 0)
    plan.conv("zero_trimmed", NOMINAL, 0.0, 32, 11)

    # SWEEP AT SEVERAL GAIN AND OFFSET SETTINGS
    for gain, offset in ((32, 11), (0, 12), (17, 9), (50, -5), (63, 8), (63, -64), (5, 63)):
        for i in (1, 10, 20, 50, 100, 128, 150, 180, 200):
            plan.conv("sweep", NOMINAL, i * nA, gain, offset)
    for i in (20, 100, 190):
        plan.conv("low_reference", LOW_REFERENCE, i * nA, 45, -20)

    # CODE 0 AND 255 EDGES
    for x in (12.6, 13.4):                          # N - OFFSET of 0 and 1
        plan.conv_at("code0_edge", NOMINAL, x, 32, 14)
    plan.conv_at("clamp_zero", NOMINAL, 25.3, 32, 63)
    for x in (263.6, 264.4, 265.4, 266.4):          # N - OFFSET of 254, 255, 256 and 257 (OVF)
        plan.conv_at("code255_edge", NOMINAL, x, 32, 11)
        plan.conv("after", NOMINAL, 60 * nA, 32, 11)
    for x in (233.7, 234.4, 235.6):                 # negative OFFSET: 255, 256 and 257 (OVF)
        plan.conv_at("code255_edge_negative", NOMINAL, x, 40, -20)
        plan.conv("after", NOMINAL, 60 * nA, 40, -20)

    # OVER RANGE BY THE COUNT AND BY TIME-OUT
    plan.conv("ovf_220", NOMINAL, 220 * nA, 32, 11)
    plan.conv("after_ovf", NOMINAL, 100 * nA, 32, 11)
    plan.conv("after_clean", NOMINAL, 100 * nA, 32, 11)
    plan.conv_at("count_320", NOMINAL, 318.6, 32, 63)     # the last count before the time-out
    plan.conv_at("timeout_edge", NOMINAL, 319.4, 32, 11)
    plan.conv("after_timeout", NOMINAL, 50 * nA, 32, 11)
    plan.conv("timeout_250", NOMINAL, 250 * nA, 32, 11)
    plan.conv("timeout_300", NOMINAL, 300 * nA, 63, -64)
    plan.conv("after_timeout", NOMINAL, 150 * nA, 63, -64)
    plan.conv("after_clean", NOMINAL, 150 * nA, 63, -64)

    # UNDER RANGE
    plan.conv("unf_zero", LOW_THRESHOLD, 0.0, 32, 0)
    plan.conv("after_unf", LOW_THRESHOLD, 100 * nA, 32, 0)
    plan.conv_at("unf_edge", LOW_THRESHOLD, 2.8, 32, 0)
    plan.conv_at("unf_edge", LOW_THRESHOLD, 3.2, 32, 0)
    plan.conv("after_clean", LOW_THRESHOLD, 100 * nA, 32, 0)
    plan.conv("below_zero", BELOW_ZERO, 0.0, 32, 0)
    plan.conv("below_zero", BELOW_ZERO, 1 * nA, 32, -20)
    plan.conv("after_unf", NOMINAL, 30 * nA, 32, 0)

    # START HELD HIGH
    plan.conv("held", NOMINAL, 100 * nA, 32, 11, hold=True)
    plan.conv("held", NOMINAL, 100 * nA, 32, 11, hold=True)
    plan.conv("held", NOMINAL, 40 * nA, 20, -3, hold=True)
    plan.conv("held_ovf", NOMINAL, 230 * nA, 32, 11, hold=True)
    plan.conv("held_after_ovf", NOMINAL, 50 * nA, 32, 11, hold=True)
    plan.conv("held_timeout", NOMINAL, 280 * nA, 32, 11, hold=True)
    plan.conv("held_after_timeout", LOW_THRESHOLD, 0.0, 32, 0, hold=True)
    plan.conv("held_after_unf", NOMINAL, 150 * nA, 32, 11, hold=True)
    plan.conv("held_last", NOMINAL, 150 * nA, 32, 11)

    # RST_N IN EVERY PHASE
    for phase in ("idle", "empty", "settle", "int", "deint", "done"):
        plan.conv("before_rst_n", NOMINAL, 80 * nA, 32, 11)
        plan.abort(phase, iin=(80 if phase == "deint" else 30) * nA)
        plan.conv(f"after_rst_n_in_{phase}", NOMINAL, 80 * nA, 32, 11)

    # GAIN AND OFFSET WRITTEN DURING BUSY
    for clocks, where in ((1, "reset"), (150, "int"), (330, "deint")):
        plan.conv(f"write_in_{where}", NOMINAL, 100 * nA, 17, 11, change=(clocks, 50, -20))
        plan.conv(f"written_{where}", NOMINAL, 100 * nA, 50, -20)
    plan.conv("write_held", NOMINAL, 100 * nA, 17, 11, hold=True, change=(20, 60, 30))
    plan.conv("written_held", NOMINAL, 100 * nA, 60, 30, change=(20, 32, 11))
    plan.conv("written_back", NOMINAL, 100 * nA, 32, 11)

    # START AT POINTS OF THE HOLD AFTER RST_N
    for idle in (0, 100, 186, 187, 188, 189, 190, 250):
        plan.abort("idle", iin=80 * nA)
        plan.conv(f"start_{idle}_after_rst_n", NOMINAL, 80 * nA, 32, 11, event=("none", "idle", idle, 0))

    # RDY DROPS
    for idle in (0, 150, 188, 189, 190, 191, 192, 300):
        plan.conv(f"start_{idle}_after_ready_drop", NOMINAL, 120 * nA, 32, 11, event=("rdy", "idle", idle, 3))
    plan.conv("ready_drop_in_empty_reset", NOMINAL, 120 * nA, 32, 11, event=("rdy", "busy", 2, 2))
    plan.conv("ready_drop_in_int", NOMINAL, 120 * nA, 32, 11, event=("rdy", "int", 100, 2))
    plan.conv("after_ready_drop", NOMINAL, 120 * nA, 32, 11)
    plan.conv("ready_drop_in_first_clock_of_int", NOMINAL, 120 * nA, 32, 11, event=("rdy", "int", 0, 1))
    plan.conv("after_ready_drop", NOMINAL, 120 * nA, 32, 11)
    for clock in (10, 150, 151, 152):                   # the trip 150.x clocks into DEINT
        plan.conv_at(f"ready_drop_in_deint_{clock}", NOMINAL, 150.5, 32, 11, event=("rdy", "deint", clock, 1))
        plan.conv("after_ready_drop", NOMINAL, 120 * nA, 32, 11)

    # SHI AND OVL WINDOWS
    pulses = [("shi", "busy", 1, 3), ("shi", "settle", 0, 20), ("shi", "settle", SETTLE - 3, 1),
              ("shi", "settle", SETTLE - 2, 1), ("shi", "settle", SETTLE - 1, 1), ("shi", "int", 0, 1),
              ("shi", "int", 1, M_INT - 4), ("shi", "int", M_INT - 3, 1), ("shi", "int", M_INT - 2, 1),
              ("shi", "int", M_INT - 1, 1), ("shi", "deint", 0, 1), ("shi", "deint", 2, 60),
              ("ovl", "busy", 1, 3), ("ovl", "settle", 0, 1), ("ovl", "int", 128, 1), ("ovl", "int", M_INT - 1, 1),
              ("ovl", "deint", 0, 1), ("ovl", "deint", 40, 1)]
    for signal, phase, clock, clocks in pulses:
        plan.conv_at(f"{signal}_in_{phase}_{clock}", NOMINAL, 80.5, 32, 11, event=(signal, phase, clock, clocks))
        plan.conv("after", NOMINAL, 60 * nA, 32, 11)
    for clock in (80, 81, 82):                          # the trip 80.x clocks into DEINT
        plan.conv_at(f"ovl_in_deint_{clock}", NOMINAL, 80.5, 32, 11, event=("ovl", "deint", clock, 1))
        plan.conv("after", NOMINAL, 60 * nA, 32, 11)
    plan.conv("shi_low_threshold", LOW_THRESHOLD, 0.0, 32, 0, event=("shi", "int", M_INT - 1, 1))
    plan.conv("shi_timeout", NOMINAL, 260 * nA, 32, 11, event=("shi", "int", 100, 100))
    plan.conv("after", NOMINAL, 60 * nA, 32, 11)
    return plan.lines


# Icarus reports a run-time error on stderr and goes on, so anything there voids the run.
def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        sys.stdout.write(result.stdout + result.stderr)
        raise RuntimeError(f"{' '.join(command)} exited with {result.returncode} or wrote to stderr")
    return result.stdout


def compile_and_run(folder, bench, *args):
    image = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), RTL, f"rtl/tb/{bench}.sv"], folder / f"{bench}.compile.log")
    return run(["vvp", "-n", str(image), *args], folder / f"{bench}.log")


FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+")


def model_bench(folder):
    lines = cases()
    case_file = folder / "cases.txt"
    case_file.write_text("".join(line.text() + "\n" for line in lines))
    found = READY_HOLD.search(Path(RTL).read_text())
    if not found:
        raise RuntimeError(f"{RTL} has no READY_HOLD parameter")
    out = compile_and_run(folder, "tb_model", f"+cases={case_file}", f"+ready_hold={found.group(1)}")

    passed = failed = 0
    summary = None
    for text in out.splitlines():
        if text.startswith("PASS "):
            passed += 1
        elif text.startswith("FAIL "):
            failed += 1
            print(text)
        elif m := re.fullmatch(r"(\d+) cases, (\d+) checks, (\d+) failed", text):
            summary = tuple(int(v) for v in m.groups())
        elif text.startswith("ERROR "):
            raise RuntimeError(f"tb_model stopped: {text[6:]}")
        elif not FINISH.match(text):
            raise RuntimeError(f"tb_model printed a line that is not a check: {text}")
    if summary != (len(lines), passed + failed, failed):
        raise RuntimeError(f"tb_model ended without its count (summary {summary}, "
                           f"{len(lines)} cases, {passed} passed, {failed} failed)")
    return lines, passed + failed, failed


def reset_bench(folder):
    out = compile_and_run(folder, "tb_reset")
    summary = None
    before = None
    for text in out.splitlines():
        if text.startswith("UNKNOWN "):
            print(text)
        elif m := re.fullmatch(r"(\d+) samples, (\d+) unknown outputs", text):
            summary = tuple(int(v) for v in m.groups())
        elif m := re.fullmatch(r"before RST_N: (\d+) of 9 outputs unknown", text):
            before = int(m.group(1))
        elif not FINISH.match(text):
            raise RuntimeError(f"tb_reset printed an unexpected line: {text}")
    if summary is None or summary[0] == 0 or before is None:
        raise RuntimeError("tb_reset ended without its count")
    return (*summary, before)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/rtl_model"))
    folder.mkdir(parents=True, exist_ok=True)

    lines, checks, failures = model_bench(folder)
    conversions = sum(line.op == "conv" for line in lines)
    timeouts = sum(line.op == "conv" and line.n == DEINT_MAX and line.x > DEINT_MAX - 1 for line in lines)
    print(f"tb_model: {len(lines)} cases ({conversions} conversions, {timeouts} time-outs), "
          f"{checks} checks, {failures} failed")
    samples, unknown, before = reset_bench(folder)
    print(f"tb_reset: {samples} samples of every output ({before} of 9 unknown before RST_N)")

    print(f"rtl_model_failures = {failures}")
    print(f"rtl_model_checks = {checks}")
    print(f"rtl_reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as e:
        print(f"rtl_model bench failed: {e}", file=sys.stderr)
        sys.exit(2)
