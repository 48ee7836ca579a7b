import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is missing")


def formula(bench):
    """The loop bench's own lines that form the loop gain from its two runs."""
    text = (ROOT / "benches" / bench).read_text()
    lines = [re.search(rf"^let {name} = .*$", text, re.M) for name in ("tv", "ti", "t")]
    assert all(lines), f"{bench} does not form tv, ti and t"
    return [line[0] for line in lines]


def loop_gain(tmp_path, load):
    # A transconductor from the gate drives ea_out, which has 10 kOhm and 0.5 pF to ground. The load on
    # the gate closes the loop through the break, so the exact loop gain is gm times both in parallel.
    deck = "\n".join([
        "double injection check",
        "g1 ea_out 0 xreg.gate 0 1m",
        "r1 ea_out 0 10k",
        "c1 ea_out 0 0.5p",
        *load,
        "vbreak xreg.gate ea_out dc 0 ac 1",
        "ibreak 0 xreg.gate dc 0 ac 0",
        ".control",
        "ac dec 10 1k 100g",
        *formula("loop.sp")[:1],
        "alter vbreak acmag = 0",
        "alter ibreak acmag = 1",
        "ac dec 10 1k 100g",
        *formula("loop.sp")[1:],
        "wrdata loop.txt t",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "check.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "loop.txt").read_text().splitlines() if line.strip()]
    return [(row[0], complex(row[1], row[2])) for row in rows]


def exact(frequency, load_admittance):
    s = 2j * 3.141592653589793 * frequency
    return 1e-3 / (1 / 10e3 + s * 0.5e-12 + load_admittance(s))


@pytest.mark.parametrize("load, admittance", [
    (["cin xreg.gate 0 1p"], lambda s: s * 1e-12),
    (["rin xreg.gate middle 2k", "cin middle 0 1p"], lambda s: 1 / (2e3 + 1 / (s * 1e-12))),
])
def test_the_bench_formula_gives_the_exact_loop_gain(tmp_path, load, admittance):
    for frequency, gain in loop_gain(tmp_path, load):
        assert abs(gain - exact(frequency, admittance)) <= 1e-6 * abs(exact(frequency, admittance))


def test_a_voltage_run_alone_misreads_a_loaded_break(tmp_path):
    # The check above is not trivial: with the input capacitance the voltage run alone is off by far.
    gains = dict(loop_gain(tmp_path, ["cin xreg.gate 0 1p"]))
    frequency = min(gains, key=lambda f: abs(f - 1e9))
    voltage_only = 1e-3 * (1 / (1 / 10e3 + 2j * 3.141592653589793 * frequency * 0.5e-12))
    assert abs(voltage_only - gains[frequency]) > 0.5 * abs(gains[frequency])
