import os
import re

import pytest

from conftest import CASES, ROOT
from georelax.names import names
from pin_access_run import (ORIENTATIONS, judge, kit_cell_lef, macros, netlist, packed_row, run_routed,
                            signal_pins)

LEF = ROOT / "build" / "lef"
TABLE_A = ROOT / "templates" / "a.toml"
TABLE_B = ROOT / "templates" / "b.toml"
PLATFORM_A = ROOT / "platforms" / "sky130hd" / "config.tcl"
PLATFORM_B = ROOT / "platforms" / "georelax_b" / "config.tcl"
SITE_B = LEF / "georelax_b_site.lef"
FIRST_NAND2 = CASES / "georelax_a__lpsr_nand2_1.388b86f.lef"


def signal_cells(table):
    """Cells of a template with a signal pin. A cell whose LEF was not built stays in, so that its
    case fails."""
    found = []
    for name in names(table):
        lef = LEF / f"{name}.lef"
        if not lef.is_file() or "USE SIGNAL" in lef.read_text():
            found.append(name)
    return found


PACKED_B = signal_cells(TABLE_B)


def packed_b(cell, orientation, workdir, lef=None):
    neighbours = [name for name in PACKED_B if name != cell]
    library = [SITE_B] + [LEF / f"{name}.lef" for name in neighbours]
    return run_routed(lef or LEF / f"{cell}.lef", orientation, workdir, TABLE_B, PLATFORM_B, neighbours, library)


# every B cell with signal pins, packed between the others and routed
@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("cell", PACKED_B or [None])
def test_packed_b_cell_routes(tmp_path, cell, orientation):
    assert cell is not None, "templates/b.toml names no cell with a signal pin"
    run = packed_b(cell, orientation, tmp_path)
    assert run.passed, run.message()


# row and netlist
def test_packed_rows_abut_every_edge_of_the_cell_to_every_edge_of_each_neighbour():
    def edges(member):
        return ("left", "right") if member.orientation in ("R0", "MX") else ("right", "left")

    for orientations in (("R0", "MY"), ("MX", "R180")):
        seen = set()
        for orientation in orientations:
            row = packed_row("cell", orientation, ["first", "second"])
            assert row[0].master != "cell" and row[-1].master != "cell"
            for left, right in zip(row, row[1:]):
                assert (left.master == "cell") != (right.master == "cell")
                cell, neighbour = (left, right) if left.master == "cell" else (right, left)
                assert cell.orientation == orientation
                seen.add((edges(cell)[left is cell], neighbour.master, edges(neighbour)[right is cell]))
        assert seen == {(edge, master, other) for edge in ("left", "right") for master in ("first", "second")
                        for other in ("left", "right")}


def test_chained_netlist_gives_every_signal_pin_a_net():
    cell = "georelax_b__lpsr_nand2_1"
    pins = {cell: signal_pins(macros((LEF / f"{cell}.lef").read_text())[cell])}
    row = packed_row(cell, "R0", [])
    text = netlist(row, pins, chained=True)

    for member in row:
        line = re.search(rf"^  {cell} {member.name} \((.*)\);$", text, re.M)
        assert line, f"{member.name} is not in the netlist"
        assert sorted(re.findall(r"\.(\w+)\(\w+\)", line[1])) == sorted(pin for pin, _ in pins[cell])
    nets = re.findall(r"\.\w+\((\w+)\)", text)
    wires = re.findall(r"^  wire (\w+);$", text, re.M)
    assert len(wires) == len(row) - 1
    assert all(nets.count(wire) == 2 for wire in wires)


# known answers
def test_kit_cell_between_kit_cells_routes(tmp_path):
    lef = kit_cell_lef("sky130_fd_sc_hd__nand2_2", "control_nand2_2", tmp_path / "control_nand2_2.lef")
    library = [kit_cell_lef(f"sky130_fd_sc_hd__{name}", f"kit_{name}", tmp_path / f"kit_{name}.lef")
               for name in ("nand2_1", "nor2_1")]
    run = run_routed(lef, "R0", tmp_path, TABLE_A, PLATFORM_A, ["kit_nand2_1", "kit_nor2_1"], library)
    assert run.passed, run.message()


def test_first_lpsr_nand2_has_no_access_to_a_when_routed(tmp_path):
    library = [kit_cell_lef(f"sky130_fd_sc_hd__{name}", f"kit_{name}", tmp_path / f"kit_{name}.lef")
               for name in ("nand2_1", "nor2_1")]
    run = run_routed(FIRST_NAND2, "R0", tmp_path, TABLE_A, PLATFORM_A, ["kit_nand2_1", "kit_nor2_1"], library)
    assert not run.passed
    assert re.search(r"\[ERROR DRT-0073\] No access point for dut\d/A ", run.reason), run.message()


