# route.py: the grid router of the word-line driver tile (layout/rf_core.py).
# Four layers on one grid of pitch P (0.255 um): Metal2 and Metal4 run along y, Metal3 and
# Metal5 along x (a step across costs WRONG_WAY steps); vias join them at grid nodes.  Two
# nets may not take nodes of one layer within one step of each other (3 x 3 neighbourhood),
# so their wires and via pads stand at least 2 P apart: 0.22 um between two via pads, the
# rules' 0.21.  Each piece of metal a path leaves spans at least three nodes (0.80 um of a
# 0.20 um wire, over the 0.144 um2 minimum area).  A terminal is a set of access nodes:
# Metal2 nodes over a device's Metal1, where a Via1 is drawn, or nodes of metal drawn
# beforehand.  Each net is an A* search on (layer, x, y, steps on this layer) from its tree
# to its next terminal; all nets negotiate the grid (PathFinder): each pass reroutes every
# net, paying for the neighbourhoods it shares with others, and shared nodes grow dearer
# from pass to pass until no two nets come too close.
import heapq

P = 0.255
LAYERS = ("M2", "M3", "M4", "M5")
VERT = (True, False, True, False)   # preferred direction: True = along y
STEP_COST = (1.0, 1.0, 1.3, 1.3)    # the upper layers a little dearer
WRONG_WAY = 3.0                     # a step across a layer's preferred direction
VIA_COST = 4.0
PIN_COST = 6.0                      # a step next to another net's access node
SPACE = 0.21                        # Metal2..5 spacing
HALF_PAD = 0.145                    # half a via landing (0.19 um via, 0.05 um endcap)


class Grid:
    def __init__(self, x0, nx, y0, ny):
        self.x0, self.nx, self.y0, self.ny = x0, nx, y0, ny
        n = len(LAYERS) * nx * ny
        self.occ = [None] * n               # net that took the node
        self.near = [[] for _ in range(n)]  # nets that took a node of its neighbourhood
        self.pre = [None] * n               # net of metal drawn beforehand on the node
        self.block = [set() for _ in range(n)]   # nets whose drawn metal is too near
        self.hard = [False] * n             # nobody may use the node
        self.pins = [()] * n                # nets with an access node next to the node
        self.hist = [0.0] * n               # congestion history
        self.pres = 1.0                     # price of a shared neighbourhood

    def idx(self, l, i, j):
        return (l * self.nx + i) * self.ny + j

    def x(self, i):
        return round(self.x0 + i * P, 4)

    def y(self, j):
        return round(self.y0 + j * P, 4)

    def ij(self, x, y):
        return int(round((x - self.x0) / P)), int(round((y - self.y0) / P))

    def add_shape(self, layer, box, net):
        """A rectangle (x1, y1, x2, y2) of net (None: of no routed net) drawn beforehand on
        Metal2..5: nodes on it belong to the net; nodes whose pad would come closer than the
        spacing are kept from every other net."""
        l = LAYERS.index(layer)
        x1, y1, x2, y2 = box
        m = HALF_PAD + SPACE
        i0, j0 = self.ij(x1 - m, y1 - m)
        i1, j1 = self.ij(x2 + m, y2 + m)
        for i in range(max(0, i0 - 1), min(self.nx, i1 + 2)):
            for j in range(max(0, j0 - 1), min(self.ny, j1 + 2)):
                xc, yc = self.x(i), self.y(j)
                k = self.idx(l, i, j)
                inside = x1 - 1e-6 <= xc <= x2 + 1e-6 and y1 - 1e-6 <= yc <= y2 + 1e-6
                near = max(x1 - xc, 0.0, xc - x2, y1 - yc, yc - y2) < m - 1e-6
                if inside and net is not None and self.pre[k] in (None, net):
                    self.pre[k] = net
                elif near or inside:
                    self.block[k].add(net)

    def free(self, l, i, j, net):
        """Whether net may use the node at all (shared neighbourhoods only cost)."""
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        k = self.idx(l, i, j)
        if self.hard[k] or self.pre[k] not in (None, net):
            return False
        return all(n == net for n in self.block[k])

    def others(self, k, net):
        """How many other nets took a node next to node k."""
        nr = self.near[k]
        return len(set(nr) - {net}) if nr else 0

    def _hood(self, node):
        l, i, j = node
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                if 0 <= i + di < self.nx and 0 <= j + dj < self.ny:
                    yield self.idx(l, i + di, j + dj)

    def take(self, node, net):
        k = self.idx(*node)
        if self.occ[k] != net:
            self.occ[k] = net
            for kk in self._hood(node):
                self.near[kk].append(net)

    def give(self, node, net):
        k = self.idx(*node)
        if self.occ[k] == net:
            self.occ[k] = None
            for kk in self._hood(node):
                self.near[kk].remove(net)


