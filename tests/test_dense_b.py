import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from georelax import domaincheck
from georelax.names import names
from georelax.sleepjoin import FUNCTIONS, sleep_cells

sys.path.insert(0, str(ROOT / "blocks" / "flow"))
from generate import Library  # noqa: E402

CORE = ROOT / "blocks" / "flow" / "core.py"
BLOCK = ROOT / "build" / "block" / "dense_b"
LEF = ROOT / "build" / "lef"
LIBRARY = "georelax_b"
REGION_CELLS = {f"{LIBRARY}__tapkapwr_1", f"{LIBRARY}__aobuf_1"}


def b_cells():
    return names(ROOT / "templates" / "b.toml")


def lefs():
    found = [LEF / "georelax_b_site.lef"] + [LEF / f"{name}.lef" for name in b_cells()]
    for lef in found:
        assert lef.is_file(), f"{lef} is missing; make library builds it"
    return found


def functional_cells():
    """B cells with an entry in cells/functions.toml, which are every B cell but taps and fills."""
    table = tomllib.loads((ROOT / "cells" / "functions.toml").read_text())
    return [name for name in b_cells() if name.removeprefix(f"{LIBRARY}__") in table]


# core of a synthesized block
def netlist(instances):
    lines = ["module block (a, y);", "  input a;", "  output y;"]
    lines += [f"  {cell} {name} ({pins});" for cell, name, pins in instances]
    return "\n".join(lines + ["endmodule"]) + "\n"


