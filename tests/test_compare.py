import json
import re
import tomllib

import pytest

from conftest import ROOT
from georelax import compare
from georelax.characterise import CharacteriseError

TABLE = tomllib.loads((ROOT / "cells" / "functions.toml").read_text())


def figures(cell, corner="tt"):
    path = ROOT / "build" / "char" / corner / cell / "results.json"
    assert path.exists(), "run make characterise first"
    area = compare.lef_area(ROOT / "lef" / f"{cell}.lef")
    return compare.Figures(json.loads(path.read_text()), area, TABLE)


def liberty_cell(corner_file, cell):
    text = (ROOT / "lib" / corner_file).read_text()
    return text[text.index(f'cell ("{cell}")'):].split('\n  cell ("', 1)[0]


@pytest.mark.parametrize("library, area", [
    ("georelax_a", 11 * 0.46 * 2.72),  # 11 sites of 0.46 by 2.72 um
    ("georelax_b", 12 * 0.46 * 4.08),  # 12 sites of 0.46 by 4.08 um
])
def test_area_equals_the_site_count(library, area):
    assert figures(f"{library}__lpsr_nand2_1").area == pytest.approx(area)


@pytest.mark.parametrize("library", ["georelax_a", "georelax_b"])
def test_mean_of_the_mode_averages_equals_the_liberty_cell_leakage(library):
    found = figures(f"{library}__lpsr_nand2_1")
    mean = sum(found.leakage(mode)[0] for mode in compare.MODES) / len(compare.MODES)
    text = liberty_cell(f"{library}__tt_025C_1v80.lib", f"{library}__lpsr_nand2_1")
    liberty = float(re.search(r"cell_leakage_power : (\S+);", text).group(1)) * 1e-9
    assert mean == pytest.approx(liberty, rel=1e-4)


@pytest.mark.parametrize("library", ["georelax_a", "georelax_b"])
def test_energy_equals_the_liberty_tables_at_the_middle_point(library):
    found = figures(f"{library}__lpsr_nand2_1")
    text = liberty_cell(f"{library}__tt_025C_1v80.lib", f"{library}__lpsr_nand2_1")
    group = re.search(r'internal_power \(\) \{\s*related_pin : "A";\s*when : "B & !SLP & SLPB";(.*?)\n      \}',
                      text, re.S).group(1)
    total = 0.0
    for table in ("rise_power", "fall_power"):
        rows = re.search(rf"{table} \(\S+\) \{{\s*values \((.*?)\);", group, re.S).group(1)
        values = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)]
        total += values[compare.MIDDLE[0]][compare.MIDDLE[1]] * 1e-12
    assert found.energy() == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_mode_is_the_largest_in_both_orders(order):
    plan = {"leak.g17.0": {"mode": "deep", "levels": {"A": 0}}, "leak.g17.1": {"mode": "deep", "levels": {"A": 1}}}
    values = [1e-12, 3e-12] if order == 0 else [3e-12, 1e-12]
    results = {"cell": "georelax_a__lpsr_nand2_1", "plan": plan,
               "values": {f"leak.g17.{i}": v for i, v in enumerate(values)}, "vdd": 1.8}
    found = compare.Figures(results, 1.0, TABLE)
    assert found.leakage("deep") == (pytest.approx(2e-12), 3e-12)


def test_a_mode_without_states_fails():
    results = {"cell": "georelax_a__lpsr_nand2_1", "plan": {}, "values": {}, "vdd": 1.8}
    with pytest.raises(CharacteriseError, match="no state in mode deep"):
        compare.Figures(results, 1.0, TABLE).leakage("deep")


def test_missing_session_and_bad_pair_fail(tmp_path):
    assert compare.main(["--char", str(tmp_path), "--out", str(tmp_path / "o.md"),
                         "--pairs", "georelax_a__lpsr_nand2_1=sky130_fd_sc_hd__nand2_1"]) == 1
    assert compare.main(["--out", str(tmp_path / "o.md"), "--pairs", "georelax_a__lpsr_nand2_1"]) == 1


