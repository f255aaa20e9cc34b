import json
import re
import tomllib

import pytest

from conftest import ROOT
from georelax import characterise, split

CELL = "georelax_a__lpsr_nand2_1"


def session(corner, cell=CELL):
    path = ROOT / "build" / "char" / corner / cell / "results.json"
    assert path.exists(), "run make characterise first"
    return json.loads(path.read_text())


def state(results, mode, levels):
    for name, entry in results["plan"].items():
        if name.startswith("leak.g17.") and entry["mode"] == mode and entry["levels"] == levels:
            return int(name.rsplit(".", 1)[1])
    raise AssertionError(f"no state {mode} {levels}")


@pytest.mark.parametrize("cell", [CELL, "georelax_b__lpsr_nand2_1"])
def test_parts_balance_every_supply_at_a_state_with_a_series_path(cell):
    # active, A = B = 1: the pull-up pfets' GIDL runs on through the pull-down stack and the
    # sleep devices, so a sum over devices counts it several times
    results = session("tt", cell)
    index = state(results, "active", {"A": 1, "B": 1, "SLP": 0, "SLPB": 1})
    found = split.Split(results, index)
    checked = 0
    for net in results["supplies"]:
        model, measured = found.balance(net)
        # below 0.1 pA the nodes' gmin currents (1e-17 S each) are no longer negligible
        if abs(measured) < 1e-13:
            continue
        assert split.balanced(model, measured), (net, model, measured)
        checked += 1
    assert checked >= 2
    supply = results["values"][f"leak.g17.{index}"] / results["vdd"]
    assert found.naive_sum() > 1.5 * supply


def test_junction_part_equals_a_run_without_that_junction(tmp_path, monkeypatch):
    # deep sleep at ss, A = B = 1: the device whose junctions carry the most power is drawn again
    # with no junction area, and the supply power must fall by its junction part
    results = session("ss")
    levels = {"A": 1, "B": 1, "SLP": 1, "SLPB": 0}
    index = state(results, "deep", levels)
    parts = split.Split(results, index).power_parts()
    (device, _), junction = max(((key, value) for key, value in parts.items() if key[1] == "junction"),
                                key=lambda item: item[1])
    netlist = (ROOT / "build" / "extracted" / f"{CELL}.spice").read_text()
    pattern = re.compile(rf"^({re.escape(device)} .*?)ad=\S+ pd=\S+ as=\S+ ps=\S+", re.M | re.I)
    assert pattern.search(netlist), device
    zeroed = tmp_path / f"{CELL}.spice"
    zeroed.write_text(pattern.sub(r"\1ad=0 pd=0 as=0 ps=0", netlist))
    monkeypatch.setattr(characterise, "ACTIVE_SLEWS", (0.03,))
    monkeypatch.setattr(characterise, "ACTIVE_LOADS", (0.002,))
    monkeypatch.setattr(characterise, "RETENTION_SLEWS", (0.08,))
    monkeypatch.setattr(characterise, "RETENTION_LOADS", (0.002,))
    table = tomllib.loads((ROOT / "cells" / "functions.toml").read_text())
    corner = characterise.Corner("ss", "ss", results["vdd"], 100.0)
    run = characterise.Session(characterise.describe(CELL, table), corner, zeroed, tmp_path / "run").run()
    drop = results["values"][f"leak.g17.{index}"] - run["values"][f"leak.g17.{index}"]
    assert junction > 0.3 * results["values"][f"leak.g17.{index}"]
    assert drop == pytest.approx(junction, rel=0.10)
