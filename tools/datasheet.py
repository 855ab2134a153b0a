import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.adc_model import I_FIXED, I_UNIT, LSB, TCLK  # noqa: E402
from trim import procedure  # noqa: E402

CONFIG = "signoff/adc.toml"
DEFAULT_SIGNOFF = "build/signoff/adc"
DOC = ROOT / "doc"

MODEL_BENCHES = ("model_inl", "trim_case")
FLOW_BENCHES = ("flow",)
LAYOUT_CELLS = ("ota", "iref", "rst_sw", "cmp", "bias", "pdsw", "clamp", "phase", "cint", "sup")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TRANSFER_COLUMNS = ["code", "level_na", "inl_lsb", "dnl_lsb"]
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path


def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# CONFIGURATION

def load_config():
    path = need(ROOT / CONFIG)
    with open(path, "rb") as f:
        top = tomllib.load(f)
    includes = top.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = []
    for name in includes:
        with open(need(ROOT / name), "rb") as f:
            parts.append((name, tomllib.load(f)))
    parts.append((CONFIG, top))

    corners, benches, specs, extracted, library = [], set(), {}, [], []
    for name, part in parts:
        corners += part.get("corner", [])
        benches |= {b["name"] for b in part.get("bench", [])}
        extracted += [c["name"] for c in part.get("cell", []) if "extracted" in c]
        library += part.get("library", {}).get("cells", [])
        for spec in part.get("spec", []):
            specs[spec["name"]] = dict(spec, locked=name != CONFIG)
    if not corners or not specs:
        raise DatasheetError(f"{CONFIG} and its includes define no corners or no rows")

    for spec in specs.values():
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"row {spec['name']}: figure {spec['figure']} names no bench of {CONFIG}")
        spec["bench"] = bench
    extracted.sort(key=lambda cell: library.index(cell) if cell in library else len(library))
    return corners, specs, extracted


def source_of(bench):
    if bench in MODEL_BENCHES:
        return "model"
    if bench == "model_agreement":
        return "model and transistors"
    if bench == "rtl_model":
        return "controller RTL against the model"
    if bench == "noise":
        return "transistors, .noise estimate"
    if bench in FLOW_BENCHES:
        return "flow"
    return "transistors"


# SIGN-OFF TABLES

