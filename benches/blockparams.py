"""The real-value model's parameters at one set of conditions, each from its own block bench.

The decks are the project's block benches (benches/*.sp) with the sign-off header and netlist put in
front of them, so that a parameter comes from the same deck a reader can run alone with
`signoff sim signoff/adc.toml NAME --corner C`:

| parameter            | deck            | figure read                                               |
|----------------------|-----------------|-----------------------------------------------------------|
| a0, a0_low           | ota_loop        | dc_gain_db (OUT at VCM), a0_lo_db (OUT at 0.3 V)          |
| wu                   | ota_loop        | ugf_khz: loop crossover over Cint / (Cint + Cpd)          |
| iref_table           | iref_gain       | the reference's current at each of the 64 GAIN codes      |
| pedestal             | cmp_threshold   | threshold_mv: the whole threshold, pedestal and offset    |
| td                   | cmp_delay       | delay_ns on the corner's own Iref/Cint ramp               |
| ron                  | switch_ron      | ron_rst_kohm_t                                            |
| cint, q0, q_edge, leak | charge        | cint_pf, q_rst_fc, q_edge_fc, leak_pa                     |

Cpd is the photodiode's 10 pF. Nothing here reads a conversion.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import adcsim
from model.adc_model import CPD, Params, convert
from trim.procedure import GAIN_READ, OFFSET_READ, Read, compute

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 1            # one ngspice run at a time: signoff runs the benches and corners side by side


def deck_text(name, header, netlist, extra=""):
    """A block bench of benches/ with the header and netlist in front and extra lines before .endc."""
    title, body = (ROOT / f"benches/{name}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    if extra:
        head, tail = body.rsplit(".endc", 1)
        body = head + extra + "\n.endc" + tail
    return f"{title}\n{header}\n.include \"{netlist}\"\n{body}"


def iref_table_lines():
    lines = [f"let iref_g{g:02d}_na = isum[{g}]" for g in range(64)]
    for k in range(0, 64, 8):
        lines.append("print " + " ".join(f"iref_g{g:02d}_na" for g in range(k, k + 8)))
    return "\n".join(lines)


BENCHES = {
    "ota_loop": ("", ["dc_gain_db", "a0_lo_db", "ugf_khz"]),
    "iref_gain": (iref_table_lines(), [f"iref_g{g:02d}_na" for g in range(64)]),
    "cmp_threshold": ("", ["threshold_mv"]),
    "cmp_delay": ("", ["delay_ns"]),
    "switch_ron": ("", ["ron_rst_kohm_t"]),
    "charge": ("", ["cint_pf", "q_rst_fc", "q_edge_fc", "leak_pa"]),
}


def params_from(figures):
    """The model's parameters from the block benches' figures."""
    ota, cmp_th, cmp_td = figures["ota_loop"], figures["cmp_threshold"], figures["cmp_delay"]
    charge = figures["charge"]
    cint = charge["cint_pf"] * 1e-12
    return Params(
        iref_table=tuple(figures["iref_gain"][f"iref_g{g:02d}_na"] * 1e-9 for g in range(64)),
        cint=cint,
        cpd=CPD,
        a0=10 ** (ota["dc_gain_db"] / 20),
        a0_low=10 ** (ota["a0_lo_db"] / 20),
        wu=2 * math.pi * ota["ugf_khz"] * 1e3 * (cint + CPD) / cint,
        pedestal=cmp_th["threshold_mv"] * 1e-3,
        td=cmp_td["delay_ns"] * 1e-9,
        ron=figures["switch_ron"]["ron_rst_kohm_t"] * 1e3,
        q0=charge["q_rst_fc"] * 1e-15,
        q_edge=charge["q_edge_fc"] * 1e-15,
        leak=charge["leak_pa"] * 1e-12,
    )


def table_inl_units(p):
    """The reference table's largest departure from its end-point line over the 64 codes, in units."""
    t = p.iref_table
    unit = (t[63] - t[0]) / 63
    return max(abs(t[g] - t[0] - g * unit) for g in range(64)) / unit


