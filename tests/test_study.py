import json

import pytest

from conftest import ROOT
from georelax import study, sweep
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


def sources(tmp_path, pulldown_p=550):
    """A folder holding the LPSR NAND2 source with its pull-down pfet at the given width."""
    text = (ROOT / "cells" / "lpsr_nand2.cell").read_text()
    rows, lines = sweep.read_rows(text)
    sweep.resize(rows, "pulldown_p", pulldown_p, 1000)
    folder = tmp_path / "cells"
    folder.mkdir(exist_ok=True)
    (folder / "lpsr_nand2.cell").write_text(sweep.write_rows(text, rows, lines))
    return folder


def check_record(data, plain=2.0e-12):
    cell = data["cells"]["lpsr_nand2"]
    record = study.checked_variant(cell, study.kit_averages(cell))
    return {"cell": "lpsr_nand2", "variant": record["name"],
            "corners": {corner: {"plain": plain, "swept": record["figures"][corner]["leakage"]["deep"]["average"]}
                        for corner in data["corners"]}}


def page(tmp_path, data, pulldown_p=550):
    return study.write(data, check_record(data), sources(tmp_path, pulldown_p))


def test_the_page_names_the_run_and_recommends_a_variant_that_meets_the_target(tmp_path):
    text = page(tmp_path, report(tmp_path))
    assert "commit abc1234, which ran 6 characterisation sessions in 600 s (10 min) on 8 cores, with 8 workers" in text
    assert "| `sky130_fd_sc_hd__nand2_1` | 1.45 | 5.00 | 1000 ns |" in text
    assert "| `georelax_a__lpsr_nand2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 1.20 / 0.0800 | 4.00 / 4.50 | tt, ss |" in text
    assert "1.500 (2 x 0.750)" in text
    assert "meets the target at every corner" in text


def test_where_no_variant_meets_the_target_the_floor_and_its_mechanism_are_given(tmp_path):
    text = page(tmp_path, report(tmp_path, narrow_deep=(1.2e-12, 5.1e-12)))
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
        page(tmp_path, data)


def test_the_command_fails_on_a_bad_report_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "sweep.json"
    path.write_text("[]")
    out = tmp_path / "study.md"
    assert study.main(["--sweep", str(path), "--out", str(out)]) == 1
    assert not out.exists()


def test_the_command_fails_without_the_check_and_writes_nothing(tmp_path, capsys):
    path = tmp_path / "sweep.json"
    path.write_text(json.dumps(report(tmp_path)))
    out = tmp_path / "study.md"
    assert study.main(["--sweep", str(path), "--check", str(tmp_path / "none.json"), "--cells",
                       str(sources(tmp_path)), "--out", str(out)]) == 1
    assert "no record of the plain-deck check" in capsys.readouterr().err
    assert not out.exists()


def test_the_command_writes_the_page_from_the_report_the_check_and_the_sources(tmp_path):
    data = report(tmp_path)
    path, check = tmp_path / "sweep.json", tmp_path / "plain_deck.json"
    path.write_text(json.dumps(data))
    check.write_text(json.dumps(check_record(data)))
    out = tmp_path / "study.md"
    assert study.main(["--sweep", str(path), "--check", str(check), "--cells", str(sources(tmp_path)),
                       "--out", str(out)]) == 0
    assert "## Sleep mode" in out.read_text()


# the plain-deck check's record

def test_the_page_quotes_the_plain_deck(tmp_path):
    text = page(tmp_path, report(tmp_path))
    assert ("In this run it was 1.000 / 0.360 / 0.550 / 0.650, and the plain deck gave 2 and 2 pW at tt and ss "
            "against the sweep's 1.2 and 4 pW.") in text


