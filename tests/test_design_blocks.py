import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT
from georelax import domaincheck
from georelax.characterise import GMIN, corners
from georelax.sleepjoin import FUNCTIONS, sleep_cells

BLOCK = ROOT / "build" / "block" / "design_a"
RTL = ROOT / "blocks" / "design_a" / "design_a.v"
TESTBENCH = ROOT / "blocks" / "design_a" / "testbench.v"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = corners(ROOT / "signoff" / "georelax_a.limits.toml")
ISOLATION = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
UTILISATION = 0.65

# OpenSTA against ngspice on the worst path, from the launching clock pin to the capturing D pin
PATH_TOLERANCE = 0.10


def needed(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing (make block-design-a)")
    return Path(path)


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a folder with sky130A")
    return Path(root) / "sky130A"


def kit_file(kind, name):
    return needed(pdk() / "libs.ref" / "sky130_fd_sc_hd" / kind / name)


def run(command, cwd, timeout=600):
    try:
        return subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                              timeout=timeout, stdin=subprocess.DEVNULL, env=dict(os.environ, TMPDIR="/tmp"))
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} ran past {timeout} s")


# testbench

def simulate(folder, *sources):
    models = [kit_file("verilog", "primitives.v"), kit_file("verilog", "sky130_fd_sc_hd.v")]
    compiled = run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "bench.vvp", TESTBENCH,
                    *sources, *models], folder)
    assert compiled.returncode == 0, compiled.stderr[-2000:]
    result = run(["vvp", "-n", "bench.vvp"], folder)
    found = re.findall(r"^CHECKED (\d+) cycles, (\d+) wrong$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:]
    return int(found[0][0]), int(found[0][1]), result.stdout


def test_rtl_passes_its_testbench(tmp_path):
    checked, wrong, output = simulate(tmp_path, RTL)
    assert checked > 1000 and wrong == 0, output[-2000:]


@pytest.mark.parametrize("edit", [
    ("a < b", "a <= b"),
    ("3'd4: result = a ^ b", "3'd4: result = a | b"),
    (".SLEEP(ISO)", ".SLEEP(1'b0)"),
], ids=["compare", "xor", "isolation"])
def test_testbench_catches_a_wrong_rtl(tmp_path, edit):
    text = RTL.read_text()
    assert edit[0] in text
    wrong_rtl = tmp_path / "design_a.v"
    wrong_rtl.write_text(text.replace(*edit))
    _, wrong, _ = simulate(tmp_path, wrong_rtl)
    assert wrong > 0


def test_testbench_catches_one_swapped_gate_in_the_mapped_netlist(tmp_path):
    netlist = needed(BLOCK / "design_a.v").read_text()
    first = re.search(r"georelax_a__lpsr_nand2_1(\s+\S+\s*\()", netlist)
    assert first
    swapped = tmp_path / "swapped.v"
    swapped.write_text(netlist[:first.start()] + "georelax_a__lpsr_nor2_1" + netlist[first.end() - len(first[1]):])
    models = sorted((ROOT / "build" / "verilog").glob("georelax_a__*.v"))
    _, wrong, _ = simulate(tmp_path, swapped, *models)
    assert wrong > 0


def test_testbench_without_the_block_fails_to_compile(tmp_path):
    compiled = run(["iverilog", "-g2012", "-o", "bench.vvp", TESTBENCH], tmp_path)
    assert compiled.returncode != 0


# routed block

@pytest.fixture(scope="module")
def routed():
    return domaincheck.read_def(needed(BLOCK / "6_final.def"))


@pytest.fixture(scope="module")
def joined():
    return domaincheck.read_verilog(needed(BLOCK / "design_a.v"))


def lefs():
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set")
    return [needed(Path(home) / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef")] + \
        sorted((ROOT / "build" / "lef").glob("georelax_a__*.lef"))


def test_routed_block_keeps_the_sleep_domain(routed, joined):
    directions = domaincheck.lef_directions(lefs())
    sleepy = sleep_cells(set(joined.masters.values()), FUNCTIONS)
    assert len([master for master in joined.masters.values() if master in sleepy]) > 100
    assert domaincheck.check(routed, directions, sleepy, {(ISOLATION, "A")}, joined) == []


def test_sleep_domain_holds_lpsr_cells_only(joined):
    georelax = {master for master in joined.masters.values() if master.startswith("georelax_a__")}
    assert georelax == {"georelax_a__lpsr_nand2_1", "georelax_a__lpsr_nor2_1", "georelax_a__lpsr_inv_1"}


def test_signoff_run_lists_exactly_the_cells_the_block_places(routed):
    configuration = tomllib.loads((ROOT / "signoff" / "georelax_a_design.toml").read_text())
    placed = {master for master in routed.masters.values() if master.startswith("georelax_a__")}
    assert set(configuration["library"]["cells"]) == placed
    assert configuration["spice"]["options"] == f"gmin={GMIN:g}"


def macro_sizes(paths):
    sizes = {}
    for path in paths:
        for match in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\b", path.read_text(), re.M | re.S):
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match[2], re.M)
            cell_class = re.search(r"^\s*CLASS\s+(.+?)\s*;", match[2], re.M)
            if size:
                sizes[match[1]] = (float(size[1]) * float(size[2]), cell_class[1] if cell_class else "")
    return sizes


def test_utilisation_from_the_def_is_at_least_the_stated_share(routed):
    """The flow's figure, counted again from the routed DEF and the LEF sizes."""
    sizes = macro_sizes(lefs())
    cells = sum(sizes[master][0] for master, *_ in routed.components.values()
                if sizes[master][1] not in ("CORE WELLTAP", "CORE SPACER"))
    text = needed(BLOCK / "6_final.def").read_text()
    rows = re.findall(r"^\s*ROW\s+\S+\s+unithd\s+(-?\d+)\s+(-?\d+)\s+\w+\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)", text, re.M)
    core = sum(int(count) * int(step) for *_, count, step in rows) / 1000 * 2.72
    share = cells / core
    flow = re.search(r"^utilisation: ([\d.]+)% of the core in cells", needed(BLOCK / "flow.log").read_text(), re.M)
    assert flow and abs(float(flow[1]) - 100 * share) < 0.1
    assert share >= UTILISATION


# worst path, OpenSTA against ngspice

@dataclass
class Point:
    pin: str
    edge: str
    slew: float
    time: float
    cell: str

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0]

    @property
    def port(self):
        return self.pin.rsplit("/", 1)[1]


POINT = re.compile(r"^\s*(?:[\d.]+\s+)?([\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")


def worst_path(report):
    """Points of the first path of an OpenSTA report with slews, up to its data arrival time."""
    text = needed(report).read_text()
    if "data arrival time" not in text:
        pytest.fail(f"{report} holds no path")
    points = []
    for line in text.split("data arrival time", 1)[0].splitlines():
        match = POINT.match(line)
        if match and "/" in match[5]:
            slew, _, time, edge, pin, cell = match.groups()
            points.append(Point(pin, "rise" if edge == "^" else "fall", float(slew), float(time), cell))
    launch = [index for index, point in enumerate(points) if point.port == "CLK"]
    if not launch or len(points) < launch[0] + 4:
        pytest.fail(f"{report}: no register-to-register path")
    return points[launch[0]:]


def spef_caps(path):
    """Wire capacitance of every net in pF, by net name without escapes."""
    text = needed(path).read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(FF|PF)\s*$", text, re.M)
    if not unit:
        pytest.fail(f"{path}: no *C_UNIT")
    scale = float(unit[1]) * (1e-3 if unit[2] == "FF" else 1.0)
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", text.split("*NAME_MAP", 1)[1].split("*PORTS", 1)[0], re.M)) \
        if "*NAME_MAP" in text else {}
    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+([\d.eE+-]+)", text, re.M):
        caps[names.get(key, key).replace("\\", "")] = float(value) * scale
    if not caps:
        pytest.fail(f"{path}: no *D_NET")
    return caps


def liberty_caps(corner, pins, folder):
    """Input capacitance in pF of each (cell, pin) at the corner, as OpenSTA reads it."""
    script = folder / f"caps_{corner.name}.tcl"
    lines = [f"read_liberty {library}" for library in corner_libraries(corner)]
    lines += [f"puts \"CAP {cell} {pin} [get_property [get_lib_pins */{cell}/{pin}] capacitance]\""
              for cell, pin in sorted(pins)]
    script.write_text("\n".join(lines) + "\n")
    result = run(["sta", "-no_init", "-exit", script], folder)
    found = {(cell, pin): float(value) for cell, pin, value in
             re.findall(r"^CAP (\S+) (\S+) ([\d.eE+-]+)$", result.stdout, re.M)}
    if len(found) != len(pins):
        pytest.fail(f"OpenSTA gave {len(found)} of {len(pins)} pin capacitances:\n{result.stdout[-2000:]}")
    return found


def corner_libraries(corner):
    name = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}[corner.name]
    return [needed(ROOT / "lib" / f"georelax_a__{name}_active.lib"), kit_file("lib", f"sky130_fd_sc_hd__{name}.lib")]


