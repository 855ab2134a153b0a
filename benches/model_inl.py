"""model_inl: the real-value model at one corner, its parameters from the block benches (blockparams.py)
at the trim's conditions (27 C, 1.8 V on the corner's process) and at the corner's own. The model is
trimmed at 27 C as the product is; then its transition levels within 0 to 300 nA are found at the corner
and its INL and DNL taken against their end-point line. The transfer is written to transfer.csv in the run folder.
"""

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adcsim  # noqa: E402
import blockparams  # noqa: E402
import noise  # noqa: E402
from model.adc_model import LSB, convert, ideal_code, levels_in_range, linearity, transition_levels  # noqa: E402

POINTS = (50e-9, 100e-9, 150e-9)
NOISE_DRAWS = 400
NOISE_SEED = 1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]

    p, trim = blockparams.trimmed_model(header, netlist, folder)

    # TRANSFER
    t0 = time.time()
    levels = transition_levels(p, trim.gain, trim.offset)
    try:
        first, levels = levels_in_range(levels)
    except ValueError as error:
        print(f"model_inl: {error} (0 to 300 nA)", file=sys.stderr)
        return 4
    if first > 1:
        print(f"model_inl: the trimmed model reads {first - 1} at 0 nA, so the end-point line runs from code {first}")
    inl, dnl = linearity(levels)
    print(f"transition levels: {time.time() - t0:.1f} s")
    with open(folder / "transfer.csv", "w") as f:
        f.write("code,level_na,inl_lsb,dnl_lsb\n")
        for k, (t, i) in enumerate(zip(levels, inl)):
            d = dnl[k] if k < len(dnl) else ""
            f.write(f"{first + k},{t * 1e9:.9f},{i:.4e},{d if d == '' else f'{d:.4e}'}\n")
    print(f"inl_lsb = {max(abs(v) for v in inl):.4f}")
    print(f"dnl_lsb = {max(abs(v) for v in dnl):.4f}")
    print(f"gain_error_pct = {((levels[-1] - levels[0]) / (len(levels) - 1) / LSB - 1) * 100:.3f}")
    print(f"first_code_in_range = {first}")
    print(f"first_level_lsb = {levels[0] / LSB:.3f}")

    # CODES AFTER TRIM
    errors = []
    for i in POINTS:
        c = convert(p, i, trim.gain, trim.offset)
        print(f"model {i * 1e9:g} nA: code {c.code} against ideal {ideal_code(i):g} (x = {c.x:.3f})")
        errors.append(abs(c.code - ideal_code(i)) if not (c.ovf or c.unf) else float("inf"))
    print(f"model_code_error_lsb = {max(errors):g}")
    print(f"model_iref_inl_unit = {blockparams.table_inl_units(p):.4f}")

    # NOISE ESTIMATE
    # The .noise estimate at the corner, as a charge on Cint at the decision; the codes of one input
    # under seeded draws of it show how often the estimate moves a code.
    noise_lsb, count = noise.estimate(folder / "noise", header, netlist)
    p = replace(p, noise=noise_lsb * count)
    print(f"model_noise_fc_rms = {p.noise * 1e15:.3f}    # .noise estimate")
    rng = np.random.default_rng(NOISE_SEED)
    for i in POINTS:
        quiet = convert(p, i, trim.gain, trim.offset).code
        codes = [convert(p, i, trim.gain, trim.offset, d).code for d in rng.standard_normal(NOISE_DRAWS)]
        moved = sum(c != quiet for c in codes) / NOISE_DRAWS
        print(f"model {i * 1e9:g} nA with the noise estimate: code {quiet} in {100 * (1 - moved):.1f} % of "
              f"{NOISE_DRAWS} seeded draws, codes {min(codes)}..{max(codes)}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "model_inl")
