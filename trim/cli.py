"""make trim CODE_IN=20n,180n: the production trim on transistors at the typical corner.

    python3 -m trim.cli 20n,180n [10p]

checks the two currents (and refuses a pair too close to fix the slope, trim/procedure.py), then runs the bench `trim` (benches/trim_run.py) through
`signoff sim signoff/adc.toml trim --corner tt`, which converts both currents at GAIN 63 and OFFSET +8
with the controller in the loop, computes GAIN' and OFFSET' (trim/procedure.py) and writes
build/trim.txt. The optional second argument (make trim CPD_TESTER=...) is the tester's capacitance at
IPD, 0 to 50 pF, default the photodiode's 10 pF (trim/procedure.py). A malformed CODE_IN or CPD_TESTER
stops here with a message and exit status 2, before anything runs.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from trim.procedure import TrimError, check_currents

ROOT = Path(__file__).resolve().parent.parent
UNITS = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
MAX_CPD = 50e-12
MAX_CURRENT = 220e-9


class InputError(ValueError):
    pass


def parse_current(text):
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([pnu])A?\s*", text)
    if not m:
        if re.fullmatch(r"\s*-.*", text):
            raise InputError(f"'{text}' is negative: the photodiode current flows into IPD, 0 to 220n")
        if re.fullmatch(r"\s*[0-9.eE+-]+\s*", text):
            raise InputError(f"'{text}' has no unit: write it as 20n (p, n or u)")
        raise InputError(f"'{text}' is not a current such as 20n (p, n or u)")
    value = float(m[1]) * UNITS[m[2]]
    if value > MAX_CURRENT * (1 + 1e-12):
        raise InputError(f"'{text}' is above 220n, beyond the converter's range")
    return value


def parse_code_in(text):
    """Two distinct currents, comma-separated, each with a unit, 0 < I <= 220n; either order."""
    parts = [p for p in (text or "").split(",")]
    if len(parts) != 2 or not all(p.strip() for p in parts):
        raise InputError(f"CODE_IN='{text}' needs two currents separated by a comma, e.g. CODE_IN=20n,180n")
    currents = [parse_current(p) for p in parts]
    if any(c <= 0 for c in currents):
        raise InputError("a trim current must be above zero")
    if currents[0] == currents[1]:
        raise InputError(f"CODE_IN='{text}' gives two equal currents: the slope needs two different ones")
    return currents


def parse_cpd(text):
    """The tester's capacitance at IPD, such as 10p, 0 to 50 pF."""
    m = re.fullmatch(r"\s*([0-9]*\.?[0-9]+)\s*pF?\s*", text or "")
    if not m:
        raise InputError(f"CPD_TESTER='{text}' is not a capacitance such as 10p")
    value = float(m[1]) * 1e-12
    if value > MAX_CPD:
        raise InputError(f"CPD_TESTER='{text}' is above 50p, outside what the trim can correct")
    return value


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m trim.cli I1,I2 [CPD]   (e.g. 20n,180n 10p)", file=sys.stderr)
        return 2
    try:
        currents = parse_code_in(argv[0])
        cpd = parse_cpd(argv[1]) if len(argv) == 2 else 10e-12
        check_currents(*currents)
    except (InputError, TrimError) as e:
        print(f"make trim: {e}", file=sys.stderr)
        return 2
    env = dict(os.environ, TRIM_CURRENTS=",".join(f"{c:.6e}" for c in currents), TRIM_CPD=f"{cpd:.6e}")
    done = subprocess.run(["signoff", "sim", "signoff/adc.toml", "trim", "--corner", "tt"], cwd=ROOT, env=env)
    out = ROOT / "build/trim.txt"
    if done.returncode != 0 or not out.exists():
        print("make trim: the trim run failed; see build/signoff/adc.sim.trim/", file=sys.stderr)
        return 1
    print(out.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
