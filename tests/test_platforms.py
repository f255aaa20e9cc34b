import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT, edited_tree
from georelax import settings as settings_module
from georelax.template import TemplateError

TABLES = {name: ROOT / "templates" / f"{name}.toml" for name in ("a", "b")}
SCRIPTS = [path for folder in ("blocks", "platforms") for path in sorted((ROOT / folder).rglob("*"))
           if path.is_file() and "__pycache__" not in path.parts]
NEIGHBOUR = re.compile(r"^BLOCK_\w+_(LEFT|RIGHT)\s*:?=\s*(\S+)\s*$")
GENERATE = ROOT / "blocks" / "flow" / "generate.py"

# a value written where a table's value belongs
OWN_COPIES = [
    (re.compile(r"-distance\s+\{?[0-9.]"), "a tap distance"),
    (re.compile(r"TAP_DISTANCE\w*\s*=\s*[0-9.]"), "a tap distance"),
    (re.compile(r"platform\(site\)\s+[\w{]"), "a site name"),
    (re.compile(r"--site\s+\w"), "a site name"),
    (re.compile(r"-width\s+\{?[0-9.].*-followpins"), "a rail width"),
]


def table(name):
    return tomllib.loads(TABLES[name].read_text())


def derived(name, tmp_path):
    out = tmp_path / f"{name}.tcl"
    assert settings_module.main([str(TABLES[name]), "--out", str(out)]) == 0
    return settings_module.read_tcl(out.read_text())


def kit_file(*parts):
    flow = os.environ.get("FLOW_HOME")
    assert flow, "FLOW_HOME is not set, so the kit's platform cannot be read"
    path = Path(flow, "platforms", "sky130hd", *parts)
    assert path.is_file(), f"{path} is missing"
    return path.read_text()


def copies(text, names):
    """Lines of a script that name one of the names, or write a table's value of their own. A
    block's neighbours are its own choice, and the neighbour test holds them to the tables."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for name in names:
            if name in line and not NEIGHBOUR.match(line):
                found.append((number, f"names {name}"))
        for pattern, what in OWN_COPIES:
            if pattern.search(line):
                found.append((number, f"writes {what} of its own"))
    return found


@pytest.mark.parametrize("name", TABLES)
def test_settings_are_the_table_values(name, tmp_path):
    data = table(name)
    values = derived(name, tmp_path)
    assert values["site"] == data["site"]
    assert values["tap"] == data["tap"]
    assert float(values["tap_distance"]) == data["tap_distance"]
    assert values["fills"] == data["fills"]
    assert float(values["rail_width"]) == data["rails"]["met1_width"]


def test_no_script_keeps_its_own_copy():
    assert SCRIPTS, "no block or platform file found"
    names = {data["tap"] for data in map(table, TABLES)}
    for data in map(table, TABLES):
        names |= set(data["fills"])
        names |= {re.sub(r"\d+$", "", fill) for fill in data["fills"]}
    found = []
    for path in SCRIPTS:
        for number, what in copies(path.read_text(), names):
            found.append(f"{path.relative_to(ROOT)}:{number} {what}")
    assert not found, "\n".join(found)


def test_a_copy_is_found():
    text = "set platform(site) georelax_b\ntapcell -distance 14 -tapcell_master georelax_b__tap_1\n" \
           "set platform(fills) sky130_fd_sc_hd__fill_*\nBLOCK_B_LEFT := georelax_b__fill_1\n"
    names = {"georelax_b__tap_1", "georelax_b__fill_1", "sky130_fd_sc_hd__fill_"}
    assert [number for number, _ in copies(text, names)] == [1, 2, 2, 3]
    assert copies("tapcell -distance $::env(TAP_DISTANCE) -tapcell_master $::env(TAP_CELL_NAME)\n", names) == []


@pytest.mark.parametrize("config", sorted((ROOT / "blocks").glob("*/config.mk")), ids=lambda path: path.parent.name)
def test_neighbours_are_cells_or_table_fills(config):
    fills = {fill for data in map(table, TABLES) for fill in data["fills"]}
    for line in config.read_text().splitlines():
        neighbour = NEIGHBOUR.match(line)
        if neighbour and "fill" in neighbour[2]:
            assert neighbour[2] in fills, f"{config.relative_to(ROOT)}: {neighbour[2]} is no fill of a template table"


def test_kit_platform_agrees_with_template_a():
    data = table("a")
    distance = re.search(r"-distance\s+([0-9.]+)", kit_file("tapcell.tcl"))
    assert distance, "the kit's tapcell.tcl states no distance"
    assert float(distance[1]) == data["tap_distance"]
    config = kit_file("config.mk")
    assert re.search(rf"^export TAP_CELL_NAME\s*\??=\s*{data['tap']}\s*$", config, re.M)
    fills = re.search(r"^export FILL_CELLS\s*\??=\s*(.+)$", config, re.M)
    assert fills, "the kit's config.mk lists no FILL_CELLS"
    assert sorted(fills[1].split()) == sorted(data["fills"])
    rail = re.search(r"-layer \{met1\} -width \{([0-9.]+)\}.*-followpins", kit_file("pdn.tcl"))
    assert rail, "the kit's pdn.tcl has no met1 followpins"
    assert float(rail[1]) == data["rails"]["met1_width"]


def test_signoff_names_the_table_tap():
    signoff = tomllib.loads((ROOT / "signoff" / "georelax_b.toml").read_text())
    assert signoff["library"]["tap"] == table("b")["tap"]


def test_template_without_fills_fails(tmp_path):
    with pytest.raises(TemplateError, match="lacks fills"):
        edited_tree(tmp_path, template_edit=lambda text: re.sub(r"^fills = .*\n", "", text, flags=re.M), name="b")


def test_fill_outside_the_library_fails(tmp_path, capsys):
    template = edited_tree(tmp_path, template_edit=lambda text: text.replace('"georelax_b__fill_8", ', '"georelax_b__fill_16", '),
                           name="b")
    assert settings_module.main([template.path, "--out", str(tmp_path / "b.tcl")]) == 1
    assert "georelax_b__fill_16 is not a cell of georelax_b" in capsys.readouterr().err
    assert not (tmp_path / "b.tcl").exists()


def test_unread_settings_line_fails():
    with pytest.raises(settings_module.SettingsError, match="cannot read"):
        settings_module.read_tcl("set template(tap) {unclosed\n")


def core_sites(template_path, out):
    data = table("b")
    cell, neighbour = f"{data['library']}__lpsr_nand2_1", data["fills"][-1]
    lefs = [ROOT / "build" / "lef" / f"{name}.lef" for name in (f"{data['site']}_site", data["tap"], neighbour, cell)]
    for lef in lefs:
        assert lef.is_file(), f"{lef} is missing; make library builds it"
    run = subprocess.run([sys.executable, str(GENERATE), "--template", str(template_path),
                          "--lef", *map(str, lefs), "--left", neighbour, "--right", neighbour,
                          "--module", "block", "--out", str(out), cell],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    core = re.match(r"core (\d+) (\d+)\n", (out / "placement.txt").read_text())
    assert core, "placement.txt does not start with a core line"
    return int(core[1])


def test_generator_makes_room_at_the_table_distance(tmp_path):
    wide = core_sites(TABLES["b"], tmp_path / "wide")
    template = edited_tree(tmp_path, template_edit=lambda text: text.replace("tap_distance = 14\n", "tap_distance = 7\n"),
                           name="b")
    close = core_sites(template.path, tmp_path / "close")
    assert close > wide
