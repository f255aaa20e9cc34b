import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from georelax import characterise, liberty, sleepjoin
from georelax.characterise import CharacteriseError, DELAY_POINT, GMIN, SLEW_HIGH, SLEW_LOW
from georelax.libertyread import LibertyError, differences, parse
from georelax.sleepjoin import JoinError

LIBRARY = "georelax_a"
BUILT = ROOT / "build" / "lib"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = characterise.corners(ROOT / "signoff" / "georelax_a.limits.toml")
KIT_PREFIX = "sky130_fd_sc_hd__"
SLEEP_CELLS = ("keeper_nand2_1", "aobuf_1", "header_1")

# the reference point of doc/characterisation.md: 0.03 ns from 40 to 60%, 2 fF
PATH_SLEW = 0.03
PATH_LOAD = 0.002
PATH_TOLERANCE = 0.10


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder with sky130A")
    return Path(root) / "sky130A"


def lefs():
    """The LEF files of block A: the sky130hd platform's and the built cells'."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set")
    platform = Path(home) / "platforms/sky130hd/lef"
    cells = sorted((ROOT / "build" / "lef").glob("georelax_a__*.lef"))
    if not cells:
        pytest.fail("build/lef holds no template A cell")
    found = [needed(platform / "sky130_fd_sc_hd.tlef"), needed(platform / "sky130_fd_sc_hd_merged.lef")] + cells
    return "\n".join(f"read_lef {path}" for path in found)


def kit_liberty(corner):
    path = pdk() / "libs.ref/sky130_fd_sc_hd/lib" / f"{liberty.library_name('sky130_fd_sc_hd', corner)}.lib"
    return needed(path)


def view(corner, kind="", library=LIBRARY):
    suffix = liberty.VIEWS[kind] if kind else ""
    return needed(BUILT / f"{liberty.library_name(library, corner)}{suffix}.lib")


def needed(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing (make library characterise)")
    return Path(path)


def run(command, cwd, timeout=300):
    # yosys-abc hangs where TMPDIR is long and TERM is unset or dumb, as it may be in CI
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                              stdin=subprocess.DEVNULL, env=environment)
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")


def tcl(tool, script, folder):
    """Output of an OpenSTA or OpenROAD script, which must reach its last line."""
    path = folder / f"{tool}.tcl"
    path.write_text(script + "\nputs SCRIPT_DONE\n")
    result = run([tool, "-no_init", "-exit", str(path)], folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "SCRIPT_DONE" not in output or re.search(r"^(\[ERROR|Error)", output, re.M):
        pytest.fail(f"{tool} failed on {path}:\n{output[-3000:]}")
    return output


def results(output, pattern, count):
    found = re.findall(pattern, output, re.M)
    if len(found) != count:
        pytest.fail(f"{len(found)} results where {count} are expected:\n{output[-3000:]}")
    return found


def corner_libraries(kind):
    """define_corners and read_liberty lines; the view is read first in each corner because
    OpenSTA takes an input port's slew in the thresholds of the first library it reads."""
    lines = [f"define_corners {' '.join(corner.name for corner in CORNERS)}"]
    for corner in CORNERS:
        lines += [f"read_liberty -corner {corner.name} {view(corner, kind)}",
                  f"read_liberty -corner {corner.name} {kit_liberty(corner)}"]
    return "\n".join(lines)


# active view against the full file

def read(path):
    return parse(Path(path).read_text())


@pytest.mark.parametrize("library", ["georelax_a", "georelax_b"])
@pytest.mark.parametrize("kind", ["active", "mapping"])
@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_view_holds_exactly_the_active_part_of_the_full_file(corner, kind, library):
    full, shown = read(view(corner, library=library)), read(view(corner, kind, library))
    assert differences(full, shown, kind) == []
    cells = {cell.name: cell for cell in shown.children("cell")}
    arcs = [timing for cell in cells.values() for pin in cell.children("pin")
            for timing in pin.children("timing")]
    assert arcs, "the view has no arc"
    for cell in cells.values():
        base = cell.name.split("__", 1)[1]
        assert (cell.get("dont_use") == "true") == (base in SLEEP_CELLS), cell.name


