# ----------------------------------------------------------------------------
# test_benches.py
# Known-answer tests of each testbench's figures
# ----------------------------------------------------------------------------

import glob
import pathlib
import re
import tomllib

import numpy as np
import pytest

from ataxic_dither import benches, measure, stimuli
from ataxic_dither import trim as procedure
from ataxic_dither.measure import MeasureError

STEP = 0.5e-9
VDD = 1.2


def clock_record(cycles, first_rise=50e-9):
    time = np.arange(0, first_rise + cycles * 100e-9 + 60e-9, STEP)
    phase = (time - first_rise) % 100e-9
    clock = np.where((time >= first_rise) & (phase < 50e-9), VDD, 0.0)
    return {"time": time, "clk": clock}


def rise_times(cycles, first_rise=50e-9):
    return first_rise + np.arange(cycles) * 100e-9


def held_wave(time, edges, values):
    """Steps to each value 20 ns before its edge, held until the next."""
    wave = np.zeros_like(time)
    for edge, value in zip(edges, values):
        wave[time >= edge - 20e-9] = value
    return wave


def conversion_record(first, inputs, residues):
    """Two-iteration conversions from edge first on: held input, then residue."""
    cycles = first + 2 * len(inputs) + 2
    record = clock_record(cycles)
    edges = rise_times(cycles)
    held_edges, values = [], []
    for k, (sampled, residue) in enumerate(zip(inputs, residues)):
        held_edges += [edges[first + 2 * k + 1], edges[first + 2 * k + 2]]
        values += [sampled, residue]
    record["held"] = held_wave(record["time"], held_edges, values)
    return record


# ---------------------------------------------------------------- one-step gain

def map_gain_record(gain, offset=0.0, drift=0.0):
    """Four levels and the first again; drift moves the repeat's residue."""
    levels = benches.MAP_GAIN_LEVELS + benches.MAP_GAIN_REPEAT
    residues = [gain * level + offset for level in levels]
    residues[-1] += drift
    return conversion_record(benches.MAP_GAIN_FIRST_EDGE, levels, residues)


def test_map_gain_reads_the_slope():
    assert benches.map_gain(map_gain_record(1.9825))["gain"] == pytest.approx(1.9825, abs=1e-6)
    assert benches.map_gain(map_gain_record(1.96, 0.004))["gain"] == pytest.approx(1.96, abs=1e-6)


def test_map_gain_is_not_read_one_cycle_off():
    record = map_gain_record(1.9825)
    record["held"] = np.roll(record["held"], int(100e-9 / STEP))
    try:
        gain = benches.map_gain(record)["gain"]
    except MeasureError:
        return
    assert gain != pytest.approx(1.9825, abs=0.05)


def test_map_gain_repeat_shows_the_drift_of_the_start():
    assert benches.map_gain(map_gain_record(1.98))["repeat_uv"] == pytest.approx(0.0, abs=1e-6)
    drifted = benches.map_gain(map_gain_record(1.98, drift=-35e-6))
    assert drifted["repeat_uv"] == pytest.approx(-35.0, abs=1e-6)
    assert drifted["gain"] == pytest.approx(1.98, abs=1e-9)
    assert benches.map_gain(map_gain_record(1.98, drift=12e-6))["repeat_uv"] == pytest.approx(12.0, abs=1e-6)


def test_map_gain_pins_move_on_during_the_repeats_residue():
    text = stimuli.OUTPUTS["benches/include/map_gain_stimuli.sp"]()
    stop = float(re.search(r"^\.csparam stop_time = ([\d.]+)n$", text, re.M).group(1)) * 1e-9
    count = len(benches.MAP_GAIN_LEVELS) + len(benches.MAP_GAIN_REPEAT)
    last_residue = stimuli.rise(benches.MAP_GAIN_FIRST_EDGE + 2 * count)
    assert last_residue < stop < last_residue + 10e-9
    # the pins step as they did while the first residue was held
    steps = [(t * 1e-9, value) for t, value in pwl_points(text, "vinp")]
    first_change = stimuli.change(benches.MAP_GAIN_FIRST_EDGE + 1)
    last_change = stimuli.change(benches.MAP_GAIN_FIRST_EDGE + 2 * count - 1)
    after_first = [value for t, value in steps if abs(t - first_change - stimuli.EDGE) < 1e-12]
    after_last = [value for t, value in steps if abs(t - last_change - stimuli.EDGE) < 1e-12]
    assert after_first == after_last == ["0.6-0.015000"]


