"""The model bench: block simulations give the model's parameters, and the model meets the transistors.

Each block runs in its own ngspice deck at the corner's process. The bandgap and the error amplifier's
offset run at the three temperatures that the trim rows use, the loop's small-signal blocks at the
corner's temperature and supply. The whole regulator's supply rejection runs on the transistors in
the same folder, so the model and the transistors share one corner and one mismatch sample.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from cruxquiet import model as equations
from cruxquiet.testers import FAILED, TESTER_OHM, ModelTester
from cruxquiet.trim import ISOLATION_OHM, TARGET_FEEDBACK_V, TESTER_FARAD, TrimError, code_pins, trim
from cruxquiet.trim_bench import spiceinit

ROOT = Path(__file__).resolve().parent.parent
TEMPERATURES_C = (-20.0, 27.0, 85.0)
TRIM_CONDITION = (3.3, 27.0)
SUPPLIES_V = (3.0, 3.6)
LOAD_A = 20e-3
LOAD_F = 40e-12
PASS_SOURCE_V = 1.2
TARGET_V = 1.2
UNTRIMMED_CODE = 8
FREQUENCIES_HZ = (1e4, 1e5, 1e6, 1e7)
VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)


class BenchError(Exception):
    pass


def temperature_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"p{temp:g}"


# DECKS

def one_print_each(lines):
    """ngspice prints several vectors as a table, so each gets a print line of its own."""
    result = []
    for line in lines:
        words = line.split()
        if words and words[0] == "print" and ">" not in words:
            result += [f"print {word}" for word in words[1:]]
        else:
            result.append(line)
    return result


def bandgap_deck(header, netlist, vdd, corner_temp):
    """Bandgap level alone: op at each temperature and code, and its supply gain by .ac."""
    lines = [
        "model bench: bandgap block",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/ip/bgr.sp",
        "",
        "* SUPPLY",
        f"vsupply supply 0 dc {vdd} ac 1",
        "rsupply supply vin 0.1",
        "",
        "* TRIM CODE",
        *[f"vcode{bit} trim{bit} 0 dc 0" for bit in range(4)],
        "",
        "* BIAS LOADS",
        "* Diodes of the receiving blocks. The EA's branch has a 0 V source that reads its current.",
        "vmeasure_ea ibias_ea ea_diode 0",
        "xload_ea ea_diode ea_diode 0 0 sg13_hv_nmos w=16u l=4u ng=1 ; the EA's bias diode",
        "xload_mon ibias_mon ibias_mon 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA",
        "xload_mux ibias_mux ibias_mux 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA",
        "",
        "xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr",
        "",
        "* FILTER PROBE",
        "* A current into vref reads the filter's impedance. vref over vbg with VIN moving is a ratio of",
        "* two tiny signals, which the re-arm window's own coupling from VIN into vref spoils.",
        "iprobe 0 vref dc 0 ac 0",
        "",
        ".control",
    ]
    core = "xbgr.xcore"
    trim_block = "xbgr.xtrim"
    for temp in TEMPERATURES_C:
        tag = temperature_tag(temp)
        lines.append(f"option temp={temp:g}")
        for code in range(16):
            lines += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0.0}" for bit in range(4)]
            lines += ["op", f"let vref_{tag}_c{code} = v(vref)", f"print vref_{tag}_c{code}"]
            if code in (0, 15):
                # Segment voltages and currents give each switch's on-resistance at this code.
                lines += [
                    f"let top_{tag}_c{code} = v(xbgr.vbg)",
                    f"let t8_{tag}_c{code} = v({trim_block}.t8)",
                    f"let t4_{tag}_c{code} = v({trim_block}.t4)",
                    f"let t2_{tag}_c{code} = v({trim_block}.t2)",
                    f"let t1_{tag}_c{code} = v({trim_block}.t1)",
                    f"print top_{tag}_c{code} t8_{tag}_c{code} t4_{tag}_c{code} t2_{tag}_c{code} t1_{tag}_c{code}",
                ]
        lines += [f"alter vcode{bit} dc={vdd if 8 >> bit & 1 else 0.0}" for bit in range(4)]
        lines += [
            "op",
            f"let vbe_{tag} = v({core}.na)",
            f"let ptat_{tag} = v({core}.na) - v({core}.nr)",
            f"let bgr_offset_{tag} = v({core}.na) - v({core}.nb)",
            f"let nb_{tag} = v({core}.nb)",
            f"let vbg_{tag} = v(xbgr.vbg)",
            f"let r1_{tag} = @n.{core}.xr1.nr1[r_dc]",
            f"let r2_{tag} = @n.{core}.xr2b.nr1[r_dc]",
            f"let r3_fixed_{tag} = @n.{trim_block}.xrfix.nr1[r_dc]",
            *[f"let r3_segment{bit}_{tag} = @n.{trim_block}.xrseg{bit}.nr1[r_dc]" for bit in range(4)],
            f"let ibias_ea_{tag} = i(vmeasure_ea)",
            f"print vbe_{tag} ptat_{tag} bgr_offset_{tag} nb_{tag} vbg_{tag} r1_{tag} r2_{tag} ibias_ea_{tag}",
            f"print r3_fixed_{tag} " + " ".join(f"r3_segment{bit}_{tag}" for bit in range(4)),
        ]
    lines += [
        f"option temp={corner_temp:g}",
        "op",
        "let filter_r = @n.xbgr.xfilter.xrfilter.nr1[r_dc]",
        "let vref_corner = v(vref)",
        "let ibias_ea_corner = i(vmeasure_ea)",
        "print filter_r vref_corner ibias_ea_corner",
        "ac dec 10 10 100meg",
        "let supply_gain = v(xbgr.vbg)/v(vin)",
        "let filter_gain = v(vref)/v(xbgr.vbg)",
        "set wr_singlescale",
        "wrdata bandgap_ac.txt real(supply_gain) imag(supply_gain) real(filter_gain) imag(filter_gain)",
        "alter vsupply acmag=0",
        "alter iprobe acmag=1",
        "ac lin 1 10k 10k",
        "let filter_impedance = v(vref)",
        "wrdata filter_ac.txt real(filter_impedance) imag(filter_impedance)",
        ".endc",
        ".end",
    ]
    return "\n".join(one_print_each(lines)) + "\n"


def pass_deck(header, netlist, vdd):
    """Pass and sense array alone at 20 mA: the gate voltage by a DC sweep, then its admittances by .ac.

    Three copies share one gate bias. Each has one terminal moved in the .ac run while the others
    are held, so the currents in the holding sources are the array's admittances.
    """
    return f"""model bench: pass and sense array
