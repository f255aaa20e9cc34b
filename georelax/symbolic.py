import re
from dataclasses import dataclass, field
from pathlib import Path

from georelax import grid

POWER = "VPWR"
GROUND = "VGND"
NWELL = "VPB"
PWELL = "VNB"
RAILS_AND_WELLS = (POWER, GROUND, NWELL, PWELL)
ROWS = ("p", "n")
WIRE_LAYERS = ("li1", "met1")
EXITS = ("<", ">", "^", "v")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
TAP = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)!$")
GATE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)/([0-9]*\.?[0-9]+)([<>]?)$")


class CellError(Exception):
    pass


@dataclass
class Token:
    kind: str            # diff, gate, tap or empty
    net: str = ""
    width: int = 0       # nm, gates only
    pad: int = 0         # -1 pad left of the stripe, +1 right, 0 centred
    contacted: bool = False
    segment: int = -1


@dataclass
class Segment:
    row: str
    first: int
    last: int
    width: int
    tap: bool = False


@dataclass
class Wire:
    net: str
    layer: str
    track: str
    line: int


@dataclass
class Access:
    pin: str
    track: str
    side: str            # exit: < or > along the track, ^ or v to the neighbouring track
    line: int


@dataclass
class Cell:
    name: str
    path: str
    pins: list
    supplies: list
    rows: dict
    wires: dict
    pin_layers: dict
    lines: dict = field(default_factory=dict)
    access: dict = field(default_factory=dict)
    sites: int = 0       # least width in sites, for cells with nothing to compact
    straps: list = field(default_factory=list)
    segments: list = field(default_factory=list)

    @property
    def columns(self):
        return len(self.rows["p"])

    def gate_columns(self):
        """Column index to (net, pad side, rows) for every poly stripe."""
        stripes = {}
        for column in range(self.columns):
            rows = [r for r in ROWS if self.rows[r][column].kind == "gate"]
            if rows:
                token = self.rows[rows[0]][column]
                stripes[column] = (token.net, token.pad, rows)
        return stripes

    def nets(self):
        names = set()
        for row in self.rows.values():
            names.update(t.net for t in row if t.kind != "empty")
        return names

    def where(self, key):
        line = self.lines.get(key)
        return f"{self.path}:{line}" if line else self.path


def _fail(path, line, reason):
    raise CellError(f"{path}:{line}: {reason}")


def _width_nm(text, path, line):
    value = float(text)
    if value <= 0:
        _fail(path, line, f"gate width {text} must be positive")
    try:
        return grid.nm(value)
    except grid.OffGrid:
        _fail(path, line, f"gate width {text} um is off the {grid.GRID_NM} nm grid")


def _row(words, path, line):
    tokens, breaks = [], set()
    for word in words:
        if word == "|":
            if not tokens or len(tokens) in breaks:
                _fail(path, line, "a break must stand between two diffusion places")
            breaks.add(len(tokens))
            continue
        if word == ".":
            tokens.append(Token("empty"))
            continue
        tap = TAP.match(word)
        if tap:
            tokens.append(Token("tap", tap.group(1)))
            continue
        gate = GATE.match(word)
        if gate:
            pad = {"<": -1, ">": 1, "": 0}[gate.group(3)]
            tokens.append(Token("gate", gate.group(1), _width_nm(gate.group(2), path, line), pad))
            continue
        if not NAME.match(word):
            _fail(path, line, f"cannot read row token {word!r}")
        tokens.append(Token("diff", word))
    return tokens, breaks


def parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CellError(f"{path}: no such cell source")
    return parse_text(text, str(path))


