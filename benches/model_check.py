"""make model-check: the model_agreement bench at tt, ss_cold and ff_hot, each corner with the model's
parameters from its own block benches, then one table of model code against transistor code at the
eight inputs, and the time of one transistor conversion beside one model conversion."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = ROOT / "build/model_check"
ROW = re.compile(r"^\| ([0-9.]+) \| ([0-9.]+) \| (\d+) \| (\d+) \| ([-0-9.]+) \| ([-0-9.]+) \| ([-+]\d+) \| ([-+0-9.]+) \|$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)")


def run(corner):
    out = OUT / corner
    done = subprocess.run(["signoff", "sim", "signoff/adc.toml", "model_agreement", "--corner", corner,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    log = out / "spec/model_agreement" / corner / "command.log"
    if done.returncode != 0 or not log.exists():
        raise SystemExit(f"model_agreement at {corner} failed:\n{done.stdout}{done.stderr}")
    return corner, log.read_text()


def parse(corner, text):
    rows = [m.groups() for m in map(ROW.match, text.splitlines()) if m]
    figures = {m[1]: float(m[2]) for m in map(FIGURE.match, text.splitlines()) if m}
    needs = ["max_diff_lsb", "max_trip_diff_clocks", "transistor_conversion_s", "model_conversion_ms",
             "model_trim_gain", "model_trim_offset", "trim_ron_kohm"]
    missing = [n for n in needs if n not in figures]
    if len(rows) != 8 or missing:
        raise SystemExit(f"model_agreement at {corner}: {len(rows)} table rows, missing {missing}")
    return rows, figures


def main():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        logs = dict(pool.map(run, CORNERS))
    parsed = {c: parse(c, logs[c]) for c in CORNERS}

    print("Model code against transistor code, each corner trimmed at 27 C on its process (model trim)")
    print()
    print("| input (nA) | ideal | " + " | ".join(f"{c} transistor | {c} model | {c} trip difference (clocks)"
                                              for c in CORNERS) + " |")
    print("|---|---|" + "---|---|---|" * len(CORNERS))
    for k in range(8):
        first = parsed[CORNERS[0]][0][k]
        cells = []
        for c in CORNERS:
            row = parsed[c][0][k]
            cells += [row[2], row[3], row[7]]
        print(f"| {first[0]} | {first[1]} | " + " | ".join(cells) + " |")
    print()
    print("| corner | GAIN | OFFSET | largest difference (LSB) | largest trip difference (clocks) | reset switch Ron "
          "at the corner (kOhm) | one transistor conversion (s) | one model conversion (ms) |")
    print("|---|---|---|---|---|---|---|---|")
    worst = 0
    for c in CORNERS:
        f = parsed[c][1]
        worst = max(worst, f["max_diff_lsb"])
        ron = f.get("corner_ron_kohm", f["trim_ron_kohm"])
        print(f"| {c} | {f['model_trim_gain']:.0f} | {f['model_trim_offset']:.0f} | {f['max_diff_lsb']:.0f} | "
              f"{f['max_trip_diff_clocks']:.3f} | {ron:.2f} | {f['transistor_conversion_s']:.1f} | "
              f"{f['model_conversion_ms']:.2f} |")
    print()
    print(f"largest difference over the corners: {worst:.0f} LSB (logs under {OUT.relative_to(ROOT)})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
