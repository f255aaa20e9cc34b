import os
import re
import subprocess

from conftest import ROOT
from georelax import characterise

# deep sleep with A=0 B=1 at ss, 100 C: Y is held high by junction leakage alone, so it follows
# the junction areas of the netlist; the B keeper with the junctions of the A keeper's n stack
# must hold Y as the A keeper does
DECK = """sleepy keeper, deep sleep with A=0 B=1, 10 s after the entry
.lib "{lib}" ss
.temp 100
.option gmin=1e-17 method=gear
.include "{netlist}"
vpwr VPWR 0 1.6
vpb VPB 0 1.6
vgnd VGND 0 0
vnb VNB 0 0
va A 0 0
vb B 0 1.6
vslp SLP 0 pwl(0 0 10n 0 10.1n 1.6)
vslpb SLPB 0 pwl(0 1.6 10n 1.6 10.1n 0)
x1 A B SLP SLPB VGND VNB VPB VPWR Y georelax_b__keeper_nand2_1
c1 Y 0 5f
.control
set num_threads=1
tran 1n 10 0 0.2
meas tran y_end find v(y) at=10
let share = y_end / 1.6
echo RESULT share $&share
.endc
.end
"""
GEOMETRY = re.compile(r"ad=\S+ pd=\S+ as=\S+ ps=\S+")


def devices(text):
    """Transistor lines by model, gate and the pair of diffusion nets."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sky130_fd_pr__"):
            found[(words[5], words[2], frozenset((words[1], words[3])))] = line
    return found


def with_junctions_of(netlist, other, gates):
    """The netlist with the junction geometry of the nfets on these gates taken from the other
    netlist, drain and source matched by net."""
    text = netlist
    mine, theirs = devices(netlist), devices(other)
    for key, line in mine.items():
        if "nfet" not in key[0] or key[1] not in gates:
            continue
        source = theirs[key]
        geometry = dict(re.findall(r"(ad|pd|as|ps)=(\S+)", source))
        if source.split()[1] != line.split()[1]:
            geometry = {"ad": geometry["as"], "pd": geometry["ps"], "as": geometry["ad"], "ps": geometry["pd"]}
        text = text.replace(line, GEOMETRY.sub(" ".join(f"{k}={geometry[k]}" for k in ("ad", "pd", "as", "ps")), line))
    return text


def held_high(tmp_path, netlist_text):
    netlist = tmp_path / "keeper.spice"
    netlist.write_text(netlist_text)
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "keeper.sp"
    deck.write_text(DECK.format(lib=lib, netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    return characterise.parse(run.stdout, ["share"])["share"]


def extracted(library):
    path = ROOT / "build" / "extracted" / f"{library}__keeper_nand2_1.spice"
    assert path.exists(), "run make characterise first"
    return path.read_text()


def test_the_n_stack_junctions_set_the_high_level_of_the_b_keeper(tmp_path):
    b, a = extracted("georelax_b"), extracted("georelax_a")
    assert held_high(tmp_path, b) < 0.6
    assert held_high(tmp_path, with_junctions_of(b, a.replace("georelax_a__", "georelax_b__"), {"A", "B"})) > 0.85

