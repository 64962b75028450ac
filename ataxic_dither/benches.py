# ----------------------------------------------------------------------------
# benches.py
# Figures of each transistor testbench from its record
# ----------------------------------------------------------------------------
"""Where each testbench samples its record, and which figures it prints.

Every deck saves the clock it runs on, so the sampling instants follow the
simulated edges. The schedules (first judged edge, levels, cycles per
conversion) are the decks' own and are given here once.
"""

import numpy as np

from ataxic_dither import measure
from ataxic_dither import trim as procedure
from ataxic_dither.measure import MeasureError, column

# ---------------------------------------------------------------- schedules

ITERATIONS = 200
MACRO_FIRST_EDGE = 34          # rising edge 35, the first after the 2 + 32 edges of reset
LOGIC_SETTLE = 40e-9           # logic outputs read this long after their edge

MAP_GAIN_LEVELS = (-0.09, -0.03, 0.03, 0.09)
MAP_GAIN_REPEAT = (0.0, -0.09) # the first level again, after a zero level as at the start
MAP_GAIN_FIRST_EDGE = 0        # edge of the first conversion's input sample

SUPPLY_LEVELS = (-0.22, -0.17, -0.09, -0.03, 0.03, 0.09, 0.17, 0.22)
SUPPLY_FIRST_EDGE = 4

RECOVERY_WINDOW = 30

CONVERSION = 12
TRIM_FIRST_SAMPLE_EDGE = 35    # conversions sample the pins in the cycles of edges 35 + 12 k
TRIM_LEVELS = tuple(round(-0.2325 + 0.031 * k, 4) for k in range(16))
TRIM_SECOND_LEVELS = (TRIM_LEVELS[5], TRIM_LEVELS[10])   # -+0.0775 V, after the code change
TRIM_CODE_FILE = "benches/trim_code.sp"
ONE_STEP_LEVEL = 0.09          # middle-branch levels for the one-step reference

SETTLING_FIRST_EDGE = 1
SETTLING_SIGNS = (-1, 1, -1, 1, 1, -1, 1, -1, -1, 1, -1, 1, -1)
SETTLING_STRETCHED = (3, 7)    # phases after the first edge that are stretched
SETTLING_REPEAT = 11           # the first judged step again, with the same history
SETTLING_STRETCH = 500e-9      # stretched phi1, long enough to settle fully
SETTLING_INPUT = 0.1261        # times G, a residue of 0.25 V
SETTLING_STEP = 0.5            # the residue moves from -0.25 V to +0.25 V and back
SETTLING_TIME = 40e-9
SETTLING_FINAL = 400e-9


def all_edges(record):
    clock = column(record, "clk")
    return measure.rising_edges(column(record, "time"), clock, 0.5 * np.max(clock))


def clock_edges(record, first, count):
    edges = all_edges(record)
    if edges.size < first + count:
        raise MeasureError(f"the record has {edges.size} clock edges, {first + count} are needed")
    return edges[first:first + count]


def held_at(record, name, edges):
    return measure.sample(column(record, "time"), column(record, name), edges - measure.HELD_LEAD)


def logic_level(record):
    return 0.5 * np.max(column(record, "clk"))


# ---------------------------------------------------------------- whole macro

def macro(record):
    edges = clock_edges(record, MACRO_FIRST_EDGE, ITERATIONS)
    time = column(record, "time")
    level = logic_level(record)
    held = held_at(record, "held", edges)
    decided = measure.decisions(held_at(record, "dec_up", edges),
                                held_at(record, "dec_dn", edges), level)
    after = edges + LOGIC_SETTLE
    strobes = measure.sample(time, column(record, "word_valid"), after) > level
    bits = [measure.sample(time, column(record, f"word{bit}"), after) for bit in range(7, -1, -1)]
    words = measure.bits_to_words(bits, level)
    seeded = measure.sample(time, column(record, "sel"), after) > level
    return measure.macro_figures(held, decided, strobes, words, seeded)


# ---------------------------------------------------------------- one-step gain

def conversion_pairs(record, first, levels):
    """Held input and first held residue of each two-iteration conversion."""
    edges = clock_edges(record, first, 2 * len(levels) + 1)
    sampled = held_at(record, "held", edges[1::2])
    residue = held_at(record, "held", edges[2::2])
    return sampled, residue


def map_gain(record):
    """Slope over the four levels, and the held residue of the repeated
    first level against the first.

    The start holds the S/H sampling zero, so the repeat follows a
    conversion of zero, and sel and the pins move on to the second level
    while its residue is held, as they do after the first. Both conversions
    of the first level then have the same history, and a start whose levels
    have not settled shows as drift between them.
    """
    levels = MAP_GAIN_LEVELS + MAP_GAIN_REPEAT
    sampled, residue = conversion_pairs(record, MAP_GAIN_FIRST_EDGE, levels)
    if np.max(np.abs(sampled)) >= 0.125:
        raise MeasureError("a map-gain level left the middle branch")
    count = len(MAP_GAIN_LEVELS)
    return {"gain": measure.slope(sampled[:count], residue[:count]),
            "repeat_uv": 1e6 * float(residue[-1] - residue[0])}


# ---------------------------------------------------------------- trim

def committed_trim_code(path=TRIM_CODE_FILE):
    with open(path) as handle:
        for line in handle:
            fields = line.replace("=", " ").split()
            if fields[:2] == [".param", "trim_code"] and len(fields) == 3:
                return int(fields[2])
    raise MeasureError(f"{path} sets no trim_code")


