import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from georelax import draw, grid as grid_module, rules as rules_module

GDS_LAYERS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "npc", "nwell",
              "nsdm", "psdm", "hvtp", "areaid.standardc", "boundary")

# the checker keeps its own reading of the rule table on purpose and shares no code with the
# drawing (cuts.py, columns.py), so that a fault in the drawing code is not repeated here

# rows that hold on one pair of opposite sides; every other enclosure holds all round
PAIRED = {"licon.5c", "licon.7", "licon.8a", "li.5", "m1.5", "via.5a", "m2.5"}

# the cut kinds of the count rule: cut layer, the two layers it joins, and the rows that size it
CUTS = {
    "licon.count.diff": dict(cut="licon", size="licon.1", space="licon.2", below="diff",
                             below_enclosure=("licon.5a", "licon.5c"), above="li1",
                             above_enclosure=(None, "li.5"),
                             keep_out=(("poly", "licon.11"), ("npc", "licon.4"))),
    "licon.count.poly": dict(cut="licon", size="licon.1", space="licon.2", below="poly",
                             below_enclosure=("licon.8", "licon.8a"), above="li1",
                             above_enclosure=(None, "li.5"),
                             keep_out=(("diff", "licon.14"), ("tap", "licon.14")),
                             keep_in=(("npc", "licon.15"),)),
    "licon.count.tap": dict(cut="licon", size="licon.1", space="licon.2", below="tap",
                            below_enclosure=(None, "licon.7"), above="li1",
                            above_enclosure=(None, "li.5"),
                            keep_out=(("poly", "licon.11"), ("npc", "licon.4"))),
    "ct.count": dict(cut="mcon", size="ct.1", space="ct.2", below="li1",
                     below_enclosure=("ct.4", None), above="met1", above_enclosure=("m1.4", "m1.5"),
                     keep_out=()),
    "via.count": dict(cut="via", size="via.1a", space="via.2", below="met1",
                      below_enclosure=("via.4a", "via.5a"), above="met2",
                      above_enclosure=("m2.4", "m2.5"), keep_out=()),
}

# least widths of the layers that grow
WIDTHS = {"li1": "li.1", "met1": "m1.1", "met2": "m2.1"}

# layers that may grow into free room for a second cut; diffusion and taps never do, because
# that would change a device or a well tie
GROWS = {"poly": ("poly.2", (("diff", "poly.4"), ("tap", "poly.4"))), "li1": ("li.3", ()),
         "met1": ("m1.2", ()), "met2": ("m2.2", ())}


class YieldCheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    layers: str
    x: float
    y: float
    detail: str = ""

    def line(self):
        text = f"{self.rule:18s} {self.layers:14s} at ({self.x:.3f}, {self.y:.3f}) um"
        return f"{text}  {self.detail}" if self.detail else text


