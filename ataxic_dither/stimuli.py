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

from ataxic_dither import benches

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


def driven_stimuli(bench, first, levels, square):
    sel_steps, level_steps = conversion_schedule(first, levels)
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
    -0.25 V; the down-step likewise at first + 5 and first + 7.
    """
    first = benches.SETTLING_FIRST_EDGE
    stretched = (first + 3, first + 7)
    signs = (-1, 1, -1, 1, 1, -1, 1, -1)
    rises, falls = [], []
    time = FIRST_RISE
    for n in range(first + len(signs)):
        rises.append(time)
        high = benches.SETTLING_STRETCH if n in stretched else PERIOD / 2
        falls.append(time + high)
        time += high + PERIOD / 2
    stop = falls[-1] + 40e-9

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
# Levels 2 ns before the end of the phi1 of rising edge 39 in runs of the
# map-gain bench from zero node voltages, with the pins at zero until then.
# The settling bench takes the same levels. A deck starts from the table of
# its nearest corner, which its control block selects through start_corner.
#
# The decks find their operating point in phi1, where both comparators'
# latches are reset and only the SR latches keep a state. Started in phi2,
# each evaluating latch and its floating input nodes had no single
# solution, and where gmin stepping failed the transient fallback dropped
# every held level.

START_CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")

# Crossed conditions of ``make crossed``, read the same way from runs at
# each crossing. Their levels lie far from every locked corner's (an ff
# start at 1.08 V took slow_hot's table and read a settling error of
# 0.057 % from levels that had not settled). Their tables follow the
# locked ones, and the Makefile selects each by its index.
CROSSED_STARTS = ("fast_hot_1v08", "fast_hot_cold", "slow_cold_1v32", "typical_passives_wcs",
                  "typical_passives_bcs", "slow_cold_passives_bcs", "fast_hot_passives_wcs")

START_LEVELS = {
    "typical": {
        "supply":       1.20,
        "bias":         {"vbp": 0.63175, "vbp2": 0.61543, "vbn1": 0.39477, "vbn2": 0.38326,
                         "vbnc": 0.59144, "vbn_cmp": 0.42608, "vcmi": 0.21115, "iref": 0.38630},
        "sample_hold":  {"x1": 0.38229, "ctrl1": 0.39381, "ctrl2": 0.61748, "tail": 0.71648,
                         "z": 0.61712},
        "residue":      {"x1": 0.38194, "ctrl1": 0.39385, "ctrl2": 0.61813, "tail": 0.70795,
                         "z": 0.61771, "out": 0.59981, "summing": 0.20246},
    },
    "slow_cold": {
        "supply":       1.08,
        "bias":         {"vbp": 0.46498, "vbp2": 0.45848, "vbn1": 0.46957, "vbn2": 0.45654,
                         "vbnc": 0.66520, "vbn_cmp": 0.48148, "vcmi": 0.21505, "iref": 0.44124},
        "sample_hold":  {"x1": 0.45507, "ctrl1": 0.46810, "ctrl2": 0.45746, "tail": 0.77672,
                         "z": 0.46107},
        "residue":      {"x1": 0.45467, "ctrl1": 0.46815, "ctrl2": 0.45816, "tail": 0.77274,
                         "z": 0.46175, "out": 0.59836, "summing": 0.21098},
    },
    "slow_hot": {
        "supply":       1.08,
        "bias":         {"vbp": 0.49679, "vbp2": 0.47897, "vbn1": 0.39704, "vbn2": 0.38319,
                         "vbnc": 0.60566, "vbn_cmp": 0.44638, "vcmi": 0.22434, "iref": 0.40655},
        "sample_hold":  {"x1": 0.38138, "ctrl1": 0.39530, "ctrl2": 0.47751, "tail": 0.72916,
                         "z": 0.48171},
        "residue":      {"x1": 0.38082, "ctrl1": 0.39537, "ctrl2": 0.47841, "tail": 0.72539,
                         "z": 0.48255, "out": 0.59845, "summing": 0.22048},
    },
    "fast_hot": {
        "supply":       1.32,
        "bias":         {"vbp": 0.82792, "vbp2": 0.79925, "vbn1": 0.30632, "vbn2": 0.29478,
                         "vbnc": 0.49830, "vbn_cmp": 0.36520, "vcmi": 0.20367, "iref": 0.32406},
        "sample_hold":  {"x1": 0.29401, "ctrl1": 0.30593, "ctrl2": 0.80649, "tail": 0.61975,
                         "z": 0.80049},
        "residue":      {"x1": 0.29370, "ctrl1": 0.30596, "ctrl2": 0.80713, "tail": 0.60380,
                         "z": 0.80096, "out": 0.60176, "summing": 0.18740},
    },
    # crossed conditions (CROSSED_STARTS)
    "fast_hot_1v08": {
        "supply":       1.08,
        "bias":         {"vbp": 0.59425, "vbp2": 0.56921, "vbn1": 0.30260, "vbn2": 0.29035,
                         "vbnc": 0.48380, "vbn_cmp": 0.35889, "vcmi": 0.19375, "iref": 0.32406},
        "sample_hold":  {"x1": 0.28940, "ctrl1": 0.30179, "ctrl2": 0.56940, "tail": 0.60420,
                         "z": 0.57065},
        "residue":      {"x1": 0.28892, "ctrl1": 0.30186, "ctrl2": 0.57023, "tail": 0.59652,
                         "z": 0.57134, "out": 0.59823, "summing": 0.18590},
    },
    "fast_hot_cold": {
        "supply":       1.32,
        "bias":         {"vbp": 0.78865, "vbp2": 0.77172, "vbn1": 0.37826, "vbn2": 0.36849,
                         "vbnc": 0.56688, "vbn_cmp": 0.40014, "vcmi": 0.20208, "iref": 0.36032},
        "sample_hold":  {"x1": 0.36770, "ctrl1": 0.37762, "ctrl2": 0.77703, "tail": 0.68066,
                         "z": 0.77317},
        "residue":      {"x1": 0.36742, "ctrl1": 0.37764, "ctrl2": 0.77766, "tail": 0.66580,
                         "z": 0.77367, "out": 0.59957, "summing": 0.18693},
    },
    "slow_cold_1v32": {
        "supply":       1.32,
        "bias":         {"vbp": 0.69765, "vbp2": 0.68755, "vbn1": 0.47359, "vbn2": 0.46121,
                         "vbnc": 0.68807, "vbn_cmp": 0.48785, "vcmi": 0.23214, "iref": 0.44124},
        "sample_hold":  {"x1": 0.46040, "ctrl1": 0.47274, "ctrl2": 0.69087, "tail": 0.80053,
                         "z": 0.68903},
        "residue":      {"x1": 0.46018, "ctrl1": 0.47276, "ctrl2": 0.69129, "tail": 0.79110,
                         "z": 0.68941, "out": 0.60042, "summing": 0.22254},
    },
    "typical_passives_wcs": {
        "supply":       1.20,
        "bias":         {"vbp": 0.63174, "vbp2": 0.61358, "vbn1": 0.39357, "vbn2": 0.38326,
                         "vbnc": 0.61175, "vbn_cmp": 0.42609, "vcmi": 0.23194, "iref": 0.38630},
        "sample_hold":  {"x1": 0.38219, "ctrl1": 0.39252, "ctrl2": 0.61578, "tail": 0.73687,
                         "z": 0.61547},
        "residue":      {"x1": 0.38184, "ctrl1": 0.39255, "ctrl2": 0.61642, "tail": 0.72891,
                         "z": 0.61605, "out": 0.60017, "summing": 0.22383},
    },
    "typical_passives_bcs": {
        "supply":       1.20,
        "bias":         {"vbp": 0.63175, "vbp2": 0.61740, "vbn1": 0.39616, "vbn2": 0.38326,
                         "vbnc": 0.57107, "vbn_cmp": 0.42608, "vcmi": 0.19031, "iref": 0.38630},
        "sample_hold":  {"x1": 0.38239, "ctrl1": 0.39528, "ctrl2": 0.61931, "tail": 0.69606,
                         "z": 0.61889},
        "residue":      {"x1": 0.38204, "ctrl1": 0.39532, "ctrl2": 0.61996, "tail": 0.68688,
                         "z": 0.61947, "out": 0.59938, "summing": 0.18094},
    },
    "slow_cold_passives_bcs": {
        "supply":       1.08,
        "bias":         {"vbp": 0.46499, "vbp2": 0.46161, "vbn1": 0.47153, "vbn2": 0.45653,
                         "vbnc": 0.62823, "vbn_cmp": 0.48147, "vcmi": 0.17650, "iref": 0.44124},
        "sample_hold":  {"x1": 0.45536, "ctrl1": 0.47034, "ctrl2": 0.46011, "tail": 0.73912,
                         "z": 0.46365},
        "residue":      {"x1": 0.45494, "ctrl1": 0.47040, "ctrl2": 0.46085, "tail": 0.73444,
                         "z": 0.46437, "out": 0.59773, "summing": 0.17170},
    },
    "fast_hot_passives_wcs": {
        "supply":       1.32,
        "bias":         {"vbp": 0.82790, "vbp2": 0.79440, "vbn1": 0.30259, "vbn2": 0.29479,
                         "vbnc": 0.54252, "vbn_cmp": 0.36521, "vcmi": 0.24823, "iref": 0.32406},
        "sample_hold":  {"x1": 0.29385, "ctrl1": 0.30202, "ctrl2": 0.80149, "tail": 0.66349,
                         "z": 0.79600},
        "residue":      {"x1": 0.29345, "ctrl1": 0.30205, "ctrl2": 0.80223, "tail": 0.64961,
                         "z": 0.79660, "out": 0.60270, "summing": 0.23412},
    },
}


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


# The residue stage is drawn, and its flat extraction replaces the
# schematic in every deck, so its inner nets are named x1_n for x1/n.
DRAWN = ("xres",)


def deck_name(node):
    """A schematic node path as the deck names it after extraction."""
    fields = node.split(".")
    for index, instance in enumerate(fields[:-1]):
        if instance in DRAWN:
            return ".".join(fields[:index + 1] + ["_".join(fields[index + 1:])])
    return node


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
    """Pins of the trim bench: one level for each 12-iteration conversion."""
    steps = [(0.0, benches.TRIM_LEVELS[0])]
    for k, value in enumerate(benches.TRIM_LEVELS[1:], start=1):
        sample_edge = benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * k
        steps.append((change(sample_edge - benches.CONVERSION // 2), value))
    stop = rise(benches.TRIM_FIRST_SAMPLE_EDGE + benches.CONVERSION * len(benches.TRIM_LEVELS) + 1)
    inputs = steps_to_pwl(steps)
    parts = [
        "* " + "-" * 76,
        "* trim_stimuli.sp",
        "* Driven input levels of the trim bench",
        "* " + "-" * 76,
        "",
        "* Generated by python3 -m ataxic_dither.stimuli; do not edit.",
        f".param release = {RELEASE * 1e9:.4f}n",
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
        lambda: driven_stimuli("map_gain", benches.MAP_GAIN_FIRST_EDGE, benches.MAP_GAIN_LEVELS, False),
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
