"""crossings: each block's short bench, and the conversion, at the crossings of the specification's
supply, temperature and passive ranges that the three sign-off corners leave out (`make crossings`).
Writes doc/crossings.md. Runs outside CI: about 15 minutes of three cores. `--only A,B` reruns those
decks alone and rewrites the table from every run folder; `--table` only rewrites the table.
"""

import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import adcsim  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ["ota", "iref", "rst_sw", "pdsw", "clamp", "cmp", "bias", "phase", "cint"]
WORKERS = 3
# name, process, vdd, temp, resistor and capacitor corner
CROSSINGS = [
    ("ss_1v9_0c", "ss", 1.9, 0, "high"),
    ("ff_1v7_70c", "ff", 1.7, 70, "low"),
    ("ss_1v7_70c", "ss", 1.7, 70, "high"),
    ("ff_1v9_0c", "ff", 1.9, 0, "low"),
    ("ss_rc_low", "ss", 1.7, 0, "low"),
    ("ff_rc_high", "ff", 1.9, 70, "high"),
]
# bench: the figures the table shows
DECKS = {
    "ota_loop": ["dc_gain_db", "phase_margin_deg", "pm_lo_deg", "pm_hi_deg"],
    "ota_reset_loop": ["reset_pm_worst_deg"],
    "iref_gain": ["iref_g32_na", "fixed_per_unit", "inl_units"],
    "switch_ron": ["ron_rst_kohm_t"],
    "cmp_threshold": ["threshold_mv"],
    "cmp_delay": ["delay_ns", "idd_ua"],
    "cmp_delay_slow": ["delay_slow_ns"],
    "clamp_leak": ["clamp_leak_pa", "clamp_v10u_over_vdda_mv"],
    "phase_overlap": ["overlap_pd_rise_ns", "overlap_pd_fall_ns", "overlap_ref_rise_ns", "overlap_ref_fall_ns"],
}
CONVERSION = ["code_error_lsb", "swing_margin_v", "trim_gain", "trim_offset"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def header(process, vdd, temp, rc):
    rescap = {"high": "high", "low": "low"}[rc]
    lines = [f"* crossing {process}, {vdd} V, {temp} C, res {rc}, cap {rc}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{rescap}.spice",
             f".include {KIT}/continuous/parameters_cap_{rescap}.spice"]
    lines += [f".include {KIT}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cell_netlist(cell):
    """A drawn block's extraction (signoff/adc.toml), built by make layout; else its schematic."""
    with open(ROOT / "signoff/adc.toml", "rb") as f:
        drawn = {c["name"]: c["extracted"] for c in tomllib.load(f).get("cell", []) if "extracted" in c}
    if cell not in drawn:
        return ROOT / f"cells/{cell}.spice"
    path = ROOT / drawn[cell]
    if not path.exists():
        raise SystemExit(f"crossings: {drawn[cell]} is missing; run make layout first")
    return path


def run_deck(bench, folder, head, netlist):
    sub = folder / bench
    sub.mkdir(parents=True, exist_ok=True)
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    body = re.sub(r"(?m)^\.param vdd=.*$", "", body)
    (sub / ".spiceinit").write_text(SPICEINIT)
    (sub / "deck.sp").write_text(f"{bench} at a crossing\n{head}.include \"{netlist}\"\n{body}")
    done, text = adcsim.ngspice(sub)
    values = adcsim.parse(text)
    if done.returncode != 0:
        values["failed"] = 1.0
    return values


def run_conversion(folder, head, netlist, name, vdd, temp):
    sub = folder / "conversion"
    sub.mkdir(parents=True, exist_ok=True)
    (sub / "header.spice").write_text(head)
    env = dict(os.environ, SIGNOFF_DIR=str(sub), SIGNOFF_HEADER=str(sub / "header.spice"), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER=name, SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    done = subprocess.run([sys.executable, str(ROOT / "benches/conversion.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    (sub / "command.log").write_text(done.stdout + done.stderr)
    values = adcsim.parse(done.stdout)
    if done.returncode != 0:
        values["failed"] = 1.0
    return values


def read_back(out):
    """The figures of every run, read back from the run folders' logs."""
    table = {}
    for name, *_ in CROSSINGS:
        for bench in [*DECKS, "conversion"]:
            log = out / name / bench / ("command.log" if bench == "conversion" else "run.log")
            values = adcsim.parse(log.read_text()) if log.exists() else {"failed": 1.0}
            table[(name, bench)] = values
    return table


def drawn_text():
    drawn = [c for c in CELLS if cell_netlist(c).parent.name == "extracted"]
    rest = [c for c in CELLS if c not in drawn]
    return f"extracted {', '.join(drawn) or 'none'}; schematic {', '.join(rest) or 'none'}"


def write_table(table):
    lines = ["# Crossings", "",
             "Generated by `make crossings` (benches/crossings.py); do not edit. Drawn blocks run from their",
             "extraction, the others from their schematic: " + drawn_text() + ". Each block's",
             "short bench and the conversion (trim at 27 C and 1.8 V on the crossing's process and passives, then",
             "50, 100, 150 and 220 nA at the crossing's supply and temperature) at the crossings of the supply,",
             "temperature and passive ranges that the sign-off corners leave out. A `failed` entry is a run that",
             "did not finish.", ""]
    heads = [f"{process}, {vdd} V, {temp} C, R/C {rc}" for _, process, vdd, temp, rc in CROSSINGS]
    lines.append("| Figure | " + " | ".join(heads) + " |")
    lines.append("|---" * (len(heads) + 1) + "|")
    for bench, figs in [*DECKS.items(), ("conversion", CONVERSION)]:
        for f in figs:
            cells = []
            for name, *_ in CROSSINGS:
                v = table[(name, bench)]
                cells.append(f"{v[f]:.4g}" if f in v else ("failed" if "failed" in v else "-"))
            lines.append(f"| {bench}.{f} | " + " | ".join(cells) + " |")
    (ROOT / "doc/crossings.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    out = ROOT / "build/crossings"
    only = sys.argv[2].split(",") if sys.argv[1:2] == ["--only"] and len(sys.argv) == 3 else None
    if sys.argv[1:] != ["--table"]:
        out.mkdir(parents=True, exist_ok=True)
        netlist = out / "cells.spice"
        netlist.write_text("".join(cell_netlist(c).read_text() + "\n" for c in CELLS))
        jobs = []
        for name, process, vdd, temp, rc in CROSSINGS:
            head = header(process, vdd, temp, rc)
            folder = out / name
            jobs += [(lambda b=bench, f=folder, h=head: run_deck(b, f, h, netlist)) for bench in DECKS
                     if only is None or bench in only]
            if only is None:
                jobs.append(lambda f=folder, h=head, n=name, v=vdd, t=temp: run_conversion(f, h, netlist, n, v, t))
        with ThreadPoolExecutor(WORKERS) as pool:
            list(pool.map(lambda job: job(), jobs))
    table = read_back(out)
    write_table(table)
    failed = [f"{n}/{b}" for (n, b), v in table.items() if "failed" in v]
    if failed:
        print(f"crossings: runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
