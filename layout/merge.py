"""Merge the parallel fingers of an extracted netlist into one device each, for simulation.

Magic extracts every finger as a transistor of its own. With capacitance-only extraction the fingers of a
device share their nets exactly, so summing their widths and junctions changes nothing electrically and
cuts the number of PSP instances by about ten.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1}


def value(text):
    number, unit = re.fullmatch(r"([-+\d.e]+?)([fpnum]?)", text.lower()).groups()
    return float(number) * SCALE[unit]


def merge(text):
    lines, devices = [], OrderedDict()
    for line in text.split("\n"):
        words = line.split()
        if not (words and words[0][0] in "Xx" and words[5:6] and words[5].startswith("sg13_")):
            lines.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        key = (model, gate, body, *sorted((drain, source)), params["l"],
               *(f"{name}={params[name]}" for name in sorted(params) if name not in SUMMED + ("l", "ng")))
        if key not in devices:
            devices[key] = {"name": words[0], "nodes": (drain, gate, source, body, model), "params": params,
                            "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            lines.append(key)
        device = devices[key]
        if drain != device["nodes"][0]:
            # a finger drawn the other way round: its drain junction is the merged source's
            params = params | {"ad": params.get("as", "0"), "as": params.get("ad", "0"),
                               "pd": params.get("ps", "0"), "ps": params.get("pd", "0")}
        for name in SUMMED:
            device["sums"][name] += value(params.get(name, "0"))
        device["fingers"] += int(value(params.get("ng", "1")))
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        device = devices[line]
        params = dict(device["params"]) | {name: f"{device['sums'][name]:.6g}" for name in SUMMED}
        params["ng"] = str(device["fingers"])
        out.append(" ".join([device["name"], *device["nodes"], *(f"{name}={text}" for name, text in params.items())]))
    return "\n".join(out)


def terminals(words):
    """A device's model and its nets as a key that ignores the order of interchangeable terminals."""
    nodes = [word for word in words[1:] if "=" not in word]
    model, nets = nodes[-1].lower(), [net.lower() for net in nodes[:-1]]
    if model.startswith("sg13_"):
        drain, gate, source, body = nets
        return model, gate, body, frozenset((drain, source))
    if model == "cap_cmim":
        return model, *nets
    return model, frozenset(nets[:2]), *nets[2:]


def rename(text, schematic):
    """Give each extracted device the schematic's name of the one device with its model and nets, so that
    noise budgets and probes read as the schematic does. A device with no such single twin keeps its name."""
    twins = {}
    for line in schematic.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx":
            twins.setdefault(terminals(words), []).append(words[0])
    used, out = set(), []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0][0] in "Xx":
            names = twins.get(terminals(words), [])
            if len(names) == 1 and names[0] not in used:
                used.add(names[0])
                words[0] = names[0]
                line = " ".join(words)
        out.append(line)
    return "\n".join(out)


if __name__ == "__main__":
    source, target, schematic = map(Path, sys.argv[1:4])
    target.write_text(rename(merge(source.read_text()), schematic.read_text()))
