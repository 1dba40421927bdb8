"""Resistive extraction of the core with the wire resistance of one group of nets kept and every other net's shorted."""

import argparse
import sys
from pathlib import Path

import numpy as np

# Nets absent here fall in "others". "all" keeps every wire resistor and
# "none" shorts every one.
GROUPS = {
    "tank": ("tp", "tn", "lp", "ln"),
    "gates": ("e", "eb"),
    "tail": ("source", "tail"),
    "mirror": ("bias", "ptat"),
    "supply": ("vdd", "vss"),
}
VARIANTS = ("all", "none", *GROUPS, "others")
WIRE = "rw"

CONFIG = """\
# Scratch configuration written by scripts/rc_groups.py, outside CI
include = "signoff/scupl.limits.toml"

[library]
cells = ["scupl_bias", "scupl_shaper", "scupl_core"]
schematic = "design/{{cell}}.sp"

[[cell]]
name = "scupl_core"
layout = "build/gds/scupl_core.gds"
extracted = "{netlist}"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e12"

[[bench]]
name = "tx_short"
deck = "benches/tx_short.sp"
post = "python3 benches/tx_post.py tx_short"
minutes = 240
"""


class NetlistError(ValueError):
    pass


def net(node):
    """Net of a node, the name before Magic's '__' piece suffix."""
    return node.split("__", 1)[0]


def group_of(name):
    for group, nets in GROUPS.items():
        if name in nets:
            return group
    return "others"


def kept(variant, name):
    if variant == "all":
        return True
    if variant == "none":
        return False
    return group_of(name) == variant


def node_span(words):
    """Index range of the nodes of an element line."""
    kind = words[0][0].lower()
    if kind in "rc":
        if len(words) < 4:
            raise NetlistError(f"{words[0]} has {len(words) - 1} fields, not two nodes and a value")
        return 1, 3
    if kind == "x":
        plain = [index for index, word in enumerate(words) if "=" not in word]
        if len(plain) < 3:
            raise NetlistError(f"{words[0]} has no nodes and model")
        return 1, plain[-1]
    raise NetlistError(f"element {words[0]} is of no kind that Magic writes here")


def variant(text, name):
    """Netlist text with the wire resistors of variant name kept, and counts of kept and shorted resistors."""
    if name not in VARIANTS:
        raise NetlistError(f"unknown variant {name!r}, one of {', '.join(VARIANTS)}")
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends line")

    output, kept_count, shorted_count, dropped = [], 0, 0, 0
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        lowered = line.lower()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if not words or line.startswith("*") or lowered.startswith((".subckt", ".ends")):
            inside = inside or lowered.startswith(".subckt")
            output.append(line)
            continue
        if line.startswith("."):
            raise NetlistError(f"line {number}: unread control line {words[0]}")
        if not inside:
            raise NetlistError(f"line {number}: element outside the .subckt")
        try:
            start, end = node_span(words)
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        nodes = words[start:end]

        if words[0].lower().startswith(WIRE):
            if net(nodes[0]) != net(nodes[1]):
                raise NetlistError(f"line {number}: wire resistor {words[0]} joins {nodes[0]} and {nodes[1]}")
            if kept(name, net(nodes[0])):
                kept_count += 1
                output.append(line)
            else:
                shorted_count += 1
            continue

        renamed = [node if kept(name, net(node)) else net(node) for node in nodes]
        if words[0][0].lower() == "c" and renamed[0] == renamed[1]:
            dropped += 1
            continue
        output.append(" ".join(words[:start] + renamed + words[end:]))

    if kept_count + shorted_count == 0:
        raise NetlistError("no wire resistor found, not a resistive extraction")
    return "\n".join(output) + "\n", kept_count, shorted_count, dropped


