import cmath
import math

import pytest

from cruxquiet import model, model_bench, testers, trim

LN_8 = math.log(8)


def temperature_point(temp_c, vbe, **changes):
    values = {
        "vbe": vbe, "ptat": model.thermal_voltage(temp_c) * LN_8, "bgr_offset": 0.0, "mirror_error": 0.0,
        "r1": 24e3, "r2": 180e3, "r3_fixed": 135e3,
        "r3_segment0": 1e3, "r3_segment1": 2e3, "r3_segment2": 4e3, "r3_segment3": 8e3,
        "r3_switch0": 30.0, "r3_switch1": 60.0, "r3_switch2": 120.0, "r3_switch3": 240.0, "ea_offset": 0.0,
    }
    values.update(changes)
    return values


def corner(**changes):
    values = {
        "bgr_supply_gain": 0.0, "bgr_supply_pole_hz": 1e6, "bgr_supply_zero_hz": 1e3, "filter_r": 3.6e6, "filter_c": 20e-12,
        "beta_high": 0.75, "beta_low": 0.9, "divider_conductance": 0.0,
        "ea_gm": 0.0, "ea_gm_pole_hz": 1e9, "ea_output_conductance": 1e-9, "ea_output_capacitance": 0.0,
        "ea_supply_conductance": 0.0, "ea_supply_capacitance": 0.0,
        "ea_input_supply_conductance": 0.0, "ea_input_supply_capacitance": 0.0,
        "clamp_input_supply_conductance": 0.0, "clamp_input_supply_capacitance": 0.0, "gate_capacitance": 0.0,
        "pass_gm": 0.2, "pass_gms": 0.25, "pass_gds": 2e-3, "pass_cgd": 0.0, "pass_cgg": 0.0, "pass_cgs": 0.0,
        "pass_csg": 0.0, "pass_css": 0.0, "pass_csd": 0.0, "supply_v": 3.3,
    }
    values.update(changes)
    return values


def regulator(point_changes=None, **corner_changes):
    point_changes = point_changes or {}
    points = {-20.0: temperature_point(-20.0, 0.70, **point_changes), 27.0: temperature_point(27.0, 0.65, **point_changes),
              85.0: temperature_point(85.0, 0.55, **point_changes)}
    return model.Regulator(points, corner(**corner_changes))


# REFERENCE

def test_bandgap_at_two_temperatures():
    # With R3 = 150 kOhm at code 15: 150k·(0.65/180k + VT·ln 8/24k) at 27 C, and 0.55 V of VBE at 85 C.
    die = regulator()
    assert die.vref(15, 27.0) == pytest.approx(0.877820, rel=2e-5)
    assert die.vref(15, 85.0) == pytest.approx(0.859444, rel=2e-5)


def test_offset_lowers_the_reference():
    die, shifted = regulator(), regulator({"bgr_offset": 1e-3})
    expected = -150e3 * (1 / 180e3 + 1 / 24e3) * 1e-3
    assert shifted.vref(15, 27.0) - die.vref(15, 27.0) == pytest.approx(expected, rel=1e-6)


def test_mirror_error_scales_the_reference():
    die, shifted = regulator(), regulator({"mirror_error": 0.01})
    assert shifted.vref(15, 27.0) / die.vref(15, 27.0) == pytest.approx(1.01, rel=1e-9)


def test_trim_step():
    # A high bit 0 opens a 30 Ohm switch across 1 kOhm, which adds 1000 - 29.126 Ohm.
    segments, switches = [1e3, 2e3, 4e3, 8e3], [30.0, 60.0, 120.0, 240.0]
    step = model.r3_ohm(1, 135e3, segments, switches) - model.r3_ohm(0, 135e3, segments, switches)
    assert step == pytest.approx(1000 - 29.12621, abs=1e-3)
    assert model.r3_ohm(15, 135e3, segments, switches) == pytest.approx(150e3)
    assert model.r3_ohm(8, 135e3, segments, switches) > model.r3_ohm(7, 135e3, segments, switches)
    with pytest.raises(model.ModelError, match="outside"):
        model.r3_ohm(16, 135e3, segments, switches)


def test_quadratic_through_three_points():
    points = [(-20.0, 1.0), (27.0, 2.0), (85.0, 5.0)]
    assert [model.quadratic(points, temp) for temp, _ in points] == pytest.approx([1.0, 2.0, 5.0])
    assert model.quadratic([(-20.0, -20.0), (27.0, 27.0), (85.0, 85.0)], 50.0) == pytest.approx(50.0)


def test_supply_moves_the_reference():
    die = regulator(bgr_supply_gain=-1e-3)
    assert die.vref(8, 27.0, 3.6) - die.vref(8, 27.0, 3.3) == pytest.approx(-0.3e-3, rel=1e-9)


