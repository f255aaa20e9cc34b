import tomllib
from dataclasses import dataclass
from pathlib import Path

from georelax import grid

KINDS = ("exact", "width", "space", "enclosure", "extension", "area", "count")
LAYERS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "npc",
          "nwell", "nsdm", "psdm", "hvtp", "areaid.standardc")


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layers: tuple
    value: float

    @property
    def nm(self):
        return int(round(self.value * 1000))


class RuleTable:
    def __init__(self, path, rules):
        self.path = str(path)
        self.rules = rules

    def __contains__(self, name):
        return name in self.rules

    def __iter__(self):
        return iter(self.rules.values())

    def rule(self, name):
        if name not in self.rules:
            raise RuleError(f"{self.path}: the drawing needs row {name}, which the table lacks")
        return self.rules[name]

    def nm(self, name):
        return self.rule(name).nm

    def count(self, name):
        return int(self.rule(name).value)


def _on_grid(value):
    try:
        grid.nm(value)
    except grid.OffGrid:
        return False
    return True


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table")
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: does not parse: {error}")
    rows = data.get("rule")
    if not isinstance(rows, list) or not rows:
        raise RuleError(f"{path}: holds no [[rule]] rows")
    rules = {}
    for index, row in enumerate(rows, 1):
        where = f"{path}: row {index}"
        if not isinstance(row, dict):
            raise RuleError(f"{where}: is not a table")
        unknown = set(row) - {"name", "kind", "layers", "value", "about"}
        if unknown:
            raise RuleError(f"{where}: unknown keys {sorted(unknown)}")
        for key in ("name", "kind", "layers", "value"):
            if key not in row:
                raise RuleError(f"{where}: lacks {key}")
        name = row["name"]
        where = f"{path}: {name}"
        if name in rules:
            raise RuleError(f"{where}: duplicate row")
        if row["kind"] not in KINDS:
            raise RuleError(f"{where}: unknown kind {row['kind']!r}")
        layers = row["layers"]
        if not isinstance(layers, list) or not layers:
            raise RuleError(f"{where}: layers must be a list")
        for layer in layers:
            if layer not in LAYERS:
                raise RuleError(f"{where}: unknown layer {layer!r}")
        value = row["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise RuleError(f"{where}: value must be a number of at least 0")
        if row["kind"] == "count":
            if value != int(value) or value < 1:
                raise RuleError(f"{where}: a count must be a whole number of at least 1")
        elif row["kind"] != "area" and not _on_grid(value):
            raise RuleError(f"{where}: {value} um is off the {grid.GRID_NM} nm grid")
        rules[name] = Rule(name, row["kind"], tuple(layers), float(value))
    return RuleTable(path, rules)


def compare(kit, relaxed):
    """Refuse a yield table that is not a relaxation of the kit table."""
    missing = sorted(set(kit.rules) - set(relaxed.rules))
    extra = sorted(set(relaxed.rules) - set(kit.rules))
    if missing:
        raise RuleError(f"{relaxed.path}: lacks rows {missing} that {kit.path} has")
    if extra:
        raise RuleError(f"{relaxed.path}: has rows {extra} that {kit.path} lacks")
    for name, base in kit.rules.items():
        other = relaxed.rules[name]
        if other.kind != base.kind or other.layers != base.layers:
            raise RuleError(f"{relaxed.path}: {name} differs from the kit row in kind or layers")
        if base.kind == "exact" and other.value != base.value:
            raise RuleError(f"{relaxed.path}: {name} is exact and must stay {base.value}, not {other.value}")
        if other.value < base.value:
            raise RuleError(f"{relaxed.path}: {name} = {other.value} is below the kit value {base.value}")