class Router:
    def __init__(self, grid):
        self.g = grid
        self.paths = {}      # net -> list of node lists (l, i, j)
        self.via1 = {}       # net -> set of (i, j) Metal2 nodes with a Via1 below
        self.why = ""

    def mark_pins(self, net, nodes):
        """Other nets pay PIN_COST to come next to these access nodes of net."""
        g = self.g
        for n in nodes:
            for k in g._hood(n):
                if net not in g.pins[k]:
                    g.pins[k] = g.pins[k] + (net,)

    def _area_ok(self, net, node):
        k = self.g.idx(*node)
        return self.g.pre[k] == net or self.g.occ[k] == net

    def _search(self, net, starts, targets, tnodes, win=None):
        g = self.g
        ti = [t[1] for t in targets]
        tj = [t[2] for t in targets]
        bi0, bi1, bj0, bj1 = min(ti), max(ti), min(tj), max(tj)

        def h(i, j):
            return max(0, bi0 - i, i - bi1) + max(0, bj0 - j, j - bj1)
        openq, best, prev = [], {}, {}
        for s, k in starts:
            st = s + (k,)
            best[st] = 0.0
            heapq.heappush(openq, (h(s[1], s[2]), 0.0, st))
        tset = set(targets)
        while openq:
            f, c, st = heapq.heappop(openq)
            if best.get(st, 1e18) < c - 1e-9:
                continue
            l, i, j, k = st
            node = (l, i, j)
            if node in tset and (k >= 2 or tnodes.get(node)):
                out = [node]
                while st in prev:
                    st = prev[st]
                    out.append(st[:3])
                return out[::-1]
            sv = STEP_COST[l] * (1.0 if VERT[l] else WRONG_WAY)
            sh = STEP_COST[l] * (WRONG_WAY if VERT[l] else 1.0)
            nk1 = min(k + 1, 2)
            nbrs = [((l, i, j + 1), nk1, sv), ((l, i, j - 1), nk1, sv),
                    ((l, i + 1, j), nk1, sh), ((l, i - 1, j), nk1, sh)]
            # a via leaves a layer once the piece on it has three nodes (or is drawn metal)
            if k >= 2 or self._area_ok(net, node):
                for dl in (-1, 1):
                    if 0 <= l + dl < len(LAYERS):
                        nbrs.append(((l + dl, i, j), 0, VIA_COST))
            back = prev.get(st)
            for nd, nk, cost in nbrs:
                if win and not (win[0] <= nd[1] <= win[1]):
                    continue
                # no turning back on a layer: a piece so grown gains no metal
                if back is not None and nd == back[:3] and nd[0] == l:
                    continue
                if not g.free(nd[0], nd[1], nd[2], net):
                    continue
                # a via onto metal of the net already there: that piece has its area
                if nk == 0 and self._area_ok(net, nd):
                    nk = 2
                kk = g.idx(*nd)
                if any(n != net for n in g.pins[kk]):
                    cost += PIN_COST
                o = g.others(kk, net)
                if o:
                    cost += g.pres * o * (1.0 + g.hist[kk])
                elif g.hist[kk]:
                    cost += 0.2 * g.hist[kk]
                ns = nd + (nk,)
                nc = c + cost
                if nc < best.get(ns, 1e18) - 1e-9:
                    best[ns] = nc
                    prev[ns] = st
                    heapq.heappush(openq, (nc + h(nd[1], nd[2]), nc, ns))
        return None

    def route(self, net, terms):
        """terms: list of (nodes, via1): a terminal's access nodes and whether a Via1 goes
        below the node used.  Connects them all; False where one cannot be reached."""
        g = self.g
        terms = [([n for n in t[0] if g.free(n[0], n[1], n[2], net)], t[1]) for t in terms]
        if any(not t[0] for t in terms):
            self.why = "%s: a terminal with no usable access node" % net
            return False
        if len(terms) < 2:
            return True
        tree, paths, v1 = set(), [], set()
        first = min(range(len(terms)), key=lambda k: len(terms[k][0]))
        done = {first}
        starts = [(n, 2 if self._area_ok(net, n) else 0) for n in terms[first][0]]
        while len(done) < len(terms):
            targets, tnodes, owner = [], {}, {}
            for k in range(len(terms)):
                if k not in done:
                    for n in terms[k][0]:
                        targets.append(n)
                        tnodes[n] = self._area_ok(net, n)
                        owner[n] = k
            st = starts if not paths else [(n, 2) for n in tree]
            xs = [n[1] for n, k in st] + [n[1] for n in targets]
            p = self._search(net, st, targets, tnodes, (min(xs) - 8, max(xs) + 8))
            if p is None:
                p = self._search(net, st, targets, tnodes)
            if p is None:
                self.why = "%s: no path to %s" % (net, sorted(
                    {(g.x(t[1]), g.y(t[2])) for t in targets})[:3])
                for q in paths:
                    for n in q:
                        g.give(n, net)
                return False
            if not paths and terms[first][1] and p[0][0] == 0:
                v1.add((p[0][1], p[0][2]))
            end = p[-1]
            k = owner[end]
            done.add(k)
            if terms[k][1] and end[0] == 0:
                v1.add((end[1], end[2]))
            for n in p:
                g.take(n, net)
                tree.add(n)
            paths.append(p)
        self.paths[net] = paths
        self.via1[net] = v1
        return True

    def ripup(self, net):
        for p in self.paths.pop(net, []):
            for n in p:
                self.g.give(n, net)
        self.via1.pop(net, None)

    def shapes(self, net):
        """The routed metal of net: (layer, box) rectangles and via centres (via layer, x, y)."""
        g = self.g
        rects, vias = [], []
        for p in self.paths.get(net, []):
            for a, b in zip(p, p[1:]):
                if a[0] == b[0]:
                    x1, x2 = sorted((g.x(a[1]), g.x(b[1])))
                    y1, y2 = sorted((g.y(a[2]), g.y(b[2])))
                    rects.append((LAYERS[a[0]], (x1 - 0.10, y1 - 0.10, x2 + 0.10, y2 + 0.10)))
                else:
                    lo = min(a[0], b[0])
                    x, y = g.x(a[1]), g.y(a[2])
                    vias.append(("V%d" % (lo + 2), x, y))
                    for l in (a[0], b[0]):
                        rects.append((LAYERS[l], pad_box(l, x, y)))
        for (i, j) in self.via1.get(net, ()):
            x, y = g.x(i), g.y(j)
            vias.append(("V1", x, y))
            rects.append(("M2", pad_box(0, x, y)))
        return rects, vias


