import pytest

from conftest import ROOT
from georelax import specify
from georelax.specify import SpecifyError


def test_a_model_of_its_own_comes_before_the_shared_one(tmp_path):
    (tmp_path / "inv.v").write_text("module inv (Y, A);\nendmodule\n")
    (tmp_path / "inv_1.v").write_text("module inv_1 (Y, A);\nendmodule\n")
    assert specify.source_model(tmp_path, "inv_1") == tmp_path / "inv_1.v"
    assert specify.source_model(tmp_path, "inv_2") == tmp_path / "inv.v"


def test_a_cell_without_a_model_fails(tmp_path):
    with pytest.raises(SpecifyError, match="no model"):
        specify.source_model(tmp_path, "nokit_1")


@pytest.mark.parametrize("base", ["inv_1", "inv_4", "buf_1", "tie_1", "lpsr_nand2_1", "header_1"])
def test_every_b_cell_finds_the_model_of_its_module(base):
    path = specify.source_model(ROOT / "cells", base)
    assert f"module {base} " in path.read_text()
