import shutil

import pytest

from cruxquiet import testers, trim

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def resistor_die(ptat_ohm=54.0):
    """A resistor network in the macro's place: atest follows the trim3 pin, VOUT the supply."""
    lines = [
        "resistor die",
        ".subckt core vin vss nb",
        "rtop vin nb 3246",
        f"rptat nb nr {ptat_ohm}",
        "rbottom nr vss 700",
        ".ends core",
        ".subckt reference vin vss",
        "xcore vin vss xcore.nb core",
        ".ends reference",
        ".subckt die vin vss vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest",
        "xbgr vin vss reference",
        "rout vin vout 1.75k",
        "rground vout vss 1k",
        "rtrim trim3 atest 2.3k",
        "ratest atest vss 1k",
        ".ends die",
        "vsupply supply 0 dc 3.3",
        "rsupply supply vin 0.1",
    ]
    lines += [line for pin in trim.PINS for line in (f"vpin_{pin} {pin}_drive 0 dc 0", f"rpin_{pin} {pin}_drive {pin} 1k")]
    lines += ["xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest die", ".end"]
    return "\n".join(lines) + "\n"


def test_pins_and_readings_have_known_values(tmp_path):
    tester = testers.NgspiceTester(resistor_die(), tmp_path, 3.3)
    try:
        tester.set_pins(trim3=True)
        assert tester.read_atest() == pytest.approx(3.3 * 1000 / 4300, rel=1e-6)
        tester.set_pins(trim3=False)
        assert tester.read_atest() == pytest.approx(0.0, abs=1e-9)
        tester.set_conditions(3.0, 27)
        assert tester.read_vout() == pytest.approx(3.0 * 1000 / 2750.1, rel=1e-4)
    finally:
        tester.close()


def test_a_dead_bandgap_gives_no_reading(tmp_path):
    tester = testers.NgspiceTester(resistor_die(ptat_ohm=1.0), tmp_path, 3.3)
    try:
        with pytest.raises(trim.TrimError, match="not running"):
            tester.read_atest()
    finally:
        tester.close()


def test_an_unknown_pin_and_a_broken_deck_fail(tmp_path):
    tester = testers.NgspiceTester(resistor_die(), tmp_path / "good", 3.3)
    try:
        with pytest.raises(trim.TrimError, match="no such pin"):
            tester.set_pins(trim4=True)
    finally:
        tester.close()
    broken = testers.NgspiceTester(resistor_die().replace("xdut vin 0", "xdut vin"), tmp_path / "broken", 3.3)
    try:
        with pytest.raises(trim.TrimError):
            broken.read_atest()
    finally:
        broken.close()
