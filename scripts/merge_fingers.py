"""Extracted netlist with its one-finger MOS devices merged into multi-finger devices at pre_layout=1."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unread value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]


def joined(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def device(line):
    """Name, drain, gate, source, bulk, model and parameters of a MOS line, or None for any other line."""
    words = line.split()
    if not words or not words[0][:1] in "xX" or len(words) < 6 or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise NetlistError(f"unread parameter {word!r} in {words[0]}")
        parameters[name.lower()] = value
    for name in ("w", "l", "pre_layout"):
        if name not in parameters:
            raise NetlistError(f"{words[0]} has no {name}")
    if parameters.get("ng", "1") != "1":
        raise NetlistError(f"{words[0]} has ng={parameters['ng']}, not one finger")
    if parameters.get("m", "1") != "1":
        raise NetlistError(f"{words[0]} has m={parameters['m']}")
    values = {name: number(parameters.get(name, "0")) for name in SUMMED}
    values["l"] = number(parameters["l"])
    return words[0], words[1], words[2], words[3], words[4], words[5], values


def merge(text):
    """Merged netlist text, the count of fingers read and the count of devices written.

    Fingers merge where model, gate, bulk and length agree and the drain and
    source are the same two nets in either order. Each net keeps the junction
    area and perimeter of every finger that touches it.
    """
    output, groups, order = [], {}, []
    for line in joined(text):
        found = device(line)
        if found is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, values = found
        key = (model, gate, bulk, frozenset((drain, source)), round(values["l"] * 1e12))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "l": values["l"],
                           "count": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "gate": gate, "bulk": bulk, "model": model}
            order.append(key)
            output.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        group["count"] += 1
        group["w"] += values["w"]
        group["ad"] += values["as" if swapped else "ad"]
        group["as"] += values["ad" if swapped else "as"]
        group["pd"] += values["ps" if swapped else "pd"]
        group["ps"] += values["pd" if swapped else "ps"]

    if not order:
        raise NetlistError("no sg13 MOS device in the netlist")
    lines = []
    for item in output:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        lines.append(f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
                     f"{group['model']} ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} "
                     f"ps={group['ps']:.6g} w={group['w']:.6g} l={group['l']:.6g} ng={group['count']} "
                     f"pre_layout=1")
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(lines) + "\n", fingers, len(order)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        text, fingers, devices = merge(Path(source).read_text())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(text)
    print(f"merge_fingers: {fingers} fingers merged into {devices} devices at pre_layout=1 in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
