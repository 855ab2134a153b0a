import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_MINUTES = 30
TIMING_MINUTES = 5

# Each Liberty corner is timed with the kit's RC rules of the same side.
CORNERS = (
    ("slow", "SLOW_LIB_FILES", "rules.openrcx.sky130A.max.calibre"),
    ("fast", "FAST_LIB_FILES", "rules.openrcx.sky130A.min.calibre"),
)

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$", re.MULTILINE)


class BenchError(Exception):
    pass


def run(command, log, minutes, cwd=ROOT, env=None):
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{command[0]} did not finish in {minutes} minutes (log: {log})")
    if code != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-30:])
        raise BenchError(f"{' '.join(map(str, command))} exited with {code} (log: {log})\n{tail}")
    return Path(log).read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise BenchError(f"no {what} found in the flow's log")
    return int(found[-1])


def route_figures(work):
    log_dir = work / "logs/sky130hd/adc_ctrl/base"
    report = work / "reports/sky130hd/adc_ctrl/base/5_route_drc.rpt"
    try:
        route_log = (log_dir / "5_2_route.log").read_text(errors="replace")
        drc_report = report.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"the router's log or DRC report is missing: {error}")
    if "Complete detail routing" not in route_log:
        raise BenchError("the detailed router did not complete")

    # The router's last count and its DRC report must agree.
    violations = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)",
                            "final violation count")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != violations:
        raise BenchError(f"the router counts {violations} violations but {report.name} lists {listed}")

    return {
        "drc_violations": violations,
        "antenna_nets": last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations",
                                   "antenna check"),
        "antenna_pins": last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations",
                                   "antenna check"),
    }


def flow_variables(work, names):
    text = run(["sh", "flow/run.sh", str(work), *(f"print-{name}" for name in names)],
               work.parent / "flow_variables.log", 1)
    values = {}
    for name in names:
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if not match or len(match.group(1).split()) != 1:
            raise BenchError(f"the flow's {name} is not one file")
        values[name] = match.group(1).strip()
    return values


def corner_figures(run_dir, work, corner, liberty, rules):
    env = dict(os.environ,
               RESULTS=str(work / "results/sky130hd/adc_ctrl/base"),
               LIBERTY=liberty,
               RC_RULES=str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/openlane" / rules),
               SDC=str(ROOT / "flow/constraint.sdc"))
    log = run_dir / f"timing_{corner}.log"
    text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(ROOT / "flow/timing.tcl")],
               log, TIMING_MINUTES, cwd=run_dir, env=env)
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    expected = ("setup_slack_ns", "hold_slack_ns", "no_input_delay", "no_output_delay", "multiple_clock",
                "no_clock", "unconstrained_endpoints", "loops", "generated_clocks", "max_slew_violations",
                "max_capacitance_violations", "cells", "area_um2", "core_area_um2")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"timing at {corner} printed no {', '.join(missing)} (log: {log})")
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR must name the run folder (by hand, a scratch folder outside the repository)")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run_dir / "orfs"

    # A stale result would let make skip the flow, so every run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    start = time.monotonic()
    run(["sh", "flow/run.sh", str(work)], run_dir / "flow.log", FLOW_MINUTES)
    runtime = time.monotonic() - start

    figures = {f"flow_{name}": value for name, value in route_figures(work).items()}
    libraries = flow_variables(work, [variable for _, variable, _ in CORNERS])

    for corner, variable, rules in CORNERS:
        timing = corner_figures(run_dir, work, corner, libraries[variable], rules)
        figures[f"flow_setup_slack_{corner}_ns"] = timing["setup_slack_ns"]
        figures[f"flow_hold_slack_{corner}_ns"] = timing["hold_slack_ns"]
        figures[f"flow_unconstrained_endpoints_{corner}"] = timing["unconstrained_endpoints"]
        figures[f"flow_constraint_warnings_{corner}"] = sum(
            timing[name] for name in ("no_input_delay", "no_output_delay", "multiple_clock", "no_clock",
                                      "loops", "generated_clocks"))
        figures[f"flow_max_slew_violations_{corner}"] = timing["max_slew_violations"]
        figures[f"flow_max_capacitance_violations_{corner}"] = timing["max_capacitance_violations"]
        for name in ("cells", "area_um2", "core_area_um2"):
            figures[f"flow_{name}"] = timing[name]

    figures["flow_runtime_s"] = runtime
    for name, value in figures.items():
        print(f"{name} = {int(value)}" if float(value).is_integer() else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
