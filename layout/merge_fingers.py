# ----------------------------------------------------------------------------
# merge_fingers.py
# Extracted netlist with parallel MOS fingers merged
# ----------------------------------------------------------------------------
"""Merges the drawn fingers of each MOS device of a flat extracted netlist.

The layout draws every finger, and every dummy, as a device of its own, so
Magic's extraction of the residue stage holds 374 PSP instances where the
schematic holds about 110, and a simulation evaluates each of them at every
Newton iteration. Fingers that share model, gate, bulk, length and the
pair of diffusion nets become one instance of one finger with a multiplier
m: the finger's width, and its junction areas and perimeters averaged over
the fingers. A multi-finger device (ng) is not the same to PSP as separate
fingers, and moved the settling error of the drawn stage, so m is used. A
dummy, whose four terminals are one net, carries no current and is
dropped. Every other line, the wiring capacitors above all, is kept as it
is.

Usage: python3 layout/merge_fingers.py EXTRACTED MERGED
"""

import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (2.5u, 1.52p, 3e-6)."""
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][:1] in "xX" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
        value(parameters[key])
    if int(value(parameters.get("ng", "1"))) != 1 or value(parameters.get("m", "1")) != 1:
        raise NetlistError(f"a finger with ng or m above 1: {line}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(text):
    """The netlist text with fingers merged and dummies dropped."""
    out, groups = [], {}
    for line in logical_lines(text):
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            continue
        key = (model, gate, bulk, parameters["l"], frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate,
                           "bulk": bulk, "model": model, "parameters": parameters,
                           "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            out.append(key)
        group = groups[key]
        if value(parameters["w"]) != value(group["parameters"]["w"]):
            raise NetlistError(f"fingers of unequal width in: {line}")
        swapped = drain != group["drain"]
        for field in SUMMED:
            read = SWAPPED.get(field, field) if swapped else field
            group["sums"][field] += value(parameters[read])
        group["fingers"] += 1

    lines = []
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item]
        fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
                  group["model"]]
        fingers = group["fingers"]
        for key, text in group["parameters"].items():
            if key in SUMMED:
                text = f"{group['sums'][key] / fingers:.6g}"
            fields.append(f"{key}={text}")
        fields.append(f"m={fingers}")
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        raise NetlistError(f"{argv[1]} holds no subcircuit")
    merged = merge(text)
    with open(argv[2], "w") as handle:
        handle.write(f"* fingers merged by layout/merge_fingers.py from {argv[1]}\n")
        handle.write(merged)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (NetlistError, OSError, ValueError) as error:
        sys.exit(f"merge_fingers: {error}")
