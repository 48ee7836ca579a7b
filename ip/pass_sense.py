"""Types out ip/pass_sense.sp: 84 unit devices, which differ only in name and source, and the Kelvin tap's resistor."""

from pathlib import Path

PASS_UNITS = 80
SENSE_UNITS = 4
UNIT = "sg13_hv_nmos w=216u l=1u ng=12"
KELVIN_RESISTOR = "rsil w=6u l=0.5u b=0"
REASON = "gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V"


def netlist():
    lines = [
        "* pass_sense",
        "* Written by ip/pass_sense.py. Edit the script, not this file.",
        ".subckt pass_sense vin gate vout kelvin sense vss",
        "",
        "* PASS UNITS",
    ]
    for number in range(1, PASS_UNITS + 1):
        lines.append(f"xpass{number} vin gate vout vss {UNIT} ; {REASON}")
    lines += ["", "* SENSE UNITS", "* Same unit as the pass array, so the ratio is 20 to 1 and the four units hold 864 um2 of gate."]
    for number in range(1, SENSE_UNITS + 1):
        lines.append(f"xsense{number} vin gate sense vss {UNIT} ; pass unit copy for 1/20 ratio")
    lines += ["", "* KELVIN TAP",
              "* A resistor of its own, so that the tap is a net apart from vout. It carries only the divider's and the monitor's input current.",
              f"xkelvin vout kelvin vss {KELVIN_RESISTOR} ; about 2 Ohm"]
    lines += ["", ".ends pass_sense", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
