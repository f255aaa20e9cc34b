import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from georelax.sleepjoin import FUNCTIONS, SLEEP_PINS, JoinError, read, sleep_cells, tokens

PORT = "PIN"


class CheckError(Exception):
    pass


@dataclass
class Design:
    """Instances and connections of a flat block, from a Verilog netlist or a DEF. A net lists
    (instance, pin) pairs, and a port on it appears as (PIN, port)."""
    where: str
    masters: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)

    def count(self, master):
        return sum(1 for placed in self.masters.values() if placed == master)

    def connections(self):
        """{instance: {pin: net}}"""
        found = {}
        for net, pins in self.nets.items():
            for instance, pin in pins:
                if instance != PORT:
                    found.setdefault(instance, {})[pin] = net
        return found


# DEF

def section(text, name, where):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not match:
        raise CheckError(f"{where}: no {name} section")
    statements = [s.strip() for s in match[2].split(";") if s.strip()]
    if len(statements) != int(match[1]):
        raise CheckError(f"{where}: {name} announces {match[1]} entries and holds {len(statements)}")
    return statements


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; the block's make target writes it")
    text = path.read_text()
    if not re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M):
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS")
    design = Design(str(path))

    for match in re.finditer(r"^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\w+)", text, re.M):
        design.rows.append((int(match[3]), match[1]))
    if not design.rows:
        raise CheckError(f"{path}: no ROW")
    design.rows.sort()

    for statement in section(text, "COMPONENTS", path):
        match = re.match(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                         statement, re.S)
        if not match:
            raise CheckError(f"{path}: cannot read the component {statement[:60]!r}")
        name = unescape(match[1])
        design.masters[name] = match[2]
        design.components[name] = (match[2], int(match[3]), int(match[4]), match[5])

    for statement in section(text, "NETS", path):
        match = re.match(r"-\s+(\S+)(.*)", statement, re.S)
        if not match:
            raise CheckError(f"{path}: cannot read the net {statement[:60]!r}")
        head = match[2].split("+")[0]
        pins = [(unescape(instance), pin) for instance, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)]
        if re.sub(r"\(\s*\S+\s+\S+\s*\)", "", head).strip():
            raise CheckError(f"{path}: cannot read the pins of net {match[1]}")
        for instance, _ in pins:
            if instance != PORT and instance not in design.masters:
                raise CheckError(f"{path}: net {match[1]} names {instance}, which is no component")
        design.nets[unescape(match[1])] = pins
    return design


def unescape(name):
    """A DEF name as Verilog writes it, without the escapes of brackets and other marks."""
    return name.replace("\\", "")


# Verilog