.include {header}
.include {netlist}

* GATE BIAS
vgate gate 0 dc 2.0

* DRAIN MOVES
vdrain_d drain_d 0 dc {vdd} ac 1
vsource_d source_d 0 dc {PASS_SOURCE_V}
vgate_d gate_d gate dc 0
xpass_d drain_d gate_d source_d source_d source_d 0 pass_sense

* GATE MOVES
vdrain_g drain_g 0 dc {vdd}
vsource_g source_g 0 dc {PASS_SOURCE_V}
vgate_g gate_g gate dc 0 ac 1
xpass_g drain_g gate_g source_g source_g source_g 0 pass_sense

* SOURCE MOVES
vdrain_s drain_s 0 dc {vdd}
vsource_s source_s 0 dc {PASS_SOURCE_V} ac 1
vgate_s gate_s gate dc 0
xpass_s drain_s gate_s source_s source_s source_s 0 pass_sense

.control
dc vgate 1.5 3.0 2m
meas dc pass_gate_v find v(gate) when i(vsource_g)={LOAD_A}
alter vgate dc = pass_gate_v
op
let pass_current = i(vsource_g)
print pass_gate_v
print pass_current
ac dec 10 1k 100meg
set wr_singlescale
wrdata pass_ac.txt real(i(vsource_d)) imag(i(vsource_d)) real(i(vgate_d)) imag(i(vgate_d)) real(i(vsource_g)) imag(i(vsource_g)) real(i(vgate_g)) imag(i(vgate_g)) real(i(vsource_s)) imag(i(vsource_s)) real(i(vgate_s)) imag(i(vgate_s))
.endc
.end
"""


def ea_deck(header, netlist, vdd, vref, gate_v, bias_by_temp, corner_temp):
    """Error amplifier alone with its output held at the pass gate's voltage.

    The output current at equal inputs gives the offset at each temperature. In the .ac run one copy
    moves its inverting input, one its output and one its supply.
    """
    ops = []
    for temp in TEMPERATURES_C:
        tag = temperature_tag(temp)
        ops += [f"option temp={temp:g}", f"alter ibias_gm dc={bias_by_temp[temp]}", "op",
                f"let ea_current_{tag} = i(vout_gm)", f"print ea_current_{tag}"]
    return f"""model bench: error amplifier