def trim(record, current_code=None):
    """Trim estimate from the driven conversions, against the one-step gain,
    and the code chosen with the step measured in the same run."""
    time = column(record, "time")
    level = logic_level(record)
    edges = all_edges(record)
    after = edges + LOGIC_SETTLE
    firsts = np.nonzero(measure.sample(time, column(record, "dec_first"), after) > level)[0]
    count = len(TRIM_LEVELS)
    if firsts.size < count + len(TRIM_SECOND_LEVELS):
        raise MeasureError(f"{firsts.size} conversions, {count + len(TRIM_SECOND_LEVELS)} expected")
    if firsts[count - 1] + CONVERSION > edges.size:
        raise MeasureError("the last conversion of the first code is not complete")
    if firsts[count + len(TRIM_SECOND_LEVELS) - 1] + 2 > edges.size:
        raise MeasureError("the last conversion of the second code has no held residue")

    up = measure.sample(time, column(record, "dec1"), after) > level
    down = measure.sample(time, column(record, "dec0"), after) > level
    decided = up.astype(int) - down.astype(int)

    def one_step(index, known):
        pins = float(measure.sample(time, column(record, "level"), edges[index - 1] + 49e-9)[0])
        if abs(pins - known) > 1e-3:
            raise MeasureError(f"conversion at edge {index} sampled {pins:.4f} V, not {known} V")
        return pins, held_at(record, "held", edges[[index, index + 1]])

    code = current_code if current_code is not None else committed_trim_code()
    second = procedure.second_code(code)
    conversions, sampled, residue, points = [], [], [], []
    for index, known in zip(firsts[:count], TRIM_LEVELS):
        pins, (held, first_residue) = one_step(index, known)
        conversions.append(procedure.Conversion(pins, tuple(decided[index:index + CONVERSION])))
        sampled.append(held)
        residue.append(first_residue)
        if known in TRIM_SECOND_LEVELS:
            points.append(procedure.OneStep(code, held, first_residue))
    for index, known in zip(firsts[count:], TRIM_SECOND_LEVELS):
        _, (held, first_residue) = one_step(index, known)
        points.append(procedure.OneStep(second, held, first_residue))

    sampled, residue = np.array(sampled), np.array(residue)
    middle = np.abs(sampled) < ONE_STEP_LEVEL
    gain = measure.slope(sampled[middle], residue[middle])
    fit = procedure.fit_gain(conversions)
    step = procedure.gain_step(points)
    chosen = procedure.choose_code(fit.gain, code, step)
    return {
        "gain_error_pct": 100 * abs(fit.gain - gain) / gain,
        "code": chosen,
        "code_change": chosen - code,
        "estimated_gain": fit.gain,
        "one_step_gain": gain,
        "gain_step": step,
        "predicted_gain": procedure.predicted_gain(fit.gain, chosen, code, step),
    }


# ---------------------------------------------------------------- settling

def settling(record):
    """Residue 40 ns into phi1 against the end of a stretched phi1.

    Both phases follow the same previous residue, so only the time differs.
    The error is taken against the 0.5 V change of the residue. The first
    judged step is repeated at the end, and the change of its early sample
    is printed against the same 0.5 V.
    """
    time = column(record, "time")
    residue = column(record, "residue")
    phase = column(record, "phi1")
    starts = measure.rising_edges(time, phase, 0.5 * np.max(phase))
    first = SETTLING_FIRST_EDGE
    if starts.size < first + SETTLING_REPEAT + 1:
        raise MeasureError("the record does not reach the repeated step")
    early = measure.sample(time, residue, starts[[first + 1, first + 5, first + SETTLING_REPEAT]]
                           + SETTLING_TIME)
    stretched = [first + phase for phase in SETTLING_STRETCHED]
    final = measure.sample(time, residue, starts[stretched] + SETTLING_FINAL)
    if not (final[0] > 0.2 and final[1] < -0.2):
        raise MeasureError("the stretched phases did not reach +-0.25 V")
    return {"error_pct": measure.settling_error_pct(early[:2], final, SETTLING_STEP),
            "repeat_pct": 100 * float(early[2] - early[0]) / SETTLING_STEP,
            "final_v": float(final[0])}


# ---------------------------------------------------------------- supply rejection

def supply_rejection(quiet, kicked):
    """Change of the first held residues between a quiet and a kicked run."""
    _, residue_quiet = conversion_pairs(quiet, SUPPLY_FIRST_EDGE, SUPPLY_LEVELS)
    _, residue_kicked = conversion_pairs(kicked, SUPPLY_FIRST_EDGE, SUPPLY_LEVELS)
    return {"residue_rms_mv": 1e3 * measure.rms(residue_kicked - residue_quiet)}


# ---------------------------------------------------------------- recovery

def recovery(record):
    """Residue before and after the loop is sent back to autonomous mode."""
    time = column(record, "time")
    mode = column(record, "mode")
    level = 0.5 * np.max(mode)
    falls = np.nonzero((mode[:-1] > level) & (mode[1:] <= level))[0]
    if falls.size != 1:
        raise MeasureError("the recovery record must leave driven mode exactly once")
    switch = time[falls[0]]
    edges = all_edges(record)
    before = edges[(edges < switch) & (edges > switch - 1.2e-6)]
    after = edges[edges > switch]
    if before.size < 10 or after.size < 2 * RECOVERY_WINDOW:
        raise MeasureError("the recovery record is too short around the mode change")
    driven = np.abs(held_at(record, "held", before))
    settled = np.abs(held_at(record, "held", after[RECOVERY_WINDOW:2 * RECOVERY_WINDOW]))
    return {"driven_peak_v": float(np.max(driven)), "peak_after30_v": float(np.max(settled))}


FIGURES = {
    "macro": macro,
    "settling": settling,
    "recovery": recovery,
    "trim": trim,
    "map_gain": map_gain,
    "supply_rejection": lambda kicked, quiet: supply_rejection(quiet, kicked),
}
