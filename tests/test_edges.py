import os
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from georelax import draw

KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_CELLS = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__fill_1"]
SPACING = {"diff": "difftap.3", "poly": "poly.2", "licon": "licon.2", "li1": "li.3",
           "mcon": "ct.2", "met1": "m1.2"}
BANDS = ["nwell", "nsdm", "psdm", "hvtp", "npc", "areaid.standardc"]


@pytest.fixture(scope="module")
def kit():
    assert KIT_GDS.exists(), f"no kit layout at {KIT_GDS}"
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    return layout


def clearances(layout, cell, layer):
    """Least distance of a layer's pieces to the left and right edges; rails left out."""
    width = 0
    for key in ("boundary", "areaid.standardc"):
        outline = db.Region(cell.begin_shapes_rec(layout.layer(*draw.layer_map()[key])))
        if not outline.is_empty():
            width = outline.bbox().width()
            break
    assert width > 0, f"{cell.name} has no boundary"
    region = db.Region(cell.begin_shapes_rec(layout.layer(*draw.layer_map()[layer])))
    region.merge()
    pieces = [p.bbox() for p in region.each() if not (p.bbox().left <= 0 and p.bbox().right >= width)]
    if not pieces:
        return None
    return min(b.left for b in pieces), width - max(b.right for b in pieces)


def band(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*draw.layer_map()[layer])))
    region.merge()
    return [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())]


@pytest.mark.parametrize("kit_name", KIT_CELLS)
@pytest.mark.parametrize("layer", sorted(SPACING))
def test_edge_clearance_against_kit(kit, template_a, kit_name, layer):
    found = clearances(kit, kit.cell(kit_name), layer)
    if found is None:
        return
    ours = template_a.edge[layer]
    rule = template_a.rules.nm(SPACING[layer])
    left, right = found
    assert ours + left >= rule, f"{layer}: our right edge meets {kit_name}'s left at {ours + left} nm"
    assert right + ours >= rule, f"{layer}: {kit_name}'s right edge meets our left at {right + ours} nm"


@pytest.mark.parametrize("layer", sorted(SPACING))
def test_self_abutment_meets_spacing(template_a, layer):
    assert 2 * template_a.edge[layer] >= template_a.rules.nm(SPACING[layer])


@pytest.mark.parametrize("layer", BANDS)
def test_bands_match_kit_nand2(kit, template_a, layer):
    kit_cell = kit.cell("sky130_fd_sc_hd__nand2_1")
    width = kit_cell.bbox().width()
    ours = next(b for b in template_a.bands if b.layer == layer)
    pieces = band(kit, kit_cell, layer)
    assert len(pieces) == 1, f"nand2_1 draws {layer} in {len(pieces)} pieces"
    left, bottom, right, top = pieces[0]
    assert (bottom, top) == (ours.bottom, ours.top)
    assert left == -ours.overhang


@pytest.mark.parametrize("layer", ["nwell", "nsdm", "psdm", "hvtp", "areaid.standardc"])
def test_bands_match_kit_flop_and_fill(kit, template_a, layer):
    ours = next(b for b in template_a.bands if b.layer == layer)
    for name in KIT_CELLS[1:]:
        for left, bottom, right, top in band(kit, kit.cell(name), layer):
            assert (bottom, top) == (ours.bottom, ours.top), f"{name} {layer}"


def test_built_cell_keeps_its_edge_clearance(template_a):
    path = ROOT / "build" / "gds" / "georelax_a__lpsr_nand2_1.gds"
    assert path.exists(), "run make first"
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for layer in SPACING:
        found = clearances(layout, cell, layer)
        if found is None:
            continue
        assert min(found) >= template_a.edge[layer], layer