.include {header}
.include {netlist}

* SUPPLY
vsupply vin 0 dc {vdd}
vsupply_moves vin_moves 0 dc {vdd} ac 1

* INPUTS AT VREF
vinp inp 0 dc {vref}
vinn inn 0 dc {vref}
vinn_moves inn_moves 0 dc {vref} ac 1
vinp_supply inp_supply 0 dc {vref}

* BIAS FROM THE BANDGAP
ibias_gm vin ibias_gm dc {bias_by_temp[corner_temp]}
ibias_out vin ibias_out dc {bias_by_temp[corner_temp]}
ibias_supply vin_moves ibias_supply dc {bias_by_temp[corner_temp]}

* OUTPUTS HELD AT THE GATE
vout_gm out_gm 0 dc {gate_v}
vout_out out_out 0 dc {gate_v} ac 1
vout_supply out_supply 0 dc {gate_v}

xea_gm vin 0 inp inn_moves out_gm ibias_gm ea
xea_out vin 0 inp inn out_out ibias_out ea
xea_supply vin_moves 0 inp_supply inn out_supply ibias_supply ea

.control
{chr(10).join(ops)}
option temp={corner_temp:g}
alter ibias_gm dc={bias_by_temp[corner_temp]}
op
ac dec 10 1k 100meg
set wr_singlescale
wrdata ea_ac.txt real(i(vout_gm)) imag(i(vout_gm)) real(i(vout_out)) imag(i(vout_out)) real(i(vout_supply)) imag(i(vout_supply)) real(i(vinp_supply)) imag(i(vinp_supply))
.endc
.end
"""


def clamp_deck(header, netlist, vdd, vref, bias):
    """The clamp at rest, with its vref input held: the current that VIN pushes out of that input."""
    return f"""model bench: clamp's load on vref
.include {header}
.include {netlist}

* SUPPLY
vsupply vin 0 dc {vdd} ac 1

* BIAS DIODE
* The clamp's bias device mirrors the EA's diode, so a copy of that diode takes the bandgap's current.
ibias vin ibias dc {bias}
xdiode ibias ibias 0 0 sg13_hv_nmos w=16u l=4u ng=1 ; copy of the EA's bias diode

* HELD NODES
vref vref 0 dc {vref}
vout vout 0 dc {PASS_SOURCE_V}

xclamp vin 0 vout vref ibias vout clamp

.control
op
ac dec 10 1k 100meg
set wr_singlescale
wrdata clamp_ac.txt real(i(vref)) imag(i(vref))
.endc
.end
"""


def gate_cap_deck(header, netlist):
    return f"""model bench: gate capacitor
.include {header}
.include {netlist}

vgate gate 0 dc 2.0 ac 1
xgate_cap gate 0 gate_cap

.control
ac dec 10 1k 100meg
set wr_singlescale
wrdata gate_cap_ac.txt real(i(vgate)) imag(i(vgate))
.endc
.end
"""


def divider_deck(header, netlist, vdd):
    return f"""model bench: divider
.include {header}
.include {netlist}

vsupply vin 0 dc {vdd}
vhigh out_high 0 dc 1.2
vlow out_low 0 dc 1.0
xhigh vin 0 out_high fb_high vin divider
xlow vin 0 out_low fb_low 0 divider
cload_high fb_high 0 1p
cload_low fb_low 0 1p

.control
op
let beta_high = v(fb_high)/v(out_high)
let beta_low = v(fb_low)/v(out_low)
let divider_conductance = -i(vhigh)/v(out_high)
print beta_high
print beta_low
print divider_conductance
.endc
.end
"""


def regulator_deck(header, netlist, vdd):
    """The whole macro on its transistors at 20 mA and 40 pF, as the psrr bench runs it."""
    return f"""model bench: supply rejection of the whole macro
.include {header}
.include {netlist}
.include {ROOT}/ip/bgr.sp
.include {ROOT}/ip/regulator.sp
.include {ROOT}/ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 dc {vdd} ac 1

* CONTROL PINS
vsel sel_drive supply 0
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include {ROOT}/benches/fixture.inc

