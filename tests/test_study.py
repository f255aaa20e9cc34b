import json

import pytest

from georelax import study
from georelax.characterise import DEVICE_QUANTITIES
from georelax.sweep import SweepError

PRESENT = {"pullup_p": 1000, "pullup_n": 360, "pulldown_p": 1000, "pulldown_n": 650}
PULLDOWN_P = {"name": "x0", "model": "sky130_fd_pr__pfet_01v8_hvt",
              "nets": {"d": "vg", "g": "SLP", "s": "VGND", "b": "VPB"}}
LOGIC_P = {"name": "x6", "model": "sky130_fd_pr__pfet_01v8_hvt", "nets": {"d": "Y", "g": "A", "s": "vp", "b": "VPB"}}


def results(tmp_path, name, gisl, junction):
    """A made-up session with one held state per mode: GISL of the pull-down pfet at VGND and a
    junction of a logic pfet into VPB, both drawn from VPWR through the nwell."""
    plan, values = {}, {}
    for index, mode in enumerate(("deep", "retention1", "retention0")):
        plan[f"leak.g17.{index}"] = {"mode": mode, "levels": {"A": 1}}
        values[f"leak.g17.{index}"] = values[f"leak.g18.{index}"] = 1.8 * (gisl + junction)
        for device in (PULLDOWN_P, LOGIC_P):
            for quantity in DEVICE_QUANTITIES:
                values[f"device.{index}.{device['name']}.{quantity}"] = 0.0
        values[f"device.{index}.x0.vds"] = 0.55
        values[f"device.{index}.x0.igisl"] = gisl
        values[f"device.{index}.x6.vds"] = 0.5
        values[f"device.{index}.x6.ibd"] = -junction
        values[f"supply.{index}.VPB"] = -(gisl + junction)
        values[f"supply.{index}.VGND"] = -gisl
        values[f"voltage.{index}.VPB"] = 1.8
        values[f"voltage.{index}.VGND"] = 0.0
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"cell": "c", "corner": "tt", "plan": plan, "values": values,
                                "devices": [PULLDOWN_P, LOGIC_P], "supplies": ["VPB", "VGND"], "misses": []}))
    return str(path)


def figures(deep, retention1, far=(75.0, 220.0)):
    return {"leakage": {"deep": {"average": deep, "worst": deep, "worst_vector": "A=1", "unsettled": []},
                        "retention1": {"average": retention1, "unsettled": []},
                        "retention0": {"average": 7e-12, "unsettled": []}},
            "edges": {"retention1_fall": {"delay_ns": 9.7, "slew_ns": 68.0, "far_ns": far[0]},
                      "retention0_rise": {"delay_ns": 42.0, "slew_ns": 195.0, "far_ns": far[1]},
                      "active": {"delay_ns": 0.25}}}


def variant(tmp_path, name, stage, widths, deep, retention1, changed=()):
    return {"name": name, "stage": stage, "changed": list(changed), "widths": widths,
            "fingers": {role: 2 if width > (1000 if role.endswith("_p") else 650) else 1
                        for role, width in widths.items()},
            "area_um2": 13.763, "error": None,
            "results": {corner: results(tmp_path, f"{name}_{corner}", 1.5e-12, 0.02e-12) for corner in ("tt", "ss")},
            "figures": {"tt": figures(deep[0], retention1[0]), "ss": figures(deep[1], retention1[1])}}


def kit_results(tmp_path, corner, powers):
    path = tmp_path / f"kit_{corner}.json"
    path.write_text(json.dumps({"plan": {f"leak.g17.{i}": {"mode": None, "levels": {}} for i in range(len(powers))},
                                "values": {f"leak.g17.{i}": p for i, p in enumerate(powers)}, "misses": []}))
    return str(path)


def report(tmp_path, narrow_deep=(1.2e-12, 4.0e-12)):
    present = variant(tmp_path, "present", "present", PRESENT, (2.75e-12, 14.9e-12), (0.07e-12, 14.5e-12))
    narrow = variant(tmp_path, "narrow", "single", {**PRESENT, "pulldown_p": 550}, narrow_deep,
                     (0.08e-12, 4.5e-12), ["pulldown_p"])
    folded = variant(tmp_path, "folded", "single", {**PRESENT, "pulldown_p": 1500}, (5.3e-12, 16.3e-12),
                     (0.09e-12, 15.3e-12), ["pulldown_p"])
    cell = {"name": "georelax_a__lpsr_nand2_1", "kit": "sky130_fd_sc_hd__nand2_1", "step_ns": 1000.0,
            "kit_results": {"tt": kit_results(tmp_path, "tt", [1.2e-12, 1.7e-12]),
                            "ss": kit_results(tmp_path, "ss", [4.0e-12, 6.0e-12])},
            "present": PRESENT, "points": {}, "bins": {"sky130_fd_pr__pfet_01v8_hvt": [[420, 550], [550, 1000]]},
            "variants": [present, narrow, folded]}
    return {"commit": "abc1234", "dirty": False, "cores": 8, "workers": 8, "seconds": 600.0, "sessions": 6,
            "grids": {"active": [[0.08], [0.006]], "retention": [[0.08], [0.005]]}, "spread": 1.5,
            "corners": ["tt", "ss"], "cells": {"lpsr_nand2": cell}}


