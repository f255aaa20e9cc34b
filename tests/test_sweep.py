import json

import pytest

from conftest import CASES, ROOT
from georelax import build, netlist, sweep, symbolic
from georelax.sweep import SweepError

PFET = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
BINS = {PFET: [(420, 550), (550, 1000), (1000, 3000)], NFET: [(420, 550), (550, 1000), (1000, 3000)],
        SPECIAL: [(360, 390), (390, 420)]}


def model_of(row, width):
    return netlist.model(row, width, 420)


# bins

def test_bins_of_the_kit_models_at_both_corners():
    assert sweep.model_bins(PFET, ["tt", "ss"], 150)[:3] == BINS[PFET]
    assert sweep.model_bins(NFET, ["tt", "ss"], 150)[:3] == BINS[NFET]
    assert sweep.model_bins(SPECIAL, ["tt", "ss"], 150) == BINS[SPECIAL]


MODEL_FILE = """.subckt toy_fet d g s b
mtoy d g s b toy_model l = {{l}} w = {{w}}
.ends toy_fet
.model toy_model.0 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = {low} wmax = 5.5e-07
+ level = 54
.model toy_model.1 nmos
+ lmin = 1.5e-07 lmax = 1.8e-07 wmin = 5.5e-07 wmax = 1e-06
"""


def kit(tmp_path, tt_low="4.2e-07", ss_low="4.2e-07"):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.include tt.spice\n.endl tt\n.lib ss\n.include ss.spice\n.endl ss\n")
    (combined / "tt.spice").write_text(MODEL_FILE.format(low=tt_low))
    (combined / "ss.spice").write_text(MODEL_FILE.format(low=ss_low))
    return tmp_path


def test_bins_of_a_made_up_kit(tmp_path):
    assert sweep.model_bins("toy_fet", ["tt", "ss"], 150, kit(tmp_path)) == [(420, 550), (550, 1000)]


def test_bins_that_differ_between_corners_fail(tmp_path):
    with pytest.raises(SweepError, match="bins of ss differ"):
        sweep.model_bins("toy_fet", ["tt", "ss"], 150, kit(tmp_path, ss_low="4.3e-07"))


def test_a_bin_without_its_limits_fails(tmp_path):
    root = kit(tmp_path)
    path = root / "sky130A" / "libs.tech" / "combined" / "tt.spice"
    path.write_text(path.read_text().replace("wmin = 5.5e-07 wmax = 1e-06", "wmax = 1e-06"))
    with pytest.raises(SweepError, match="without its four limits"):
        sweep.model_bins("toy_fet", ["tt"], 150, root)


def test_a_model_that_no_file_defines_fails(tmp_path):
    with pytest.raises(SweepError, match="no model file of corner tt"):
        sweep.model_bins("other_fet", ["tt"], 150, kit(tmp_path))


def test_a_missing_included_file_fails(tmp_path):
    root = kit(tmp_path)
    (root / "sky130A" / "libs.tech" / "combined" / "ss.spice").unlink()
    with pytest.raises(SweepError, match="ss.spice: included by the ss models and missing"):
        sweep.model_bins("toy_fet", ["ss"], 150, root)


@pytest.mark.parametrize("width, index", [(549, 0), (550, 1), (999, 1), (1000, 2), (419, None)])
def test_a_bin_holds_its_lower_edge(width, index):
    assert sweep.bin_of(width, BINS[PFET]) == index


# points

@pytest.mark.parametrize("total, drawn", [
    (1000, (1, 1000)), (1005, None), (1010, (2, 505)),     # the p window is 1.00 um
    (650, (1, 650)), (655, None), (840, (2, 420)), (830, None),  # two nfet fingers keep 0.42 um
    (420, (1, 420)), (415, None),
])
def test_a_device_just_past_the_window_or_the_least_width(total, drawn):
    window = 1000 if total in (1000, 1005, 1010) else 650
    assert sweep.drawing(total, window, 420) == drawn


