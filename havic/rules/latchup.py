import heapq
import itertools
import math
from dataclasses import dataclass, field

import klayout.db as db

from havic.compiler.gds import read_layout
from havic.compiler.tiler import LAYERS
from havic.errors import HavicError

LIMIT_UM = 20.0
TOLERANCE_UM = 1e-5     # no N+ point lies farther than this beyond the reported figure
FLOAT_SLACK = 1e-6      # database units, above float rounding and far below the grid
BUCKET_UM = 2.0
EXACT_EDGES = 6
CROWDED = 16
MAX_CELLS = 200_000


@dataclass
class Latchup:
    cell: str
    largest_um: float | None
    failures: list = field(default_factory=list)


# LAYERS

def areas(layout, top):
    """N+ area and substrate ties in the p-well, as the kit's DRC deck derives them."""

    def flat(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    activ, psd = flat("activ"), flat("psd")
    outside = flat("nwell") + flat("pwell_block")
    nplus = activ - psd - flat("nsd_block") - outside
    ties = (activ & psd) - outside
    return nplus.merged(), ties.merged()


# TIE EDGES

class Ties:
    """Tie boundary edges, filed in square buckets for nearness queries.

    Each edge is (x0, y0, ex, ey, length_squared, length, before, after), where
    before and after number the edges that end at its start and begin at its end.
    """

    def __init__(self, region, bucket):
        self.edges = []
        self.bucket = bucket
        self.buckets = {}
        for polygon in region.each():
            contours = [polygon.each_point_hull()]
            contours += [polygon.each_point_hole(n) for n in range(polygon.holes())]
            for contour in contours:
                points = [(float(p.x), float(p.y)) for p in contour]
                first, count = len(self.edges), len(points)
                for n, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:] + points[:1])):
                    ex, ey = x1 - x0, y1 - y0
                    length_squared = ex * ex + ey * ey
                    edge = (x0, y0, ex, ey, length_squared, math.sqrt(length_squared),
                            first + (n - 1) % count, first + (n + 1) % count)
                    self.add(edge, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        keys = list(self.buckets)
        self.low = (min(k[0] for k in keys), min(k[1] for k in keys))
        self.high = (max(k[0] for k in keys), max(k[1] for k in keys))

    def add(self, edge, left, bottom, right, top):
        number = len(self.edges)
        self.edges.append(edge)
        for i in range(math.floor(left / self.bucket), math.floor(right / self.bucket) + 1):
            for j in range(math.floor(bottom / self.bucket), math.floor(top / self.bucket) + 1):
                self.buckets.setdefault((i, j), []).append(number)

    def near(self, x, y, reach):
        """Edges that may lie within `reach` of a point."""
        found = set()
        i0 = max(math.floor((x - reach) / self.bucket), self.low[0])
        i1 = min(math.floor((x + reach) / self.bucket), self.high[0])
        j0 = max(math.floor((y - reach) / self.bucket), self.low[1])
        j1 = min(math.floor((y + reach) / self.bucket), self.high[1])
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                found.update(self.buckets.get((i, j), ()))
        return found

    def nearest(self, x, y):
        reach = self.bucket
        while True:
            found = self.near(x, y, reach)
            if found:
                closest = min(distance(x, y, self.edges[n]) for n in found)
                if closest <= reach:
                    return closest
                reach = closest
            else:
                reach *= 2


def distance(x, y, edge):
    x0, y0, ex, ey, length_squared, length = edge[:6]
    dx, dy = x - x0, y - y0
    along = dx * ex + dy * ey
    if along <= 0:
        return math.hypot(dx, dy)
    if along >= length_squared:
        return math.hypot(dx - ex, dy - ey)
    return abs(dx * ey - dy * ex) / length


# CONVEX CELLS

def halves(points):
    """Cut a convex polygon across its longer side."""
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    axis = 0 if max(xs) - min(xs) >= max(ys) - min(ys) else 1
    values = xs if axis == 0 else ys
    cut = (min(values) + max(values)) / 2
    return [piece for piece in (clip(points, axis, cut, 1), clip(points, axis, cut, -1))
            if len(piece) >= 3]


def clip(points, axis, cut, side):
    kept = []
    for p, q in zip(points, points[1:] + points[:1]):
        dp = (p[axis] - cut) * side
        dq = (q[axis] - cut) * side
        if dp <= 0:
            kept.append(p)
        if (dp < 0 < dq) or (dq < 0 < dp):
            t = dp / (dp - dq)
            x, y = p[0] + t * (q[0] - p[0]), p[1] + t * (q[1] - p[1])
            kept.append((cut, y) if axis == 0 else (x, cut))
    return kept


def inside(points, x, y):
    area = sum(ax * by - ay * bx for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]))
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        cross = (bx - ax) * (y - ay) - (by - ay) * (x - ax)
        if cross * math.copysign(1, area) < -1e-9 * math.hypot(bx - ax, by - ay):
            return False
    return True


