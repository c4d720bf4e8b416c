"""Resistor networks: reduction of inner nodes by star-mesh transforms, and nodal solves."""

import heapq

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve


class NetworkError(RuntimeError):
    pass


class Network:
    """Conductances between nodes; kept nodes survive every reduction. Node keys are any sortable
    values, and the reduction's order depends on the keys and the topology only, so two networks of
    one geometry at two temperatures reduce to the same elements."""

    def __init__(self, kept=()):
        self.links = {}
        self.kept = set(kept)
        for node in self.kept:
            self.links.setdefault(node, {})

    def add(self, first, second, ohms):
        if not ohms > 0:
            raise NetworkError(f"a resistor of {ohms!r} ohm between {first} and {second}")
        if first == second:
            return
        conductance = 1 / ohms
        for a, b in ((first, second), (second, first)):
            row = self.links.setdefault(a, {})
            row[b] = row.get(b, 0.0) + conductance

    def elements(self):
        """(first, second, ohms) of every resistor, each pair once, in key order."""
        found = []
        for first in sorted(self.links):
            for second, conductance in sorted(self.links[first].items()):
                if first < second:
                    found.append((first, second, 1 / conductance))
        return found

    def reduce(self, degree):
        """Eliminate every inner node of at most this many neighbours, the fewest first; each
        elimination joins its neighbours pairwise, which is exact at DC."""
        links = self.links
        queue = [(len(links[node]), node) for node in links if node not in self.kept]
        heapq.heapify(queue)
        gone = set()
        while queue:
            count, node = heapq.heappop(queue)
            if node in gone or node not in links:
                continue
            if len(links[node]) != count:
                heapq.heappush(queue, (len(links[node]), node))
                continue
            if count > degree:
                break
            neighbours = sorted(links.pop(node).items())
            gone.add(node)
            total = sum(conductance for _, conductance in neighbours)
            for other, _ in neighbours:
                del links[other][node]
            for index, (first, g_first) in enumerate(neighbours):
                for second, g_second in neighbours[index + 1:]:
                    joined = g_first * g_second / total
                    links[first][second] = links[first].get(second, 0.0) + joined
                    links[second][first] = links[second].get(first, 0.0) + joined
            for other, _ in neighbours:
                if other not in self.kept:
                    heapq.heappush(queue, (len(links[other]), other))
        return self

    def components(self):
        """The connected groups of nodes."""
        seen, groups = set(), []
        for start in sorted(self.links):
            if start in seen:
                continue
            group, stack = {start}, [start]
            seen.add(start)
            while stack:
                for other in self.links[stack.pop()]:
                    if other not in seen:
                        seen.add(other)
                        group.add(other)
                        stack.append(other)
            groups.append(group)
        return groups


def resistance(elements, source, sink):
    """Resistance between two groups of nodes, each group joined into one node, from a nodal
    solve of (first, second, ohms) elements."""
    source, sink = set(source), set(sink)
    if not source or not sink or source & sink:
        raise NetworkError("the two ends must be non-empty and apart")
    nodes = {node for first, second, _ in elements for node in (first, second)}
    missing = (source | sink) - nodes
    if missing:
        raise NetworkError(f"no element reaches {', '.join(sorted(map(str, missing)))}")

    # only the part that the source reaches takes part, so that a floating piece leaves no singular row
    neighbours = {}
    for first, second, _ in elements:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, stack = set(source), list(source)
    while stack:
        for other in neighbours[stack.pop()] - reached:
            reached.add(other)
            stack.append(other)
    if not sink <= reached:
        raise NetworkError("the network does not join the two ends")
    nodes &= reached
    elements = [element for element in elements if element[0] in reached]
    index = {}
    for node in sorted(nodes - sink - source, key=str):
        index[node] = len(index) + 1
    for node in source:
        index[node] = 0
    rows, columns, values = [], [], []
    for first, second, ohms in elements:
        if not ohms > 0:
            raise NetworkError(f"a resistor of {ohms!r} ohm between {first} and {second}")
        conductance = 1 / ohms
        a, b = index.get(first), index.get(second)
        for p, q in ((a, b), (b, a)):
            if p is None:
                continue
            rows.append(p)
            columns.append(p)
            values.append(conductance)
            if q is not None:
                rows.append(p)
                columns.append(q)
                values.append(-conductance)
    size = len(set(index.values()))
    matrix = coo_matrix((values, (rows, columns)), shape=(size, size)).tocsc()
    current = np.zeros(size)
    current[0] = 1.0
    voltage = spsolve(matrix, current)
    if not np.all(np.isfinite(voltage)):
        raise NetworkError("the network does not join the two ends")
    return float(voltage[0])