def test_points_lie_on_both_sides_of_every_edge():
    bins = BINS.__getitem__
    assert sweep.points("p", 1000, 420, 1000, model_of, bins) == [420, 545, 550, 995, 1000, 1010, 1090, 1100, 1500]
    assert sweep.points("n", 650, 420, 650, model_of, bins) == [420, 545, 550, 650, 840, 970]
    assert sweep.points("n", 360, 360, 650, model_of, bins) == [360, 385, 390, 415, 420, 540]


# variant sources

def rows_of(stem):
    return sweep.read_rows((ROOT / "cells" / f"{stem}.cell").read_text())


# an inverter with the pull-up pfet drawn as two fingers, the sweep's recommendation of one run
FOLDED = CASES / "lpsr_inv_folded"


def folded_rows():
    return sweep.read_rows(FOLDED.with_suffix(".cell").read_text())


PRESENT = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 1000, "pulldown_n": 650}
DRAWN = {"lpsr_nand2": PRESENT, "lpsr_nor2": PRESENT, "lpsr_inv": PRESENT}
FOLDED_WIDTHS = {"pullup_p": 1500, "pullup_n": 385, "pulldown_p": 550, "pulldown_n": 650}


@pytest.mark.parametrize("stem", DRAWN)
def test_present_widths_are_read_from_the_source(stem):
    rows, _ = rows_of(stem)
    assert sweep.present_widths(rows) == DRAWN[stem]


def gates(cell, row, net, rail):
    tokens = cell.rows[row]
    return [t.width for c, t in enumerate(tokens) if t.kind == "gate" and t.net == net
            and rail in (tokens[c - 1].net, tokens[c + 1].net)]


@pytest.mark.parametrize("stem", ["lpsr_nand2", "lpsr_nor2", "lpsr_inv"])
@pytest.mark.parametrize("role, total, expected", [
    ("pullup_p", 420, [420]), ("pullup_p", 1500, [750, 750]),
    ("pullup_n", 540, [540]),
    ("pulldown_p", 420, [420]), ("pulldown_p", 1000, [1000]), ("pulldown_p", 1010, [505, 505]),
    ("pulldown_n", 420, [420]), ("pulldown_n", 970, [485, 485]),
])
def test_a_resized_source_parses_with_the_device_at_its_width(stem, role, total, expected):
    text = (ROOT / "cells" / f"{stem}.cell").read_text()
    rows, lines = sweep.read_rows(text)
    sweep.resize(rows, role, total, 1000 if sweep.ROLES[role][0] == "p" else 650)
    cell = symbolic.parse_text(sweep.write_rows(text, rows, lines))
    row, net, rail = sweep.ROLES[role]
    assert gates(cell, row, net, rail) == expected
    present = symbolic.parse_text(text)
    for other, (other_row, other_net, other_rail) in sweep.ROLES.items():
        if other != role:
            assert gates(cell, other_row, other_net, other_rail) == gates(present, other_row, other_net, other_rail)
    logic = {t.width for r in ("p", "n") for t in cell.rows[r] if t.kind == "gate" and t.net in ("A", "B")}
    assert logic == {1000, 650}


def test_a_folded_variant_builds(tmp_path, template_a):
    text = (ROOT / "cells" / "lpsr_nand2.cell").read_text()
    rows, lines = sweep.read_rows(text)
    sweep.resize(rows, "pulldown_n", 970, 650)
    sweep.resize(rows, "pullup_p", 1500, 1000)
    source = tmp_path / "lpsr_nand2.cell"
    source.write_text(sweep.write_rows(text, rows, lines))
    present = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 1000, "pulldown_n": 650}
    widths = {**present, "pulldown_n": 970, "pullup_p": 1500}
    source.with_suffix(".spice").write_text(sweep.schematic((ROOT / "cells" / "lpsr_nand2.spice").read_text(),
                                                            widths, present, {"p": 1000, "n": 650}, model_of))
    source.with_suffix(".v").write_text((ROOT / "cells" / "lpsr_nand2.v").read_text())
    name, width, _ = build.build_cell(str(source), template_a, tmp_path / "out")
    devices = [line.split() for line in (tmp_path / "out" / "netlist" / f"{name}.spice").read_text().splitlines()
               if line.startswith("X")]
    assert sorted(d[5] for d in devices if d[2] == "SLPB" and "VGND" in (d[1], d[3])) == [NFET, NFET]
    assert [d[6] for d in devices if d[2] == "SLP" and "VPWR" in (d[1], d[3])] == ["w=0.750", "w=0.750"]
    assert width > 5060