def read_table(path, specs):
    by_about = {}
    for spec in specs.values():
        key = spec.get("about", spec["name"])
        if key in by_about:
            raise DatasheetError(f"rows {by_about[key]} and {spec['name']} share the text '{key}'")
        by_about[key] = spec["name"]

    lines = [(number, line) for number, line in enumerate(need(path).read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 2 or cells_of(lines[0][1]) != TABLE_COLUMNS or not set(lines[1][1]) <= set("|-: "):
        raise DatasheetError(f"{path}: the header is not {' | '.join(TABLE_COLUMNS)}")
    rows = []
    for number, line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if entry["Row"] not in by_about:
            raise DatasheetError(f"{path}:{number}: no row of {CONFIG} reads '{entry['Row']}'; "
                                 "the configuration changed after the run")
        if not re.fullmatch(r"at (most|least) " + NUMBER + r"(, at most " + NUMBER + ")?", entry["Limit"]):
            raise DatasheetError(f"{path}:{number}: cannot read the limit '{entry['Limit']}'")
        entry["name"] = by_about[entry["Row"]]
        rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    return rows


def cells_of(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(path, specs, corner_names):
    with open(need(path), newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: the header is not {','.join(VALUES_COLUMNS)}")
        values = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}:{number}: cannot read {record}")
            row, where, value, unit, _ = record
            corner = re.split(r"[ ,]", where, maxsplit=1)[0]
            if row not in specs or corner not in corner_names:
                raise DatasheetError(f"{path}:{number}: unknown row or corner in {record}")
            try:
                number_value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: '{value}' is not a number") from None
            if not math.isfinite(number_value):
                raise DatasheetError(f"{path}:{number}: '{value}' is not a finite number")
            if unit != specs[row].get("unit", ""):
                raise DatasheetError(f"{path}:{number}: unit '{unit}' against {specs[row].get('unit', '')!r}")
            detail = where[len(corner):].strip(" ,")
            values.setdefault(row, {}).setdefault(corner, []).append((number_value, detail, value))
    if not values:
        raise DatasheetError(f"{path} has no values")
    return values


def figure_text(value, text):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    digits = re.sub(r"\D", "", re.split(r"[eE]", text)[0]).lstrip("0")
    return text if len(digits) <= 3 else f"{value:#.3g}".rstrip(".")


def corner_cell(spec, entries):
    if len(entries) == 1:
        value, detail, text = entries[0]
        return figure_text(value, text) + (f" ({detail})" if detail else "")
    if "max" in spec and "min" not in spec:
        value, _, text = max(entries)
    elif "min" in spec and "max" not in spec:
        value, _, text = min(entries)
    elif "min" in spec and "max" in spec and all(detail.startswith("sample") for _, detail, _ in entries):
        (low, _, low_text), (high, _, high_text) = min(entries), max(entries)
        return f"{figure_text(low, low_text)} to {figure_text(high, high_text)} ({len(entries)} samples)"
    else:
        raise DatasheetError(f"row {spec['name']}: several values at one corner, and no single limit "
                             "that says which is the worst")
    if all(detail.startswith("sample") for _, detail, _ in entries):
        return f"{figure_text(value, text)} (worst of {len(entries)} samples)"
    raise DatasheetError(f"row {spec['name']}: several values at one corner that are not samples")


def electrical_rows(table, values, specs, corner_names):
    rows = []
    for entry in table:
        spec = specs[entry["name"]]
        measured = values.get(spec["name"], {})
        judged = spec.get("corners") or (["tt"] if "samples" in spec else corner_names)
        if not measured and not entry["Status"].startswith("not measured"):
            raise DatasheetError(f"row {spec['name']} has no value in values.csv but table.md says "
                                 f"'{entry['Status']}'")
        cells = []
        for corner in corner_names:
            if corner in measured:
                cells.append(corner_cell(spec, measured[corner]))
            elif corner in judged and measured:
                cells.append("no value")
            else:
                cells.append("")
        limit = f"{entry['Limit']} {entry['Unit']}".strip()
        name = f"{spec['name']} (stretch)" if spec.get("stretch") else spec["name"]
        rows.append({"locked": spec["locked"], "cells": [name, entry["Row"], limit] + cells
                     + [source_of(spec["bench"]), entry["Status"]]})
    return rows


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
        return report["verdict"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: cannot read the verdict ({error})") from None


# BENCH OUTPUTS

def log_figures(path, names):
    found = {}
    for line in need(path).read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(" + NUMBER + r")\b", line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no line gives {', '.join(missing)}")
    return found


def read_transfer(path):
    with open(need(path), newline="") as f:
        reader = csv.reader(f)
        if next(reader, None) != TRANSFER_COLUMNS:
            raise DatasheetError(f"{path}: the header is not {','.join(TRANSFER_COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path} has no rows")
    codes, levels, inl, dnl = [], [], [], []
    for number, record in enumerate(rows, start=2):
        try:
            code, level, inl_value, dnl_value = record
            codes.append(int(code))
            levels.append(float(level))
            inl.append(float(inl_value))
            last = number == len(rows) + 1
            dnl.append(math.nan if last and dnl_value == "" else float(dnl_value))
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read {record}") from None
    if codes != list(range(codes[0], codes[0] + len(codes))) or codes[0] < 1:
        raise DatasheetError(f"{path}: the codes are not consecutive from 1 or above")
    return np.array(codes), np.array(levels), np.array(inl), np.array(dnl)


CONVERSION_LINE = re.compile(
    r"^(" + NUMBER + r") nA: code (\d+) against ideal (" + NUMBER + r") \(error (" + NUMBER + r")\), "
    r"ovf ([01]) unf ([01]) \((\d+) s\)$")


def read_conversions(path):
    points, flagged = [], []
    for number, line in enumerate(need(path).read_text().splitlines(), start=1):
        if not re.match(r"^\S+ nA: code", line):
            continue
        match = CONVERSION_LINE.match(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'")
        current, code, ideal, error = (float(match.group(k)) for k in range(1, 5))
        check_ideal(path, number, current, ideal)
        if abs(code - ideal - error) > 1e-3:
            raise DatasheetError(f"{path}:{number}: the error is not the code less the ideal")
        flags = [name for name, bit in (("OVF", match.group(5)), ("UNF", match.group(6))) if bit == "1"]
        if flags:
            flagged.append(f"{current:g} nA, {' and '.join(flags)}")
        else:
            points.append((current, code, ideal))
    if not points:
        raise DatasheetError(f"{path}: no unflagged conversion found")
    return np.array(sorted(points)), flagged


def read_agreement(path):
    points = []
    for number, line in enumerate(need(path).read_text().splitlines(), start=1):
        cells = cells_of(line)
        if not cells or cells[0].startswith("input") or set("".join(cells)) <= set("-: "):
            continue
        try:
            current, ideal, transistor, model, _, _, difference, _ = cells
            current, ideal = float(current), float(ideal)
            transistor, model, difference = int(transistor), int(model), int(difference)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'") from None
        check_ideal(path, number, current, ideal)
        if model - transistor != difference:
            raise DatasheetError(f"{path}:{number}: the difference is not the model code less the "
                                 "transistor code")
        points.append((current, ideal, transistor, model))
    if not points:
        raise DatasheetError(f"{path}: no row of the model agreement table found")
    return np.array(sorted(points))


def check_ideal(path, number, current, ideal):
    if abs(current * 1e-9 / LSB - ideal) > 0.01:
        raise DatasheetError(f"{path}:{number}: ideal {ideal} does not match {current} nA")


def read_supply(path, t_done):
    try:
        data = np.loadtxt(need(path), ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 8:
        raise DatasheetError(f"{path}: expected 8 columns (time and value of 4 vectors), found {data.shape}")
    if not all(np.array_equal(data[:, 0], data[:, k]) for k in (2, 4, 6)):
        raise DatasheetError(f"{path}: the four vectors do not share one time column")
    if data[-1, 0] < t_done:
        raise DatasheetError(f"{path} ends at {data[-1, 0]:.4g} s, before DONE at {t_done:.4g} s")

    # The deck's linearize fills the grid up to the tran stop time with zeros once the run has stopped
    # at DONE, so everything after DONE is dropped.
    data = data[data[:, 0] <= t_done]
    return data[:, 0], -data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def read_rtl():
    text = need(ROOT / "rtl/adc_ctrl.sv").read_text()
    found = dict(re.findall(r"\b(?:local)?param(?:eter)?\s+int\s+(\w+)\s*=\s*(\d+)", text))
    names = ("RESET_SHORT", "RESET_LONG", "SETTLE_CLOCKS", "INT_CLOCKS", "DEINT_MAX", "LATENCY", "READY_HOLD")
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"rtl/adc_ctrl.sv: no parameter {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


def read_diagram():
    text = need(ROOT / "README.md").read_text()
    match = re.search(r"^## Block diagram\s*\n+```\n(.*?)\n```", text, re.S | re.M)
    if not match:
        raise DatasheetError("README.md: no block diagram under '## Block diagram'")
    return match.group(1)


# FIGURES

def save(figure, name):
    path = DOC / name
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    if path.stat().st_size > 100_000:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over 100 kB")
    return name


def plot_transfer(transfers):
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=False)
    for corner, (codes, levels, inl, dnl) in transfers.items():
        colour = CORNER_COLOURS.get(corner)
        top.step(levels, codes, where="post", lw=0.8, color=colour, label=corner)
        middle.plot(codes, inl, lw=0.8, color=colour, label=f"{corner}, largest {np.max(np.abs(inl)):.2g}")
        bottom.plot(codes, dnl, lw=0.8, color=colour, label=f"{corner}, largest {np.nanmax(np.abs(dnl)):.2g}")
    span = np.array([0, 200])
    top.plot(span, span * 1e-9 / LSB, "k:", lw=0.8, label="input / 1 LSB")
    top.set(xlabel="input (nA)", ylabel="code", xlim=(0, 205), ylim=(0, 260))
    middle.set(xlabel="code", ylabel="INL (LSB)")
    bottom.set(xlabel="code", ylabel="DNL (LSB)")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7, loc="best")
    figure.tight_layout()
    return save(figure, "datasheet_transfer.png")


def plot_code_error(conversions, agreement, limit):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(conversions[:, 0], conversions[:, 1] - conversions[:, 2], "o", color="tab:blue",
              label="transistors, conversion bench")
    axes.plot(agreement[:, 0], agreement[:, 2] - agreement[:, 1], "s", mfc="none", color="tab:red",
              label="transistors, model_agreement bench")
    axes.plot(agreement[:, 0], agreement[:, 3] - agreement[:, 1], "x", color="black",
              label="model, model_agreement bench")
    axes.axhline(0, color="grey", lw=0.6)
    for level in (-limit, limit):
        axes.axhline(level, color="grey", ls="--", lw=0.8)
    errors = np.concatenate((conversions[:, 1] - conversions[:, 2],
                             (agreement[:, 2:4] - agreement[:, 1:2]).ravel()))
    span = max(2.0, limit + 0.5, np.max(np.abs(errors)) + 0.5)
    axes.set(xlabel="input (nA)", ylabel="code - ideal (LSB)", xlim=(0, 205), ylim=(-span, span))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    return save(figure, "datasheet_code_error.png")


def phase_spans(time, reset, integrate, deintegrate, threshold):
    state = (reset > threshold).astype(int) * 4 + (integrate > threshold) * 2 + (deintegrate > threshold)
    names = {4: "RESET", 6: "settle", 2: "INT", 1: "DEINT"}
    edges = np.flatnonzero(np.diff(state)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(state) - 1]))
    spans = []
    for start, end in zip(starts, ends):
        if state[start] in names:
            spans.append((names[state[start]], time[start], time[end]))
        elif time[end] - time[start] > 2 * TCLK:
            raise DatasheetError(f"phase lines in an unknown state {state[start]:03b} for "
                                 f"{(time[end] - time[start]) * 1e6:.2f} us")
    return spans


def plot_supply(time, current, reset, integrate, deintegrate, average, threshold):
    spans = phase_spans(time, reset, integrate, deintegrate, threshold)
    shades = {"RESET": "#eeeeee", "settle": "#ffe9c7", "INT": "#d7e8f7", "DEINT": "#dcf1d7"}
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    # The switching edges peak several times above the average, so the axis is clipped to show the
    # current between edges and the peak is given in the legend.
    peak = np.max(current) * 1e6
    top = min(peak * 1.1, average * 1e6 * 2)
    for name, start, end in spans:
        axes.axvspan(start * 1e6, end * 1e6, color=shades[name], lw=0)
        if end - start > 4e-6:
            axes.text((start + end) / 2 * 1e6, top * 0.93, name, ha="center", fontsize=8)
    label = "VDDA current" if peak <= top else f"VDDA current (edge peaks to {peak:.1f} uA, clipped)"
    axes.plot(time * 1e6, current * 1e6, lw=0.6, color="tab:blue", label=label)
    axes.axhline(average * 1e6, color="black", ls="--", lw=0.8, label=f"average {average * 1e6:.2f} uA")
    axes.set(xlabel="time (us)", ylabel="VDDA current (uA)", xlim=(0, time[-1] * 1e6), ylim=(0, top))
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return save(figure, "datasheet_supply.png")


# DOCUMENT

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def corner_text(corner):
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        words.append(f"resistors {corner['res']}")
    if "cap" in corner:
        words.append(f"capacitors {corner['cap']}")
    return ", ".join(words)


PINS = [
    ("VDDA, VSSA", "supply", "1.7 to 1.9 V", "analog supply, whose power the power rows judge"),
    ("VCM", "in", "1.1 V, no DC current", "non-inverting input of the OTA"),
    ("VDUM", "in", "1.1 V, sinks the photodiode current plus about 230 nA",
     "dummy node for the steered currents"),
    ("IBIAS", "in", "1 uA into the macro, from VDDA", "bias reference, counted in the power"),
    ("IPD", "in", "0 to 220 nA in range, up to 10 uA over range",
     "photodiode anode (testbench model: current source and Cpd = 10 pF)"),
    ("CLK", "in", "1.8 V logic", "conversion clock, 4 MHz"),
    ("RST_N", "in", "1.8 V logic", "active low; clears at once, released two clock edges later (reset synchroniser)"),
    ("START", "in", "1.8 V logic", "starts a conversion; one taken before the reference is ready waits, with BUSY high"),
    ("GAIN[5:0]", "in", "1.8 V logic, latched at START", "reference trim, Iref = {iref}"),
    ("OFFSET[6:0]", "in", "1.8 V logic, two's complement, latched at START", "subtracted from the count"),
    ("CODE[7:0]", "out", "1.8 V logic", "result"),
    ("DONE", "out", "1.8 V logic", "one-clock pulse with each new code"),
    ("OVF, UNF", "out", "1.8 V logic", "over-range and under-range flags"),
    ("BUSY", "out", "1.8 V logic", "high from the start of RESET to the end of DONE"),
]


def document(inputs, context):
    rtl = context["rtl"]
    clock_mhz = 1e-6 / TCLK
    offset_tt = context["trims"]["tt"][1]
    full_count = rtl["INT_CLOCKS"] + offset_tt
    busy = rtl["RESET_SHORT"] + rtl["SETTLE_CLOCKS"] + rtl["INT_CLOCKS"] + full_count + 2
    iref_low = I_FIXED
    iref_high = I_FIXED + 63 * I_UNIT
    iref = f"{I_FIXED * 1e9:.1f} nA + GAIN x {I_UNIT * 1e9:.4f} nA"
    run = context["run"]
    corner_list = ", ".join(context["corner_names"])

    out = []
    out.append(f"Generated by `make datasheet` (python3 tools/datasheet.py) from {inputs}. Do not edit.")
    out.append("")
    out.append("# unattended-rssi-adc datasheet")
    out.append("")
    out.append(
        "The unattended-rssi-adc is an 8-bit current-input dual-slope ADC, a hard macro on SKY130, that "
        "digitizes the monitor-photodiode current of an optical transceiver for its diagnostic monitoring. "
        f"The range is 0 to 200 nA (1 LSB = {LSB * 1e9:.5f} nA), and a full-scale conversion takes about "
        f"{(busy + 2) * TCLK * 1e6:.0f} us from a {clock_mhz:g} MHz clock. A production trim sets a 6-bit "
        "reference gain and a signed offset.")
    out.append("")
    out.append(
        "The reference current is never gated. It is steered between the integrator node SUM and a dummy "
        "node VDUM held at the virtual-ground level, so its sink stays in saturation. The photodiode is "
        "steered the same way and sits on SUM only while the OTA holds SUM, so an over-range current "
        "outside a conversion never reaches the integrator.")
    out.append("")

    out.append("## Block diagram")
    out.append("")
    out.append("```")
    out.append(context["diagram"])
    out.append("```")
    out.append("")
    out.append(
        "The analog macro adc_top (SPICE) and the controller adc_ctrl (SystemVerilog) are joined by "
        "PH_RST, PH_INT, PH_DEINT, the latched GAIN, COMP, OVL (the SUM clamp conducting), SHI (SUM "
        "above VCM) and RDY (the supervisor's ready: supply above the brown-out level and the reference "
        "settled).")
    out.append("")

    out.append("## Pins")
    out.append("")
    out.append(markdown_table(["Pin", "Direction", "Level", "Function"],
                              [(pin, direction, level, function.format(iref=iref))
                               for pin, direction, level, function in PINS]))
    out.append("")
    out.append(
        f"GAIN spans {iref_low * 1e9:.1f} to {iref_high * 1e9:.1f} nA, so the trim reaches the nominal "
        f"200 nA for reference errors from {(200e-9 / iref_high - 1) * 100:+.1f} % to "
        f"{(200e-9 / iref_low - 1) * 100:+.1f} %.")
    out.append("")

    out.append("## Conversion")
    out.append("")
    out.append(
        f"The photodiode current is integrated on Cint for {rtl['INT_CLOCKS']} clocks, and the reference "
        "then removes the charge while the controller counts N clocks until the synchronised comparator "
        "trips. Cint and the clock set both slopes and cancel, which leaves "
        f"N = {rtl['INT_CLOCKS']} Iin / Iref plus the comparator pedestal and the controller latency. "
        "The result is CODE = clamp(N - OFFSET, 0, 255).")
    out.append("")
    settle = rtl["SETTLE_CLOCKS"]
    out.append(markdown_table(
        ["Phase", "Clocks", "Reset switch", "Photodiode to", "Reference to"],
        [("IDLE", "any", "closed", "VDUM", "VDUM"),
         ("RESET, empty", f"{rtl['RESET_SHORT']}, or {rtl['RESET_LONG']} after power-up, RST_N, OVF, UNF "
          "or a time-out", "closed", "VDUM", "VDUM"),
         ("RESET, settling", str(settle), "closed", "SUM", "VDUM"),
         ("INT", str(rtl["INT_CLOCKS"]), "open", "SUM", "VDUM"),
         ("DEINT", f"N + 1, N at most {rtl['DEINT_MAX']}", "open", "VDUM", "SUM"),
         ("DONE", "1", "closed", "VDUM", "VDUM")]))
    out.append("")
    out.append(
        "START passes a two-flop synchroniser, which adds 2 clocks before BUSY rises. GAIN and OFFSET "
        f"are latched when START is taken. BUSY lasts E + {settle} + {rtl['INT_CLOCKS']} + N + 2 clocks, "
        f"where E is the empty part of RESET. At full scale N is about {rtl['INT_CLOCKS']} + OFFSET, so "
        f"with the typical trim below (OFFSET {offset_tt}) and the short reset BUSY lasts {busy} clocks "
        f"({busy * TCLK * 1e6:.1f} us).")
    out.append("")
    out.append(
        "In the settling window the OTA, a follower through the closed reset switch, brings the "
        "photodiode capacitance to the level of SUM, so that this capacitance carries no OTA offset "
        "charge onto Cint when INT starts.")
    out.append("")
    out.append("Flags:")
    out.append("")
    out.append(
        f"- OVF is asserted, with CODE 255, when N - OFFSET exceeds 256, when DEINT reaches "
        f"{rtl['DEINT_MAX']} clocks (a time-out), when the SUM clamp conducted from the settling window "
        "to DONE, when SUM stood above VCM by SHI's threshold in the settling window or at the end of "
        "INT (an over-range current the OTA could not sink), or when RDY was low during INT, DEINT or "
        "DONE. SUM displaced in the middle of INT or in DEINT is not judged, because there the charge "
        "is conserved.")
    out.append(
        f"- UNF is asserted when N is at most {rtl['LATENCY'] + 3}, that is, when the comparator trips "
        "within the first 3 clocks of DEINT.")
    out.append(f"- Either flag makes the next RESET the long one ({rtl['RESET_LONG']} empty clocks).")
    out.append("")

    out.append("## Power-up and supply supervision")
    out.append("")
    hold = rtl["READY_HOLD"]
    out.append(
        "After power-up the reference's gate line charges through a start-up boost, which a detector in "
        "the bias block switches off once the reference current passes about 60 % of its settled value. "
        "The supervisor (sup) drives RDY to the controller: RDY is high only while VDDA is above the "
        "brown-out level, the reference current is near its settled value and the start-up detector has "
        f"let go. A conversion leaves its empty reset only after RDY has held for {hold} clocks "
        f"({hold * TCLK * 1e6:.0f} us), so that de-integration meets a settled reference. RDY falling "
        "restarts that hold and flags a conversion in INT or DEINT, and RST_N restarts the hold too, so "
        "that a host can requalify the part. A START taken while the hold runs waits with BUSY high, and "
        "no code is read from a rising reference. RST_N may be released before VDDA and IBIAS are valid.")
    out.append("")
    out.append(
        "The wake-up time runs from VDDA and IBIAS valid (the end of their ramp from 0 V) to the first "
        "clock at which a START is converted without waiting. The first code is the DONE of a START "
        "issued 10 us after the ramp, 150 nA in, GAIN 32 and OFFSET 0. The brown-out level is the VDDA "
        "at which the supervisor's detector lets RDY fall as VDDA falls, and rises again.")
    out.append("")
    out.append(markdown_table(
        ["Corner", "Wake-up, 1 us ramp (us)", "First code, 1 us ramp (us)", "Wake-up, 100 us ramp (us)",
         "First code, 100 us ramp (us)", "Brown-out level, falling / rising (V)"],
        [(corner, *(f"{w[name]:.1f}" for name in ("wakeup_fast_us", "first_code_fast_us", "wakeup_slow_us",
                                                    "first_code_slow_us")),
          f"{context['brownout'][corner]['bod_fall_v']:.3f} / {context['brownout'][corner]['bod_rise_v']:.3f}")
         for corner, w in context["wakeup"].items()]))
    out.append("")
    out.append(f"The figures are from {run}, benches powerup and sup_levels. The power-up benches also check "
               "that every conversion started 10, 50, 100, 150 and 300 us after the 1 us ramp, and 10 us "
               "after the 100 us ramp, reads within 1 code of the settled code or is flagged, and that "
               "those started after the wake-up time read within 1 code and carry no flag. The supply "
               "benches check a supply that stalls at 1.3 V for 100 us (no conversion runs before the "
               "supply is up) and a brown-out to 1.1 V for 5 us in a de-integration and between two "
               "conversions (each conversion within 1 code of the clean one, or flagged).")
    out.append("")

    out.append("## Trim")
    out.append("")
    out.append(
        "The production trim takes two reads on the tester and computes GAIN and OFFSET from them "
        "(trim/procedure.py, `make trim CODE_IN=20n,180n`).")
    out.append("")
    out.append(
        f"- GAIN = {procedure.GAIN_READ} and OFFSET = +{procedure.OFFSET_READ} are set, so that neither "
        "read can clip over the reference and pedestal spread.")
    out.append("- Two currents are forced (20 and 180 nA by default, in either order) and two codes "
               "are read.")
    out.append(
        "- A read without DONE, with OVF or UNF, or pinned at 0 or 255 is rejected, as is a non-monotonic "
        f"pair or an intercept under {procedure.MIN_INTERCEPT:g} clocks.")
    out.append(
        "- The latency is taken out and N = s I + P is fitted. The slope is corrected from the tester "
        f"capacitance at IPD (0 to {procedure.MAX_TESTER_CPD * 1e12:g} pF) to the photodiode's.")
    out.append(
        "- GAIN' is rounded from the slope. OFFSET' is computed after that rounding and puts "
        f"{procedure.I_MID * 1e9:g} nA at code {procedure.CODE_MID}.")
    out.append("")
    out.append(f"The conversion bench of the sign-off run found these codes (trim at 27 C and 1.8 V on each "
               "corner's process):")
    out.append("")
    out.append(markdown_table(["Corner", "GAIN", "OFFSET"],
                              [(corner, str(gain), str(offset))
                               for corner, (gain, offset) in context["trims"].items()]))
    out.append("")

    out.append("## Electrical characteristics")
    out.append("")
    out.append(f"The figures come from {run}, whose verdict was SIGNOFF {context['verdict']}. "
               "The corners are:")
    out.append("")
    for corner in context["corners"]:
        out.append(f"- {corner['name']}: {corner_text(corner)}")
    out.append("")
    extracted = ", ".join(context["extracted"])
    sources = {row["cells"][-2] for row in context["electrical"]}
    words = [
        f"Rows marked transistors are transistor-level simulations of the drawn blocks ({extracted}) from "
        "their extraction, and of any other block from its schematic."]
    if "model" in sources:
        words.append("Rows marked model are judged on the real-value model (model/adc_model.py) with "
                     "each corner's parameters from its own block benches, or on given parameters "
                     "(trim_case).")
    if "controller RTL against the model" in sources:
        words.append("The controller's rows are a logic simulation of rtl/adc_ctrl.sv with the "
                     "comparator tripped at the model's times.")
    if "flow" in sources:
        words.append("Rows marked flow come from the controller's place-and-route flow.")
    words.append("A row judged at one corner is blank at the others, and a mismatch row gives its "
                 "worst sample.")
    out.append(" ".join(words))
    out.append("")
    header = ["Row", "Condition", "Limit"] + context["corner_names"] + ["From", "Status"]
    for title, locked in (("Specification rows", True), ("Project rows", False)):
        rows = [row["cells"] for row in context["electrical"] if row["locked"] == locked]
        if rows:
            out.append(f"### {title}")
            out.append("")
            out.append(markdown_table(header, rows))
            out.append("")

    out.append("## Curves")
    out.append("")
    figures = context["figures"]
    out.append(f"![Transfer, INL and DNL of the model]({figures['transfer']})")
    out.append("")
    out.append(
        f"Transfer curve, INL and DNL of the trimmed model against the end-point line of its transition "
        f"levels ({run}, bench model_inl, corners {corner_list}).")
    out.append("")
    out.append(f"![Code error against input at tt]({figures['code_error']})")
    out.append("")
    caption = (f"Code less its ideal value at tt, on transistors and on the model ({run}, benches "
               "conversion and model_agreement, corner tt). The dashed lines are the limit of the typical "
               "code-error row.")
    if context["flagged"]:
        caption += f" Flagged conversions ({'; '.join(context['flagged'])}) are left out."
    out.append(caption)
    out.append("")
    out.append(f"![Supply current over a conversion]({figures['supply']})")
    out.append("")
    out.append(
        f"VDDA current over one 200 nA conversion, shaded by phase from the phase lines ({run}, bench "
        f"power, corner tt). The conversion follows power-up, so RESET is the long one. The average "
        f"gives the power row's {context['power_uw']:.2f} uW at {context['vdda_v']:g} V.")
    out.append("")

    out.append("## Layout")
    out.append("")
    for first in range(0, len(LAYOUT_CELLS), 3):
        group = LAYOUT_CELLS[first:first + 3]
        out.append(markdown_table(list(group), [[f"![{cell}](layout_{cell}.png)" for cell in group]]))
        out.append("")
    out.append("The drawn blocks, rendered by layout/png.py from the GDS that `make layout` draws.")
    out.append("")
    return "\n".join(out)


# MAIN

def build(signoff):
    spec_dir = signoff / "spec"
    corners, specs, extracted = load_config()
    corner_names = [corner["name"] for corner in corners]

    table = read_table(spec_dir / "table.md", specs)
    values = read_values(spec_dir / "values.csv", specs, corner_names)
    verdict = read_report(signoff / "report.json")
    electrical = electrical_rows(table, values, specs, corner_names)

    trims = {}
    for corner in corner_names:
        found = log_figures(spec_dir / "conversion" / corner / "command.log", ("trim_gain", "trim_offset"))
        trims[corner] = (int(found["trim_gain"]), int(found["trim_offset"]))

    transfers = {corner: read_transfer(spec_dir / "model_inl" / corner / "transfer.csv")
                 for corner in corner_names}
    conversions, flagged = read_conversions(spec_dir / "conversion" / "tt" / "command.log")
    agreement = read_agreement(spec_dir / "model_agreement" / "tt" / "command.log")
    power_log = log_figures(spec_dir / "power" / "tt" / "run.log", ("t_done1", "power_uw", "vdda_v"))
    wakeup = {corner: log_figures(spec_dir / "powerup" / corner / "command.log",
                                  ("wakeup_fast_us", "first_code_fast_us", "wakeup_slow_us", "first_code_slow_us"))
              for corner in corner_names}
    brownout = {corner: log_figures(spec_dir / "sup_levels" / corner / "run.log", ("bod_fall_v", "bod_rise_v"))
                for corner in corner_names}
    supply = read_supply(spec_dir / "power" / "tt" / "supply.txt", power_log["t_done1"])
    for cell in LAYOUT_CELLS:
        need(DOC / f"layout_{cell}.png")

    DOC.mkdir(exist_ok=True)
    average = power_log["power_uw"] * 1e-6 / power_log["vdda_v"]
    figures = {
        "transfer": plot_transfer(transfers),
        "code_error": plot_code_error(conversions, agreement, specs["code_error_typ"]["max"]),
        "supply": plot_supply(*supply, average, power_log["vdda_v"] / 2),
    }

    where = shown(signoff)
    if signoff.resolve() == (ROOT / DEFAULT_SIGNOFF).resolve():
        run = f"`signoff run {CONFIG}`"
    else:
        run = f"the sign-off results in {where}"
    inputs = (f"{where} (report.json, spec/table.md, spec/values.csv and the run folders of the "
              f"conversion, model_inl, model_agreement, power, powerup and sup_levels benches), {CONFIG}, README.md, "
              "rtl/adc_ctrl.sv, model/adc_model.py and trim/procedure.py")
    context = {
        "rtl": read_rtl(), "diagram": read_diagram(), "trims": trims, "corners": corners,
        "corner_names": corner_names, "extracted": extracted, "electrical": electrical,
        "verdict": verdict, "figures": figures, "run": run, "flagged": flagged,
        "power_uw": power_log["power_uw"], "vdda_v": power_log["vdda_v"], "wakeup": wakeup,
        "brownout": brownout,
    }
    (DOC / "datasheet.md").write_text(document(inputs, context))


def main():
    parser = argparse.ArgumentParser(description="Builds doc/datasheet.md from the last sign-off run.")
    parser.add_argument("--signoff", default=DEFAULT_SIGNOFF,
                        help=f"the sign-off run's folder (default {DEFAULT_SIGNOFF})")
    arguments = parser.parse_args()
    signoff = Path(arguments.signoff)
    if not signoff.is_absolute():
        signoff = ROOT / signoff
    try:
        build(signoff)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {shown(DOC / 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