def test_ratio_to_a_cell_of_another_template_takes_its_own_mode(tmp_path):
    # B against A: the deep-sleep ratio divides B's deep sleep by A's deep sleep, not by A's states
    def session(name, deep, active):
        plan = {"leak.g17.0": {"mode": "deep", "levels": {"A": 0}}, "leak.g17.1": {"mode": "active", "levels": {"A": 0}}}
        return compare.Figures({"cell": name, "plan": plan, "values": {"leak.g17.0": deep, "leak.g17.1": active},
                                "vdd": 1.8}, 2.0, TABLE)
    a = {"tt": session("georelax_a__lpsr_nand2_1", 2e-12, 8e-12)}
    b = {"tt": session("georelax_b__lpsr_nand2_1", 3e-12, 4e-12)}
    rows = [("b", a, b)]
    monkeypatched = [f for f in compare.FIGURES if "leakage, average" in f[0] and f[0].split()[0] in ("deep", "active")]
    original = compare.FIGURES[:]
    compare.FIGURES[:] = monkeypatched
    try:
        lines = compare.table(rows, ["tt"], "template A")
    finally:
        compare.FIGURES[:] = original
    assert lines[2] == "| b | active leakage, average | 4 pW | 0.50 |"
    assert lines[3] == "| b | deep leakage, average | 3 pW | 1.50 |"


def made_up(name, states, area=1.0, arc=None):
    """Figures of a made-up session: states as (mode, power), an optional active arc from A."""
    plan = {f"leak.g17.{i}": {"mode": mode, "levels": {"A": i % 2}} for i, (mode, _) in enumerate(states)}
    values = {f"leak.g17.{i}": power for i, (_, power) in enumerate(states)}
    if arc is not None:
        plan["arc.active.A."] = {"mode": "active", "pin": "A", "side": {}, "sense": "negative_unate",
                                 "slews": [0.01] * 3, "loads": [0.001] * 3}
        i, j = compare.MIDDLE
        for direction, delay in zip(("rise", "fall"), arc):
            values[f"arc.active.A..{direction}.{i}.{j}.delay"] = delay
            for row in range(3):
                for column in range(3):
                    values[f"arc.active.A..{direction}.{row}.{column}.energy"] = 1e-14
                    values[f"arc.active.A..{direction}.{row}.{column}.span"] = 1e-9
    return compare.Figures({"cell": name, "plan": plan, "values": values, "vdd": 1.8}, area, TABLE)


