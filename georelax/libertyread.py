import re
from dataclasses import dataclass, field


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, attribute, default=None):
        found = [value for key, value in self.attributes if key == attribute]
        if len(found) > 1:
            raise LibertyError(f"{self.kind} ({self.name}): {attribute} is given {len(found)} times")
        return found[0] if found else default

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.name == name]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {kind} ({name})")
        return found[0]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    position, found = 0, []
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        quoted, mark, word = match.groups()
        if quoted is not None:
            found.append(("string", quoted[1:-1]))
        elif mark is not None:
            found.append((mark, mark))
        else:
            found.append(("word", word))
    if text[position:].strip():
        line = text.count("\n", 0, position) + 1
        raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
    return found


class Reader:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        return self.items[self.index][0] if self.index < len(self.items) else None

    def take(self, *kinds):
        if self.index >= len(self.items):
            raise LibertyError(f"the file ends where {' or '.join(kinds)} is expected")
        kind, value = self.items[self.index]
        if kind not in kinds:
            raise LibertyError(f"token {self.index}: {value!r} where {' or '.join(kinds)} is expected")
        self.index += 1
        return value

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            values.append(self.take("word", "string"))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        return values

    def statement(self, parent):
        name = self.take("word")
        if self.peek() == ":":
            self.take(":")
            parent.attributes.append((name, self.take("word", "string")))
            self.take(";")
            return
        args = self.arguments()
        if self.peek() == "{":
            self.take("{")
            group = Group(name, args)
            while self.peek() != "}":
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
            return
        self.take(";")
        parent.attributes.append((name, tuple(args)))


def parse(text):
    """The library group of a Liberty file; anything left unread fails."""
    reader = Reader(text)
    root = Group("file", [])
    while reader.peek() is not None:
        reader.statement(root)
    libraries = root.children("library")
    if len(libraries) != 1 or len(root.groups) != 1 or root.attributes:
        raise LibertyError("the file holds no single library group")
    return libraries[0]


SLEEP_PINS = ("SLP", "SLPB")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
PIN_ATTRIBUTES = ("direction", "capacitance", "rise_capacitance", "fall_capacitance", "function",
                  "related_power_pin", "related_ground_pin", "max_capacitance", "switch_pin",
                  "power_down_function")


def terms(when):
    return [term.strip() for term in when.split("&")] if when else []


def active_when(when, sleepy):
    """A condition of the active mode: SLP low and SLPB high, or a cell without sleep pins."""
    found = terms(when)
    return not sleepy or ("!SLP" in found and "SLPB" in found)


def without_sleep(when):
    return " & ".join(term for term in terms(when) if term.lstrip("!") not in SLEEP_PINS)


def table(group):
    values = group.get("values")
    rows = tuple(tuple(float(v) for v in row.split(",")) for row in (values or ()))
    indexes = tuple(tuple(float(v) for v in group.get(f"index_{n}", ("",))[0].split(",") if v.strip())
                    for n in (1, 2))
    return group.name, indexes, rows


def differences(full, view, kind):
    """What keeps view from being the active part of full; kind is active or mapping."""
    found = []
    if kind not in ("active", "mapping"):
        raise LibertyError(f"no view kind {kind!r}")
    for key in sorted({key for key, _ in set(full.attributes) ^ set(view.attributes)}):
        found.append(f"library: {key} differs")
    templates = {(g.kind, g.name): g for g in full.groups if g.kind != "cell"}
    for group in view.groups:
        if group.kind == "cell":
            continue
        other = templates.get((group.kind, group.name))
        if other is None or other.attributes != group.attributes:
            found.append(f"library: {group.kind} ({group.name}) differs")
    cells = {cell.name: cell for cell in full.children("cell")}
    for cell in view.children("cell"):
        if cell.name not in cells:
            found.append(f"{cell.name}: not in the full file")
    for name, cell in cells.items():
        shown = [c for c in view.children("cell") if c.name == name]
        if len(shown) != 1:
            found.append(f"{name}: {len(shown)} cells in the view")
            continue
        found += [f"{name}: {message}" for message in cell_differences(cell, shown[0], kind)]
    return found


