import re
import subprocess
import sys

import pytest

from conftest import ROOT
from georelax import domaincheck
from georelax.domaincheck import CheckError
from georelax.sleepjoin import FUNCTIONS, sleep_cells

NAND = "georelax_a__lpsr_nand2_1"
KEEPER = "georelax_a__keeper_nand2_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"

LEF = f"""VERSION 5.7 ;
MACRO {NAND}
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN SLP
    DIRECTION INPUT ;
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
  END SLPB
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END {NAND}
MACRO {KEEPER}
  PIN A
    DIRECTION INPUT ;
  END A
  PIN B
    DIRECTION INPUT ;
  END B
  PIN SLP
    DIRECTION INPUT ;
  END SLP
  PIN SLPB
    DIRECTION INPUT ;
  END SLPB
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END {KEEPER}
MACRO {INVERTER}
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END {INVERTER}
MACRO {ISOLATION}
  PIN A
    DIRECTION INPUT ;
  END A
  PIN SLEEP
    DIRECTION INPUT ;
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
  END X
END {ISOLATION}
END LIBRARY
"""

# y leaves as a port, n goes on to the reader under test
NETLIST = f"""module block (a, b, y, z, SLP, SLPB);
  input a, b, SLP, SLPB;
  output y, z;
  wire n;
  {NAND} gate_1 (.A(a), .B(b), .SLP(SLP), .SLPB(SLPB), .Y(n));
  {NAND} gate_2 (.A(n), .B(a), .SLP(SLP), .SLPB(SLPB), .Y(y));
  READER
endmodule
"""
PASSING = f"{ISOLATION} iso (.A(n), .SLEEP(b), .X(z));"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def design(tmp_path, reader=PASSING, edit=lambda text: text):
    return domaincheck.read_verilog(write(tmp_path, "block.v", edit(NETLIST.replace("READER", reader))))


def directions(tmp_path):
    return domaincheck.lef_directions([write(tmp_path, "cells.lef", LEF)])


def findings(tmp_path, block, reference=None):
    sleepy = sleep_cells(set(block.masters.values()) | {NAND, KEEPER}, FUNCTIONS)
    return domaincheck.check(block, directions(tmp_path), sleepy, {(ISOLATION, "A")}, reference)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "georelax.domaincheck", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


# plain readers

def test_isolation_input_and_port_may_read_a_sleep_output(tmp_path):
    assert findings(tmp_path, design(tmp_path)) == []


def test_plain_inverter_on_a_sleep_output_is_found(tmp_path):
    block = design(tmp_path, f"{INVERTER} plain (.A(n), .Y(z));")
    assert findings(tmp_path, block) == ["plain reader: net n from gate_1 into plain/A"]


def test_isolation_enable_on_a_sleep_output_is_found(tmp_path):
    block = design(tmp_path, f"{ISOLATION} iso (.A(a), .SLEEP(n), .X(z));")
    assert findings(tmp_path, block) == ["plain reader: net n from gate_1 into iso/SLEEP"]


def test_reader_behind_an_assign_is_found(tmp_path):
    block = design(tmp_path, f"wire m;\n  assign m = n;\n  {INVERTER} plain (.A(m), .Y(z));")
    assert findings(tmp_path, block) == ["plain reader: net n from gate_1 into plain/A"]


def test_escaped_and_selected_bits_are_one_net(tmp_path):
    text = NETLIST.replace("wire n;", "wire [1:0] n;").replace(".Y(n)", ".Y(n[1])").replace(".A(n)", ".A(\\n[1] )")
    block = domaincheck.read_verilog(write(tmp_path, "block.v", text.replace("READER", f"{INVERTER} plain (.A(n [1]), .Y(z));")))
    assert findings(tmp_path, block) == ["plain reader: net n[1] from gate_1 into plain/A"]


def test_port_bits_are_ports(tmp_path):
    text = NETLIST.replace("output y, z;", "output [1:0] y;\n  output z;").replace(".Y(y)", ".Y(y[0])")
    block = domaincheck.read_verilog(write(tmp_path, "block.v", text.replace("READER", PASSING)))
    assert ("PIN", "y[0]") in block.nets["y[0]"]
    assert findings(tmp_path, block) == []


# sleep pins

@pytest.mark.parametrize("edit, expected", [
    (lambda text: text.replace(".SLP(SLP), .SLPB(SLPB), .Y(y)", ".SLP(SLPB), .SLPB(SLPB), .Y(y)"),
     "sleep pin: gate_2/SLP on SLPB"),
    (lambda text: text.replace(".SLP(SLP), .SLPB(SLPB), .Y(y)", ".SLP(SLP), .Y(y)"),
     "sleep pin: gate_2/SLPB on no net"),
    (lambda text: text.replace(".SLP(SLP), .SLPB(SLPB), .Y(y)", ".SLP(SLP), .SLPB(a), .Y(y)"),
     "sleep pin: gate_2/SLPB on a"),
], ids=["swapped", "open", "other port"])
def test_sleep_pin_off_its_port_is_found(tmp_path, edit, expected):
    assert findings(tmp_path, design(tmp_path, edit=edit)) == [expected]


