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


def test_area_equals_the_site_count():
    # 11 sites of 0.46 by 2.72 um
    assert figures("georelax_a__lpsr_nand2_1").area == pytest.approx(11 * 0.46 * 2.72)


def test_mean_of_the_mode_averages_equals_the_liberty_cell_leakage():
    found = figures("georelax_a__lpsr_nand2_1")
    mean = sum(found.leakage(mode)[0] for mode in compare.MODES) / len(compare.MODES)
    text = liberty_cell("georelax_a__tt_025C_1v80.lib", "georelax_a__lpsr_nand2_1")
    liberty = float(re.search(r"cell_leakage_power : (\S+);", text).group(1)) * 1e-9
    assert mean == pytest.approx(liberty, rel=1e-4)


def test_energy_equals_the_liberty_tables_at_the_middle_point():
    found = figures("georelax_a__lpsr_nand2_1")
    text = liberty_cell("georelax_a__tt_025C_1v80.lib", "georelax_a__lpsr_nand2_1")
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
