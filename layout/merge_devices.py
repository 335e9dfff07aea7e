"""Merge the parallel kit MOS devices of an extracted cell into instances with m.

usage: merge_devices.py [--per-finger] EXTRACTED SCHEMATIC OUTPUT

--per-finger keeps the varactor one instance a finger, as Magic draws it, in place of one
instance a drawn rf cell.
"""

import re
import sys
from collections import OrderedDict

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TWO_TERMINAL = {"cap_cmim", "rsil", "rppd", "rhigh"}
AREAS = ("as", "ad", "ps", "pd")

# kit defaults for a device given with as=0 (sg13g2_moslv_mod.lib)
Z1, Z2, WMIN = 0.34e-6, 0.38e-6, 0.15e-6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    tokens = line.split()
    positional, params = [], OrderedDict()
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            if not key or not text:
                raise NetlistError(f"bad parameter {token!r} in {line!r}")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"node after parameters in {line!r}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"instance without nodes and model: {line!r}")
    return tokens[0], positional[:-1], positional[-1], params


def effective_areas(params, fingers=1):
    """Junction areas and perimeters as the kit's model uses them for one device."""
    if value(params.get("as", "0")) > 1e-50:
        return {key: value(params.get(key, "0")) for key in AREAS}
    width = max(value(params["w"]) / fingers, WMIN)
    if fingers % 2:
        area = width * (Z1 + (fingers - 1) / 2 * Z2)
        perimeter = 2 * (width * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)
        return {"as": area, "ad": area, "ps": perimeter, "pd": perimeter}
    return {"as": width * (2 * Z1 + max(0, (fingers - 2) / 2) * Z2),
            "ad": width * Z2 / 2 * fingers,
            "ps": 2 * (width * (2 + max(fingers - 2, 0) / 2) + 2 * Z1 + max(fingers - 2, 0) / 2 * Z2),
            "pd": (width + Z2) * fingers}


def oriented(nodes, params):
    """Drain and source in name order, with their areas, so that a flipped finger matches."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return (drain, gate, source, bulk), params
    swapped = OrderedDict(params)
    for one, other in (("as", "ad"), ("ps", "pd")):
        if one in params or other in params:
            swapped[one], swapped[other] = params.get(other, "0"), params.get(one, "0")
    return (source, gate, drain, bulk), swapped


def rf_cells(schematic_text):
    """Fingers of each RF MOS cell in the schematic, by model, length and finger width."""
    cells = {}
    for line in logical_lines(schematic_text):
        if not line.lower().startswith("x"):
            continue
        _, nodes, model, params = instance(line)
        if model.lower() in MOS and value(params.get("rfmode", "0")) == 1:
            fingers = int(value(params.get("ng", "1")))
            key = (model.lower(), value(params["l"]), round(value(params["w"]) / fingers, 12))
            if cells.get(key, fingers) != fingers:
                raise NetlistError(f"rf cells of {key} with different finger counts")
            cells[key] = fingers
    return cells


def canonical(params, leave_out=()):
    """Parameters as a sorted key, numbers compared by value."""
    items = []
    for key, text in params.items():
        if key in leave_out:
            continue
        try:
            items.append((key, round(value(text), 18)))
        except NetlistError:
            items.append((key, text.lower()))
    return tuple(sorted(items))


def device_key(model, nodes):
    """Model and nets of a device that is not merged, with a two-terminal device's ends in either order."""
    if len(nodes) <= 3 and model.lower() in TWO_TERMINAL:
        nodes = sorted(nodes[:2]) + list(nodes[2:])
    return model.lower(), tuple(nodes)


def schematic_names(schematic_text):
    """Schematic instance names of each device key, in the schematic's order."""
    names = {}
    for line in logical_lines(schematic_text):
        if line.lower().startswith("x"):
            name, nodes, model, _ = instance(line)
            if model.lower() not in MOS:
                names.setdefault(device_key(model, nodes), []).append(name)
    return names


def number(x):
    return f"{x:.6g}"