def test_map_gain_repeats_its_first_level_after_zero():
    # the start holds the S/H sampling zero, so a zero level comes first
    assert benches.MAP_GAIN_REPEAT == (0.0, benches.MAP_GAIN_LEVELS[0])
    _, level = stimuli.conversion_schedule(benches.MAP_GAIN_FIRST_EDGE,
                                           benches.MAP_GAIN_LEVELS + benches.MAP_GAIN_REPEAT)
    assert level[0] == (0.0, 0.0)
    assert [value for _, value in level[1:]] == [-0.09, -0.03, 0.03, 0.09, 0.0, -0.09]


def test_map_gain_needs_the_held_record():
    record = map_gain_record(1.9825)
    del record["held"]
    with pytest.raises(MeasureError):
        benches.map_gain(record)


def test_map_gain_needs_the_whole_record():
    record = map_gain_record(1.9825)
    last_edge = stimuli.rise(benches.MAP_GAIN_FIRST_EDGE + 2 * len(benches.MAP_GAIN_LEVELS) + 4)
    cut = record["time"] < last_edge - 1e-9
    with pytest.raises(MeasureError):
        benches.map_gain({name: values[cut] for name, values in record.items()})


# ---------------------------------------------------------------- supply rejection

def supply_record(kicks, input_shift=0.0):
    levels = benches.SUPPLY_LEVELS
    return conversion_record(benches.SUPPLY_FIRST_EDGE, [level + input_shift for level in levels],
                             [0.1 * level + kick for level, kick in zip(levels, kicks)])


def test_supply_rejection_is_the_rms_of_residue_changes_alone():
    quiet = supply_record([0.0] * 8)
    kicks = [3e-3, -3e-3, 3e-3, -3e-3, 0, 0, 0, 0]
    kicked = supply_record(kicks)
    figures = benches.FIGURES["supply_rejection"](kicked, quiet)
    assert figures["residue_rms_mv"] == pytest.approx(1e3 * np.sqrt(4 * 9e-6 / 8), rel=1e-6)


def test_supply_rejection_ignores_the_held_input():
    quiet = supply_record([0.0] * 8)
    kicked = supply_record([0.0] * 8, input_shift=0.01)
    figures = benches.FIGURES["supply_rejection"](kicked, quiet)
    assert figures["residue_rms_mv"] == pytest.approx(0.0, abs=1e-9)


# ---------------------------------------------------------------- whole macro

def macro_record():
    cycles = benches.MACRO_FIRST_EDGE + benches.ITERATIONS + 1
    record = clock_record(cycles)
    edges = rise_times(cycles)
    judged = edges[benches.MACRO_FIRST_EDGE:benches.MACRO_FIRST_EDGE + benches.ITERATIONS]
    x, held, decided = 0.05, [], []
    for _ in judged:
        d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
        held.append(x)
        decided.append(d)
        x = 1.9825 * x - 0.9825 * 0.5 * d
    time = record["time"]
    record["held"] = held_wave(time, judged, held)
    record["dec_up"] = held_wave(time, judged, [VDD * (d == 1) for d in decided])
    record["dec_dn"] = held_wave(time, judged, [VDD * (d == -1) for d in decided])

    strobe = np.zeros_like(time)
    bits = {bit: np.zeros_like(time) for bit in range(8)}
    for k, edge in enumerate(judged):
        if k % 8 == 7:
            word = measure.corrected_word(decided[k - 7:k + 1])
            window = (time >= edge + 1e-9) & (time < edge + 99e-9)
            strobe[window] = VDD
            for bit in range(8):
                bits[bit][window] = VDD * ((word >> bit) & 1)
    record["word_valid"] = strobe
    for bit in range(8):
        record[f"word{bit}"] = bits[bit]

    # sel high through the reset hold, which reaches into the first two
    # judged iterations as in the deck, then for one phi1 at iteration 60
    sel = np.where(time < judged[2] - 50e-9, VDD, 0.0)
    sel[(time >= judged[60] - 50e-9) & (time < judged[61] - 50e-9)] = VDD
    record["sel"] = sel
    return record, held, decided


