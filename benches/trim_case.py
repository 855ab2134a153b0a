"""trim_case: a part with Iref(63) = 219.04 nA (2.2 % low), a 22.5 mV threshold and a GAIN-array error of
-0.49 unit at code 37, on the equation model, trimmed from reads at 20 nA and 180 nA.
"""

import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.adc_model import I_UNIT, Params, convert, ideal_code, nominal_weights  # noqa: E402
from trim.procedure import GAIN_READ, OFFSET_READ, Read, compute  # noqa: E402

w = list(nominal_weights())
w[2] -= 0.49 * I_UNIT                       # code 37 = 32 + 4 + 1: the error on bit 2
p = Params(weights=tuple(w), pedestal=0.0225)
p = replace(p, scale=219.04e-9 / Params(weights=tuple(w)).iref(63))
reads = []
for i in (20e-9, 180e-9):
    c = convert(p, i, GAIN_READ, OFFSET_READ)
    reads.append(Read(i, c.code, c.done, c.ovf, c.unf))
t = compute(*reads)
print(f"trim_gain = {t.gain}")
print(f"trim_offset = {t.offset}")
errors = []
for i in (50e-9, 100e-9, 150e-9):
    code = convert(p, i, t.gain, t.offset).code
    print(f"{i * 1e9:g} nA: code {code} against ideal {ideal_code(i):g}")
    errors.append(abs(code - ideal_code(i)))
print(f"code_error_lsb = {max(errors):g}")