* LOAD
iload vout 0 {LOAD_A}
cload vout 0 {LOAD_F}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
op
let transistor_vout = v(vout)
let transistor_vref = v(xdut.vref)
let transistor_gate = v(xdut.xreg.gate)
let transistor_ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
* The twelve R_iso units are equal, so one gives the whole.
let transistor_isolation_ohm = 12*@n.xdut.xmux.xisolation1.nr1[r_dc]
print transistor_vout
print transistor_vref
print transistor_gate
print transistor_ptat
print transistor_isolation_ohm
ac dec 20 1k 100meg
let rejection = vdb(vin) - vdb(vout)
set wr_singlescale
wrdata regulator_ac.txt rejection
.endc
.end
"""


# RUNS

def simulate(folder, name, deck):
    """Runs one deck in batch mode and returns its printed values and the log's path."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    # ngspice's notes go to stderr unbuffered, so a file of their own keeps them out of printed values.
    with open(log, "w") as output, open(notes, "w") as errors:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=errors).returncode
    text = log.read_text(errors="replace")
    for line in text.splitlines() + notes.read_text(errors="replace").splitlines():
        if FAILED.search(line):
            raise BenchError(f"{name}: ngspice: {line.strip()} (see {log})")
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status} (see {log})")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return values


def filter_capacitance(resistance, frequency, impedance):
    """The filter's capacitance from its impedance seen at vref, Z = R/(1 + sRC), vbg being low impedance."""
    ratio = resistance / abs(impedance)
    if not ratio > 1.0:
        raise BenchError(f"the filter's impedance at {frequency:g} Hz is not below its resistance")
    return math.sqrt(ratio ** 2 - 1.0) / (2 * math.pi * frequency * resistance)


def table(path, count):
    """Columns of a wrdata file with one scale: frequency, then count values."""
    if not path.exists():
        raise BenchError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != count + 1:
            raise BenchError(f"{path}: a line has {len(words)} columns, not {count + 1}")
        rows.append([float(word) for word in words])
    if not rows:
        raise BenchError(f"{path} is empty")
    return rows


def need(values, name, sim):
    if name not in values or not math.isfinite(values[name]):
        raise BenchError(f"{sim} printed no value of {name}")
    return values[name]


def nearest(rows, frequency):
    return min(rows, key=lambda row: abs(math.log(row[0] / frequency)))