def test_macro_figures_from_a_record():
    record, held, _ = macro_record()
    figures = benches.macro(record)
    assert figures["good_words"] == 25
    assert figures["residue_peak_v"] == pytest.approx(max(abs(v) for v in held))
    assert figures["reseeds"] == 1
    assert figures["decision_errors"] == 0

    record["word3"] = np.zeros_like(record["time"])
    assert benches.macro(record)["good_words"] < 25


def test_macro_counts_a_decision_against_its_own_held_residue():
    record, held, decided = macro_record()
    time = record["time"]
    judged = rise_times(benches.MACRO_FIRST_EDGE + benches.ITERATIONS + 1)[benches.MACRO_FIRST_EDGE:]
    middle = next(k for k, (x, d) in enumerate(zip(held, decided)) if d == 0 and abs(x) < 0.08)
    window = (time >= judged[middle] - 20e-9) & (time < judged[middle + 1] - 20e-9)
    record["dec_up"] = np.where(window, VDD, record["dec_up"])
    assert benches.macro(record)["decision_errors"] == 1


def test_macro_needs_the_sel_record():
    record, _, _ = macro_record()
    del record["sel"]
    with pytest.raises(MeasureError):
        benches.macro(record)


# ---------------------------------------------------------------- settling

def settling_record(early_error, swing=0.25, late_error=None, repeat_error=None):
    first = benches.SETTLING_FIRST_EDGE
    stretched = (first + 3, first + 7)
    signs = (-1, 1, -1, 1, 1, -1, 1, -1, -1, 1, -1, 1)
    starts = []
    time_point = 51e-9
    for n in range(first + len(signs)):
        starts.append(time_point)
        time_point += (benches.SETTLING_STRETCH if n in stretched else 50e-9) + 50e-9
    time = np.arange(0, time_point + 50e-9, 0.1e-9)
    phase = np.zeros_like(time)
    residue = np.zeros_like(time)
    for n, start in enumerate(starts):
        length = benches.SETTLING_STRETCH - 2e-9 if n in stretched else 48e-9
        window = (time >= start) & (time < start + length)
        phase[window] = VDD
        if n >= first:
            error = {first + 1: early_error,
                     first + 5: early_error if late_error is None else late_error,
                     first + 11: early_error if repeat_error is None else repeat_error}.get(n, 0.0)
            shape = 1 - np.exp(-(time[window] - start) / 1e-9)
            residue[window] = signs[n - first] * (swing * shape + error)
    return {"time": time, "residue": residue, "phi1": phase}


def test_settling_error_against_the_stretched_phase():
    figures = benches.settling(settling_record(0.25e-3))
    assert figures["error_pct"] == pytest.approx(0.05, rel=1e-3)
    assert figures["final_v"] == pytest.approx(0.25, rel=1e-3)
    assert benches.settling(settling_record(0.0))["error_pct"] < 1e-6


def test_settling_takes_the_worse_step_in_either_order():
    assert benches.settling(settling_record(0.5e-3, late_error=0.1e-3))["error_pct"] == pytest.approx(0.1, rel=1e-3)
    assert benches.settling(settling_record(0.1e-3, late_error=-0.5e-3))["error_pct"] == pytest.approx(0.1, rel=1e-3)


def test_settling_repeat_shows_the_drift_of_the_start():
    steady = benches.settling(settling_record(0.1e-3))
    assert steady["repeat_pct"] == pytest.approx(0.0, abs=1e-9)
    drifted = benches.settling(settling_record(0.1e-3, repeat_error=0.125e-3))
    assert drifted["repeat_pct"] == pytest.approx(0.005, rel=1e-3)
    assert drifted["error_pct"] == pytest.approx(0.02, rel=1e-3)
    assert benches.settling(settling_record(0.1e-3, repeat_error=0.09e-3))["repeat_pct"] == \
        pytest.approx(-0.002, rel=1e-3)