def report(p, label):
    """Print each parameter, in the units of its bench, under a label (trim or corner)."""
    t = p.iref_table
    rows = [
        ("ota_a0_db", 20 * math.log10(p.a0), "ota_loop"),
        ("ota_a0_low_db", 20 * math.log10(p.a0_low), "ota_loop"),
        ("ota_wu_mrad_s", p.wu / 1e6, "ota_loop"),
        ("iref_g0_na", t[0] * 1e9, "iref_gain"),
        ("iref_g63_na", t[63] * 1e9, "iref_gain"),
        ("iref_unit_na", (t[63] - t[0]) / 63 * 1e9, "iref_gain"),
        ("iref_table_inl_unit", table_inl_units(p), "iref_gain"),
        ("threshold_mv", p.pedestal * 1e3, "cmp_threshold"),
        ("td_ns", p.td * 1e9, "cmp_delay"),
        ("ron_kohm", p.ron / 1e3, "switch_ron"),
        ("cint_pf", p.cint * 1e12, "charge"),
        ("q_rst_fc", p.q0 * 1e15, "charge"),
        ("q_edge_fc", p.q_edge * 1e15, "charge"),
        ("leak_pa", p.leak * 1e12, "charge"),
    ]
    for name, value, bench in rows:
        print(f"{label}_{name} = {value:.6g}    # {bench}")
    for k in range(0, 64, 8):
        print(f"{label} iref table GAIN {k:2d}..{k + 7:2d} (nA): " + " ".join(f"{v * 1e9:.3f}" for v in t[k:k + 8]))


def supply_of(header):
    """The supply that a sign-off header sets (its vdd parameter)."""
    found = re.findall(r"(?m)^\.param vdd=(\S+)", header)
    if len(found) != 1:
        raise adcsim.SimError("the header does not set exactly one vdd")
    return float(found[0])


def check_supply(vdda, header, what):
    """A deck whose VDDA is not its conditions' supply would give the model another corner's figure."""
    print(f"{what}: vdda_v = {vdda:.4g}")
    if abs(vdda - supply_of(header)) > 1e-6:
        raise adcsim.SimError(f"{what} ran at VDDA = {vdda:.4g} V, not at its conditions' {supply_of(header):.4g} V")


def conditions(header, netlist, folder):
    """The parameters at the trim's conditions (27 C, 1.8 V on the corner's process) and at the
    corner's own; one set when they are the same. Both sets of decks share one pool."""
    trim_header = adcsim.header_at(header, temp=27, vdd=1.8)
    sets = {"trim_conditions": trim_header}
    if trim_header != header:
        sets["corner"] = header

    def job(args):
        label, name = args
        extra, needs = BENCHES[name]
        deck = deck_text(name, sets[label], netlist, extra)
        values = adcsim.simulate(Path(folder) / label / name, deck, needs + ["vdda_v"])
        check_supply(values["vdda_v"], sets[label], f"{label} {name}")
        return label, name, values

    figures = {label: {} for label in sets}
    with ThreadPoolExecutor(WORKERS) as pool:
        for label, name, values in pool.map(job, [(label, name) for label in sets for name in BENCHES]):
            figures[label][name] = values
    p_trim = params_from(figures["trim_conditions"])
    return p_trim, params_from(figures["corner"]) if "corner" in figures else p_trim


def iref_table(header, netlist, folder):
    """The model's reference table at the header's conditions alone: the iref_gain deck at the 64 codes."""
    extra, needs = BENCHES["iref_gain"]
    values = adcsim.simulate(Path(folder) / "iref_gain", deck_text("iref_gain", header, netlist, extra),
                             needs + ["vdda_v"])
    check_supply(values["vdda_v"], header, "iref_gain")
    return tuple(values[f"iref_g{g:02d}_na"] * 1e-9 for g in range(64))


def model_trim(p_trim, currents=(20e-9, 180e-9)):
    """The production trim on the model: two reads at GAIN 63, OFFSET +8, then trim/procedure.py with
    the design's constants only, as on the tester."""
    reads = []
    for i in currents:
        c = convert(p_trim, i, GAIN_READ, OFFSET_READ)
        reads.append(Read(i, c.code, c.done, c.ovf, c.unf))
        print(f"model trim read {i * 1e9:g} nA: code {c.code} ovf {c.ovf} unf {c.unf}")
    return compute(*reads)


def trimmed_model(header, netlist, folder):
    """The model at the corner and its production trim at 27 C, each parameter printed."""
    p_trim, p = conditions(header, netlist, folder)
    report(p_trim, "trim")
    if p is not p_trim:
        report(p, "corner")
    trim = model_trim(p_trim)
    print(f"model_trim_gain = {trim.gain}")
    print(f"model_trim_offset = {trim.offset}")
    return p, trim
