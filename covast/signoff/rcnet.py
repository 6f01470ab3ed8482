"""Exact reduction of an extracted resistor network with its capacitors.

The input is a resistor network (resistors between named nodes), capacitors between
nodes (couplings between nets and capacitance to the substrate node), and the set of
nodes that must stay: device terminals and ports. Every other node that touches a
resistor is *internal* and may be eliminated.

Eliminating an internal node n whose resistors go to neighbours k (conductances g_k,
G = sum of g_k) is the star-mesh transform (Kron reduction, one Gaussian elimination step
of the conductance matrix): n and its resistors are removed and a conductance
g_i * g_j / G is added between every pair of neighbours i, j (merged in parallel with a
resistor already there). The DC behaviour seen from the remaining nodes is unchanged:
the resistance between any two remaining nodes is exactly what it was (up to floating
point rounding). Degree 1 is a dangling resistor (removed), degree 2 is series merging,
degree 3 the star-delta transform; parallel resistors are merged on reading.

The capacitors of an eliminated node go to its neighbours in proportion to the
conductances, g_k / G each (the first-order moment match of reduced-order RC models):
every capacitor between n and another node x becomes capacitors between each neighbour
k and x whose values sum to the original. The neighbours belong to the same net as n,
so the total capacitance of each net to ground and to every other net is conserved
exactly (up to rounding). A capacitor between n and one of its own neighbours would be a
capacitor inside one net; it cannot occur in the networks this module is given and
raises ReductionError.

Which nodes are eliminated (deterministic: it depends only on the network and the
names, never on the machine or a time):
  1. Non-growing pass: visit the internal nodes in order of (number of resistors, rank)
     and eliminate each whose elimination adds no more new resistors among its
     neighbours than it removes; repeat the pass until it eliminates nothing.
  2. Best prefix per connected piece (one net's wiring): continue eliminating the
     remaining internal nodes of the piece one at a time, each time the node whose
     elimination raises the resistor count least (new resistors minus removed ones;
     ties: fewer resistors, then the rank), recording the piece's resistor count after
     each step; keep the eliminations up to the step with the fewest resistors (the
     earliest such step). Every prefix is exact, so this only
     chooses how far to go: the full elimination of a piece leaves a complete network
     among its kept nodes, which for a piece with many terminals has more resistors than
     the partly eliminated one.
The rank of a node is its name unless the caller gives another order (the PEX step
ranks Magic's network nodes by net and position, see ``reduce``).
A node with no resistor left is never eliminated (its capacitors would have nowhere to
go), so a piece of wire that carries no kept node ends as one node with its capacitance.

API: ``reduce(resistors, capacitors, keep) -> (resistors, capacitors, stats)`` with
resistors and capacitors as ``(node_a, node_b, value)`` (ohm, any capacitance unit);
``effective_resistances(resistors, terminals)`` for the DC resistance between every pair
of given nodes that share a piece; ``net_capacitance(capacitors, net_of)`` for totals
per net pair.
"""
from __future__ import annotations

import heapq
from collections import defaultdict


class ReductionError(RuntimeError):
    pass


def _adjacency(resistors):
    g: dict[str, dict[str, float]] = defaultdict(dict)
    self_loops = 0
    for a, b, ohm in resistors:
        ohm = float(ohm)
        if not ohm > 0.0:
            raise ReductionError(f"resistor {a}-{b} of {ohm} ohm: only positive resistances can be reduced")
        if a == b:                       # both ends on one node: carries no current
            self_loops += 1
            continue
        g[a][b] = g[a].get(b, 0.0) + 1.0 / ohm
        g[b][a] = g[b].get(a, 0.0) + 1.0 / ohm
    return g, self_loops


def _cap_adjacency(capacitors):
    c: dict[str, dict[str, float]] = defaultdict(dict)
    for a, b, v in capacitors:
        if a == b:
            raise ReductionError(f"capacitor with both ends on node {a}")
        c[a][b] = c[a].get(b, 0.0) + float(v)
        c[b][a] = c[b].get(a, 0.0) + float(v)
    return c