# EXACT SOLUTIONS

def roots(a, b, c):
    # Return the vertex as well: a spare candidate costs one evaluation, a lost root the peak
    if a == 0:
        return [-c / b] if b else []
    found = [-b / (2 * a)]
    discriminant = b * b - 4 * a * c
    if discriminant >= 0:
        q = -0.5 * (b + math.copysign(math.sqrt(discriminant), b))
        found.append(q / a)
        if q:
            found.append(c / q)
    return found


def squared_distance(ax, ay, dx, dy, form):
    """Squared distance to a form along A + tD, as (a, b, c) of a t^2 + b t + c.

    A form is a tie corner ("corner", x, y) or a tie side seen square on
    ("side", nx, ny, c), whose distance is nx x + ny y - c.
    """
    if form[0] == "corner":
        wx, wy = ax - form[1], ay - form[2]
        return dx * dx + dy * dy, 2 * (wx * dx + wy * dy), wx * wx + wy * wy
    _, nx, ny, c = form
    alpha = nx * ax + ny * ay - c
    beta = nx * dx + ny * dy
    return beta * beta, 2 * alpha * beta, alpha * alpha


def edge_forms(edge):
    """The forms an edge's distance takes somewhere: its two corners and its line."""
    x0, y0, ex, ey, _, length = edge[:6]
    nx, ny = ey / length, -ex / length
    return [("corner", x0, y0), ("corner", x0 + ex, y0 + ey), ("side", nx, ny, nx * x0 + ny * y0)]


def crossings(points, first, second):
    """Points on a cell's boundary where a form of `first` can overtake one of `second`."""
    found = []
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        dx, dy = bx - ax, by - ay
        one = [squared_distance(ax, ay, dx, dy, form) for form in first]
        two = [squared_distance(ax, ay, dx, dy, form) for form in second]
        for a1, b1, c1 in one:
            for a2, b2, c2 in two:
                for t in roots(a1 - a2, b1 - b2, c1 - c2):
                    if 0 < t < 1:
                        found.append((ax + t * dx, ay + t * dy))
    return found


def slab_ends(points, edge):
    """Points on a cell's boundary where an edge's nearest point reaches a corner."""
    x0, y0, ex, ey, length_squared = edge[:5]
    found = []
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        dx, dy = bx - ax, by - ay
        along = dx * ex + dy * ey
        if along:
            start = (ax - x0) * ex + (ay - y0) * ey
            for t in (-start / along, (length_squared - start) / along):
                if 0 < t < 1:
                    found.append((ax + t * dx, ay + t * dy))
    return found


def bisector(first, second):
    """The line gx x + gy y = h equidistant from two corners or two sides, or None for twins."""
    if first[0] != second[0]:
        return None
    if first[0] == "corner":
        (_, ax, ay), (_, bx, by) = first, second
        line = 2 * (bx - ax), 2 * (by - ay), bx * bx + by * by - ax * ax - ay * ay
    else:
        (_, nx1, ny1, c1), (_, nx2, ny2, c2) = first, second
        line = nx1 - nx2, ny1 - ny2, c1 - c2
    return line if math.hypot(line[0], line[1]) > 1e-12 else None