def test_changed_table_value_is_caught():
    corner = CORNERS[0]
    text = view(corner, "active").read_text()
    start = text.index('cell ("georelax_a__lpsr_nand2_1")')
    start = text.index("cell_rise", start)
    value = re.compile(r"\d+\.\d+").search(text, start)
    changed = text[:value.start()] + f"{float(value.group()) * 1.01:.6g}" + text[value.end():]
    found = differences(read(view(corner)), parse(changed), "active")
    assert found == ["georelax_a__lpsr_nand2_1: pin Y: timing from A when 'B & !SLP & SLPB': "
                     "cell_rise differs"]


@pytest.mark.parametrize("kind", ["active", "mapping"])
def test_added_retention_arc_is_caught(kind):
    corner = CORNERS[0]
    full, shown = read(view(corner)), read(view(corner, kind))
    retention = [timing for timing in full.child("cell", "georelax_a__lpsr_nand2_1").child("pin", "Y")
                 .children("timing") if timing.get("when") == "B & !SLP & !SLPB"]
    assert len(retention) == 1
    shown.child("cell", "georelax_a__lpsr_nand2_1").child("pin", "Y").groups.append(retention[0])
    found = differences(full, shown, kind)
    assert "georelax_a__lpsr_nand2_1: pin Y: timing from A when 'B & !SLP & !SLPB' is a retention arc" in found


def test_dropped_active_arc_and_leakage_state_are_caught():
    corner = CORNERS[0]
    full, shown = read(view(corner)), read(view(corner, "active"))
    cell = shown.child("cell", "georelax_a__lpsr_nor2_1")
    cell.groups.remove(cell.children("leakage_power")[0])
    pin = cell.child("pin", "Y")
    pin.groups.remove(pin.children("timing")[0])
    found = differences(full, shown, "active")
    assert any("active leakage state" in message and "missing" in message for message in found)
    assert any("active timing from" in message and "missing" in message for message in found)


@pytest.mark.parametrize("text", [
    "",
    'library ("a") { cell ("b") { area : 1; }',
    'library ("a") { cell ("b") { area : 1 } }',
    'library ("a") { cell ("b") { area : "1; } }',
    'library ("a") { } library ("c") { }',
])
def test_garbled_liberty_fails(text):
    with pytest.raises(LibertyError):
        parse(text)


def test_a_cell_whose_every_state_is_unsettled_states_no_leakage():
    table = {"tie_1": {"output": "HI", "function": "1", "inputs": [], "check": {}}}
    results = {"cell": "georelax_b__tie_1", "vdd": 1.8, "plan": {"leak.g17.0": {"mode": None, "levels": {}}},
               "values": {"leak.g17.0": 1.2e-17}, "misses": [{"state": "leak.g17.0"}]}
    cell = liberty.Cell(results, characterise.describe("georelax_b__tie_1", table), 7.5)
    assert cell.leakage_groups() == ([], None)
    assert not any("cell_leakage_power" in line for line in cell.lines())
    results["misses"] = []
    lines, average = cell.leakage_groups()
    assert average == 1.2e-17 and "      value : 1.2e-08;" in lines


def test_writer_refuses_an_unknown_view():
    with pytest.raises(CharacteriseError, match="no view"):
        liberty.Cell({"values": {}, "plan": {}, "vdd": 1.8}, None, 1.0, "retention")


# fault 1: one LPSR NAND2 into the kit's inv_1, OpenSTA against ngspice

