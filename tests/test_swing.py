import json
import os
import subprocess
import tomllib

import pytest

from conftest import ROOT
from georelax import characterise, swing
from georelax.characterise import CharacteriseError

TIMES = [100, 1000, 10000]
LPSR_B = ["georelax_b__lpsr_nand2_1", "georelax_b__lpsr_nor2_1", "georelax_b__lpsr_inv_1"]


def made_up(samples, held, edge="fall", times=TIMES):
    """A session with one retention edge: samples and held level as shares of a 1 V supply."""
    mode = "retention1" if edge == "fall" else "retention0"
    after = {"A": 1 if edge == "fall" else 0, "SLP": 0 if edge == "fall" else 1, "SLPB": int(edge == "rise")}
    plan = {"leak.g17.3": {"mode": mode, "levels": after},
            f"swing.{mode}.A.x": {"mode": mode, "pin": "A", "side": {}, "edge": edge, "after": after,
                                  "slew": 0.08, "load": 0.006, "times_ns": times}}
    values = {"leak.g17.3": 1e-12, "level.g17.3": held}
    values.update({f"swing.{mode}.A.x.{i}": sample for i, sample in enumerate(samples)})
    return {"cell": "c", "corner": "tt", "vdd": 1.0, "plan": plan, "values": values}


def found(results):
    return [(results["cell"], results["corner"], *edge) for edge in swing.edges(results)]


@pytest.mark.parametrize("end, agrees", [(0.2099, True), (0.2101, False), (0.1901, True), (0.1899, False)])
def test_last_sample_must_agree_with_the_held_level(end, agrees):
    results = made_up([0.5, 0.3, end], 0.2)
    if agrees:
        assert swing.edges(results)[0][2][-1] == end
    else:
        with pytest.raises(CharacteriseError, match="the held state is at 0.200"):
            swing.edges(results)


def test_missing_sample_fails():
    results = made_up([0.5, 0.3, 0.2], 0.2)
    del results["values"]["swing.retention1.A.x.1"]
    with pytest.raises(CharacteriseError, match="no swing.retention1.A.x.1"):
        swing.edges(results)


def test_session_without_a_retention_edge_fails():
    results = made_up([0.5, 0.3, 0.2], 0.2)
    results["plan"] = {name: entry for name, entry in results["plan"].items() if not name.startswith("swing")}
    with pytest.raises(CharacteriseError, match="no retention edge"):
        swing.edges(results)


def test_edge_without_its_held_state_fails():
    results = made_up([0.5, 0.3, 0.2], 0.2)
    del results["plan"]["leak.g17.3"]
    with pytest.raises(CharacteriseError, match="no held state"):
        swing.edges(results)


def test_report_refuses_other_sample_times(tmp_path):
    paths = []
    for index, times in enumerate((TIMES, [100, 1000, 20000])):
        path = tmp_path / f"{index}.json"
        path.write_text(json.dumps(made_up([0.5, 0.3, 0.2], 0.2, times=times)))
        paths.append(path)
    assert swing.main(["--out", str(tmp_path / "swing.csv"), str(paths[0])]) == 0
    assert swing.main(["--out", str(tmp_path / "swing.csv")] + [str(path) for path in paths]) == 1


