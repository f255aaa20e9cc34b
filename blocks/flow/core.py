import argparse
import math
import sys
from pathlib import Path

from generate import GRID_REACH_UM, PLACED_BY_FLOW, SWITCHED_ROWS, BlockError, Library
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


def spread(count, rows):
    """count of the given rows, as evenly apart as they go."""
    return [rows[(2 * index + 1) * len(rows) // (2 * count)] for index in range(count)]


def columns(straps, rows, switched):
    """Columns of the strap cells, given as (name, macro, input nets), each a list of (row, name,
    orientation). Each master gets a column, and another where it has more instances than rows.
    The cells of the switched tap's supply stand in the region, the bottom row pair, and the
    others above it."""
    supply = switched.named("strap")[0].name if switched else None
    region = list(range(SWITCHED_ROWS)) if switched else []
    ordinary = list(range(len(region), rows))
    by_master = {}
    for name, macro, nets in straps:
        by_master.setdefault(macro.name, (macro, []))[1].append((nets, name))

    found = []
    for master, (macro, members) in sorted(by_master.items()):
        allowed = region if supply in [pin.name for pin in macro.named("strap")] else ordinary
        # cells that share an input net stand in neighbouring rows
        members.sort()
        for start in range(0, len(members), len(allowed)):
            chunk = members[start:start + len(allowed)]
            found.append([(row, name, "R0" if row % 2 == 0 else "MX")
                          for row, (_, name) in zip(spread(len(chunk), allowed), chunk)])
    return found


def main():
    parser = argparse.ArgumentParser(description="Write the core of a synthesized block for a given utilisation.")
    parser.add_argument("netlist", help="mapped, flat Verilog netlist")
    parser.add_argument("--template", required=True, help="template table, for the site")
    parser.add_argument("--lef", nargs="+", required=True, help="LEF files that hold the site and every cell used")
    parser.add_argument("--utilisation", type=float, required=True, help="cell area over core area, before taps")
    parser.add_argument("--density", type=float, required=True, help="target density of global placement")
    parser.add_argument("--switched", help="tap of a switched region under the rows, which holds the cells of its supply")
    parser.add_argument("--out", required=True, help="folder for placement.txt")
    args = parser.parse_args()

    try:
        template = template_module.load(args.template)
        library = Library(args.lef)
        site = library.site(template.site)
        switched = None
        if args.switched:
            switched = library.macro(args.switched, site)
            if switched.cell_class != "CORE WELLTAP" or len(switched.named("strap")) != 1:
                raise BlockError(f"{args.switched} is not a tap with one strap pin, so it cannot tap a switched region")
        text = Path(args.netlist).read_text()
        modules = read(text, args.netlist)
        if len(modules) != 1:
            raise BlockError(f"{args.netlist} holds {len(modules)} modules, and a mapped block is flat")
        masters = []
        straps = []
        for instance in modules[0].instances:
            macro = library.macro(instance.cell, site)
            if macro.cell_class in PLACED_BY_FLOW:
                raise BlockError(f"{instance.name} is a {instance.cell}, which the flow places itself")
            masters.append(macro)
            if macro.named("strap"):
                inputs = {pin.name for pin in macro.named("input") + macro.named("sleep")}
                nets = tuple(text[start:end].strip() for pin, (start, end) in sorted(instance.pins.items())
                             if pin in inputs)
                straps.append((instance.name, macro, nets))
        if not masters:
            raise BlockError(f"{args.netlist} has no cell")
        sites, rows, share = core(masters, site, args.utilisation)
        if switched and rows <= SWITCHED_ROWS:
            raise BlockError(f"a core of {rows} rows leaves none above the switched region")

        # the switched region holds only its own strap cells, so the other rows take the rest
        stacks = columns(straps, rows, switched)
        first = SWITCHED_ROWS if switched else 0
        inside = {name for stack in stacks for row, name, _ in stack if row < first}
        area = sum(macro.width * site.height for macro in masters)
        region_area = sum(macro.width * site.height for name, macro, _ in straps if name in inside)
        placed_share = (area - region_area) / (sites * site.width * (rows - first) * site.height)
        if args.density <= placed_share:
            raise BlockError(f"a placement density of {args.density} is under the utilisation of {placed_share:.3f} "
                             f"in the rows that global placement fills")
    except (BlockError, JoinError, OSError, RuleError, template_module.TemplateError) as error:
        sys.exit(f"core: {error}")

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    placement = [f"core {sites} {rows}", f"density {args.density}"]
    if switched:
        placement.append(f"switched {switched.name} 0 {SWITCHED_ROWS - 1}")
    placement += ["column " + " ".join(f"{row}:{name}:{orientation}" for row, name, orientation in stack)
                  for stack in stacks]
    (out / "placement.txt").write_text("\n".join(placement) + "\n")
    print(f"core: {len(masters)} cells, {sites} sites by {rows} rows, utilisation {share:.3f} before taps"
          + (f", {placed_share:.3f} outside the switched region" if switched else ""))


if __name__ == "__main__":
    main()