def spice_deck(corner, extracted=EXTRACTED):
    nand = needed(extracted / "georelax_a__lpsr_nand2_1.spice")
    inverter = needed(extracted / "sky130_fd_sc_hd__inv_1.spice")
    models = needed(pdk() / "libs.tech/combined/sky130.lib.spice")
    vdd = corner.vdd
    ramp = PATH_SLEW / (SLEW_HIGH - SLEW_LOW)
    level = DELAY_POINT * vdd
    return f"""lpsr_nand2_1 A to Y into sky130_fd_sc_hd__inv_1 at {corner.name}, active mode
.lib "{models}" {corner.process}
.temp {corner.temp}
.option gmin={GMIN}
.include "{nand}"
.include "{inverter}"
v_vpwr vpwr 0 {vdd}
v_b b 0 {vdd}
v_slp slp 0 0
v_slpb slpb 0 {vdd}
v_a a 0 pwl(0 0 1n 0 {1 + ramp:g}n {vdd} 6n {vdd} {6 + ramp:g}n 0)
x_gate a b slp slpb 0 0 vpwr vpwr n georelax_a__lpsr_nand2_1
x_inverter n 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
c_load y 0 {PATH_LOAD}p
.control
tran 1p 11n
meas tran a_rise when v(a)={level:g} rise=1
meas tran y_rise when v(y)={level:g} rise=1
meas tran a_fall when v(a)={level:g} fall=1
meas tran y_fall when v(y)={level:g} fall=1
let rise = (y_rise - a_rise) * 1e9
let fall = (y_fall - a_fall) * 1e9
echo RESULT rise $&rise
echo RESULT fall $&fall
.endc
.end
"""


@pytest.fixture(scope="module")
def spice_path(tmp_path_factory):
    """Delay from a to y in ns, by corner and edge of y."""
    folder = tmp_path_factory.mktemp("path_spice")
    found = {}
    for corner in CORNERS:
        deck = folder / f"path_{corner.name}.sp"
        deck.write_text(spice_deck(corner))
        result = run(["ngspice", "-b", deck.name], folder)
        if result.returncode != 0:
            pytest.fail(f"ngspice exited with {result.returncode} on {deck}:\n{result.stdout[-2000:]}")
        for edge, value in results(result.stdout, r"^RESULT (rise|fall) (\S+)$", 2):
            try:
                found[corner.name, edge] = float(value)
            except ValueError:
                pytest.fail(f"{deck}: the {edge} delay is {value!r}, because a measure failed")
    return found


def sta_path(folder, kind):
    script = f"""{corner_libraries(kind)}
read_verilog {CASES / 'lpsr_inv_path.v'}
link_design lpsr_inv_path
set_case_analysis 1 [get_ports b]
set_case_analysis 0 [get_ports slp]
set_case_analysis 1 [get_ports slpb]
set_input_transition {PATH_SLEW} [get_ports a]
set_load {PATH_LOAD} [get_ports y]
puts "SLEW [get_property [get_pins gate/A] slew_max_rise] [get_property [get_pins gate/A] slew_max_fall]"
foreach corner {{{' '.join(corner.name for corner in CORNERS)}}} {{
  foreach edge {{rise fall}} {{
    set ends [find_timing_paths -unconstrained -path_delay max -${{edge}}_to [get_ports y] -corner $corner]
    set points [get_property [lindex $ends 0] points]
    puts "RESULT $corner $edge [get_property [lindex $points end] arrival]"
  }}
}}"""
    output = tcl("sta", script, folder)
    slews = results(output, r"^SLEW (\S+) (\S+)$", 1)[0]
    assert [float(value) for value in slews] == [PATH_SLEW, PATH_SLEW], \
        "OpenSTA did not take the input slew in the view's thresholds"
    return {(corner, edge): float(value)
            for corner, edge, value in results(output, r"^RESULT (\S+) (rise|fall) (\S+)$", 2 * len(CORNERS))}


# a listed miss (georelax:views:path_rise in signoff/pending): the kit's inv_1 table is about 11%
# faster than its extracted netlist on the rising output, at both corners
@pytest.mark.xfail(strict=True, reason="georelax:views:path_rise: the rising edge is 11% fast in OpenSTA")
def test_active_view_times_the_path_as_ngspice_does(tmp_path, spice_path):
    timed = sta_path(tmp_path, "active")
    report = []
    for key, simulated in sorted(spice_path.items()):
        error = timed[key] / simulated - 1
        report.append((key, timed[key], simulated, error))
    text = "\n".join(f"{corner} y {edge}: OpenSTA {sta:.4f} ns, ngspice {spice:.4f} ns, {error:+.1%}"
                     for (corner, edge), sta, spice, error in report)
    assert all(abs(error) <= PATH_TOLERANCE for *_, error in report), text


