#!/usr/bin/env python3
"""Gopril power bench."""

import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gopril.run import BenchError, environment, fill, ngspice  # noqa: E402

TOP = ROOT / "spice" / "gopril_analog.spice"
TOP_CELL = "gopril_analog"
TOP_INSTANCE = "xana"
SHARES = {"vco": "vco", "cml2cmos": "buffer", "tspc_div2": "dividers", "div8": "dividers",
          "pfd": "pump", "cp": "pump", "lpf": "pump", "bias": "bias"}
GROUPS = ("vco", "buffer", "dividers", "pump", "bias")
STATES = ("active", "standby")
WINDOW = ("20n", "30n")
# Largest gap allowed between the shares' sum and the total, as a part of the total
TOLERANCE = 1e-3
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


@dataclass
class Top:
    """The analog top rewritten with a supply pin for each block."""
    text: str
    ports: list
    supplies: list      # (instance, subcircuit, supply net) in the file's order
    unsupplied: list    # (instance, subcircuit) of blocks without a supply pin


def cpu_seconds():
    """CPU time of this process and of every ngspice run that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def logical_lines(text):
    """The netlist's lines, each continuation joined to the card above it."""
    lines = []
    card = None
    for line in text.splitlines():
        if line.startswith("+"):
            if card is None:
                raise BenchError("analog top: a continuation line with no card above it")
            lines[card] += " " + line[1:].strip()
            continue
        lines.append(line.rstrip())
        if line.strip() and not line.lstrip().startswith("*"):
            card = len(lines) - 1
    return lines


def find_subcircuit(lines, name):
    """Index of the .subckt card of the named subcircuit and of its .ends."""
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name]]
    if len(starts) != 1:
        raise BenchError(f"analog top: {len(starts)} definitions of {name}, not one")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        word = lines[index].split()[:1]
        if word and word[0].lower() == ".subckt":
            raise BenchError(f"analog top: a subcircuit inside {name}")
        if word and word[0].lower() == ".ends":
            return start, index
    raise BenchError(f"analog top: {name} has no .ends")


def meter_top(text):
    """Give each block instance that the top's vdd pin feeds its own supply pin, and change nothing else."""
    lines = logical_lines(text)
    start, end = find_subcircuit(lines, TOP_CELL)
    ports = lines[start].split()[2:]
    if any("=" in port for port in ports):
        raise BenchError(f"analog top: parameters on {TOP_CELL}: {lines[start]}")
    if [port.lower() for port in ports[:2]] != ["vdd", "vss"]:
        raise BenchError(f"analog top: {TOP_CELL}'s first pins are {ports[:2]}, not vdd and vss")
    supply, ground = ports[0].lower(), ports[1].lower()

    # Move each instance on vdd to a net of its own
    supplies = []
    unsupplied = []
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0].lower() != "x":
            body.append(line)
            continue
        if len(words) < 3 or "=" in words[-1]:
            raise BenchError(f"analog top: garbled instance: {line.strip()}")
        instance, pins, cell = words[0].lower(), [pin.lower() for pin in words[1:-1]], words[-1].lower()
        if cell not in SHARES:
            raise BenchError(f"analog top: {instance} is a {cell}, which no share holds")
        if supply not in pins:
            unsupplied.append((instance, cell))
            body.append(line)
            continue
        if pins[:2] != [supply, ground] or pins.count(supply) != 1:
            raise BenchError(f"analog top: {instance} does not start with {supply} {ground}: {line.strip()}")
        net = f"{supply}_{instance}"
        if net in [port.lower() for port in ports] or any(net in entry.lower().split() for entry in lines[start + 1:end]):
            raise BenchError(f"analog top: the supply net {net} is taken")
        supplies.append((instance, cell, net))
        body.append(" ".join([words[0], net] + words[2:]))
    if not supplies:
        raise BenchError(f"analog top: no instance on {supply}")

    # Check that every share has a block
    groups = {SHARES[cell] for _, cell, _ in supplies} | {SHARES[cell] for _, cell in unsupplied}
    missing = [group for group in GROUPS if group not in groups]
    if missing:
        raise BenchError(f"analog top: no block for the {', '.join(missing)} share")

    header = lines[start] + " " + " ".join(net for _, _, net in supplies)
    rewritten = lines[:start] + [header] + body + lines[end:]
    return Top("\n".join(rewritten) + "\n", ports, supplies, unsupplied)


