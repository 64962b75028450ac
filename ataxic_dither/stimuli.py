# ----------------------------------------------------------------------------
# stimuli.py
# Piecewise-linear sources of the driven testbenches
# ----------------------------------------------------------------------------
"""Writes the sel, input and supply-square sources of the driven benches,
and the settled levels that they start from.

``python3 -m ataxic_dither.stimuli`` rewrites benches/include/*_stimuli.sp
and *_start.sp, which are committed. The clock of those benches is
``pulse(vdd 0 0 0.2n 0.2n 49.8n 100n)``, so rising edge n is at
50 ns + n x 100 ns. It is high at time zero, so the operating point is found
in phi1, and falls at once. sel and the pins change 20 ns into phi2 and stay
steady through the phi1 that uses them.
"""

import sys

from ataxic_dither import benches, start_levels
from ataxic_dither.start_levels import deck_name

PERIOD = 100e-9
FIRST_RISE = 50e-9
CHANGE_DELAY = 70e-9          # after a rising edge: 20 ns into phi2
EDGE = 0.2e-9
RELEASE = 1e-6                # rst_n release in the benches that run the logic
SQUARE_PERIOD = 1 / 37e6
SQUARE_EDGE = 1e-9
SELECT_DELAY = 3e-9           # reference selects follow phi1 as the ADC's gating does
SELECT_EARLY = 0.5e-9


def rise(n):
    return FIRST_RISE + n * PERIOD


def change(n):
    """Instant at which a level meant for the phi1 after edge n+1 is set."""
    return rise(n) + CHANGE_DELAY


def conversion_schedule(first, levels):
    """sel and differential input as (time, value) steps.

    Conversion k samples the pins in the cycle of edge first + 2k and the
    residue in the next one. sel and the pins are high and at zero before.
    """
    sel = [(0.0, 1)]
    level = [(0.0, 0.0)]
    for k, value in enumerate(levels):
        sample_edge = first + 2 * k
        level.append((change(sample_edge - 1), value))
        if k:
            sel.append((change(sample_edge - 1), 1))
        sel.append((change(sample_edge), 0))
    return sel, level


def stop_time(first, levels):
    return rise(first + 2 * len(levels)) + 5e-9


def steps_to_pwl(steps, ramp=EDGE):
    """PWL points from (time, value) steps, each with a linear ramp."""
    points = [(0.0, steps[0][1])]
    current = steps[0][1]
    for time, value in steps[1:]:
        if value == current:
            continue
        if time > points[-1][0]:
            points.append((time, current))
        points.append((time + ramp, value))
        current = value
    return points


