# ----------------------------------------------------------------------------
# offsets.py
# Offset spread of a block's mismatch samples
# ----------------------------------------------------------------------------
"""Mean, sigma and 3-sigma bound of one figure over mismatch samples.

``signoff sim CONFIG BENCH --samples N --out FOLDER`` leaves one run folder
for each sample under ``FOLDER/spec/BENCH``, each with the ngspice log
``run.log``. The figures are the ``name = number`` lines of that log, the
last value under each name counting. ``python3 -m ataxic_dither.offsets
FOLDER BENCH FIGURE[@NOMINAL] ...`` prints, for each figure less its
nominal value, the mean, the sample sigma, 3 sigma and the worst of mean
+- 3 sigma, in the unit that the bench prints.
"""

import math
import pathlib
import re
import sys

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
LEAST_SAMPLES = 2


class OffsetError(Exception):
    pass


# ---------------------------------------------------------------- reading

def printed_figures(text):
    """Figures of one log, by name; a value that is not a number fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise OffsetError(f"line {number}: {name} is not a number: {value}") from error
    return figures


def sample_figures(folder, bench):
    """Figures of every sample run of BENCH under FOLDER, in folder order."""
    logs = sorted(pathlib.Path(folder, "spec", bench).glob("*/run.log"))
    if not logs:
        raise OffsetError(f"no run of {bench} under {folder}")
    samples = []
    for log in logs:
        try:
            samples.append(printed_figures(log.read_text(errors="replace")))
        except OffsetError as error:
            raise OffsetError(f"{log}: {error}") from error
    return samples


def figure_values(samples, figure, nominal=0.0):
    """One figure of every sample, less its nominal value."""
    values = []
    for index, figures in enumerate(samples):
        if figure not in figures:
            raise OffsetError(f"sample {index} does not print {figure}")
        values.append(figures[figure] - nominal)
    return values


# ---------------------------------------------------------------- statistics

def spread(values):
    """Mean, sample sigma, 3 sigma and the worst of mean +- 3 sigma."""
    values = [float(value) for value in values]
    if len(values) < LEAST_SAMPLES:
        raise OffsetError(f"{len(values)} samples, at least {LEAST_SAMPLES} are needed")
    if not all(math.isfinite(value) for value in values):
        raise OffsetError("a sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {
        "mean": mean,
        "sigma": sigma,
        "3sigma": 3 * sigma,
        "worst": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)),
    }


# ---------------------------------------------------------------- command line

def parse_request(text):
    """FIGURE or FIGURE@NOMINAL."""
    figure, _, nominal = text.partition("@")
    if not FIGURE_LINE.match(f"{figure} = 0"):
        raise OffsetError(f"not a figure name: {figure}")
    try:
        return figure, float(nominal) if nominal else 0.0
    except ValueError as error:
        raise OffsetError(f"not a nominal value: {nominal}") from error


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m ataxic_dither.offsets FOLDER BENCH FIGURE[@NOMINAL]...",
              file=sys.stderr)
        return 2
    try:
        samples = sample_figures(argv[1], argv[2])
        print(f"samples = {len(samples)}")
        for request in argv[3:]:
            figure, nominal = parse_request(request)
            for name, value in spread(figure_values(samples, figure, nominal)).items():
                print(f"{figure}_{name} = {value:.6g}")
    except OffsetError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
