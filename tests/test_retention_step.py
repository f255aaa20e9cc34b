import os
import re
import subprocess
import tomllib

import pytest

from conftest import ROOT
from georelax import characterise
from georelax.characterise import DELAY_POINT, SLEW_HIGH, SLEW_LOW
from georelax.liberty import library_name
from georelax.libertyread import parse, table

CORNERS = {corner.name: corner for corner in
           characterise.corners(ROOT / "signoff" / "georelax_a.limits.toml")}

# bound of the specification: re-simulation within 5% or 2 ps
TOLERANCE = 0.05
FLOOR_NS = 0.002
# a hand deck is converged where halving its step moves the delay by less than this share
CONVERGED = 0.005

# slow edges of retention arcs whose 50% point lies on the knee of a subthreshold creep: cell,
# input, output edge, the arc's when, corner, slew index and load
POINTS = [
    ("lpsr_nand2_1", "B", "rise", "A & SLP & SLPB", "ss", 0.08, 0.0005),
    ("lpsr_nand2_1", "B", "fall", "A & !SLP & !SLPB", "tt", 0.01, 0.0005),
    ("lpsr_nand2_1", "B", "rise", "A & SLP & SLPB", "ss", 0.01, 0.0005),
    ("lpsr_inv_1", "A", "rise", "SLP & SLPB", "ss", 0.08, 0.0005),
    ("lpsr_inv_1", "A", "rise", "SLP & SLPB", "ss", 0.01, 0.0005),
    ("lpsr_nor2_1", "B", "rise", "!A & SLP & SLPB", "ss", 0.08, 0.0005),
    ("lpsr_nor2_1", "B", "rise", "!A & SLP & SLPB", "ss", 0.08, 0.002),
]

HAND_DECK = """hand deck: {cell}, {pin} to Y {edge} at {corner}, the step halved once
.lib "{lib}" {process}
.temp {temp}
.option gmin=1e-17
.include "{netlist}"
{sources}
v_in {pin} 0 pwl(0 {start} 1n {start} {end}n {stop_level})
c_load Y 0 {load}p
x_dut {ports} {cell}
.control
set num_threads=1
foreach step {steps}
tran {{$step}}p {stop}n 0 {{$step}}p
meas tran crossing when v(y)={half} {edge}=1 td=1n
let delay = crossing - {middle}e-9
echo RESULT delay_$step $&delay
end
.endc
.end
"""


def hand_delay(tmp_path, name, pin, edge, when, corner, slew, load, stop):
    """The delay of one grid point by a deck written apart from the characteriser, at two steps."""
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing (run make characterise)")
    ports = re.search(rf"^\.subckt\s+{name}\s+(.*)$", netlist.read_text(), re.M).group(1).split()
    vdd = corner.vdd
    levels = {term.lstrip("!"): 0 if term.startswith("!") else vdd for term in when.split(" & ")}
    levels.update({"VPWR": vdd, "VPB": vdd, "VGND": 0, "VNB": 0})
    sources = "\n".join(f"v_{port.lower()} {port} 0 {levels[port]}" for port in ports
                        if port not in (pin, "Y"))
    # a negative unate input falls for a rising output
    start, stop_level = (vdd, 0) if edge == "rise" else (0, vdd)
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    steps = (2, 1)
    deck = tmp_path / f"{name}_{corner.name}.sp"
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck.write_text(HAND_DECK.format(
        cell=name, pin=pin, edge=edge, corner=corner.name, lib=lib, process=corner.process,
        temp=corner.temp, netlist=netlist, sources=sources, start=start, end=1 + ramp,
        stop_level=stop_level, load=load, ports=" ".join(ports), steps=" ".join(map(str, steps)),
        stop=stop, half=DELAY_POINT * vdd, middle=1 + ramp / 2))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=600)
    values = characterise.parse(run.stdout, [f"delay_{step}" for step in steps], str(deck))
    coarse, fine = (values[f"delay_{step}"] * 1e9 for step in steps)
    return coarse, fine


def liberty_delay(template, name, pin, edge, when, corner, slew, load):
    library = parse((ROOT / "lib" / f"{library_name(f'georelax_{template}', corner)}.lib").read_text())
    cell = library.child("cell", f"georelax_{template}__{name}")
    [timing] = [group for group in cell.child("pin", "Y").children("timing")
                if group.get("related_pin") == pin and group.get("when") == when]
    [group] = timing.children(f"cell_{edge}")
    grid, _, rows = table(group)
    template_group = library.child("lu_table_template", grid)
    slews, loads = ([float(v) for v in template_group.get(f"index_{n}")[0].split(",")] for n in (1, 2))
    return rows[slews.index(slew)][loads.index(load)]


@pytest.mark.parametrize("template", ["a", "b"])
@pytest.mark.parametrize("name, pin, edge, when, corner, slew, load", POINTS)
def test_retention_delay_equals_a_converged_hand_deck(tmp_path, template, name, pin, edge, when, corner,
                                                      slew, load):
    corner = CORNERS[corner]
    table_ns = liberty_delay(template, name, pin, edge, when, corner, slew, load)
    coarse, fine = hand_delay(tmp_path, f"georelax_{template}__{name}", pin, edge, when, corner, slew, load,
                              stop=round(3 * table_ns + 5))
    assert abs(coarse - fine) <= CONVERGED * fine, f"the hand deck moves from {coarse} to {fine} ns"
    assert abs(table_ns - fine) <= max(TOLERANCE * fine, FLOOR_NS), \
        f"Liberty {table_ns:.4f} ns, hand deck {fine:.4f} ns ({table_ns / fine - 1:+.1%})"


def test_a_retention_point_moves_little_when_every_step_is_halved(tmp_path, monkeypatch):
    # the slow edge of the first point above, in template A, with the grids cut to that point
    name, pin, edge, when, corner, slew, load = POINTS[0]
    netlist = ROOT / "build" / "extracted" / f"georelax_a__{name}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing (run make characterise)")
    for part in ("leakage_commands", "check_commands", "capacitance_commands", "swing_commands"):
        monkeypatch.setattr(characterise.Session, part, lambda self: [])
    every_arc = characterise.arcs
    monkeypatch.setattr(characterise, "arcs", lambda description: [
        arc for arc in every_arc(description) if arc[0] == "retention0" and arc[1] == pin])
    functions = tomllib.loads((ROOT / "cells" / "functions.toml").read_text())
    description = characterise.describe(f"georelax_a__{name}", functions)
    grids = {"active": ((slew,), (load,)), "retention": ((slew,), (load,))}
    point = f"arc.retention0.{pin}.A1SLP1SLPB1.fall.0.0"
    found = {}
    for run in ("present", "halved"):
        if run == "halved":
            for count in ("WINDOW_STEPS", "EDGE_STEPS", "FAR_STEPS"):
                monkeypatch.setattr(characterise, count, 2 * getattr(characterise, count))
        session = characterise.Session(description, CORNERS[corner], netlist, tmp_path / run, grids)
        found[run] = session.run()["values"]
    present, halved = found.values()
    for figure in ("delay", "slew", "energy"):
        value, check = present[f"{point}.{figure}"], halved[f"{point}.{figure}"]
        assert abs(value - check) <= 0.01 * abs(check), f"{figure}: {value} against {check} with half the step"
