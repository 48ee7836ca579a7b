"""Production trim of CruxQuietLDO: read the feedback node on atest and pick the trim code."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

TARGET_FEEDBACK_V = 0.900
ISOLATION_OHM = 6.0e6
TESTER_OHM = 1.0e9
SETTLE_S = 5e-3
CODES = range(16)
# A singular-matrix warning during gmin or source stepping is no failure, but a transient
# operating point is: it stands in for an operating point that did not converge.
FAILED = re.compile(r"(?i)^\s*error|aborted|timestep too small|iteration limit|source stepping failed|transient op started")
PINS = ("sel", "trim3", "trim2", "trim1", "trim0", "test_en", "test_sel1", "test_sel0")


class TrimError(Exception):
    pass


@dataclass
class TrimResult:
    code: int
    readings: list

    @property
    def steps_pct(self):
        return [100.0 * (high / low - 1.0) for low, high in zip(self.readings, self.readings[1:])]

    @property
    def cover_margin_pct(self):
        """Distance from the target to the nearer end of the trim range, in percent of the target."""
        return 100.0 * min(self.readings[-1] / TARGET_FEEDBACK_V - 1.0, 1.0 - self.readings[0] / TARGET_FEEDBACK_V)


def code_pins(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} is outside 0 to 15")
    return {f"trim{bit}": bool(code >> bit & 1) for bit in range(4)}


def feedback_from_atest(volts):
    """The feedback node's voltage, less the known division of R_iso into the tester's input resistance."""
    if not isinstance(volts, (int, float)) or isinstance(volts, bool) or not math.isfinite(volts):
        raise TrimError(f"atest reading {volts!r} is not a number")
    if not 0.0 < volts < 2.0:
        raise TrimError(f"atest reading {volts:.4g} V is outside the feedback node's range")
    return volts * (ISOLATION_OHM + TESTER_OHM) / TESTER_OHM


# PROCEDURE

def trim(tester):
    """Reads the feedback node in 1.2 V mode at every code and returns the code nearest the target.

    test_sel changes only while test_en is low, so the mux never passes through another mode, and
    every reading waits for the filter and the tester's capacitance to settle.
    """
    tester.set_pins(test_en=False)
    tester.set_pins(sel=True, test_sel1=False, test_sel0=True, **code_pins(0))
    tester.set_pins(test_en=True)
    readings = []
    try:
        for code in CODES:
            tester.set_pins(**code_pins(code))
            tester.wait(SETTLE_S)
            readings.append(feedback_from_atest(tester.read_atest()))
    finally:
        tester.set_pins(test_en=False)
    for code, (low, high) in enumerate(zip(readings, readings[1:])):
        if high <= low:
            raise TrimError(f"the feedback node does not rise from code {code} to {code + 1} ({low:.5f} V then {high:.5f} V)")
    best = min(CODES, key=lambda code: abs(readings[code] - TARGET_FEEDBACK_V))
    return TrimResult(best, readings)


# NGSPICE BACK END

class NgspiceTester:
    """A tester on ngspice in pipe mode: pins are sources behind 1 kOhm, readings are operating points.

    The deck must hold a source vpin_NAME for each pin, the supply source vsupply and the macro as
    xdut. Each reading checks that the bandgap carries current, because an operating point can land
    in the bandgap's zero-current state.
    """

    def __init__(self, deck, folder, supply_v):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "trim.sp").write_text(deck)
        self.log = open(self.folder / "trim.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "trim.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.supply_v = supply_v
        self.levels = {}
        self.count = 0

    def ask(self, commands):
        self.count += 1
        marker = f"@@answer{self.count}@@"
        self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise TrimError(f"ngspice stopped; see {self.folder / 'trim.log'}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        for line in lines:
            if FAILED.search(line):
                raise TrimError(f"ngspice: {line.strip()}")
        return lines

    def value(self, lines, name):
        for line in lines:
            match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)", line)
            if match:
                return float(match[1])
        raise TrimError(f"ngspice printed no value of {name}")

    def set_pins(self, **levels):
        unknown = set(levels) - set(PINS)
        if unknown:
            raise TrimError(f"no such pin: {sorted(unknown)}")
        self.levels.update(levels)
        self.ask([f"alter vpin_{name} dc={self.supply_v if high else 0.0}" for name, high in levels.items()])

    def set_conditions(self, supply_v, temp_c):
        self.supply_v = supply_v
        self.ask([f"alter vsupply dc={supply_v}", f"option temp={temp_c}"]
                 + [f"alter vpin_{name} dc={supply_v if high else 0.0}" for name, high in self.levels.items()])

    def wait(self, seconds):
        """An operating point is the settled state, so waiting costs nothing here."""

    def solve(self, node):
        lines = self.ask(["op", f"let probe = {node}", "let ptat = v(xdut.xbgr.xcore.nb)-v(xdut.xbgr.xcore.nr)", "print probe", "print ptat"])
        ptat = self.value(lines, "ptat")
        if not 0.03 <= ptat <= 0.08:
            raise TrimError(f"the bandgap's PTAT voltage is {ptat * 1e3:.1f} mV, so it is not running")
        return self.value(lines, "probe")

    def read_atest(self):
        return self.solve("v(atest)")

    def read_vout(self):
        return self.solve("v(vout)")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)
        self.log.close()
