import re

import pytest

from conftest import CASES, ROOT
from georelax import template as template_module
from pin_access_run import NEIGHBOUR, ORIENTATIONS, judge, kit_cell_lef, run_pin_access, three_in_a_row



def with_signals(pattern):
    """Built cells that have a signal pin; taps and fillers have none."""
    return sorted(path for path in (ROOT / "build" / "lef").glob(pattern) if "USE SIGNAL" in path.read_text())


BUILT = with_signals("georelax_a__*.lef")
BUILT_B = with_signals("georelax_b__*.lef")
TEMPLATE_B = template_module.load(ROOT / "templates" / "b.toml", ROOT)
B_LIBRARY = [ROOT / "build" / "lef" / f"{TEMPLATE_B.site}_site.lef", ROOT / "build" / "lef" / f"{TEMPLATE_B.tap}.lef"]
FIRST_NAND2 = CASES / "georelax_a__lpsr_nand2_1.388b86f.lef"


# every built cell in every orientation
@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("lef", BUILT or [None], ids=lambda path: path.stem if path else "none")
def test_built_cell_has_pin_access(tmp_path, lef, orientation):
    assert lef is not None, "build/lef holds no template A cell (georelax_a__*.lef)"
    run = run_pin_access(lef, orientation, tmp_path)
    assert run.passed, run.message()


# template B cells between B taps, on B's site and the same met1 tracks
@pytest.mark.parametrize("orientation", ORIENTATIONS)
@pytest.mark.parametrize("lef", BUILT_B or [None], ids=lambda path: path.stem if path else "none")
def test_built_b_cell_has_pin_access(tmp_path, lef, orientation):
    assert lef is not None, "build/lef holds no template B cell (georelax_b__*.lef)"
    run = run_pin_access(lef, orientation, tmp_path, neighbour=TEMPLATE_B.tap, site=TEMPLATE_B.site,
                         library=B_LIBRARY)
    assert run.passed, run.message()


# known answers
@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_kit_cell_between_kit_cells_has_pin_access(tmp_path, orientation):
    lef = kit_cell_lef("sky130_fd_sc_hd__nand2_2", "control_nand2_2", tmp_path / "control_nand2_2.lef")
    run = run_pin_access(lef, orientation, tmp_path)
    assert run.passed, run.message()


def test_first_lpsr_nand2_has_no_access_to_a(tmp_path):
    run = run_pin_access(FIRST_NAND2, "R0", tmp_path)
    assert not run.passed
    assert "[ERROR DRT-0073] No access point for dut/A " in run.reason, run.message()


def test_first_lpsr_nand2_without_met1_obstruction_has_access(tmp_path):
    text = FIRST_NAND2.read_text()
    met1 = re.compile(r"^ *LAYER met1 ;\n(?: *RECT .*\n)+(?= *END\n)", re.M)
    obstruction = met1.search(text, text.index("\n  OBS\n"))
    assert obstruction is not None
    lef = tmp_path / FIRST_NAND2.name
    lef.write_text(text[:obstruction.start()] + text[obstruction.end():])
    run = run_pin_access(lef, "R0", tmp_path)
    assert run.passed, run.message()


# harness
def test_missing_lef_fails(tmp_path):
    run = run_pin_access(tmp_path / "absent.lef", "R0", tmp_path)
    assert not run.passed and "no LEF at" in run.reason


def test_truncated_lef_fails(tmp_path):
    text = kit_cell_lef("sky130_fd_sc_hd__nand2_2", "control_nand2_2", tmp_path / "whole.lef").read_text()
    lef = tmp_path / "truncated.lef"
    lef.write_text(text[:text.index("END B")])
    run = run_pin_access(lef, "R0", tmp_path)
    assert not run.passed and "not closed" in run.reason


def test_lef_that_openroad_cannot_read_fails(tmp_path):
    text = kit_cell_lef("sky130_fd_sc_hd__nand2_2", "control_nand2_2", tmp_path / "whole.lef").read_text()
    lef = tmp_path / "garbled.lef"
    lef.write_text(re.sub(r"RECT [^;]*;", "RECT 0.5 half ;", text, count=1))
    run = run_pin_access(lef, "R0", tmp_path)
    assert not run.passed and "ODB-0292" in run.reason, run.message()


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    run = run_pin_access(FIRST_NAND2, "R0", tmp_path)
    assert not run.passed and "openroad is not on PATH" in run.reason


def test_time_limit_fails(tmp_path):
    lef = kit_cell_lef("sky130_fd_sc_hd__nand2_2", "control_nand2_2", tmp_path / "control_nand2_2.lef")
    run = run_pin_access(lef, "R0", tmp_path, time_limit=0.01)
    assert not run.passed and "ran past" in run.reason


GOOD_LOG = """\
placed left sky130_fd_sc_hd__nand2_1 R0 at 2.760 2.720 4.140 5.440
placed dut cell R0 at 4.140 2.720 6.900 5.440
placed right sky130_fd_sc_hd__nand2_1 R0 at 6.900 2.720 8.280 5.440
[INFO DRT-0165] Start pin access.
#stdCellPinNoAp        = 0
[INFO DRT-0166] Complete pin access.
"""


@pytest.mark.parametrize("returncode, log, expected", [
    (0, GOOD_LOG, "pin access finished"),
    (-11, GOOD_LOG[:GOOD_LOG.index("#std")] + "Signal 11 received\n", "openroad exited with -11"),
    (0, GOOD_LOG.replace("[INFO DRT-0166] Complete pin access.\n", ""), "has no line"),
    (0, GOOD_LOG.replace("NoAp        = 0", "NoAp        = 2"), "2 cell pins have no access point"),
    (0, GOOD_LOG.replace("NoAp        = 0", "NoAp        = two"), "no single #stdCellPinNoAp"),
    (0, GOOD_LOG.replace("dut cell R0", "dut cell MX"), "not cell R0"),
    (0, GOOD_LOG.replace("6.900 2.720 8.280", "7.360 2.720 8.740"), "not abutted"),
    (0, GOOD_LOG.replace("placed right", "placed"), "placed instances left, dut, right"),
    (1, GOOD_LOG + "[ERROR GRT-0001] anything\n", "[ERROR GRT-0001]"),
    (0, GOOD_LOG + "[WARNING DRT-0073] No access point for dut/A (cell).\n", "DRT-0073"),
])
def test_log_judgement(returncode, log, expected):
    passed, reason = judge(returncode, log, three_in_a_row("cell", "R0", NEIGHBOUR))
    assert passed == (expected == "pin access finished") and expected in reason
