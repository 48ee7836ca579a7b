"""CruxQuietLDO as its equations, in the datasheet's symbols, with parameters from block simulations.

Reference. The bandgap's output branch copies the current of the nb branch into R3(code):

    VREF(T, code) = R3(code)·(1 + ε)·[(VBE(T) − Vos)/R2 + (VT·ln(n) − Vos)/R1]

where VBE is the 8-unit npn's base-emitter voltage, VT·ln(n) the PTAT difference of the two npn
groups, Vos the bandgap amplifier's offset (na above nb) and ε the output mirror's error. The npn's
series resistance adds a drop that grows with the PTAT current, so ln(n) is taken from the PTAT
voltage at each temperature of the run, like VBE, instead of ln(8) at 27 C alone.

Trim. R3(code) = R_fixed + Σ_k [R_k if bit k is high, else R_k ∥ R_switch,k]. A high bit opens its
switch and adds its segment.

Output. The loop holds the feedback node at VREF plus the EA's offset, within its DC loop gain L:

    VOUT = (VREF + Vos_ea)/β(sel) · L/(1 + L),   L = (gm_ea/go_ea)·(gm/gms)·β

Supply rejection. The pass device is its admittances at 20 mA: gm, gms = gm + gmb + gds and gds into
the source, with the capacitances C_xy of the current at terminal x when terminal y moves. With s = jω,
the gate node's admittance Y_g = go_ea + s·(C_ea + C_gate + Cgg), the output node's Y_o = gms + G_div + s·(CL + Css),
the gate-to-output transimpedance A_f = (gm + s·Csg)/(Y_g·Y_o) and the loop gain T = A_f·(gm_ea(s)·β − s·Cgs),
VOUT/VIN is the sum of four paths, each over (1 + T):

    reference   V_ref(s)·gm_ea(s)·A_f           VREF moved by VIN, through the loop (1/β where T is large)
    Cgd         s·Cgd·A_f                        VIN through the pass device's Cgd into the gate
    EA supply   y_inj(s)·A_f                     the EA's own output current moved by VIN
    drain       (gds + s·Csd)/Y_o                VIN through the pass device's output conductance

VREF moves with VIN through the bandgap and the filter, and through the inputs that vref feeds (the
EA's non-inverting input and the clamp's), whose current y_in(s) = g_in + s·C_in flows into the
filter's output impedance R_f·H_f(s):

    V_ref(s) = A_bg(s)·H_f(s) + y_in(s)·R_f·H_f(s)

with gm_ea(s) = gm_ea/(1 + s/ω_ea), H_f(s) = 1/(1 + s·R_f·C_f), y_inj(s) = g_inj + s·C_inj and
A_bg(s) = A_bg0·(1 + s/ω_z)/(1 + s/ω_p).
"""

import math
from dataclasses import dataclass

BOLTZMANN_OVER_CHARGE_V_PER_K = 8.617333262e-5
ZERO_CELSIUS_K = 273.15
CODES = range(16)

# Parameters that the bandgap run gives at each of its temperatures.
PER_TEMPERATURE = ("vbe", "ptat", "bgr_offset", "mirror_error", "r1", "r2", "r3_fixed",
                   "r3_segment0", "r3_segment1", "r3_segment2", "r3_segment3",
                   "r3_switch0", "r3_switch1", "r3_switch2", "r3_switch3", "ea_offset")
# Parameters at the corner's own temperature and supply.
AT_CORNER = ("bgr_supply_gain", "bgr_supply_pole_hz", "bgr_supply_zero_hz", "filter_r", "filter_c",
             "beta_high", "beta_low", "divider_conductance",
             "ea_gm", "ea_gm_pole_hz", "ea_output_conductance", "ea_output_capacitance",
             "ea_supply_conductance", "ea_supply_capacitance", "ea_input_supply_conductance", "ea_input_supply_capacitance",
             "clamp_input_supply_conductance", "clamp_input_supply_capacitance", "gate_capacitance",
             "pass_gm", "pass_gms", "pass_gds", "pass_cgd", "pass_cgg", "pass_cgs", "pass_csg", "pass_css", "pass_csd",
             "supply_v")


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE_V_PER_K * (temp_c + ZERO_CELSIUS_K)


def parallel(first, second):
    return first * second / (first + second)


def r3_ohm(code, fixed, segments, switches):
    """R3(code): the fixed section, then each binary segment, shunted by its switch when its bit is low."""
    if code not in CODES:
        raise ModelError(f"trim code {code} is outside 0 to 15")
    total = fixed
    for bit, (segment, switch) in enumerate(zip(segments, switches)):
        total += segment if code >> bit & 1 else parallel(segment, switch)
    return total


def vref_v(r3, r1, r2, vbe, ptat, offset, mirror_error):
    """VREF = R3·(1 + ε)·[(VBE − Vos)/R2 + (VT·ln(n) − Vos)/R1]."""
    return r3 * (1.0 + mirror_error) * ((vbe - offset) / r2 + (ptat - offset) / r1)


