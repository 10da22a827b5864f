#!/usr/bin/env python3
# Extracted netlist reduction

import argparse
import re
import sys
from collections import defaultdict

MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, params, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.line = line

    def number(self, key):
        if key not in self.params:
            raise NetlistError(f"line {self.line}: {self.name} has no {key}")
        return parse_number(self.params[key], self.line)


def parse_number(text, line):
    value = text.lower()
    scale = 1.0
    if value and value[-1] in SUFFIX:
        scale = SUFFIX[value[-1]]
        value = value[:-1]
    if not NUMBER.match(value):
        raise NetlistError(f"line {line}: not a number: {text!r}")
    return float(value) * scale


def read_netlist(text):
    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    name = None
    ports = None
    devices = []
    caps = []
    ended = False
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if ended:
            raise NetlistError(f"line {number}: text after .ends: {line!r}")
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"line {number}: a second .subckt")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            name, ports = tokens[1], tokens[2:]
        elif name is None:
            raise NetlistError(f"line {number}: element before .subckt: {line!r}")
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            devices.append(read_device(tokens, number))
        elif head.startswith("c"):
            if len(tokens) != 4 or "=" in line:
                raise NetlistError(f"line {number}: garbled capacitor: {line!r}")
            caps.append((tokens[1], tokens[2], parse_number(tokens[3], number)))
        else:
            raise NetlistError(f"line {number}: unexpected line: {line!r}")
    if name is None:
        raise NetlistError("no .subckt found")
    if not ended:
        raise NetlistError(f"{name}: no .ends")
    return name, ports, devices, caps


def read_device(tokens, number):
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"line {number}: garbled parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise NetlistError(f"line {number}: node {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"line {number}: {tokens[0]} has no nodes or no model")
    if "m" in params or "mult" in params:
        raise NetlistError(f"line {number}: {tokens[0]} is already multiplied")
    return Device(tokens[0], positional[:-1], positional[-1], params, number)


def merge_parallel(devices):
    # group fingers by kind, size and terminals
    groups = defaultdict(list)
    kept = []
    for device in devices:
        if MOSFET.match(device.model) and len(device.nodes) == 4:
            drain, gate, source, bulk = device.nodes
            if drain == source:
                kept.append(device)
                continue
            sizes = tuple(sorted((key, value) for key, value in device.params.items()
                                 if key not in JUNCTION))
            key = (device.model, gate, bulk, tuple(sorted((drain, source))), sizes)
            groups[key].append(device)
        else:
            kept.append(device)

    # one device of m fingers a group
    # Widths are not added up because ngspice picks the kit's model bin by the total width.
    merged = []
    for members in groups.values():
        first = members[0]
        if len(members) == 1:
            merged.append(first)
            continue

        # average the junctions, turning reversed fingers round
        drain = first.nodes[0]
        totals = dict.fromkeys(JUNCTION, 0.0)
        for device in members:
            forward = device.nodes[0] == drain
            totals["ad"] += device.number("ad" if forward else "as")
            totals["pd"] += device.number("pd" if forward else "ps")
            totals["as"] += device.number("as" if forward else "ad")
            totals["ps"] += device.number("ps" if forward else "pd")
        count = len(members)
        params = {key: format_number(totals[key] / count) for key in JUNCTION}
        params.update({key: value for key, value in first.params.items() if key not in JUNCTION})
        # The kit passes mult only to its mismatch term, which then has the spread of that many fingers.
        params["m"] = str(count)
        params["mult"] = str(count)
        merged.append(Device(first.name, list(first.nodes), first.model, params, first.line))
    return sorted(kept + merged, key=lambda device: device.line)


def format_number(value):
    return f"{value:.8g}"


def sum_capacitance(caps):
    pairs = defaultdict(float)
    for one, other, value in caps:
        if one == other:
            raise NetlistError(f"capacitor from {one} to itself")
        pairs[tuple(sorted((one, other)))] += value
    return pairs


def write_netlist(name, ports, devices, pairs):
    lines = [f"* {name}, reduced from Magic's extraction", f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"{device.name} {' '.join(device.nodes)} {device.model} {params}")
    for index, ((one, other), value) in enumerate(sorted(pairs.items())):
        lines.append(f"Cw{index} {one} {other} {format_number(value)}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def reduce(text):
    name, ports, devices, caps = read_netlist(text)
    merged = merge_parallel(devices)
    pairs = sum_capacitance(caps)
    summary = {
        "devices": (len(devices), len(merged)),
        "capacitors": (len(caps), len(pairs)),
        "capacitance_ff": (sum(value for _, _, value in caps) * 1e15, sum(pairs.values()) * 1e15),
    }
    return write_netlist(name, ports, merged, pairs), summary


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted cell")
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="reduced netlist")
    arguments = parser.parse_args()

    try:
        with open(arguments.source, encoding="utf-8") as handle:
            text, summary = reduce(handle.read())
    except (OSError, NetlistError) as error:
        print(f"reduce_extracted: {arguments.source}: {error}", file=sys.stderr)
        return 1

    with open(arguments.target, "w", encoding="utf-8") as handle:
        handle.write(text)
    devices, capacitors, capacitance = (summary[key] for key in
                                        ("devices", "capacitors", "capacitance_ff"))
    print(f"reduce_extracted: {arguments.target}: {devices[0]} devices to {devices[1]}, "
          f"{capacitors[0]} capacitors to {capacitors[1]}, "
          f"{capacitance[0]:.2f} fF of wiring to {capacitance[1]:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