def test_full_liberty_with_case_analysis_gives_the_long_path(tmp_path, spice_path):
    timed = sta_path(tmp_path, "")
    for corner in CORNERS:
        longest = max(timed[corner.name, edge] for edge in ("rise", "fall"))
        simulated = max(spice_path[corner.name, edge] for edge in ("rise", "fall"))
        assert longest > 20 * simulated, f"{corner.name}: {longest} ns against {simulated} ns"


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="georelax_a__lpsr_nand2_1.spice is missing"):
        spice_deck(CORNERS[0], tmp_path)


# fault 2: mapping onto LPSR gates, then joining the sleep pins

def kit_dont_use(corner):
    """A glob for every kit family but the inverters and buffers, so that NAND2 and NOR2 come from
    the view. Families and not cells are named: with every cell named, ABC is left a kit library
    of two cell classes, which it refuses before the two libraries are merged."""
    names = re.findall(r'^\s*cell\s*\(\s*"?(sky130_fd_sc_hd__\w+)_\d+"?\s*\)', kit_liberty(corner).read_text(), re.M)
    kept = {f"{KIT_PREFIX}{family}" for family in ("inv", "buf", "clkinv", "clkbuf")}
    families = sorted(set(names) - kept)
    assert len(families) > 100, "the kit Liberty lists too few cell families"
    return [f"{family}_*" for family in families]