def expression(text, where):
    """The net that a connection names, or None for an open pin. Constants are nets of their
    own with no driver."""
    found = [token.text for token in tokens(text, where)]
    if not found:
        return None
    if "{" in found:
        raise CheckError(f"{where}: cannot check the concatenation {text.strip()!r}")
    single = len(found) == 1 and re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*|\d*'[bB][01]", found[0])
    selected = (len(found) == 4 and re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", found[0]) and found[1] == "["
                and found[2].isdigit() and found[3] == "]")
    if not (single or selected):
        raise CheckError(f"{where}: cannot check the connection {text.strip()!r}")
    return found[0].removeprefix("\\") + "".join(found[1:])


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; the block's make target writes it")
    text = path.read_text()
    try:
        modules = read(text, str(path))
    except JoinError as error:
        raise CheckError(str(error))
    if len(modules) != 1:
        raise CheckError(f"{path} holds {len(modules)} modules, and a mapped block is flat")
    module = modules[0]
    design = Design(str(path))

    # a simple assign joins two nets, and anything else cannot be checked
    alias = {}

    def root(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    body = text[module_start(text, module.name):]
    for statement in re.finditer(r"\bassign\b(.*?);", strip_comments(body), re.S):
        parts = statement[1].split("=")
        if len(parts) != 2:
            raise CheckError(f"{path}: cannot check the assign {statement[0].strip()!r}")
        left, right = (expression(part, str(path)) for part in parts)
        if left is None or right is None:
            raise CheckError(f"{path}: cannot check the assign {statement[0].strip()!r}")
        alias[root(left)] = root(right)

    for instance in module.instances:
        if instance.positional:
            raise CheckError(f"{path}:{instance.line}: instance {instance.name} is connected by position")
        if instance.name in design.masters:
            raise CheckError(f"{path}:{instance.line}: instance {instance.name} appears twice")
        design.masters[instance.name] = instance.cell
        for pin, (start, end) in instance.pins.items():
            net = expression(text[start:end], f"{path}:{instance.line}")
            if net is not None:
                design.nets.setdefault(root(net), []).append((instance.name, pin))

    for net in list(design.nets) + list(alias):
        base = net.split("[", 1)[0]
        if base in module.ports and (PORT, net) not in design.nets.get(root(net), []):
            design.nets.setdefault(root(net), []).append((PORT, net))
    return design


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)


def module_start(text, name):
    match = re.search(rf"\bmodule\s+\\?{re.escape(name)}\b", text)
    return match.start() if match else 0


def read_design(path):
    return read_def(path) if Path(path).suffix.lower() == ".def" else read_verilog(path)


# pin directions

def lef_directions(paths):
    """{macro: {pin: direction}} of every MACRO in the LEF files."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        text = path.read_text()
        for macro in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
            pins = {}
            for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", macro[2], re.M | re.S):
                direction = re.search(r"^\s*DIRECTION\s+(\w+)\s*;", pin[2], re.M)
                if not direction:
                    raise CheckError(f"{path}: pin {pin[1]} of {macro[1]} has no DIRECTION")
                pins[pin[1]] = direction[1]
            found[macro[1]] = pins
    if not found:
        raise CheckError(f"no MACRO in {', '.join(map(str, paths))}")
    return found


def direction(directions, master, pin):
    if master not in directions:
        raise CheckError(f"no pin directions for {master}")
    if pin not in directions[master]:
        raise CheckError(f"{master} has no pin {pin}")
    return directions[master][pin]


# checks

def plain_reads(design, directions, sleepy, isolation=()):
    """(net, driver, reader/pin) for every input of a cell without sleep pins on a net that a
    sleep cell drives. isolation holds (master, pin) pairs that may read a sleep output."""
    found = []
    for net, pins in design.nets.items():
        drivers, readers = [], []
        for instance, pin in pins:
            if instance == PORT:
                continue
            master = design.masters[instance]
            way = direction(directions, master, pin)
            if master in sleepy:
                if way == "OUTPUT":
                    drivers.append(instance)
            elif way == "INPUT" and (master, pin) not in isolation:
                readers.append(f"{instance}/{pin}")
        found += [(net, driver, reader) for driver in drivers for reader in readers]
    return found


def sleep_pins(design, sleepy, nets=SLEEP_PINS):
    """(instance, pin, net) for every sleep pin that is not on its block port."""
    connections = design.connections()
    found = []
    for instance, master in sorted(design.masters.items()):
        if master not in sleepy:
            continue
        for pin, port in zip(SLEEP_PINS, nets):
            net = connections.get(instance, {}).get(pin)
            if net is None or (PORT, port) not in design.nets.get(net, []):
                found.append((instance, pin, net))
    return found


def changed(reference, design, sleepy):
    """Sleep instances of either netlist that the other does not hold with the same master."""
    found = []
    for instance, master in sorted(reference.masters.items()):
        if master in sleepy and design.masters.get(instance) != master:
            found.append(f"{instance}: {master} in {reference.where}, "
                         f"{design.masters.get(instance, 'absent')} in {design.where}")
    for instance, master in sorted(design.masters.items()):
        if master in sleepy and reference.masters.get(instance) != master:
            found.append(f"{instance}: {master} in {design.where}, "
                         f"{reference.masters.get(instance, 'absent')} in {reference.where}")
    return found


def check(design, directions, sleepy, isolation=(), reference=None):
    """Every finding, one line each."""
    lines = [f"plain reader: net {net} from {driver} into {reader}"
             for net, driver, reader in plain_reads(design, directions, sleepy, isolation)]
    lines += [f"sleep pin: {instance}/{pin} on {net or 'no net'}" for instance, pin, net in sleep_pins(design, sleepy)]
    if reference is not None:
        lines += [f"changed: {text}" for text in changed(reference, design, sleepy)]
    return lines


def connected_masters(design):
    """Masters of the instances on signal nets. Taps and fills have none, and no entry in
    cells/functions.toml either."""
    return {design.masters[instance] for pins in design.nets.values() for instance, _ in pins if instance != PORT}


def isolation_pairs(entries):
    pairs = set()
    for entry in entries:
        if entry.count(":") != 1 or not all(entry.split(":")):
            raise CheckError(f"isolation entry {entry!r} is not CELL:PIN")
        pairs.add(tuple(entry.split(":")))
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m georelax.domaincheck")
    parser.add_argument("netlist", help="flat Verilog netlist or routed DEF of a block")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files of every master, for pin directions")
    parser.add_argument("--reference", help="joined netlist whose sleep instances the block must keep")
    parser.add_argument("--isolation", nargs="*", default=[], help="CELL:PIN that may read a sleep output")
    parser.add_argument("--functions", default=str(FUNCTIONS))
    args = parser.parse_args(argv)
    try:
        design = read_design(args.netlist)
        if not design.masters:
            raise CheckError(f"{args.netlist} holds no instance")
        directions = lef_directions(args.lef)
        isolation = isolation_pairs(args.isolation)
        for master, pin in isolation:
            direction(directions, master, pin)
        sleepy = sleep_cells(connected_masters(design), args.functions)
        reference = read_design(args.reference) if args.reference else None
        if reference is not None:
            sleepy |= sleep_cells(connected_masters(reference), args.functions)
        lines = check(design, directions, sleepy, isolation, reference)
    except (CheckError, JoinError, OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"domaincheck: error: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"domaincheck: {line}")
    count = sum(1 for master in design.masters.values() if master in sleepy)
    if lines:
        print(f"domaincheck: {len(lines)} findings in {args.netlist}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"domaincheck: error: {args.netlist} holds no sleep instance", file=sys.stderr)
        return 1
    print(f"domaincheck: {args.netlist}: {count} sleep instances, every sleep output read by sleep cells, "
          f"isolation inputs or ports only, SLP and SLPB on their ports"
          + (f", masters as in {args.reference}" if reference is not None else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
