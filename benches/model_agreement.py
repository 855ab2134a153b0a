"""model_agreement: the real-value model against transistor conversions at eight inputs. The model's
parameters come from the block benches (blockparams.py); the model is trimmed at 27 C on the corner's
process, and both the model and the transistors then convert the eight inputs at the corner with that
GAIN and OFFSET. Four of the inputs have whole ideal codes and four do not. Every transistor conversion
co-simulates the controller. The time of one transistor conversion and of one model conversion are
printed side by side, and at each input the difference of the trip position (clocks from the edge
that starts de-integration to the comparator's output crossing) between the model and the transistors.
"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import adcsim  # noqa: E402
import blockparams  # noqa: E402
from model.adc_model import LSB, convert  # noqa: E402

WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side
IDEAL_CODES = (16, 48.5, 64, 101.25, 128, 163.75, 192, 236.4)
MODEL_REPEATS = 20


def main():
    folder, header, netlist, vvp = adcsim.bench_setup()
    p, trim = blockparams.trimmed_model(header, netlist, folder)
    inputs = [code * LSB for code in IDEAL_CODES]

    def job(iin):
        t = time.time()
        res, values = adcsim.convert(f"conv_{iin * 1e9:.3f}n", iin, trim.gain, trim.offset, header, netlist,
                                     folder, vvp)
        x = adcsim.trip_clocks(values)
        if x is None:
            raise adcsim.SimError(f"{iin * 1e9:.3f} nA: no trip of the comparator to compare with the model")
        return res, time.time() - t, x

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(job, inputs))

    t = time.time()
    for _ in range(MODEL_REPEATS):
        models = [convert(p, iin, trim.gain, trim.offset) for iin in inputs]
    model_s = (time.time() - t) / (MODEL_REPEATS * len(inputs))

    diffs, trip_diffs = [], []
    print("| input (nA) | ideal code | transistor code | model code | transistor x (clocks) | model x (clocks) "
          "| code difference | trip difference (clocks) |")
    print("|---|---|---|---|---|---|---|---|")
    for iin, ideal, (res, _, x), m in zip(inputs, IDEAL_CODES, runs, models):
        if (res.ovf, res.unf) != (int(m.ovf), int(m.unf)):
            print(f"{iin * 1e9:.3f} nA: flags differ, transistor ovf {res.ovf} unf {res.unf}, model ovf {m.ovf} "
                  f"unf {m.unf}", file=sys.stderr)
            return 4
        diffs.append(abs(m.code - res.code))
        trip_diffs.append(abs(m.x - x))
        print(f"| {iin * 1e9:.3f} | {ideal:g} | {res.code} | {m.code} | {x:.3f} | {m.x:.3f} | {m.code - res.code:+d} "
              f"| {m.x - x:+.3f} |")
    for k, ((res, _, x), m) in enumerate(zip(runs, models)):
        print(f"transistor_code_{k} = {res.code}")
        print(f"model_code_{k} = {m.code}")
        print(f"trip_diff_clocks_{k} = {m.x - x:.4f}")
    transistor_s = sum(s for _, s, _ in runs) / len(runs)
    print(f"max_diff_lsb = {max(diffs)}")
    print(f"max_trip_diff_clocks = {max(trip_diffs):.4f}")
    print(f"transistor_conversion_s = {transistor_s:.1f}")
    print(f"model_conversion_ms = {model_s * 1e3:.3f}")
    print(f"model_speedup = {transistor_s / model_s:.0f}")
    return 0


if __name__ == "__main__":
    adcsim.bench_main(main, "model_agreement")
