"""Magic's extraction of a drawn block with its parallel unit devices merged: build/extracted/CELL.spice
to build/extracted/CELL.merged.spice, used by the conversion benches (signoff/adc.toml).

Devices with the same four nets, model, W and L become one instance with m=N and mult=N, the form the
schematic uses (mult gives the mismatch of N independent units); their junction areas and perimeters
are averaged, so that N times them is the drawn total. A dummy with every terminal on one net carries
no current and is dropped. Wiring capacitors and every other line are kept as they are. The transient
of a conversion is the same (power and DONE to the last digit at tt) and about nine times faster.
"""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) (.*)$")
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    text = text.lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def merge(text):
    out, groups = [], {}

    def flush():
        for (drain, gate, source, bulk, model, w, l), devices in groups.items():
            n = len(devices)
            mean = {k: sum(d[k] for d in devices) / n for k in JUNCTION}
            out.append(f"X{devices[0]['name']} {drain} {gate} {source} {bulk} {model} "
                       + " ".join(f"{k}={mean[k]:.6g}" for k in JUNCTION) + f" w={w} l={l} m={n} mult={n}")
        groups.clear()

    for line in text.splitlines():
        found = DEVICE.match(line)
        if line.startswith(".ends"):
            flush()
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        params = dict(re.findall(r"(\w+)=(\S+)", rest))
        if "m" in params or "mult" in params:
            raise ValueError(f"device X{name} already has m or mult: this is not a Magic extraction")
        if drain == gate == source == bulk:
            continue
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"], params["pd"], params["ps"] = (params["as"], params["ad"], params["ps"],
                                                                      params["pd"])
        key = (drain, gate, source, bulk, model, params["w"], params["l"])
        groups.setdefault(key, []).append({"name": name, **{k: number(params[k]) for k in JUNCTION}})
    return "\n".join(out) + "\n"


def main(cells):
    folder = Path("build/extracted")
    for cell in cells:
        source = folder / f"{cell}.spice"
        if not source.exists():
            print(f"merge_parallel: {source} is missing (signoff extract signoff/core.toml {cell})", file=sys.stderr)
            return 1
        (folder / f"{cell}.merged.spice").write_text(merge(source.read_text()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
