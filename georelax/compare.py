import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

from georelax.characterise import CharacteriseError, describe
from georelax.liberty import Cell

GENERATOR = "python -m georelax.compare"
MODES = ("active", "retention1", "retention0", "deep")
# the grid point of the Liberty's middle: input slew 0.08 ns, load 6 fF
MIDDLE = (2, 2)
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_areas(names):
    """Areas in um2 of kit cells from the kit's LEF."""
    text = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF).read_text()
    found = {}
    for name in names:
        match = re.search(rf"^MACRO {re.escape(name)}\s.*?^\s*SIZE (\S+) BY (\S+) ;", text, re.M | re.S)
        if not match:
            raise CharacteriseError(f"the kit's LEF has no SIZE for {name}")
        found[name] = float(match.group(1)) * float(match.group(2))
    return found


def lef_area(path):
    match = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", Path(path).read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


class Figures:
    """The figures of one cell at one corner, from its session."""

    def __init__(self, results, area, table):
        self.results = results
        self.cell = Cell(results, describe(results["cell"], table), area)
        self.area = area

    def leakage(self, mode):
        """Average and worst held-state power of a mode in W; a cell without modes has one."""
        found = [self.results["values"][name] for name, entry in self.results["plan"].items()
                 if name.startswith("leak.g17.") and entry["mode"] in (mode, None)]
        if not found:
            raise CharacteriseError(f"{self.results['cell']}: no state in mode {mode}")
        return sum(found) / len(found), max(found)

    @property
    def has_modes(self):
        return any(entry["mode"] for name, entry in self.results["plan"].items() if name.startswith("leak.g17."))

    @property
    def has_arc(self):
        return any(name.startswith("arc.active.A.") for name in self.results["plan"])

    def arc(self):
        for name, entry in self.results["plan"].items():
            if name.startswith("arc.active.A."):
                return name, entry
        raise CharacteriseError(f"{self.results['cell']}: no active arc from A")

    def delay(self):
        """A to the output at the middle grid point, mean of the two edges, in s."""
        name, _ = self.arc()
        i, j = MIDDLE
        edges = [self.results["values"][f"{name}.{direction}.{i}.{j}.delay"] for direction in ("rise", "fall")]
        return sum(edges) / 2

    def energy(self):
        """Internal energy of A rising plus A falling at the middle grid point, in J."""
        name, entry = self.arc()
        i, j = MIDDLE
        total = 0.0
        for direction in ("rise", "fall"):
            out = direction if entry["sense"] == "positive_unate" else ("fall" if direction == "rise" else "rise")
            total += self.cell.energy(name, direction, out)[i][j] * 1e-12
        return total


def table(rows, corners, title="kit"):
    """Markdown table: per cell the figures at each corner, and the ratio to its reference."""
    lines = ["| cell | figure | " + " | ".join(f"{c}" for c in corners) + " | " +
             " | ".join(f"{c}, to {title}" for c in corners) + " |",
             "|---|---|" + "---|" * (2 * len(corners))]
    for cell, kit, figures in rows:
        for label, getter, scale, unit in FIGURES:
            # a kit gate has no sleep mode, so its states are given once
            if kit is None and label.startswith(MODES[1:]):
                continue
            if kit is None and label.startswith("active leakage"):
                label = label.replace("active leakage", "leakage")
            values, ratios = [], []
            for corner in corners:
                mine = getter(figures[corner])
                theirs = getter(kit[corner]) if kit else None
                values.append(f"{mine * scale:.4g} {unit}")
                ratios.append(f"{mine / theirs:.2f}" if theirs else "")
            lines.append(f"| {cell} | {label} | " + " | ".join(values) + " | " + " | ".join(ratios) + " |")
    return lines


FIGURES = [(f"{mode} leakage, {which}", (lambda f, m=mode, k=k: f.leakage(m)[k]), 1e12, "pW")
           for mode in MODES for k, which in ((0, "average"), (1, "worst"))]
FIGURES += [("active delay, A", Figures.delay, 1e12, "ps"),
            ("rise plus fall energy, A", Figures.energy, 1e15, "fJ"),
            ("area", lambda f: f.area, 1, "um2")]

# columns of the wide table: label, figure, whether a cell has it, and whether it is the same at
# every corner; a cell without sleep pins has its states under active
WIDE = [("area", lambda f: f.area, lambda f: True, True)]
WIDE += [(f"{mode} {which}", (lambda f, m=mode, k=k: f.leakage(m)[k]),
          (lambda f, m=mode: m == "active" or f.has_modes), False)
         for mode in MODES for k, which in ((0, "average"), (1, "worst"))]
