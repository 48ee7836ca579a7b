"""The trim bench: the production trim on the transistors, then the trimmed output over temperature and supply."""

import os
import sys
from pathlib import Path

from cruxquiet.testers import TESTER_OHM, NgspiceTester
from cruxquiet.trim import PINS, TARGET_FEEDBACK_V, TrimError, code_pins, trim

ROOT = Path(__file__).resolve().parent.parent
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
TRIM_CONDITION = (3.3, 27.0)
SUPPLIES_V = (3.0, 3.3, 3.6)
TEMPERATURES_C = (-20.0, 27.0, 85.0)
TARGET_V = 1.2
LOAD_A = 1e-3
UNTRIMMED_CODE = 8


def deck(header, netlist):
    lines = [
        "trim bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/ip/bgr.sp",
        f".include {ROOT}/ip/regulator.sp",
        f".include {ROOT}/ip/cruxquiet_ldo.sp",
        "",
        "* SUPPLY AND LOAD",
        f"vsupply supply 0 dc {TRIM_CONDITION[0]}",
        "rsupply supply vin 0.1",
        f"iload vout 0 dc {LOAD_A}",
        "cload vout 0 40p",
        "",
        "* TESTER ON ATEST",
        f"rtester atest 0 {TESTER_OHM:g}",
        "ctester atest 0 100p",
        "",
        "* PINS BEHIND 1 KOHM",
    ]
    for pin in PINS:
        lines += [f"vpin_{pin} {pin}_drive 0 dc 0", f"rpin_{pin} {pin}_drive {pin} 1k"]
    lines += ["", "xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo", ".end"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(KIT_OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(header, netlist, folder):
    spiceinit(folder)
    tester = NgspiceTester(deck(header, netlist), folder, TRIM_CONDITION[0])
    try:
        tester.set_conditions(*TRIM_CONDITION)
        result = trim(tester, TESTER_OHM)
        tester.set_pins(sel=True, test_en=False, test_sel1=False, test_sel0=False, **code_pins(result.code))
        # The loop holds fb on vref to within its offset, since 80 dB of gain leaves under 0.1 mV.
        offset_v = tester.solve("v(xdut.fb) - v(xdut.vref)")
        errors = []
        for temp in TEMPERATURES_C:
            for supply in SUPPLIES_V:
                tester.set_conditions(supply, temp)
                errors.append(100.0 * (tester.read_vout() / TARGET_V - 1.0))
    finally:
        tester.close()
    return result, offset_v, errors


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"trim bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        result, offset_v, errors = run(header, netlist, Path(folder))
    except TrimError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {result.code}")
    print(f"feedback_trimmed_v = {result.verified:.6f}")
    print(f"pretrim_err_pct = {100.0 * (result.readings[UNTRIMMED_CODE] / TARGET_FEEDBACK_V - 1.0):.5f}")
    for reading in result.readings:
        print(f"feedback_v = {reading:.6f}")
    for step in result.steps_pct:
        print(f"step_pct = {step:.5f}")
    print(f"cover_margin_pct = {result.cover_margin_pct:.5f}")
    print(f"ea_offset_mv = {offset_v * 1e3:.5f}")
    for error in errors:
        print(f"vout_err_pct = {error:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
