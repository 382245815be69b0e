#!/usr/bin/env python3
"""Compares two xschem netlists of one leaf, device by device."""
import argparse
import sys

GLOBAL_NETS = {"0", "gnd", "GND"}
NET_COUNTS = {"C": 2, "R": 2, "L": 2, "D": 2, "V": 2, "I": 2, "M": 4, "Q": 3}


class NetlistError(Exception):
    pass


def logical_lines(path):
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        elif line:
            lines.append((number, line))
    return lines


def split_device(path, number, line):
    tokens = line.split()
    name = tokens[0]
    positional = [t for t in tokens[1:] if "=" not in t]
    parameters = [t for t in tokens[1:] if "=" in t]
    if tokens[1:len(positional) + 1] != positional:
        raise NetlistError(f"{path}:{number}: parameter before a node in {name}")
    kind = name[0].upper()
    if kind == "X":
        count = len(positional) - 1
    elif kind in NET_COUNTS:
        count = NET_COUNTS[kind]
    else:
        raise NetlistError(f"{path}:{number}: unknown device {name}")
    if count < 1 or len(positional) <= count:
        raise NetlistError(f"{path}:{number}: too few fields in {name}")
    return dict(nets=positional[:count], rest=positional[count:] + sorted(parameters))


def read_netlist(path):
    subckt, devices, directions, others = None, {}, {}, []
    ended = False
    for number, line in logical_lines(path):
        lower = line.lower()
        if lower.startswith("*.pininfo"):
            for item in line.split()[1:]:
                port, _, direction = item.rpartition(":")
                directions[port] = direction
        elif line.startswith("*"):
            continue
        elif lower.startswith(".subckt"):
            if subckt is not None:
                raise NetlistError(f"{path}:{number}: more than one .subckt")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            subckt = dict(name=tokens[1], ports=[t for t in tokens[2:] if "=" not in t],
                          parameters=sorted(t for t in tokens[2:] if "=" in t))
        elif lower.startswith(".ends"):
            ended = True
        elif line.startswith("."):
            others.append(line)
        else:
            if subckt is None or ended:
                raise NetlistError(f"{path}:{number}: device outside the .subckt")
            name = line.split()[0]
            if name in devices:
                raise NetlistError(f"{path}:{number}: device {name} twice")
            devices[name] = split_device(path, number, line)
    if subckt is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: no .ends")
    return dict(subckt=subckt, devices=devices, directions=directions, others=sorted(others))


def compare(before, after):
    """Differences, renamed internal nets and port direction notes. No differences means the same circuit."""
    differences, notes = [], []
    old, new = before["subckt"], after["subckt"]
    if old["name"] != new["name"]:
        differences.append(f"subckt name {old['name']} -> {new['name']}")
    if old["ports"] != new["ports"]:
        differences.append(f"ports {' '.join(old['ports'])} -> {' '.join(new['ports'])}")
    if old["parameters"] != new["parameters"]:
        differences.append(f"subckt parameters {old['parameters']} -> {new['parameters']}")
    if before["others"] != after["others"]:
        differences.append("dot lines differ")

    for name in sorted(set(before["devices"]) - set(after["devices"])):
        differences.append(f"{name} only before")
    for name in sorted(set(after["devices"]) - set(before["devices"])):
        differences.append(f"{name} only after")

    # Ports and global nets keep their names, and every internal net maps one to one.
    fixed = set(old["ports"]) | GLOBAL_NETS
    forward, backward = {}, {}
    for name in sorted(set(before["devices"]) & set(after["devices"])):
        first, second = before["devices"][name], after["devices"][name]
        if first["rest"] != second["rest"]:
            differences.append(f"{name}: {' '.join(first['rest'])} -> {' '.join(second['rest'])}")
        if len(first["nets"]) != len(second["nets"]):
            differences.append(f"{name}: {len(first['nets'])} nodes -> {len(second['nets'])}")
            continue
        for pin, (net, other) in enumerate(zip(first["nets"], second["nets"]), 1):
            if net in fixed or other in fixed:
                if net != other:
                    differences.append(f"{name} node {pin}: {net} -> {other}")
                continue
            mapped, source = forward.setdefault(net, other), backward.setdefault(other, net)
            if mapped != other:
                differences.append(f"{name} node {pin}: {net} -> {other}, elsewhere {net} -> {mapped}")
            elif source != net:
                differences.append(f"{name} node {pin}: {net} -> {other}, elsewhere {source} -> {other}")
    renamed = sorted((net, other) for net, other in forward.items() if net != other)

    for port in old["ports"]:
        first, second = before["directions"].get(port), after["directions"].get(port)
        if first != second:
            notes.append(f"{port} {first or '-'} -> {second or '-'}")
    return differences, renamed, notes


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--allow-renames", action="store_true", help="accept renamed internal nets")
    options = parser.parse_args(argv[1:])
    try:
        before, after = read_netlist(options.before), read_netlist(options.after)
    except NetlistError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 2

    differences, renamed, notes = compare(before, after)
    internal = {net for device in before["devices"].values() for net in device["nets"]}
    internal -= set(before["subckt"]["ports"]) | GLOBAL_NETS
    print(f"subckt {before['subckt']['name']}: {len(before['subckt']['ports'])} ports, "
          f"{len(before['devices'])} devices, {len(internal)} internal nets")
    for line in differences:
        print(f"differs: {line}")
    for net, other in renamed:
        print(f"renamed: {net} -> {other}")
    if notes:
        print(f"port directions: {', '.join(notes)}")
    if differences:
        print("different circuits")
        return 1
    if renamed and not options.allow_renames:
        print(f"same circuit, {len(renamed)} internal nets renamed")
        return 1
    print("same circuit" + (f", {len(renamed)} internal nets renamed" if renamed else ", same net names"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
