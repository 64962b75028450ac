# ----------------------------------------------------------------------------
# measure.py
# Figures from the benches' sampled waveforms
# ----------------------------------------------------------------------------
"""Figures of the transistor benches.

Each bench deck writes its waveforms with ngspice ``wrdata`` (with
``wr_singlescale`` and ``wr_vecnames`` set), linearised on a fixed step, into
its run folder. ``python3 -m ataxic_dither.measure BENCH FILE`` reads that
file and prints ``name = value`` lines, which the sign-off run judges.

Held values are read at the end of phi2, 1 ns before the rising clock edge,
where the S/H output carries x(n). Decisions and logic outputs are read at
the middle of phi2, where the SR latches and the logic's registers are
steady. A missing column, a short record, a decision with both outputs high
or a window outside the record raises ``MeasureError``.
"""

import math
import sys

import numpy as np

HELD_LEAD = 1e-9


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- reading

def read_wrdata(path, first="time"):
    """Columns of a wrdata file, by vector name; the first column is the
    scale (time, or frequency of an AC record) and must increase."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to be a waveform record")
    names = lines[0].split()
    if not names or names[0] != first:
        raise MeasureError(f"{path}: the first line must name the columns, starting with {first}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: {first} does not increase")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError:
        raise MeasureError(f"the record has no column {name}") from None


# ---------------------------------------------------------------- sampling

def sample(time, values, instants):
    """Values at the given instants, linearly interpolated."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the record")
    return np.interp(instants, time, values)


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold upwards."""
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decisions(up, down, threshold):
    """+1, 0 or -1 from the two comparator outputs."""
    up = np.asarray(up) > threshold
    down = np.asarray(down) > threshold
    if np.any(up & down):
        raise MeasureError("both decision outputs are high at once")
    return up.astype(int) - down.astype(int)


def bits_to_words(bits, threshold):
    """Words from bit columns given most significant first."""
    words = np.zeros(len(bits[0]), dtype=int)
    for column_values in bits:
        words = 2 * words + (np.asarray(column_values) > threshold)
    return words


# ---------------------------------------------------------------- the map

def corrected_word(last_eight):
    """The word of eight decisions, the oldest first."""
    if len(last_eight) != 8:
        raise MeasureError("a word takes exactly eight decisions")
    total = sum(int(d) << (7 - i) for i, d in enumerate(last_eight))
    return min(255, max(0, 128 + total))


def slope(inputs, outputs):
    """Least-squares slope of outputs against inputs."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.size < 2 or np.ptp(inputs) == 0:
        raise MeasureError("a slope needs at least two distinct inputs")
    return float(np.polyfit(inputs, outputs, 1)[0])


def rms(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(math.sqrt(np.mean(values ** 2)))


def settling_error_pct(sampled, final, step):
    """Worst error of sampled against final values, as a share of the step."""
    sampled = np.asarray(sampled, dtype=float)
    final = np.asarray(final, dtype=float)
    if sampled.shape != final.shape or sampled.size == 0:
        raise MeasureError("settling needs one final value for each sample")
    return float(100 * np.max(np.abs(sampled - final)) / abs(step))


# ---------------------------------------------------------------- whole macro

THRESHOLD = 0.125              # coarse ADC thresholds, +-Vref/4
DECISION_BAND = 0.020          # no decision is judged this close to a threshold


def decision_errors(held, decided, threshold=THRESHOLD, band=DECISION_BAND):
    """Iterations whose decision disagrees with their own held residue.

    Residues within band of either threshold are left out, because the
    comparators' offsets may place them on either side.
    """
    held = np.asarray(held, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if held.size != decided.size or held.size == 0:
        raise MeasureError("held residues and decisions do not pair up")
    if not np.all(np.isfinite(held)):
        raise MeasureError("a held residue is not a number")
    expected = (held > threshold).astype(int) - (held < -threshold).astype(int)
    clear = np.abs(np.abs(held) - threshold) > band
    return int(np.count_nonzero(clear & (decided != expected)))


def reseeds(seeded):
    """Seeded iterations that follow an unseeded one. The logic's reset
    hold keeps sel high into the first judged iterations, and is no
    reseed."""
    seeded = np.asarray(seeded, dtype=bool)
    return int(np.count_nonzero(seeded[1:] & ~seeded[:-1]))


def macro_figures(held, decided, strobes, words, seeded, settled_after=20):
    """Residue range, decision share, good words, reseeds and decision
    errors of one run.

    held, decided: one entry per iteration from the release, in order.
    strobes, words: logic outputs per iteration; a strobe at iteration k
    carries the word of decisions k-7 .. k. seeded: whether sel was high
    in that iteration's phi1, so that the S/H took the seed pins.
    """
    held = np.asarray(held, dtype=float)
    decided = np.asarray(decided, dtype=int)
    if held.size != decided.size or held.size <= settled_after:
        raise MeasureError("held residues and decisions do not cover the run")
    if len(strobes) != held.size or len(words) != held.size or len(seeded) != held.size:
        raise MeasureError("logic outputs do not cover the run")
    shares = [np.mean(decided == d) for d in (1, 0, -1)]
    good = 0
    for k, strobe in enumerate(strobes):
        if strobe and k >= 7 and words[k] == corrected_word(decided[k - 7:k + 1]):
            good += 1
    return {
        "residue_peak_v": float(np.max(np.abs(held))),
        "residue_peak_after20_v": float(np.max(np.abs(held[settled_after:]))),
        "decision_min_pct": float(100 * min(shares)),
        "good_words": good,
        "reseeds": reseeds(seeded),
        "decision_errors": decision_errors(held, decided),
    }


# ---------------------------------------------------------------- command line

def main(argv):
    from ataxic_dither import benches
    if len(argv) < 3 or argv[1] not in benches.FIGURES:
        names = " | ".join(sorted(benches.FIGURES))
        print(f"usage: python3 -m ataxic_dither.measure {{{names}}} FILE...", file=sys.stderr)
        return 2
    try:
        figures = benches.FIGURES[argv[1]](*[read_wrdata(path) for path in argv[2:]])
    except (MeasureError, ValueError, TypeError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