def test_settling_signs_match_the_record():
    signs = benches.SETTLING_SIGNS
    assert signs == (-1, 1, -1, 1, 1, -1, 1, -1, -1, 1, -1, 1, -1)
    repeat = benches.SETTLING_REPEAT
    assert signs[repeat] == signs[1] and signs[repeat - 1] == signs[0]
    # the input steps during the repeat as it does during the first step
    assert signs[repeat + 1] == signs[2]
    assert signs[repeat - 2] == -signs[repeat - 1]
    assert repeat - max(benches.SETTLING_STRETCHED) >= 4


def test_settling_input_steps_during_the_repeat_and_the_run_stops_after_it():
    text = stimuli.settling_stimuli()
    stop = float(re.search(r"^\.csparam stop_time = ([\d.]+)n$", text, re.M).group(1))
    clock = pwl_points(text, "vclk")
    rises = [t for (t, v), (_, before) in zip(clock[1:], clock) if v == "vdd_digital" and before == "0"]
    repeat = rises[benches.SETTLING_FIRST_EDGE + benches.SETTLING_REPEAT]
    inputs = [t for t, _ in pwl_points(text, "vshp")]
    assert any(repeat + 5 < t < repeat + 20 for t in inputs)
    first = rises[benches.SETTLING_FIRST_EDGE + 1]
    assert any(first + 5 < t < first + 20 for t in inputs)
    assert repeat + 40 < stop < repeat + 100


def test_settling_needs_the_repeated_step():
    record = settling_record(0.0)
    phase = record["phi1"]
    starts = measure.rising_edges(record["time"], phase, 0.5 * VDD)
    cut = record["time"] < starts[-1] - 1e-9
    with pytest.raises(MeasureError):
        benches.settling({name: values[cut] for name, values in record.items()})


def test_settling_fails_without_a_full_swing():
    with pytest.raises(MeasureError):
        benches.settling(settling_record(0.0, swing=0.1))


# ---------------------------------------------------------------- stimuli

@pytest.mark.parametrize("path", sorted(stimuli.OUTPUTS))
def test_committed_stimuli_match_their_generator(path):
    with open(path) as handle:
        assert handle.read() == stimuli.OUTPUTS[path](), f"rerun python3 -m ataxic_dither.stimuli for {path}"


def test_sel_and_levels_change_only_in_phi2():
    sel, level = stimuli.conversion_schedule(benches.SUPPLY_FIRST_EDGE, benches.SUPPLY_LEVELS)
    for time, _ in sel[1:] + level[1:]:
        phase = (time - stimuli.FIRST_RISE) % 100e-9
        assert 50e-9 + 5e-9 < phase < 100e-9 - 5e-9


def test_square_moves_an_eighth_period_each_level():
    first, levels = benches.SUPPLY_FIRST_EDGE, benches.SUPPLY_LEVELS
    points = stimuli.square_points(first, levels)
    phases = []
    for k in range(len(levels)):
        edge = stimuli.rise(first + 2 * k)
        rising = min(t0 for (t0, v0), (t1, v1) in zip(points, points[1:])
                     if t0 >= edge and v0 == -1 and v1 == 1)
        phases.append(((rising - edge) % stimuli.SQUARE_PERIOD) / stimuli.SQUARE_PERIOD)
    steps = np.diff(phases) % 1.0
    assert np.allclose(steps, 0.125, atol=1e-3)


def test_square_starts_at_the_mean_supply():
    points = stimuli.square_points(benches.SUPPLY_FIRST_EDGE, benches.SUPPLY_LEVELS)
    values = [value for _, value in points]
    first_edge = next(index for index, value in enumerate(values) if value)
    assert points[0] == (0.0, 0)
    assert 0 < points[first_edge - 1][0] < 30e-9
    assert abs(values[first_edge]) == 1
    assert points[first_edge][0] - points[first_edge - 1][0] == pytest.approx(stimuli.SQUARE_EDGE)
    assert set(values[first_edge:]) == {-1, 1}