def kit_slew_span(corner):
    text = corner_libraries(corner)[1].read_text()[:20000]
    low = re.search(r"slew_lower_threshold_pct_rise\s*:\s*([\d.]+)", text)
    high = re.search(r"slew_upper_threshold_pct_rise\s*:\s*([\d.]+)", text)
    if not (low and high):
        pytest.fail("the kit Liberty states no slew thresholds")
    return (float(high[1]) - float(low[1])) / 100


# the input of each on-path cell that does not block the edge, by the cell's other pins
SIDE_LEVELS = {
    "georelax_a__lpsr_nand2_1": {"A": 1, "B": 1},
    "georelax_a__lpsr_nor2_1": {"A": 0, "B": 0},
    "georelax_a__lpsr_inv_1": {},
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": {"SLEEP": 0},
}
SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "SLP": "0", "SLPB": "vpwr"}


def subcircuit_ports(cell):
    text = needed(EXTRACTED / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.+)$", text, re.M | re.I)
    if not match:
        pytest.fail(f"{EXTRACTED / cell}.spice has no subcircuit {cell}")
    return match[1].split()


def path_deck(corner, points, netlist, wires, caps):
    """The deck, the edge of the last node and the OpenSTA delay from the launching CLK pin."""
    launch, end = points[0], points[-1]
    stages = [(points[1].instance, points[1].cell, "CLK", points[1].port, points[1].edge)]
    for entry, exit_ in zip(points[2:-1:2], points[3:-1:2]):
        if entry.instance != exit_.instance:
            pytest.fail(f"cannot pair {entry.pin} with {exit_.pin}")
        if entry.cell not in SIDE_LEVELS:
            pytest.fail(f"no side levels for {entry.cell} on the path")
        stages.append((entry.instance, entry.cell, entry.port, exit_.port, exit_.edge))
    connections = netlist.connections()
    vdd = corner.vdd
    clock_ramp = launch.slew / kit_slew_span(corner)
    delay = end.time - launch.time
    first = 1.0
    second = first + 3 * delay + 5
    stop = second + 3 * delay + 5
    start_level = 0 if stages[0][4] == "rise" else vdd
    models = pdk() / "libs.tech" / "combined" / "sky130.lib.spice"
    cells = sorted({cell for _, cell, *_ in stages} | {end.cell})
    lines = [f"design_a worst path at {corner.name}, {len(stages)} stages, active mode",
             f'.lib "{needed(models)}" {corner.process}', f".temp {corner.temp}", f".option gmin={GMIN}"]
    lines += [f'.include "{EXTRACTED / cell}.spice"' for cell in cells]
    lines += [f"v_vpwr vpwr 0 {vdd}",
              f"v_clock clock 0 pwl(0 0 {first}n 0 {first + clock_ramp:.4f}n {vdd} {(first + second) / 2:.4f}n {vdd} "
              f"{(first + second) / 2 + clock_ramp:.4f}n 0 {second}n 0 {second + clock_ramp:.4f}n {vdd})",
              f"v_data data 0 pwl(0 {start_level} {first + 2}n {start_level} {first + 2.1}n {vdd - start_level})"]

    previous = None
    for index, (instance, cell, entry, exit_, _) in enumerate(stages):
        pins = connections.get(instance)
        if pins is None:
            pytest.fail(f"{instance} is not in the routed netlist")
        node = f"n{index}"
        wiring = {**SUPPLIES, entry: "clock" if index == 0 else previous, exit_: node}
        if index == 0:
            wiring["D"] = "data"
        for pin, level in SIDE_LEVELS.get(cell, {}).items():
            if pin != entry:
                wiring[pin] = "vpwr" if level else "0"
        ports = subcircuit_ports(cell)
        missing = [port for port in ports if port not in wiring]
        if missing:
            pytest.fail(f"{instance}: no connection for {missing}")
        lines.append(f"x{index} {' '.join(wiring[port] for port in ports)} {cell}")

        # the next on-path input is a cell of the deck, and every other load a capacitor
        net = pins[exit_]
        following = (stages[index + 1][0], stages[index + 1][2]) if index + 1 < len(stages) else None
        loads = [(other, pin) for other, pin in netlist.nets[net]
                 if other != domaincheck.PORT and (other, pin) != (instance, exit_) and (other, pin) != following]
        if net.replace("\\", "") not in wires:
            pytest.fail(f"net {net} has no parasitics in the SPEF")
        load = wires[net.replace("\\", "")] + sum(caps[netlist.masters[other], pin] for other, pin in loads)
        lines.append(f"c{index} {node} 0 {load:.6g}p")
        previous = node

    half = vdd / 2
    edge = stages[-1][4]
    lines += [".control", f"tran 10p {stop:.3f}n",
              f"meas tran clock_edge when v(clock)={half:g} rise=2",
              f"meas tran end_edge when v({previous})={half:g} {edge}=1 td={second}n",
              "let delay = (end_edge - clock_edge) * 1e9", "echo RESULT $&delay", ".endc", ".end"]
    return "\n".join(lines) + "\n", delay


