import json
import math
import os
import subprocess

import pytest

from conftest import CASES, ROOT
from georelax import characterise
from georelax.characterise import CharacteriseError, Corner, Description, Session

TT = Corner("tt", "tt", 1.8, 25.0)


def rc_crossing(level, ramp, tau):
    """Time after the ramp starts at which a first-order low-pass of a 0 to 1 ramp of length
    ramp passes level (a share of the swing), by bisection on the closed form."""
    def value(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)
    low, high = 0.0, ramp + 50 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if value(middle) < level else (low, middle)
    return low


def fake_session(tmp_path, name):
    description = Description(name=name, base=name, output="Y", function="A", inputs=["A"], check={"A": 1})
    return Session(description, TT, CASES / f"{name.split('_1')[0]}.spice", tmp_path / name)


def test_delay_and_slew_of_a_made_up_waveform_equal_the_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ACTIVE_SLEWS", (0.1,))
    monkeypatch.setattr(characterise, "ACTIVE_LOADS", (1.0,))
    results = fake_session(tmp_path, "rc_buffer_1").run()
    ramp = 0.1 / 0.2
    tau = 1.0
    delay = rc_crossing(0.5, ramp, tau) - ramp / 2
    slew = rc_crossing(0.6, ramp, tau) - rc_crossing(0.4, ramp, tau)
    measured = results["values"]
    assert measured["arc.active.A..rise.0.0.delay"] * 1e9 == pytest.approx(delay, rel=0.005)
    assert measured["arc.active.A..rise.0.0.slew"] * 1e9 == pytest.approx(slew, rel=0.005)
    assert measured["arc.active.A..fall.0.0.delay"] * 1e9 == pytest.approx(delay, rel=0.005)


def test_output_that_never_crosses_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ACTIVE_SLEWS", (0.1,))
    monkeypatch.setattr(characterise, "ACTIVE_LOADS", (0.01,))
    with pytest.raises(CharacteriseError, match=r"measure  probe_far  when\(WHEN\) : out of interval"):
        fake_session(tmp_path, "weak_buffer_1").run()


@pytest.mark.parametrize("final, direction, passes", [
    (0.4 * 1.8, "fall", False), (0.4 * 1.8 - 0.001, "fall", True),
    (0.6 * 1.8, "rise", False), (0.6 * 1.8 + 0.001, "rise", True),
])
def test_edge_must_end_beyond_the_far_threshold(final, direction, passes):
    if passes:
        characterise.passed(final, 1.8, direction, "case")
    else:
        with pytest.raises(CharacteriseError, match="does not pass"):
            characterise.passed(final, 1.8, direction, "case")


def test_parse_reads_every_planned_figure():
    assert characterise.parse("x\nRESULT a 1.5e-12\nRESULT b -2\n", ["a", "b"]) == {"a": 1.5e-12, "b": -2.0}