def test_b_cell_with_met1_over_a_pin_fails(tmp_path):
    cell = PACKED_B[0]
    text = (LEF / f"{cell}.lef").read_text()
    pin, _ = signal_pins(macros(text)[cell])[0]
    block = re.search(rf"^ *PIN {pin}\n(.*?)^ *END {pin}\n", text, re.M | re.S)[1]
    rects = [[float(value) for value in rect] for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]
    assert rects and "\n  OBS\n" in text
    x0, y0 = min(rect[0] for rect in rects) - 0.1, min(rect[1] for rect in rects) - 0.1
    x1, y1 = max(rect[2] for rect in rects) + 0.1, max(rect[3] for rect in rects) + 0.1
    cover = f"      LAYER met1 ;\n        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n"
    lef = tmp_path / f"{cell}.lef"
    lef.write_text(text.replace("\n  OBS\n", "\n  OBS\n" + cover, 1))

    run = packed_b(cell, "R0", tmp_path / "run", lef)
    assert not run.passed
    assert re.search(rf"\[ERROR DRT-0073\] No access point for dut\d/{pin} ", run.reason), run.message()


# harness
@pytest.mark.parametrize("absent", ["cell", "neighbour"])
def test_missing_lef_fails_when_routed(tmp_path, absent):
    cell, neighbour = PACKED_B[0], PACKED_B[-1]
    lef = tmp_path / "absent.lef" if absent == "cell" else LEF / f"{cell}.lef"
    library = [SITE_B, LEF / f"{neighbour}.lef" if absent == "cell" else tmp_path / "absent.lef"]
    run = run_routed(lef, "R0", tmp_path, TABLE_B, PLATFORM_B, [neighbour], library)
    assert not run.passed and f"no LEF at {tmp_path / 'absent.lef'}" in run.reason


def test_neighbour_in_no_lef_fails(tmp_path):
    cell = PACKED_B[0]
    run = run_routed(LEF / f"{cell}.lef", "R0", tmp_path, TABLE_B, PLATFORM_B, ["georelax_b__absent_1"], [SITE_B])
    assert not run.passed and "no LEF read here has macro georelax_b__absent_1" in run.reason


def test_openroad_crash_fails(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "openroad"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho '[INFO DRT-0165] Start pin access.'\nkill -SEGV $$\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    run = packed_b(PACKED_B[0], "R0", tmp_path / "run")
    assert not run.passed and "openroad exited with -11" in run.reason, run.message()


def routed_log(row):
    placed = [f"placed {member.name} {member.master} {member.orientation} at {2.76 + 5.52 * index:.3f} 4.080 "
              f"{2.76 + 5.52 * (index + 1):.3f} 8.160" for index, member in enumerate(row)]
    return "\n".join(placed) + """
[INFO DRT-0165] Start pin access.
#stdCellPinNoAp        = 0
[INFO DRT-0166] Complete pin access.
[INFO DRT-0194] Start detail routing.
[INFO DRT-0198] Complete detail routing.
routed violations 0
routed complete 1
routed opens 0
"""


ROW = packed_row("cell", "MY", ["first", "second"])
GOOD = routed_log(ROW)
SHORT = """\
violation type: Short
	srcs: net:dut1_Y
	bbox = (9.0000, 3.8800) - (9.1400, 4.2800) on Layer met1
"""


@pytest.mark.parametrize("returncode, log, report, expected", [
    (0, GOOD, "", "routed"),
    (0, GOOD.replace("violations 0", "violations 1"), SHORT,
     "the router left 1 violations, first Short on met1 at (9.0000, 3.8800) (9.1400, 4.2800), net:dut1_Y, "
     "in dut1 (cell MY)"),
    (0, GOOD.replace("violations 0", "violations 3"), "", "its DRC report lists none"),
    (0, GOOD.replace("complete 1", "complete 0"), "", "unrouted nets"),
    (0, GOOD.replace("opens 0", "opens 1 dut2_Y"), "", "1 nets are open: dut2_Y"),
    (0, GOOD.replace("routed violations 0\n", ""), "", "no single 'routed violations' count"),
    (0, GOOD.replace("violations 0", "violations none"), "", "no single 'routed violations' count"),
    (0, GOOD.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "", "has no line"),
    (-11, GOOD[:GOOD.index("[INFO DRT-0194]")] + "Signal 11 received\n", "", "openroad exited with -11"),
    (0, GOOD.replace("neighbour2 second R0", "neighbour2 second MY"), "",
     "neighbour2 was placed as second MY, not second R0"),
    (0, GOOD.replace("placed dut2", "placed"), "", "placed instances"),
    (1, GOOD.replace("[INFO DRT-0166]", "[ERROR DRT-0073] No access point for dut2/A (cell).\n[INFO DRT-0166]"),
     "",
     "dut2 (cell MY) stands between neighbour2 (second R0) and neighbour3 (first R0)"),
])
def test_routed_log_judgement(returncode, log, report, expected):
    passed, reason = judge(returncode, log, ROW, routed=True, report=report)
    assert passed == (expected == "routed") and expected in reason