def wide_row(rows):
    lines = compare.wide(rows, ["tt"])
    heads = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(heads, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def test_wide_row_holds_every_ratio_of_the_pair():
    retention = [("retention1", 1e-12), ("retention0", 1e-12)]
    a = made_up("georelax_a__lpsr_nand2_1", [("active", 2e-12), ("active", 4e-12), ("deep", 1e-12), ("deep", 1e-12)]
                + retention, area=13.763, arc=(100e-12, 200e-12))
    b = made_up("georelax_b__lpsr_nand2_1", [("active", 3e-12), ("active", 5e-12), ("deep", 2e-12), ("deep", 4e-12)]
                + retention, area=22.522, arc=(150e-12, 210e-12))
    [row] = wide_row([("georelax_b__lpsr_nand2_1", {"tt": a}, {"tt": b})])
    # 12 sites of 0.46 by 4.08 um against 11 sites of 0.46 by 2.72 um
    assert row["area"] == f"{12 * 4.08 / (11 * 2.72):.2f}" == "1.64"
    assert row["active average, tt"] == "1.33"
    assert row["active worst, tt"] == "1.25"
    assert row["deep average, tt"] == "3.00"
    assert row["deep worst, tt"] == "4.00"
    assert row["retention1 average, tt"] == "1.00"
    assert row["delay, tt"] == "1.20"


def test_wide_sleep_cell_without_a_mode_fails():
    a = made_up("georelax_a__lpsr_nand2_1", [("active", 1e-12), ("deep", 1e-12)])
    b = made_up("georelax_b__lpsr_nand2_1", [("active", 1e-12), ("deep", 1e-12)])
    with pytest.raises(CharacteriseError, match="no state in mode retention1"):
        compare.wide([("georelax_b__lpsr_nand2_1", {"tt": a}, {"tt": b})], ["tt"])


@pytest.mark.parametrize("order", [0, 1])
def test_wide_worst_is_the_largest_state_in_both_orders(order):
    powers = [1e-12, 5e-12] if order == 0 else [5e-12, 1e-12]
    a = made_up("georelax_a__aobuf_1", [(None, 1e-12), (None, 1e-12)])
    b = made_up("georelax_b__aobuf_1", [(None, power) for power in powers])
    [row] = wide_row([("georelax_b__aobuf_1", {"tt": a}, {"tt": b})])
    assert row["active worst, tt"] == "5.00"
    assert row["active average, tt"] == "3.00"
    # no sleep pins, so no sleep mode and no retention column
    assert row["deep worst, tt"] == "" and row["retention0 average, tt"] == ""


def test_wide_figure_of_only_one_cell_of_a_pair_fails():
    a = made_up("georelax_a__aobuf_1", [(None, 1e-12), (None, 1e-12)], arc=(1e-10, 1e-10))
    b = made_up("georelax_b__aobuf_1", [(None, 1e-12), (None, 1e-12)])
    with pytest.raises(CharacteriseError, match="delay exists for only one of the pair"):
        compare.wide([("georelax_b__lpsr_nand2_1", {"tt": a}, {"tt": b})], ["tt"])


def test_wide_reference_of_zero_fails():
    a = made_up("georelax_a__aobuf_1", [(None, 0.0)])
    b = made_up("georelax_b__aobuf_1", [(None, 1e-12)])
    with pytest.raises(CharacteriseError, match="reference's active average is zero"):
        compare.wide([("georelax_b__lpsr_nand2_1", {"tt": a}, {"tt": b})], ["tt"])


def test_wide_row_without_a_reference_fails():
    b = made_up("georelax_b__lpsr_nand2_1", [("active", 1e-12)])
    with pytest.raises(CharacteriseError, match="needs a reference"):
        compare.wide([("georelax_b__lpsr_nand2_1", None, {"tt": b})], ["tt"])


def test_wide_table_with_a_missing_session_fails(tmp_path):
    assert compare.main(["--char", str(tmp_path), "--out", str(tmp_path / "o.md"), "--wide", "--title", "template A",
                         "--pairs", "georelax_b__lpsr_nand2_1=georelax_a__lpsr_nand2_1"]) == 1


COMMON = ["lpsr_nand2_1", "lpsr_nor2_1", "keeper_nand2_1", "header_1", "aobuf_1", "lpsr_inv_1"]


def test_cost_table_has_a_row_for_every_cell_of_both_templates():
    text = (ROOT / "reports" / "cost_georelax_b.md").read_text()
    cells = re.findall(r"^\| (georelax_b__\w+) \|", text, re.M)
    assert cells == [f"georelax_b__{cell}" for cell in COMMON]


def test_cost_table_area_ratio_equals_the_site_counts():
    # 12 sites of template B against 11 of template A for the two-input gates, at 4.08 and 2.72 um
    text = (ROOT / "reports" / "cost_georelax_b.md").read_text()
    row = re.search(r"^\| georelax_b__lpsr_nand2_1 \| ([0-9.]+) \|", text, re.M).group(1)
    assert float(row) == pytest.approx(12 * 4.08 / (11 * 2.72), abs=0.005)


@pytest.mark.parametrize("corner, column", [("tt", 3), ("ss", 4)])
def test_cost_table_ratio_equals_the_sessions(corner, column):
    # active average, tt and ss: columns 3 and 4 after the cell and the area
    text = (ROOT / "reports" / "cost_georelax_b.md").read_text()
    row = re.search(r"^\| georelax_b__lpsr_nor2_1 \|(.*)$", text, re.M).group(1).split("|")
    b, a = figures("georelax_b__lpsr_nor2_1", corner), figures("georelax_a__lpsr_nor2_1", corner)
    assert float(row[column - 2]) == pytest.approx(b.leakage("active")[0] / a.leakage("active")[0], abs=0.005)