def test_garbled_session_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{")
    assert swing.main(["--out", str(tmp_path / "swing.csv"), str(path)]) == 1


@pytest.mark.parametrize("edge, samples, held, step, misses", [
    # a fall must end under the highest low, and settle at least the margin under it
    ("fall", [0.5, 0.34, 0.2], 0.2, 1000, 0),
    ("fall", [0.5, 0.35, 0.2], 0.2, 1000, 1),
    ("fall", [0.5, 0.34, 0.2], 0.2, 999, 1),
    ("fall", [0.5, 0.34, 0.251], 0.251, 1000, 1),
    ("fall", [0.5, 0.34, 0.249], 0.249, 1000, 0),
    # a rise must end over the lowest high, and settle at least the margin over it
    ("rise", [0.5, 0.66, 0.8], 0.8, 1000, 0),
    ("rise", [0.5, 0.65, 0.8], 0.8, 1000, 1),
    ("rise", [0.5, 0.66, 0.749], 0.749, 1000, 1),
    ("rise", [0.5, 0.66, 0.751], 0.751, 1000, 0),
    ("rise", [0.5, 0.66, 0.8], 0.8, 99, 1),
])
def test_stated_swing_needs_the_level_in_time_and_the_margin(edge, samples, held, step, misses):
    results = made_up(samples, held, edge)
    assert len(swing.stated_misses(found(results), (0.35, 0.65), step, 0.1)) == misses


# the committed configuration against the committed report of the sessions

def stated(name):
    config = tomllib.loads((ROOT / "signoff" / "georelax_b.toml").read_text())
    for cell in config["cell"]:
        if cell["name"] == name:
            low, high = (float(level.split("*")[0]) for level in cell["levels"]["Y"])
            return (low, high), cell["step_ns"]
    raise AssertionError(f"{name} has no [[cell]] row")


def sessions(cell):
    found_all = []
    for corner in ("tt", "ss"):
        path = ROOT / "build" / "char" / corner / cell / "results.json"
        assert path.exists(), "run make characterise first"
        found_all += found(json.loads(path.read_text()))
    return found_all


@pytest.mark.parametrize("cell", LPSR_B)
def test_stated_swing_of_template_b_fits_both_corners(cell):
    levels, step = stated(cell)
    assert swing.stated_misses(sessions(cell), levels, step, 0.1) == []


@pytest.mark.parametrize("configuration", ["georelax_b", "georelax_b_dense"])
def test_dense_configuration_states_the_same_swing(configuration):
    config = tomllib.loads((ROOT / "signoff" / f"{configuration}.toml").read_text())
    for cell in config["cell"]:
        if cell["name"] in LPSR_B and "levels" in cell:
            assert (tuple(float(level.split("*")[0]) for level in cell["levels"]["Y"]), cell["step_ns"]) == \
                stated(cell["name"])


HAND_DECK = """hand-built deck: LPSR NAND2, retention 1, A rises with B high, written apart from the characteriser
.lib "{lib}" {corner}
.temp {temp}
.option gmin=1e-17 method=gear
.include "{netlist}"
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
vb B 0 {vdd}
vslp SLP 0 0
vslpb SLPB 0 0
va A 0 pwl(0 0 1n 0 1.4n {vdd})
cl Y 0 6f
x1 A B SLP SLPB VGND VNB VPB VPWR Y georelax_b__lpsr_nand2_1
.control
set num_threads=1
tran 1n 31m 0 100u
meas tran early find v(y) at=1.0012u
meas tran late find v(y) at=30.0000012m
let early = early / {vdd}
let late = late / {vdd}
echo RESULT early $&early
echo RESULT late $&late
.endc
.end
"""


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_swing_samples_equal_a_hand_built_deck(tmp_path, corner):
    cell = "georelax_b__lpsr_nand2_1"
    path = ROOT / "build" / "char" / corner / cell / "results.json"
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.exists() and netlist.exists(), "run make characterise first"
    results = json.loads(path.read_text())
    [(_, entry, samples, _)] = [edge for edge in swing.edges(results) if edge[0] == "swing.retention1.A.B1SLP0SLPB0"]
    corners = {c.name: c for c in characterise.corners(ROOT / "signoff" / "georelax_b.limits.toml")}
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "hand.sp"
    deck.write_text(HAND_DECK.format(lib=lib, corner=corner, temp=corners[corner].temp, vdd=corners[corner].vdd,
                                     netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    hand = characterise.parse(run.stdout, ["early", "late"])
    assert samples[entry["times_ns"].index(1000)] == pytest.approx(hand["early"], abs=0.01)
    assert samples[entry["times_ns"].index(30000000)] == pytest.approx(hand["late"], abs=0.01)
