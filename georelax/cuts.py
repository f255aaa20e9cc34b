import math
from dataclasses import dataclass

from georelax import grid
from georelax.draw import Rect


@dataclass
class Kind:
    count_row: str
    cut: str
    size_row: str
    space_row: str
    below: str
    below_roles: tuple
    below_enclosure: tuple      # all round, one pair of opposite sides
    above: str
    above_enclosure: tuple
    keep_out: tuple             # (layer, spacing row)
    keep_in: tuple = ()         # (layer, enclosure row): the cut stays this far inside the layer
    above_grows: bool = True


KINDS = (
    Kind("licon.count.poly", "licon", "licon.1", "licon.2", "poly", ("pad",),
         ("licon.8", "licon.8a"), "li1", (None, "li.5"),
         (("diff", "licon.14"), ("tap", "licon.14")), (("npc", "licon.15"),)),
    Kind("ct.count", "mcon", "ct.1", "ct.2", "li1", ("contact_li", "gate_li", "wire", "second"),
         ("ct.4", None), "met1", ("m1.4", "m1.5"), ()),
    # a via stays inside its strap, which must keep its width and its met2 track
    Kind("via.count", "via", "via.1a", "via.2", "met1", ("via_pad", "wire", "second"),
         ("via.4a", "via.5a"), "met2", ("m2.4", "m2.5"), (), above_grows=False),
)

# spacing of a grown shape to other layers; the same layer keeps its own space row
GROWN_KEEP_OUT = {"poly": (("diff", "poly.4"), ("tap", "poly.4"))}
SPACE = {"poly": "poly.2", "licon": "licon.2", "li1": "li.3", "mcon": "ct.2", "met1": "m1.2",
         "diff": "difftap.3"}
WIDTH = {"li1": "li.1", "met1": "m1.1"}


def _gap(a, b):
    """Euclidean gap between two boxes (x0, y0, x1, y1); 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def _box(rect):
    return (rect.x0, rect.y0, rect.x1, rect.y1)


def _hull(a, b, x_margin, y_margin):
    return (min(a[0], b[0]) - x_margin, min(a[1], b[1]) - y_margin,
            max(a[2], b[2]) + x_margin, max(a[3], b[3]) + y_margin)


class Room:
    def __init__(self, rects, reserved, template, width):
        self.rects = rects
        self.reserved = reserved
        self.rules = template.rules
        self.edge = template.edge
        self.width = width
        self.template = template

    def nm(self, row):
        return self.rules.nm(row) if row else 0

    def clear(self, box, layer, net):
        """box of layer and net keeps its spacing from every other shape, and from the cell edge."""
        edge = self.edge.get(layer, 0)
        if box[0] < edge or box[2] > self.width - edge:
            return False
        space = self.nm(SPACE.get(layer))
        others = [r for r in self.rects if r.layer == layer] + \
            [r for r in self.reserved if r.layer == layer and r.net != net]
        for other in others:
            gap = _gap(box, _box(other))
            if other.net == net and other.role != "rail" and other in self.rects:
                # one net may touch itself, but a gap under the spacing is a notch
                if 0 < gap < space:
                    return False
                continue
            if gap < space:
                return False
        for other_layer, row in GROWN_KEEP_OUT.get(layer, ()):
            for other in self.rects:
                if other.layer == other_layer and _gap(box, _box(other)) < self.nm(row):
                    return False
        return True

    def grown(self, old, new, layer, enclosure, net):
        """Each shape that joins both cuts on a layer and has room, one for each way of meeting
        the enclosure rows."""
        every, paired = (self.nm(row) for row in enclosure)
        pair = max(paired, every) if enclosure[1] else every
        least = self.nm(WIDTH.get(layer))
        found = []
        for x_margin, y_margin in ((every, pair), (pair, every)):
            box = _widened(_hull(old, new, x_margin, y_margin), least)
            if box not in found and self.clear(box, layer, net):
                found.append(box)
        return found

    def spoiled(self, box):
        """Length of router met1 track that a met1 box takes from the router beyond what the
        cell's met1 and the access reservations already take."""
        reach = self.template.router_width // 2 + self.template.router_space
        taken = 0
        for track in self.template.router_tracks():
            if not (box[1] < track + reach and box[3] > track - reach):
                continue
            spans = sorted((r.x0, r.x1) for r in self.rects + self.reserved if r.layer == "met1"
                           and r.y0 < track + reach and r.y1 > track - reach)
            left = box[0]
            for x0, x1 in spans:
                if x0 > left:
                    taken += max(0, min(x0, box[2]) - left)
                left = max(left, x1)
                if left >= box[2]:
                    break
            taken += max(0, box[2] - left)
        return taken


