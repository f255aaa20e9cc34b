import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from georelax import rules as rules_module


class TemplateError(Exception):
    pass


def nm(value):
    return int(round(value * 1000))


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

    def router_track(self, y):
        return (y - self.router_offset) % self.router_pitch == 0

    def track(self, name, cell="?"):
        if name not in self.tracks:
            raise TemplateError(f"cell {cell} asks for track {name!r}, which template {self.name} lacks")
        return self.tracks[name]


REQUIRED = ("name", "library", "rules", "site", "site_width", "row_height", "stacked_gates",
            "pin_layers", "tap", "rails", "diffusion", "gate_contact", "tracks", "edge", "band",
            "router")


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
    try:
        template = Template(
            name=data["name"], library=data["library"], path=str(path),
            rules=rules_module.load(root / data["rules"]),
            site=data["site"], site_width=nm(data["site_width"]), row_height=nm(data["row_height"]),
            stacked_gates=bool(data["stacked_gates"]), pin_layers=list(data["pin_layers"]),
            tap=data["tap"],
            rail_met1=nm(rail["met1_width"]), rail_li1=nm(rail["li1_width"]),
            rail_mcon_pitch=nm(rail["mcon_pitch"]), rail_mcon_offset=nm(rail["mcon_offset"]),
            n_bottom=nm(diffusion["n_bottom"]), n_top=nm(diffusion["n_top"]),
            p_bottom=nm(diffusion["p_bottom"]), p_top=nm(diffusion["p_top"]),
            gate_bottom=nm(gate["bottom"]), gate_top=nm(gate["top"]),
            tracks={str(name): nm(y) for name, y in data["tracks"].items()},
            edge={layer: nm(value) for layer, value in data["edge"].items()},
            bands=[Band(b["layer"], nm(b["bottom"]), nm(b["top"]), nm(b.get("overhang", 0)))
                   for b in data["band"]],
            poly_grid=nm(data.get("poly_grid", 0)),
            router_pitch=nm(data["router"]["met1_pitch"]),
            router_offset=nm(data["router"]["met1_offset"]),
        )
    except KeyError as error:
        raise TemplateError(f"{path}: lacks {error.args[0]}")
    if template.router_pitch <= 0:
        raise TemplateError(f"{path}: [router] met1_pitch must be positive")
    for layer in ("diff", "poly", "licon", "li1", "mcon", "met1"):
        if layer not in template.edge:
            raise TemplateError(f"{path}: [edge] lacks {layer}")
    return template
