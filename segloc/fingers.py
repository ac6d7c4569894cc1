#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic extracts every finger as a device of its own, which triples the device
count of the drawn core and with it the lane's transient time. Fingers with
the same model, length, gate, bulk and channel nets are one device of the
schematic: we sum their widths, finger counts and junction areas (swapping
drain and source of a finger written the other way round) and keep every
other line, the wiring capacitances among them, as it is.
"""

import argparse
import sys
from pathlib import Path

from segloc.sim import SimulationError, spice_number

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")


def number(text):
    """A SPICE number of the netlist; a garbled one raises ValueError."""
    try:
        return spice_number(text)
    except SimulationError as error:
        raise ValueError(str(error)) from None


def parse_device(line):
    """(name, nets, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unreadable parameter {word!r} in {line!r}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    return words[0], [net.lower() for net in words[1:5]], words[5].lower(), parameters


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices removed."""
    out = []
    groups = {}
    removed = 0
    for line in text.split("\n"):
        device = parse_device(line) if line.strip() and not line.lstrip().startswith(("*", "+", ".")) else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        key = (model, parameters.get("l"), gate, bulk, frozenset((drain, source)), parameters.get("pre_layout"))
        if drain == source or key not in groups:
            entry = {"name": name, "nets": [drain, gate, source, bulk], "model": model,
                     "parameters": dict(parameters), "fingers": int(number(parameters.get("ng", "1")))}
            for field in SUMMED:
                entry[field] = number(parameters.get(field, "0"))
            if drain != source:
                groups[key] = entry
            out.append(entry)
            continue
        entry = groups[key]
        flipped = drain != entry["nets"][0]
        entry["w"] += number(parameters.get("w", "0"))
        entry["fingers"] += int(number(parameters.get("ng", "1")))
        for mine, theirs in (("as", "ad"), ("ps", "pd")):
            first, second = (theirs, mine) if flipped else (mine, theirs)
            entry[mine] += number(parameters.get(first, "0"))
            entry[theirs] += number(parameters.get(second, "0"))
        removed += 1

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        parameters = dict(item["parameters"])
        for field in SUMMED:
            parameters[field] = f"{item[field]:.6g}"
        parameters["ng"] = str(item["fingers"])
        words = [item["name"], *item["nets"], item["model"]] + [f"{key}={value}" for key, value in parameters.items()]
        lines.append(" ".join(words))
    return "\n".join(lines), removed


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args()
    text, removed = merge(arguments.source.read_text())
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(text)
    print(f"{arguments.target}: {removed} fingers merged into their devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