def square_points(first, levels):
    """The 37 MHz square, -1 or +1, moved a further eighth of its period
    against the clock at each successive level."""
    windows = []
    for k in range(len(levels)):
        start = 0.0 if k == 0 else change(first + 2 * k - 1)
        end = stop_time(first, levels) if k == len(levels) - 1 else change(first + 2 * k + 1)
        anchor = rise(first + 2 * k) + k * SQUARE_PERIOD / 8
        windows.append((start, end, anchor))

    points = []
    for start, end, anchor in windows:
        cycle = int((start - anchor) // SQUARE_PERIOD) - 1
        while True:
            base = anchor + cycle * SQUARE_PERIOD
            corners = [(base, -1), (base + SQUARE_EDGE, 1),
                       (base + SQUARE_PERIOD / 2, 1),
                       (base + SQUARE_PERIOD / 2 + SQUARE_EDGE, -1)]
            for time, value in corners:
                if start < time < end and (not points or time > points[-1][0] + 1e-12):
                    points.append((time, value))
            if base > end:
                break
            cycle += 1

    # The supply stays at its mean until the square's first edge, so the
    # operating point is found at the supply of the settled levels.
    first_edge = next(index for index, ((_, before), (_, after))
                      in enumerate(zip(points, points[1:])) if before != after)
    return [(0.0, 0)] + [(time, 0) for time, _ in points[:first_edge + 1]] + points[first_edge + 1:]


def square_value(time, anchor):
    phase = (time - anchor) % SQUARE_PERIOD
    if phase < SQUARE_EDGE:
        return -1 + 2 * phase / SQUARE_EDGE
    if phase < SQUARE_PERIOD / 2:
        return 1
    if phase < SQUARE_PERIOD / 2 + SQUARE_EDGE:
        return 1 - 2 * (phase - SQUARE_PERIOD / 2) / SQUARE_EDGE
    return -1


def logic_high(value):
    return "vdd_digital" if value else "0"


def logic_low(value):
    return "0" if value else "vdd_digital"


def positive_side(level):
    return f"0.6{level / 2:+.6f}"


def negative_side(level):
    return f"0.6{-level / 2:+.6f}"


def format_pwl(name, nodes, points, expression):
    lines = [f"{name} {nodes} pwl("]
    for time, value in points:
        lines.append(f"+ {time * 1e9:.4f}n {{{expression(value)}}}")
    lines.append("+ )")
    return "\n".join(lines)


def driven_stimuli(bench, first, levels, square, following=None):
    """following: a level that sel and the pins move to while the last
    residue is held, as they do after every other conversion; the run
    stops before its conversion."""
    scheduled = levels if following is None else levels + (following,)
    sel_steps, level_steps = conversion_schedule(first, scheduled)
    sel = steps_to_pwl(sel_steps)
    inputs = steps_to_pwl(level_steps)
    stop = stop_time(first, levels)
    parts = [
        "* " + "-" * 76,
        f"* {bench}_stimuli.sp",
        f"* sel, inputs{' and supply square' if square else ''} of the {bench.replace('_', '-')} bench",
        "* " + "-" * 76,
        "",
        "* Generated by python3 -m ataxic_dither.stimuli; do not edit.",
        f".csparam stop_time = {stop * 1e9:.4f}n",
        "",
        format_pwl("vsel", "sel_source 0", sel, logic_high),
        "",
        format_pwl("vinp", "inp_source 0", inputs, positive_side),
        "",
        format_pwl("vinn", "inn_source 0", inputs, negative_side),
    ]
    if square:
        parts += ["", format_pwl("vsquare", "avdd_source avdd_dc", square_points(first, levels),
                                 lambda v: f"{v:.4f}*square_amplitude/2")]
    return "\n".join(parts) + "\n"


def settling_stimuli():
    """Clock and input of the settling bench, with mid selected throughout.

    From SETTLING_FIRST_EDGE on, the residue alternates between -0.25 V and
    +0.25 V. The up-step is measured in the normal phase of edge first + 1
    and settled in the stretched phase of edge first + 3, both preceded by
    -0.25 V; the down-step likewise at first + 5 and first + 7. The up-step
    is measured again at first + 11 and, like the first, while the input
    of the next phase steps to -0.1261 V, which reaches the amplifying stage
    through the open sampling switches (27 uV at slow_cold). The run stops
    after that sample.
    """
    first = benches.SETTLING_FIRST_EDGE
    stretched = [first + phase for phase in benches.SETTLING_STRETCHED]
    signs = benches.SETTLING_SIGNS
    rises, falls = [], []
    time = FIRST_RISE
    for n in range(first + len(signs)):
        rises.append(time)
        high = benches.SETTLING_STRETCH if n in stretched else PERIOD / 2
        falls.append(time + high)
        time += high + PERIOD / 2
    stop = falls[first + benches.SETTLING_REPEAT] + 40e-9

    # phi1 with mid selected at the operating point, ended at once
    clock = [(0.0, 1), (0.0, 0)]
    for rise_time, fall_time in zip(rises, falls):
        clock += [(rise_time, 1), (fall_time, 0)]
    mid = [(0.0, 1), (0.0, 0)]
    for rise_time, fall_time in zip(rises, falls):
        mid += [(rise_time + SELECT_DELAY, 1), (fall_time - SELECT_EARLY, 0)]

    # the input of the phase at edge n is sampled in the phi2 before it
    level = [(0.0, 0.0)]
    for k, sign in enumerate(signs):
        level.append((rises[first + k - 1] + 10e-9, sign * benches.SETTLING_INPUT))

    parts = [
        "* " + "-" * 76,
        "* settling_stimuli.sp",
        "* Clock, input and selects of the settling bench",
        "* " + "-" * 76,
        "",
        "* Generated by python3 -m ataxic_dither.stimuli; do not edit.",
        f".csparam stop_time = {stop * 1e9:.4f}n",
        "",
        format_pwl("vclk", "clk_source 0", steps_to_pwl(clock), logic_high),
        "",
        format_pwl("vmid", "mid_source 0", steps_to_pwl(mid), logic_high),
        "",
        format_pwl("vmidb", "midb_source 0", steps_to_pwl(mid), logic_low),
        "",
        format_pwl("vshp", "shp_source 0", steps_to_pwl(level), positive_side),
        "",
        format_pwl("vshn", "shn_source 0", steps_to_pwl(level), negative_side),
    ]
    return "\n".join(parts) + "\n"


# ---------------------------------------------------------------- settled start
# The decks find their operating point in phi1, where both comparators'
# latches are reset and only the SR latches keep a state. Started in phi2,
# each evaluating latch and its floating input nodes had no single
# solution, and where gmin stepping failed the transient fallback dropped
# every held level. The levels themselves are read from runs of the
# circuits (ataxic_dither/start_levels.py, make start-tables). A deck
# starts from the table of its nearest locked corner, which its control
# block selects through start_corner; a crossing of make crossed names its
# own table by its index.

START_CORNERS = start_levels.CORNERS
CROSSED_STARTS = start_levels.CROSSINGS
START_LEVELS = start_levels.load_table()


def ota_start(levels, bias, path):
    """An OTA at the end of phi1: stage-1 refresh pair a on its references,
    pair b joined to the sense caps, the stage-2 pair on its references."""
    nodes = [(f"{path}.{name}", levels["x1"]) for name in ("x1p", "x1n", "xcc.rzp", "xcc.rzn")]
    nodes += [(f"{path}.ctrl1", levels["ctrl1"]), (f"{path}.ctrl2", levels["ctrl2"]),
              (f"{path}.xcore.tail", levels["tail"]), (f"{path}.xcore.z", levels["z"])]

    low = {"rap": bias["vbn2"], "ran": bias["vbn2"], "rca": bias["vbn1"],
           "rbp": levels["x1"], "rbn": levels["x1"], "rcb": levels["ctrl1"]}
    nodes += [(f"{path}.xcm1.{name}", level) for name, level in low.items()]
    nodes += [(f"{path}.xcm2.rc", bias["vbp2"])]
    return nodes


def start_nodes(levels, top):
    """(node, level) of the settled phi1 state at one corner."""
    bias = levels["bias"]
    sample_hold, residue, adc = f"{top}xsh", f"{top}xres", f"{top}xadc"
    nodes = [(f"{top}{name}", level) for name, level in bias.items() if name != "iref"]
    nodes += [("iref", bias["iref"])]
    nodes += [("vrefp", 0.85), ("vrefn", 0.35), ("vcm", 0.6)]

    # S/H sampling, outputs shorted
    nodes += ota_start(levels["sample_hold"], bias, f"{sample_hold}.xota")
    nodes += [(f"{sample_hold}.sum{side}", bias["vcmi"]) for side in "pn"]

    # Residue stage amplifying. Its summing nodes float, so its outputs are
    # held through the Cf plates as well, or the OTA's offset would take them
    # to a rail in a mismatch sample.
    nodes += ota_start(levels["residue"], bias, f"{residue}.xota")
    for side in "pn":
        nodes += [(f"{residue}.sum{side}", levels["residue"]["summing"])]
        nodes += [(f"{residue}.cf{side}", levels["residue"]["out"])]

    # both comparators' SR latches on a middle decision
    nodes += [(f"{adc}.up_q", 0.0), (f"{adc}.up_qb", levels["supply"]),
              (f"{adc}.dn_q", 0.0), (f"{adc}.dn_qb", levels["supply"])]
    return nodes


def settled_start(bench, top):
    """.ic lines of the settled phi1 state for each corner.

    top: path of the macro's top level in the deck, 'xdut.' or ''.
    """
    parts = [
        "* " + "-" * 76,
        f"* {bench}_start.sp",
        f"* Settled initial levels of the {bench.replace('_', '-')} benches",
        "* " + "-" * 76,
        "",
        "* Generated by python3 -m ataxic_dither.stimuli; do not edit.",
        "* The deck picks the table of its nearest locked corner; a run at a",
        "* crossed condition names its own with --at start_table=N.",
        ".param start_corner = 0",
        ".param start_table = -1",
        ".csparam start_table_index = {start_table}",
    ]
    for index, corner in enumerate(START_CORNERS + CROSSED_STARTS):
        keyword = ".if" if index == 0 else ".elseif"
        parts += ["", f"* {corner.replace('_', ' ')}", f"{keyword} (start_corner == {index})"]
        parts += [f".ic v({deck_name(node)}) = {level:.5f}"
                  for node, level in start_nodes(START_LEVELS[corner], top)]
    parts.append(".endif")
    return "\n".join(parts) + "\n"


def trim_stimuli():
    """Pins of the trim bench: one level for each 12-iteration conversion,
    then the second code's levels, and the instant at which the trim pins
    change to the second code."""
    levels = benches.TRIM_LEVELS + benches.TRIM_SECOND_LEVELS
    steps = [(0.0, levels[0])]
    for k, value in enumerate(levels[1:], start=1):
        sample_edge = benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * k
        steps.append((change(sample_edge - benches.CONVERSION // 2), value))

    # The pins change in the phi2 after the last judged decision of the
    # last first-code conversion, so the residue stage samples the next
    # conversion's input on the second code.
    second = benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * len(benches.TRIM_LEVELS)
    switch = change(second - 1)

    # The last conversion runs only until its first residue is held.
    stop = rise(second + benches.CONVERSION * (len(benches.TRIM_SECOND_LEVELS) - 1) + 2)
    inputs = steps_to_pwl(steps)
    parts = [
        "* " + "-" * 76,
        "* trim_stimuli.sp",
        "* Driven input levels of the trim bench",
        "* " + "-" * 76,
        "",
        "* Generated by python3 -m ataxic_dither.stimuli; do not edit.",
        f".param release = {RELEASE * 1e9:.4f}n",
        f".param trim_switch = {(switch + RELEASE) * 1e9:.4f}n",
        f".csparam stop_time = {(stop + 60e-9 + RELEASE) * 1e9:.4f}n",
        "",
        format_pwl("vinp", "inp_source 0", [(t + RELEASE if t else 0.0, v) for t, v in inputs],
                   positive_side),
        "",
        format_pwl("vinn", "inn_source 0", [(t + RELEASE if t else 0.0, v) for t, v in inputs],
                   negative_side),
    ]
    return "\n".join(parts) + "\n"


OUTPUTS = {
    "benches/include/trim_stimuli.sp": trim_stimuli,
    "benches/include/settling_stimuli.sp": settling_stimuli,
    "benches/include/map_gain_stimuli.sp":
        lambda: driven_stimuli("map_gain", benches.MAP_GAIN_FIRST_EDGE,
                               benches.MAP_GAIN_LEVELS + benches.MAP_GAIN_REPEAT, False,
                               benches.MAP_GAIN_LEVELS[1]),
    "benches/include/supply_rejection_stimuli.sp":
        lambda: driven_stimuli("supply_rejection", benches.SUPPLY_FIRST_EDGE, benches.SUPPLY_LEVELS, True),
    "benches/include/macro_start.sp": lambda: settled_start("macro", "xdut."),
    "benches/include/settling_start.sp": lambda: settled_start("settling", ""),
}


def main():
    for path, make in OUTPUTS.items():
        with open(path, "w") as handle:
            handle.write(make())
    return 0


if __name__ == "__main__":
    sys.exit(main())