# OUTPUT AND LOOP

def test_output_follows_beta_and_loop_gain():
    die = regulator(ea_gm=1e-3, ea_output_conductance=1e-8)
    gain = 1e-3 / 1e-8 * 0.2 / 0.25 * 0.75
    assert die.loop_gain_dc() == pytest.approx(gain)
    assert die.vout(15, 27.0, 3.3) == pytest.approx(0.877820 / 0.75 * gain / (1 + gain), rel=2e-5)
    assert die.vout(15, 27.0, 3.3, high=False) == pytest.approx(0.877820 / 0.9, rel=1e-4)


def test_drain_path_alone_is_a_single_pole():
    # No loop: the drain path is gds/(gms + s·CL), whose pole is at gms/(2π·CL).
    die = regulator()
    load = 40e-12
    pole = 0.25 / (2 * math.pi * load)
    path = die.paths(pole, load)["drain"]
    assert abs(path) == pytest.approx(2e-3 / 0.25 / math.sqrt(2), rel=1e-9)
    assert math.degrees(cmath.phase(path)) == pytest.approx(-45.0, abs=1e-6)
    assert die.psrr_db(1.0, load) == pytest.approx(-20 * math.log10(2e-3 / 0.25), abs=1e-6)


def test_cgd_path_under_loop_gain():
    # With a large loop gain the Cgd path tends to s·Cgd/(gm_ea·β), rising 20 dB a decade.
    die = regulator(ea_gm=1e-3, ea_output_conductance=1e-12, pass_cgd=5e-12, pass_gds=0.0)
    path = die.paths(1e3, 40e-12)["cgd"]
    assert abs(path) == pytest.approx(2 * math.pi * 1e3 * 5e-12 / (1e-3 * 0.75), rel=1e-3)
    assert math.degrees(cmath.phase(path)) == pytest.approx(90.0, abs=0.5)
    assert die.psrr_db(1e3, 40e-12) - die.psrr_db(1e4, 40e-12) == pytest.approx(20.0, abs=0.1)


def test_reference_path_carries_one_over_beta():
    die = regulator(bgr_supply_gain=1e-2, bgr_supply_zero_hz=1e12, bgr_supply_pole_hz=1e12, ea_gm=1e-3,
                    ea_output_conductance=1e-12, pass_gds=0.0)
    path = die.paths(1.0, 40e-12)["reference"]
    assert abs(path) == pytest.approx(1e-2 / 0.75, rel=1e-3)


# BAD PARAMETERS

@pytest.mark.parametrize("value", [float("nan"), "0.6", None, True])
def test_garbled_parameter_fails(value):
    points = {temp: temperature_point(temp, 0.6) for temp in (-20.0, 27.0, 85.0)}
    points[85.0]["vbe"] = value
    with pytest.raises(model.ModelError, match="vbe at 85 C"):
        model.Regulator(points, corner())


def test_missing_parameter_fails():
    bare = corner()
    del bare["pass_cgd"]
    with pytest.raises(model.ModelError, match="pass_cgd"):
        model.Regulator({temp: temperature_point(temp, 0.6) for temp in (-20.0, 27.0, 85.0)}, bare)
    with pytest.raises(model.ModelError, match="three temperatures"):
        model.Regulator({27.0: temperature_point(27.0, 0.6)}, corner())


def test_negative_resistance_fails():
    with pytest.raises(model.ModelError, match="r2"):
        regulator({"r2": -180e3})


# TRIM ON THE MODEL

def test_trim_on_the_model_picks_the_nearest_code():
    die = regulator({"r3_fixed": 142e3}, ea_gm=1e-3)
    tester = testers.ModelTester(die, 3.3, 27.0, trim.ISOLATION_OHM, testers.TESTER_OHM, filter_s=0.0, tester_s=0.0)
    result = trim.trim(tester, testers.TESTER_OHM)
    errors = [abs(die.feedback(code, 27.0, 3.3) - trim.TARGET_FEEDBACK_V) for code in range(16)]
    assert result.code == errors.index(min(errors))
    assert result.readings[result.code] == pytest.approx(die.feedback(result.code, 27.0, 3.3), rel=1e-9)
    assert 0 < result.code < 15
    assert tester.levels["test_en"] is False


def test_trim_on_the_model_refuses_a_die_below_the_range():
    # Code 15 reads 0.8895 V here, 1.2% under the target and more than half a step.
    tester = testers.ModelTester(regulator({"r3_fixed": 137e3}, ea_gm=1e-3), 3.3, 27.0, trim.ISOLATION_OHM, testers.TESTER_OHM,
                                 filter_s=0.0, tester_s=0.0)
    with pytest.raises(trim.TrimError, match="code 15 .* below the target"):
        trim.trim(tester, testers.TESTER_OHM)


