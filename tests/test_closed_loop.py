# ----------------------------------------------------------------------------
# test_closed_loop.py
# Known-answer tests of the closed-loop phase margin
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ataxic_dither import closed_loop
from ataxic_dither.closed_loop import LoopError

CASES = "tests/cases"
IDEAL_GAIN = -0.99


# ---------------------------------------------------------------- synthetic loops

def two_pole_loop(margin_deg, crossover_hz=55e6, dc_gain=1000.0):
    """Loop gain A0 / ((1 + s/p1)(1 + s/p2)) with the given phase margin."""
    crossover = 2 * math.pi * crossover_hz
    second = crossover * math.tan(math.radians(margin_deg))
    first = crossover * math.hypot(1, crossover / second) / dc_gain
    return lambda s: dc_gain / ((1 + s / first) * (1 + s / second))


def margin_of(loop, frequency):
    """Phase margin read where the loop gain crosses unity."""
    gain = loop(2j * np.pi * frequency)
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    share = math.log(abs(gain[k - 1])) / math.log(abs(gain[k - 1]) / abs(gain[k]))
    phase = np.unwrap(np.angle(gain))
    return 180 + math.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))


def response_file(path, loop, feedthrough_s=0.0):
    """wrdata record of (Hinf T + c s) / (1 + T) from 1 MHz to 2 GHz."""
    frequency = np.logspace(6, math.log10(2e9), 133)
    s = 2j * np.pi * frequency
    gain = loop(s)
    response = (IDEAL_GAIN * gain + feedthrough_s * s) / (1 + gain)
    rows = [" frequency real_part imaginary_part"]
    rows += [f" {f:.10e} {h.real:.10e} {h.imag:.10e}" for f, h in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")
    return frequency


# ---------------------------------------------------------------- known answers

def test_damping_to_margin():
    assert closed_loop.phase_margin_deg(0.5) == pytest.approx(51.83, abs=0.01)
    assert closed_loop.phase_margin_deg(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.01)
    with pytest.raises(LoopError):
        closed_loop.phase_margin_deg(0)


@pytest.mark.parametrize("margin", [50, 60, 75])
def test_margin_of_a_two_pole_loop(tmp_path, margin):
    loop = two_pole_loop(margin)
    frequency = response_file(tmp_path / "loop.dat", loop)
    assert margin_of(loop, frequency) == pytest.approx(margin, abs=0.1)
    figures = closed_loop.loop_figures(*closed_loop.read_response(tmp_path / "loop.dat"))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)


@pytest.mark.parametrize("margin", [60, 75])
def test_feedthrough_does_not_lower_the_margin(tmp_path, margin):
    # 0.06 of the ideal gain at 55 MHz, leading it by 90 deg, as the
    # residue stage's reference pins drive its output through Cs and Cf
    feedthrough = 0.06 * abs(IDEAL_GAIN) / (2 * math.pi * 55e6)
    response_file(tmp_path / "loop.dat", two_pole_loop(margin), feedthrough)
    figures = closed_loop.loop_figures(*closed_loop.read_response(tmp_path / "loop.dat"))
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=1)


def test_command_line_prints_the_margin(tmp_path, capsys):
    response_file(tmp_path / "loop.dat", two_pole_loop(70))
    assert closed_loop.main(["closed_loop", str(tmp_path / "loop.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["phase_margin_deg"]) == pytest.approx(70, abs=1)


# ---------------------------------------------------------------- bad records

@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_no_header.txt", "missing.txt"])
def test_bad_records_fail(name, capsys):
    with pytest.raises(LoopError):
        closed_loop.read_response(f"{CASES}/{name}")
    assert closed_loop.main(["closed_loop", f"{CASES}/{name}"]) == 1
    assert capsys.readouterr().out == ""


def test_a_response_that_never_falls_fails():
    frequency = np.logspace(6, 9, 121)
    with pytest.raises(LoopError):
        closed_loop.loop_figures(frequency, np.full(frequency.size, -0.99 + 0j))


def test_a_record_that_starts_too_high_fails(tmp_path):
    frequency = response_file(tmp_path / "loop.dat", two_pole_loop(70))
    _, response = closed_loop.read_response(tmp_path / "loop.dat")
    late = frequency > 20e6
    with pytest.raises(LoopError):
        closed_loop.loop_figures(frequency[late], response[late])


def test_decreasing_frequency_fails(tmp_path):
    path = tmp_path / "reversed.dat"
    rows = [" frequency real_part imaginary_part", " 2e6 -0.99 0", " 1e6 -0.99 0", " 3e6 -0.99 0"]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(LoopError):
        closed_loop.read_response(path)