def pwl_points(text, name):
    body = re.search(rf"^{name} \S+ \S+ pwl\((.*?)\)", text, re.S | re.M).group(1)
    pairs = re.findall(r"([\d.]+)n \{([^}]*)\}", body)
    return [(float(time), value) for time, value in pairs]


@pytest.mark.parametrize("path", sorted(p for p in stimuli.OUTPUTS if "stimuli" in p))
def test_pwl_times_rise_strictly(path):
    text = stimuli.OUTPUTS[path]()
    for name in re.findall(r"^(\w+) \S+ \S+ pwl\(", text, re.M):
        times = [time for time, _ in pwl_points(text, name)]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name


def test_settling_starts_in_phi1_with_mid_and_falls_at_once():
    text = stimuli.settling_stimuli()
    for name, level in (("vclk", "vdd_digital"), ("vmid", "vdd_digital"), ("vmidb", "0")):
        points = pwl_points(text, name)
        assert points[0] == (0.0, level), name
        assert points[1][0] == pytest.approx(stimuli.EDGE * 1e9) and points[1][1] != level, name
    rises = [time for (time, value), (_, before) in zip(pwl_points(text, "vclk")[1:], pwl_points(text, "vclk"))
             if value == "vdd_digital" and before == "0"]
    assert rises[0] == pytest.approx((stimuli.FIRST_RISE + stimuli.EDGE) * 1e9)


@pytest.mark.parametrize("deck", ["benches/map_gain.sp", "benches/supply_rejection.sp"])
def test_settled_decks_start_in_phi1(deck):
    with open(deck) as handle:
        clock = re.search(r"^vclk clk_source 0 pulse\(([^)]*)\)", handle.read(), re.M).group(1).split()
    assert clock[:3] == ["{vdd_digital}", "0", "0"]
    assert float(clock[3].rstrip("n")) + float(clock[5].rstrip("n")) == pytest.approx(stimuli.FIRST_RISE * 1e9)


STEP_MARK_DECKS = {
    # deck: first falling clk edge, from the deck's own clock source
    "benches/macro.sp": "{release+100n}",
    "benches/trim.sp": "{release+100n}",
    "benches/recovery.sp": "{release+100n}",
    "benches/supply_rejection.sp": "0",
}


@pytest.mark.parametrize("deck", sorted(STEP_MARK_DECKS))
def test_mixed_signal_decks_carry_the_step_marks(deck):
    text = pathlib.Path(deck).read_text()
    assert re.search(r"^\.include include/step_marks\.sp$", text, re.M)
    first_fall = re.search(r"^\.param first_fall = (\S+)$", text, re.M)
    assert first_fall and first_fall.group(1) == STEP_MARK_DECKS[deck]
    clock = re.search(r"^vclk +clk_source +0 pulse\(([^)]*)\)", text, re.M).group(1).split()
    if clock[0] == "0":
        # low at first: delay to the rise, then the rise and the width
        assert clock[2:6] == ["{release+50n}", "0.2n", "0.2n", "49.8n"]
    else:
        assert clock[2:3] == ["0"]


def test_step_marks_are_a_quarter_nanosecond_apart():
    text = pathlib.Path("benches/include/step_marks.sp").read_text()
    sources = re.findall(r"^vmark\S* (\S+) 0 pulse\(0 1 \{first_fall\+([\d.]+)n\} (\S+) (\S+) (\S+) 100n\)$",
                         text, re.M)
    assert len(sources) == 9
    loads = re.findall(r"^rmark\S* (\S+) 0 1k$", text, re.M)
    assert sorted(loads) == sorted(node for node, *_ in sources)
    corners = []
    for _, delay, rise, width, fall in sources:
        assert (rise, width, fall) == ("0.25n", "0.25n", "0.25n")
        corners += [float(delay) + 0.25 * k for k in range(4)]
    falling = sorted(c for c in corners if c < 50)
    rising = sorted(c - 50 for c in corners if c >= 50)
    assert falling == pytest.approx([0.5 + 0.25 * k for k in range(24)])
    assert rising == pytest.approx([0.25 * k for k in range(12)])