def test_the_page_names_the_run_and_recommends_a_variant_that_meets_the_target(tmp_path):
    text = study.write(report(tmp_path))
    assert "commit abc1234, which ran 6 characterisation sessions in 600 s on 8 cores" in text
    assert "| `sky130_fd_sc_hd__nand2_1` | 1.45 | 5.00 | 1000 ns |" in text
    assert "| `georelax_a__lpsr_nand2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 1.20 / 0.0800 | 4.00 / 4.50 | tt, ss |" in text
    assert "1.500 (2 x 0.750)" in text
    assert "meets the target at every corner" in text


def test_where_no_variant_meets_the_target_the_floor_and_its_mechanism_are_given(tmp_path):
    text = study.write(report(tmp_path, narrow_deep=(1.2e-12, 5.1e-12)))
    assert "| `georelax_a__lpsr_nand2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 1.20 / 0.0800 | 5.10 / 4.50 | tt |" in text
    assert ("At ss the least deep-sleep average of any variant is 5.10 pW (1.000 / 0.360 / 0.550 / 0.650), 66% below "
            "the present 14.9 pW and 1.0 times") in text
    assert "GISL of the pull-down pfet (" in text
    assert "as no variant of the sweep does at both" in text


@pytest.mark.parametrize("deep, met", [(5.0e-12, ["tt", "ss"]), (5.0001e-12, ["tt"])])
def test_a_corner_just_past_the_kit_average(tmp_path, deep, met):
    data = report(tmp_path, narrow_deep=(1.2e-12, deep))
    cell = data["cells"]["lpsr_nand2"]
    kit = study.kit_averages(cell)
    assert [c for c in ("tt", "ss") if study.meets_at(cell["variants"][1], kit, 1000.0, c)] == met


@pytest.mark.parametrize("far, met", [((1000.0, 220.0), True), ((75.0, 1000.001), False)])
def test_an_edge_just_past_the_step_time_misses_its_corner(tmp_path, far, met):
    data = report(tmp_path)
    record = data["cells"]["lpsr_nand2"]["variants"][1]
    record["figures"]["ss"]["edges"]["retention1_fall"]["far_ns"] = far[0]
    record["figures"]["ss"]["edges"]["retention0_rise"]["far_ns"] = far[1]
    kit = study.kit_averages(data["cells"]["lpsr_nand2"])
    assert study.meets_at(record, kit, 1000.0, "ss") == met
    assert study.meets_at(record, kit, 1000.0, "tt")


@pytest.mark.parametrize("order", [0, 1])
def test_the_floor_is_the_least_average_in_both_orders(tmp_path, order):
    data = report(tmp_path)
    cell = data["cells"]["lpsr_nand2"]
    kit = study.kit_averages(cell)
    records = cell["variants"] if order == 0 else cell["variants"][::-1]
    assert study.floor(records, kit, "deep", "ss")["name"] == "narrow"
    assert study.floor(records, kit, "deep", "tt")["name"] == "narrow"


@pytest.mark.parametrize("gisl, junction, first", [(1.5e-12, 0.02e-12, "gisl"), (0.02e-12, 1.5e-12, "junction")])
def test_mechanisms_come_largest_first_with_the_sleep_device_by_its_role(tmp_path, gisl, junction, first):
    parts = study.mechanisms(results(tmp_path, "one", gisl, junction), "deep")
    assert parts[0][1] == first
    labels = {(label, mechanism) for label, mechanism, _ in parts[:2]}
    assert labels == {("the pull-down pfet", "gisl"), ("pfet A (Y-vp)", "junction")}
    assert sum(share for *_, share in parts) == pytest.approx(1.0)


def test_a_missing_garbled_or_incomplete_report_fails(tmp_path):
    with pytest.raises(SweepError, match="no sweep report"):
        study.load(tmp_path / "none.json")
    path = tmp_path / "sweep.json"
    path.write_text("{")
    with pytest.raises(SweepError, match="does not parse"):
        study.load(path)
    data = report(tmp_path)
    del data["seconds"]
    path.write_text(json.dumps(data))
    with pytest.raises(SweepError, match="lacks seconds"):
        study.load(path)
    data = report(tmp_path)
    data["cells"]["lpsr_nand2"]["variants"] = data["cells"]["lpsr_nand2"]["variants"][1:]
    path.write_text(json.dumps(data))
    with pytest.raises(SweepError, match="no variant at the present sizes"):
        study.load(path)


def test_a_missing_session_of_a_floor_variant_fails(tmp_path):
    data = report(tmp_path)
    data["cells"]["lpsr_nand2"]["variants"][1]["results"]["ss"] = str(tmp_path / "gone.json")
    with pytest.raises(SweepError, match="gone.json: no session results"):
        study.write(data)


def test_the_command_fails_on_a_bad_report_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "sweep.json"
    path.write_text("[]")
    out = tmp_path / "study.md"
    assert study.main(["--sweep", str(path), "--out", str(out)]) == 1
    assert not out.exists()