def _candidates(cut, pitch):
    """Centres one pitch from the cut, nearest to the axes first, on the 5 nm grid."""
    x0, y0, x1, y1 = cut
    offsets = []
    for step in range(0, pitch + 1, grid.GRID_NM):
        for dx, dy in ((pitch, step), (pitch, -step), (-pitch, step), (-pitch, -step),
                       (step, pitch), (-step, pitch), (step, -pitch), (-step, -pitch)):
            if (dx, dy) not in offsets:
                offsets.append((dx, dy))
    return [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for dx, dy in offsets]


def add_second_cuts(rects, reserved, template, width):
    """Give every cut of a count-2 kind a second cut beside it wherever one fits; nothing that
    the compactor placed moves, and li1, pads and poly pads grow into free room for it."""
    added = []
    for kind in KINDS:
        if template.rules.count(kind.count_row) < 2:
            continue
        room = Room(rects, reserved, template, width)
        size, space = room.nm(kind.size_row), room.nm(kind.space_row)
        cuts = [r for r in rects if r.layer == kind.cut and r.role in ("gate_contact", "mcon", "via")]
        for cut in cuts:
            old = _box(cut)
            below = [r for r in rects if r.layer == kind.below and r.net == cut.net
                     and _gap(old, _box(r)) == 0 and r.role in kind.below_roles]
            if not below:
                continue
            # The nearest place wins, unless its met1 takes router tracks that a farther one
            # leaves free. A pad that spoils a track beside its own blocks the router there.
            best = None
            for new in _candidates(old, size + space):
                if _gap(new, old) < space:
                    continue
                if any(r is not cut and r.layer == kind.cut and _gap(new, _box(r)) < space
                       for r in rects + reserved):
                    continue
                if any(r.layer == layer and _gap(new, _box(r)) < room.nm(row)
                       for layer, row in kind.keep_out for r in rects):
                    continue
                if not all(_inside(new, rects, layer, room.nm(row)) for layer, row in kind.keep_in):
                    continue
                lows = room.grown(old, new, kind.below, kind.below_enclosure, cut.net)
                highs = room.grown(old, new, kind.above, kind.above_enclosure, cut.net)
                if not kind.above_grows:
                    own = [r for r in rects if r.net == cut.net]
                    highs = [high for high in highs if _inside(high, own, kind.above, 0)]
                if not lows:
                    continue
                for high in highs if kind.above == "met1" else highs[:1]:
                    cost = room.spoiled(high) if kind.above == "met1" else 0
                    if best is None or cost < best[0]:
                        best = (cost, new, lows[0], high)
                if best is not None and best[0] == 0:
                    break
            if best is None:
                continue
            _, new, low, high = best
            shapes = [Rect(kind.cut, cut.net, *new, "second"),
                      Rect(kind.below, cut.net, *low, "second")]
            if kind.above_grows:
                shapes.append(Rect(kind.above, cut.net, *high, "second"))
            rects.extend(shapes)
            added.append(shapes[0])
    return added


def _widened(box, least):
    """box grown about its centre to the least width of its layer, on the grid."""
    x0, y0, x1, y1 = box
    if x1 - x0 < least:
        grow = grid.up(-(-(least - (x1 - x0)) // 2))
        x0, x1 = x0 - grow, x1 + grow
    if y1 - y0 < least:
        grow = grid.up(-(-(least - (y1 - y0)) // 2))
        y0, y1 = y0 - grow, y1 + grow
    return (x0, y0, x1, y1)


def _inside(box, rects, layer, margin):
    grown = (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
    return any(r.layer == layer and r.x0 <= grown[0] and r.y0 <= grown[1] and r.x1 >= grown[2]
               and r.y1 >= grown[3] for r in rects)