def test_settled_start_holds_a_middle_decision():
    for corner in stimuli.START_CORNERS:
        levels = dict(stimuli.start_nodes(stimuli.START_LEVELS[corner], "xdut."))
        supply = stimuli.START_LEVELS[corner]["supply"]
        assert levels["xdut.xadc.up_q"] == levels["xdut.xadc.dn_q"] == 0
        assert levels["xdut.xadc.up_qb"] == levels["xdut.xadc.dn_qb"] == supply

# ---------------------------------------------------------------- trim

def ideal_conversion(level, gain, reference=0.5):
    x, decided, held = level, [], []
    for _ in range(benches.CONVERSION):
        d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
        decided.append(d)
        held.append(x)
        x = gain * x - (gain - 1) * reference * d
    return decided, held


def trim_record(gain, level_shift=0.0, second_gain=None, second_levels=None):
    """Sixteen conversions at gain, then the second code's at second_gain."""
    first = benches.TRIM_FIRST_SAMPLE_EDGE
    if second_levels is None:
        second_levels = benches.TRIM_SECOND_LEVELS
    levels = benches.TRIM_LEVELS + tuple(second_levels)
    gains = [gain] * len(benches.TRIM_LEVELS) + [second_gain or gain - 0.006] * len(second_levels)
    cycles = first + benches.CONVERSION * len(levels) + 2
    record = clock_record(cycles)
    edges = rise_times(cycles)
    time = record["time"]
    held = np.zeros_like(time)
    level = np.zeros_like(time)
    up, down, strobe = (np.zeros_like(time) for _ in range(3))
    for k, (value, conversion_gain) in enumerate(zip(levels, gains)):
        sample = first + benches.CONVERSION * k
        level[time >= edges[sample] - 30e-9] = value + level_shift
        decided, values = ideal_conversion(value, conversion_gain)
        for n, (d, x) in enumerate(zip(decided, values)):
            edge = edges[sample + 1 + n]
            held[time >= edge - 20e-9] = x
            window = (time >= edge + 1e-9) & (time < edge + 99e-9)
            up[window] = VDD * (d == 1)
            down[window] = VDD * (d == -1)
            if n == 0:
                strobe[window] = VDD
    record.update(held=held, level=level, dec1=up, dec0=down, dec_first=strobe)
    return record


def test_trim_estimate_agrees_with_the_one_step_gain():
    figures = benches.trim(trim_record(1.98625), current_code=8)
    assert figures["one_step_gain"] == pytest.approx(1.98625, abs=1e-6)
    assert figures["gain_error_pct"] < 0.05
    assert figures["code"] == 8
    assert figures["code_change"] == 0


def test_trim_step_comes_from_the_second_code():
    figures = benches.trim(trim_record(1.9808, second_gain=1.9740), current_code=7)
    assert figures["gain_step"] == pytest.approx(-0.0068, abs=1e-7)
    assert figures["code"] == 6
    assert figures["predicted_gain"] == pytest.approx(figures["estimated_gain"] + 0.0068, abs=1e-9)


def test_trim_step_in_either_order_of_the_codes():
    # at the top code the second code lies below, so its gain is higher
    below = benches.trim(trim_record(1.9700, second_gain=1.9760), current_code=15)
    above = benches.trim(trim_record(1.9760, second_gain=1.9700), current_code=14)
    assert below["gain_step"] == pytest.approx(-0.006, abs=1e-7)
    assert above["gain_step"] == pytest.approx(-0.006, abs=1e-7)
    assert below["code"] == 12 and below["code_change"] == -3


@pytest.mark.parametrize("gain, code", [(1.99825, 10), (1.97425, 6)])
def test_trim_code_moves_against_the_gain(gain, code):
    assert benches.trim(trim_record(gain, second_gain=gain - 0.006), current_code=8)["code"] == code


