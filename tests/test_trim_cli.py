"""make trim's input checks: a malformed CODE_IN stops before anything runs, with a clear message and a
non-zero exit (trim/cli.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

from trim.cli import InputError, parse_code_in

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("text, expect", [
    ("20n,180n", [20e-9, 180e-9]),
    ("180n,20n", [180e-9, 20e-9]),
    ("0.02u,180nA", [20e-9, 180e-9]),
    ("20n, 220n", [20e-9, 220e-9]),
])
def test_accepts(text, expect):
    got = parse_code_in(text)
    print(f"CODE_IN={text!r}: {got}")
    assert got == pytest.approx(expect)


@pytest.mark.parametrize("text, says", [
    ("20n", "two currents"),
    ("", "two currents"),
    ("20n,20n", "equal"),
    ("20,180n", "no unit"),
    ("-20n,180n", "negative"),
    ("20n,250n", "above 220n"),
    ("20n,180n,100n", "two currents"),
    ("twenty,180n", "not a current"),
    ("0n,180n", "above zero"),
])
def test_rejects(text, says):
    with pytest.raises(InputError) as err:
        parse_code_in(text)
    print(f"CODE_IN={text!r}: {err.value}")
    assert says in str(err.value)


def test_cli_exit_status():
    """The command line stops with status 2 and says why, without running a simulation."""
    done = subprocess.run([sys.executable, "-m", "trim.cli", "20n"], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 2 and "two currents" in done.stderr


@pytest.mark.parametrize("text, says", [("70p", "above 50p"), ("ten", "not a capacitance"), ("-5p", "not a capacitance")])
def test_rejects_cpd(text, says):
    from trim.cli import parse_cpd
    with pytest.raises(InputError) as err:
        parse_cpd(text)
    print(f"CPD_TESTER={text!r}: {err.value}")
    assert says in str(err.value)


@pytest.mark.parametrize("code_in", ["100n,101n", "90n,110n", "23n,177n", "177n,23n"])
def test_cli_refuses_close_currents(code_in):
    """R15, L20: a pair too close to fix the slope stops before any read, says why, and writes nothing.
    23n,177n lies just inside the narrowest span accepted, 154.06 nA."""
    out = ROOT / "build/trim.txt"
    before = out.stat().st_mtime_ns if out.exists() else None
    done = subprocess.run([sys.executable, "-m", "trim.cli", code_in], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr.strip())
    after = out.stat().st_mtime_ns if out.exists() else None
    assert done.returncode == 2 and "apart" in done.stderr and "signoff" not in done.stdout
    assert "at least 155 nA, such as 20n,180n" in done.stderr
    assert after == before