INVERTER_BEFORE = {"p": "VGND SLP/0.55 VG . VP A/1.00< Y | VP SLP/1 VPWR . .",
                   "n": ". . VGND SLPB/0.65 VG A/0.65< Y . . VPWR SLPB/0.385 VP"}


def row_text(tokens):
    return " ".join(("| " if broken else "") + word for word, broken in tokens)


def test_a_folded_device_unfolds_to_one_finger():
    rows, _ = folded_rows()
    assert sweep.find(rows, "pullup_p") == [8, 10]
    sweep.resize(rows, "pullup_p", 1000, 1000)
    assert {row: row_text(tokens) for row, tokens in rows.items()} == INVERTER_BEFORE
    sweep.resize(rows, "pullup_p", 1500, 1000)
    assert sweep.present_widths(rows)["pullup_p"] == 1500 and len(sweep.find(rows, "pullup_p")) == 2


def test_a_folded_variant_of_the_inverter_builds_at_one_finger(tmp_path, template_a):
    text = FOLDED.with_suffix(".cell").read_text()
    rows, lines = sweep.read_rows(text)
    sweep.resize(rows, "pullup_p", 1000, 1000)
    source = tmp_path / "lpsr_inv.cell"
    source.write_text(sweep.write_rows(text, rows, lines))
    present = FOLDED_WIDTHS
    widths = {**present, "pullup_p": 1000}
    source.with_suffix(".spice").write_text(sweep.schematic(FOLDED.with_suffix(".spice").read_text(),
                                                            widths, present, {"p": 1000, "n": 650}, model_of))
    source.with_suffix(".v").write_text(FOLDED.with_suffix(".v").read_text())
    name, width, _ = build.build_cell(str(source), template_a, tmp_path / "out")
    devices = [line.split() for line in (tmp_path / "out" / "netlist" / f"{name}.spice").read_text().splitlines()
               if line.startswith("X")]
    assert [d[6] for d in devices if d[2] == "SLP" and "VPWR" in (d[1], d[3])] == ["w=1.000"]
    assert width == 5060


def test_fingers_that_are_not_one_device_fail():
    rows, _ = folded_rows()
    rows["p"][10][0] = "SLP/0.70"
    with pytest.raises(SweepError, match="two fingers of the pull-up pfet differ in width"):
        sweep.find(rows, "pullup_p")
    rows, _ = folded_rows()
    rows["p"][9][1] = True
    with pytest.raises(SweepError, match="that are not fingers of one device"):
        sweep.find(rows, "pullup_p")
    rows, _ = folded_rows()
    rows["p"][12][0], rows["p"][13][0] = "SLP/0.75", "VPWR"
    rows["n"][12][0], rows["n"][13][0] = ".", "."
    with pytest.raises(SweepError, match="3 pull-up pfets"):
        sweep.find(rows, "pullup_p")


def test_a_folded_device_without_room_to_unfold_fails():
    rows, _ = folded_rows()
    rows["n"][7][0] = rows["n"][11][0] = "VGND"
    with pytest.raises(SweepError, match="no empty columns in the other row"):
        sweep.resize(rows, "pullup_p", 1000, 1000)


@pytest.mark.parametrize("total, lines", [
    (1000, ["XP1A VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"]),
    (1100, ["XP1A VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15",
            "XP1B VP SLP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15"]),
])
def test_the_schematic_of_a_folded_device(total, lines):
    text = FOLDED.with_suffix(".spice").read_text()
    present = FOLDED_WIDTHS
    found = sweep.schematic(text, {**present, "pullup_p": total}, present, {"p": 1000, "n": 650}, model_of)
    assert [line for line in found.splitlines() if line.startswith("XP1")] == lines


def test_points_stop_at_two_fingers():
    # 1.5 times 1.50 um would need a third finger, so the range ends at two fingers of the window
    assert sweep.points("p", 1500, 420, 1000, model_of, BINS.__getitem__)[-4:] == [1100, 1500, 1990, 2000]