def quadratic(points, temp_c):
    """The parabola through three (temperature, value) points, at temp_c."""
    (t0, y0), (t1, y1), (t2, y2) = points
    return (y0 * (temp_c - t1) * (temp_c - t2) / ((t0 - t1) * (t0 - t2))
            + y1 * (temp_c - t0) * (temp_c - t2) / ((t1 - t0) * (t1 - t2))
            + y2 * (temp_c - t0) * (temp_c - t1) / ((t2 - t0) * (t2 - t1)))


@dataclass
class Regulator:
    """The regulator model. by_temperature maps each block temperature to its PER_TEMPERATURE values."""

    by_temperature: dict
    corner: dict

    def __post_init__(self):
        self.by_temperature = {temp: dict(values) for temp, values in self.by_temperature.items()}
        if len(self.by_temperature) != 3:
            raise ModelError(f"the model needs the bandgap at three temperatures, not {len(self.by_temperature)}")
        for temp, values in self.by_temperature.items():
            check(values, PER_TEMPERATURE, f"at {temp:g} C")
        check(self.corner, AT_CORNER, "at the corner")
        for name in ("r1", "r2", "r3_fixed", "r3_segment0", "r3_switch0"):
            if any(values[name] <= 0 for values in self.by_temperature.values()):
                raise ModelError(f"{name} is not a positive resistance")
        # PTAT slope: ln(n) from the difference at each temperature.
        for temp, values in self.by_temperature.items():
            values["ln_n"] = values["ptat"] / thermal_voltage(temp)

    # REFERENCE

    def at(self, name, temp_c):
        return quadratic(sorted((temp, values[name]) for temp, values in self.by_temperature.items()), temp_c)

    def r3(self, code, temp_c):
        return r3_ohm(code, self.at("r3_fixed", temp_c), [self.at(f"r3_segment{bit}", temp_c) for bit in range(4)],
                      [self.at(f"r3_switch{bit}", temp_c) for bit in range(4)])

    def vref(self, code, temp_c, supply_v=None):
        value = vref_v(self.r3(code, temp_c), self.at("r1", temp_c), self.at("r2", temp_c), self.at("vbe", temp_c),
                       thermal_voltage(temp_c) * self.at("ln_n", temp_c), self.at("bgr_offset", temp_c), self.at("mirror_error", temp_c))
        if supply_v is not None:
            value += self.corner["bgr_supply_gain"] * (supply_v - self.corner["supply_v"])
        return value

    # OUTPUT

    def beta(self, high):
        return self.corner["beta_high"] if high else self.corner["beta_low"]

    def loop_gain_dc(self, high=True):
        c = self.corner
        return c["ea_gm"] / c["ea_output_conductance"] * c["pass_gm"] / (c["pass_gms"] + c["divider_conductance"]) * self.beta(high)

    def feedback(self, code, temp_c, supply_v, high=True):
        gain = self.loop_gain_dc(high)
        return (self.vref(code, temp_c, supply_v) + self.at("ea_offset", temp_c)) * gain / (1.0 + gain)

    def vout(self, code, temp_c, supply_v, high=True):
        return self.feedback(code, temp_c, supply_v, high) / self.beta(high)

    # SUPPLY REJECTION

    def paths(self, frequency_hz, load_f, high=True):
        """The four paths of VOUT/VIN at one frequency, each already divided by 1 + T."""
        c = self.corner
        s = 2j * math.pi * frequency_hz
        beta = self.beta(high)
        gm_ea = c["ea_gm"] / (1 + s / (2 * math.pi * c["ea_gm_pole_hz"]))
        gate = c["ea_output_conductance"] + s * (c["ea_output_capacitance"] + c["gate_capacitance"] + c["pass_cgg"])
        output = c["pass_gms"] + c["divider_conductance"] + s * (load_f + c["pass_css"])
        forward = (c["pass_gm"] + s * c["pass_csg"]) / (gate * output)
        loop = forward * (gm_ea * beta - s * c["pass_cgs"])
        bandgap = c["bgr_supply_gain"] * (1 + s / (2 * math.pi * c["bgr_supply_zero_hz"])) / (1 + s / (2 * math.pi * c["bgr_supply_pole_hz"]))
        filter_gain = 1 / (1 + s * c["filter_r"] * c["filter_c"])
        injection = c["ea_supply_conductance"] + s * c["ea_supply_capacitance"]
        input_injection = (c["ea_input_supply_conductance"] + c["clamp_input_supply_conductance"]
                           + s * (c["ea_input_supply_capacitance"] + c["clamp_input_supply_capacitance"]))
        reference = (bandgap + input_injection * c["filter_r"]) * filter_gain
        return {
            "reference": reference * gm_ea * forward / (1 + loop),
            "cgd": s * c["pass_cgd"] * forward / (1 + loop),
            "ea_supply": injection * forward / (1 + loop),
            "drain": (c["pass_gds"] + s * c["pass_csd"]) / output / (1 + loop),
        }

    def psrr_db(self, frequency_hz, load_f, high=True):
        return -20 * math.log10(abs(sum(self.paths(frequency_hz, load_f, high).values())))


def check(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"no value of {', '.join(missing)} {where}")
    for name in names:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} {where} is {value!r}, not a number")
