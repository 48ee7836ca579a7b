import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_pass_sense_netlist_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("pass_sense", ROOT / "ip" / "pass_sense.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "ip" / "pass_sense.sp").read_text() == module.netlist()


def bus_resistors(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("rsource_bus", "rkelvin_bus", "rkelvin_route", "rsense_bus"):
            found[fields[0].lower()] = (fields[1], fields[2], float(fields[3]))
    return found


def test_sense_ratio_bench_carries_the_regulators_bus_resistors():
    regulator = bus_resistors(ROOT / "ip" / "regulator.sp")
    assert len(regulator) == 4
    assert bus_resistors(ROOT / "benches" / "sense_ratio.sp") == regulator