def run(header, netlist, folder, vdd, corner_temp):
    """Returns the model's parameters with the simulation that gave each, and the transistor results."""
    parameters, sources = {}, {}

    def take(name, value, sim):
        parameters[name] = value
        sources[name] = sim

    # BANDGAP
    values = bandgap_values = simulate(folder / "bandgap", "bandgap", bandgap_deck(header, netlist, vdd, corner_temp))
    for temp in TEMPERATURES_C:
        tag = temperature_tag(temp)
        for name in ("vbe", "ptat", "bgr_offset", "r1", "r2", "r3_fixed", "r3_segment0", "r3_segment1", "r3_segment2", "r3_segment3"):
            take(f"{name}_{tag}", need(values, f"{name}_{tag}", "bandgap"), "bandgap op")
        # Mirror error: the output branch's current against the nb branch's.
        branch = need(values, f"nb_{tag}", "bandgap") / parameters[f"r2_{tag}"] + (need(values, f"nb_{tag}", "bandgap") - (parameters[f"vbe_{tag}"] - parameters[f"ptat_{tag}"])) / parameters[f"r1_{tag}"]
        switches = switch_resistances(values, parameters, tag)
        for bit, ohm in enumerate(switches):
            take(f"r3_switch{bit}_{tag}", ohm, "bandgap op, codes 0 and 15")
        r3 = equations.r3_ohm(8, parameters[f"r3_fixed_{tag}"], [parameters[f"r3_segment{bit}_{tag}"] for bit in range(4)], switches)
        take(f"mirror_error_{tag}", need(values, f"vbg_{tag}", "bandgap") / r3 / branch - 1.0, "bandgap op")
        for code in range(16):
            take(f"block_vref_{tag}_c{code}", need(values, f"vref_{tag}_c{code}", "bandgap"), "bandgap op")
    take("filter_r", need(values, "filter_r", "bandgap"), "bandgap op")
    rows = table(folder / "bandgap" / "bandgap_ac.txt", 4)
    # A_bg(s) = A_bg0·(1 + s/ω_z)/(1 + s/ω_p): the DC gain at the lowest point, the rising part's
    # slope at 10 kHz sets the zero, and the pole stops the rise at the highest magnitude.
    low, rising = rows[0], nearest(rows, 1e4)
    slope = rising[2] / (2 * math.pi * rising[0])
    peak = max(abs(complex(row[1], row[2])) for row in rows)
    take("bgr_supply_gain", low[1], f"bandgap .ac at {low[0]:g} Hz")
    take("bgr_supply_zero_hz", low[1] / slope / (2 * math.pi), f"bandgap .ac, rising slope at {rising[0]:g} Hz")
    take("bgr_supply_pole_hz", peak / abs(slope) / (2 * math.pi), "bandgap .ac, highest magnitude over the rising slope")
    frequency, real, imaginary = table(folder / "bandgap" / "filter_ac.txt", 2)[0]
    take("filter_c", filter_capacitance(parameters["filter_r"], frequency, complex(real, imaginary)), f"bandgap .ac, current into vref at {frequency:g} Hz")

    # PASS AND SENSE
    # Columns: drain moves (source, gate current), gate moves (source, gate), source moves (source, gate),
    # each as real and imaginary part. A holding source's current is the current out of the array.
    values = simulate(folder / "pass", "pass", pass_deck(header, netlist, vdd))
    take("pass_gate_v", need(values, "pass_gate_v", "pass"), "pass dc sweep, gate voltage at 20 mA")
    rows = table(folder / "pass" / "pass_ac.txt", 12)
    low, mid = nearest(rows, 1e3), nearest(rows, 1e6)
    omega = 2 * math.pi * mid[0]
    at_low, at_mid = f"{low[0]:g} Hz", f"{mid[0]:g} Hz"
    take("pass_gds", low[1], f"pass .ac, drain moves, source current at {at_low}")
    take("pass_csd", mid[2] / omega, f"pass .ac, drain moves, source current at {at_mid}")
    take("pass_cgd", mid[4] / omega, f"pass .ac, drain moves, gate current at {at_mid}")
    take("pass_gm", low[5], f"pass .ac, gate moves, source current at {at_low}")
    take("pass_csg", mid[6] / omega, f"pass .ac, gate moves, source current at {at_mid}")
    take("pass_cgg", -mid[8] / omega, f"pass .ac, gate moves, gate current at {at_mid}")
    take("pass_gms", -low[9], f"pass .ac, source moves, source current at {at_low}")
    take("pass_css", -mid[10] / omega, f"pass .ac, source moves, source current at {at_mid}")
    take("pass_cgs", mid[12] / omega, f"pass .ac, source moves, gate current at {at_mid}")

    # ERROR AMPLIFIER
    bias = {temp: bandgap_values[f"ibias_ea_{temperature_tag(temp)}"] for temp in TEMPERATURES_C}
    bias[corner_temp] = bandgap_values["ibias_ea_corner"]
    vref = bandgap_values["vref_corner"]
    values = simulate(folder / "ea", "ea", ea_deck(header, netlist, vdd, vref, parameters["pass_gate_v"], bias, corner_temp))
    rows = table(folder / "ea" / "ea_ac.txt", 8)
    low, mid = nearest(rows, 1e3), nearest(rows, 1e6)
    omega = 2 * math.pi * mid[0]
    at_low, at_mid = f"{low[0]:g} Hz", f"{mid[0]:g} Hz"
    # The inverting input moves, so the output current falls by gm_ea per volt.
    gm = -low[1]
    take("ea_gm", gm, f"ea .ac, inverting input moves, output current at {at_low}")
    take("ea_gm_pole_hz", pole_frequency(rows, 1, gm), "ea .ac, -3 dB point of the output current")
    take("ea_output_conductance", -low[3], f"ea .ac, output moves, output current at {at_low}")
    take("ea_output_capacitance", -mid[4] / omega, f"ea .ac, output moves, output current at {at_mid}")
    take("ea_supply_conductance", low[5], f"ea .ac, supply moves, output current at {at_low}")
    take("ea_supply_capacitance", mid[6] / omega, f"ea .ac, supply moves, output current at {at_mid}")
    take("ea_input_supply_conductance", low[7], f"ea .ac, supply moves, non-inverting input current at {at_low}")
    take("ea_input_supply_capacitance", mid[8] / omega, f"ea .ac, supply moves, non-inverting input current at {at_mid}")
    for temp in TEMPERATURES_C:
        tag = temperature_tag(temp)
        # The loop nulls the output current, so the inverting input sits I/gm above the other.
        take(f"ea_offset_{tag}", need(values, f"ea_current_{tag}", "ea") / gm, f"ea op at {temp:g} C, output current over gm_ea")

    # CLAMP
    simulate(folder / "clamp", "clamp", clamp_deck(header, netlist, vdd, vref, bias[corner_temp]))
    rows = table(folder / "clamp" / "clamp_ac.txt", 2)
    low, mid = nearest(rows, 1e3), nearest(rows, 1e6)
    take("clamp_input_supply_conductance", low[1], f"clamp .ac, supply moves, vref input current at {low[0]:g} Hz")
    take("clamp_input_supply_capacitance", mid[2] / (2 * math.pi * mid[0]), f"clamp .ac, supply moves, vref input current at {mid[0]:g} Hz")

    # GATE CAPACITOR
    simulate(folder / "gate_cap", "gate_cap", gate_cap_deck(header, netlist))
    mid = nearest(table(folder / "gate_cap" / "gate_cap_ac.txt", 2), 1e6)
    take("gate_capacitance", -mid[2] / (2 * math.pi * mid[0]), f"gate_cap .ac, gate moves, its current at {mid[0]:g} Hz")

    # DIVIDER
    values = simulate(folder / "divider", "divider", divider_deck(header, netlist, vdd))
    take("beta_high", need(values, "beta_high", "divider"), "divider op, 1.2 V tap")
    take("beta_low", need(values, "beta_low", "divider"), "divider op, 1.0 V tap")
    take("divider_conductance", need(values, "divider_conductance", "divider"), "divider op at 1.2 V")
    take("supply_v", vdd, "the corner's supply")

    # WHOLE REGULATOR ON ITS TRANSISTORS
    values = simulate(folder / "regulator", "regulator", regulator_deck(header, netlist, vdd))
    ptat = need(values, "transistor_ptat", "regulator")
    if not 0.03 <= ptat <= 0.08:
        raise BenchError(f"the regulator's bandgap is not running: its PTAT voltage is {ptat * 1e3:.1f} mV")
    transistors = {"vout": need(values, "transistor_vout", "regulator"), "vref": need(values, "transistor_vref", "regulator"),
                   "isolation_ohm": need(values, "transistor_isolation_ohm", "regulator"),
                   "psrr": table(folder / "regulator" / "regulator_ac.txt", 1)}
    return parameters, sources, transistors