def test_model_tester_reads_only_in_mode_01():
    tester = testers.ModelTester(regulator(), 3.3, 27.0, trim.ISOLATION_OHM, testers.TESTER_OHM, filter_s=0.0, tester_s=0.0)
    tester.set_pins(test_en=True, test_sel1=False, test_sel0=False)
    with pytest.raises(trim.TrimError, match="mode 01"):
        tester.read_atest()
    with pytest.raises(trim.TrimError, match="no such pin"):
        tester.set_pins(trim4=True)


# BENCH MEASUREMENTS

def single_pole_rows(pole_hz, gain):
    frequencies = [10 ** (2 + k / 20) for k in range(121)]
    return [[f, (gain / (1 + 1j * f / pole_hz)).real, (gain / (1 + 1j * f / pole_hz)).imag] for f in frequencies]


@pytest.mark.parametrize("gain", [1e-3, -1e-3])
def test_pole_frequency_known_answer(gain):
    assert model_bench.pole_frequency(single_pole_rows(1.3e5, gain), 1, gain) == pytest.approx(1.3e5, rel=0.01)


def test_pole_frequency_fails_without_a_pole():
    flat = [[f, 1e-3, 0.0] for f in (1e3, 1e4, 1e5)]
    with pytest.raises(model_bench.BenchError, match="does not fall"):
        model_bench.pole_frequency(flat, 1, 1e-3)
    with pytest.raises(model_bench.BenchError, match="already"):
        model_bench.pole_frequency(single_pole_rows(1.0, 1e-3), 1, 1e-3)


def test_switch_resistances_known_answer():
    # Code 0: 1 uA through a 100 kOhm fixed section, and each segment shunted by its switch.
    segments, switches = [1e3, 2e3, 4e3, 8e3], [30.0, 60.0, 120.0, 240.0]
    current = 1e-6
    node = sum(model.parallel(r, s) for r, s in zip(segments, switches)) * current
    values, parameters = {}, {"r3_fixed_p27": 100e3}
    values["top_p27_c0"] = node + 100e3 * current
    for bit, name in zip((3, 2, 1, 0), ("t8", "t4", "t2", "t1")):
        values[f"{name}_p27_c0"] = node
        node -= model.parallel(segments[bit], switches[bit]) * current
    for bit in range(4):
        parameters[f"r3_segment{bit}_p27"] = segments[bit]
    assert model_bench.switch_resistances(values, parameters, "p27") == pytest.approx(switches, rel=1e-6)


def test_table_rejects_garbled_files(tmp_path):
    path = tmp_path / "ac.txt"
    with pytest.raises(model_bench.BenchError, match="not written"):
        model_bench.table(path, 2)
    path.write_text("1e3 1 2\n1e4 1\n")
    with pytest.raises(model_bench.BenchError, match="columns"):
        model_bench.table(path, 2)
    path.write_text("\n")
    with pytest.raises(model_bench.BenchError, match="empty"):
        model_bench.table(path, 2)
    path.write_text("1e3 1 x\n")
    with pytest.raises(ValueError):
        model_bench.table(path, 2)


def test_missing_printed_value_fails():
    with pytest.raises(model_bench.BenchError, match="printed no value of pass_gate_v"):
        model_bench.need({"pass_gate": 2.0}, "pass_gate_v", "pass")
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"pass_gate_v": float("nan")}, "pass_gate_v", "pass")


def test_gate_capacitance_divides_the_cgd_path():
    # No loop and no load: at high frequency the gate is the divider Cgd/(C_gate + Cgg), times gm/gms.
    die = regulator(pass_cgd=5e-12, pass_cgg=5e-12, gate_capacitance=15e-12, pass_gds=0.0)
    assert abs(die.paths(1e9, 0.0)["cgd"]) == pytest.approx(5 / 20 * 0.2 / 0.25, rel=1e-3)


def test_filter_capacitance_from_its_impedance():
    resistance, capacitance = 97.49e6, 35.53e-12
    impedance = resistance / (1 + 2j * math.pi * 1e4 * resistance * capacitance)
    assert model_bench.filter_capacitance(resistance, 1e4, impedance) == pytest.approx(capacitance, rel=1e-9)
    # Twice the capacitance halves the impedance's magnitude, nearly.
    assert model_bench.filter_capacitance(resistance, 1e4, impedance / 2) == pytest.approx(2 * capacitance, rel=1e-3)


def test_filter_capacitance_refuses_an_impedance_at_its_resistance():
    with pytest.raises(model_bench.BenchError, match="not below"):
        model_bench.filter_capacitance(64e6, 1e4, 64e6)
    with pytest.raises(model_bench.BenchError, match="not below"):
        model_bench.filter_capacitance(64e6, 1e4, -80e6j)
