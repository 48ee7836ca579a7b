import cmath
import math

import pytest

from cruxquiet import measure


# LOOP GAIN

def two_pole_loop(gain, first_pole_hz, second_pole_hz, frequencies):
    return [gain / ((1 + 1j * f / first_pole_hz) * (1 + 1j * f / second_pole_hz)) for f in frequencies]


def log_sweep(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start))
    return [start * (stop / start) ** (i / count) for i in range(count + 1)]


def exact_crossing(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = abs(two_pole_loop(gain, first, second, [middle])[0])
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / first) + math.atan(low / second))
    return 180 + phase, low


@pytest.mark.parametrize("second_pole_hz", [1e6, 3e6, 10e6])
def test_two_pole_margin_matches_the_closed_form(second_pole_hz):
    frequencies = log_sweep(1, 1e9)
    margin, crossing = measure.phase_margin(frequencies, two_pole_loop(1000, 1e3, second_pole_hz, frequencies))
    expected_margin, expected_crossing = exact_crossing(1000, 1e3, second_pole_hz)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_three_poles_past_the_crossing_give_a_negative_margin():
    frequencies = log_sweep(1, 1e9)
    gains = [g / (1 + 1j * f / 1.5e6) ** 2 for g, f in zip(two_pole_loop(1e4, 1e3, 1.5e6, frequencies), frequencies)]
    margin, _ = measure.phase_margin(frequencies, gains)
    assert margin < 0


def right_half_plane_loop(frequencies):
    """A dominant pole at 1 Hz, a right-half-plane pole pair at 10 Hz and a zero pair at 100 Hz."""
    return [1e5 * (1 + 1j * f / 100) ** 2 / ((1 - 1j * f / 10) ** 2 * (1 + 1j * f / 1)) for f in frequencies]


def test_a_loop_that_leads_at_its_crossing_is_refused():
    # Unwrapped, the phase at the crossing is 2·atan(f/10) + 2·atan(f/100) - atan(f), near +257 degrees.
    frequencies = log_sweep(0.01, 1e9)
    with pytest.raises(measure.MeasureError, match="leads by 25[0-9]"):
        measure.phase_margin(frequencies, right_half_plane_loop(frequencies))


def coupled_regulator(second_pole_hz, frequencies):
    """The regulator with VOUT coupled into the filtered reference, as its two loop gains.

    The EA and pass stage have a gain of 3000, a pole at 300 Hz and a double pole at second_pole_hz.
    The divider gives 0.75. VOUT reaches vref through a coupling of 0.003 that rises through the
    80 Hz filter pole. Opened at fb the coupling loop stays closed inside; opened at the pass gate
    every loop is open.
    """
    opened_at_feedback, opened_at_gate = [], []
    for f in frequencies:
        amplifier = 3000 / ((1 + 1j * f / 300) * (1 + 1j * f / second_pole_hz) ** 2)
        coupling = 0.003 * (1j * f / 80) / (1 + 1j * f / 80)
        opened_at_feedback.append(0.75 * amplifier / (1 - amplifier * coupling))
        opened_at_gate.append(amplifier * (0.75 - coupling))
    return opened_at_feedback, opened_at_gate


def test_an_unstable_coupled_loop_cannot_pass():
    # The closed loop has right-half-plane poles at 6.9 kHz ± j314 kHz. Opened at fb, the lead of the
    # inner loop's poles read as a margin of 356.9 degrees with a turn taken back.
    frequencies = log_sweep(0.1, 1e10)
    at_feedback, at_gate = coupled_regulator(0.3e6, frequencies)
    with pytest.raises(measure.MeasureError, match="leads by 17[0-9]"):
        measure.phase_margin(frequencies, at_feedback)
    with pytest.raises(measure.MeasureError):
        measure.stability_margins(frequencies, at_feedback)
    margin, _ = measure.phase_margin(frequencies, at_gate)
    assert margin < 0
    with pytest.raises(measure.MeasureError, match="no gain margin"):
        measure.stability_margins(frequencies, at_gate)


def test_the_stable_twin_reads_its_margin_at_the_gate():
    # With the double pole at 20 MHz the crossing sits near 672 kHz, where the phase is
    # -90 - 2·atan(0.672/20) degrees less the coupling's small share: 86.2 degrees.
    frequencies = log_sweep(0.1, 1e10)
    at_feedback, at_gate = coupled_regulator(20e6, frequencies)
    figures = measure.stability_margins(frequencies, at_gate)
    assert figures["pm_deg"] == pytest.approx(86.2, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(672e3, rel=0.02)
    with pytest.raises(measure.MeasureError, match="leads"):
        measure.phase_margin(frequencies, at_feedback)


def test_an_inverted_loop_is_refused():
    frequencies = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.phase_margin(frequencies, [-g for g in two_pole_loop(1000, 1e3, 1e6, frequencies)])


def test_a_loop_below_unity_is_refused():
    frequencies = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasureError, match="no crossing"):
        measure.phase_margin(frequencies, two_pole_loop(0.5, 1e3, 1e6, frequencies))


