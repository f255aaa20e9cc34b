import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ortools.sat.python import cp_model

from georelax import build, compact, template as template_module
from georelax.compact import CompactError

GENERATOR = "python -m georelax.optimum"
CONFLICTS = 200_000
SEED = 1
HEADER = "cell,template,compactor_nm,ilp_nm,compactor_sites,ilp_sites,at_optimum"


class OptimumError(Exception):
    pass


@dataclass
class Result:
    cell: str
    template: str
    compactor: int
    ilp: int
    site: int

    @property
    def compactor_sites(self):
        return math.ceil(self.compactor / self.site)

    @property
    def ilp_sites(self):
        return math.ceil(self.ilp / self.site)

    @property
    def at_optimum(self):
        return self.compactor == self.ilp

    def row(self):
        return (f"{self.cell},{self.template},{self.compactor},{self.ilp},{self.compactor_sites},"
                f"{self.ilp_sites},{'yes' if self.at_optimum else 'no'}")


def solve(constraint_graph, name, poly_grid=0, grid_nodes=(), conflicts=CONFLICTS):
    """Least right boundary of the graph, disjunctions as free choices; in nm, before any
    round-up to the site."""
    graph = constraint_graph.graph
    edges = list(graph.edges(data=True))
    span = sum(abs(data["weight"]) for _, _, data in edges) + sum(
        abs(choice[2]) for pair in constraint_graph.disjunctions for choice in pair) + 1
    model = cp_model.CpModel()
    x = {node: model.NewIntVar(-span, span, str(node)) for node in graph.nodes}
    for pair in constraint_graph.disjunctions:
        for source, target, _, _ in pair:
            for node in (source, target):
                if node not in x:
                    x[node] = model.NewIntVar(-span, span, str(node))
    if "L" not in x or "R" not in x:
        raise OptimumError(f"{name}: the graph has no boundary nodes L and R")
    model.Add(x["L"] == 0)

    for source, target, data in edges:
        model.Add(x[target] - x[source] >= data["weight"])
    for index, (first, second) in enumerate(constraint_graph.disjunctions):
        choice = model.NewBoolVar(f"choice{index}")
        model.Add(x[first[1]] - x[first[0]] >= first[2]).OnlyEnforceIf(choice)
        model.Add(x[second[1]] - x[second[0]] >= second[2]).OnlyEnforceIf(choice.Not())
    if poly_grid:
        for node in grid_nodes:
            step = model.NewIntVar(-span // poly_grid - 1, span // poly_grid + 1, f"grid.{node}")
            model.Add(x[node] == poly_grid * step)
    model.Minimize(x["R"])

    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_number_of_conflicts = conflicts
    status = solver.Solve(model)
    if status == cp_model.INFEASIBLE:
        raise OptimumError(f"{name}: no layout exists (the constraints contradict each other)")
    if status != cp_model.OPTIMAL:
        raise OptimumError(f"{name}: the solver stopped without a proof of optimality "
                           f"({solver.StatusName(status)} after {solver.NumConflicts()} conflicts)")
    return int(solver.Value(x["R"]))


def compare(source, template):
    cell, rects, width, minimum, graph = build.layout(source, template)
    stripes = [f"c{column}" for column in cell.gate_columns()]
    name = f"{template.library}__{cell.name}"
    ilp = solve(graph, name, template.poly_grid, stripes)
    if ilp > minimum:
        raise OptimumError(f"{name}: the ILP width {ilp} nm is above the compactor's {minimum} nm")
    return Result(name, template.name, minimum, ilp, template.site_width)


def sources(template):
    root = Path(template.path).resolve().parent.parent
    return [root / "cells" / f"{stem}.cell" for stem in template.cells]


def report(template_paths):
    results = []
    for path in template_paths:
        template = template_module.load(path)
        results += [compare(source, template) for source in sources(template)]
    return results


def bench(template_paths):
    """Compactor and ILP times per cell, measured in one run; a benchmark, not a test."""
    lines = ["cell,template,compactor_ms,ilp_ms,ratio"]
    for path in template_paths:
        template = template_module.load(path)
        for source in sources(template):
            cell, rects, width, minimum, graph = build.layout(source, template)
            stripes = [f"c{column}" for column in cell.gate_columns()]
            start = time.perf_counter()
            compact.solve(graph, template.site_width, template.poly_grid, stripes)
            middle = time.perf_counter()
            solve(graph, cell.name, template.poly_grid, stripes)
            end = time.perf_counter()
            fast, slow = (middle - start) * 1000, (end - middle) * 1000
            lines.append(f"{template.library}__{cell.name},{template.name},{fast:.1f},{slow:.1f},"
                         f"{slow / fast:.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("templates", nargs="+")
    parser.add_argument("--out", help="CSV report")
    parser.add_argument("--bench", action="store_true", help="print the times of both solvers")
    args = parser.parse_args(argv)
    try:
        if args.bench:
            print("\n".join(bench(args.templates)))
            return 0
        results = report(args.templates)
    except (OptimumError, CompactError, build.symbolic.CellError, template_module.TemplateError,
            build.RuleError, build.draw.DrawError) as error:
        print(f"optimum: error: {error}", file=sys.stderr)
        return 1
    lines = [f"# generated by {GENERATOR} {' '.join(args.templates)}; widths before the round-up to the site",
             HEADER] + [result.row() for result in results]
    at = sum(result.at_optimum for result in results)
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"optimum: {at} of {len(results)} cells at the optimum")
    for result in results:
        if not result.at_optimum:
            print(f"optimum: miss {result.cell}: {result.compactor - result.ilp} nm over the ILP")
    return 0


if __name__ == "__main__":
    sys.exit(main())
