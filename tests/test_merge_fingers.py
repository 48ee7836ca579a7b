import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            parameters = dict(field.split("=") for field in fields[6:])
            found[tuple(fields[1:6]) + (parameters["w"], parameters["l"])] = parameters
    return found


def other_lines(text):
    return [line for line in text.splitlines() if not line.startswith("X")]


def test_fingers_merge_into_one_instance_a_set():
    merged = devices(merge_fingers.merge(CASE.read_text()))
    assert merged == {
        ("out", "in", "vss", "vss", "sg13_lv_nmos", "2u", "0.5u"): {
            "ad": "0.38p", "pd": "2.38u", "as": "0.58p", "ps": "3.88u",
            "w": "2u", "l": "0.5u", "ng": "1", "m": "3", "pre_layout": "0",
        },
        ("out", "in", "vss", "vss", "sg13_lv_nmos", "1u", "0.5u"): {
            "ad": "0.19p", "pd": "1.38u", "as": "0.19p", "ps": "1.38u",
            "w": "1u", "l": "0.5u", "ng": "1", "m": "1", "pre_layout": "0",
        },
        ("out", "in", "vss", "vss", "sg13_lv_nmos", "2u", "1u"): {
            "ad": "0.38p", "pd": "2.38u", "as": "0.38p", "ps": "2.38u",
            "w": "2u", "l": "1u", "ng": "1", "m": "1", "pre_layout": "0",
        },
        ("out", "in", "vdd", "vdd", "sg13_lv_pmos", "4u", "0.5u"): {
            "ad": "0.76p", "pd": "4.38u", "as": "1.36p", "ps": "8.68u",
            "w": "4u", "l": "0.5u", "ng": "1", "m": "2", "pre_layout": "0",
        },
    }


def test_other_lines_kept_and_shorted_dummy_dropped():
    text = CASE.read_text()
    merged = merge_fingers.merge(text)
    assert other_lines(merged) == other_lines(text)
    assert " vss vss vss vss " not in merged


def test_device_order_does_not_matter():
    lines = CASE.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    last = max(index for index, line in enumerate(lines) if line.startswith("X"))
    reordered = lines[:first] + lines[first:last + 1][::-1] + lines[last + 1:]
    assert merge_fingers.merge("\n".join(reordered)) == merge_fingers.merge(CASE.read_text())


def test_merged_netlist_merges_to_itself():
    once = merge_fingers.merge(CASE.read_text())
    assert merge_fingers.merge(once) == once


@pytest.mark.parametrize("line", [
    "X7 out in vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u",
    "X7 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2x l=0.5u",
    "X7 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0 nrd=1",
    "X7 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u l=0.5u",
    "X7 out vss rppd w=0.5u l=10u",
    "R7 out vss 100",
])
def test_unknown_or_garbled_device_fails(tmp_path, line):
    text = CASE.read_text().replace(".ends", line + "\n.ends")
    source = tmp_path / "bad.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_unit_fingers_split_a_set_into_units():
    fingers = [f"X{i} drain gate source vss sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=18u l=1u pre_layout=0" for i in range(6)]
    text = "\n".join([".subckt array drain gate source vss"] + fingers + [".ends array"]) + "\n"
    lines = [line for line in merge_fingers.merge(text, unit_fingers=3).splitlines() if line.startswith("X")]
    assert len(lines) == 2
    assert all(" m=3 " in line for line in lines)


def test_unit_fingers_refuse_a_broken_unit():
    with pytest.raises(merge_fingers.NetlistError, match="no whole number"):
        merge_fingers.merge(CASE.read_text(), unit_fingers=2)


MIM_CASE = """* amplifier, a hand-written extraction with MIM units and a resistor
.subckt amplifier vin vss inp out tap
X0 fold inp tail tail sg13_hv_pmos ad=7.6p pd=40.38u as=13.6p ps=80.68u w=40u l=0.5u pre_layout=0
X1 tail inp fold tail sg13_hv_pmos ad=13.6p pd=80.68u as=7.6p ps=40.38u w=40u l=0.5u pre_layout=0
X2 out vss cap_cmim l=50u w=50u
X3 fold inp tail tail sg13_hv_pmos ad=7.6p pd=40.38u as=13.6p ps=80.68u w=40u l=0.5u pre_layout=0
X4 out vss cap_cmim l=50u w=50u
X5 tail tail tail tail sg13_hv_pmos ad=13.6p pd=80.68u as=0 ps=0 w=40u l=0.5u pre_layout=0
X6 out tap vss rsil w=6u l=0.5u
Rfloat0 net_1_2 0 1e15
C0 out vss 2e-15
.ends amplifier
"""


def test_mim_units_and_resistor_kept_and_fingers_merge_into_one_device():
    merged = merge_fingers.merge(MIM_CASE)
    mos = [line for line in merged.splitlines() if "sg13_hv_pmos" in line]
    assert mos == ["X0 fold inp tail tail sg13_hv_pmos ad=7.6p pd=40.38u as=13.6p ps=80.68u "
                   "w=40u l=0.5u ng=1 m=3 pre_layout=0"]
    assert [line for line in merged.splitlines() if "cap_cmim" in line] == [
        "X2 out vss cap_cmim l=50u w=50u", "X4 out vss cap_cmim l=50u w=50u"]
    assert "X6 out tap vss rsil w=6u l=0.5u" in merged.splitlines()
    assert "Rfloat0 net_1_2 0 1e15" in merged.splitlines()
    assert "C0 out vss 2e-15" in merged


def test_merged_names_skip_the_mim_units():
    text = MIM_CASE.replace("X2 out vss", "X0 out vss")
    names = [line.split()[0] for line in merge_fingers.merge(text).splitlines() if line.startswith("X")]
    assert len(names) == len(set(names)) == 4


@pytest.mark.parametrize("line", [
    "X9 out vss cap_cmim l=50u",
    "X9 out vss cap_cmim l=50u w=50u w=50u",
    "X9 out vss cap_cmim l=50u w=5x",
    "X9 out vss cap_cmim l=50u w=50u m=2",
    "X9 out vss mid cap_cmim l=50u w=50u",
    "X9 out tap vss rsil w=6u",
    "X9 out tap vss rsil w=6u l=0.5u nf=2",
    "X9 out tap rsil w=6u l=0.5u",
    "Rfloat1 out 0 100",
    "Rfloat1 out vss 1e15",
])
def test_garbled_mim_unit_or_resistor_fails(tmp_path, line):
    source = tmp_path / "bad.spice"
    source.write_text(MIM_CASE.replace(".ends", line + "\n.ends"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "merge_fingers" in result.stderr
    assert not (tmp_path / "out.spice").exists()