def test_loop_file_round_trip(tmp_path):
    frequencies = log_sweep(10, 1e9, 50)
    path = tmp_path / "loop.txt"
    path.write_text("".join(f"{f:.8e} {g.real:.8e} {g.imag:.8e}\n" for f, g in zip(frequencies, two_pole_loop(1000, 1e3, 3e6, frequencies))))
    figures = measure.loop(path)
    assert figures["pm_deg"] == pytest.approx(exact_crossing(1000, 1e3, 3e6)[0], abs=0.5)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.loop(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n2 3 4\n3 4 nonsense\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.loop(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1 2 3\n2 3\n3 4 5\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.loop(short)


# STABILITY MARGINS

def three_equal_poles(gain, pole_hz, frequencies):
    return [gain / (1 + 1j * f / pole_hz) ** 3 for f in frequencies]


def test_three_equal_poles_give_the_closed_form_margins():
    # Phase reaches -180 degrees at sqrt(3) times the pole, where |T| is gain/8: 6.02 dB for a gain of 4.
    # |T| is 1 at 1.233 times the pole, where the phase is -152.9 degrees.
    frequencies = log_sweep(1e3, 1e9)
    figures = measure.stability_margins(frequencies, three_equal_poles(4, 1e5, frequencies))
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(1e5 * math.sqrt(4 ** (2 / 3) - 1), rel=0.01)


def test_lowest_return_difference_above_the_crossing():
    # Above the crossing T is 0.3, then -0.6, then -0.2: |1+T| is lowest, 0.4, at -0.6.
    frequencies = [1, 2, 3, 4, 5, 6]
    gains = [10, 3, 0.3, 0.3j - 0.6, -0.6 - 0.3j, -0.2]
    figures = measure.stability_margins(frequencies, [complex(g) for g in gains])
    assert figures["return_min"] == pytest.approx(abs(1 - 0.6 + 0.3j), abs=1e-9)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(abs(0.6 + 0.3j)), abs=1e-9)


def crossing_path(first_magnitude, second_magnitude):
    # Phase runs from -90 down to -600 degrees, so T meets the negative real axis at -180 and -540.
    frequencies = log_sweep(1, 1e6, 100)
    gains = []
    for f in frequencies:
        share = math.log10(f) / 6
        phase = -90 - 510 * share
        if phase > -135:
            magnitude = 100 * 10 ** (-share * 20)
        elif phase > -360:
            magnitude = first_magnitude
        else:
            magnitude = second_magnitude
        gains.append(magnitude * cmath.exp(1j * math.radians(phase)))
    return frequencies, gains


@pytest.mark.parametrize("first, second", [(0.5, 0.1), (0.1, 0.5)])
def test_the_worst_gain_margin_counts_in_either_order(first, second):
    frequencies, gains = crossing_path(first, second)
    assert measure.stability_margins(frequencies, gains)["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("later_phase, expected", [(-150, 30), (-100, 55)])
def test_a_later_crossing_of_unity_is_judged_too(later_phase, expected):
    # The first crossing has 55 degrees of margin; the loop climbs above unity again and falls back at later_phase.
    frequencies = [1, 2, 3, 4, 5, 6, 7]
    angles = [-10, -125, -125, later_phase, later_phase, -200, -200]
    magnitudes = [10, 2, 0.5, 2, 0.5, 0.5, 0.2]
    gains = [m * cmath.exp(1j * math.radians(a)) for m, a in zip(magnitudes, angles)]
    figures = measure.stability_margins(frequencies, gains)
    assert figures["pm_deg"] == pytest.approx(expected, abs=1e-6)


def test_no_phase_crossing_is_refused():
    frequencies = log_sweep(1, 1e9)
    with pytest.raises(measure.MeasureError, match="never crosses -180"):
        measure.stability_margins(frequencies, two_pole_loop(1000, 1e3, 1e6, frequencies))


def test_margins_file_fails_on_garbled_input(tmp_path):
    garbled = tmp_path / "loop.txt"
    garbled.write_text("1 2 3\n2 3 4\n3 4 five\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.margins(garbled)


# LOAD STEP

def recovery(depth, tau, level=1.2, final=1.19, start=10e-6, end=11e-6, stop=40e-6, step=5e-9):
    times = [i * step for i in range(int(stop / step) + 1)]
    values = []
    for t in times:
        if t < start:
            values.append(level)
        elif t < end:
            values.append(level - depth * (t - start) / (end - start))
        else:
            values.append(final - (final - level + depth) * math.exp(-(t - end) / tau))
    return times, values


def test_step_known_undershoot_and_settling():
    times, values = recovery(0.05, 0.3e-6)
    undershoot, settle, final = measure.step_response(times, values, 10e-6, 11e-6, 40e-6)
    assert undershoot == pytest.approx(0.05, rel=0.01)
    expected = 0.3e-6 * math.log((1.19 - 1.2 + 0.05) / (0.01 * 1.19))
    assert settle == pytest.approx(expected, rel=0.02)
    assert final == pytest.approx(1.19, rel=1e-4)


def test_step_takes_the_deeper_of_two_dips_in_either_order():
    times, values = recovery(0.03, 0.2e-6)
    for first, second in ((1.10, 1.16), (1.16, 1.10)):
        dipped = [first if 11.5e-6 <= t <= 11.6e-6 else second if 30e-6 <= t <= 30.1e-6 else v for t, v in zip(times, values)]
        undershoot, settle, _ = measure.step_response(times, dipped, 10e-6, 11e-6, 40e-6)
        assert undershoot == pytest.approx(1.2 - 1.10, abs=1e-6)
        assert settle == pytest.approx(30.1e-6 - 11e-6, abs=0.01e-6)


def test_step_that_never_settles_reads_the_whole_window():
    times, values = recovery(0.05, 0.3e-6)
    ringing = [v + (0.05 * math.sin(2e6 * t) if t > 11e-6 else 0) for t, v in zip(times, values)]
    _, settle, _ = measure.step_response(times, ringing, 10e-6, 11e-6, 40e-6)
    assert settle > 25e-6


def test_step_outside_the_data_fails():
    times, values = recovery(0.05, 0.3e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, values, 50e-6, 51e-6, 60e-6)


# POWER-UP

def powerup_run(level_high=1.2, level_low=1.0, tau=20e-6, ramp=10e-6, switch=600e-6, stop=900e-6, step=1e-6, overshoot=0.0):
    times = [i * step for i in range(int(stop / step) + 1)]
    vin = [3.3 * min(t / ramp, 1.0) for t in times]
    sel = [3.3 * min(t / ramp, 1.0) if t < switch else 0.0 for t in times]
    vout = []
    for t in times:
        if t < ramp:
            vout.append(0.0)
        elif t < switch:
            vout.append(level_high * (1 - math.exp(-(t - ramp) / tau)) + overshoot * math.exp(-((t - ramp - 10 * tau) / tau) ** 2))
        else:
            vout.append(level_low + (level_high - level_low) * math.exp(-(t - switch) / tau))
    vce = [min(v, 0.75) for v in vin]
    return times, vin, vout, sel, vce


def test_powerup_known_start_time_and_errors():
    figures = measure.powerup(*powerup_run(level_high=1.212, level_low=0.99))
    expected = 20e-6 * math.log(1 / 0.02)
    assert figures["t_start_us"][0] == pytest.approx(expected * 1e6, abs=1.5)
    assert figures["vout_err_pct"][0] == pytest.approx(1.0, abs=0.01)
    assert figures["vout_err_pct"][1] == pytest.approx(-1.0, abs=0.01)
    assert figures["vout_v"] == pytest.approx([1.212, 0.99], abs=1e-4)
    assert figures["vce_max_v"][0] == pytest.approx(0.75)
    assert figures["vout_peak_pct"][0] == pytest.approx(0.0, abs=0.01)


def test_powerup_overshoot_is_read_against_the_final_level():
    figures = measure.powerup(*powerup_run(overshoot=0.12))
    assert figures["vout_peak_pct"][0] == pytest.approx(10.0, abs=0.5)


def test_dead_regulator_reads_the_run_length_and_no_overshoot():
    times, vin, vout, sel, vce = powerup_run()
    figures = measure.powerup(times, vin, [0.6 * v for v in vout], sel, vce)
    assert figures["t_start_us"][0] == pytest.approx(times[-1] * 1e6)
    assert "vout_peak_pct" not in figures and "vce_max_v" not in figures
    assert figures["vout_err_pct"][0] == pytest.approx(-40.0, abs=0.1)


def test_powerup_without_a_selection_change_fails():
    times, vin, vout, sel, vce = powerup_run()
    with pytest.raises(measure.MeasureError, match="sel"):
        measure.powerup(times, vin, vout, [3.3] * len(sel), vce)


def test_powerup_command_prints_each_value(tmp_path, capsys):
    path = tmp_path / "powerup.txt"
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in zip(*powerup_run())))
    assert measure.main(["powerup", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("vout_err_pct = ") for line in lines) == 2
    assert any(line.startswith("t_start_us = ") for line in lines)
    assert measure.main(["powerup", str(tmp_path / "absent.txt")]) == 1


# BROWN-OUT

def brownout_run(level=1.2, dip=1.0, start=400e-6, edge=5e-6, width=100e-6, drop=0.4, tau=20e-6, stop=1000e-6, step=0.5e-6, ptat=0.055):
    """VIN settles at 3.3 V, dips to dip and returns, and VOUT falls by drop and recovers with tau."""
    back = start + 2 * edge + width
    times, vin, vout, ptats = [], [], [], []
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        if t < 10e-6:
            supply = 3.3 * t / 10e-6
        elif t < start:
            supply = 3.3
        elif t < start + edge:
            supply = 3.3 + (dip - 3.3) * (t - start) / edge
        elif t < start + edge + width:
            supply = dip
        elif t < back:
            supply = dip + (3.3 - dip) * (t - start - edge - width) / edge
        else:
            supply = 3.3
        if t < start:
            output = level
        elif t < back:
            output = level - drop
        else:
            output = level - drop * math.exp(-(t - back) / tau)
        times.append(t)
        vin.append(supply)
        vout.append(output)
        ptats.append(ptat)
    return times, vin, vout, ptats


def test_brownout_known_recovery_from_the_return():
    figures = measure.brownout(*brownout_run())
    expected = 20e-6 * math.log(0.4 / (0.02 * 1.2))
    assert figures["t_recover_us"] == pytest.approx(expected * 1e6, abs=1.0)
    assert figures["vout_before_v"] == pytest.approx(1.2)
    assert figures["vout_peak_v"] == pytest.approx(1.2)


def test_brownout_recovery_does_not_count_the_dip_itself():
    short = measure.brownout(*brownout_run(width=100e-6))
    long = measure.brownout(*brownout_run(width=600e-6, stop=1500e-6))
    assert long["t_recover_us"] == pytest.approx(short["t_recover_us"], abs=1.0)


def test_brownout_never_recovering_reads_the_time_after_the_return():
    times, vin, vout, ptats = brownout_run(tau=1.0)
    figures = measure.brownout(times, vin, vout, ptats)
    assert figures["t_recover_us"] == pytest.approx((1000e-6 - 510e-6) * 1e6, abs=1.0)


@pytest.mark.parametrize("first, second", [(1.3, 1.25), (1.25, 1.3)])
def test_brownout_peak_is_the_higher_of_two_after_the_dip_starts(first, second):
    times, vin, vout, ptats = brownout_run()
    vout = list(vout)
    vout[times.index(next(t for t in times if t >= 200e-6))] = 1.4
    vout[times.index(next(t for t in times if t >= 450e-6))] = first
    vout[times.index(next(t for t in times if t >= 700e-6))] = second
    assert measure.brownout(times, vin, vout, ptats)["vout_peak_v"] == pytest.approx(1.3)


def test_brownout_dead_before_the_dip_is_refused():
    times, vin, vout, ptats = brownout_run()
    with pytest.raises(measure.MeasureError, match="alive"):
        measure.brownout(times, vin, [0.6 * v for v in vout], ptats)
    with pytest.raises(measure.MeasureError, match="alive"):
        measure.brownout(times, vin, vout, [0.0] * len(ptats))


def test_brownout_without_a_dip_or_a_return_fails():
    times, vin, vout, ptats = brownout_run()
    with pytest.raises(measure.MeasureError, match="dips"):
        measure.brownout(times, [3.3] * len(vin), vout, ptats)
    cut = times.index(next(t for t in times if t >= 450e-6))
    with pytest.raises(measure.MeasureError, match="return"):
        measure.brownout(times[:cut], vin[:cut], vout[:cut], ptats[:cut])


def test_brownout_command_prints_figures_and_fails_on_bad_files(tmp_path, capsys):
    path = tmp_path / "brownout.txt"
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in zip(*brownout_run())))
    assert measure.main(["brownout", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("t_recover_us = ") for line in lines)
    assert any(line.startswith("vout_peak_v = ") for line in lines)
    assert measure.main(["brownout", str(tmp_path / "absent.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 1))
    assert measure.main(["brownout", str(garbled)]) == 1
