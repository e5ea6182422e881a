#!/usr/bin/env python3
"""Merge the fingers of Magic's flat extraction into one device each, for simulation.

Magic writes every gate finger of a drawn MOS device as a device of its own, so
the tank's 19 transistors come out as about 400. Fingers that share gate, bulk,
model, length and options and join the same two diffusion nets are one device
with ng fingers: the merged line carries their total width, their count as ng,
and each diffusion net's summed area and perimeter (the kit's model takes given
areas as totals, with no adjustment for ng). A device whose drain, source and bulk
are one net (a varactor) is written as the schematic writes it (w, l, ng and its
options, without areas or pre_layout=0): its junctions are shorted, Magic gives
one of its fingers the whole net's diffusion, substrate ties included, and the
kit's rfmode=1 model with pre_layout=0 stalls ngspice's first time step in
mismatch samples. Every other line is kept as it is.
"""
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
DIFFUSION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def mos_line(words):
    """Nodes, model and parameters of an X line of a kit MOS device, or None for other lines."""
    models = [index for index, word in enumerate(words) if word in MOS_MODELS]
    if not models:
        return None
    if models[0] != 5:
        raise NetlistError(f"MOS line without four nodes: {' '.join(words)}")
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed MOS parameter {word!r} in: {' '.join(words)}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"MOS line without {key}: {' '.join(words)}")
    return {"name": words[0], "nodes": words[1:5], "model": words[5], "parameters": parameters}


def group_key(device):
    drain, gate, source, bulk = device["nodes"]
    others = tuple((key, text) for key, text in device["parameters"].items()
                   if key not in DIFFUSION + ("w", "ng", "m"))
    if device["parameters"].get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"{device['name']}: m other than 1 is not merged")
    return (device["model"], gate, bulk, frozenset((drain, source)), others)


def merged_line(devices):
    first = devices[0]
    drain, gate, source, bulk = first["nodes"]
    area = {}
    perimeter = {}
    width = 0.0
    fingers = 0
    for device in devices:
        parameters = device["parameters"]
        width += value(parameters["w"])
        fingers += int(round(value(parameters.get("ng", "1"))))
        for node, area_key, perimeter_key in ((device["nodes"][0], "ad", "pd"), (device["nodes"][2], "as", "ps")):
            area[node] = area.get(node, 0.0) + value(parameters.get(area_key, "0"))
            perimeter[node] = perimeter.get(node, 0.0) + value(parameters.get(perimeter_key, "0"))
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    if drain == source == bulk:
        words += [f"w={width:.6g}", f"ng={fingers}"]
        words += [f"{key}={text}" for key, text in first["parameters"].items()
                  if key not in DIFFUSION + ("w", "ng", "m", "pre_layout")]
        return " ".join(words)
    words += [f"ad={area[drain]:.6g}", f"pd={perimeter[drain]:.6g}", f"as={area[source]:.6g}",
              f"ps={perimeter[source]:.6g}", f"w={width:.6g}", f"ng={fingers}"]
    words += [f"{key}={text}" for key, text in first["parameters"].items()
              if key not in DIFFUSION + ("w", "ng", "m")]
    return " ".join(words)


def merge(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not expected in Magic's flat netlist")
    groups = OrderedDict()
    places = []
    for line in lines:
        words = line.split()
        device = mos_line(words) if words and words[0][:1] in "xX" else None
        if device is None:
            places.append(line)
            continue
        key = group_key(device)
        if key not in groups:
            groups[key] = []
            places.append(key)
        groups[key].append(device)
    if not groups:
        raise NetlistError("no MOS device in the netlist")
    out = []
    for place in places:
        out.append(merged_line(groups[place]) if isinstance(place, tuple) else place)
    return "\n".join(out) + "\n", sum(len(devices) for devices in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