def meetings(forms):
    """Points equidistant from three forms."""
    lines = [bisector(forms[i], forms[j]) for i, j in ((0, 1), (0, 2), (1, 2))]
    lines = [line for line in lines if line]

    # Two straight bisectors
    if len(lines) >= 2:
        (gx1, gy1, h1), (gx2, gy2, h2) = lines[:2]
        determinant = gx1 * gy2 - gy1 * gx2
        if determinant == 0:
            return []
        return [((h1 * gy2 - h2 * gy1) / determinant, (gx1 * h2 - gx2 * h1) / determinant)]
    if not lines:
        return []

    # Line against parabola
    gx, gy, h = lines[0]
    scale = gx * gx + gy * gy
    px, py = gx * h / scale, gy * h / scale
    dx, dy = -gy, gx
    _, qx, qy = next(f for f in forms if f[0] == "corner")
    _, nx, ny, c = next(f for f in forms if f[0] == "side")
    wx, wy = px - qx, py - qy
    alpha = nx * px + ny * py - c
    beta = nx * dx + ny * dy
    a = dx * dx + dy * dy - beta * beta
    b = 2 * (wx * dx + wy * dy - alpha * beta)
    c = wx * wx + wy * wy - alpha * alpha
    return [(px + s * dx, py + s * dy) for s in roots(a, b, c)]


# SEARCH