def test_a_device_that_is_not_unique_fails():
    rows, _ = rows_of("lpsr_nand2")
    rows["p"][1][0] = "SLPB/1.00"
    with pytest.raises(SweepError, match="0 pull-down pfets"):
        sweep.find(rows, "pulldown_p")


def test_a_source_without_a_row_fails():
    with pytest.raises(SweepError, match="lacks a p or an n row"):
        sweep.read_rows("cell x\npins A Y\np  VPWR A/1.00 Y\n")


def test_schematic_takes_the_widths_fingers_and_models():
    text = (ROOT / "cells" / "lpsr_nand2.spice").read_text()
    present = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 1000, "pulldown_n": 650}
    widths = {**present, "pullup_n": 420, "pulldown_p": 1500}
    lines = sweep.schematic(text, widths, present, {"p": 1000, "n": 650}, model_of).splitlines()
    assert "XN1 VPWR SLPB VP VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines
    assert "XP4_0 VGND SLP VG VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15" in lines
    assert "XP4_1 VGND SLP VG VPB sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15" in lines
    assert not any(line.startswith("XP4 ") for line in lines)


def test_a_schematic_without_the_device_fails():
    text = (ROOT / "cells" / "lpsr_nand2.spice").read_text().replace("XP4 VGND SLP", "XP4 VGND A")
    present = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 1000, "pulldown_n": 650}
    with pytest.raises(SweepError, match="0 pull-down pfets"):
        sweep.schematic(text, {**present, "pulldown_p": 550}, present, {"p": 1000, "n": 650}, model_of)


