#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py -- parallel MOS fingers of an extraction as one device
# ==============================================================================
"""Merges the parallel fingers of Magic's extraction into one instance each.

Magic writes one transistor a gate finger, so the extracted csa_core has about
a thousand PSP instances where its schematic has twenty. Fingers with the same
model, gate, body, length and pair of source and drain nets (in either order)
become one instance of one finger's width, junction areas and perimeters
(their sums over the group divided by the count) with ng=1 and m the number of
fingers. Written as w=W ng=N instead, the kit's model would keep its outer
fringe (cfrw/ng) once for the whole device and lose most of the gate-drain
capacitance of a wide pair. A device whose four terminals are one net (a tied
dummy) is dropped, because each of its junctions is shorted. Every other line,
the wiring capacitors included, is kept as it is.

With --schematic, a merged device takes the name of the schematic device with
the same model, gate, body, length and source and drain nets, and a kit
resistor the name of the one with the same ends, model and size, so that
testbenches and the noise breakdown find them by the schematic's names. A
device with no such match, or with more than one, keeps Magic's name.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"unreadable number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_mos(words):
    """Nets, model and parameters of one extracted MOS line."""
    name, drain, gate, source, body, model, *rest = words
    parameters = OrderedDict()
    for word in rest:
        key, sign, text = word.partition("=")
        if not sign:
            raise MergeError(f"{name}: parameter {word!r} has no value")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise MergeError(f"{name}: no {key}")
    return name, drain, gate, source, body, model, parameters


def device_key(model, drain, gate, source, body, length):
    low, high = sorted((drain, source))
    return (model, gate, body, round(length * 1e9), low, high)


def resistor_key(words):
    """Key of a kit resistor line (name, two ends, substrate, model, w and l), or None."""
    if len(words) < 5 or words[0][0] not in "Xx" or words[4] not in RESISTOR_MODELS:
        return None
    parameters = dict(word.partition("=")[::2] for word in words[5:])
    if "w" not in parameters or "l" not in parameters:
        raise MergeError(f"{words[0]}: no w or l")
    ends = tuple(sorted(words[1:3]))
    return (words[4], ends, words[3], round(value(parameters["w"]) * 1e9), round(value(parameters["l"]) * 1e9))


def schematic_names(text):
    """Schematic MOS and resistor names by device key; a key held by two devices is left out."""
    names, seen = {}, set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        name, key = words[0] if words else "", resistor_key(words)
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            name, drain, gate, source, body, model, parameters = parse_mos(words)
            key = device_key(model, drain, gate, source, body, value(parameters["l"]))
        if key:
            if key in seen:
                names.pop(key, None)
            else:
                names[key] = name
            seen.add(key)
    if not seen:
        raise MergeError("no MOS device or kit resistor in the schematic")
    return names


def merge(text, names=None):
    """The netlist with its parallel fingers merged, and the counts before and after."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = OrderedDict()
    kept = []
    fingers = 0
    after_mos = False
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and any(word in MOS_MODELS for word in words) \
                and not (len(words) >= 6 and words[5] in MOS_MODELS):
            raise MergeError(f"unreadable MOS line {line!r}")
        if line.lstrip().startswith("+") and after_mos:
            raise MergeError(f"continuation of a MOS line: {line!r}")
        after_mos = len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS
        if after_mos:
            name, drain, gate, source, body, model, parameters = parse_mos(words)
            for key in ("ng", "m"):
                if value(parameters.get(key, "1")) != 1.0:
                    raise MergeError(f"{name}: {key}={parameters[key]}, where Magic writes one finger a line")
            fingers += 1
            if drain == gate == source == body:
                continue
            key = device_key(model, drain, gate, source, body, value(parameters["l"]))
            if key not in groups:
                groups[key] = {"name": (names or {}).get(key, name), "drain": drain, "source": source, "count": 0,
                               "parameters": parameters, "sums": dict.fromkeys(SUMMED, 0.0)}
                kept.append(key)
            group = groups[key]
            group["count"] += 1
            # A finger drawn the other way round brings its drain junction to
            # the group's source.
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if drain != group["drain"] else {}
            for field in SUMMED:
                if field in parameters:
                    group["sums"][swap.get(field, field)] += value(parameters[field])
        elif (names or {}).get(resistor_key(words)):
            kept.append(" ".join([names[resistor_key(words)]] + words[1:]))
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        model, gate, body = item[0], item[1], item[2]
        count = group["count"]
        parameters = OrderedDict(group["parameters"])
        for field in SUMMED:
            if field in parameters:
                unit = "p" if field in ("ad", "as") else "u"
                scale = 1e-12 if unit == "p" else 1e-6
                parameters[field] = f"{group['sums'][field] / count / scale:.6g}{unit}"
        parameters["ng"] = "1"
        parameters["m"] = str(count)
        out.append(" ".join([group["name"], group["drain"], gate, group["source"], body, model] +
                            [f"{key}={text}" for key, text in parameters.items()]))
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="netlist whose device names the merged devices take")
    arguments = parser.parse_args(argv)
    try:
        names = schematic_names(Path(arguments.schematic).read_text()) if arguments.schematic else None
        text, fingers, devices = merge(Path(arguments.source).read_text(), names)
    except (OSError, MergeError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    Path(arguments.target).write_text(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, written to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