def parse_text(text, path="<cell>"):
    name, pins, supplies = None, [], []
    rows, breaks, wires, pin_layers, lines, access = {}, {}, {}, {}, {}, {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        keyword, rest = words[0], words[1:]
        if keyword == "cell":
            if name is not None:
                _fail(path, number, "a second cell line")
            if len(rest) != 1 or not NAME.match(rest[0]):
                _fail(path, number, "cell needs one name")
            name = rest[0]
        elif keyword == "pins":
            for pin in rest:
                if not NAME.match(pin):
                    _fail(path, number, f"bad pin name {pin!r}")
            pins.extend(rest)
            for pin in rest:
                lines.setdefault(("pin", pin), number)
        elif keyword == "supplies":
            supplies.extend(rest)
        elif keyword in ROWS:
            if keyword in rows:
                _fail(path, number, f"a second {keyword} row")
            rows[keyword], breaks[keyword] = _row(rest, path, number)
            lines[("row", keyword)] = number
        elif keyword == "wire":
            if len(rest) != 3:
                _fail(path, number, "wire needs a net, a layer and a track")
            net, layer, track = rest
            if layer not in WIRE_LAYERS:
                _fail(path, number, f"wire layer {layer!r} is not one of {', '.join(WIRE_LAYERS)}")
            if net in wires:
                _fail(path, number, f"a second wire for net {net}")
            wires[net] = Wire(net, layer, track, number)
        elif keyword == "pin":
            if len(rest) != 2:
                _fail(path, number, "pin needs a net and a layer")
            pin_layers[rest[0]] = rest[1]
            lines[("pinlayer", rest[0])] = number
        elif keyword == "strap":
            if len(rest) != 1:
                _fail(path, number, "strap needs one net")
            lines[("strap", rest[0])] = number
            lines.setdefault("straps", []).append(rest[0])
        elif keyword == "sites":
            if len(rest) != 1 or not rest[0].isdigit() or int(rest[0]) < 1:
                _fail(path, number, "sites needs one whole number of at least 1")
            lines["sites"] = int(rest[0])
        elif keyword == "access":
            if len(rest) not in (2, 3) or (len(rest) == 3 and rest[2] not in EXITS):
                _fail(path, number, "access needs a pin, a track and an optional exit, one of "
                      + " ".join(EXITS))
            if rest[0] in access:
                _fail(path, number, f"a second access for pin {rest[0]}")
            access[rest[0]] = Access(rest[0], rest[1], rest[2] if len(rest) == 3 else "<", number)
        else:
            _fail(path, number, f"unknown keyword {keyword!r}")
    if name is None:
        raise CellError(f"{path}: no cell line")
    for row in ROWS:
        if row not in rows or not rows[row]:
            raise CellError(f"{path}: cell {name} has no {row} row")
    if POWER not in supplies or GROUND not in supplies:
        raise CellError(f"{path}: supplies must name {POWER} and {GROUND}")
    if len(rows["p"]) != len(rows["n"]):
        raise CellError(f"{path}:{lines[('row', 'p')]}: cell {name} has {len(rows['p'])} places in "
                        f"its p row and {len(rows['n'])} in its n row; pad the shorter row with '.'")
    cell = Cell(name, path, pins, supplies, rows, wires, pin_layers, lines, access,
                sites=lines.pop("sites", 0), straps=lines.pop("straps", []))
    _structure(cell, breaks)
    return cell


def _taps(cell):
    """A tap stands alone in its row, on a supply, in a cell that has no gate."""
    kinds = {t.kind for r in ROWS for t in cell.rows[r]}
    if "tap" not in kinds:
        return
    line = cell.lines[("row", "n")]
    if "gate" in kinds or "diff" in kinds:
        _fail(cell.path, line, "a cell with taps holds no transistor diffusion")
    for row in ROWS:
        tokens = cell.rows[row]
        for column, token in enumerate(tokens):
            if token.kind != "tap":
                continue
            if token.net not in cell.supplies:
                _fail(cell.path, cell.lines[("row", row)], f"tap {token.net} in column {column} is "
                      "not on a supply")
            token.contacted = True
            token.segment = len(cell.segments)
            cell.segments.append(Segment(row, column, column, 0, tap=True))


def _structure(cell, breaks):
    path = cell.path
    _taps(cell)
    for row in ROWS:
        line = cell.lines[("row", row)]
        tokens = cell.rows[row]
        for column, token in enumerate(tokens):
            left = tokens[column - 1] if column else Token("empty")
            right = tokens[column + 1] if column + 1 < len(tokens) else Token("empty")
            if token.kind == "gate":
                if left.kind != "diff" or right.kind != "diff" or column in breaks[row] \
                        or column + 1 in breaks[row]:
                    _fail(path, line, f"gate {token.net} in column {column} needs diffusion on both sides")
            if token.kind == "diff" and right.kind == "diff" and column + 1 not in breaks[row]:
                _fail(path, line, f"diffusion {token.net} and {right.net} in columns {column} and "
                      f"{column + 1} need a gate or a break between them")
        for position in breaks[row]:
            if position == 0 or position >= len(tokens) or tokens[position - 1].kind != "diff" \
                    or tokens[position].kind != "diff":
                _fail(path, line, "a break must stand between two diffusion places")

        # segments
        column = 0
        while column < len(tokens):
            if tokens[column].kind != "diff":
                column += 1
                continue
            first = column
            while column + 1 < len(tokens) and tokens[column + 1].kind != "empty" \
                    and column + 1 not in breaks[row]:
                column += 1
            gates = [t for t in tokens[first:column + 1] if t.kind == "gate"]
            if not gates:
                _fail(path, line, f"diffusion {tokens[first].net} in column {first} has no gate")
            widths = {t.width for t in gates}
            if len(widths) > 1:
                _fail(path, line, f"gates in one diffusion (columns {first} to {column}) differ in "
                      "width; break the diffusion to size them apart")
            index = len(cell.segments)
            cell.segments.append(Segment(row, first, column, widths.pop()))
            for token in tokens[first:column + 1]:
                token.segment = index
            column += 1

    # columns shared by the two rows
    for column in range(cell.columns):
        top, bottom = cell.rows["p"][column], cell.rows["n"][column]
        kinds = {top.kind, bottom.kind}
        if kinds == {"gate", "diff"}:
            _fail(path, cell.lines[("row", "n")], f"column {column} holds a gate in one row and "
                  "diffusion in the other")
        if top.kind == "gate" and bottom.kind == "gate" and top.pad and bottom.pad \
                and top.pad != bottom.pad:
            _fail(path, cell.lines[("row", "n")], f"column {column} asks for its gate contact on both sides")
        if top.kind == "gate" and bottom.kind == "gate" and top.net == bottom.net:
            top.pad = bottom.pad = top.pad or bottom.pad

    # contacts
    counts = {}
    for row in ROWS:
        for token in cell.rows[row]:
            if token.kind == "diff":
                counts[token.net] = counts.get(token.net, 0) + 1
    gate_nets = {t.net for r in ROWS for t in cell.rows[r] if t.kind == "gate"}
    for row in ROWS:
        tokens = cell.rows[row]
        for column, token in enumerate(tokens):
            if token.kind != "diff":
                continue
            inside = 0 < column < len(tokens) - 1 and tokens[column - 1].kind == "gate" \
                and tokens[column + 1].kind == "gate"
            internal = counts[token.net] == 1 and token.net not in cell.pins \
                and token.net not in cell.supplies and token.net not in gate_nets \
                and token.net not in cell.wires
            if internal and not inside:
                _fail(path, cell.lines[("row", row)], f"diffusion net {token.net} in column {column} "
                      "connects to nothing")
            token.contacted = not internal

    # pins and wires
    nets = cell.nets()
    for pin in cell.pins:
        if pin not in nets:
            _fail(path, cell.lines[("pin", pin)], f"pin {pin} is used by no row")
    for wire in cell.wires.values():
        if wire.net not in nets:
            _fail(path, wire.line, f"wire for net {wire.net}, which no row uses")
    for net, layer in cell.pin_layers.items():
        if net not in cell.pins:
            _fail(path, cell.lines[("pinlayer", net)], f"pin layer for {net}, which is not a pin")
    for net in cell.straps:
        line = cell.lines[("strap", net)]
        if net not in cell.supplies or net in RAILS_AND_WELLS:
            _fail(path, line, f"strap {net} must be a supply of the cell other than the rails and wells")
        if net not in cell.wires or cell.wires[net].layer != "met1":
            _fail(path, line, f"strap {net} needs a met1 wire, which carries its via to the strap")
    for pin, access in cell.access.items():
        if pin not in cell.pins:
            _fail(path, access.line, f"access for {pin}, which is not a pin")
        wire = cell.wires.get(pin)
        if wire is not None and wire.layer == "met1":
            _fail(path, access.line, f"pin {pin} is reached on its met1 wire and takes no access line")
    for net in sorted(nets - set(cell.supplies)):
        places = connection_columns(cell, net)
        if len(places) > 1 and net not in cell.wires:
            raise CellError(f"{path}: net {net} joins columns {places} and has no wire")


def connection_columns(cell, net):
    """Columns where a net meets li1: contacted diffusion or a gate contact."""
    places = set()
    for row in ROWS:
        for column, token in enumerate(cell.rows[row]):
            if token.net == net and (token.kind == "gate" or token.contacted):
                places.add(column)
    return sorted(places)


def check_widths(cell, template):
    rules = template.rules
    least = {"n": rules.nm("difftap.2_sc"), "p": rules.nm("difftap.2")}
    room = {"n": template.n_top - template.n_bottom, "p": template.p_top - template.p_bottom}
    for segment in cell.segments:
        if segment.tap:
            continue
        device = "nfet" if segment.row == "n" else "pfet"
        line = cell.lines[("row", segment.row)]
        if segment.width < least[segment.row]:
            _fail(cell.path, line, f"{device} width {segment.width / 1000:.3f} um in columns "
                  f"{segment.first} to {segment.last} is under the least width "
                  f"{least[segment.row] / 1000:.2f} um")
        if segment.width > room[segment.row]:
            _fail(cell.path, line, f"{device} width {segment.width / 1000:.3f} um does not fit the "
                  f"{room[segment.row] / 1000:.3f} um row of template {template.name}")


def check_columns(cell, template):
    for column in range(cell.columns):
        top, bottom = cell.rows["p"][column], cell.rows["n"][column]
        if top.kind == "gate" and bottom.kind == "gate" and top.net != bottom.net \
                and not template.stacked_gates:
            _fail(cell.path, cell.lines[("row", "n")], f"column {column} stacks gates {top.net} and "
                  f"{bottom.net}, and template {template.name} has no room for two gate contacts")


def check_layers(cell, template):
    for wire in cell.wires.values():
        try:
            y = template.track(wire.track, cell.name)
        except Exception as error:
            _fail(cell.path, wire.line, str(error))
        if wire.net in cell.pins and wire.layer == "met1" and not template.router_track(y):
            _fail(cell.path, wire.line, f"pin {wire.net} is reached on its met1 wire, and track "
                  f"{wire.track} is not a met1 track of the router in template {template.name}")
    for access in cell.access.values():
        try:
            y = template.track(access.track, cell.name)
        except Exception as error:
            _fail(cell.path, access.line, str(error))
        if not template.router_track(y):
            _fail(cell.path, access.line, f"access track {access.track} of pin {access.pin} is not "
                  f"a met1 track of the router in template {template.name}")
    for net, layer in cell.pin_layers.items():
        if layer not in template.pin_layers:
            _fail(cell.path, cell.lines[("pinlayer", net)], f"pin layer {layer} is not allowed in "
                  f"template {template.name}")


def check_tracks(cell, template):
    spans = {}
    for wire in cell.wires.values():
        places = connection_columns(cell, wire.net)
        if not places:
            continue
        key = (wire.layer, template.tracks[wire.track])
        for other, (first, last) in spans.get(key, {}).items():
            if places[0] <= last and first <= places[-1]:
                _fail(cell.path, wire.line, f"net {wire.net} on track {wire.track} overlaps net "
                      f"{other}, which holds that track in columns {first} to {last}")
        spans.setdefault(key, {})[wire.net] = (places[0], places[-1])
