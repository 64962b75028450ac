# ----------------------------------------------------------------------------
# trim.py
# Gain estimate and trim code from driven conversions
# ----------------------------------------------------------------------------
"""Gain estimate and trim code from driven-mode conversions.

Each driven conversion samples a known differential input v and returns the
raw decisions d(1) .. d(N), d(1) being the decision on the sampled input. With
the map x(n+1) = G x(n) - R d(n) + c, the input is recovered from its
decisions with radix G:

    v = R * sum(d(n) * G**-n) - offset + x(N) * G**-N

where R = (G - 1) * Vref is the reference step and offset collects the input
offset of the S/H and the residue offset c referred to the input. The last
term is below 0.1 mV for N = 12 and is left to the least-squares residual. R
and offset are linear for a given G, so the fit is a one-dimensional search
over G, and the effective reference is reported as Vref = R / (G - 1).

The trim code is then the one whose predicted gain, from the measured gain,
the current code and the gain step per code, lies nearest the target. The
step is negative because more trim capacitance lowers G. A tie goes to the
lower gain. The step is taken from the drawn stage: the one-step slope
(held residue against held input, middle-branch levels) at the current code
and at a second code in the same run, over the same levels.

The target is not the window's centre 1.9825. The map gain moves one way
over the corners and crossings, from +0.0015 (ss, 1.32 V, -40 C) to
-0.0090 (ff, 1.08 V, 125 C) against typical at the same code, so the
target at typical puts the centre of that spread on 1.9825 (design notes,
section 1.27).

Input file format. Plain text, one conversion per line: the input level in
volts (differential), then its decisions in order, each -1, 0 or +1,
separated by blanks. Text after '#' is a comment and blank lines are skipped.
Every conversion must have the same number of decisions. For example:

    # level_v   decisions
    -0.2400     -1 0 0 0 0 1 0 0 0 -1 1 0
     0.0320      0 0 1 -1 0 0 0 0 1 -1 1 0

Command line:

    python3 -m ataxic_dither.trim FILE... --step -0.0045 --code 8

prints the fitted gain, reference and offset and the chosen code as
"name = value" lines. In place of --step, --one-step FILE takes the step
from one-step points at two codes, one per line: code, held input and
first held residue in volts.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

# ---------------------------------------------------------------- constants

TARGET_GAIN    = 1.98625   # 1.9825 + (0.0090 - 0.0015) / 2
CONVERSIONS    = 16
ITERATIONS     = 12
INPUT_RANGE    = 0.25      # V differential
TRIM_CODES     = 16

GAIN_LOW       = 1.80
GAIN_HIGH      = 2.10
GRID_POINTS    = 301
GAIN_TOLERANCE = 1e-10

# ---------------------------------------------------------------- data


@dataclass(frozen=True)
class Conversion:
    level: float
    decisions: tuple[int, ...]


@dataclass(frozen=True)
class Fit:
    gain: float
    reference: float
    offset: float
    rms_error: float
    conversions: int


@dataclass(frozen=True)
class OneStep:
    code: int
    sampled: float
    residue: float


class TrimError(ValueError):
    """Raised for input that cannot give a trustworthy estimate."""


# ---------------------------------------------------------------- parsing


def parse_decision(token: str) -> int:
    if token not in {"-1", "0", "1", "+1", "-0", "+0"}:
        raise TrimError(f"decision {token!r} is not -1, 0 or +1")
    return int(token)


def data_fields(lines: Iterable[str]) -> Iterable[tuple[int, list[str]]]:
    """Line number and blank-separated fields of each line, comments and
    blank lines left out."""
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if text:
            yield number, text.split()


def read_text(path: str | Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror or error}") from None


def parse_lines(lines: Iterable[str], source: str = "<input>") -> list[Conversion]:
    conversions = []
    for number, fields in data_fields(lines):
        if len(fields) < 2:
            raise TrimError(f"{source}:{number}: a level and its decisions are needed")
        try:
            level = float(fields[0])
        except ValueError:
            raise TrimError(f"{source}:{number}: level {fields[0]!r} is not a number") from None
        if not math.isfinite(level):
            raise TrimError(f"{source}:{number}: level {fields[0]!r} is not finite")
        try:
            decisions = tuple(parse_decision(token) for token in fields[1:])
        except TrimError as error:
            raise TrimError(f"{source}:{number}: {error}") from None
        conversions.append(Conversion(level, decisions))
    return conversions


def read_conversions(paths: Sequence[str | Path]) -> list[Conversion]:
    if not paths:
        raise TrimError("no input file")
    conversions = []
    for path in paths:
        conversions.extend(parse_lines(read_text(path).splitlines(), str(path)))
    return conversions


def check_conversions(conversions: Sequence[Conversion]) -> None:
    if len(conversions) < 4:
        raise TrimError(f"{len(conversions)} conversions, at least 4 are needed")
    lengths = {len(conversion.decisions) for conversion in conversions}
    if len(lengths) != 1:
        raise TrimError(f"conversions differ in length: {sorted(lengths)}")
    if lengths.pop() < 6:
        raise TrimError("conversions of fewer than 6 decisions cannot resolve the gain")
    for conversion in conversions:
        if abs(conversion.level) > INPUT_RANGE:
            raise TrimError(f"level {conversion.level} V is outside +-{INPUT_RANGE} V")
    if len({conversion.level for conversion in conversions}) < 3:
        raise TrimError("at least 3 distinct levels are needed")


# ---------------------------------------------------------------- fit


def weighted_sums(decisions: np.ndarray, gain: float) -> np.ndarray:
    """sum(d(n) G**-n) for every conversion, n counted from 1."""
    weights = gain ** -np.arange(1, decisions.shape[1] + 1, dtype=float)
    return decisions @ weights


def solve_linear(levels: np.ndarray, sums: np.ndarray) -> tuple[float, float, float]:
    """Reference step R and offset for one gain, and the squared error."""
    design = np.column_stack([sums, -np.ones_like(sums)])
    (step, offset), *_ = np.linalg.lstsq(design, levels, rcond=None)
    error = levels - design @ np.array([step, offset])
    return float(step), float(offset), float(error @ error)


def fit_gain(conversions: Sequence[Conversion]) -> Fit:
    check_conversions(conversions)
    levels = np.array([conversion.level for conversion in conversions], dtype=float)
    decisions = np.array([conversion.decisions for conversion in conversions], dtype=float)

    def cost(gain: float) -> float:
        return solve_linear(levels, weighted_sums(decisions, gain))[2]

    # coarse grid
    grid = np.linspace(GAIN_LOW, GAIN_HIGH, GRID_POINTS)
    costs = np.array([cost(gain) for gain in grid])
    best = int(np.argmin(costs))
    if best in (0, GRID_POINTS - 1):
        raise TrimError(f"no gain minimum inside {GAIN_LOW} to {GAIN_HIGH}")

    # golden-section refinement between the grid neighbours
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    cost_low, cost_high = cost(inner_low), cost(inner_high)
    for _ in range(200):
        if high - low < GAIN_TOLERANCE:
            break
        if cost_low < cost_high:
            high, inner_high, cost_high = inner_high, inner_low, cost_low
            inner_low = high - ratio * (high - low)
            cost_low = cost(inner_low)
        else:
            low, inner_low, cost_low = inner_low, inner_high, cost_high
            inner_high = low + ratio * (high - low)
            cost_high = cost(inner_high)
    gain = 0.5 * (low + high)

    step, offset, squared = solve_linear(levels, weighted_sums(decisions, gain))
    if step <= 0.0:
        raise TrimError("decisions run against the levels (reference step not positive)")
    return Fit(
        gain=gain,
        reference=step / (gain - 1.0),
        offset=offset,
        rms_error=math.sqrt(squared / len(levels)),
        conversions=len(levels),
    )


# ---------------------------------------------------------------- gain step


def second_code(code: int, codes: int = TRIM_CODES) -> int:
    """The code whose one-step slope gives the step: one up, or one down at the top."""
    if not 0 <= code < codes:
        raise TrimError(f"code {code} is outside 0 to {codes - 1}")
    return code + 1 if code < codes - 1 else code - 1


def gain_step(points: Sequence[OneStep]) -> float:
    """Gain change per code from one-step slopes at exactly two codes."""
    codes = sorted({point.code for point in points})
    if len(codes) != 2:
        raise TrimError(f"one-step points at {len(codes)} codes, two are needed")
    slopes = {}
    for code in codes:
        sampled = np.array([point.sampled for point in points if point.code == code])
        residue = np.array([point.residue for point in points if point.code == code])
        if sampled.size < 2 or np.ptp(sampled) < 0.01:
            raise TrimError(f"code {code} needs two one-step levels at least 10 mV apart")
        if not (np.all(np.isfinite(sampled)) and np.all(np.isfinite(residue))):
            raise TrimError(f"code {code} has a one-step point that is not finite")
        slopes[code] = float(np.polyfit(sampled, residue, 1)[0])
    step = (slopes[codes[1]] - slopes[codes[0]]) / (codes[1] - codes[0])
    if not step < 0.0:
        raise TrimError(f"gain step per code {step:.6f} is not negative")
    return step


def parse_one_step(lines: Iterable[str], source: str = "<input>") -> list[OneStep]:
    points = []
    for number, fields in data_fields(lines):
        try:
            if len(fields) != 3:
                raise ValueError
            point = OneStep(int(fields[0]), float(fields[1]), float(fields[2]))
        except ValueError:
            raise TrimError(f"{source}:{number}: a code, a held input and a residue are needed") from None
        points.append(point)
    return points


# ---------------------------------------------------------------- trim code


def predicted_gain(gain: float, code: int, current_code: int, step: float) -> float:
    return gain + step * (code - current_code)


def choose_code(
    gain: float,
    current_code: int,
    step: float,
    target: float = TARGET_GAIN,
    codes: int = TRIM_CODES,
) -> int:
    """Code whose predicted gain lies nearest the target; a tie takes the lower gain."""
    if not step < 0.0:
        raise TrimError(f"gain step per code {step} must be negative")
    if not 0 <= current_code < codes:
        raise TrimError(f"current code {current_code} is outside 0 to {codes - 1}")
    if not math.isfinite(gain):
        raise TrimError("gain is not finite")

    def rank(code: int) -> tuple[float, float]:
        predicted = predicted_gain(gain, code, current_code, step)
        return (round(abs(predicted - target), 12), predicted)

    return min(range(codes), key=rank)


# ---------------------------------------------------------------- command line


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m ataxic_dither.trim",
        description="Fit the map gain to driven conversions and choose the trim code.",
    )
    parser.add_argument("files", nargs="+", help="conversion files (levels and decisions)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--step", type=float, help="gain change per trim code (negative)")
    source.add_argument("--one-step", help="one-step points at two codes (code, input, residue)")
    parser.add_argument("--code", type=int, required=True, help="trim code used for the conversions")
    parser.add_argument("--target", type=float, default=TARGET_GAIN, help="target gain")
    parser.add_argument("--codes", type=int, default=TRIM_CODES, help="number of trim codes")
    arguments = parser.parse_args(argv)

    try:
        fit = fit_gain(read_conversions(arguments.files))
        step = arguments.step
        if arguments.one_step is not None:
            text = read_text(arguments.one_step)
            step = gain_step(parse_one_step(text.splitlines(), arguments.one_step))
        code = choose_code(fit.gain, arguments.code, step, arguments.target, arguments.codes)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"conversions = {fit.conversions}")
    print(f"gain = {fit.gain:.6f}")
    print(f"reference_v = {fit.reference:.6f}")
    print(f"offset_mv = {fit.offset * 1e3:.4f}")
    print(f"rms_error_mv = {fit.rms_error * 1e3:.4f}")
    print(f"step = {step:.6f}")
    print(f"code = {code}")
    print(f"predicted_gain = {predicted_gain(fit.gain, code, arguments.code, step):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