def test_a_missing_garbled_or_foreign_check_fails(tmp_path):
    data = report(tmp_path)
    path = tmp_path / "plain_deck.json"
    with pytest.raises(SweepError, match="no record of the plain-deck check"):
        study.load_check(path, data)
    path.write_text("{")
    with pytest.raises(SweepError, match="does not parse"):
        study.load_check(path, data)
    path.write_text("[]")
    with pytest.raises(SweepError, match="names no cell"):
        study.load_check(path, data)
    path.write_text(json.dumps({**check_record(data), "variant": "folded"}))
    with pytest.raises(SweepError, match="checks folded, and this run checks narrow"):
        study.load_check(path, data)
    record = check_record(data)
    record["corners"]["ss"]["swept"] = 4.1e-12
    path.write_text(json.dumps(record))
    with pytest.raises(SweepError, match="at ss is not that of this run"):
        study.load_check(path, data)
    record = check_record(data)
    del record["corners"]["tt"]["plain"]
    path.write_text(json.dumps(record))
    with pytest.raises(SweepError, match="no figures at tt"):
        study.load_check(path, data)
    path.write_text(json.dumps(check_record(data)))
    assert study.load_check(path, data)["variant"] == "narrow"


def test_the_check_takes_the_narrowest_pull_down_pfet_where_the_present_sizes_are_recommended(tmp_path):
    data = report(tmp_path, narrow_deep=(3.0e-12, 16.0e-12))
    cell = data["cells"]["lpsr_nand2"]
    kit = study.kit_averages(cell)
    assert study.recommendation(cell, kit)["name"] == "present"
    assert study.checked_variant(cell, kit)["name"] == "narrow"


# the worst state of a floor row

def two_states(tmp_path, name, powers):
    """A made-up session with two deep-sleep states: A=0 carried by a logic pfet's junction and A=1
    by GISL of the pull-down pfet, each at the given power."""
    plan, values = {}, {}
    states = [("deep", {"A": 0}, powers[0], "junction"), ("deep", {"A": 1}, powers[1], "gisl"),
              ("retention1", {"A": 0}, 1e-13, "gisl"), ("retention0", {"A": 0}, 7e-12, "gisl")]
    for index, (mode, levels, power, carrier) in enumerate(states):
        plan[f"leak.g17.{index}"] = {"mode": mode, "levels": {**levels, "SLP": 1, "SLPB": 0}}
        values[f"leak.g17.{index}"] = values[f"leak.g18.{index}"] = power
        for device in (PULLDOWN_P, LOGIC_P):
            for quantity in DEVICE_QUANTITIES:
                values[f"device.{index}.{device['name']}.{quantity}"] = 0.0
        current = power / 1.8
        if carrier == "gisl":
            values[f"device.{index}.x0.vds"] = 0.55
            values[f"device.{index}.x0.igisl"] = current
            values[f"supply.{index}.VGND"] = -current
        else:
            values[f"device.{index}.x6.vds"] = 0.5
            values[f"device.{index}.x6.ibd"] = -current
            values[f"supply.{index}.VGND"] = 0.0
        values[f"supply.{index}.VPB"] = -current
        values[f"voltage.{index}.VPB"] = 1.8
        values[f"voltage.{index}.VGND"] = 0.0
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"cell": "c", "corner": "tt", "plan": plan, "values": values,
                                "devices": [PULLDOWN_P, LOGIC_P], "supplies": ["VPB", "VGND"], "misses": []}))
    return str(path)


@pytest.mark.parametrize("powers, vector, first", [((1.0e-12, 2.0e-12), "A=1", "gisl"),
                                                   ((2.0e-12, 1.0e-12), "A=0", "junction")])
def test_the_worst_state_is_the_larger_in_both_orders(tmp_path, powers, vector, first):
    path = two_states(tmp_path, "two", powers)
    assert study.state_text(path, "deep") == vector
    assert study.mechanisms(path, "deep")[0][1] == first


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("lead, named", [(0.0101, True), (0.0099, False)])
def test_a_worst_state_just_past_the_tie_floor(tmp_path, order, lead, named):
    powers = (2.0e-12 * (1 - lead), 2.0e-12)
    path = two_states(tmp_path, "two", powers if order == 0 else powers[::-1])
    larger = f"A={1 - order}"
    assert study.state_text(path, "deep") == (larger if named else f"{larger} (tied)")