def cell_differences(full, view, kind):
    found = []
    sleepy = any(pin.name in SLEEP_PINS for pin in full.children("pin"))
    state = without_sleep if kind == "mapping" else (lambda when: when or "")

    for attribute in ("area", "always_on", "switch_cell_type"):
        if full.get(attribute) != view.get(attribute):
            found.append(f"{attribute} differs")

    expected = {}
    for group in full.children("leakage_power"):
        if active_when(group.get("when"), sleepy):
            expected[state(group.get("when"))] = group.get("value")
    shown = {}
    for group in view.children("leakage_power"):
        when = group.get("when") or ""
        if when in shown:
            found.append(f"leakage state {when!r} is given twice")
        shown[when] = group.get("value")
        if when not in expected:
            found.append(f"leakage state {when!r} is not an active state of the full file")
        elif float(expected[when]) != float(shown[when]):
            found.append(f"leakage state {when!r} differs")
    for when in expected.keys() - shown.keys():
        found.append(f"active leakage state {when!r} is missing")

    full_pg = {(g.name, tuple(g.attributes)) for g in full.children("pg_pin")}
    view_pg = {(g.name, tuple(g.attributes)) for g in view.children("pg_pin")}
    if full_pg != view_pg:
        found.append("pg_pin groups differ")

    pins = {pin.name: pin for pin in full.children("pin")}
    wanted = [name for name in pins if not (kind == "mapping" and name in SLEEP_PINS)]
    shown_pins = [pin.name for pin in view.children("pin")]
    if sorted(shown_pins) != sorted(wanted):
        found.append(f"pins {sorted(shown_pins)}, not {sorted(wanted)}")
    for pin in view.children("pin"):
        if pin.name not in pins:
            continue
        for attribute in PIN_ATTRIBUTES + ("x_function",):
            wanted = pins[pin.name].get(attribute)
            if attribute == "x_function" and kind == "mapping":
                wanted = None
            if pin.get(attribute) != wanted:
                found.append(f"pin {pin.name}: {attribute} differs")
        found += [f"pin {pin.name}: {message}"
                  for message in arc_differences(pins[pin.name], pin, sleepy, state)]
    return found


def arc_differences(full, view, sleepy, state):
    found = []
    for kind in ("timing", "internal_power"):
        expected = {}
        for group in full.children(kind):
            if active_when(group.get("when"), sleepy):
                expected[(group.get("related_pin"), state(group.get("when")))] = group
        seen = set()
        for group in view.children(kind):
            key = (group.get("related_pin"), group.get("when") or "")
            label = f"{kind} from {key[0]} when {key[1]!r}"
            if key in seen:
                found.append(f"{label} is given twice")
            seen.add(key)
            if any(term.lstrip("!") in SLEEP_PINS for term in terms(key[1])) and not active_when(key[1], True):
                found.append(f"{label} is a retention arc")
                continue
            if key not in expected:
                found.append(f"{label} is not an active arc of the full file")
                continue
            other = expected[key]
            for attribute in ("timing_sense", "timing_type", "sdf_cond"):
                wanted = other.get(attribute)
                if attribute == "sdf_cond" and wanted is not None:
                    wanted = state(wanted) or None
                if group.get(attribute) != wanted:
                    found.append(f"{label}: {attribute} differs")
            tables = {g.kind: table(g) for g in group.groups if g.kind in TABLES}
            wanted_tables = {g.kind: table(g) for g in other.groups if g.kind in TABLES}
            if tables.keys() != wanted_tables.keys():
                found.append(f"{label}: tables {sorted(tables)}, not {sorted(wanted_tables)}")
            for name in tables.keys() & wanted_tables.keys():
                if tables[name] != wanted_tables[name]:
                    found.append(f"{label}: {name} differs")
        for key in expected.keys() - seen:
            found.append(f"active {kind} from {key[0]} when {key[1]!r} is missing")
    return found
