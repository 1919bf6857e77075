#!/usr/bin/env python3
"""Supply nets by block for the standby bench."""

import argparse
import os
import re
import sys

SUPPLY = "VDD"

# files, top and blocks of the whole macro, each block given as the level that
# instantiates it, an instance pattern, its global net and its instance count
MACRO = {
    "files": ["slice.spice", "column.spice", "row_decoder.spice", "control.spice", "polarbias_sram.spice"],
    "top": "polarbias_sram",
    "blocks": [
        ("slice", r"xcell\d+", "VDD_ARRAY", 256),
        ("slice", r"xassist", "VDD_ASSIST", 16),
        ("column", r"xdriver", "VDD_DRIVERS", 16),
        ("column", r"xbias", "VDD_BIAS", 16),
        ("column", r"xdata", "VDD_FLOPS", 16),
        ("column", r"xsense", "VDD_SENSE", 16),
        ("polarbias_sram", r"xreference", "VDD_REFERENCE", 1),
        ("polarbias_sram", r"xcontrol", "VDD_CONTROL", 1),
        ("polarbias_sram", r"xdecoder", "VDD_DECODER", 1),
    ],
}

# nodes of the two-terminal and four-terminal elements that the levels use
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4}


class SplitError(Exception):
    pass


class Subcircuit:
    def __init__(self, name, ports, path):
        self.name = name
        self.ports = ports
        self.path = path
        self.header = []
        self.footer = []
        self.elements = []


def logical_lines(text, path):
    """Physical lines joined at their continuations, with their line numbers."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not lines or lines[-1][1] is None:
                raise SplitError(f"{path}:{number}: continuation without a line to continue")
            first, body, physical = lines[-1]
            lines[-1] = (first, body + " " + stripped[1:].strip(), physical + [line])
        elif not stripped or stripped.startswith("*"):
            lines.append((number, None, [line]))
        else:
            lines.append((number, stripped, [line]))
    return lines


def element_nodes(tokens, path, number):
    """Nodes of one element and, for an instance, the subcircuit it names."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [token for token in tokens[1:] if "=" not in token]
        if len(plain) < 2:
            raise SplitError(f"{path}:{number}: instance {tokens[0]} has no subcircuit")
        return plain[:-1], plain[-1].lower()
    if kind not in NODE_COUNTS:
        raise SplitError(f"{path}:{number}: element {tokens[0]} of an unknown kind")
    count = NODE_COUNTS[kind]
    if len(tokens) < count + 2:
        raise SplitError(f"{path}:{number}: element {tokens[0]} has too few nodes")
    return tokens[1:count + 1], None