def read_top(path=None):
    try:
        text = Path(path or TOP).read_text()
    except OSError as error:
        raise BenchError(f"can't read the analog top: {error}") from None
    return meter_top(text)


def sources(top):
    """Every supply source of the deck, the top's own pin first."""
    return ["vdd"] + [net for _, _, net in top.supplies]


def deck_values(corner, top):
    """The placeholders of power.sp for this top."""
    names = sources(top)
    ports = ["0" if index == 1 else port for index, port in enumerate(top.ports)]
    instance = " ".join([TOP_INSTANCE] + ports + [net for _, _, net in top.supplies] + [TOP_CELL])
    measures = {}
    for state in STATES:
        lines = []
        for name in names:
            lines.append(f"meas tran i_{state}_{name} avg i({name}) from={WINDOW[0]} to={WINDOW[1]}")
            lines.append(f"echo i_{state}_{name} = $&i_{state}_{name}")
        measures[state.upper()] = "\n".join(lines)
    return {"HEADER": corner["header"], "NETLIST": corner["netlist"], "TOP": top.text.rstrip("\n"),
            "SUPPLIES": "\n".join(f"{net} {net} 0 {{vdd}}" for _, _, net in top.supplies),
            "INSTANCE": instance, "SAVES": " ".join(f"i({name})" for name in names), **measures}


def read_log(text):
    """Every `name = number` line of the log. A failed measure or a garbled number fails the run."""
    failed = [line.strip() for line in text.splitlines()
              if "failed!" in line or "no such vector" in line.lower()]
    if failed:
        raise BenchError(f"power deck: {failed[0]}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"power deck: garbled line {line.strip()!r}")
        found[match.group(1)] = value
    return found


def shares(found, top):
    """Each state's total from every supply source and its shares by block, in mW, checked to add up."""
    vdd = found.get("supply_v")
    if vdd is None or not vdd > 0:
        raise BenchError("power deck: no supply voltage")
    figures = {}
    for state in STATES:
        currents = {}
        for name in sources(top):
            key = f"i_{state}_{name}"
            if key not in found:
                raise BenchError(f"power deck printed no {key}")
            currents[name] = found[key]
        total = -sum(currents.values()) * vdd * 1e3
        if not total > 0:
            raise BenchError(f"{state} power of {total:.6g} mW")
        parts = dict.fromkeys(GROUPS, 0.0)
        for _, cell, net in top.supplies:
            parts[SHARES[cell]] += -currents[net] * vdd * 1e3
        gap = sum(parts.values()) - total
        if abs(gap) > TOLERANCE * total:
            raise BenchError(f"{state} shares add up to {sum(parts.values()):.6g} mW against "
                             f"{total:.6g} mW in all, {gap:+.4g} mW drawn outside the blocks")
        figures[f"{state}_mw"] = total
        for group in GROUPS:
            figures[f"{state}_{group}_mw"] = parts[group]
    return figures


def main():
    try:
        corner = environment()
        folder = Path(corner["dir"])

        # Write the deck from the top as it stands
        top = read_top()
        for instance, cell, net in top.supplies:
            print(f"{instance} ({cell}) on {net}, share {SHARES[cell]}", flush=True)
        for instance, cell in top.unsupplied:
            print(f"{instance} ({cell}) has no supply pin, share {SHARES[cell]}", flush=True)

        # Run the active and standby states
        log = ngspice(folder, "power", fill("power.sp", deck_values(corner, top)))
        found = read_log(log.read_text(errors="replace"))
        figures = shares(found, top)
        if "fosc_ghz" not in found:
            raise BenchError("power deck printed no fosc_ghz")
        for instance, _, net in top.supplies:
            active, standby = (-found[f"i_{state}_{net}"] * found["supply_v"] * 1e3 for state in STATES)
            print(f"{instance}: {active:.4f} mW active, {standby:.6f} mW in standby", flush=True)
    except (BenchError, OSError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1

    # Print every figure
    print(f"fosc_ghz = {found['fosc_ghz']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
