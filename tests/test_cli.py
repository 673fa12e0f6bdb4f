"""The command line a designer scripts: output forms and one-line errors with exit status 2."""

import json
import subprocess
import sys

import numpy as np
import pytest


def obtau(*args):
    return subprocess.run([sys.executable, "-m", "obtau.cli", *args], capture_output=True, text=True)


def test_json_output(spec):
    t = spec["target"]
    p = obtau("synth", "--slope", str(t["slope"]), "--tau0", str(t["tau0"]), "--order", str(t["order"]), "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert set(d) >= {"E", "roots", "biquads", "hurwitz", "phase_error_max"}
    assert d["hurwitz"] is True
    assert len(d["E"]) == t["order"] + 1 and d["E"][0] == 1.0
    assert all(len(r) == 2 and r[0] < 0 for r in d["roots"])
    bs = [b for _, b in d["biquads"]]
    assert bs == sorted(bs)
    # the sections multiply back to E
    prod = np.array([1.0])
    for a, b in d["biquads"]:
        prod = np.polymul(prod, [1.0, a, b])
    assert np.allclose(prod, d["E"], rtol=1e-9)


def test_text_output(spec):
    p = obtau("synth", "--slope", "-4", "--tau0", "6.09", "--order", "4")
    assert p.returncode == 0
    for word in ("E(s)", "roots", "biquad 1", "biquad 2", "hurwitz  yes", "phase error"):
        assert word in p.stdout


@pytest.mark.parametrize(
    "args,needle",
    [
        (["--slope", "abc", "--tau0", "6.09", "--order", "4"], "not a number"),
        (["--slope", "-4", "--tau0", "nan", "--order", "4"], "not a finite number"),
        (["--slope", "-4", "--tau0", "6.09", "--order", "four"], "not an integer"),
        (["--slope", "-4", "--tau0", "6.09", "--order", "0"], "out of range"),
        (["--slope", "-4", "--tau0", "6.09", "--order", "13"], "out of range"),
        (["--slope", "-4", "--tau0", "6.09", "--order", "6"], "not Hurwitz"),
        (["--slope", "-4", "--tau0", "6.09"], "required"),
    ],
)
def test_bad_input_one_line_exit_2(args, needle):
    p = obtau("synth", *args)
    assert p.returncode == 2
    assert "Traceback" not in p.stderr
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert needle in lines[0]
    assert p.stdout == ""


def test_non_hurwitz_names_target_and_root():
    p = obtau("synth", "--slope", "-4", "--tau0", "6.09", "--order", "6")
    assert "tau_g = -4*W + 6.09, N = 6" in p.stderr and "root" in p.stderr