# extracted netlists

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B SLP SLPB VGND VNB VPB VPWR Y
X0 vg SLP VGND VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w={pulldown_p} l=0.15
X1 vp SLPB VPWR VNB sky130_fd_pr__{pullup_model} ad=0.1 pd=1 as=0.1 ps=1 w={pullup_n} l=0.15
X2 VPWR SLP vp VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
X3 vg SLPB VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.485 l=0.15
X4 VGND SLPB vg VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.485 l=0.15
.ends
"""
WIDTHS = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 550, "pulldown_n": 970}


def extracted(tmp_path, pulldown_p="0.55", pullup_n="0.36", pullup_model="special_nfet_01v8"):
    path = tmp_path / "cell.spice"
    path.write_text(EXTRACTED.format(pulldown_p=pulldown_p, pullup_n=pullup_n, pullup_model=pullup_model))
    return path


def test_extracted_widths_equal_the_variant(tmp_path):
    sweep.check_extracted(extracted(tmp_path), "cell", WIDTHS)


@pytest.mark.parametrize("width", ["0.549", "0.551"])
def test_an_extracted_width_just_off_the_variant_fails(tmp_path, width):
    with pytest.raises(SweepError, match="pull-down pfet is 0.5"):
        sweep.check_extracted(extracted(tmp_path, pulldown_p=width), "cell", WIDTHS)


def test_a_model_without_a_bin_at_its_width_is_named(tmp_path):
    path = extracted(tmp_path, pullup_n="0.415", pullup_model="nfet_01v8")
    assert sweep.unbinned(path, "cell", BINS.__getitem__) == ["sky130_fd_pr__nfet_01v8 of 0.415 um, which no bin holds"]
    assert sweep.unbinned(extracted(tmp_path), "cell", BINS.__getitem__) == []


# figures

def session(deep=(2e-12, 3e-12), retention1=(1e-13, 1e-13), retention0=(5e-12, 7e-12), far=(75.0, 12.0),
            misses=()):
    """A made-up session of a two-vector cell with one arc per mode."""
    plan, values, index = {}, {}, 0
    for mode, powers in (("deep", deep), ("retention1", retention1), ("retention0", retention0)):
        for a, power in enumerate(powers):
            plan[f"leak.g17.{index}"] = {"mode": mode, "levels": {"A": a, "SLP": 1, "SLPB": 0}}
            values[f"leak.g17.{index}"] = values[f"leak.g18.{index}"] = power
            index += 1
    for mode, grid, far_ns in (("active", sweep.GRIDS["active"], 0.2), ("retention1", sweep.GRIDS["retention"], far[0]),
                               ("retention0", sweep.GRIDS["retention"], far[1])):
        arc = f"arc.{mode}.A.B1"
        plan[arc] = {"mode": mode, "pin": "A", "side": {"B": 1}, "sense": "negative_unate",
                     "slews": list(grid[0]), "loads": list(grid[1])}
        ramp = grid[0][0] / 0.2
        for direction in ("rise", "fall"):
            values[f"{arc}.{direction}.probe"] = ((far_ns + ramp / 2) * 3 + 1) * 1e-9
            values[f"{arc}.{direction}.0.0.delay"] = far_ns / 2 * 1e-9
            values[f"{arc}.{direction}.0.0.slew"] = far_ns / 4 * 1e-9
    misses = [{"state": name, "label": "", "reason": ""} for name in misses]
    return {"cell": "c", "corner": "tt", "plan": plan, "values": values, "misses": misses}


def test_figures_of_a_made_up_session():
    found = sweep.figures(session())
    deep = found["leakage"]["deep"]
    assert deep["average"] == pytest.approx(2.5e-12) and deep["worst"] == 3e-12 and deep["worst_vector"] == "A=1"
    assert found["edges"]["retention1_fall"]["far_ns"] == pytest.approx(75.0)
    assert found["edges"]["retention0_rise"]["far_ns"] == pytest.approx(12.0)
    assert found["edges"]["active"]["delay_ns"] == pytest.approx(0.1)


@pytest.mark.parametrize("powers, vector", [((2e-12, 3e-12), "A=1"), ((3e-12, 2e-12), "A=0"),
                                            ((3e-12, 3e-12), None)])
def test_the_worst_vector_in_both_orders(powers, vector):
    deep = sweep.figures(session(deep=powers))["leakage"]["deep"]
    assert deep["worst_vector"] == vector
    assert deep["worst"] == 3e-12


# the leakage report's tie floor: a lead of 1% of the larger state or less names no vector
@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("lead, named", [(0.0101, True), (0.0099, False)])
def test_a_worst_vector_just_past_the_tie_floor(order, lead, named):
    powers = (3e-12 * (1 - lead), 3e-12)
    deep = sweep.figures(session(deep=powers if order == 0 else powers[::-1]))["leakage"]["deep"]
    assert deep["worst_vector"] == ((f"A={1 - order}") if named else None)


def test_a_state_without_its_second_gmin_fails():
    results = session()
    del results["values"]["leak.g18.1"]
    with pytest.raises(SweepError, match="no twin at gmin"):
        sweep.figures(results)


@pytest.mark.parametrize("order", [0, 1])
def test_the_slowest_edge_in_both_orders(order):
    edges = [{"pin": "A", "far_ns": 80.0, "delay_ns": 9.0}, {"pin": "B", "far_ns": 75.0, "delay_ns": 10.0}]
    edges = edges if order == 0 else edges[::-1]
    assert sweep.slowest(edges)["pin"] == "A"


@pytest.mark.parametrize("order", [0, 1])
def test_the_longest_active_delay_in_both_orders(order):
    results = session()
    arc = results["plan"].pop("arc.active.A.B1")
    old = {name: results["values"].pop(name) for name in list(results["values"]) if name.startswith("arc.active.")}
    delays = (0.1e-9, 0.3e-9) if order == 0 else (0.3e-9, 0.1e-9)
    for pin, delay in zip("AB", delays):
        results["plan"][f"arc.active.{pin}.1"] = {**arc, "pin": pin}
        for name, value in old.items():
            results["values"][name.replace("arc.active.A.B1", f"arc.active.{pin}.1")] = \
                delay if name.endswith(".delay") else value
    active = sweep.figures(results)["edges"]["active"]
    assert active["delay_ns"] == pytest.approx(0.3) and active["pin"] == "AB"[1 - order]


@pytest.mark.parametrize("order", [0, 1])
def test_the_active_delay_of_a_variant_is_the_longer_corner_in_both_orders(order):
    found = record()
    found["figures"]["tt" if order == 0 else "ss"]["edges"]["active"]["delay_ns"] = 0.4
    assert sweep.active_delay(found) == 0.4


def test_an_unsettled_state_is_kept_and_named():
    found = sweep.figures(session(misses=["leak.g17.1"]))
    assert found["leakage"]["deep"]["unsettled"] == ["A=1"]
    assert found["leakage"]["deep"]["worst_vector"] is None
    assert not sweep.settled({"tt": found})


def test_a_session_on_another_grid_fails():
    results = session()
    results["plan"]["arc.active.A.B1"]["loads"] = [0.002]
    with pytest.raises(SweepError, match="not the sweep's one point of active"):
        sweep.figures(results)


def test_a_session_without_a_mode_or_a_value_fails():
    results = session()
    del results["values"]["arc.retention0.A.B1.rise.probe"]
    with pytest.raises(SweepError, match="no value for arc.retention0.A.B1.rise.probe"):
        sweep.figures(results)
    results = session()
    results["plan"] = {k: v for k, v in results["plan"].items() if v.get("mode") != "retention0"}
    with pytest.raises(SweepError, match="no held state in mode retention0"):
        sweep.figures(results)


# judging

KIT = {"tt": 1.45e-12, "ss": 5.0e-12}


def record(name="v", deep=(1.0e-12, 4.0e-12), retention1=(0.1e-12, 4.0e-12), far=(75.0, 220.0), area=13.763,
           active=0.25, error=None):
    figures = {}
    for index, corner in enumerate(("tt", "ss")):
        figures[corner] = {
            "leakage": {"deep": {"average": deep[index], "unsettled": []},
                        "retention1": {"average": retention1[index], "unsettled": []},
                        "retention0": {"average": 1e-11, "unsettled": []}},
            "edges": {"retention1_fall": {"far_ns": far[0]}, "retention0_rise": {"far_ns": far[1]},
                      "active": {"delay_ns": active}}}
    return {"name": name, "stage": "single", "changed": ["pulldown_p"], "error": error, "area_um2": area,
            "figures": figures}


@pytest.mark.parametrize("mode, index, value, passes", [
    ("deep", 0, 1.45e-12, True), ("deep", 0, 1.4501e-12, False),
    ("deep", 1, 5.0e-12, True), ("deep", 1, 5.0001e-12, False),
    ("retention1", 0, 1.4501e-12, False), ("retention1", 1, 5.0001e-12, False),
])
def test_leakage_just_past_the_kit_average(mode, index, value, passes):
    values = {"deep": [1.0e-12, 4.0e-12], "retention1": [0.1e-12, 4.0e-12]}
    values[mode][index] = value
    assert sweep.meets(record(deep=values["deep"], retention1=values["retention1"]), KIT, 1000) == passes


@pytest.mark.parametrize("far, passes", [((1000.0, 220.0), True), ((1000.001, 220.0), False),
                                         ((75.0, 1000.0), True), ((75.0, 1000.001), False)])
def test_an_edge_just_past_the_step_time(far, passes):
    assert sweep.meets(record(far=far), KIT, 1000) == passes


def test_an_unsettled_or_failed_variant_never_meets():
    unsettled = record()
    unsettled["figures"]["ss"]["leakage"]["retention0"]["unsettled"] = ["A=1"]
    assert not sweep.meets(unsettled, KIT, 1000)
    assert not sweep.meets(record(error="failed at tt: crash"), KIT, 1000)
    assert sweep.choose([unsettled, record(error="failed at tt: crash")], KIT, 1000) is None


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_excess_wins_in_both_orders(order):
    better, worse = record("better", deep=(2.0e-12, 13.0e-12)), record("worse", deep=(2.0e-12, 14.0e-12))
    found = [better, worse] if order == 0 else [worse, better]
    assert sweep.choose(found, KIT, 1000)["name"] == "better"


@pytest.mark.parametrize("order", [0, 1])
def test_excess_just_past_the_tie_floor_wins_outright(order):
    # within 1% of the least excess the smaller sum of ratios wins, so the second must lose on it
    least = record("least", deep=(1.0e-12, 10.0e-12), retention1=(1.4e-12, 1e-12))
    near = record("near", deep=(1.0e-12, 10.0999e-12), retention1=(0.1e-12, 1e-12))
    far = record("far", deep=(1.0e-12, 10.1001e-12), retention1=(0.1e-12, 1e-12))
    assert sweep.choose([least, near] if order == 0 else [near, least], KIT, 1000)["name"] == "near"
    assert sweep.choose([least, far] if order == 0 else [far, least], KIT, 1000)["name"] == "least"


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, winner", [(0.99999, "lower"), (1.00001, "quick")])
def test_active_delay_just_past_the_tie_floor_wins_before_the_sum_of_ratios(order, share, winner):
    quick = record("quick", active=0.25)
    lower = record("lower", retention1=(0.05e-12, 4.0e-12), active=0.25 * 1.01 * share)
    assert sweep.choose([quick, lower] if order == 0 else [lower, quick], KIT, 1000)["name"] == winner


@pytest.mark.parametrize("order", [0, 1])
def test_tied_variants_go_to_the_shorter_active_delay_then_the_smaller_area(order):
    quick, slow = record("quick", active=0.24), record("slow", active=0.25)
    assert sweep.choose([quick, slow] if order == 0 else [slow, quick], KIT, 1000)["name"] == "quick"
    small, large = record("small", area=13.0), record("large", area=15.0)
    assert sweep.choose([small, large] if order == 0 else [large, small], KIT, 1000)["name"] == "small"


def test_a_variant_whose_edge_misses_the_step_time_is_never_chosen():
    late = record("late", deep=(1.0e-12, 1.0e-12), far=(1001.0, 220.0))
    slow = record("slow", deep=(2.0e-12, 13.0e-12))
    assert sweep.choose([late, slow], KIT, 1000)["name"] == "slow"


# the kit gate's session

def kit_session(tmp_path, powers=(1e-12, 2e-12), misses=()):
    plan = {f"leak.g17.{i}": {"mode": None, "levels": {"A": i}} for i in range(len(powers))}
    values = {f"leak.g17.{i}": p for i, p in enumerate(powers)}
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"plan": plan, "values": values, "misses": list(misses)}))
    return path


def test_the_kit_average_is_the_mean_over_its_vectors(tmp_path):
    assert sweep.kit_average(kit_session(tmp_path)) == pytest.approx(1.5e-12)


def test_a_missing_garbled_or_incomplete_kit_session_fails(tmp_path):
    with pytest.raises(SweepError, match="no session of the kit gate"):
        sweep.kit_average(tmp_path / "none.json")
    path = kit_session(tmp_path)
    path.write_text("{")
    with pytest.raises(SweepError, match="does not parse"):
        sweep.kit_average(path)
    path = kit_session(tmp_path)
    data = json.loads(path.read_text())
    del data["values"]["leak.g17.1"]
    path.write_text(json.dumps(data))
    with pytest.raises(SweepError, match="has no value"):
        sweep.kit_average(path)
    with pytest.raises(SweepError, match="unsettled"):
        sweep.kit_average(kit_session(tmp_path, misses=[{"state": "leak.g17.0"}]))


def test_an_empty_probe_is_an_edge_and_anything_else_is_not(tmp_path):
    log = tmp_path / "session.log"
    log.write_text("RESULT leak.g17.0 1e-12\nRESULT arc.retention1.A.B1SLP0SLPB0.rise.probe\n")
    assert "arc.retention1.A.B1SLP0SLPB0.rise.probe does not pass" in sweep.edge_failure(log)
    log.write_text("RESULT leak.g17.0 1e-12\ncould not find a valid modelname\n")
    assert sweep.edge_failure(log) is None
    assert sweep.edge_failure(tmp_path / "none.log") is None


def test_a_step_time_missing_from_the_configuration_fails(tmp_path, template_a):
    config = tmp_path / "signoff.toml"
    config.write_text('include = "signoff/georelax_a.limits.toml"\n')
    with pytest.raises(SweepError, match="no step_ns"):
        sweep.Plan("lpsr_nand2", template_a, config, ROOT / "signoff" / "georelax_a.limits.toml",
                   tmp_path, tmp_path)
