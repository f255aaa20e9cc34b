from dataclasses import dataclass

from georelax import grid
from georelax import symbolic
from georelax.symbolic import GROUND, POWER, Access, CellError, connection_columns


@dataclass
class Shape:
    name: str
    layer: str
    net: str
    y0: int
    y1: int
    anchor: str          # node the shape is tied to
    left: int            # offset from the anchor in nm
    right: int           # offset from end_anchor where there is one, else from the anchor
    first: int           # column span, for ordering
    last: int
    role: str
    rule: str = ""       # the row that sets the offsets
    segment: int = -1
    count: int = 1       # cuts stacked in y
    pitch: int = 0
    end_anchor: str = ""  # a shape spanning columns ends on another node


@dataclass
class Geometry:
    shapes: list
    rails: dict          # net -> (y0, y1) on li1
    met1_rails: dict
    extensions: list     # (segment shape, gate shape, rule) pairs for poly.7


class Rules:
    """The drawing's view of a rule table, in nm."""

    def __init__(self, table):
        self.table = table
        get = table.nm
        self.gate_length = get("poly.1a")
        self.licon = get("licon.1")
        self.mcon = get("ct.1")
        self.diff_x = get("licon.5a")
        self.diff_y = get("licon.5c")
        self.pad_x = get("licon.8")
        self.pad_y = get("licon.8a")
        self.li_enclosure = get("li.5")
        self.li_space = get("li.3")
        self.li_width = get("li.1")
        self.licon_space = get("licon.2")
        self.licon_npc = get("licon.4")
        self.endcap = get("poly.8")
        self.m1_y = get("m1.4")
        self.m1_x = get("m1.5")
        self.m1_width = get("m1.1")
        self.m1_space = get("m1.2")
        self.li_mcon = get("ct.4")
        self.m1_area = int(round(table.rule("m1.6").value * 1e6))
        self.via = get("via.1a")
        self.via_m1_y = get("via.4a")
        self.via_m1_x = get("via.5a")
        # li1 over a contact column: the cut, or the least li1 width where that is wider
        self.li_column = max(self.licon, self.li_width)
        self.tap_y = get("licon.7")
        table.rule("poly.7")
        table.rule("licon.count.diff")
        table.rule("licon.count.poly")
        table.rule("licon.count.tap")
        table.rule("nsd.5a")
        table.rule("psd.5a")
        table.rule("nsd.7")
        table.rule("psd.7")
        table.rule("ct.count")


def _band(template, layer):
    for band in template.bands:
        if band.layer == layer:
            return band
    raise CellError(f"template {template.name} has no {layer} band")


def tap_setback(template):
    """How far a row of taps keeps its swapped implant and its diffusion back from the gate band,
    so that the implant keeps nsd.2 or psd.2 from the same implant of a neighbour's other row,
    and the tap keeps the enclosure that the band gives the diffusion window."""
    nsdm, psdm = _band(template, "nsdm"), _band(template, "psdm")
    spacing = max(template.rules.nm("nsd.2"), template.rules.nm("psd.2"))
    return max(0, nsdm.top + spacing - psdm.bottom)


def implant_edge(template, row):
    """Where a row of taps hands its row edge back to the band's own implant: at the mirror of
    the band's far side, so that the flipped neighbour's band stays whole beyond the edge."""
    if row == "n":
        return -_band(template, "nsdm").bottom
    return 2 * template.row_height - _band(template, "psdm").top


def tap_span(template, row):
    """A tap fills its row's diffusion window, less the setback on the gate band's side. At the
    implant edge its swapped implant ends and the opposite implant of the flipped neighbour's
    band begins, so the tap keeps the larger of its implant's enclosure (psd.5a or nsd.5a) and
    the opposite implant's spacing (nsd.7 or psd.7) from that edge."""
    setback = tap_setback(template)
    rules = template.rules
    if row == "n":
        bottom = implant_edge(template, "n") + max(rules.nm("psd.5a"), rules.nm("nsd.7"))
        return max(template.n_bottom, bottom), template.n_top - setback
    top = implant_edge(template, "p") - max(rules.nm("nsd.5a"), rules.nm("psd.7"))
    return template.p_bottom + setback, min(template.p_top, top)


