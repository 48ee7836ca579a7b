import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_pass_sense_netlist_is_its_generator_output():
    spec = importlib.util.spec_from_file_location("pass_sense", ROOT / "ip" / "pass_sense.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert (ROOT / "ip" / "pass_sense.sp").read_text() == module.netlist()