def test_the_floor_table_names_the_worst_state_of_each_row(tmp_path):
    data = report(tmp_path)
    record = data["cells"]["lpsr_nand2"]["variants"][1]
    record["results"]["ss"] = two_states(tmp_path, "narrow_two_ss", (1.0e-12, 4.0e-12))
    text = page(tmp_path, data)
    assert "| ss | deep sleep | least, 1.000 / 0.360 / 0.550 / 0.650 | 4.00 | A=1 | GISL of the pull-down pfet (" in text
    record["results"]["ss"] = two_states(tmp_path, "narrow_two_ss", (4.0e-12, 1.0e-12))
    text = page(tmp_path, data)
    assert "| ss | deep sleep | least, 1.000 / 0.360 / 0.550 / 0.650 | 4.00 | A=0 | junction leakage of pfet A (" in text


# the sizes drawn now

def test_the_drawn_sizes_are_read_from_the_source(tmp_path):
    data = report(tmp_path)
    cell = data["cells"]["lpsr_nand2"]
    assert study.drawn("lpsr_nand2", cell, sources(tmp_path, 550))["name"] == "narrow"
    assert study.drawn("lpsr_nand2", cell, sources(tmp_path, 1000))["name"] == "present"


def test_drawn_sizes_that_the_run_lacks_or_a_missing_source_fail(tmp_path):
    cell = report(tmp_path)["cells"]["lpsr_nand2"]
    with pytest.raises(SweepError, match="no variant of the run has the drawn sizes 1.000 / 0.360 / 0.420 / 0.650"):
        study.drawn("lpsr_nand2", cell, sources(tmp_path, 420))
    with pytest.raises(SweepError, match="lpsr_nor2.cell: missing"):
        study.drawn("lpsr_nor2", cell, sources(tmp_path))


def test_the_page_says_whether_the_recommendation_is_drawn(tmp_path):
    data = report(tmp_path)
    assert "Its sizes are drawn now." in page(tmp_path, data, 550)
    assert "The sizes drawn now are 1.000 / 0.360 / 1.000 / 0.650." in page(tmp_path, data, 1000)


def test_the_page_says_why_a_recommendation_is_not_drawn_only_where_it_is_not(tmp_path):
    data = report(tmp_path)
    assert study.WITHDRAWN not in page(tmp_path, data, 550)
    assert study.WITHDRAWN in page(tmp_path, data, 1000)


# the sleep mode of a block

MEANS = {"deep": 2.6e-12, "retention1": 0.08e-12, "retention0": 6.5e-12}
EDGES = {"retention1": 100.0, "retention0": 20.0}
PASSES = {"retention1": True, "retention0": True}


@pytest.mark.parametrize("retention1, retention0, chosen", [(0.08e-12, 6.5e-12, "retention1"),
                                                            (6.5e-12, 0.08e-12, "retention0")])
def test_the_least_retention_mode_in_both_orders(retention1, retention0, chosen):
    means = {**MEANS, "retention1": retention1, "retention0": retention0}
    assert study.sleep_mode(means, EDGES, PASSES) == chosen


@pytest.mark.parametrize("edges, chosen", [({"retention1": 100.0, "retention0": 20.0}, "retention0"),
                                           ({"retention1": 20.0, "retention0": 100.0}, "retention1")])
@pytest.mark.parametrize("lead, tied", [(0.0099, True), (0.0101, False)])
def test_retention_modes_within_the_tie_floor_go_to_the_faster_edge(edges, chosen, lead, tied):
    means = {**MEANS, "retention1": 1e-12, "retention0": 1e-12 * (1 + lead)}
    assert study.sleep_mode(means, edges, PASSES) == (chosen if tied else "retention1")


@pytest.mark.parametrize("passes, chosen", [({"retention1": False, "retention0": True}, "retention0"),
                                            ({"retention1": False, "retention0": False}, None)])
def test_a_retention_mode_whose_edge_is_late_is_never_chosen(passes, chosen):
    assert study.sleep_mode(MEANS, EDGES, passes) == chosen


@pytest.mark.parametrize("share, cost", [(1.0099, None), (1.0101, 0.0101 * 2.6e-12)])
def test_holding_state_costs_nothing_within_the_tie_floor_of_deep_sleep(share, cost):
    means = {**MEANS, "retention1": 2.6e-12 * share}
    found = study.holding_cost(means, "retention1")
    assert found == (None if cost is None else pytest.approx(cost))
    assert study.holding_cost(MEANS, "retention1") is None