def path_loads(points, netlist):
    pins = set()
    for point in points:
        if point.instance in netlist.masters:
            net = netlist.connections()[point.instance].get(point.port)
            for other, pin in netlist.nets.get(net, []):
                if other != domaincheck.PORT:
                    pins.add((netlist.masters[other], pin))
    return pins


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_worst_path_times_as_ngspice_does(tmp_path, corner):
    points = worst_path(BLOCK / f"timing_{corner.name}.rpt")
    netlist = domaincheck.read_verilog(needed(BLOCK / "6_final.v"))
    wires = spef_caps(BLOCK / "6_final.spef")
    caps = liberty_caps(corner, path_loads(points, netlist), tmp_path)
    text, timed = path_deck(corner, points, netlist, wires, caps)
    deck = tmp_path / f"path_{corner.name}.sp"
    deck.write_text(text)
    result = run(["ngspice", "-b", deck.name], tmp_path, timeout=900)
    found = re.findall(r"^RESULT (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1:
        pytest.fail(f"ngspice failed on {deck}:\n{result.stdout[-2000:]}{result.stderr[-1000:]}")
    simulated = float(found[0])
    error = timed / simulated - 1
    print(f"{corner.name}: {len(points)} points, OpenSTA {timed:.3f} ns, ngspice {simulated:.3f} ns, {error:+.1%}")
    assert abs(error) <= PATH_TOLERANCE, \
        f"{corner.name}: OpenSTA {timed:.3f} ns, ngspice {simulated:.3f} ns, {error:+.1%} over {len(points)} points"


def test_every_instance_is_on_both_supplies(routed, joined):
    """A dont_touch instance is skipped by global connections, so the flow sets it after the grid."""
    text = needed(BLOCK / "6_final.def").read_text()
    special = re.search(r"^SPECIALNETS \d+ ;(.*?)^END SPECIALNETS", text, re.M | re.S)
    assert special, "the routed DEF has no SPECIALNETS"
    supplies = {}
    for statement in special[1].split(";"):
        match = re.match(r"\s*-\s+(\S+)(.*)", statement, re.S)
        if match:
            supplies[match[1]] = {(domaincheck.unescape(instance), pin) for instance, pin in
                                  re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", match[2].split("+")[0])}
    directions = domaincheck.lef_directions(lefs())
    assert set(joined.masters) <= set(routed.masters)
    open_pins = [f"{instance}/{pin}" for instance, master in joined.masters.items()
                 for pin, net in (("VPWR", "VPWR"), ("VGND", "VGND"))
                 if pin in directions.get(master, {}) and (instance, pin) not in supplies.get(net, set())]
    assert not open_pins, f"{len(open_pins)} supply pins are open: {open_pins[:5]}"


def test_sleep_instances_are_dont_touch_in_the_routed_database(tmp_path, joined):
    script = tmp_path / "dont_touch.tcl"
    script.write_text(f"""read_db {needed(BLOCK / '6_final.odb')}
set count 0
foreach inst [[ord::get_db_block] getInsts] {{
  if {{[$inst isDoNotTouch]}} {{
    incr count
  }}
}}
puts "DONT_TOUCH $count"
""")
    result = run(["openroad", "-no_init", "-exit", script], tmp_path)
    found = re.findall(r"^DONT_TOUCH (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    sleepy = sleep_cells(set(joined.masters.values()), FUNCTIONS)
    assert int(found[0]) == sum(1 for master in joined.masters.values() if master in sleepy)


# the timing run's own limits

def block_settings():
    text = (ROOT / "blocks" / "design_a" / "config.mk").read_text()
    return dict(re.findall(r"^BLOCK_design_a_(\w+) := (.+)$", text, re.M))


def timing(folder, period, edit=lambda text: text):
    """Output of blocks/flow/timing.tcl on a copy of the routed block, with its SPEF edited."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_final.v").write_text(needed(BLOCK / "6_final.v").read_text())
    (folder / "6_final.spef").write_text(edit(needed(BLOCK / "6_final.spef").read_text()))
    settings = block_settings()
    environment = dict(os.environ, BLOCK_DIR=str(folder), TOP="design_a", CORNERS=settings["CORNERS"],
                       PERIOD=f"{period:.4f}", CLOCK=settings["CLOCK"], CASE=settings["CASE"],
                       INPUT_SLEW=settings["INPUT_SLEW"], OUTPUT_LOAD=settings["OUTPUT_LOAD"])
    for corner in CORNERS:
        environment[f"LIBERTY_{corner.name}"] = " ".join(map(str, corner_libraries(corner)))
    result = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "blocks" / "flow" / "timing.tcl")],
                            cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    return result.stdout + result.stderr


def setup_slacks(output):
    return {corner: float(slack) for corner, slack in re.findall(r"^TIMING (\S+) setup slack (\S+) ns", output, re.M)}


def test_timing_passes_just_over_and_fails_just_under_the_worst_path(tmp_path):
    period = float(block_settings()["PERIOD"])
    stated = timing(tmp_path / "stated", period)
    assert "TIMING_DONE" in stated, stated[-2000:]
    worst = min(setup_slacks(stated).values())
    assert worst > 0

    # the setup slack moves with the period one for one
    just_over = timing(tmp_path / "over", period - worst + 0.002)
    assert "TIMING_DONE" in just_over, just_over[-2000:]
    assert 0 < min(setup_slacks(just_over).values()) < 0.004
    just_under = timing(tmp_path / "under", period - worst - 0.002)
    assert "TIMING_DONE" not in just_under and "negative slack" in just_under


def test_timing_without_parasitics_on_a_net_fails(tmp_path):
    def drop_first_net(text):
        start = text.index("*D_NET")
        end = text.index("*END", start) + len("*END")
        return text[:start] + text[end:]
    output = timing(tmp_path, 10, drop_first_net)
    assert "TIMING_DONE" not in output and "have no parasitics" in output


def test_timing_without_a_spef_fails(tmp_path):
    output = timing(tmp_path, 10, lambda text: "")
    assert "TIMING_DONE" not in output
