import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from georelax import grid
from georelax import rules as rules_module


class TemplateError(Exception):
    pass


BAND_RULES = {"nwell": "nwell.2a", "nsdm": "nsd.2", "psdm": "psd.2", "hvtp": "hvtp.2", "npc": "npc.2"}


def nm(value, what="a value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{what} must be a number, not {value!r}")
    try:
        return grid.nm(value)
    except grid.OffGrid:
        raise TemplateError(f"{what} = {value} um is off the {grid.GRID_NM} nm grid")


@dataclass
class Band:
    layer: str
    bottom: int
    top: int
    overhang: int = 0


@dataclass
class Template:
    name: str
    library: str
    path: str
    rules: rules_module.RuleTable
    site: str
    site_width: int
    row_height: int
    stacked_gates: bool
    pin_layers: list
    tap: str
    fills: list
    rail_met1: int
    rail_li1: int
    rail_mcon_pitch: int
    rail_mcon_offset: int
    n_bottom: int
    n_top: int
    p_bottom: int
    p_top: int
    gate_bottom: int
    gate_top: int
    tracks: dict
    edge: dict
    bands: list = field(default_factory=list)
    poly_grid: int = 0
    router_pitch: int = 0
    router_offset: int = 0
    router_width: int = 0
    router_space: int = 0
    tap_distance: int = 0
    strap_width: int = 0
    cells: list = field(default_factory=list)
    own_site: bool = False

    def router_track(self, y):
        return (y - self.router_offset) % self.router_pitch == 0

    def router_tracks(self):
        return range(self.router_offset, self.row_height, self.router_pitch)

    def track(self, name, cell="?"):
        if name not in self.tracks:
            raise TemplateError(f"cell {cell} asks for track {name!r}, which template {self.name} lacks")
        return self.tracks[name]


REQUIRED = ("name", "library", "rules", "site", "site_width", "row_height", "stacked_gates",
            "pin_layers", "tap", "tap_distance", "fills", "strap_width", "rails", "diffusion",
            "gate_contact", "tracks", "edge", "band", "router")


def load(path, root=None):
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template")
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: does not parse: {error}")
    for key in REQUIRED:
        if key not in data:
            raise TemplateError(f"{path}: lacks {key}")
    rail, diffusion, gate = data["rails"], data["diffusion"], data["gate_contact"]

    def value(table, key, section=""):
        where = f"{path}: {section + '.' if section else ''}{key}"
        if key not in table:
            raise TemplateError(f"{path}: lacks {section + '.' if section else ''}{key}")
        return nm(table[key], where)

    try:
        template = Template(
            name=data["name"], library=data["library"], path=str(path),
            rules=rules_module.load(root / data["rules"]),
            site=data["site"], site_width=value(data, "site_width"),
            row_height=value(data, "row_height"),
            stacked_gates=bool(data["stacked_gates"]), pin_layers=list(data["pin_layers"]),
            tap=data["tap"], fills=list(data["fills"]),
            rail_met1=value(rail, "met1_width", "rails"), rail_li1=value(rail, "li1_width", "rails"),
            rail_mcon_pitch=value(rail, "mcon_pitch", "rails"),
            rail_mcon_offset=value(rail, "mcon_offset", "rails"),
            n_bottom=value(diffusion, "n_bottom", "diffusion"),
            n_top=value(diffusion, "n_top", "diffusion"),
            p_bottom=value(diffusion, "p_bottom", "diffusion"),
            p_top=value(diffusion, "p_top", "diffusion"),
            gate_bottom=value(gate, "bottom", "gate_contact"), gate_top=value(gate, "top", "gate_contact"),
            tracks={str(name): value(data["tracks"], name, "tracks") for name in data["tracks"]},
            edge={layer: value(data["edge"], layer, "edge") for layer in data["edge"]},
            bands=[Band(b["layer"], value(b, "bottom", "band"), value(b, "top", "band"),
                        nm(b.get("overhang", 0), f"{path}: band.overhang"))
                   for b in data["band"]],
            poly_grid=nm(data.get("poly_grid", 0), f"{path}: poly_grid"),
            router_pitch=value(data["router"], "met1_pitch", "router"),
            router_offset=value(data["router"], "met1_offset", "router"),
            router_width=value(data["router"], "met1_width", "router"),
            router_space=value(data["router"], "met1_space", "router"),
            tap_distance=value(data, "tap_distance"),
            strap_width=value(data, "strap_width"),
            cells=list(data.get("cells", [])),
            own_site=bool(data.get("own_site", False)),
        )
    except KeyError as error:
        raise TemplateError(f"{path}: lacks {error.args[0]}")
    if template.router_pitch <= 0:
        raise TemplateError(f"{path}: [router] met1_pitch must be positive")
    if (template.row_height - 2 * template.router_offset) % template.router_pitch:
        raise TemplateError(f"{path}: a flipped row does not map the router's met1 tracks onto "
                            "themselves")
    if not template.fills or not all(isinstance(fill, str) and fill for fill in template.fills):
        raise TemplateError(f"{path}: fills must be a list of cell names")
    for layer in ("diff", "poly", "licon", "li1", "mcon", "met1"):
        if layer not in template.edge:
            raise TemplateError(f"{path}: [edge] lacks {layer}")
    check_mirrors(template)
    return template


def check_mirrors(template):
    """A band must merge with its mirror across a row edge, or keep its spacing rule from it."""
    height = template.row_height
    for band in template.bands:
        if band.layer == "areaid.standardc":
            if band.bottom != 0 or band.top != height:
                raise TemplateError(f"{template.path}: areaid.standardc must cover the row exactly")
            continue
        if band.layer not in BAND_RULES:
            raise TemplateError(f"{template.path}: band layer {band.layer} has no spacing rule")
        space = template.rules.nm(BAND_RULES[band.layer])
        for edge, distance in (("bottom", band.bottom), ("top", height - band.top)):
            if distance <= 0 or 2 * distance >= space:
                continue
            raise TemplateError(f"{template.path}: the {band.layer} band leaves "
                                f"{2 * distance / 1000:.3f} um against its mirror across the {edge} "
                                f"edge, under {BAND_RULES[band.layer]} ({space / 1000:.3f} um)")
