import json

import pytest

from georelax import split
from georelax.characterise import DEVICE_QUANTITIES, CharacteriseError

NFET = {"name": "x1", "model": "sky130_fd_pr__nfet_01v8", "nets": {"d": "Y", "g": "A", "s": "VGND", "b": "VNB"}}
PFET = {"name": "x2", "model": "sky130_fd_pr__pfet_01v8_hvt", "nets": {"d": "Y", "g": "A", "s": "VPWR", "b": "VPB"}}


def quantities(**given):
    values = {name: 0.0 for name in DEVICE_QUANTITIES}
    values.update(given)
    return values.__getitem__


@pytest.mark.parametrize("vds, drain", [(1.0, 3e-12), (-1.0, -3e-12)])
def test_channel_current_follows_the_device_drain(vds, drain):
    # an nfet in reverse mode gives id from the netlist's source, so the channel turns round
    parts = split.terminal_parts(NFET, quantities(id=3e-12, vds=vds))
    assert parts["d"]["channel"] == drain and parts["s"]["channel"] == -drain


def test_gidl_and_junctions_stay_with_their_terminals_in_reverse_mode():
    # measured on a 1 um pfet at tt: gate at 1.8 V over a source at 0 V (vds -1.8): GISL at the
    # source, 1.499 pA into the device there, out at the bulk
    parts = split.terminal_parts(PFET, quantities(id=5.79e-15, vds=-1.8, igisl=1.499e-12, ibs=-9.2e-16))
    assert parts["s"]["gisl"] == pytest.approx(-1.499e-12)
    assert parts["b"]["gisl"] == pytest.approx(1.499e-12)
    assert parts["s"]["junction"] == pytest.approx(-9.2e-16)
    into_source = sum(parts["s"].values())
    assert into_source == pytest.approx(-1.50579e-12, rel=1e-3)


def results_with(parts_by_state):
    """A made-up session of one nfet (drain on VPWR, source on VGND) with its drain current per state."""
    device = {"name": "x1", "model": "sky130_fd_pr__nfet_01v8",
              "nets": {"d": "VPWR", "g": "A", "s": "VGND", "b": "VNB"}}
    plan, values = {}, {}
    for index, current in enumerate(parts_by_state):
        plan[f"leak.g17.{index}"] = {"mode": "deep", "levels": {"A": index}}
        values[f"leak.g17.{index}"] = values[f"leak.g18.{index}"] = 1.8 * current
        for name in DEVICE_QUANTITIES:
            values[f"device.{index}.x1.{name}"] = 0.0
        values[f"device.{index}.x1.id"] = current
        values[f"device.{index}.x1.vds"] = 1.8
        values[f"supply.{index}.VPWR"] = current
        values[f"supply.{index}.VGND"] = -current
        values[f"voltage.{index}.VPWR"] = 1.8
        values[f"voltage.{index}.VGND"] = 0.0
    return {"cell": "c", "corner": "tt", "plan": plan, "values": values, "devices": [device],
            "supplies": ["VPWR", "VGND"]}


@pytest.mark.parametrize("order", [0, 1])
def test_the_report_takes_the_worst_state_in_both_orders(tmp_path, order):
    currents = [1e-12, 3e-12] if order == 0 else [3e-12, 1e-12]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results_with(currents)))
    line = split.report([path])[-1]
    assert line.startswith(f"c,tt,deep,A={currents.index(3e-12)},no,5.4,nfet A (VPWR-VGND),channel,100")


def test_tied_states_give_the_largest_and_say_so(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results_with([3e-12, 3.01e-12])))
    assert split.report([path])[-1].startswith("c,tt,deep,A=1,yes,")


@pytest.mark.parametrize("share, passes", [(0.0199, True), (0.0201, False)])
def test_balance_just_past_two_percent(share, passes):
    assert split.balanced(1e-12 * (1 + share), 1e-12) == passes
    assert split.balanced(1e-12 * (1 - share), 1e-12) == passes


def test_missing_quantity_fails():
    results = results_with([1e-12])
    del results["values"]["device.0.x1.ibd"]
    with pytest.raises(CharacteriseError, match="no device.0.x1.ibd"):
        split.Split(results, 0)


def test_session_without_devices_fails():
    results = results_with([1e-12])
    results["devices"] = []
    with pytest.raises(CharacteriseError, match="lists no devices"):
        split.Split(results, 0)


def test_garbled_results_file_fails(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text("{")
    assert split.main(["--out", str(tmp_path / "out.csv"), str(path)]) == 1


def test_missing_supply_voltage_fails():
    results = results_with([1e-12])
    del results["values"]["voltage.0.VPWR"]
    with pytest.raises(CharacteriseError, match="no voltage of VPWR"):
        split.Split(results, 0).power_parts()