WIDE += [("delay", Figures.delay, lambda f: f.has_arc, False),
         ("energy", Figures.energy, lambda f: f.has_arc, False)]


def ratio(cell, label, getter, has, mine, theirs):
    """Cell over reference for one figure; blank where neither has it, and an error where only
    one of them has it or the reference's figure is zero."""
    if not has(mine) and not has(theirs):
        return ""
    if has(mine) != has(theirs):
        raise CharacteriseError(f"{cell}: {label} exists for only one of the pair")
    reference = getter(theirs)
    if not reference:
        raise CharacteriseError(f"{cell}: the reference's {label} is zero")
    return f"{getter(mine) / reference:.2f}"


def wide(rows, corners):
    """Markdown table of ratios only: a row per cell, a column per figure and corner."""
    heads = []
    for label, _, _, same in WIDE:
        heads += [label] if same else [f"{label}, {corner}" for corner in corners]
    lines = ["| cell | " + " | ".join(heads) + " |", "|---|" + "---|" * len(heads)]
    for cell, reference, figures in rows:
        if reference is None:
            raise CharacteriseError(f"{cell}: the wide table needs a reference for every cell")
        found = []
        for label, getter, has, same in WIDE:
            for corner in corners[:1] if same else corners:
                found.append(ratio(cell, label, getter, has, figures[corner], reference[corner]))
        lines.append(f"| {cell} | " + " | ".join(found) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--out", required=True)
    parser.add_argument("--pairs", nargs="+", required=True,
                        help="CELL=REFERENCE, a kit gate (georelax_a__lpsr_nand2_1=sky130_fd_sc_hd__nand2_1) "
                             "or the same cell in another template (georelax_b__inv_1=georelax_a__inv_1)")
    parser.add_argument("--title", default="kit", help="what the ratio columns compare with")
    parser.add_argument("--wide", action="store_true", help="ratios only, one row per cell")
    args = parser.parse_args(argv)
    try:
        table_data = tomllib.loads(Path("cells/functions.toml").read_text())
        pairs = [pair.split("=", 1) for pair in args.pairs]
        if any(len(pair) != 2 for pair in pairs):
            raise CharacteriseError("each pair must read CELL=REFERENCE")
        references = sorted({reference for _, reference in pairs})
        kits = [name for name in references if name.startswith(KIT_PREFIX)]
        areas = kit_areas(kits)
        areas.update({name: lef_area(Path(args.lef) / f"{name}.lef") for name in references if name not in kits})
        corners = ["tt", "ss"]

        def figures(name, area):
            found = {}
            for corner in corners:
                path = Path(args.char) / corner / name / "results.json"
                if not path.is_file():
                    raise CharacteriseError(f"{path}: no session results")
                found[corner] = Figures(json.loads(path.read_text()), area, table_data)
            return found

        reference_figures = {name: figures(name, areas[name]) for name in references}
        rows = [] if args.wide else [(kit, None, reference_figures[kit]) for kit in kits]
        rows += [(cell, reference_figures[reference], figures(cell, lef_area(Path(args.lef) / f"{cell}.lef")))
                 for cell, reference in pairs]
        lines = wide(rows, corners) if args.wide else table(rows, corners, args.title)
    except (CharacteriseError, OSError, KeyError, ValueError, IndexError, tomllib.TOMLDecodeError) as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    if args.wide:
        about = (f"Each figure of a cell divided by the same figure of its reference ({args.title}): area, "
                 "held-state leakage per mode (average and worst over the vectors), active delay from A at "
                 "an input slew of 0.08 ns into 6 fF (mean of both edges) and the internal energy of A "
                 "rising plus A falling at the same point, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). A "
                 "cell without sleep pins has its states under active, and a cell without an input A has "
                 "no delay or energy.")
    else:
        about = ("Held-state leakage per mode, active delay from A at an input slew of 0.08 ns into 6 fF "
                 "(mean of both edges), internal energy of A rising plus A falling at the same point, and "
                 "area, at tt (1.80 V, 25 C) and ss (1.60 V, 100 C). A kit gate has no sleep mode, so each "
                 "mode of a sleep gate is compared with the kit gate's states.")
    text = [f"<!-- generated by {GENERATOR}; do not edit -->", "", about, ""] + lines + [""]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