def _count(g) -> int:
    return sum(len(v) for v in g.values()) // 2


def _fill(g, n) -> int:
    """New resistors the elimination of n would add among its neighbours."""
    ks = sorted(g[n])
    return sum(1 for i, a in enumerate(ks) for b in ks[i + 1:] if b not in g[a])


def _eliminate(g, c, n):
    nb = g.pop(n)
    ks = sorted(nb)
    tot = sum(nb.values())
    for k in ks:
        del g[k][n]
    for i, a in enumerate(ks):
        ga = nb[a]
        for b in ks[i + 1:]:
            v = ga * nb[b] / tot
            g[a][b] = g[a].get(b, 0.0) + v
            g[b][a] = g[b].get(a, 0.0) + v
    caps = c.pop(n, None)
    if caps:
        for x in sorted(caps):
            v = caps[x]
            del c[x][n]
            if x in nb:
                raise ReductionError(f"capacitor between {n} and {x}, which a resistor joins: one net")
            for k in ks:
                share = v * nb[k] / tot
                c[k][x] = c[k].get(x, 0.0) + share
                c[x][k] = c[x].get(k, 0.0) + share


def _pieces(g) -> list[list[str]]:
    seen, out = set(), []
    for n in sorted(g):
        if n in seen:
            continue
        seen.add(n)
        stack, piece = [n], []
        while stack:
            x = stack.pop()
            piece.append(x)
            for y in g[x]:
                if y not in seen:
                    seen.add(y)
                    stack.append(y)
        out.append(sorted(piece))
    return out


def _best_prefix(g, piece, keep, rk) -> tuple[list[str], int, int]:
    """Step 2 on one piece, on the structure only: the elimination order up to the step
    with the fewest resistors, that count, and the count at the start."""
    sub = {n: set(g[n]) for n in piece}
    count = sum(len(v) for v in sub.values()) // 2
    start = best = count
    order: list[str] = []
    best_len = 0
    live = {n for n in piece if n not in keep}

    def fill(n):
        ks = sorted(sub[n])
        return sum(1 for i, a in enumerate(ks) for b in ks[i + 1:] if b not in sub[a])

    def key(n):
        d = len(sub[n])
        return (fill(n) - d, d, rk(n))
    # an entry is stale when its node is gone or its key changed; every node whose key
    # an elimination can change (the neighbours and their neighbours) is pushed again
    heap = [key(n) for n in sorted(live)]
    heapq.heapify(heap)
    while heap:
        entry = heapq.heappop(heap)
        n = entry[2][1]
        if n not in live:
            continue
        if entry != key(n):
            heapq.heappush(heap, key(n))
            continue
        d = entry[1]
        if d == 0:
            live.discard(n)
            continue
        ks = sorted(sub.pop(n))
        live.discard(n)
        for k in ks:
            sub[k].discard(n)
        count -= len(ks)
        for i, a in enumerate(ks):
            for b in ks[i + 1:]:
                if b not in sub[a]:
                    sub[a].add(b)
                    sub[b].add(a)
                    count += 1
        order.append(n)
        if count < best:
            best, best_len = count, len(order)
        touched = set(ks)
        for k in ks:
            touched |= sub[k]
        for k in sorted(touched & live):
            heapq.heappush(heap, key(k))
    return order[:best_len], best, start