def test_sleep_net_that_is_no_port_is_found(tmp_path):
    block = design(tmp_path, edit=lambda text: text.replace("input a, b, SLP, SLPB;", "input a, b, SLPB;\n  wire SLP;")
                   .replace("(a, b, y, z, SLP, SLPB)", "(a, b, y, z, SLPB)"))
    assert findings(tmp_path, block) == ["sleep pin: gate_1/SLP on SLP", "sleep pin: gate_2/SLP on SLP"]


# changed masters, in both directions

def test_same_sleep_instances_pass(tmp_path):
    block = design(tmp_path)
    assert findings(tmp_path, block, reference=block) == []


def test_keeper_in_place_of_the_mapped_gate_is_found(tmp_path):
    reference = design(tmp_path)
    block = domaincheck.read_verilog(write(tmp_path, "routed.v", NETLIST.replace("READER", PASSING)
                                           .replace(f"{NAND} gate_2", f"{KEEPER} gate_2")))
    found = findings(tmp_path, block, reference)
    assert len(found) == 2
    assert found[0].startswith(f"changed: gate_2: {NAND} in") and found[0].endswith(f"{KEEPER} in {block.where}")
    assert found[1].startswith(f"changed: gate_2: {KEEPER} in {block.where}")


def test_sleep_instance_added_or_removed_is_found(tmp_path):
    reference = design(tmp_path)
    fewer = domaincheck.read_verilog(write(tmp_path, "fewer.v", NETLIST.replace("READER", PASSING)
                                           .replace(f"  {NAND} gate_2 (.A(n), .B(a), .SLP(SLP), .SLPB(SLPB), .Y(y));\n", "")))
    assert findings(tmp_path, fewer, reference) == [f"changed: gate_2: {NAND} in {reference.where}, absent in {fewer.where}"]
    assert findings(tmp_path, reference, fewer) == [f"changed: gate_2: {NAND} in {reference.where}, absent in {fewer.where}"]


# the DEF side

DEF = """VERSION 5.8 ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 0 0 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 0 2720 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - gate_1 NAND + PLACED ( 0 0 ) N ;
    - reader READER + PLACED ( 5060 0 ) N ;
    - tap sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + FIXED ( 0 2720 ) FS ;
END COMPONENTS
NETS 4 ;
    - n ( gate_1 Y ) ( reader A ) + USE SIGNAL ;
    - a ( PIN a ) ( gate_1 A ) ( gate_1 B ) + USE SIGNAL
      + ROUTED met1 ( 0 0 ) ( 100 0 ) ;
    - SLP ( PIN SLP ) ( gate_1 SLP ) + USE SIGNAL ;
    - SLPB ( PIN SLPB ) ( gate_1 SLPB ) + USE SIGNAL ;
END NETS
END DESIGN
""".replace("NAND", NAND)


def routed(tmp_path, reader, edit=lambda text: text):
    return domaincheck.read_def(write(tmp_path, "6_final.def", edit(DEF.replace("READER", reader))))


def test_plain_inverter_in_the_def_is_found(tmp_path):
    block = routed(tmp_path, INVERTER)
    assert block.count(INVERTER) == 1 and block.rows == [(0, "ROW_0"), (2720, "ROW_1")]
    found = domaincheck.plain_reads(block, directions(tmp_path), {NAND})
    assert found == [("n", "gate_1", "reader/A")]


def test_isolation_cell_in_the_def_passes(tmp_path):
    block = routed(tmp_path, ISOLATION)
    assert findings(tmp_path, block) == []


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("COMPONENTS 3", "COMPONENTS 4"), "announces 4"),
    (lambda text: text.replace(f"- reader {INVERTER} + PLACED", f"- reader {INVERTER} +"), "cannot read the component"),
    (lambda text: text.replace("( reader A )", "( other A )"), "no component"),
    (lambda text: text.replace("( reader A )", "reader A"), "cannot read the pins"),
    (lambda text: re.sub(r"NETS 4 ;.*END NETS\n", "", text, flags=re.S), "no NETS section"),
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
], ids=["count", "placement", "instance", "pin", "nets", "units"])
def test_garbled_def_fails(tmp_path, edit, message):
    with pytest.raises(CheckError, match=message):
        routed(tmp_path, INVERTER, edit)


def test_master_without_directions_fails(tmp_path):
    block = routed(tmp_path, "sky130_fd_sc_hd__inv_2")
    with pytest.raises(CheckError, match="no pin directions for sky130_fd_sc_hd__inv_2"):
        domaincheck.plain_reads(block, directions(tmp_path), {NAND})


def test_pin_the_lef_does_not_know_fails(tmp_path):
    block = routed(tmp_path, INVERTER, lambda text: text.replace("( reader A )", "( reader Q )"))
    with pytest.raises(CheckError, match=f"{INVERTER} has no pin Q"):
        domaincheck.plain_reads(block, directions(tmp_path), {NAND})


# garbled Verilog and LEF

