# ----------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from ataxic_dither import measure
from ataxic_dither.measure import MeasureError

CASES = "tests/cases"


# ---------------------------------------------------------------- reading

def test_reads_named_columns():
    record = measure.read_wrdata(f"{CASES}/wrdata_small.txt")
    assert list(record) == ["time", "v(a)", "v(b)"]
    assert record["v(b)"][2] == pytest.approx(-0.5)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt",
                                  "wrdata_no_header.txt", "missing.txt"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(f"{CASES}/{name}")


def test_missing_column_fails():
    record = measure.read_wrdata(f"{CASES}/wrdata_small.txt")
    with pytest.raises(MeasureError):
        measure.column(record, "v(c)")


# ---------------------------------------------------------------- sampling

def test_rising_edges_of_a_clock():
    time = np.linspace(0, 380e-9, 3801)
    clock = 0.6 - 0.6 * np.cos(2 * np.pi * time / 100e-9)
    edges = measure.rising_edges(time, clock, 0.6)
    assert np.allclose(edges, [25e-9, 125e-9, 225e-9, 325e-9], atol=0.05e-9)


def test_sampling_outside_the_record_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.sample(time, time, [2.5])


def test_decisions_and_their_signs():
    assert list(measure.decisions([1.2, 0, 0], [0, 0, 1.2], 0.6)) == [1, 0, -1]
    with pytest.raises(MeasureError):
        measure.decisions([1.2], [1.2], 0.6)


def test_words_from_bits_msb_first():
    bits = [[1.2, 0], [0, 0], [0, 0], [0, 0], [0, 0], [0, 0], [0, 1.2], [1.2, 1.2]]
    assert list(measure.bits_to_words(bits, 0.6)) == [129, 3]


# ---------------------------------------------------------------- the map

def test_corrected_word():
    assert measure.corrected_word([0] * 8) == 128
    assert measure.corrected_word([1, 0, 0, 0, 0, 0, 0, 0]) == 255  # 256, clipped
    assert measure.corrected_word([0, 1, 0, 0, 0, 0, 0, 0]) == 192
    assert measure.corrected_word([-1, 0, 0, 0, 0, 0, 0, 1]) == 1
    assert measure.corrected_word([0, 0, 0, 0, 0, 0, 0, -1]) == 127
    assert measure.corrected_word([1] * 8) == 255
    assert measure.corrected_word([-1] * 8) == 0
    with pytest.raises(MeasureError):
        measure.corrected_word([0] * 7)


def test_slope_of_a_known_map():
    inputs = [-0.08, -0.02, 0.05, 0.09]
    outputs = [1.9825 * x + 0.003 for x in inputs]
    assert measure.slope(inputs, outputs) == pytest.approx(1.9825, abs=1e-9)
    assert measure.slope(inputs, [-y for y in outputs]) == pytest.approx(-1.9825)
    with pytest.raises(MeasureError):
        measure.slope([0.1, 0.1], [0.2, 0.3])


def test_rms_and_settling():
    assert measure.rms([3e-3, -4e-3]) == pytest.approx(math_sqrt(12.5e-6))
    # worst of two, in both orders
    assert measure.settling_error_pct([0.5001, 0.4990], [0.5, 0.5], 0.5) == pytest.approx(0.2)
    assert measure.settling_error_pct([0.4990, 0.5001], [0.5, 0.5], 0.5) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.settling_error_pct([0.5], [0.5, 0.5], 0.5)


def math_sqrt(value):
    return float(np.sqrt(value))


# ---------------------------------------------------------------- whole macro

def ideal_run(iterations, gain=1.9825, seed=0.05):
    held, decided = [], []
    x = seed
    for _ in range(iterations):
        d = 1 if x > 0.125 else (-1 if x < -0.125 else 0)
        held.append(x)
        decided.append(d)
        x = gain * x - (gain - 1) * d * 0.5
    return held, decided


def test_macro_figures_of_the_ideal_map():
    held, decided = ideal_run(200)
    strobes = [k % 8 == 7 for k in range(200)]
    words = [measure.corrected_word(decided[k - 7:k + 1]) if k % 8 == 7 else 0
             for k in range(200)]
    figures = measure.macro_figures(held, decided, strobes, words, [False] * 200)
    assert figures["good_words"] == 25
    assert figures["residue_peak_v"] <= 0.26
    assert figures["decision_min_pct"] > 15
    assert figures["reseeds"] == 0
    assert figures["decision_errors"] == 0


