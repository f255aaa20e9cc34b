import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from conftest import ROOT

FUNCTIONS = ROOT / "cells" / "functions.toml"


class DefError(Exception):
    pass


@dataclass
class Design:
    units: int
    rows: list = field(default_factory=list)
    components: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)

    def count(self, master):
        return sum(1 for placed, *_ in self.components.values() if placed == master)


def section(text, name, where):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not match:
        raise DefError(f"{where}: no {name} section")
    statements = [s.strip() for s in match[2].split(";") if s.strip()]
    if len(statements) != int(match[1]):
        raise DefError(f"{where}: {name} announces {match[1]} entries and holds {len(statements)}")
    return statements


def read(path):
    """Rows, components and the pins of every net of a routed DEF."""
    path = Path(path)
    if not path.is_file():
        raise DefError(f"{path} is missing; make block-dense-b writes it")
    text = path.read_text()
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not units:
        raise DefError(f"{path}: no UNITS DISTANCE MICRONS")
    design = Design(int(units[1]))

    for match in re.finditer(r"^\s*ROW\s+(\S+)\s+\S+\s+(-?\d+)\s+(-?\d+)\s+(\w+)", text, re.M):
        design.rows.append((int(match[3]), match[1]))
    if not design.rows:
        raise DefError(f"{path}: no ROW")
    design.rows.sort()

    for statement in section(text, "COMPONENTS", path):
        match = re.match(r"-\s+(\S+)\s+(\S+)\s+.*?\+\s+(?:PLACED|FIXED|FIRM)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)",
                         statement, re.S)
        if not match:
            raise DefError(f"{path}: cannot read the component {statement[:60]!r}")
        design.components[match[1]] = (match[2], int(match[3]), int(match[4]), match[5])

    for statement in section(text, "NETS", path):
        match = re.match(r"-\s+(\S+)(.*)", statement, re.S)
        if not match:
            raise DefError(f"{path}: cannot read the net {statement[:60]!r}")
        head = match[2].split("+")[0]
        pins = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        if re.sub(r"\(\s*\S+\s+\S+\s*\)", "", head).strip():
            raise DefError(f"{path}: cannot read the pins of net {match[1]}")
        for instance, _ in pins:
            if instance != "PIN" and instance not in design.components:
                raise DefError(f"{path}: net {match[1]} names {instance}, which is no component")
        design.nets[match[1]] = pins
    return design


def sleep_cells(library):
    """Full names of the cells whose entry in cells/functions.toml names a sleep style."""
    table = tomllib.loads(FUNCTIONS.read_text())
    return {f"{library}__{name}" for name, entry in table.items() if "sleep" in entry}


def plain_reads_of_sleep_outputs(design, directions, sleepy):
    """(net, driver, reader) for every input of a cell without sleep pins on a net that a sleep
    cell drives. directions maps a master to {pin: INPUT or OUTPUT}."""
    found = []
    for net, pins in design.nets.items():
        drivers, readers = [], []
        for instance, pin in pins:
            if instance == "PIN":
                continue
            master = design.components[instance][0]
            if master not in directions:
                raise DefError(f"no pin directions for {master}")
            direction = directions[master].get(pin)
            if direction == "OUTPUT" and master in sleepy:
                drivers.append(instance)
            elif direction == "INPUT" and master not in sleepy:
                readers.append(instance)
        found += [(net, driver, reader) for driver in drivers for reader in readers]
    return found