def run_core(tmp_path, instances, *options, density="0.95"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    path = tmp_path / "block.v"
    path.write_text(netlist(instances))
    run = subprocess.run([sys.executable, str(CORE), str(path), "--template", str(ROOT / "templates" / "b.toml"),
                          "--lef", *map(str, lefs()), "--utilisation", "0.65", "--density", density,
                          "--out", str(tmp_path), *options], capture_output=True, text=True)
    text = (tmp_path / "placement.txt").read_text() if run.returncode == 0 else ""
    return run, text


def logic(count):
    return [(f"{LIBRARY}__lpsr_nand2_1", f"gate_{index}", ".A(a), .B(a), .Y(y), .SLP(a), .SLPB(a)")
            for index in range(count)]


def strap(cell, name, net):
    pin = ".SLEEP" if cell == "header_1" else ".A"
    return (f"{LIBRARY}__{cell}", name, f"{pin}({net})")


def column_rows(text, prefix):
    """Rows of each column whose cells are named with the prefix."""
    rows = []
    for line in text.splitlines():
        members = [member.split(":") for member in line.split()[1:]]
        if line.startswith("column") and all(name.startswith(prefix) for _, name, _ in members):
            rows.append([int(row) for row, _, _ in members])
    return rows


SWITCHED = ("--switched", f"{LIBRARY}__tapkapwr_1")


def test_switched_region_takes_the_kapwr_cells_and_nothing_else(tmp_path):
    instances = logic(60) + [strap("aobuf_1", "aobuf_in", "a"), strap("aobuf_1", "aobuf_out", "y"),
                             strap("header_1", "header_first", "a"), strap("header_1", "header_second", "a")]
    run, text = run_core(tmp_path, instances, *SWITCHED)
    assert run.returncode == 0, run.stderr
    assert f"switched {LIBRARY}__tapkapwr_1 0 1" in text.splitlines()
    assert column_rows(text, "aobuf") == [[0, 1]]
    [headers] = column_rows(text, "header")
    assert len(headers) == 2 and min(headers) >= 2


def test_no_switched_tap_means_no_region(tmp_path):
    run, text = run_core(tmp_path, logic(60) + [strap("aobuf_1", "aobuf_in", "a")])
    assert run.returncode == 0, run.stderr
    assert "switched" not in text
    [[row]] = column_rows(text, "aobuf")
    assert row >= 2


def test_third_kapwr_cell_takes_a_second_column(tmp_path):
    instances = logic(60) + [strap("aobuf_1", f"aobuf_{index}", "a") for index in range(3)]
    run, text = run_core(tmp_path, instances, *SWITCHED)
    assert run.returncode == 0, run.stderr
    assert column_rows(text, "aobuf") == [[0, 1], [1]]


def test_cells_on_one_input_net_stand_in_neighbouring_rows(tmp_path):
    # names and nets in opposite orders, so neither sort alone groups them
    instances = logic(120) + [strap("header_1", "h0", "y"), strap("header_1", "h1", "a"),
                              strap("header_1", "h2", "y"), strap("header_1", "h3", "a")]
    run, text = run_core(tmp_path, instances, *SWITCHED)
    assert run.returncode == 0, run.stderr
    [line] = [line for line in text.splitlines() if line.startswith("column")]
    order = [member.split(":")[1] for member in line.split()[1:]]
    assert order == ["h1", "h3", "h0", "h2"]


def test_density_is_held_against_the_rows_outside_the_region(tmp_path):
    instances = logic(60) + [strap("aobuf_1", "aobuf_in", "a")]
    run, _ = run_core(tmp_path, instances, *SWITCHED)
    assert run.returncode == 0, run.stderr
    whole, outside = map(float, re.search(r"utilisation ([\d.]+) before taps, ([\d.]+) outside", run.stdout).groups())
    assert outside > whole >= 0.65

    # just under and just over the share of the rows that placement fills, which is printed
    # rounded to 0.001
    under = f"{outside - 0.001:.3f}"
    over = f"{outside + 0.001:.3f}"
    failed, _ = run_core(tmp_path / "under", instances, *SWITCHED, density=under)
    assert failed.returncode != 0 and "under the utilisation" in failed.stderr
    passed, _ = run_core(tmp_path / "over", instances, *SWITCHED, density=over)
    assert passed.returncode == 0, passed.stderr


@pytest.mark.parametrize("cell, message", [("inv_1", "not a tap with one strap pin"),
                                           ("tap_1", "not a tap with one strap pin"),
                                           ("nokit_tap_1", "no MACRO")])
def test_switched_tap_without_a_strap_pin_fails(tmp_path, cell, message):
    run, _ = run_core(tmp_path, logic(60), "--switched", f"{LIBRARY}__{cell}")
    assert run.returncode != 0 and message in run.stderr


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "block.v"
    path.write_text(netlist(logic(4)).replace(");\nendmodule", "\nendmodule"))
    run = subprocess.run([sys.executable, str(CORE), str(path), "--template", str(ROOT / "templates" / "b.toml"),
                          "--lef", *map(str, lefs()), "--utilisation", "0.65", "--density", "0.95",
                          "--out", str(tmp_path), *SWITCHED], capture_output=True, text=True)
    assert run.returncode != 0 and run.stderr.startswith("core:")


# routed block
@pytest.fixture(scope="module")
def routed():
    return domaincheck.read_def(BLOCK / "6_final.def")


@pytest.fixture(scope="module")
def directions(template_b):
    library = Library(lefs())
    site = library.site(template_b.site)
    return {name: {pin.name: pin.direction for pin in library.macro(name, site).pins} for name in b_cells()}


def test_routed_block_places_every_b_cell_with_a_function(routed):
    missing = [name for name in functional_cells() + [f"{LIBRARY}__tapkapwr_1"] if routed.count(name) == 0]
    assert not missing, f"the routed dense block places no {', '.join(missing)}"


def test_switched_region_holds_only_its_taps_buffers_and_fills(routed):
    height = routed.rows[1][0] - routed.rows[0][0]
    top = routed.rows[0][0] + 2 * height
    inside = {master for master, _, y, _ in routed.components.values() if y < top}
    outside = {master for master, _, y, _ in routed.components.values() if y >= top}
    fills = set(tomllib.loads((ROOT / "templates" / "b.toml").read_text())["fills"])
    assert inside - fills == REGION_CELLS
    assert not outside & REGION_CELLS


def test_no_plain_cell_reads_a_sleep_cell_output(routed, directions):
    found = domaincheck.plain_reads(routed, directions, sleep_cells(domaincheck.connected_masters(routed), FUNCTIONS))
    assert not found, f"plain cells read sleep-cell outputs: {found[:5]}"


def test_every_input_pin_is_on_a_driven_net(routed, directions):
    driven = {}
    for net, pins in routed.nets.items():
        drivers = [pin for instance, pin in pins
                   if instance == "PIN" or directions[routed.components[instance][0]].get(pin) == "OUTPUT"]
        for instance, pin in pins:
            driven[(instance, pin)] = bool(drivers)
    floating = []
    for instance, (master, *_) in routed.components.items():
        for pin, direction in directions[master].items():
            if direction == "INPUT" and not driven.get((instance, pin)):
                floating.append(f"{instance}/{pin}")
    assert not floating, f"inputs on no driven net: {floating[:5]}"


def test_synthesized_netlist_holds_no_constant():
    netlist_path = BLOCK / "dense_b.v"
    assert netlist_path.is_file(), f"{netlist_path} is missing; make block-dense-b writes it"
    assert not re.search(r"\d*'[bh][01]", netlist_path.read_text())