def test_trim_needs_the_second_code():
    with pytest.raises(MeasureError):
        benches.trim(trim_record(1.9825, second_levels=()), current_code=8)
    with pytest.raises((MeasureError, procedure.TrimError)):
        benches.trim(trim_record(1.9825, second_levels=(benches.TRIM_SECOND_LEVELS[0],)), current_code=8)


def test_trim_needs_the_last_held_residue():
    record = trim_record(1.9825)
    count = len(benches.TRIM_LEVELS) + len(benches.TRIM_SECOND_LEVELS)
    last_sample = benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * (count - 1)
    cut = record["time"] < stimuli.rise(last_sample + 2) - 10e-9
    with pytest.raises(MeasureError, match="no held residue"):
        benches.trim({name: values[cut] for name, values in record.items()}, current_code=8)


def test_trim_refuses_a_gain_that_rises_with_the_code():
    with pytest.raises(procedure.TrimError):
        benches.trim(trim_record(1.9825, second_gain=1.9885), current_code=8)


def test_trim_refuses_misplaced_levels():
    with pytest.raises(MeasureError):
        benches.trim(trim_record(1.9825, level_shift=0.01), current_code=8)


def test_trim_pins_change_between_the_two_codes_conversions():
    text = stimuli.trim_stimuli()
    switch = float(re.search(r"^\.param trim_switch = ([\d.]+)n$", text, re.M).group(1)) * 1e-9
    # the last first-code decision is registered at the second code's first
    # sample edge; its residue is made in the phi1 before that edge
    second = benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * len(benches.TRIM_LEVELS)
    assert stimuli.rise(second - 1) + 55e-9 + stimuli.RELEASE < switch
    assert switch < stimuli.rise(second) - 5e-9 + stimuli.RELEASE


def test_trim_deck_switches_to_the_procedures_second_code():
    text = pathlib.Path("benches/include/trim_switch_pins.sp").read_text()
    rule = re.search(r"^\.param trim_second = \{(.*)\}$", text, re.M).group(1)
    top = procedure.TRIM_CODES - 1
    assert rule == f"trim_code < {top} ? trim_code + 1 : trim_code - 1"
    assert [procedure.second_code(code) for code in (0, 7, top)] == [1, 8, top - 1]
    assert re.search(r"^\.include include/trim_switch_pins\.sp$",
                     pathlib.Path("benches/trim.sp").read_text(), re.M)


def test_committed_trim_code_is_read(tmp_path):
    path = tmp_path / "code.sp"
    path.write_text("* code\n.param trim_code = 11\n")
    assert benches.committed_trim_code(str(path)) == 11
    path.write_text("* no code\n")
    with pytest.raises(MeasureError):
        benches.committed_trim_code(str(path))


# ---------------------------------------------------------------- recovery

def recovery_record(late_peak):
    cycles = 120
    record = clock_record(cycles)
    edges = rise_times(cycles)
    time = record["time"]
    record["mode"] = np.where(time < edges[40] + 70e-9, VDD, 0.0)
    values = [0.45] * 41 + [0.2] * (cycles - 41)
    values[41 + 45] = late_peak
    record["held"] = held_wave(time, edges, values)
    return record


def test_recovery_reads_the_peak_after_thirty_iterations():
    figures = benches.recovery(recovery_record(-0.35))
    assert figures["driven_peak_v"] == pytest.approx(0.45)
    assert figures["peak_after30_v"] == pytest.approx(0.35)
    assert benches.recovery(recovery_record(0.1))["peak_after30_v"] == pytest.approx(0.2)


def test_recovery_needs_one_mode_change():
    record = recovery_record(0.1)
    record["mode"] = np.zeros_like(record["mode"])
    with pytest.raises(MeasureError):
        benches.recovery(record)


# ---------------------------------------------------------------- settled start

KIT_CELLS = {"cap_cmim": {"ports": ["plus", "minus"], "lines": [["r1", "plus", "1"], ["c1", "1", "minus"]]}}


