#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    """Lines of a SPICE netlist with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line at the start")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


class Finger:
    def __init__(self, line):
        tokens = line.split()
        positional = [token for token in tokens if "=" not in token]
        pairs = [token.split("=", 1) for token in tokens if "=" in token]
        if len(positional) != 6 or tokens[: len(positional)] != positional:
            raise NetlistError(f"unparsed device line: {line}")
        self.name, self.drain, self.gate, self.source, self.body, self.model = positional
        self.parameters = {key.lower(): text for key, text in pairs}
        for key in ("w", "l") + AREAS:
            if key not in self.parameters:
                raise NetlistError(f"no {key} on device line: {line}")
        self.copies = value(self.parameters.pop("m", "1"))
        self.areas = {key: value(self.parameters.pop(key)) for key in AREAS}

    def fixed_areas(self):
        # the kit computes its own areas when as is zero, so such a finger keeps its line
        return all(self.areas[key] > 0 for key in AREAS)

    def key(self):
        others = tuple(sorted(self.parameters.items()))
        return (self.model, self.gate, self.body, frozenset((self.drain, self.source)), others)

    def oriented(self, drain, source):
        """Areas with drain and source named as in the first finger of its group."""
        if (self.drain, self.source) == (drain, source):
            return self.areas
        return {"ad": self.areas["as"], "as": self.areas["ad"], "pd": self.areas["ps"], "ps": self.areas["pd"]}


def merged_line(group):
    """One device of the group's finger size with m copies and the mean areas of its fingers.

    The kit divides the outer gate fringe by ng, so a device of ng fingers has less gate
    capacitance than as many single fingers. Copies made with m keep each finger's own.
    """
    first = group[0]
    copies = sum(finger.copies for finger in group)
    areas = {key: 0.0 for key in AREAS}
    for finger in group:
        for key, area in finger.oriented(first.drain, first.source).items():
            areas[key] += area * finger.copies
    fields = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    fields += [f"{key}={areas[key] / copies:.6g}" for key in ("ad", "pd", "as", "ps")]
    fields += [f"{key}={text}" for key, text in first.parameters.items()]
    fields.append(f"m={copies:g}")
    return " ".join(fields)


def is_mos(line):
    tokens = [token for token in line.split() if "=" not in token]
    return line[:1].lower() == "x" and bool(set(tokens[1:]) & set(MOS_MODELS))


def merge(text):
    """Netlist text with parallel fingers merged; every other line kept as it is."""
    output = []
    groups = {}
    subcircuits = 0
    inside = False
    for line in joined_lines(text):
        lower = line.lower()
        if not line or line.startswith("*"):
            output.append(line)
        elif lower.startswith(".subckt"):
            if inside:
                raise NetlistError("nested subcircuit")
            subcircuits += 1
            inside = True
            groups = {}
            output.append(line)
        elif lower.startswith(".ends"):
            output.extend(merged_line(group) for group in groups.values())
            groups = {}
            inside = False
            output.append(line)
        elif lower.startswith(".end"):
            output.append(line)
        elif is_mos(line):
            if not inside:
                raise NetlistError(f"device outside a subcircuit: {line}")
            finger = Finger(line)
            if finger.fixed_areas():
                groups.setdefault(finger.key(), []).append(finger)
            else:
                output.append(line)
        elif lower[:1] in "crx" and len(line.split()) >= 4:
            output.append(line)
        else:
            raise NetlistError(f"unparsed line: {line}")
    if subcircuits == 0:
        raise NetlistError("no subcircuit in the netlist")
    if inside:
        raise NetlistError("subcircuit without .ends")
    return "\n".join(output) + "\n"


def device_count(text):
    return sum(1 for line in joined_lines(text) if is_mos(line))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()

    try:
        text = arguments.netlist.read_text()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(merged)
    print(f"merge_fingers: {device_count(text)} MOS fingers into {device_count(merged)} devices, {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
