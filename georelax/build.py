import argparse
import re
import sys
from pathlib import Path

from georelax import columns, compact, constraints, draw, lef, netlist, symbolic, template as template_module
from georelax.rules import RuleError

GENERATOR = "python -m georelax.build"


def full_name(template, cell):
    return f"{template.library}__{cell.name}"


def layout(source, template):
    """Parse, constrain, compact and place one cell."""
    cell = symbolic.parse(source)
    geometry = columns.validate(cell, template)
    graph, geometry = constraints.build(cell, template, geometry)
    stripes = [f"c{column}" for column in cell.gate_columns()]
    x, width, minimum = compact.solve(graph, template.site_width, template.poly_grid, stripes)
    rects = draw.place(geometry, x, width, template, cell)
    draw.check_areas(rects, template.rules, cell)
    return cell, rects, width, minimum, graph


def rename(text, old, new, keyword):
    pattern = re.compile(rf"(^\s*{keyword}\s+){re.escape(old)}\b", re.MULTILINE | re.IGNORECASE)
    result, count = pattern.subn(rf"\g<1>{new}", text)
    if count != 1:
        raise symbolic.CellError(f"expected one {keyword} {old}, found {count}")
    return result


def companion(source, cell, suffix, kind):
    path = Path(source).with_suffix(suffix)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise symbolic.CellError(f"{source}: cell {cell.name} has no {kind} ({path})")


def build_cell(source, template, out):
    cell, rects, width, minimum, _ = layout(source, template)
    name = full_name(template, cell)

    # read and rename everything before a file is written
    schematic = companion(source, cell, ".spice", "schematic")
    model = companion(source, cell, ".v", "Verilog model")
    schematic = rename(schematic, cell.name, name, ".subckt")
    model = rename(model, cell.name, name, "module")

    out = Path(out)
    for folder in ("gds", "lef", "netlist", "schematic", "verilog"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    draw.write_gds(out / "gds" / f"{name}.gds", name, rects, cell, template, width)
    lef.write(out / "lef" / f"{name}.lef", name, rects, cell, template, width, GENERATOR)
    netlist.write(out / "netlist" / f"{name}.spice", name, cell, template, GENERATOR)
    (out / "schematic" / f"{name}.spice").write_text(schematic)
    (out / "verilog" / f"{name}.v").write_text(model)
    return name, width, minimum


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--template", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    try:
        template = template_module.load(args.template)
        for source in args.sources:
            name, width, minimum = build_cell(source, template, args.out)
            print(f"{name}: {width / 1000:.3f} um ({width // template.site_width} sites), "
                  f"compacted {minimum / 1000:.3f} um")
    except (symbolic.CellError, compact.CompactError, draw.DrawError, RuleError,
            template_module.TemplateError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