def merge(extracted_text, schematic_text, per_finger=False):
    cells = rf_cells(schematic_text)
    lines = logical_lines(extracted_text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the extracted netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the extracted netlist")

    kept, groups, dropped, others = [], OrderedDict(), 0, {}
    for line in lines:
        lead = line[:1].lower()
        if not line or lead == "*" or line.lower().startswith((".subckt", ".ends")):
            kept.append(line)
            continue
        if lead in "cr":
            tokens = line.split()
            if len(tokens) != 4:
                raise NetlistError(f"element without two nodes and a value: {line!r}")
            value(tokens[3])
            kept.append(line)
            continue
        if lead != "x":
            raise NetlistError(f"unexpected line: {line!r}")
        name, nodes, model, params = instance(line)
        if model.lower() not in MOS:
            others.setdefault(device_key(model, nodes), []).append(len(kept))
            kept.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"MOS without four nodes: {line!r}")
        if len(set(nodes)) == 1:
            dropped += 1
            continue
        if "m" in params:
            raise NetlistError(f"extracted device already carries m: {line!r}")
        nodes, params = oriented(nodes, params)
        rf = value(params.get("rfmode", "0")) == 1
        if rf:
            finger = round(value(params["w"]) / value(params.get("ng", "1")), 12)
            cell = (model.lower(), value(params["l"]), finger)
            if cell not in cells:
                raise NetlistError(f"rf device with no drawn cell in the schematic: {line!r}")
            key = ("rf", model.lower(), nodes, canonical(params, AREAS), cell)
        else:
            key = ("plain", model.lower(), nodes, canonical(params))
        groups.setdefault(key, []).append((name, model, nodes, params))

    # a device drawn as exactly the schematic's devices takes their names, so that benches can
    # probe it; one drawn as several units keeps Magic's names
    names = schematic_names(schematic_text)
    taken = {instance(line)[0].lower() for line in kept if line[:1].lower() == "x"}
    for key, places in others.items():
        wanted = names.get(key, [])
        if len(wanted) != len(places):
            continue
        for place, name in zip(places, wanted):
            old_name = kept[place].split()[0]
            if name.lower() in taken and name.lower() != old_name.lower():
                raise NetlistError(f"schematic name {name} is already an extracted instance")
            kept[place] = name + kept[place][len(old_name):]

    merged = []
    for key, members in groups.items():
        name, model, nodes, params = members[0]
        if key[0] == "plain":
            text = " ".join(f"{k}={v}" for k, v in params.items())
            count = f" m={len(members)}" if len(members) > 1 else ""
            merged.append(f"{name} {' '.join(nodes)} {model} {text}{count}")
            continue
        fingers_each = int(value(params.get("ng", "1")))
        fingers = fingers_each * len(members)
        finger = value(params["w"]) / fingers_each
        per_cell = 1 if per_finger else cells[key[4]]
        if fingers % per_cell:
            raise NetlistError(f"{fingers} fingers of {name} do not make whole cells of {per_cell}")
        count = fingers // per_cell
        totals = dict.fromkeys(AREAS, 0.0)
        for _, _, _, member in members:
            for area, amount in effective_areas(member, fingers_each).items():
                totals[area] += amount
        fields = OrderedDict(params)
        fields["w"] = number(finger * per_cell)
        fields["ng"] = str(per_cell)
        for area in AREAS:
            fields[area] = number(totals[area] / count)
        text = " ".join(f"{k}={v}" for k, v in fields.items())
        merged.append(f"{name} {' '.join(nodes)} {model} {text}" + (f" m={count}" if count > 1 else ""))

    out = []
    for line in kept:
        if line.lower().startswith(".ends"):
            out.extend(merged)
        out.append(line)
    return "\n".join(out) + "\n", dropped


def main(argv):
    per_finger = "--per-finger" in argv[1:2]
    if len(argv) != 4 + per_finger:
        sys.exit(__doc__.strip())
    extracted, schematic, output = argv[1 + per_finger:]
    try:
        with open(extracted) as stream:
            extracted_text = stream.read()
        with open(schematic) as stream:
            schematic_text = stream.read()
        text, dropped = merge(extracted_text, schematic_text, per_finger)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_devices: {error}")
    header = f"* generated by layout/merge_devices.py from {extracted}, {dropped} dummies dropped\n"
    with open(output, "w") as stream:
        stream.write(header + text)


if __name__ == "__main__":
    main(sys.argv)
