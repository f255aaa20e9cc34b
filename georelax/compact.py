import math

import networkx as nx

from georelax import grid

ROUNDS = 50


class CompactError(Exception):
    pass


def _negated(u, v, data):
    return -data["weight"]


def longest_path(graph, source="L"):
    """Least x of every node: the longest path from the left boundary."""
    try:
        distance = nx.single_source_bellman_ford_path_length(graph, source, weight=_negated)
    except nx.NetworkXUnbounded:
        cycle = nx.find_negative_cycle(graph, source, weight=_negated)
        names = []
        for u, v in zip(cycle, cycle[1:]):
            rule = graph.edges[u, v]["rule"]
            if rule not in names:
                names.append(rule)
        raise CompactError("no layout exists: a positive cycle through " + " -> ".join(cycle)
                           + " needs rules " + ", ".join(names))
    return {node: -value for node, value in distance.items()}


def solve(constraint_graph, site_width, poly_grid=0, grid_nodes=(), centre=True, middle=None):
    """Compact, then put the right boundary on the site grid and stripes on the poly grid; with
    a middle node, the cell takes an odd number of sites and that node stands at its centre."""
    graph = constraint_graph.graph.copy()

    # disjunctions in source order, the first (left) choice of each
    for first, _ in constraint_graph.disjunctions:
        source, target, weight, rule = first
        data = graph.get_edge_data(source, target)
        if data is None or data["weight"] < weight:
            graph.add_edge(source, target, weight=weight, rule=rule)

    for node in list(graph.nodes):
        if node != "L" and not graph.has_edge("L", node):
            graph.add_edge("L", node, weight=-10 ** 9, rule="reach")
    x = longest_path(graph)
    unreached = set(graph.nodes) - set(x)
    if unreached:
        raise CompactError(f"nodes not reached from the left boundary: {sorted(unreached)[:5]}")
    minimum = x["R"]
    for _ in range(ROUNDS):
        moved = False
        targets = [("R", site_width)]
        if poly_grid:
            targets += [(node, poly_grid) for node in grid_nodes]
        wanted = {}
        if middle is not None:
            sites = max(math.ceil(x["R"] / site_width), math.ceil(2 * x[middle] / site_width))
            sites += 1 - sites % 2
            wanted = {"R": sites * site_width, middle: sites * site_width // 2}
        for node, pitch in targets + [(node, 0) for node in wanted]:
            value = x[node]
            rounded = max(math.ceil(value / pitch) * pitch if pitch else value, wanted.get(node, value))
            if rounded != value:
                data = graph.get_edge_data("L", node)
                graph.add_edge("L", node, weight=max(rounded, data["weight"] if data else rounded),
                               rule="grid")
                moved = True
        if not moved:
            break
        x = longest_path(graph)
    else:
        raise CompactError(f"grid round-up still moving after {ROUNDS} rounds")
    width = x["R"]
    if centre and not poly_grid and middle is None:
        shift = grid.down((width - minimum) // 2)
        x = {node: (value + shift if node not in ("L", "R") else value) for node, value in x.items()}
    return x, width, minimum
