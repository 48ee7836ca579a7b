"""The tester's back ends for the trim procedure: ngspice on the transistors, and the regulator model."""

import math
import re
import subprocess
from pathlib import Path

from cruxquiet.trim import PINS, TrimError, code_pins, coupling, decay, time_constant

# A singular-matrix warning during gmin or source stepping is no failure, but a transient
# operating point is: it stands in for an operating point that did not converge.
FAILED = re.compile(r"(?i)^\s*error|aborted|timestep too small|iteration limit|source stepping failed|transient op started")

# The benches' tester reads atest through 1 GOhm, as in benches/fixture.inc.
TESTER_OHM = 1.0e9


# NGSPICE BACK END

class NgspiceTester:
    """A tester on ngspice in pipe mode: pins are sources behind 1 kOhm, readings are operating points.

    The deck must hold a source vpin_NAME for each pin, the supply source vsupply and the macro as
    xdut. Each reading checks that the bandgap carries current, because an operating point can land
    in the bandgap's zero-current state. An operating point is the settled state, so this back end
    does not check the procedure's waits. The trimsettle bench does, on a transient of the macro.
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


# MODEL BACK END

class ModelTester:
    """A tester on the regulator model: the same pins and readings, with the model's equations behind them.

    atest carries the feedback node through R_iso into the tester's input resistance, as on the die.
    A code change moves the settled level at once, and atest follows it through two first-order lags
    in cascade, the reference filter (filter_s) and R_iso into the tester's capacitance (tester_s),
    solved exactly over each wait. The die rests settled at start_code before the first wait, and
    atest at the tester's level of 0 V. Outside mode 01 atest is disconnected and holds its level.
    VOUT is read settled.
    """

    def __init__(self, regulator, supply_v, temp_c, isolation_ohm, tester_ohm, filter_s, tester_s, start_code=15):
        self.regulator = regulator
        self.supply_v, self.temp_c = supply_v, temp_c
        self.isolation_ohm, self.tester_ohm = isolation_ohm, tester_ohm
        self.filter_s, self.tester_s = time_constant(filter_s, "filter"), time_constant(tester_s, "tester")
        self.levels = {pin: False for pin in PINS}
        self.levels.update(code_pins(start_code))
        self.filter_v = self.settled_atest()
        self.atest_v = 0.0

    def set_pins(self, **levels):
        unknown = set(levels) - set(PINS)
        if unknown:
            raise TrimError(f"no such pin: {sorted(unknown)}")
        self.levels.update({name: bool(high) for name, high in levels.items()})

    def set_conditions(self, supply_v, temp_c):
        self.supply_v, self.temp_c = supply_v, temp_c

    def connected(self):
        return self.levels["test_en"] and (self.levels["test_sel1"], self.levels["test_sel0"]) == (False, True)

    def settled_atest(self):
        feedback = self.regulator.feedback(self.code(), self.temp_c, self.supply_v, self.levels["sel"])
        return feedback * self.tester_ohm / (self.isolation_ohm + self.tester_ohm)

    def filter_level(self):
        """A filter of no time constant follows the code at once."""
        return self.settled_atest() if self.filter_s == 0.0 else self.filter_v

    def wait(self, seconds):
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) or seconds < 0.0:
            raise TrimError(f"a wait of {seconds!r} is not a number of seconds of at least 0")
        target = self.settled_atest()
        filter_error = self.filter_level() - target
        if self.connected():
            atest_error = self.atest_v - target if self.tester_s > 0.0 else filter_error
            self.atest_v = target + atest_error * decay(seconds, self.tester_s) + filter_error * coupling(seconds, self.filter_s, self.tester_s)
        self.filter_v = target + filter_error * decay(seconds, self.filter_s)

    def code(self):
        return sum(self.levels[f"trim{bit}"] << bit for bit in range(4))

    def read_atest(self):
        mode = (self.levels["test_sel1"], self.levels["test_sel0"])
        if not self.connected():
            raise TrimError(f"the model reads atest only in mode 01 with test_en high, not test_en={self.levels['test_en']} mode={mode}")
        return self.filter_level() if self.tester_s == 0.0 else self.atest_v

    def read_vout(self):
        return self.regulator.vout(self.code(), self.temp_c, self.supply_v, self.levels["sel"])

