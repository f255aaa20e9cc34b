import networkx as nx

from georelax import columns
from georelax.symbolic import CellError

SPACING = {
    ("diff", "diff"): "difftap.3",
    ("poly", "poly"): "poly.2",
    ("licon", "licon"): "licon.2",
    ("li1", "li1"): "li.3",
    ("mcon", "mcon"): "ct.2",
    ("met1", "met1"): "m1.2",
    ("via", "via"): "via.2",
    ("met2", "met2"): "m2.2",
    ("poly", "diff"): "poly.4",
    ("licon", "poly"): "licon.11",
    ("licon", "diff"): "licon.14",
}


def _rule_for(first, second):
    key = (first.layer, second.layer)
    name = SPACING.get(key) or SPACING.get(key[::-1])
    if name == "licon.11":
        contact = first if first.layer == "licon" else second
        if contact.role != "contact":
            return None
    if name == "licon.14":
        contact = first if first.layer == "licon" else second
        if contact.role != "gate_contact":
            return None
    return name


class Graph:
    def __init__(self):
        self.graph = nx.DiGraph()
        self.disjunctions = []   # pairs of (source, target, weight, rule); one of each must hold

    def add(self, source, target, weight, rule):
        """x(target) - x(source) >= weight."""
        data = self.graph.get_edge_data(source, target)
        if data is None or data["weight"] < weight:
            self.graph.add_edge(source, target, weight=weight, rule=rule)

    def either(self, first, second):
        """One of two edges must hold, for shapes whose order the source leaves open."""
        self.disjunctions.append((first, second))

    def exact(self, source, target, offset, rule):
        self.add(source, target, offset, rule)
        self.add(target, source, -offset, rule)


def _own_gate(diff, shape, cell):
    if shape.layer != "poly" or not diff.first <= shape.first <= diff.last:
        return False
    token = cell.rows[cell.segments[diff.segment].row][shape.first]
    return token.kind == "gate"


def build(cell, template, geometry=None):
    geometry = geometry or columns.build(cell, template)
    rules = template.rules
    graph = Graph()
    shapes = geometry.shapes

    # boundaries, and the least width that a cell may ask for
    graph.add("L", "R", cell.sites * template.site_width, "sites")

    # shapes tied to their columns
    for shape in shapes:
        graph.exact(shape.anchor, f"{shape.name}.l", shape.left, shape.rule)
        graph.exact(shape.end_anchor or shape.anchor, f"{shape.name}.r", shape.right, shape.rule)
        clearance = template.edge.get(shape.layer)
        if clearance is not None:
            graph.add("L", f"{shape.name}.l", clearance, f"edge.{shape.layer}")
            graph.add(f"{shape.name}.r", "R", clearance, f"edge.{shape.layer}")

    # source and drain beyond each gate
    extension = rules.nm("poly.7")
    for diff, column in geometry.extensions:
        graph.add(f"{diff.name}.l", f"poly{column}.l", extension, "poly.7")
        graph.add(f"poly{column}.r", f"{diff.name}.r", extension, "poly.7")

    # spacing between shapes that meet in y
    for i, first in enumerate(shapes):
        for second in shapes[i + 1:]:
            name = _rule_for(first, second)
            if name is None:
                continue
            space = rules.nm(name)
            gap = max(first.y0, second.y0) - min(first.y1, second.y1)
            if gap >= space:
                continue
            if first.last < second.first:
                graph.add(f"{first.name}.r", f"{second.name}.l", space, name)
                continue
            if second.last < first.first:
                graph.add(f"{second.name}.r", f"{first.name}.l", space, name)
                continue
            if first.net == second.net and first.layer == second.layer:
                if gap > 0 and "access" not in (first.role, second.role):
                    raise CellError(f"{cell.path}: net {first.net} leaves a {gap} nm notch on "
                                    f"{first.layer} in column {first.first}")
                continue
            if first.role == "diff" and _own_gate(first, second, cell):
                continue
            if second.role == "diff" and _own_gate(second, first, cell):
                continue
            raise CellError(f"{cell.path}: {first.layer} of {columns.describe(first)} and "
                            f"{second.layer} of {columns.describe(second)} share columns "
                            f"{max(first.first, second.first)} to {min(first.last, second.last)} "
                            f"and break {name}")
    return graph, geometry
