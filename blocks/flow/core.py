import argparse
import math
import sys
from pathlib import Path

from generate import GRID_REACH_UM, PLACED_BY_FLOW, BlockError, Library
from georelax import template as template_module
from georelax.rules import RuleError
from georelax.sleepjoin import JoinError, read


def core(masters, site, utilisation):
    """Sites and rows of a core near square whose cells fill at least the given share of it,
    before taps."""
    area = sum(macro.width * site.height for macro in masters)
    rows = max(math.ceil(GRID_REACH_UM / site.height), round(math.sqrt(area / utilisation) / site.height))
    sites = math.floor(area / utilisation / (rows * site.height) / site.width)
    if sites * site.width < GRID_REACH_UM:
        raise BlockError(f"a core of {sites} sites is narrower than the {GRID_REACH_UM} um that the grid needs")
    return sites, rows, area / (sites * site.width * rows * site.height)


def main():
    parser = argparse.ArgumentParser(description="Write the core of a synthesized block for a given utilisation.")
    parser.add_argument("netlist", help="mapped, flat Verilog netlist")
    parser.add_argument("--template", required=True, help="template table, for the site")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files that hold the site and every cell used")
    parser.add_argument("--utilisation", type=float, required=True, help="cell area over core area, before taps")
    parser.add_argument("--density", type=float, required=True, help="target density of global placement")
    parser.add_argument("--out", required=True, help="folder for placement.txt")
    args = parser.parse_args()

    try:
        template = template_module.load(args.template)
        library = Library(args.lef)
        site = library.site(template.site)
        modules = read(Path(args.netlist).read_text(), args.netlist)
        if len(modules) != 1:
            raise BlockError(f"{args.netlist} holds {len(modules)} modules, and a mapped block is flat")
        masters = []
        for instance in modules[0].instances:
            macro = library.macro(instance.cell, site)
            if macro.cell_class in PLACED_BY_FLOW:
                raise BlockError(f"{instance.name} is a {instance.cell}, which the flow places itself")
            masters.append(macro)
        if not masters:
            raise BlockError(f"{args.netlist} has no cell")
        sites, rows, share = core(masters, site, args.utilisation)
        if args.density <= share:
            raise BlockError(f"a placement density of {args.density} is under the utilisation of {share:.3f}")
    except (BlockError, JoinError, OSError, RuleError, template_module.TemplateError) as error:
        sys.exit(f"core: {error}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "placement.txt").write_text(f"core {sites} {rows}\ndensity {args.density}\n")
    print(f"core: {len(masters)} cells, {sites} sites by {rows} rows, utilisation {share:.3f} before taps")


if __name__ == "__main__":
    main()