def parse(text, path):
    """Subcircuits of one file, each with its elements as (tokens, nodes, subcircuit, lines)."""
    subcircuits = {}
    current = None
    for number, body, physical in logical_lines(text, path):
        if body is None:
            if current is not None:
                current.elements.append((None, None, None, physical))
            continue
        tokens = body.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SplitError(f"{path}:{number}: .subckt inside {current.name}")
            if len(tokens) < 3:
                raise SplitError(f"{path}:{number}: .subckt without ports")
            current = Subcircuit(tokens[1].lower(), [token for token in tokens[2:] if "=" not in token], path)
            current.header = physical
        elif keyword == ".ends":
            if current is None:
                raise SplitError(f"{path}:{number}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1].lower() != current.name:
                raise SplitError(f"{path}:{number}: .ends {tokens[1]} closes {current.name}")
            current.footer = physical
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            if current is not None:
                current.elements.append((None, None, None, physical))
        elif current is None:
            raise SplitError(f"{path}:{number}: element {tokens[0]} outside a subcircuit")
        else:
            nodes, target = element_nodes(tokens, path, number)
            current.elements.append((tokens, nodes, target, physical))
    if current is not None:
        raise SplitError(f"{path}: subcircuit {current.name} has no .ends")
    return subcircuits


def read_hierarchy(source, plan):
    """Every subcircuit of the plan's files."""
    subcircuits = {}
    for file_name in plan["files"]:
        path = os.path.join(source, file_name)
        if not os.path.isfile(path):
            raise SplitError(f"missing file: {path}")
        found = parse(open(path).read(), path)
        if not found:
            raise SplitError(f"{path} defines no subcircuit")
        subcircuits.update(found)
    for level in levels(plan) + [plan["top"]]:
        if level not in subcircuits:
            raise SplitError(f"no subcircuit {level} in {source}")
    return subcircuits


def levels(plan):
    return list(dict.fromkeys(level for level, _, _, _ in plan["blocks"]))


def rename_supply(line_nodes, net):
    return [net if node.upper() == SUPPLY else node for node in line_nodes]


def split(subcircuits, plan):
    """Rename the supply of each block's instances, and return the changed levels."""
    used = {net: 0 for _, _, net, _ in plan["blocks"]}
    changed = {}
    for level in levels(plan):
        subcircuit = subcircuits[level]
        rules = [(re.compile(pattern + r"$", re.I), net) for owner, pattern, net, _ in plan["blocks"]
                 if owner == level]
        elements = []
        for tokens, nodes, target, physical in subcircuit.elements:
            if tokens is None:
                elements.append((tokens, nodes, target, physical))
                continue
            name = tokens[0]
            matches = [net for pattern, net in rules if pattern.match(name)]
            if len(matches) > 1:
                raise SplitError(f"{level}: {name} matches more than one block")
            if not matches:
                elements.append((tokens, nodes, target, physical))
                continue
            net = matches[0]
            if not any(node.upper() == SUPPLY for node in nodes):
                raise SplitError(f"{level}: {name} of block {net} has no {SUPPLY} pin")
            renamed = [name] + rename_supply(tokens[1:1 + len(nodes)], net) + tokens[1 + len(nodes):]
            elements.append((renamed, renamed[1:1 + len(nodes)], target, [" ".join(renamed)]))
            used[net] += 1
        copy = Subcircuit(subcircuit.name, subcircuit.ports, subcircuit.path)
        copy.header = subcircuit.header
        copy.footer = subcircuit.footer
        copy.elements = elements
        changed[level] = copy
    unused = [net for net, count in used.items() if count == 0]
    if unused:
        raise SplitError("no instance found for " + ", ".join(unused))
    return changed


def is_supply(node):
    return node == SUPPLY or node.startswith(SUPPLY + "_")


def walk(subcircuits, name, nets, path, leaves, blocks):
    """Follow the supply nets down from one subcircuit, listing leaves and block instances by net."""
    for tokens, nodes, target, _ in subcircuits[name].elements:
        if tokens is None:
            continue
        where = f"{path}.{tokens[0]}" if path else tokens[0]
        for node in set(node.upper() for node in nodes):
            if node in nets or not is_supply(node):
                continue
            blocks.setdefault(node, []).append(where)
        outer = [nets.get(node.upper(), node.upper()) for node in nodes]
        if target in subcircuits:
            inner = subcircuits[target]
            if len(inner.ports) != len(nodes):
                raise SplitError(f"{where}: {len(nodes)} nodes for the {len(inner.ports)} ports of {target}")
            ports = {port.upper(): node for port, node in zip(inner.ports, outer)}
            walk(subcircuits, target, ports, where, leaves, blocks)
            continue
        for node in set(outer):
            if is_supply(node):
                leaves.setdefault(node, []).append(where)


def check(subcircuits, plan):
    """Count each block's instances from the top, and find no leaf on the plain supply."""
    top = plan["top"]
    nets = [net for _, _, net, _ in plan["blocks"]]
    leaves = {}
    blocks = {}
    ports = {port.upper(): port.upper() for port in subcircuits[top].ports}
    walk(subcircuits, top, ports, "", leaves, blocks)
    plain = leaves.pop(SUPPLY, [])
    if plain:
        shown = ", ".join(plain[:5]) + (" and more" if len(plain) > 5 else "")
        raise SplitError(f"{len(plain)} leaves left on the plain {SUPPLY}: {shown}")
    stray = sorted((set(leaves) | set(blocks)) - set(nets))
    if stray:
        raise SplitError("unknown supply nets: " + ", ".join(stray))
    empty = [net for net in nets if not leaves.get(net)]
    if empty:
        raise SplitError("no leaf on " + ", ".join(empty))
    counts = {net: len(blocks.get(net, [])) for net in nets}
    wrong = [f"{net} {counts[net]} (expected {size})" for _, _, net, size in plan["blocks"] if counts[net] != size]
    if wrong:
        raise SplitError("wrong instance counts: " + ", ".join(wrong))
    return counts


def generate(source, out, plan=MACRO):
    """Write the plan's levels with split supplies, and return each block's instance count."""
    subcircuits = read_hierarchy(source, plan)
    changed = split(subcircuits, plan)
    counts = check({**subcircuits, **changed}, plan)
    os.makedirs(out, exist_ok=True)
    for level in levels(plan):
        path = os.path.join(out, level + ".spice")
        write_level(changed[level], path)
        print(f"split_supplies: wrote {path}")
    return counts


def write_level(subcircuit, path):
    with open(path, "w") as out:
        out.write(f"* {subcircuit.name}, supply split by block\n\n")
        for line in subcircuit.header:
            out.write(line + "\n")
        for _, _, _, physical in subcircuit.elements:
            for line in physical:
                out.write(line + "\n")
        for line in subcircuit.footer:
            out.write(line + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--source", default="spice")
    parser.add_argument("--out", default="build/split")
    arguments = parser.parse_args()

    try:
        counts = generate(arguments.source, arguments.out)
    except SplitError as error:
        print(f"split_supplies: {error}", file=sys.stderr)
        return 1
    for net, count in counts.items():
        print(f"split_supplies: {net} feeds {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