class Search:
    """Branch and bound for the N+ point farthest from every tie.

    Distance to the ties is 1-Lipschitz, so no point of a cell lies farther
    than the cell centre's distance plus the cell radius, nor farther than
    any one edge's largest corner distance. An edge seen only through one end
    is no nearer than the edge beyond that end, so we follow such chains to
    the edge that stays and keep one edge of each loop.

    Distance to one edge is convex, so a cell near only two edges peaks on
    its boundary. In a cell where every near edge is seen through one corner
    or square on, the peak is a cell corner, a crossing on the boundary or a
    point equidistant from three forms. We take those two kinds of cell
    exactly and halve the rest.
    """

    def __init__(self, ties, tolerance):
        self.ties = ties
        self.edges = ties.edges
        self.tolerance = tolerance
        self.best = -1.0
        self.where = None
        self.heap = []
        self.cells = 0

    def offer(self, value, x, y):
        if value > self.best:
            self.best = value
            self.where = (x, y)

    def start(self, points):
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        radius = max(math.hypot(p[0] - x, p[1] - y) for p in points)
        reach = self.ties.nearest(x, y) + 2 * radius
        self.visit(points, list(self.ties.near(x, y, reach)), math.inf)

    def visit(self, points, candidates, bound):
        self.cells += 1
        if self.cells > MAX_CELLS:
            raise HavicError(f"LU.b search did not settle within {MAX_CELLS} cells")
        edges = self.edges
        x = sum(p[0] for p in points) / len(points)
        y = sum(p[1] for p in points) / len(points)
        radius = max(math.hypot(p[0] - x, p[1] - y) for p in points)

        # Centre bound
        centre = [distance(x, y, edges[n]) for n in candidates]
        nearest = min(centre)
        self.offer(nearest, x, y)
        upper = min(bound, nearest + radius)
        if upper <= self.best + self.tolerance:
            return
        candidates = [n for n, d in zip(candidates, centre) if d - radius <= upper]
        centre = [d for d in centre if d - radius <= upper]
        if len(candidates) > CROWDED:
            heapq.heappush(self.heap, (-upper, self.cells, points, candidates))
            return

        # Corner bound and edge forms
        corners = [math.inf] * len(points)
        forms = {}
        for n in candidates:
            x0, y0, ex, ey, length_squared, length, before, after = edges[n]
            along = [(px - x0) * ex + (py - y0) * ey for px, py in points]
            across = [(px - x0) * ey - (py - y0) * ex for px, py in points]
            reach = [math.hypot(px - x0, py - y0) if u <= 0
                     else math.hypot(px - x0 - ex, py - y0 - ey) if u >= length_squared
                     else abs(v) / length
                     for (px, py), u, v in zip(points, along, across)]
            corners = list(map(min, corners, reach))
            upper = min(upper, max(reach))
            if min(along) >= length_squared:
                forms[n] = ("corner", x0 + ex, y0 + ey), after
            elif max(along) <= 0:
                forms[n] = ("corner", x0, y0), before
            elif min(along) >= 0 and max(along) <= length_squared:
                if min(across) >= 0 or max(across) <= 0:
                    sign = 1 if min(across) >= 0 else -1
                    nx, ny = sign * ey / length, -sign * ex / length
                    forms[n] = ("side", nx, ny, nx * x0 + ny * y0), None
        for (px, py), d in zip(points, corners):
            self.offer(d, px, py)
        if upper <= self.best + self.tolerance:
            return

        # Edges that can be nearest
        kept = {n for n, d in zip(candidates, centre) if d - radius <= upper}

        # Edges hidden behind a neighbour
        beyond = {n: forms[n][1] for n in kept if n in forms and forms[n][1] in kept}
        stays = kept - beyond.keys()
        settled = set(stays)
        for n in sorted(beyond):
            path = []
            while n not in settled and n not in path:
                path.append(n)
                n = beyond[n]
            if n in path:
                stays.add(n)
            settled.update(path)
        near = sorted(stays)

        # Exact cases
        if len(near) == 1:
            return
        if len(near) == 2:
            first, second = (edges[n] for n in near)
            found = crossings(points, edge_forms(first), edge_forms(second))
            found += slab_ends(points, first) + slab_ends(points, second)
        elif len(near) <= EXACT_EDGES and all(n in forms for n in near):
            shapes = [forms[n][0] for n in near]
            found = []
            for one, two in itertools.combinations(shapes, 2):
                found += crossings(points, [one], [two])
            for three in itertools.combinations(shapes, 3):
                found += [p for p in meetings(three) if inside(points, *p)]
        else:
            # Pass on the hidden edges too, since one may stand for both its corners in a child
            heapq.heappush(self.heap, (-upper, self.cells, points, sorted(kept)))
            return
        for px, py in found:
            self.offer(min(distance(px, py, edges[n]) for n in near), px, py)

    def run(self):
        while self.heap:
            negative, _, points, candidates = heapq.heappop(self.heap)
            if -negative <= self.best + self.tolerance:
                break
            for half in halves(points):
                self.visit(half, candidates, -negative)
        return self.best, self.where


def farthest(nplus, ties, dbu):
    """Largest distance from the N+ area to the ties and where it lies, in database units."""
    search = Search(Ties(ties, BUCKET_UM / dbu), TOLERANCE_UM / dbu)

    # Convex pieces
    for polygon in nplus.each():
        for convex in polygon.decompose_convex():
            search.start([(float(p.x), float(p.y)) for p in convex.each_point()])
    return search.run()


# MEASUREMENT

def measure(gds, cell):
    layout, top = read_layout(gds, cell)
    dbu = layout.dbu
    nplus, ties = areas(layout, top)
    if nplus.is_empty():
        return Latchup(cell, None)
    if ties.is_empty():
        corner = nplus.bbox().p1
        return Latchup(cell, math.inf, [
            f"no substrate tie in the p-well for the N+ area at "
            f"({corner.x * dbu:.3f}, {corner.y * dbu:.3f}) um"])

    # Verdict
    try:
        largest, (x, y) = farthest(nplus, ties, dbu)
    except HavicError as error:
        raise HavicError(f"{cell}: {error}") from None
    result = Latchup(cell, largest * dbu)
    if largest > LIMIT_UM / dbu + FLOAT_SLACK:
        result.failures.append(
            f"N+ at ({x * dbu:.3f}, {y * dbu:.3f}) um lies {largest * dbu:.3f} um from the "
            f"nearest substrate tie, above {LIMIT_UM:g} um")
    return result
