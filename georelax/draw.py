import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from georelax import columns
from georelax.symbolic import GROUND, POWER

LYP = "libs.tech/klayout/tech/sky130A.lyp"
NAMES = {
    "diff": "diff.drawing", "tap": "tap.drawing", "poly": "poly.drawing", "licon": "licon1.drawing",
    "li1": "li1.drawing", "mcon": "mcon.drawing", "met1": "met1.drawing", "via": "via.drawing",
    "met2": "met2.drawing", "nwell": "nwell.drawing", "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing", "hvtp": "hvtp.drawing", "npc": "npc.drawing",
    "areaid.standardc": "areaid.standardc", "boundary": "prBoundary.boundary",
    "li1.label": "li1.label", "li1.pin": "li1.pin", "met1.label": "met1.label",
    "met1.pin": "met1.pin", "nwell.label": "nwell.label", "nwell.pin": "nwell.pin",
    "pwell.label": "pwell.label", "pwell.pin": "pwell.pin", "met2.label": "met2.label",
    "met2.pin": "met2.pin",
}


class DrawError(Exception):
    pass


@lru_cache(maxsize=None)
def layer_map(pdk_root=None):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    path = root / LYP
    if not path.exists():
        raise DrawError(f"no layer properties at {path}")
    found = {}
    for match in re.finditer(r"<name>([^<]+?) - (\d+)/(\d+)</name>", path.read_text()):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    table = {}
    for key, name in NAMES.items():
        if name not in found:
            raise DrawError(f"{path} has no layer {name}")
        table[key] = found[name]
    return table


@dataclass
class Rect:
    layer: str
    net: str
    x0: int
    y0: int
    x1: int
    y1: int
    role: str

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


def place(geometry, x, width, template, cell):
    """Every drawn rectangle, in nm, with its net."""
    rects = []
    for shape in geometry.shapes:
        if shape.role == "access":
            continue
        x0 = x[shape.anchor] + shape.left
        x1 = x[shape.end_anchor or shape.anchor] + shape.right
        if x1 <= x0:
            raise DrawError(f"{cell.name}: {shape.name} has no width after compaction")
        layer = "tap" if shape.role == "tap" else shape.layer
        if shape.count > 1:
            for k in range(shape.count):
                y0 = shape.y0 + k * shape.pitch
                rects.append(Rect(layer, shape.net, x0, y0, x1, y0 + (shape.y1 - shape.y0 -
                             (shape.count - 1) * shape.pitch), shape.role))
        else:
            rects.append(Rect(layer, shape.net, x0, shape.y0, x1, shape.y1, shape.role))

    for net, (y0, y1) in geometry.rails.items():
        rects.append(Rect("li1", net, 0, y0, width, y1, "rail"))
    for net, (y0, y1) in geometry.met1_rails.items():
        rects.append(Rect("met1", net, 0, y0, width, y1, "rail"))
    half = template.rules.nm("ct.1") // 2
    for net, (y0, y1) in geometry.rails.items():
        centre = (y0 + y1) // 2
        position = template.rail_mcon_offset
        while position + half <= width:
            rects.append(Rect("mcon", net, position - half, centre - half, position + half,
                              centre + half, "rail"))
            position += template.rail_mcon_pitch
    tap_rows = {segment.row for segment in cell.segments if segment.tap}
    for band in template.bands:
        for layer, bottom, top in _implants(band, tap_rows, template):
            rects.append(Rect(layer, "", -band.overhang, bottom, width + band.overhang, top, "band"))
    return rects


def _implants(band, tap_rows, template):
    """A row of taps takes the other implant, all but a strip at the row edge, which keeps the
    band of the flipped row beyond the edge whole, and stands back from the gate band."""
    setback = columns.tap_setback(template)
    if band.layer == "psdm" and "p" in tap_rows:
        edge = columns.implant_edge(template, "p")
        return [("nsdm", band.bottom + setback, edge), ("psdm", edge, band.top)]
    if band.layer == "nsdm" and "n" in tap_rows:
        edge = columns.implant_edge(template, "n")
        return [("nsdm", band.bottom, edge), ("psdm", edge, band.top - setback)]
    return [(band.layer, band.bottom, band.top)]


def reserved(geometry, x):
    """The access pads and exits that the router needs, as rectangles; they are not drawn."""
    found = []
    for shape in geometry.shapes:
        if shape.role == "access":
            found.append(Rect(shape.layer, shape.net, x[shape.anchor] + shape.left, shape.y0,
                              x[shape.end_anchor or shape.anchor] + shape.right, shape.y1, "access"))
    return found


def check_areas(rects, rules, cell):
    """Least area of li1 and met1 pieces, merged per net."""
    for layer, rule in (("li1", "li.6"), ("met1", "m1.6")):
        least = rules.rule(rule).value * 1e6
        by_net = {}
        for rect in rects:
            if rect.layer == layer:
                by_net.setdefault(rect.net, []).append(
                    gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1)))
        for net, polygons in by_net.items():
            for polygon in gdstk.boolean(polygons, [], "or"):
                if polygon.area() < least - 1e-6:
                    raise DrawError(f"{cell.name}: a {layer} piece of net {net} has "
                                    f"{polygon.area() / 1e6:.4f} um2, under {rule}")


def label_point(rects, net):
    """A point on the net's li1 that a router or a label can use."""
    own = [r for r in rects if r.layer == "li1" and r.net == net]
    if not own:
        raise DrawError(f"net {net} has no li1 to label")
    best = max(own, key=lambda r: (r.role in ("gate_li", "contact_li"), r.area))
    return (best.x0 + best.x1) // 2, (best.y0 + best.y1) // 2


def write_gds(path, name, rects, cell, template, width):
    layers = layer_map()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(name)

    def box(key, x0, y0, x1, y1):
        layer, datatype = layers[key]
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer,
                                datatype=datatype))

    def text(key, label, x, y):
        layer, texttype = layers[key]
        top.add(gdstk.Label(label, (x / 1000, y / 1000), layer=layer, texttype=texttype))

    for rect in rects:
        box(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)
    height = template.row_height
    box("boundary", 0, 0, width, height)

    for pin in cell.pins:
        x, y = label_point(rects, pin)
        text("li1.label", pin, x, y)
        for rect in rects:
            if rect.layer == "li1" and rect.net == pin:
                box("li1.pin", rect.x0, rect.y0, rect.x1, rect.y1)
    for net, y in ((POWER, height), (GROUND, 0)):
        half = template.rail_met1 // 2
        box("met1.pin", 0, y - half, width, y + half)
        text("met1.label", net, width // 2, y)
    corner = template.rail_mcon_offset
    half = template.rules.nm("ct.1") // 2
    for net in cell.straps:
        for rect in rects:
            if rect.layer == "met2" and rect.net == net:
                box("met2.pin", rect.x0, rect.y0, rect.x1, rect.y1)
                text("met2.label", net, (rect.x0 + rect.x1) // 2, height // 2)
    if "VPB" in cell.supplies:
        box("nwell.pin", corner - half, height - half, corner + half, height + half)
        text("nwell.label", "VPB", corner, height)
    if "VNB" in cell.supplies:
        box("pwell.pin", corner - half, -half, corner + half, half)
        text("pwell.label", "VNB", corner, 0)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
