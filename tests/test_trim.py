# ----------------------------------------------------------------------------
# test_trim.py
# Tests of the gain estimate and trim code choice
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ataxic_dither import trim
from ataxic_dither.trim import Conversion, TrimError

ROOT = Path(__file__).resolve().parents[1]
LEVELS = np.linspace(-0.24, 0.24, trim.CONVERSIONS)

RESIDUE_OFFSET = 0.003
INPUT_OFFSET = -0.002
THRESHOLD_UP = 0.135
THRESHOLD_DOWN = -0.118


def convert(level, gain, reference, residue_offset=RESIDUE_OFFSET, input_offset=INPUT_OFFSET,
            up=THRESHOLD_UP, down=THRESHOLD_DOWN, iterations=trim.ITERATIONS):
    """Decisions of one driven conversion of the map with known errors."""
    x = level + input_offset
    decisions = []
    for _ in range(iterations):
        d = 1 if x > up else -1 if x < down else 0
        decisions.append(d)
        x = gain * x - (gain - 1.0) * reference * d + residue_offset
    return Conversion(float(level), tuple(decisions))


def conversions_for(gain, reference, levels=LEVELS, **errors):
    return [convert(level, gain, reference, **errors) for level in levels]


def write_file(path, conversions):
    lines = ["# level_v decisions"]
    lines += [f"{c.level!r} " + " ".join(f"{d:+d}" for d in c.decisions) for c in conversions]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------- fit


@pytest.mark.parametrize("gain", [1.975, 1.990])
@pytest.mark.parametrize("reference", [0.505, 0.495])
def test_fit_recovers_gain_reference_and_offset(gain, reference):
    fit = trim.fit_gain(conversions_for(gain, reference))

    assert abs(fit.gain / gain - 1.0) < 2e-4
    assert abs(fit.reference / reference - 1.0) < 1e-3
    expected_offset = INPUT_OFFSET + RESIDUE_OFFSET * sum(gain ** -n for n in range(1, trim.ITERATIONS + 1))
    assert fit.offset == pytest.approx(expected_offset, abs=1e-4)
    assert fit.conversions == trim.CONVERSIONS


def test_fit_tells_two_gains_apart():
    low = trim.fit_gain(conversions_for(1.975, 0.5)).gain
    high = trim.fit_gain(conversions_for(1.990, 0.5)).gain
    assert high - low == pytest.approx(0.015, abs=0.001)


def test_reference_is_not_off_by_two():
    fit = trim.fit_gain(conversions_for(1.9825, 0.5, residue_offset=0.0, input_offset=0.0,
                                        up=0.125, down=-0.125))
    assert fit.reference == pytest.approx(0.5, rel=1e-3)
    assert fit.reference * (fit.gain - 1.0) == pytest.approx(0.49125, rel=1e-3)


def test_decisions_of_the_wrong_sign_raise():
    flipped = [Conversion(c.level, tuple(-d for d in c.decisions)) for c in conversions_for(1.98, 0.5)]
    with pytest.raises(TrimError, match="not positive"):
        trim.fit_gain(flipped)


# ---------------------------------------------------------------- input


def test_file_round_trip(tmp_path):
    conversions = conversions_for(1.985, 0.5)
    path = write_file(tmp_path / "conversions.txt", conversions)
    assert trim.read_conversions([path]) == conversions


@pytest.mark.parametrize("line, message", [
    ("0.1 1 0 2", "not -1, 0 or"),
    ("0.1 1 0 x", "not -1, 0 or"),
    ("abc 1 0 0", "not a number"),
    ("nan 1 0 0", "not finite"),
    ("0.1", "a level and its decisions"),
])
def test_garbled_lines_raise(line, message):
    with pytest.raises(TrimError, match=message):
        trim.parse_lines([line])


def test_missing_file_raises(tmp_path):
    with pytest.raises(TrimError):
        trim.read_conversions([tmp_path / "absent.txt"])


def test_no_files_raise():
    with pytest.raises(TrimError, match="no input"):
        trim.read_conversions([])


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing here\n\n")
    with pytest.raises(TrimError, match="at least 4"):
        trim.fit_gain(trim.read_conversions([path]))


def test_unequal_lengths_raise():
    conversions = conversions_for(1.98, 0.5)
    conversions[3] = Conversion(conversions[3].level, conversions[3].decisions[:-1])
    with pytest.raises(TrimError, match="differ in length"):
        trim.fit_gain(conversions)


def test_level_out_of_range_raises():
    conversions = conversions_for(1.98, 0.5)
    conversions[0] = Conversion(0.3, conversions[0].decisions)
    with pytest.raises(TrimError, match="outside"):
        trim.fit_gain(conversions)


def test_too_few_levels_raise():
    with pytest.raises(TrimError, match="distinct"):
        trim.fit_gain(conversions_for(1.98, 0.5, levels=[0.1, 0.1, -0.1, -0.1]))


# ---------------------------------------------------------------- trim code


@pytest.mark.parametrize("above, current, expected", [
    (+0.0075, 8, 10),   # nearer candidate above the rounding point
    (-0.0075, 8, 6),    # nearer candidate below it
    (+0.0016, 5, 5),    # 0.4 of a step: stay
    (+0.0024, 5, 6),    # 0.6 of a step: move
    (-0.0325, 2, 0),    # clipped at the lowest code
    (+0.0475, 8, 15),   # clipped at the highest code
])
def test_nearest_code(above, current, expected):
    assert trim.choose_code(trim.TARGET_GAIN + above, current, -0.004) == expected