@pytest.mark.parametrize("reader, message", [
    (f"{INVERTER} plain (n, z);", "connected by position"),
    (f"{INVERTER} plain (.A({{n, a}}), .Y(z));", "concatenation"),
    (f"wire m;\n  assign m = n & a;\n  {INVERTER} plain (.A(m), .Y(z));", "cannot"),
    (f"{INVERTER} gate_1 (.A(n), .Y(z));", "appears twice"),
    (f"{INVERTER} plain (.A(n), .Y(z))", "not closed|where|cannot"),
], ids=["position", "concatenation", "expression", "twice", "unclosed"])
def test_garbled_verilog_fails(tmp_path, reader, message):
    with pytest.raises(CheckError, match=message):
        design(tmp_path, reader)


def test_two_modules_fail(tmp_path):
    with pytest.raises(CheckError, match="2 modules"):
        domaincheck.read_verilog(write(tmp_path, "block.v", NETLIST.replace("READER", PASSING) * 2))


def test_lef_pin_without_direction_fails(tmp_path):
    path = write(tmp_path, "cells.lef", LEF.replace("    DIRECTION OUTPUT ;\n  END X", "  END X"))
    with pytest.raises(CheckError, match=f"pin X of {ISOLATION} has no DIRECTION"):
        domaincheck.lef_directions([path])


# the command

def test_command_passes_a_clean_netlist(tmp_path):
    netlist = write(tmp_path, "block.v", NETLIST.replace("READER", PASSING))
    result = command(netlist, "--lef", write(tmp_path, "cells.lef", LEF), "--isolation", f"{ISOLATION}:A",
                     "--reference", netlist)
    assert result.returncode == 0, result.stderr
    assert "2 sleep instances" in result.stdout


def test_command_fails_on_a_finding(tmp_path):
    netlist = write(tmp_path, "block.v", NETLIST.replace("READER", PASSING))
    result = command(netlist, "--lef", write(tmp_path, "cells.lef", LEF))
    assert result.returncode == 1
    assert "domaincheck: plain reader: net n from gate_1 into iso/A" in result.stdout


def test_command_passes_a_def_with_taps_that_have_no_function(tmp_path):
    text = DEF.replace("READER", ISOLATION).replace("COMPONENTS 3", "COMPONENTS 4").replace(
        "END COMPONENTS", "    - kapwr_tap georelax_a__tapkapwr_1 + PLACED ( 9200 0 ) N ;\nEND COMPONENTS")
    result = command(write(tmp_path, "6_final.def", text), "--lef", write(tmp_path, "cells.lef", LEF),
                     "--isolation", f"{ISOLATION}:A")
    assert result.returncode == 0, result.stderr
    assert "1 sleep instances" in result.stdout


def test_command_fails_on_a_connected_cell_without_a_function(tmp_path):
    text = NETLIST.replace("READER", f"georelax_a__mystery_1 m (.A(n), .Y(z));")
    lef = LEF.replace("END LIBRARY", f"MACRO georelax_a__mystery_1\n  PIN A\n    DIRECTION INPUT ;\n  END A\n"
                                     f"  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\nEND georelax_a__mystery_1\nEND LIBRARY")
    result = command(write(tmp_path, "block.v", text), "--lef", write(tmp_path, "cells.lef", lef))
    assert result.returncode == 1 and "georelax_a__mystery_1" in result.stderr


@pytest.mark.parametrize("case", ["missing netlist", "missing lef", "isolation entry", "isolation pin", "no sleep cell"])
def test_command_that_cannot_check_fails(tmp_path, case):
    netlist = write(tmp_path, "block.v", NETLIST.replace("READER", PASSING))
    lef = write(tmp_path, "cells.lef", LEF)
    arguments = {
        "missing netlist": [tmp_path / "absent.v", "--lef", lef],
        "missing lef": [netlist, "--lef", tmp_path / "absent.lef"],
        "isolation entry": [netlist, "--lef", lef, "--isolation", ISOLATION],
        "isolation pin": [netlist, "--lef", lef, "--isolation", f"{ISOLATION}:B"],
        "no sleep cell": [write(tmp_path, "plain.v", f"module block (a, y);\n  input a;\n  output y;\n"
                                                     f"  {INVERTER} i (.A(a), .Y(y));\nendmodule\n"), "--lef", lef],
    }[case]
    result = command(*arguments)
    assert result.returncode == 1
    assert "domaincheck: error" in result.stderr


def test_escaped_def_names_meet_the_verilog_names(tmp_path):
    text = NETLIST.replace("READER", PASSING).replace("gate_2 (", "\\gate[2] (")
    reference = domaincheck.read_verilog(write(tmp_path, "block.v", text))
    block = routed(tmp_path, ISOLATION, lambda text: text.replace("- gate_1 ", "- gate\\[2\\] ")
                   .replace("( gate_1 ", "( gate\\[2\\] "))
    assert "gate[2]" in reference.masters and "gate[2]" in block.masters
    assert [line for line in findings(tmp_path, block, reference) if "gate[2]" in line] == []