def pad_box(l, x, y):
    """A via's landing on layer l: 0.20 um across the preferred direction (the via's 0.005 um
    side enclosure), 0.29 um along it (the 0.05 um endcap)."""
    if VERT[l]:
        return (x - 0.10, y - HALF_PAD, x + 0.10, y + HALF_PAD)
    return (x - HALF_PAD, y - 0.10, x + HALF_PAD, y + 0.10)


def conflicts(g):
    """Nodes taken by a net with another net in their neighbourhood."""
    return [k for k, n in enumerate(g.occ) if n is not None and g.others(k, n)]


def route_all(router, acc, order, iters=80, log=None):
    """Negotiated routing of the nets in order (acc: net -> terminals).  Returns the passes
    taken, or None."""
    g = router.g
    g.pres = 0.5
    for it in range(iters):
        for net in order:
            router.ripup(net)
            if not router.route(net, acc[net]):
                if log:
                    log("pass %d: %s" % (it, router.why))
                return None
        bad = conflicts(g)
        if log:
            log("pass %d: %d nodes in conflict" % (it, len(bad)))
        if not bad:
            return it + 1
        for k in bad:
            g.hist[k] += 0.5
        g.pres *= 1.3
    router.why = "%d nodes still in conflict after %d passes" % (len(bad), iters)
    return None