def drawn_records(tmp_path, far_ss=((75.0, 220.0), (90.0, 200.0)), unsettled=None):
    data = report(tmp_path)
    cell = data["cells"]["lpsr_nand2"]
    records = []
    for index, far in enumerate(far_ss):
        variant = json.loads(json.dumps(cell["variants"][1]))
        variant["figures"]["ss"] = figures((4.0e-12, 6.0e-12)[index], (4.5e-12, 5.5e-12)[index], far)
        records.append({"stem": "lpsr_nand2", "name": f"gate{index}", "step_ns": 1000.0, "variant": variant})
    if unsettled:
        records[1]["variant"]["figures"]["ss"]["leakage"][unsettled]["unsettled"] = ["A=1"]
    return records, {"lpsr_nand2": study.kit_averages(cell)}


@pytest.mark.parametrize("order", [0, 1])
def test_mode_figures_take_the_mean_and_the_slowest_edge_in_both_orders(tmp_path, order):
    far = ((75.0, 220.0), (90.0, 200.0))
    records, kits = drawn_records(tmp_path, far if order == 0 else far[::-1])
    means, edges, passes = study.mode_figures(records, kits, "ss")
    assert means["deep"] == pytest.approx(5.0e-12) and means["retention1"] == pytest.approx(5.0e-12)
    assert edges == {"retention1": 90.0, "retention0": 220.0}
    assert passes == {"retention1": True, "retention0": True}


@pytest.mark.parametrize("far, passes", [(1000.0, True), (1000.001, False)])
def test_a_drawn_gate_just_past_the_step_time_makes_its_mode_late(tmp_path, far, passes):
    records, kits = drawn_records(tmp_path, ((75.0, 220.0), (75.0, far)))
    assert study.mode_figures(records, kits, "ss")[2]["retention0"] == passes


@pytest.mark.parametrize("mode", ["deep", "retention1", "retention0"])
def test_an_unsettled_state_at_the_drawn_sizes_fails(tmp_path, mode):
    records, kits = drawn_records(tmp_path, unsettled=mode)
    with pytest.raises(SweepError, match=f"gate1 at ss: {study.MODES[mode]} has unsettled states"):
        study.mode_figures(records, kits, "ss")


def test_drawn_sizes_without_figures_fail(tmp_path):
    records, kits = drawn_records(tmp_path)
    records[0]["variant"]["error"] = "edge at ss: no crossing"
    with pytest.raises(SweepError, match="gate0: the drawn sizes have no figures"):
        study.mode_figures(records, kits, "ss")


def test_the_page_gives_the_mode_at_each_corner_and_the_cost_of_holding_state(tmp_path):
    text = page(tmp_path, report(tmp_path))
    assert "| tt | 1.20 | 0.0800 | 7.00 | 75 | 220 | retention 1 | none |" in text
    assert "| ss | 4.00 | 4.50 | 7.00 | 75 | 220 | retention 1 to hold the state, deep sleep otherwise | 0.500 |" in text
    assert "At ss retention 1 draws 4.50 pW a gate against 4.00 pW in deep sleep" in text


@pytest.mark.parametrize("order", [0, 1])
def test_the_carrier_of_a_mode_is_the_largest_summed_share_in_both_orders(tmp_path, order):
    records, _ = drawn_records(tmp_path)
    records[0]["variant"]["results"]["ss"] = results(tmp_path, "gisl_ss", 1.5e-12, 0.2e-12)
    records[1]["variant"]["results"]["ss"] = results(tmp_path, "junction_ss", 0.1e-12, 1.5e-12)
    records.append({**records[1], "name": "gate2"})
    found = study.carrier(records if order == 0 else records[::-1], "ss", "deep")
    assert found == ("pfet A (Y-vp)", "junction")


def test_the_page_says_what_carries_deep_sleep(tmp_path):
    text = page(tmp_path, report(tmp_path))
    assert ("Deep sleep at tt is carried mostly by GISL of the pull-down pfet. This current flows only while SLP "
            "holds the gate of the pull-down pfet at VDD.") in text


@pytest.mark.parametrize("value, text", [(0.98, "2% below"), (0.9899, "1% below"), (0.9901, "within 1% of"),
                                         (1.0, "within 1% of")])
def test_a_floor_within_one_percent_of_the_present_is_not_called_lower(value, text):
    assert study.relation(value, 1.0) == text
