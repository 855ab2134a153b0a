"""Parallel devices of an extraction merged into one instance (layout/merge_parallel.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from merge_parallel import merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B VSSA
X0 A G B VSSA sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=2 l=8
X1 B G A VSSA sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.8 ps=8 w=2 l=8
X2 A H B VSSA sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.2 ps=2 w=2 l=8
X3 VSSA VSSA VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=332.6 ps=2.7k w=0.5 l=4
Cw0 A B 1.5e-15
.ends cell
"""


def test_parallel_units_become_one_instance():
    lines = merge(NETLIST).splitlines()
    devices = [ln for ln in lines if ln.startswith("X")]
    assert len(devices) == 2
    merged = next(ln for ln in devices if " G " in ln)
    assert "m=2 mult=2" in merged
    # X1 is drawn the other way round: its source (A side) area 0.8 joins X0's drain area 0.2
    assert "ad=0.5 " in merged and "as=0.5 " in merged and "pd=5 " in merged and "ps=5 " in merged


def test_other_gate_is_not_merged_and_dummy_is_dropped():
    text = merge(NETLIST)
    assert " H " in text and "m=1 mult=1" in text
    assert "332.6" not in text
    assert "Cw0 A B 1.5e-15" in text


def test_a_schematic_is_refused():
    with pytest.raises(ValueError):
        merge(NETLIST.replace("w=2 l=8\nX1", "w=2 l=8 m=2\nX1", 1))