def map_adder(folder, library):
    corner = CORNERS[0]
    dont_use = " ".join(f"-dont_use {name}" for name in kit_dont_use(corner))
    out = folder / "adder4_mapped.v"
    script = folder / "map.ys"
    script.write_text(f"read_verilog {CASES / 'adder4.v'}\n"
                      "synth -top adder4 -flatten\n"
                      f"abc -liberty {kit_liberty(corner)} -liberty {library} {dont_use}\n"
                      "opt_clean\n"
                      f"write_verilog -noattr {out}\n")
    return run(["yosys", "-q", "-s", str(script)], folder), out


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("adder4")
    result, out = map_adder(folder, view(CORNERS[0], "mapping"))
    if result.returncode != 0 or not out.is_file():
        pytest.fail(f"yosys failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return out


@pytest.fixture(scope="module")
def joined(mapped):
    out = mapped.with_name("adder4_joined.v")
    result = join_command(mapped, out)
    if result.returncode != 0:
        pytest.fail(f"sleepjoin failed: {result.stderr}")
    return out


def join_command(netlist, out, *options):
    return run([sys.executable, "-m", "georelax.sleepjoin", str(netlist), "--out", str(out), *options], ROOT)


def instances(path):
    modules = sleepjoin.read(Path(path).read_text(), str(path))
    assert len(modules) == 1
    return modules[0], modules[0].instances


def test_adder_maps_its_nand2_and_nor2_onto_lpsr_gates(mapped):
    _, found = instances(mapped)
    cells = [instance.cell for instance in found]
    lpsr = [cell for cell in cells if cell in ("georelax_a__lpsr_nand2_1", "georelax_a__lpsr_nor2_1")]
    assert len(lpsr) > 0
    assert not [cell for cell in cells if re.match(rf"{KIT_PREFIX}(nand|nor)\d", cell)]
    assert not [cell for cell in cells if cell.split("__")[-1] in SLEEP_CELLS]
    assert set(cells) - set(lpsr) <= {cell for cell in cells if re.match(rf"{KIT_PREFIX}(clk)?(inv|buf)_\d+$", cell)}


def test_full_liberty_cannot_be_mapped(tmp_path):
    result, _ = map_adder(tmp_path, view(CORNERS[0]))
    assert result.returncode != 0
    assert "ABC failed" in result.stdout + result.stderr


def test_every_sleep_pin_is_joined(mapped, joined):
    module, found = instances(joined)
    assert module.directions.get("SLP") == "input" and module.directions.get("SLPB") == "input"
    assert {"SLP", "SLPB"} <= set(module.ports)
    text = joined.read_text()
    sleepy = [instance for instance in found if instance.cell.startswith("georelax_a__lpsr_")]
    assert len(sleepy) == len([i for i in instances(mapped)[1] if i.cell.startswith("georelax_a__lpsr_")]) > 0
    for instance in sleepy:
        for pin in ("SLP", "SLPB"):
            assert pin in instance.pins, f"{instance.name}: {pin} is open"
            start, end = instance.pins[pin]
            assert text[start:end].strip() == pin, f"{instance.name}: {pin} is on {text[start:end]}"


def test_joined_adder_adds_every_pair_in_the_active_mode(tmp_path, joined):
    kit = pdk() / "libs.ref/sky130_fd_sc_hd/verilog"
    models = sorted((ROOT / "verilog").glob("georelax_a__*.v"))
    assert models, "verilog/ holds no model"
    bench = tmp_path / "testbench.v"
    bench.write_text("""`timescale 1ns / 1ps
module testbench;
  reg [3:0] a, b;
  reg slp, slpb;
  wire [4:0] sum;
  integer pair, errors;

  adder4 dut (.a(a), .b(b), .sum(sum), .SLP(slp), .SLPB(slpb));

  initial begin
    errors = 0;
    slp = 0;
    slpb = 1;
    for (pair = 0; pair < 256; pair = pair + 1) begin
      {a, b} = pair;
      #10;
      if (sum !== {1'b0, a} + {1'b0, b}) begin
        $display("WRONG a=%0d b=%0d sum=%b", a, b, sum);
        errors = errors + 1;
      end
    end
    $display("CHECKED %0d pairs, %0d wrong", pair, errors);
    $finish;
  end
endmodule
""")
    compiled = run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "bench.vvp", str(bench),
                    str(joined), *map(str, models), str(needed(kit / "primitives.v")),
                    str(needed(kit / "sky130_fd_sc_hd.v"))], tmp_path)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    result = run(["vvp", "-n", "bench.vvp"], tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert results(result.stdout, r"^CHECKED (\d+) pairs, (\d+) wrong$", 1) == [("256", "0")], result.stdout[-2000:]


def test_opensta_and_openroad_time_the_joined_netlist_with_the_active_view(tmp_path, joined):
    timing = f"""{corner_libraries("active")}
read_verilog {joined}
link_design adder4
set_case_analysis 0 [get_ports SLP]
set_case_analysis 1 [get_ports SLPB]
foreach pin [get_pins -hierarchical */SLP*] {{
  puts "SLEEP [get_full_name $pin] [get_full_name [get_nets -of_objects $pin]]"
}}
report_checks -unconstrained -corner {CORNERS[-1].name} -format end"""
    for tool in ("sta", "openroad"):
        script = timing
        if tool == "openroad":
            script = lefs() + "\n" + timing
        output = tcl(tool, script, tmp_path)
        assert not re.search(r"warning", output, re.I), output[-3000:]
        sleep = re.findall(r"^SLEEP \S+/(SLPB?) (\S+)$", output, re.M)
        assert len(sleep) == 2 * len([i for i in instances(joined)[1] if i.cell.startswith("georelax_a__lpsr_")])
        assert all(pin == net for pin, net in sleep), sleep


def test_mapping_view_drops_the_sleep_connections(tmp_path, joined):
    output = tcl("sta", f"""{corner_libraries("mapping")}
read_verilog {joined}
link_design adder4""", tmp_path)
    assert re.search(r"port SLP not found", output), output[-2000:]


@pytest.mark.parametrize("kind", ["active", ""])
def test_sleep_cells_are_no_equivalents_for_resizing(tmp_path, kind):
    corner = CORNERS[0]
    script = lefs() + f"""
read_liberty {view(corner, kind)}
read_liberty {kit_liberty(corner)}
read_verilog {CASES / 'lpsr_inv_path.v'}
link_design lpsr_inv_path"""
    for cell in ("lpsr_nand2_1", "aobuf_1"):
        script += f"""
puts EQUIVALENTS_{cell}
report_equiv_cells [get_lib_cells georelax_a__{cell}]
puts END_{cell}"""
    output = tcl("openroad", script, tmp_path)
    for cell, others in (("lpsr_nand2_1", {"georelax_a__keeper_nand2_1"}),
                         ("aobuf_1", {"sky130_fd_sc_hd__lpflow_clkbufkapwr_1"})):
        block = output.split(f"EQUIVALENTS_{cell}\n", 1)[1].split(f"END_{cell}", 1)[0]
        names = set(re.findall(r"^(georelax_a__\w+|sky130_fd_sc_hd__\w+)\s+\d", block, re.M))
        if kind:
            assert names == {f"georelax_a__{cell}"}, block
        else:
            assert names >= {f"georelax_a__{cell}"} | others, block


def join_case(tmp_path, text):
    netlist = tmp_path / "case.v"
    netlist.write_text(text)
    return join_command(netlist, tmp_path / "out.v")


GATE = "georelax_a__lpsr_nand2_1"


@pytest.mark.parametrize("body, message", [
    (f"  {GATE} g1 (a, b, SLP, SLPB, y);\n", "instance g1 .* connected by position"),
    (f"  {GATE} g2 (.A(a), .B(b), .SLP(1'b0), .Y(y));\n", "instance g2 has SLP on 1'b0"),
    (f"  {GATE} g3 (.A(a), .B(b), .SLPB(b), .Y(y));\n", "instance g3 has SLPB on b"),
])
def test_sleep_instance_that_cannot_be_joined_fails(tmp_path, body, message):
    result = join_case(tmp_path, f"module top (a, b, y);\n  input a, b;\n  output y;\n{body}endmodule\n")
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not (tmp_path / "out.v").exists()


def test_sleep_instance_below_the_top_fails(tmp_path):
    result = join_case(tmp_path, f"""module inner (a, y);
  input a;
  output y;
  {GATE} deep (.A(a), .B(a), .Y(y));
endmodule
module top (a, y);
  input a;
  output y;
  inner u (.a(a), .y(y));
endmodule
""")
    assert result.returncode != 0
    assert "instance deep" in result.stderr and "flatten" in result.stderr


def test_unknown_library_cell_fails(tmp_path):
    result = join_case(tmp_path, "module top (a, y);\n  input a;\n  output y;\n"
                                 "  georelax_a__mystery_1 m (.A(a), .Y(y));\nendmodule\n")
    assert result.returncode != 0
    assert "georelax_a__mystery_1" in result.stderr


def test_already_joined_pins_and_ports_are_kept(tmp_path):
    text = (f"module top (a, y, SLP, SLPB);\n  input a, SLP, SLPB;\n  output y;\n"
            f"  {GATE} g (.A(a), .B(a), .SLP(SLP), .SLPB(), .Y(y));\nendmodule\n")
    result = join_case(tmp_path, text)
    assert result.returncode == 0, result.stderr
    out = (tmp_path / "out.v").read_text()
    assert out == text.replace(".SLPB()", ".SLPB(SLPB)")


def test_ports_are_added_to_an_ansi_header(tmp_path):
    result = join_case(tmp_path, f"module top (input a, output y);\n  {GATE} g (.A(a), .B(a), .Y(y));\nendmodule\n")
    assert result.returncode == 0, result.stderr
    module, found = instances(tmp_path / "out.v")
    assert module.ports == ["a", "y", "SLP", "SLPB"]
    assert module.directions["SLP"] == module.directions["SLPB"] == "input"
    assert set(found[0].pins) == {"A", "B", "Y", "SLP", "SLPB"}


def test_missing_netlist_fails(tmp_path):
    result = join_command(tmp_path / "absent.v", tmp_path / "out.v")
    assert result.returncode != 0 and "absent.v" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "module top (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 i (.A(a), .Y(y));\n",
    "module top (a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_1 i (.A(a), .Y(y)\nendmodule\n",
    "module top (a, y);\n  input a;\n  y = a;\nendmodule\n",
    "module top (a, y);\n  input a;\n  ` y;\nendmodule\n",
    "not a netlist\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    result = join_case(tmp_path, text)
    assert result.returncode != 0
    assert "sleepjoin: error" in result.stderr
    with pytest.raises(JoinError):
        sleepjoin.join(text, "case.v", functions=ROOT / "cells" / "functions.toml")