def reduce(resistors, capacitors, keep, rank=None):
    """The reduced network (module docstring). Returns (resistors, capacitors, stats):
    resistors as (a, b, ohm) sorted by node names, capacitors as (a, b, value), stats a dict.

    ``rank`` (node -> int) replaces the name wherever the order of nodes decides (nodes
    without a rank come after, by name): a caller whose node names are arbitrary (Magic
    numbers its network nodes differently from run to run) gives an order that does not
    depend on them."""
    keep = set(keep)
    rank = rank or {}
    big = len(rank)

    def rk(n):
        return (rank.get(n, big), n)

    g, self_loops = _adjacency(resistors)
    c = _cap_adjacency(capacitors)
    stats = {"resistors_in": len(resistors), "self_loops_dropped": self_loops,
             "after_parallel_merge": _count(g), "nodes_in": len(g)}
    # 1. non-growing eliminations, repeated to a fixed point
    n1 = 0
    while True:
        done = 0
        for n in sorted((n for n in g if n not in keep), key=lambda n: (len(g[n]), rk(n))):
            if n not in g or not g[n]:
                continue
            if _fill(g, n) <= len(g[n]):
                _eliminate(g, c, n)
                done += 1
        n1 += done
        if not done:
            break
    stats["after_non_growing"] = _count(g)
    stats["eliminated_non_growing"] = n1
    # 2. per piece: the order that raises the count least, cut at its fewest resistors
    n2 = 0
    pieces = _pieces(g)
    for piece in pieces:
        order, _best, _start = _best_prefix(g, piece, keep, rk)
        for n in order:
            _eliminate(g, c, n)
        n2 += len(order)
    stats["eliminated_best_prefix"] = n2
    stats["pieces"] = len(pieces)
    out_r = []
    for a in sorted(g):
        for b in sorted(g[a]):
            if a < b:
                out_r.append((a, b, 1.0 / g[a][b]))
    out_c = []
    for a in sorted(c):
        for b in sorted(c[a]):
            if a < b and c[a][b] != 0.0:
                out_c.append((a, b, c[a][b]))
    stats["resistors_out"] = len(out_r)
    stats["nodes_out"] = sum(1 for n in g if g[n])
    stats["internal_nodes_left"] = sum(1 for n in g if g[n] and n not in keep)
    return out_r, out_c, stats


def effective_resistances(resistors, terminals) -> dict[tuple[str, str], float]:
    """DC resistance (ohm) between every pair of the given nodes that one piece of the
    network joins, from the network's conductance matrix (sparse LU, one terminal of each
    piece as reference). Keys are (a, b) with a < b."""
    import numpy as np
    import scipy.sparse as sp
    import scipy.sparse.linalg as spla
    g, _ = _adjacency(resistors)
    out: dict[tuple[str, str], float] = {}
    terms = set(terminals)
    for piece in _pieces(g):
        tp = [n for n in piece if n in terms]
        if len(tp) < 2:
            continue
        ref = tp[0]
        idx = {n: i for i, n in enumerate(x for x in piece if x != ref)}
        rows, cols, vals = [], [], []
        for a in piece:
            diag = 0.0
            for b, v in g[a].items():
                diag += v
                if a != ref and b != ref:
                    rows.append(idx[a])
                    cols.append(idx[b])
                    vals.append(-v)
            if a != ref:
                rows.append(idx[a])
                cols.append(idx[a])
                vals.append(diag)
        m = sp.csc_matrix((vals, (rows, cols)), shape=(len(idx), len(idx)))
        lu = spla.splu(m)
        others = tp[1:]
        rhs = np.zeros((len(idx), len(others)))
        for j, t in enumerate(others):
            rhs[idx[t], j] = 1.0
        z = lu.solve(rhs)
        zt = np.array([[z[idx[t], j] for j in range(len(others))] for t in others])
        for i, a in enumerate(tp):
            for j in range(i + 1, len(tp)):
                b = tp[j]
                if a == ref:
                    r = zt[j - 1, j - 1]
                else:
                    ia, ib = i - 1, j - 1
                    r = zt[ia, ia] + zt[ib, ib] - 2.0 * zt[ia, ib]
                out[tuple(sorted((a, b)))] = float(r)
    return out


def net_capacitance(capacitors, net_of) -> dict[frozenset, float]:
    """Total capacitance per pair of nets (frozenset of two net names)."""
    out: dict[frozenset, float] = defaultdict(float)
    for a, b, v in capacitors:
        out[frozenset((net_of(a), net_of(b)))] += float(v)
    return dict(out)
