import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from cruxquiet.trim_bench import spiceinit

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CONFIG = tomllib.loads((ROOT / "signoff" / "cruxquiet.toml").read_text())
LEAVES = CONFIG["library"]["cells"]
# The benches' own options. Without rshunt the operating point falls back to a transient one, which
# ends long before the 2 ms reference filter has charged.
OPTIONS = CONFIG["spice"]["options"]
MODELS = [("cornerMOSlv", "mos_tt"), ("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ"), ("cornerHBT", "hbt_typ")]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None or not KIT.exists(), reason="ngspice or the kit is missing")


def typical_deck(folder, bench):
    """The bench at tt as one plain deck, on the copy of ip/ in folder."""
    lines = bench.read_text().splitlines()
    body = [re.sub(r"^\.include \.\./ip/", f".include {folder}/ip/", line) for line in lines[1:]]
    body = [re.sub(r"^\.include (\w+\.inc)$", rf".include {bench.parent}/\1", line) for line in body]
    body = [line + ("\nprint ptat" if line.startswith("let ptat") else "") for line in body]
    header = [lines[0]] + [f".lib {KIT}/models/{name}.lib {section}" for name, section in MODELS]
    header += [".temp 27", ".param vdd=3.3 cload=5p", f".option {OPTIONS}"]
    header += [f".include {folder}/ip/{leaf}.sp" for leaf in LEAVES]
    return "\n".join(header + body) + "\n"


def run(folder, deck):
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600).stdout


def ptat(output):
    return float(re.search(r"^ptat = (\S+)", output, re.M)[1])


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(ROOT / "ip", tmp_path / "ip")
    return tmp_path


def test_live_bandgap_prints_the_rejection(copy):
    output = run(copy, typical_deck(copy, ROOT / "benches" / "psrr.sp"))
    assert 0.03 < ptat(output) < 0.08
    assert re.search(r"^psrr_100k_db = ", output, re.M)


def test_zero_state_prints_no_figure(copy):
    # A .nodeset at the zero state does not hold it: even with the start-up fault the operating
    # point finds the running bandgap. The case patch pins the mirror off instead.
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "cases" / "zero_bandgap.patch")], cwd=copy, check=True, capture_output=True)
    output = run(copy, typical_deck(copy, ROOT / "benches" / "psrr.sp"))
    assert ptat(output) < 0.01
    assert not re.search(r"psrr_\w+ = ", output)
