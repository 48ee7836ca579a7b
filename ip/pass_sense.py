"""Types out ip/pass_sense.sp, whose 84 unit devices differ only in name and source."""

from pathlib import Path

PASS_UNITS = 80
SENSE_UNITS = 4
UNIT = "sg13_hv_nmos w=216u l=1u ng=12"
REASON = "gm/ID 12 at L=1u (slow_cold table), 250 uA, 150 mV overdrive at VSB 1.2 V"


def netlist():
    lines = [
        "* pass_sense",
        "* Written by ip/pass_sense.py. Edit the script, not this file.",
        ".subckt pass_sense vin gate vout sense vss",
        "",
        "* PASS UNITS",
    ]
    for number in range(1, PASS_UNITS + 1):
        lines.append(f"xpass{number} vin gate vout vss {UNIT} ; {REASON}")
    lines += ["", "* SENSE UNITS", "* Same unit as the pass array, so the ratio is 20 to 1 and the four units hold 864 um2 of gate."]
    for number in range(1, SENSE_UNITS + 1):
        lines.append(f"xsense{number} vin gate sense vss {UNIT} ; pass unit copy for 1/20 ratio")
    lines += ["", ".ends pass_sense", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    Path(__file__).with_suffix(".sp").write_text(netlist())
