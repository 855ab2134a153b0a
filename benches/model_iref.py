"""model_iref: the reference table that the real-value model takes at the corner, from its own block bench
(iref_gain at the 64 GAIN codes, blockparams.py), and its largest departure from the end-point line.
model_inl prints the same figure among all of the model's parameters; this bench measures the table alone.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adcsim  # noqa: E402
import blockparams  # noqa: E402
from model.adc_model import Params  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    table = blockparams.iref_table(header, os.environ["SIGNOFF_NETLIST"], folder)
    for k in range(0, 64, 8):
        print(f"iref table GAIN {k:2d}..{k + 7:2d} (nA): " + " ".join(f"{v * 1e9:.3f}" for v in table[k:k + 8]))
    unit = (table[63] - table[0]) / 63
    print(f"iref_unit_na = {unit * 1e9:.4f}")
    print(f"model_iref_inl_unit = {blockparams.table_inl_units(Params(iref_table=table)):.4f}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "model_iref")