def test_target_is_not_the_window_centre():
    assert trim.choose_code(1.9825, 8, -0.004) == 7
    assert trim.choose_code(1.9825, 8, -0.004, target=1.9825) == 8


def test_tie_takes_the_lower_gain():
    gain = trim.TARGET_GAIN + 0.002
    code = trim.choose_code(gain, 5, -0.004)
    assert code == 6
    assert trim.predicted_gain(gain, code, 5, -0.004) < trim.TARGET_GAIN


@pytest.mark.parametrize("step", [0.004, 0.0])
def test_non_negative_step_raises(step):
    with pytest.raises(TrimError, match="negative"):
        trim.choose_code(1.99, 8, step)


def test_current_code_out_of_range_raises():
    with pytest.raises(TrimError, match="outside"):
        trim.choose_code(1.99, 16, -0.004)


def test_fit_then_code():
    fit = trim.fit_gain(conversions_for(trim.TARGET_GAIN + 0.0075, 0.505))
    assert trim.choose_code(fit.gain, 8, -0.004) == 10


# ---------------------------------------------------------------- gain step


def one_step_points(code, gain, levels=(-0.0775, 0.0775), offset=0.0011):
    return [trim.OneStep(code, level, gain * level + offset) for level in levels]


def test_gain_step_from_two_codes():
    points = one_step_points(7, 1.9808) + one_step_points(8, 1.9740)
    assert trim.gain_step(points) == pytest.approx(-0.0068, abs=1e-9)


def test_gain_step_in_either_order_of_the_codes():
    forward = one_step_points(6, 1.9868) + one_step_points(7, 1.9808)
    backward = one_step_points(7, 1.9808) + one_step_points(6, 1.9868)
    assert trim.gain_step(forward) == pytest.approx(-0.0060, abs=1e-9)
    assert trim.gain_step(backward) == pytest.approx(-0.0060, abs=1e-9)


def test_gain_step_over_two_codes_apart_is_per_code():
    points = one_step_points(5, 1.9928) + one_step_points(7, 1.9808)
    assert trim.gain_step(points) == pytest.approx(-0.0060, abs=1e-9)


def test_gain_step_needs_both_codes():
    with pytest.raises(TrimError, match="two are needed"):
        trim.gain_step(one_step_points(7, 1.9808))
    with pytest.raises(TrimError, match="two are needed"):
        trim.gain_step(one_step_points(6, 1.99) + one_step_points(7, 1.98) + one_step_points(8, 1.97))
    with pytest.raises(TrimError, match="levels"):
        trim.gain_step(one_step_points(7, 1.9808) + one_step_points(8, 1.974, levels=(0.05,)))


def test_gain_step_that_rises_raises():
    with pytest.raises(TrimError, match="not negative"):
        trim.gain_step(one_step_points(7, 1.9808) + one_step_points(8, 1.9868))


def test_second_code_stays_in_range():
    assert trim.second_code(7) == 8
    assert trim.second_code(0) == 1
    assert trim.second_code(15) == 14
    with pytest.raises(TrimError):
        trim.second_code(16)


@pytest.mark.parametrize("line", ["7 0.05", "7 0.05 0.1 0.2", "seven 0.05 0.1", "7.5 0.05 0.1", "7 0.05 x"])
def test_garbled_one_step_lines_raise(line):
    with pytest.raises(TrimError, match=":1:"):
        trim.parse_one_step([line], "points.txt")


# ---------------------------------------------------------------- command line


def test_command_line(tmp_path, capsys):
    path = write_file(tmp_path / "conversions.txt", conversions_for(1.975, 0.505))
    assert trim.main([str(path), "--step", "-0.004", "--code", "8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["gain"]) == pytest.approx(1.975, rel=2e-4)
    assert int(figures["code"]) == 5
    assert float(figures["predicted_gain"]) == pytest.approx(float(figures["gain"]) + 0.012, abs=1e-6)


def test_command_line_takes_the_step_from_one_step_points(tmp_path, capsys):
    gain = trim.TARGET_GAIN - 0.0075
    path = write_file(tmp_path / "conversions.txt", conversions_for(gain, 0.505))
    points = tmp_path / "one_step.txt"
    points.write_text("# code input residue\n"
                      + "".join(f"{p.code} {p.sampled} {p.residue}\n"
                                for p in one_step_points(9, 1.9808) + one_step_points(8, 1.9858)))
    assert trim.main([str(path), "--one-step", str(points), "--code", "8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["step"]) == pytest.approx(-0.005, abs=1e-9)
    assert int(figures["code"]) == 7


def test_command_line_fails_on_one_code(tmp_path, capsys):
    path = write_file(tmp_path / "conversions.txt", conversions_for(1.98, 0.505))
    points = tmp_path / "one_step.txt"
    points.write_text("".join(f"{p.code} {p.sampled} {p.residue}\n" for p in one_step_points(8, 1.98)))
    assert trim.main([str(path), "--one-step", str(points), "--code", "8"]) == 1
    assert "code" not in capsys.readouterr().out


def test_command_line_fails_on_missing_file(tmp_path, capsys):
    assert trim.main([str(tmp_path / "absent.txt"), "--step", "-0.004", "--code", "8"]) == 1
    assert "gain" not in capsys.readouterr().out


def test_module_runs(tmp_path):
    path = write_file(tmp_path / "conversions.txt", conversions_for(trim.TARGET_GAIN + 0.0075, 0.495))
    result = subprocess.run(
        [sys.executable, "-m", "ataxic_dither.trim", str(path), "--step", "-0.004", "--code", "8"],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    assert "code = 10" in result.stdout