def terminals(text, spec):
    """Nodes of the device terminals that spec names, "MODEL" or "MODEL:INDEX,INDEX" with 0 the first node."""
    model, _, indices = spec.partition(":")
    try:
        wanted = {int(index) for index in indices.split(",")} if indices else None
    except ValueError:
        raise NetlistError(f"unread terminal list in {spec!r}") from None
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        start, end = node_span(words)
        if words[end] != model:
            continue
        nodes.update(node for index, node in enumerate(words[start:end]) if wanted is None or index in wanted)
    return nodes


def resistance(text, name, first, second):
    """Wire resistance of net name between two sets of its device terminals, each set joined."""
    pieces = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(WIRE) and net(words[1]) == name:
            pieces.append((words[1], words[2], float(words[3])))
    if not pieces:
        raise NetlistError(f"net {name} has no wire resistor")
    own = {node for a, b, _ in pieces for node in (a, b)}
    ends = [terminals(text, spec) & own for spec in (first, second)]
    for spec, found in zip((first, second), ends):
        if not found:
            raise NetlistError(f"no {spec} terminal on a piece of {name}")
    if ends[0] & ends[1]:
        raise NetlistError(f"{first} and {second} share a piece of {name}")

    label = {node: ("first" if node in ends[0] else "second" if node in ends[1] else node) for node in own}
    order = {node: index for index, node in enumerate(sorted(set(label.values())))}
    conductance = np.zeros((len(order), len(order)))
    for a, b, value in pieces:
        i, j = order[label[a]], order[label[b]]
        if i != j:
            conductance[[i, j], [i, j]] += 1 / value
            conductance[i, j] -= 1 / value
            conductance[j, i] -= 1 / value
    # the second set is the reference node
    inner = [index for index in range(len(order)) if index != order["second"]]
    try:
        impedance = np.linalg.inv(conductance[np.ix_(inner, inner)])
    except np.linalg.LinAlgError:
        raise NetlistError(f"{first} and {second} are not joined through {name}") from None
    result = impedance[inner.index(order["first"]), inner.index(order["first"])]
    if not np.isfinite(result) or result <= 0:
        raise NetlistError(f"{first} and {second} are not joined through {name}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="core extracted with parasitics rc")
    parser.add_argument("folder", type=Path, nargs="?", help="where each variant's netlist and configuration go")
    parser.add_argument("--variant", action="append", choices=VARIANTS,
                        help="variants to write, every one if none is given")
    parser.add_argument("--between", nargs=3, action="append", metavar=("NET", "FROM", "TO"),
                        help="print the wire resistance of NET between two sets of device terminals, "
                             "each MODEL or MODEL:INDEX,INDEX")
    arguments = parser.parse_args(argv)
    try:
        text = arguments.netlist.read_text()
    except OSError as error:
        print(f"rc_groups: cannot read {arguments.netlist}: {error.strerror}", file=sys.stderr)
        return 2

    for name, first, second in arguments.between or []:
        try:
            value = resistance(text, name, first, second)
        except NetlistError as error:
            print(f"rc_groups: {arguments.netlist}: {error}", file=sys.stderr)
            return 1
        print(f"{name} from {first} to {second}: {value:.3f} ohm")
    if arguments.folder is None:
        if not arguments.between:
            print("rc_groups: give a folder for the variants or a --between", file=sys.stderr)
            return 2
        return 0

    arguments.folder.mkdir(parents=True, exist_ok=True)
    for name in arguments.variant or VARIANTS:
        try:
            netlist, kept_count, shorted_count, dropped = variant(text, name)
        except NetlistError as error:
            print(f"rc_groups: {arguments.netlist}: {error}", file=sys.stderr)
            return 1
        path = arguments.folder / f"scupl_core.{name}.spice"
        path.write_text(netlist)
        (arguments.folder / f"{name}.toml").write_text(CONFIG.format(netlist=path))
        print(f"{name}: {kept_count} wire resistors kept, {shorted_count} shorted, "
              f"{dropped} capacitors within one net dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