def diff_span(template, row, width):
    """A transistor's diffusion stands on the row's outer edge of the diffusion window."""
    if row == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def contact_stack(template, rules, row, span, net, tap=False):
    """y of the first cut, the cut count and the li1 span for a contact on the diffusion or tap
    that covers span in y."""
    npc = _band(template, "npc")
    half_rail = template.rail_li1 // 2
    gate_li_bottom = template.gate_bottom - rules.li_enclosure
    gate_li_top = template.gate_top + rules.li_enclosure
    enclosure = max(rules.diff_y, rules.tap_y) if tap else rules.diff_y
    bottom, top = span
    if row == "n":
        low = bottom + enclosure
        if net != GROUND:
            low = max(low, half_rail + rules.li_space + rules.li_enclosure)
        high = min(top - enclosure, npc.bottom - rules.licon_npc,
                   gate_li_bottom - rules.li_space - rules.li_enclosure)
    else:
        high = top - enclosure
        if net != POWER:
            high = min(high, template.row_height - half_rail - rules.li_space - rules.li_enclosure)
        low = max(bottom + enclosure, npc.top + rules.licon_npc,
                  gate_li_top + rules.li_space + rules.li_enclosure)
    room = high - low
    if room < rules.licon:
        raise CellError(f"a {(top - bottom) / 1000:.3f} um {row} diffusion leaves no room for a contact "
                        f"in template {template.name}")
    pitch = rules.licon + rules.licon_space
    count = (room - rules.licon) // pitch + 1
    height = count * rules.licon + (count - 1) * rules.licon_space
    start = low + grid.down((room - height) // 2)
    return start, count, pitch, (start - rules.li_enclosure, start + height + rules.li_enclosure)


def _segment_width(cell, row, column):
    token = cell.rows[row][column]
    return cell.segments[token.segment].width


def _reach(template, rules, cell, net, span, row=None):
    """Grow an li1 span so that it meets the net's track or rail."""
    low, high = span
    if net in cell.wires:
        wire = cell.wires[net]
        y = template.track(wire.track, cell.name)
        half = rules.mcon // 2 + rules.li_mcon if wire.layer == "met1" else rules.li_width // 2
        low, high = min(low, y - half), max(high, y + half)
    if net == GROUND:
        low = 0
    if net == POWER:
        high = template.row_height
    return low, high


def build(cell, template):
    rules = Rules(template.rules)
    shapes = []
    extensions = []
    half_licon = rules.licon // 2
    half_li = rules.li_column // 2
    half_mcon = rules.mcon // 2
    stripes = cell.gate_columns()
    wire_points = {}

    def add(**values):
        shape = Shape(**values)
        shapes.append(shape)
        return shape

    # diffusion and its contacts
    for index, segment in enumerate(cell.segments):
        if segment.tap:
            y0, y1 = tap_span(template, segment.row)
        else:
            y0, y1 = diff_span(template, segment.row, segment.width)
        reach = half_licon + rules.diff_x
        diff = add(name=f"diff{index}", layer="diff", net=f"{segment.row}diff{index}", y0=y0, y1=y1,
                   anchor=f"c{segment.first}", left=-reach, right=reach, first=segment.first,
                   last=segment.last, role="tap" if segment.tap else "diff", rule="licon.5a",
                   segment=index, end_anchor=f"c{segment.last}")
        for column in range(segment.first, segment.last + 1):
            token = cell.rows[segment.row][column]
            if token.kind == "gate":
                extensions.append((diff, column))
            if token.kind not in ("diff", "tap") or not token.contacted:
                continue
            start, count, pitch, li_span = contact_stack(template, rules, segment.row, (y0, y1),
                                                         token.net, segment.tap)
            add(name=f"licon.{segment.row}{column}", layer="licon", net=token.net, y0=start,
                y1=start + count * rules.licon + (count - 1) * rules.licon_space,
                anchor=f"c{column}", left=-half_licon, right=half_licon, first=column, last=column,
                role="contact", rule="licon.1", segment=index, count=count, pitch=pitch)
            low, high = _reach(template, rules, cell, token.net, li_span)
            other = cell.rows["n" if segment.row == "p" else "p"][column]
            if other.kind == "diff" and other.contacted and other.net == token.net \
                    and not segment.tap:
                # same net in both rows of a column: one li1 run joins the two contacts
                other_row = "n" if segment.row == "p" else "p"
                other_diff = diff_span(template, other_row, cell.segments[other.segment].width)
                other_span = contact_stack(template, rules, other_row, other_diff, other.net)[3]
                low, high = min(low, other_span[0]), max(high, other_span[1])
            add(name=f"li.{segment.row}{column}", layer="li1", net=token.net, y0=low, y1=high,
                anchor=f"c{column}", left=-half_li, right=half_li, first=column, last=column,
                role="contact_li", rule="li.5")
            wire_points.setdefault(token.net, []).append((column, f"c{column}", 0))

    # gates
    pad_bottom = template.gate_bottom - rules.pad_y
    pad_top = template.gate_top + rules.pad_y
    pad_half = half_licon + rules.pad_x
    stripe_half = rules.gate_length // 2
    for column, (net, side, rows) in stripes.items():
        if len(rows) == 2 and cell.rows["p"][column].net != cell.rows["n"][column].net:
            raise CellError(f"{cell.path}: column {column} stacks two gate contacts, which the "
                            "drawing code does not place yet")
        low = template.n_bottom - rules.endcap if "n" in rows else pad_bottom
        high = template.p_top + rules.endcap if "p" in rows else pad_top
        add(name=f"poly{column}", layer="poly", net=net, y0=low, y1=high, anchor=f"c{column}",
            left=-stripe_half, right=stripe_half, first=column, last=column, role="gate",
            rule="poly.1a")
        shift = side * (pad_half - stripe_half)
        anchor = f"c{column}"
        add(name=f"pad{column}", layer="poly", net=net, y0=pad_bottom, y1=pad_top, anchor=anchor,
            left=shift - pad_half, right=shift + pad_half, first=column, last=column, role="pad",
            rule="licon.8")
        add(name=f"licon.g{column}", layer="licon", net=net, y0=template.gate_bottom,
            y1=template.gate_top, anchor=anchor, left=shift - half_licon, right=shift + half_licon,
            first=column, last=column, role="gate_contact", rule="licon.1")
        li_span = (template.gate_bottom - rules.li_enclosure, template.gate_top + rules.li_enclosure)
        low, high = _reach(template, rules, cell, net, li_span)
        add(name=f"li.g{column}", layer="li1", net=net, y0=low, y1=high, anchor=anchor,
            left=shift - half_li, right=shift + half_li, first=column, last=column,
            role="gate_li", rule="li.5")
        wire_points.setdefault(net, []).append((column, anchor, shift))

    # wires; a strap net's wire also runs to the strap column
    middle = strap_column(cell)
    for net, wire in cell.wires.items():
        points = sorted(wire_points.get(net, []))
        if net in cell.straps and middle not in [point[0] for point in points]:
            points = sorted(points + [(middle, f"c{middle}", None)])
        if not points:
            continue
        y = template.track(wire.track, cell.name)
        first, last = points[0][0], points[-1][0]
        pads = []
        for column, anchor, shift in points:
            if shift is None:
                pads.append(_strap(add, rules, template, net, column, y))
                continue
            if net in cell.straps and column == middle:
                _strap(add, rules, template, net, column, y)
            if wire.layer == "met1":
                add(name=f"mcon.{net}.{column}", layer="mcon", net=net, y0=y - half_mcon,
                    y1=y + half_mcon, anchor=anchor, left=shift - half_mcon, right=shift + half_mcon,
                    first=column, last=column, role="mcon", rule="ct.1")
                pads.append(add(name=f"m1pad.{net}.{column}", layer="met1", net=net,
                                y0=y - half_mcon - rules.m1_y, y1=y + half_mcon + rules.m1_y,
                                anchor=anchor, left=shift - half_mcon - rules.m1_x,
                                right=shift + half_mcon + rules.m1_x, first=column, last=column,
                                role="m1pad", rule="m1.5"))
            else:
                pads.append(None)
        if wire.layer == "met1":
            half = rules.m1_width // 2
            left, right = pads[0].left, pads[-1].right
            if len(pads) == 1:
                # a lone pad is stretched along its track to the least met1 area
                height = pads[0].y1 - pads[0].y0
                short = -(-rules.m1_area // height) - (right - left)
                grow = max(0, grid.up(-(-short // 2)))
                left, right, half = left - grow, right + grow, height // 2
            add(name=f"m1.{net}", layer="met1", net=net, y0=y - half, y1=y + half,
                anchor=pads[0].anchor, left=left, right=right, first=first,
                last=last, role="wire", rule="m1.1", end_anchor=pads[-1].anchor)
        else:
            half = rules.li_width // 2
            add(name=f"liw.{net}", layer="li1", net=net, y0=y - half, y1=y + half,
                anchor=points[0][1], left=points[0][2] - half_li,
                right=points[-1][2] + half_li, first=first, last=last, role="wire",
                rule="li.1", end_anchor=points[-1][1])

    _reserve_access(cell, template, rules, shapes)

    half_rail = template.rail_li1 // 2
    height = template.row_height
    rails = {GROUND: (-half_rail, half_rail), POWER: (height - half_rail, height + half_rail)}
    half_m1 = template.rail_met1 // 2
    met1_rails = {GROUND: (-half_m1, half_m1), POWER: (height - half_m1, height + half_m1)}
    return Geometry(shapes, rails, met1_rails, extensions)


def strap_column(cell):
    """The column under a strap: the middle one, so that a mirrored cell keeps its strap."""
    if not cell.straps:
        return None
    if cell.columns % 2 == 0:
        raise CellError(f"{cell.where(('strap', cell.straps[0]))}: a cell with a strap needs an odd "
                        f"number of columns, so that the strap stands on the middle one "
                        f"({cell.columns} here)")
    return cell.columns // 2


def _strap(add, rules, template, net, column, y):
    """via1 from the net's met1 wire to a met2 strap over the whole row height."""
    half_via = rules.via // 2
    anchor = f"c{column}"
    add(name=f"via.{net}", layer="via", net=net, y0=y - half_via, y1=y + half_via, anchor=anchor,
        left=-half_via, right=half_via, first=column, last=column, role="via", rule="via.1a")
    half_strap = template.strap_width // 2
    add(name=f"strap.{net}", layer="met2", net=net, y0=0, y1=template.row_height, anchor=anchor,
        left=-half_strap, right=half_strap, first=column, last=column, role="strap", rule="m2.1")
    return add(name=f"v1pad.{net}", layer="met1", net=net, y0=y - half_via - rules.via_m1_y,
               y1=y + half_via + rules.via_m1_y, anchor=anchor, left=-half_via - rules.via_m1_x,
               right=half_via + rules.via_m1_x, first=column, last=column, role="via_pad",
               rule="via.5a")


def access_points(cell):
    """The access of every pin that is not reached on a met1 wire of its own."""
    found = []
    for pin in cell.pins:
        wire = cell.wires.get(pin)
        if wire is not None and wire.layer == "met1":
            continue
        found.append(cell.access.get(pin) or Access(pin, "middle", "<", cell.lines.get(("pin", pin), 0)))
    return found


def _reserve_access(cell, template, rules, shapes):
    """Reserve the router's via pad and its exit over each pin's li1; nothing here is drawn."""
    half_mcon = rules.mcon // 2
    half_li = rules.li_column // 2
    for access in access_points(cell):
        pin = access.pin
        y = template.track(access.track, cell.name)
        own = [s for s in shapes if s.layer == "li1" and s.net == pin
               and s.role in ("gate_li", "contact_li")]
        if not own:
            raise CellError(f"{cell.where(('pin', pin))}: pin {pin} has no li1 for an access pad")
        li = min(own, key=lambda s: (max(s.y0 - y, y - s.y1, 0), s.first))
        reach = half_mcon + rules.li_mcon
        li.y0, li.y1 = min(li.y0, y - reach), max(li.y1, y + reach)
        centre = li.left + half_li
        pad_left = centre - half_mcon - rules.m1_x
        pad_right = centre + half_mcon + rules.m1_x
        pad_low, pad_high = y - half_mcon - rules.m1_y, y + half_mcon + rules.m1_y
        exit_left, exit_right = pad_left, pad_right
        exit_low, exit_high = y - rules.m1_width // 2, y + rules.m1_width // 2
        if access.side == "<":
            exit_left, exit_right = pad_left - rules.m1_width, pad_left
        elif access.side == ">":
            exit_left, exit_right = pad_right, pad_right + rules.m1_width
        elif access.side == "^":
            exit_low, exit_high = pad_high, pad_high + template.router_pitch
        else:
            exit_low, exit_high = pad_low - template.router_pitch, pad_low
        common = dict(net=pin, anchor=li.anchor, first=li.first, last=li.last, role="access")
        shapes.append(Shape(name=f"access.mcon.{pin}", layer="mcon", y0=y - half_mcon,
                            y1=y + half_mcon, left=centre - half_mcon, right=centre + half_mcon,
                            rule="ct.1", **common))
        shapes.append(Shape(name=f"access.pad.{pin}", layer="met1", y0=pad_low, y1=pad_high,
                            left=pad_left, right=pad_right, rule="m1.5", **common))
        shapes.append(Shape(name=f"access.exit.{pin}", layer="met1", y0=exit_low, y1=exit_high,
                            left=exit_left, right=exit_right, rule="m1.1", **common))


def describe(shape):
    if shape.role == "access":
        return f"the access {shape.name.split('.')[1]} of pin {shape.net}"
    return f"net {shape.net}"


def check_crossings(cell, template):
    """Refuse li1 or met1 of two nets that meet in one column."""
    geometry = build(cell, template)
    rules = Rules(template.rules)
    spacing = {"li1": rules.li_space, "met1": rules.m1_space}
    for column in range(cell.columns):
        items = {"li1": [], "met1": []}
        for shape in geometry.shapes:
            if shape.layer in items and shape.first <= column <= shape.last:
                items[shape.layer].append(shape)
        for net, (y0, y1) in geometry.rails.items():
            items["li1"].append(Shape(f"rail.{net}", "li1", net, y0, y1, "", 0, 0, column, column, "rail"))
        for net, (y0, y1) in geometry.met1_rails.items():
            items["met1"].append(Shape(f"m1rail.{net}", "met1", net, y0, y1, "", 0, 0, column, column,
                                       "rail"))
        for layer, found in items.items():
            for i, first in enumerate(found):
                for second in found[i + 1:]:
                    if first.net == second.net:
                        continue
                    gap = max(first.y0, second.y0) - min(first.y1, second.y1)
                    if gap < spacing[layer]:
                        line = cell.lines.get(("row", "n"))
                        for net in (first.net, second.net):
                            if net in cell.wires:
                                line = cell.wires[net].line
                        for shape in (first, second):
                            if shape.role == "access" and shape.net in cell.access:
                                line = cell.access[shape.net].line
                        raise CellError(
                            f"{cell.path}:{line}: in column {column} the {layer} of {describe(first)} "
                            f"({first.y0 / 1000:.3f} to {first.y1 / 1000:.3f} um) runs into "
                            f"{describe(second)} ({second.y0 / 1000:.3f} to {second.y1 / 1000:.3f} um)")
    return geometry


def validate(cell, template):
    """Refuse what this template cannot draw; gives the shapes it would draw."""
    symbolic.check_widths(cell, template)
    symbolic.check_columns(cell, template)
    symbolic.check_layers(cell, template)
    symbolic.check_tracks(cell, template)
    return check_crossings(cell, template)


def load(path, template):
    cell = symbolic.parse(path)
    validate(cell, template)
    return cell