def pole_frequency(rows, column, low_value):
    """The first frequency where a response's magnitude has fallen to 1/sqrt(2) of its low-frequency value."""
    previous = None
    for row in rows:
        magnitude = abs(complex(row[column], row[column + 1]))
        if magnitude < abs(low_value) / math.sqrt(2):
            if previous is None:
                raise BenchError("the response is already 3 dB down at the lowest frequency")
            # Log-linear step between the two points that straddle the level.
            (f0, m0), (f1, m1) = previous, (row[0], magnitude)
            level = abs(low_value) / math.sqrt(2)
            return math.exp(math.log(f0) + (math.log(f1) - math.log(f0)) * (m0 - level) / (m0 - m1))
        previous = (row[0], magnitude)
    raise BenchError("the response does not fall by 3 dB within the sweep")


def switch_resistances(values, parameters, tag):
    """Each switch's on-resistance at code 0, where all four shunt their segments."""
    nodes = ("top", "t8", "t4", "t2", "t1")
    code0 = [need(values, f"{node}_{tag}_c0", "bandgap") for node in nodes] + [0.0]
    current = (code0[0] - code0[1]) / parameters[f"r3_fixed_{tag}"]
    result = []
    for bit, (upper, lower) in zip((3, 2, 1, 0), zip(code0[1:], code0[2:])):
        drop = upper - lower
        segment = parameters[f"r3_segment{bit}_{tag}"]
        result.append((bit, drop / (current - drop / segment)))
    return [ohm for _, ohm in sorted(result)]