@pytest.mark.parametrize("text, message", [
    ("RESULT a 1.0\n", "no value for b"),
    ("RESULT a 1.0\nRESULT b $&power\n", "not a number"),
    ("RESULT a 1.0\nRESULT b 2 3\n", "cannot read"),
    ("RESULT a 1.0\nRESULT a 1.0\nRESULT b 2\n", "given twice"),
    ("", "no value for a"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.parse(text, ["a", "b"])


def test_missing_netlist_fails(tmp_path):
    session = fake_session(tmp_path, "rc_buffer_1")
    session.netlist = tmp_path / "absent.spice"
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        session.deck()


def test_sensitising_side_states_of_a_nand():
    description = Description(name="x", base="x", output="Y", function="!(A & B)", inputs=["A", "B"],
                              sleep="lpsr")
    found = characterise.arcs(description)
    assert len(found) == 6
    assert all(side[("B" if pin == "A" else "A")] == 1 for _, pin, side, _ in found)
    assert {mode for mode, *_ in found} == {"active", "retention1", "retention0"}
    assert {sense for *_, sense in found} == {"negative_unate"}


HAND_DECK = """hand-built deck: LPSR NAND2, A to Y at one grid point, written apart from the characteriser
.lib "{lib}" tt
.temp 25
.option gmin=1e-17
.include "{netlist}"
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
vb B 0 1.8
vslp SLP 0 0
vslpb SLPB 0 {slpb}
va A 0 pwl(0 0 1n 0 {end}n 1.8)
cl Y 0 {load}p
x1 A B SLP SLPB VGND VNB VPB VPWR Y georelax_a__lpsr_nand2_1
.control
set num_threads=1
tran {step}n {stop}n
meas tran t_out when v(y)=0.9 fall=1
let delay = t_out - {middle}e-9
echo RESULT delay $&delay
.endc
.end
"""


@pytest.mark.parametrize("mode, slpb, index, stop", [("active", 1.8, 0, 10), ("retention1", 0, 0, 300)])
def test_one_delay_equals_a_hand_built_deck(tmp_path, mode, slpb, index, stop):
    results = ROOT / "build" / "char" / "tt" / "georelax_a__lpsr_nand2_1" / "results.json"
    netlist = ROOT / "build" / "extracted" / "georelax_a__lpsr_nand2_1.spice"
    assert results.exists() and netlist.exists(), "run make characterise first"
    session = json.loads(results.read_text())
    arc = f"arc.{mode}.A.B1SLP0SLPB{1 if slpb else 0}"
    entry = session["plan"][arc]
    slew, load = entry["slews"][index], entry["loads"][index]
    ramp = slew / 0.2
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "hand.sp"
    deck.write_text(HAND_DECK.format(lib=lib, netlist=netlist, slpb=slpb, end=1 + ramp, load=load,
                                     step=stop / 4000, stop=stop, middle=1 + ramp / 2))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    hand = characterise.parse(run.stdout, ["delay"])["delay"]
    assert session["values"][f"{arc}.rise.{index}.{index}.delay"] == pytest.approx(hand, rel=0.02)


def made_up_results(late, early, end=None, half=None, point=None):
    plan = {"leak.g17.0": {"mode": "deep", "levels": {"A": 1, "SLP": 1, "SLPB": 0}}}
    values = {"leak.g17.0": late, "leak.early.0": early}
    if end is not None:
        plan["check"] = {"mode": "deep", "levels": {"A": 1, "SLP": 1, "SLPB": 0}, "state": "leak.g17.0"}
        values.update({"check.end": end, "check.half": half})
        values["leak.g17.0"] = point if point is not None else late
    return {"cell": "c", "corner": "tt", "plan": plan, "values": values}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, settles", [(0.0099, True), (0.0101, False)])
def test_a_state_that_moves_with_its_start_point_is_unsettled(order, share, settles):
    late, early = (1e-12, 1e-12 * (1 + share)) if order == 0 else (1e-12, 1e-12 * (1 - share))
    misses = characterise.held_misses(made_up_results(late, early))
    assert (misses == []) == settles
    if not settles:
        assert misses[0]["label"] == "deep/A1SLP1SLPB0" and misses[0]["reason"].startswith("unsettled")


@pytest.mark.parametrize("share, settles", [(0.0099, True), (0.0101, False)])
def test_a_long_transient_still_drifting_is_unsettled(share, settles):
    misses = characterise.held_misses(made_up_results(1e-12, 1e-12, end=1e-12, half=1e-12 * (1 + share)))
    assert (misses == []) == settles


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("share, agrees", [(0.0499, True), (0.0501, False)])
def test_operating_point_must_agree_with_the_long_transient(order, share, agrees):
    point = 1e-12 * (1 + share if order == 0 else 1 - share)
    results = made_up_results(point, point, end=1e-12, half=1e-12, point=point)
    misses = characterise.held_misses(results)
    assert (misses == []) == agrees
    if not agrees:
        assert "the long transient" in misses[0]["reason"]


def test_a_miss_fails_unless_pending_names_it():
    results = [dict(made_up_results(1e-12, 2e-12), misses=[{"state": "leak.g17.0", "label": "deep/A1SLP1SLPB0",
                                                            "reason": "unsettled"}])]
    assert characterise.unlisted(results, set()) == ["georelax:held:c/tt/deep/A1SLP1SLPB0  unsettled"]
    assert characterise.unlisted(results, {"georelax:held:c/tt/deep/A1SLP1SLPB0"}) == []


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no pending list"):
        characterise.pending_keys(tmp_path / "pending")


@pytest.mark.parametrize("note", ["Note: Starting dynamic gmin stepping", "Warning: source stepping failed",
                                  "Note: Transient op started", "Warning: singular matrix:  check node 1",
                                  "doAnalyses: iteration limit reached", "Error: Timestep too small"])
def test_an_operating_point_reached_by_a_fallback_fails(note):
    log = f"RESULT leak.g17.0 1e-12\nSTATE leak.g17.1\n{note}\nRESULT leak.g17.1 2e-12\n"
    with pytest.raises(CharacteriseError, match="after leak.g17.1"):
        characterise.fallback(log)
    characterise.fallback("RESULT leak.g17.0 1e-12\nSTATE leak.g17.1\nRESULT leak.g17.1 2e-12\n")


@pytest.mark.parametrize("note", ["Error: measure  sample  find(AT) : out of interval",
                                  "Error: &early_0: no such variable.",
                                  "Error: Wrong format in line 'alterparam hold_0='"])
def test_an_error_of_a_control_line_fails(note):
    # a failed measure keeps the vector of the run before, which would be echoed as this figure
    log = f"RESULT swing.retention1.A.B1.0 0.5\n{note}\nRESULT swing.retention1.A.B1.1 0.5\n"
    with pytest.raises(CharacteriseError, match="after swing.retention1.A.B1.0"):
        characterise.fallback(log)


def test_an_early_solve_that_needs_a_fallback_leaves_its_state_unsettled():
    log = ("STATE leak.g17.0\nRESULT leak.g17.0 1e-12\nSTATE leak.early.0\nNote: Starting dynamic gmin stepping\n"
           "RESULT leak.early.0 1e-12\n")
    unreached = characterise.fallback(log)
    assert unreached == ["leak.early.0"]
    results = made_up_results(1e-12, 1e-12)
    assert characterise.held_misses(results) == []
    results["unreached"] = unreached
    [miss] = characterise.held_misses(results)
    assert miss["state"] == "leak.g17.0" and "only by a fallback" in miss["reason"]
    # the state's own solve may not fall back, and an error is never a check of the state
    with pytest.raises(CharacteriseError, match="after leak.g17.0"):
        characterise.fallback("STATE leak.g17.0\nNote: Starting dynamic gmin stepping\n")
    with pytest.raises(CharacteriseError, match="after leak.early.0"):
        characterise.fallback("STATE leak.early.0\nError: &early_0: no such variable.\n")


def test_the_early_start_point_outlives_the_operating_points(tmp_path):
    # the voltages 3 ms into the entry are kept as variables, since the entry's plot is no longer
    # the current one when the early operating point is solved
    session = fake_session(tmp_path, "rc_buffer_1")
    deck = session.deck()
    assert 'set early_0 = "$&held"' in deck and "alterparam hold_0=$early_0" in deck
    assert "$&early_" not in deck


def test_free_nodes_are_the_output_and_the_internal_nodes(tmp_path):
    session = fake_session(tmp_path, "rc_buffer_1")
    assert session.free_nodes(["A", "VGND", "VNB", "VPB", "VPWR", "Y"]) == ["y", "x_dut.n1"]


def test_a_netlist_without_ends_fails(tmp_path):
    netlist = tmp_path / "cut.spice"
    netlist.write_text("".join((CASES / "rc_buffer.spice").read_text().rpartition(".ends")[:1]))
    session = fake_session(tmp_path, "rc_buffer_1")
    session.netlist = netlist
    with pytest.raises(CharacteriseError, match="no .ends"):
        session.free_nodes(["A", "Y"])


@pytest.mark.parametrize("check, message", [({}, "names no check state"), ({"A": 2}, "is no vector")])
def test_a_missing_or_impossible_check_state_fails(tmp_path, check, message):
    session = fake_session(tmp_path, "rc_buffer_1")
    session.description.check = check
    with pytest.raises(CharacteriseError, match=message):
        session.deck()


PLAIN_DECK = """plain operating point of the sleepy-keeper NAND2 in deep sleep, A=1 B=0
.lib "{lib}" tt
.temp 25
.option gmin=1e-17
.include "{netlist}"
vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0
va A 0 1.8
vb B 0 0
vslp SLP 0 1.8
vslpb SLPB 0 0
cl Y 0 1f
x1 A B SLP SLPB VGND VNB VPB VPWR Y georelax_a__keeper_nand2_1
.control
op
let power = v(vpwr) * (-i(vpwr)) + v(vpb) * (-i(vpb))
echo RESULT power $&power
.endc
.end
"""


def test_the_keeper_state_is_held_and_a_plain_operating_point_is_not(tmp_path):
    # deep sleep with A=1 B=0 is bistable: a plain .op lands near Y = 0.38 VDD, while the state
    # entered from active mode holds Y high and draws about 200 times more
    results = ROOT / "build" / "char" / "tt" / "georelax_a__keeper_nand2_1" / "results.json"
    netlist = ROOT / "build" / "extracted" / "georelax_a__keeper_nand2_1.spice"
    assert results.exists() and netlist.exists(), "run make characterise first"
    session = json.loads(results.read_text())
    check = session["plan"]["check"]
    assert check["mode"] == "deep" and check["levels"] == {"A": 1, "B": 0, "SLP": 1, "SLPB": 0}
    transient, held = session["values"]["check.end"], session["values"][check["state"]]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "plain.sp"
    deck.write_text(PLAIN_DECK.format(lib=lib, netlist=netlist))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
    plain = characterise.parse(run.stdout, ["power"])["power"]
    assert characterise.settled(transient, session["values"]["check.half"])
    assert characterise.agrees(held, transient)
    assert not characterise.agrees(plain, transient)
    assert session["misses"] == []


def test_every_check_operating_point_runs_at_the_check_gmin(tmp_path):
    # reset restores the deck's options, so the check's gmin must stand between reset and op
    lines = fake_session(tmp_path, "rc_buffer_1").deck().splitlines()
    states = [i for i, line in enumerate(lines) if line.startswith("echo STATE leak.g18.")]
    assert states
    for index in states:
        last_reset = max(i for i in range(index) if lines[i] == "reset")
        assert f"option gmin={characterise.GMIN_CHECK:g}" in lines[last_reset:index]


END_DECK = """kit inverter at ss: a run whose largest steps end a rounding error short of its stop
.lib "{lib}" ss
.temp 100
.option gmin=1e-17
.include "{netlist}"
vpwr VPWR 0 1.6
vpb VPB 0 1.6
vgnd VGND 0 0
vnb VNB 0 0
v_a A 0 pwl(0 1.6 1n 1.6 3.5n 0)
c_load Y 0 0.04p
x1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
{commands}
let last = time[length(time) - 1]
echo RESULT last $&last
.endc
.end
"""


@pytest.mark.parametrize("sized, aborts", [(False, True), (True, False)])
def test_a_run_ends_a_whole_number_of_steps_after_the_input(tmp_path, sized, aborts):
    # from 3.5 ns on ngspice takes 2.07408 ps steps, and 8.29631 ns lies 2312.5 of them later, so the
    # plain run is left a step of about 1e-22 s before its stop and aborts
    netlist = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
    assert netlist.exists(), "run make characterise first"
    commands = ["let edge = 8.29631e-09"]
    commands += characterise.run_length("edge", "edge_step", "3.5e-9", 4000) if sized else \
        ['set edge = "$&edge"', 'set edge_step = "2.07408e-12"']
    commands += ["tran $edge_step $edge"]
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = tmp_path / "end.sp"
    deck.write_text(END_DECK.format(lib=lib, netlist=netlist, commands="\n".join(commands)))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    text = run.stdout + run.stderr
    assert ("Timestep too small" in text) == aborts
    if not aborts:
        assert characterise.parse(run.stdout, ["last"])["last"] >= 8.29631e-09