class Checker:
    def __init__(self, table, gds):
        self.table = table
        self.used = set()
        path = Path(gds)
        if not path.is_file():
            raise YieldCheckError(f"{gds}: no such GDS")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise YieldCheckError(f"{gds}: cannot be read: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise YieldCheckError(f"{gds}: holds {len(tops)} top cells, not one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        numbers = draw.layer_map()
        self.regions = {}
        for name in GDS_LAYERS:
            layer, datatype = numbers[name]
            index = self.layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        if self.regions["boundary"].is_empty():
            raise YieldCheckError(f"{gds}: has no cell boundary (prBoundary)")
        self.found = []

    # table access
    def value(self, name, kind=None):
        if name not in self.table:
            raise YieldCheckError(f"{self.table.path}: the checker needs row {name}, which the table lacks")
        rule = self.table.rule(name)
        if kind and rule.kind != kind:
            raise YieldCheckError(f"{self.table.path}: row {name} is {rule.kind}, the checker reads it as {kind}")
        self.used.add(name)
        return int(round(rule.value / self.dbu)) if rule.kind != "count" else int(rule.value)

    def area(self, name):
        self.value(name, "area")
        return self.table.rule(name).value

    def report(self, rule, layers, box, detail=""):
        centre = box.center()
        self.found.append(Violation(rule, layers, centre.x * self.dbu, centre.y * self.dbu, detail))

    def pairs(self, rule, layers, edge_pairs):
        for pair in edge_pairs.each():
            self.report(rule, layers, pair.bbox())

    # derived regions
    def gates(self):
        return self.regions["poly"] & self.regions["diff"]

    def cuts_on(self, cut, below):
        return self.regions[cut].interacting(self.regions[below])

    # kinds
    def width(self, name, layer):
        self.pairs(name, layer, self.regions[layer].width_check(self.value(name, "width")))

    def space(self, name, layer, other=None):
        distance = self.value(name, "space")
        if other is None:
            self.pairs(name, layer, self.regions[layer].space_check(distance))
        else:
            self.pairs(name, f"{layer}/{other}", self.regions[layer].separation_check(self.regions[other], distance))

    def separation(self, name, first, second, label, touching=True):
        """Pairs at zero distance are left out where touching is false: field poly meets the
        diffusion of its own gate there, and the rows of an implant's spacing from the opposite
        implant's diffusion hold only where the two do not butt."""
        mode = (db.Region.IncludeZeroDistanceWhenTouching if touching
                else db.Region.NeverIncludeZeroDistance)
        self.pairs(name, label, first.separation_check(second, self.value(name, "space"),
                                                       zero_distance_mode=mode))

    def enclosure(self, name, outer, inner, label):
        distance = self.value(name, "enclosure")
        for polygon in inner.not_inside(outer).each():
            self.report(name, label, polygon.bbox(), f"not inside {label.split('/')[0]}")
        inside = inner.inside(outer)
        if name not in PAIRED:
            self.pairs(name, label, outer.enclosing_check(inside, distance))
            return
        for polygon in inside.each():
            box = polygon.bbox()
            across = db.Region(box.enlarged(distance, 0)) - outer
            along = db.Region(box.enlarged(0, distance)) - outer
            if not across.is_empty() and not along.is_empty():
                self.report(name, label, box, f"under {distance * self.dbu:.3f} um on both pairs of sides")

    def implants(self):
        """Every diffusion or tap that lies under an implant lies wholly inside it, by nsd.5a or
        psd.5a, and keeps nsd.7 or psd.7 from the opposite implant. No cell butts a tap against
        diffusion, so a piece that crosses the implant's edge is reported, by the enclosure row."""
        active = (self.regions["diff"] + self.regions["tap"]).merged()
        for name, implant in (("nsd.5a", "nsdm"), ("psd.5a", "psdm")):
            outer = self.regions[implant]
            self.enclosure(name, outer, active.overlapping(outer), f"{implant}/diff")
        for name, implant, opposite in (("nsd.7", "nsdm", "psdm"), ("psd.7", "psdm", "nsdm")):
            self.separation(name, self.regions[implant], active & self.regions[opposite],
                            f"{implant}/diff", touching=False)
        return self.found

    def area_rule(self, name, layer):
        least = self.area(name)
        for polygon in self.regions[layer].each():
            area = polygon.area() * self.dbu * self.dbu
            if area < least - 1e-9:
                self.report(name, layer, polygon.bbox(), f"{area:.4f} um2")

    def exact_cut(self, name, layer):
        size = self.value(name, "exact")
        for polygon in self.regions[layer].each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != size or box.height() != size:
                self.report(name, layer, box, f"{box.width() * self.dbu:.3f} x {box.height() * self.dbu:.3f} um")

    def gate_length(self, name):
        length = self.value(name, "exact")
        for polygon in self.gates().each():
            box = polygon.bbox()
            if box.width() != length:
                self.report(name, "poly/diff", box, f"L = {box.width() * self.dbu:.3f} um")

    def channel_width(self, name, narrow_name):
        least = self.value(name, "exact")
        narrow = self.value(narrow_name, "exact")
        standard = self.regions["areaid.standardc"]
        for polygon in self.gates().each():
            box = polygon.bbox()
            nfet = db.Region(box).interacting(self.regions["psdm"]).is_empty()
            under = not db.Region(box).inside(standard).is_empty()
            rule, bound = (narrow_name, narrow) if nfet and under else (name, least)
            if box.height() < bound:
                self.report(rule, "diff", box, f"W = {box.height() * self.dbu:.3f} um")

    def source_drain(self, name):
        extension = self.value(name, "extension")
        gates = self.gates()
        for piece in (self.regions["diff"] - self.regions["poly"]).each():
            region = db.Region(piece)
            touching = gates.interacting(region.sized(1))
            if touching.count() == 1 and piece.bbox().width() < extension:
                self.report(name, "diff/poly", piece.bbox(), f"{piece.bbox().width() * self.dbu:.3f} um")

    def end_cap(self, name):
        extension = self.value(name, "extension")
        for polygon in self.gates().each():
            box = polygon.bbox()
            if not (db.Region(box.enlarged(0, extension)) - self.regions["poly"]).is_empty():
                self.report(name, "poly/diff", box)

    # the count rule
    def grown(self, layer, own, window):
        """own grown into free room within the window: up to its spacing from every other shape
        of the layer, and half that spacing inside the cell edge, so that a neighbour still
        abuts."""
        if layer not in GROWS:
            return own
        space_row, keep_outs = GROWS[layer]
        space = self.value(space_row, "space")
        room = self.regions["boundary"].sized(-((space + 1) // 2)) & window
        room -= (self.regions[layer] - self.regions[layer].interacting(own)).sized(space)
        for other, row in keep_outs:
            room -= self.regions[other].sized(self.value(row, "space"))
        return (own + room).merged().interacting(own)

    def rail(self, region):
        """A shape that runs the whole width of the cell is a rail, joined again in every cell of
        the row, so its cuts are counted by the row and not by the cell."""
        boundary = self.regions["boundary"].bbox()
        box = region.bbox()
        return region.count() == 1 and box.left <= boundary.left and box.right >= boundary.right

    def placements(self, outer, rows, layer, size):
        """Room for a cut's box inside outer, for each way its enclosure rows can be met; a
        layer with a least width keeps that width around the cut."""
        every, paired = rows
        all_round = self.value(every, "enclosure") if every else 0
        if layer in WIDTHS:
            all_round = max(all_round, -(-(self.value(WIDTHS[layer], "width") - size) // 2))
        pair = self.value(paired, "enclosure") if paired else all_round
        pair = max(pair, all_round)
        return [outer.sized(-pair, -all_round, 2), outer.sized(-all_round, -pair, 2)]

    def nearest(self, region, point):
        """The point of region nearest to point, on the drawing grid. The middle of the region's
        box can be the existing cut itself, where the room forms a ring around it."""
        best = None
        for polygon in region.each():
            if polygon.inside(point):
                return point
            for edge in polygon.each_edge():
                dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
                length = dx * dx + dy * dy
                t = 0 if length == 0 else ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length
                t = min(max(t, 0), 1)
                x, y = edge.p1.x + t * dx, edge.p1.y + t * dy
                distance = (x - point.x) ** 2 + (y - point.y) ** 2
                if best is None or distance < best[0]:
                    best = (distance, x, y)
        grid = int(round(grid_module.GRID_NM * 1e-3 / self.dbu))
        return db.Point(int(round(best[1] / grid)) * grid, int(round(best[2] / grid)) * grid)

    def count(self, name):
        spec = CUTS[name]
        needed = self.value(name, "count")
        size = self.value(spec["size"], "exact")
        spacing = self.value(spec["space"], "space")
        cuts = self.cuts_on(spec["cut"], spec["below"])
        if spec["below"] in ("diff", "tap"):
            cuts -= self.cuts_on(spec["cut"], "poly")
        # a cut on diffusion joins its source or drain, not the whole diffusion
        bottom = self.regions[spec["below"]]
        if spec["below"] == "diff":
            bottom = bottom - self.regions["poly"]
        groups = {}
        for polygon in cuts.each():
            cut = db.Region(polygon)
            below = bottom.interacting(cut)
            above = self.regions[spec["above"]].interacting(cut)
            if self.rail(below) and self.rail(above):
                continue
            if below.is_empty() or above.is_empty():
                self.report(name, spec["cut"], polygon.bbox(), "joins nothing")
                continue
            key = (tuple(p.to_s() for p in below.each()), tuple(p.to_s() for p in above.each()))
            groups.setdefault(key, (below, above, []))[2].append(polygon)
        all_cuts = self.regions[spec["cut"]]
        for below, above, members in groups.values():
            if len(members) >= needed:
                continue
            # a second cut stands beside the first: shapes grow at most one cut pitch and the
            # widest enclosure beyond it, so a cut joined by a long jog elsewhere does not count
            reach = size + spacing + max(self.value(row, "enclosure") for row in
                                         spec["below_enclosure"] + spec["above_enclosure"] if row)
            window = db.Region()
            for member in members:
                window += db.Region(member.bbox().enlarged(reach, reach))
            allowed = db.Region()
            for low in self.placements(self.grown(spec["below"], below, window), spec["below_enclosure"],
                                       spec["below"], size):
                for high in self.placements(self.grown(spec["above"], above, window),
                                            spec["above_enclosure"], spec["above"], size):
                    allowed += low & high
            allowed -= all_cuts.sized(spacing)
            for other, row in spec["keep_out"]:
                allowed -= self.regions[other].sized(self.value(row, "space"))
            for other, row in spec.get("keep_in", ()):
                allowed &= self.regions[other].sized(-self.value(row, "enclosure"))
            # 1 nm short of half the cut, so that an exact fit leaves a sliver and not an empty
            # region; every drawn value is on the 5 nm grid, so no real shortfall is that small
            centres = allowed.merged().sized(-(size // 2 - 1))
            if not centres.is_empty():
                where = self.nearest(centres, members[0].bbox().center())
                self.report(name, f"{spec['cut']}", members[0].bbox(),
                            f"{len(members)} cut, another fits at ({where.x * self.dbu:.3f}, "
                            f"{where.y * self.dbu:.3f})")

    def run(self):
        regions = self.regions
        poly_cuts = self.cuts_on("licon", "poly")
        diff_cuts = self.cuts_on("licon", "diff") - poly_cuts
        tap_cuts = self.cuts_on("licon", "tap") - poly_cuts
        field_poly = regions["poly"] - regions["diff"] - regions["tap"]

        self.exact_cut("licon.1", "licon")
        self.exact_cut("ct.1", "mcon")
        self.exact_cut("via.1a", "via")
        self.gate_length("poly.1a")
        self.channel_width("difftap.2", "difftap.2_sc")

        self.width("li.1", "li1")
        self.width("m1.1", "met1")
        self.width("m2.1", "met2")

        self.pairs("difftap.3", "diff", (regions["diff"] + regions["tap"]).merged().space_check(
            self.value("difftap.3", "space")))
        for name, layer in (("poly.2", "poly"), ("licon.2", "licon"), ("li.3", "li1"), ("ct.2", "mcon"),
                            ("m1.2", "met1"), ("via.2", "via"), ("m2.2", "met2"), ("nwell.2a", "nwell"),
                            ("nsd.2", "nsdm"), ("psd.2", "psdm"), ("hvtp.2", "hvtp"), ("npc.2", "npc")):
            self.space(name, layer)

        # two-layer spacing, on gate poly as well as field poly
        self.separation("poly.4", field_poly, regions["diff"], "poly/diff", touching=False)
        self.separation("poly.4", field_poly, regions["tap"], "poly/tap", touching=False)
        self.separation("licon.4", diff_cuts + tap_cuts, regions["npc"], "licon/npc")
        self.separation("licon.11", diff_cuts + tap_cuts, regions["poly"], "licon/poly")
        self.separation("licon.14", poly_cuts, regions["diff"], "licon/diff")
        self.separation("licon.14", poly_cuts, regions["tap"], "licon/tap")

        self.enclosure("licon.5a", regions["diff"], diff_cuts, "diff/licon")
        self.enclosure("licon.5c", regions["diff"], diff_cuts, "diff/licon")
        self.enclosure("licon.7", regions["tap"], tap_cuts, "tap/licon")
        self.enclosure("licon.8", regions["poly"], poly_cuts, "poly/licon")
        self.enclosure("licon.8a", regions["poly"], poly_cuts, "poly/licon")
        self.enclosure("li.5", regions["li1"], regions["licon"], "li1/licon")
        self.enclosure("licon.15", regions["npc"], poly_cuts, "npc/licon")
        self.enclosure("ct.4", regions["li1"], regions["mcon"], "li1/mcon")
        self.enclosure("m1.4", regions["met1"], regions["mcon"], "met1/mcon")
        self.enclosure("m1.5", regions["met1"], regions["mcon"], "met1/mcon")
        self.enclosure("via.4a", regions["met1"], regions["via"], "met1/via")
        self.enclosure("via.5a", regions["met1"], regions["via"], "met1/via")
        self.enclosure("m2.4", regions["met2"], regions["via"], "met2/via")
        self.enclosure("m2.5", regions["met2"], regions["via"], "met2/via")

        self.implants()
        self.source_drain("poly.7")
        self.end_cap("poly.8")
        self.area_rule("li.6", "li1")
        self.area_rule("m1.6", "met1")

        for name in CUTS:
            self.count(name)

        unknown = sorted({rule.name for rule in self.table} - self.used)
        if unknown:
            raise YieldCheckError(f"{self.table.path}: rows {unknown} are not known to the checker")
        return self.found


def _checker(table_path, gds):
    try:
        table = rules_module.load(table_path)
    except rules_module.RuleError as error:
        raise YieldCheckError(str(error))
    return Checker(table, gds)


def check(table_path, gds):
    return _checker(table_path, gds).run()


def implants(table_path, gds):
    """The implant rows alone, on a GDS of any size: a routed block, where the other rows would
    judge the kit's own cells."""
    return _checker(table_path, gds).implants()


def summary(found):
    by_rule = {}
    for violation in found:
        by_rule[violation.rule] = by_rule.get(violation.rule, 0) + 1
    return by_rule


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m georelax.yieldcheck")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--out", required=True, help="report file")
    parser.add_argument("--report-only", action="store_true",
                        help="print the counts and exit 0 on violations (template A)")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        found = check(args.rules, args.gds)
    except (YieldCheckError, draw.DrawError) as error:
        print(f"yieldcheck: error: {error}", file=sys.stderr)
        return 2
    name = Path(args.gds).stem
    lines = [f"yield check of {name} against {args.rules}"]
    lines += [violation.line() for violation in found]
    counts = summary(found)
    lines += [f"{rule}: {number}" for rule, number in sorted(counts.items())]
    lines.append(f"total {len(found)}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    if args.report_only:
        print(f"{name}: {len(found)} yield violations, reported only (see {out})")
    else:
        detail = ", ".join(f"{rule} {number}" for rule, number in sorted(counts.items()))
        print(f"{name}: {len(found)} yield violations" + (f" ({detail})" if detail else ""))
    if found and not args.report_only:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