def test_reseeds_count_the_seeded_iterations():
    held, decided = ideal_run(200)
    seeded = [False] * 200
    seeded[40] = seeded[170] = True
    figures = measure.macro_figures(held, decided, [False] * 200, [0] * 200, seeded)
    assert figures["reseeds"] == 2
    # the end of the reset hold at the start of the window is no reseed
    seeded[0] = seeded[1] = True
    figures = measure.macro_figures(held, decided, [False] * 200, [0] * 200, seeded)
    assert figures["reseeds"] == 2
    seeded[199] = True
    figures = measure.macro_figures(held, decided, [False] * 200, [0] * 200, seeded)
    assert figures["reseeds"] == 3


# ---------------------------------------------------------------- decision errors

def test_right_decisions_on_every_branch_are_no_errors():
    held = [0.2, -0.2, 0.0, 0.3, -0.3, 0.1, -0.1]
    decided = [1, -1, 0, 1, -1, 0, 0]
    assert measure.decision_errors(held, decided) == 0


@pytest.mark.parametrize("held, decided", [
    ([0.2, -0.2, 0.0], [0, -1, 0]),      # up lost
    ([-0.2, 0.2, 0.0], [-1, 0, 0]),      # the same, other order
    ([0.0, -0.2, 0.2], [0, 1, 1]),       # up where the residue lies below
    ([-0.2, 0.2, 0.0], [1, 1, 0]),       # the same, other order
    ([0.0, 0.05, -0.05], [0, -1, 0]),    # down taken in the middle branch
    ([-0.05, 0.05, 0.0], [0, 1, 0]),     # up taken in the middle branch
])
def test_one_wrong_decision_is_counted(held, decided):
    assert measure.decision_errors(held, decided) == 1


def test_decisions_near_a_threshold_are_not_judged():
    # 19 mV from a threshold is inside the band, 21 mV outside it
    assert measure.decision_errors([0.144, -0.106, 0.106, -0.144], [0, -1, 1, 0]) == 0
    assert measure.decision_errors([0.146, -0.104, 0.104, -0.146], [0, -1, 1, 0]) == 4


def test_swapped_decision_signs_are_all_errors():
    held, decided = ideal_run(200)
    outer = sum(1 for d in decided if d != 0)
    near = sum(1 for x in held if abs(abs(x) - 0.125) <= 0.02 and abs(x) > 0.125)
    assert outer > 0
    assert measure.decision_errors(held, [-d for d in decided]) >= outer - near


def test_decision_errors_need_paired_numbers():
    with pytest.raises(MeasureError):
        measure.decision_errors([0.0, 0.1], [0])
    with pytest.raises(MeasureError):
        measure.decision_errors([], [])
    with pytest.raises(MeasureError):
        measure.decision_errors([0.0, float("nan")], [0, 0])


def test_macro_figures_catch_a_wrong_word_and_a_late_peak():
    held, decided = ideal_run(200)
    strobes = [k % 8 == 7 for k in range(200)]
    words = [measure.corrected_word(decided[k - 7:k + 1]) if k % 8 == 7 else 0
             for k in range(200)]
    words[15] ^= 1
    held[150] = -0.4
    figures = measure.macro_figures(held, decided, strobes, words, [False] * 200)
    assert figures["good_words"] == 24
    assert figures["residue_peak_after20_v"] == pytest.approx(0.4)
    held[5], held[150] = 0.45, 0.1
    figures = measure.macro_figures(held, decided, strobes, words, [False] * 200)
    assert figures["residue_peak_v"] == pytest.approx(0.45)
    assert figures["residue_peak_after20_v"] < 0.3


def test_decision_share_takes_the_rarest():
    decided = [1] * 50 + [0] * 120 + [-1] * 30
    figures = measure.macro_figures([0.0] * 200, decided, [False] * 200, [0] * 200, [False] * 200)
    assert figures["decision_min_pct"] == pytest.approx(15.0)
    decided = [1] * 30 + [0] * 120 + [-1] * 50
    figures = measure.macro_figures([0.0] * 200, decided, [False] * 200, [0] * 200, [False] * 200)
    assert figures["decision_min_pct"] == pytest.approx(15.0)


def test_macro_figures_need_the_whole_run():
    with pytest.raises(MeasureError):
        measure.macro_figures([0.0] * 10, [0] * 10, [False] * 10, [0] * 10, [False] * 10)
    with pytest.raises(MeasureError):
        measure.macro_figures([0.0] * 200, [0] * 200, [False] * 199, [0] * 200, [False] * 200)
    with pytest.raises(MeasureError):
        measure.macro_figures([0.0] * 200, [0] * 200, [False] * 200, [0] * 200, [False] * 199)
