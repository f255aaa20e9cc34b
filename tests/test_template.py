import pytest

from conftest import ROOT, edited_tree
from georelax import draw, template as template_module
from georelax.template import TemplateError


def test_template_a_values(template_a):
    assert (template_a.row_height, template_a.site_width, template_a.rail_met1) == (2720, 460, 480)
    assert template_a.track("middle") == 1190


def test_missing_key_fails(tmp_path):
    with pytest.raises(TemplateError, match="lacks site_width"):
        edited_tree(tmp_path, template_edit=lambda text: text.replace("site_width = 0.46\n", ""))


def test_garbled_and_missing_templates_fail(tmp_path):
    garbled = tmp_path / "bad.toml"
    garbled.write_text("name = \n")
    with pytest.raises(TemplateError, match="does not parse"):
        template_module.load(garbled, ROOT)
    with pytest.raises(TemplateError, match="no such template"):
        template_module.load(tmp_path / "absent.toml", ROOT)


def test_missing_edge_layer_fails(tmp_path):
    with pytest.raises(TemplateError, match=r"\[edge\] lacks met1"):
        edited_tree(tmp_path, template_edit=lambda text: text.replace("met1 = 0.07\n", ""))


def test_layer_map_needs_the_kit(tmp_path):
    with pytest.raises(draw.DrawError, match="no layer properties"):
        draw.layer_map(str(tmp_path))
    assert draw.layer_map()["li1"] == (67, 20)