def regulator_model(parameters, corner_temp):
    by_temperature = {temp: {name: parameters[f"{name}_{temperature_tag(temp)}"] for name in equations.PER_TEMPERATURE}
                      for temp in TEMPERATURES_C}
    corner = {name: parameters[name] for name in equations.AT_CORNER}
    return equations.Regulator(by_temperature, corner)


def trim_on_model(regulator, isolation_ohm=ISOLATION_OHM):
    """The production procedure on the model at 27 C and 3.3 V, then the output error at the ends.

    atest settles through the corner's filter and through isolation_ohm into the tester's capacitance.
    The division of R_iso into the tester stays the nominal one that the procedure corrects.
    """
    tester = ModelTester(regulator, *TRIM_CONDITION, ISOLATION_OHM, TESTER_OHM,
                         filter_s=regulator.corner["filter_r"] * regulator.corner["filter_c"], tester_s=isolation_ohm * TESTER_FARAD)
    result = trim(tester, TESTER_OHM)
    tester.set_pins(sel=True, **code_pins(result.code))
    errors = {}
    for temp in (TEMPERATURES_C[0], TEMPERATURES_C[-1]):
        for supply in SUPPLIES_V:
            tester.set_conditions(supply, temp)
            errors[(temp, supply)] = 100.0 * (tester.read_vout() / TARGET_V - 1.0)
    return result, errors


def report(parameters, sources, transistors, corner_temp, folder):
    regulator = regulator_model(parameters, corner_temp)
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g} from {sources[name]}")

    # REFERENCE AND TRIM STEPS
    gaps = [abs(regulator.vref(code, temp) - parameters[f"block_vref_{temperature_tag(temp)}_c{code}"])
            for temp in TEMPERATURES_C for code in range(16)]
    print(f"vref_code_gap_mv = {max(gaps) * 1e3:.4f}")

    # OUTPUT
    model_vout = regulator.vout(UNTRIMMED_CODE, corner_temp, parameters["supply_v"])
    print(f"vout_model_v = {model_vout:.5f}")
    print(f"vout_transistor_v = {transistors['vout']:.5f}")
    print(f"vout_gap_mv = {(model_vout - transistors['vout']) * 1e3:.3f}")

    # TRIM ON THE MODEL
    result, errors = trim_on_model(regulator, transistors["isolation_ohm"])
    print(f"trim_filter_ms = {parameters['filter_r'] * parameters['filter_c'] * 1e3:.4f}")
    print(f"trim_tester_ms = {transistors['isolation_ohm'] * TESTER_FARAD * 1e3:.4f}")
    print(f"trim_code = {result.code}")
    print(f"pretrim_err_pct = {100.0 * (result.readings[UNTRIMMED_CODE] / TARGET_FEEDBACK_V - 1.0):.4f}")
    for (temp, supply), error in errors.items():
        print(f"trim_err_pct = {error:.4f}   # {temp:g} C, {supply:g} V")

    # SUPPLY REJECTION
    curve = transistors["psrr"]
    # The transistors' curve stays in regulator/regulator_ac.txt.
    with open(folder / "psrr_model.txt", "w") as output:
        for row in curve:
            output.write(f"{row[0]:.6e} {regulator.psrr_db(row[0], LOAD_F):.4f}\n")
    for frequency in FREQUENCIES_HZ:
        row = nearest(curve, frequency)
        if abs(math.log(row[0] / frequency)) > 1e-3:
            raise BenchError(f"the transistor sweep has no point at {frequency:g} Hz")
        label = frequency_label(frequency)
        model_db = regulator.psrr_db(frequency, LOAD_F)
        print(f"psrr_model_{label}_db = {model_db:.3f}")
        print(f"psrr_transistor_{label}_db = {row[1]:.3f}")
        for path, gain in regulator.paths(frequency, LOAD_F).items():
            print(f"path {path} at {label}: {-20 * math.log10(abs(gain)):.2f} dB of rejection alone")
        if frequency == 1e5:
            print(f"psrr_gap_db = {abs(model_db - row[1]):.3f}")


def frequency_label(frequency):
    for scale, suffix in ((1e6, "m"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:g}{suffix}"
    return f"{frequency:g}"


def main():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, corner_temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        parameters, sources, transistors = run(header, netlist, Path(folder), vdd, corner_temp)
        report(parameters, sources, transistors, corner_temp, Path(folder))
    except (BenchError, equations.ModelError, TrimError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
