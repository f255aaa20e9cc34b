import pytest

from conftest import CASES, ROOT, edited_tree
from georelax import build, rules
from georelax.rules import RuleError

KIT = ROOT / "rules" / "sky130_min.toml"
YIELD = ROOT / "rules" / "sky130_yield.toml"


def write(tmp_path, text, name="table.toml"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_project_tables_load_and_yield_relaxes_kit():
    rules.compare(rules.load(KIT), rules.load(YIELD))


def test_missing_row_fails_when_the_drawing_asks_for_it(tmp_path):
    def drop(text):
        start = text.index('[[rule]]\nname = "li.3"')
        end = text.index("[[rule]]", start + 1)
        return text[:start] + text[end:]
    template = edited_tree(tmp_path, rules_edit=drop)
    with pytest.raises(RuleError, match="needs row li.3, which the table lacks"):
        build.layout(CASES / "inverter.cell", template)


def test_yield_table_missing_a_row_fails(tmp_path):
    text = YIELD.read_text()
    start = text.index('[[rule]]\nname = "ct.2"')
    end = text.index("[[rule]]", start + 1)
    short = rules.load(write(tmp_path, text[:start] + text[end:]))
    with pytest.raises(RuleError, match=r"lacks rows \['ct.2'\]"):
        rules.compare(rules.load(KIT), short)


@pytest.mark.parametrize("value, passes", [("0.172", False), ("0.175", True), ("0.1701", False)])
def test_off_grid_value_fails(tmp_path, value, passes):
    path = write(tmp_path, f'[[rule]]\nname = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\n'
                           f"value = {value}\n")
    if passes:
        assert rules.load(path).nm("li.3") == 175
    else:
        with pytest.raises(RuleError, match="off the 5 nm grid"):
            rules.load(path)


def test_duplicate_row_fails(tmp_path):
    row = '[[rule]]\nname = "li.3"\nkind = "space"\nlayers = ["li1", "li1"]\nvalue = 0.17\n'
    with pytest.raises(RuleError, match="li.3: duplicate row"):
        rules.load(write(tmp_path, row + row))


def test_unknown_layer_fails(tmp_path):
    path = write(tmp_path, '[[rule]]\nname = "x.1"\nkind = "space"\nlayers = ["nokit_metal"]\n'
                           "value = 0.1\n")
    with pytest.raises(RuleError, match="unknown layer 'nokit_metal'"):
        rules.load(path)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(RuleError, match="does not parse"):
        rules.load(write(tmp_path, "[[rule]\nname = "))
    with pytest.raises(RuleError, match="no such rule table"):
        rules.load(tmp_path / "absent.toml")
    with pytest.raises(RuleError, match="holds no"):
        rules.load(write(tmp_path, "title = 'empty'\n"))


def yield_with(tmp_path, name, value):
    """The yield table with one row's value replaced."""
    text = YIELD.read_text()
    start = text.index(f'name = "{name}"')
    at = text.index("value = ", start)
    end = text.index("\n", at)
    return rules.load(write(tmp_path, text[:at] + f"value = {value}" + text[end:]))


@pytest.mark.parametrize("name, value, passes, message", [
    ("licon.1", "0.17", True, ""),
    ("licon.1", "0.175", False, "licon.1 is exact and must stay 0.17"),
    ("m1.2", "0.14", True, ""),
    ("m1.2", "0.135", False, "below the kit value"),
])
def test_yield_row_against_kit(tmp_path, name, value, passes, message):
    relaxed = yield_with(tmp_path, name, value)
    if passes:
        rules.compare(rules.load(KIT), relaxed)
    else:
        with pytest.raises(RuleError, match=message):
            rules.compare(rules.load(KIT), relaxed)