def spice_lines(path):
    """Lines of a netlist with continuations joined, lower case, no comments."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def netlist_scopes(top_files):
    """Ports and element lines of every subcircuit, and the deck's top level."""
    scopes = dict(KIT_CELLS)
    top = {"ports": [], "lines": []}
    for path in sorted(glob.glob("circuits/*.sp")) + list(top_files):
        current = top if path in top_files else None
        for line in spice_lines(path):
            fields = line.split()
            if fields[0] == ".subckt":
                current = {"ports": [f for f in fields[2:] if "=" not in f], "lines": []}
                scopes[fields[1]] = current
            elif fields[0] == ".ends":
                current = top if path in top_files else None
            elif current is not None and not fields[0].startswith("."):
                current["lines"].append([f for f in fields if "=" not in f])
    return scopes, top


def resolve(scopes, top, node):
    """Fails unless node names an own net of the scope its path reaches."""
    *path, name = node.split(".")
    scope = top
    for instance in path:
        lines = [fields for fields in scope["lines"] if fields[0] == instance]
        assert len(lines) == 1, f"{node}: no instance {instance}"
        scope = scopes[lines[0][-1]]
    if path:
        assert name not in scope["ports"], f"{node} is a port, named by the level above"
    assert any(name in fields[1:] for fields in scope["lines"]), f"{node}: no net {name}"


@pytest.mark.parametrize("include, top_files", [
    ("benches/include/macro_start.sp", ("benches/include/macro_core.sp", "benches/map_gain.sp")),
    ("benches/include/settling_start.sp", ("benches/settling.sp",)),
])
def test_settled_start_names_real_nets(include, top_files):
    scopes, top = netlist_scopes(top_files)
    prefix = "xdut." if "macro" in include else ""
    nodes = [node for node, _ in stimuli.start_nodes(stimuli.START_LEVELS["typical"], prefix)]
    assert nodes
    for node in nodes:
        resolve(scopes, top, node)
    written = re.findall(r"^\.ic v\(([^)]+)\)", stimuli.OUTPUTS[include](), re.M)
    assert written[:len(nodes)] == [stimuli.deck_name(node) for node in nodes]


def test_deck_name_flattens_the_drawn_stage_only():
    assert stimuli.deck_name("xdut.xres.xota.xcc.rzp") == "xdut.xres.xota_xcc_rzp"
    assert stimuli.deck_name("xres.xcap_n.t3") == "xres.xcap_n_t3"
    assert stimuli.deck_name("xres.sump") == "xres.sump"
    assert stimuli.deck_name("xdut.xsh.xota.x1p") == "xdut.xsh.xota.x1p"
    assert stimuli.deck_name("xdut.vbp") == "xdut.vbp"


def test_settled_start_covers_every_corner():
    with open("signoff/ataxic_dither.limits.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    assert sorted(stimuli.START_CORNERS) == sorted(corners)
    assert sorted(stimuli.START_LEVELS) == sorted(corners + list(stimuli.CROSSED_STARTS))


def test_crossed_starts_cover_the_crossed_passives():
    with open("benches/crossed/crossed_passives.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    assert set(corners) <= set(stimuli.CROSSED_STARTS)


def test_makefile_selects_each_crossing_by_its_table_index():
    makefile = pathlib.Path("Makefile").read_text()
    crossings = re.search(r"^CROSSINGS\s*:=((?:.*\\\n)*.*)$", makefile, re.M).group(1)
    assert sorted(crossings.replace("\\", " ").split()) == sorted(stimuli.CROSSED_STARTS)
    for offset, crossing in enumerate(stimuli.CROSSED_STARTS):
        index = len(stimuli.START_CORNERS) + offset
        line = re.search(rf"^crossed_{crossing}_start\s*:=\s*--at start_table=(\d+)\s*$",
                         makefile, re.M)
        assert line and int(line.group(1)) == index, crossing
    text = stimuli.settled_start("settling", "")
    for offset, crossing in enumerate(stimuli.CROSSED_STARTS):
        index = len(stimuli.START_CORNERS) + offset
        assert f"* {crossing.replace('_', ' ')}\n.elseif (start_corner == {index})" in text
