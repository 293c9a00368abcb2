#!/usr/bin/env python3
# ============================================================================
# rules.py    Latch-up tie distance and wide-metal spacing checks
# ============================================================================
#
# $PYTHON_EXE layout/rules.py [--netlist SPICE] GDS[:TOP] [GDS[:TOP] ...]
#
# Python with klayout.db, since the project's Tcl has no geometry engine.

import heapq
import math
import os
import re
import sys

import numpy

import klayout.db as db

# GDS layers of the kit's DRC deck
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# LU.b, in um
TIE_DISTANCE_MAX = 20.0

# Wide-metal spacing. A line wider than wide_um needs space_um to another
# line beside it over a parallel run above run_um.
#   rule      layer        wide_um  run_um  space_um
SPACING_RULES = [
    ("M1.e",   "Metal1",      0.30,    1.0,     0.22),
    ("M1.f",   "Metal1",     10.0,    10.0,     0.60),
    ("M2.e",   "Metal2",      0.39,    1.0,     0.24),
    ("M2.f",   "Metal2",     10.0,    10.0,     0.60),
    ("M3.e",   "Metal3",      0.39,    1.0,     0.24),
    ("M3.f",   "Metal3",     10.0,    10.0,     0.60),
    ("M4.e",   "Metal4",      0.39,    1.0,     0.24),
    ("M4.f",   "Metal4",     10.0,    10.0,     0.60),
    ("M5.e",   "Metal5",      0.39,    1.0,     0.24),
    ("M5.f",   "Metal5",     10.0,    10.0,     0.60),
    ("TM2.bR", "TopMetal2",   5.0,    50.0,     5.00),
]

# Search for the farthest N+ point, in um
DISTANCE_TOLERANCE = 0.002
EVALUATION_LIMIT   = 2000000


def fail(message):
    print("rules.py: " + message, file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def split_argument(argument):
    path, separator, top = argument.rpartition(":")
    if not separator or not path or not top:
        return argument, ""
    return path, top


def read_layout(argument):
    path, top_name = split_argument(argument)
    if not os.path.isfile(path):
        fail(path + ": no such file")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("%s: not a readable GDS (%s)" % (path, str(error).splitlines()[0]))

    if top_name:
        if not layout.has_cell(top_name):
            fail("%s: no cell %s" % (path, top_name))
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            fail(path + ": no top cell")
        if len(tops) > 1:
            names = " ".join(sorted(cell.name for cell in tops))
            fail("%s: several top cells (%s), name one as %s:CELL" % (path, names, path))
        top = tops[0]

    regions = {}
    for name, (number, datatype) in LAYERS.items():
        region = db.Region()
        index = layout.find_layer(number, datatype)
        if index is not None:
            region = db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()

    if regions["Activ"].is_empty():
        fail("%s: no Activ in %s" % (path, top.name))
    return path, layout.dbu, top.name, regions


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

MOS_MODEL = re.compile(r"^sg13_\w*(nmos|pmos)$", re.IGNORECASE)


def spice_lines(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        fail("%s: %s" % (path, error.strerror))

    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parameter(tokens, name, default):
    for token in tokens:
        key, separator, value = token.partition("=")
        if separator and key.lower() == name:
            try:
                return int(round(float(value)))
            except ValueError:
                return default
    return default


def transistor_counts(path):
    """Transistor fingers of each subcircuit, through its hierarchy."""
    bodies = {}
    current = None
    for line in spice_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            current = tokens[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xm":
            bodies[current].append(tokens)

    counts = {}

    def count(name, depth=0):
        if name in counts:
            return counts[name]
        if depth > 50:
            fail("%s: subcircuit %s nests too deeply" % (path, name))
        total = 0
        for tokens in bodies[name]:
            positional = [token for token in tokens if "=" not in token]
            model = positional[5] if tokens[0][0] in "mM" and len(positional) > 5 \
                else positional[-1]
            copies = parameter(tokens, "m", 1)
            if model.lower() in bodies:
                total += copies * count(model.lower(), depth + 1)
            elif MOS_MODEL.match(model):
                total += copies * parameter(tokens, "ng", 1)
        counts[name] = total
        return total

    return {name: count(name) for name in bodies}


def check_against_netlist(layouts, netlist):
    """Each layout must hold as many gates as its subcircuit in the netlist
    that sign-off judges, so that the figures are that circuit's."""
    counts = transistor_counts(netlist)
    for path, dbu, top, regions in layouts:
        if top.lower() not in counts:
            fail("%s: top cell %s is no subcircuit of %s" % (path, top, netlist))
        gates = (regions["GatPoly"] & regions["Activ"]).merged().count()
        expected = counts[top.lower()]
        if gates != expected:
            fail("%s: %d gates in %s, where %s has %d transistors"
                 % (path, gates, top, netlist, expected))
        print("%s: %d gates, as in the netlist" % (os.path.basename(path), gates))


# ----------------------------------------------------------------------------
# N+ active and substrate ties
# ----------------------------------------------------------------------------

def well_regions(regions):
    digisub = regions["DigiSub"]
    digisub_edge = digisub - digisub.sized(-1)
    outside = regions["NWell"] + regions["PWell:block"] + digisub_edge
    activ = regions["Activ"]

    n_active = activ - (regions["pSD"] + regions["nSD:block"]) - outside

    # A p+ island counts as a tie only if its Activ polygon is contacted,
    # because an uncontacted one ties nothing to the substrate.
    contacted = activ.interacting(regions["Cont"])
    ties = (contacted & regions["pSD"]) - outside
    return n_active.merged(), ties.merged()


def edge_arrays(region, dbu):
    starts = []
    ends = []
    for edge in region.edges().each():
        starts.append((edge.p1.x * dbu, edge.p1.y * dbu))
        ends.append((edge.p2.x * dbu, edge.p2.y * dbu))
    return numpy.array(starts, dtype=float), numpy.array(ends, dtype=float)


def distance_matrix(points, starts, ends):
    """Distance of each point to each tie edge, in um."""
    points = numpy.asarray(points, dtype=float)
    span = ends - starts
    length_squared = numpy.maximum((span * span).sum(axis=1), 1e-30)
    offset = points[:, None, :] - starts[None, :, :]
    along = numpy.clip((offset * span[None, :, :]).sum(axis=2) / length_squared, 0.0, 1.0)
    nearest = starts[None, :, :] + along[:, :, None] * span[None, :, :]
    gap = points[:, None, :] - nearest
    return numpy.sqrt((gap * gap).sum(axis=2))


# ----------------------------------------------------------------------------
# Convex pieces
# ----------------------------------------------------------------------------

def clip(vertices, axis, bound, keep_below):
    """Sutherland-Hodgman clip of a convex polygon by one axis-aligned line."""
    def inside(point):
        return point[axis] <= bound if keep_below else point[axis] >= bound

    result = []
    count = len(vertices)
    for index in range(count):
        current = vertices[index]
        following = vertices[(index + 1) % count]
        if inside(current):
            result.append(current)
        if inside(current) != inside(following):
            fraction = (bound - current[axis]) / (following[axis] - current[axis])
            result.append((current[0] + fraction * (following[0] - current[0]),
                           current[1] + fraction * (following[1] - current[1])))
    return result


def area(vertices):
    total = 0.0
    for index in range(len(vertices)):
        x0, y0 = vertices[index]
        x1, y1 = vertices[(index + 1) % len(vertices)]
        total += x0 * y1 - x1 * y0
    return abs(total) / 2.0


def halves(vertices, axis):
    values = [point[axis] for point in vertices]
    middle = (min(values) + max(values)) / 2.0
    pieces = [clip(vertices, axis, middle, True), clip(vertices, axis, middle, False)]
    return [piece for piece in pieces if len(piece) >= 3 and area(piece) > 1e-12]


def extent(vertices, axis):
    values = [point[axis] for point in vertices]
    return max(values) - min(values)


# ----------------------------------------------------------------------------
# Farthest N+ point from a tie
# ----------------------------------------------------------------------------

def score(pieces, starts, ends):
    """Upper bound of the distance over each convex piece, and the farthest
    of its vertices and centre, which lie in the N+ area.

    The distance to one edge is convex, so over a convex piece it peaks at a
    vertex. The distance to the nearest edge is below each of them, which
    bounds it by the smallest over edges of the largest over vertices."""
    points = []
    spans = []
    for vertices in pieces:
        centre = (sum(point[0] for point in vertices) / len(vertices),
                  sum(point[1] for point in vertices) / len(vertices))
        spans.append((len(points), len(vertices)))
        points.extend(vertices)
        points.append(centre)
    matrix = distance_matrix(points, starts, ends)
    nearest = matrix.min(axis=1)

    results = []
    for first, count in spans:
        upper = float(matrix[first:first + count].max(axis=0).min())
        rows = nearest[first:first + count + 1]
        top = int(numpy.argmax(rows))
        results.append((upper, float(rows[top]), points[first + top]))
    return results


def farthest_point(n_active, ties, dbu):
    """Returns (bound_um, point, converged). The bound is never below the
    true maximum, and at most DISTANCE_TOLERANCE above it once converged."""
    starts, ends = edge_arrays(ties, dbu)

    pieces = []
    for polygon in n_active.each():
        for trapezoid in polygon.decompose_trapezoids():
            vertices = [(point.x * dbu, point.y * dbu) for point in trapezoid.each_point()]
            if len(vertices) >= 3 and area(vertices) > 0.0:
                pieces.append(vertices)

    best = -1.0
    best_point = None
    queue = []
    evaluations = 0
    order = 0

    def evaluate(batch):
        nonlocal best, best_point, evaluations
        results = score(batch, starts, ends)
        evaluations += sum(len(vertices) + 1 for vertices in batch)
        for upper, lower, point in results:
            if lower > best:
                best, best_point = lower, point
        return [result[0] for result in results]

    def push(batch, uppers):
        nonlocal order
        for vertices, upper in zip(batch, uppers):
            order += 1
            heapq.heappush(queue, (-upper, order, vertices))

    for first in range(0, len(pieces), 64):
        batch = pieces[first:first + 64]
        push(batch, evaluate(batch))

    # Split the worst piece across whichever axis lowers its bound more,
    # since along a ridge midway between two ties only one of them helps
    while queue:
        upper = -queue[0][0]
        if upper <= best + DISTANCE_TOLERANCE:
            return upper, best_point, True
        if evaluations > EVALUATION_LIMIT:
            return upper, best_point, False
        _, _, vertices = heapq.heappop(queue)
        across_x = halves(vertices, 0)
        across_y = halves(vertices, 1)
        uppers = evaluate(across_x + across_y)
        uppers_x = uppers[:len(across_x)]
        uppers_y = uppers[len(across_x):]
        worst_x = max(uppers_x, default=upper)
        worst_y = max(uppers_y, default=upper)
        if worst_x < worst_y or worst_x == worst_y and \
                extent(vertices, 0) >= extent(vertices, 1):
            push(across_x, uppers_x)
        else:
            push(across_y, uppers_y)
    return max(best, 0.0), best_point, True


# Float noise guard of 1e-9 um
def round_up(value, step=0.001):
    return math.ceil(value / step - 1e-6) * step


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def spacing_violations(regions, dbu):
    found = []
    for rule, layer, wide_um, run_um, space_um in SPACING_RULES:
        metal = regions[layer]
        if layer == "TopMetal2":
            metal = metal - regions["IND"]
        if metal.is_empty():
            continue

        # Sizing down and up by half the width keeps only the parts wider
        # than it, as the kit's deck does.
        half = int(round(wide_um / 2.0 / dbu))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # The kit's check of metal against its wide part finds a narrow line
        # beside a wide one, but each of two wide lines shields the other
        # there, so the wide part is checked against itself as well.
        space = int(round(space_um / dbu))
        run = int(round(run_um / dbu)) + 1
        options = (False, db.Metrics.Euclidian, None, run, None, True,
                   db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                   db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
        pairs = list(metal.separation_check(wide, space, *options).each())
        pairs += list(wide.space_check(space, *options).each())

        # A gap can show up once from each side and once in each check
        seen = set()
        for pair in pairs:
            first = (pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y)
            second = (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)
            first = min(first, first[2:] + first[:2])
            second = min(second, second[2:] + second[:2])
            key = (min(first, second), max(first, second))
            if key in seen:
                continue
            seen.add(key)
            box = pair.bbox()
            found.append((layer, rule, space_um, pair.distance() * dbu,
                          box.center().x * dbu, box.center().y * dbu))
    return found


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(arguments):
    netlist = ""
    if arguments[:1] == ["--netlist"]:
        if len(arguments) < 2:
            fail("--netlist needs a file")
        netlist = arguments[1]
        arguments = arguments[2:]
    if not arguments:
        fail("usage: rules.py [--netlist SPICE] GDS[:TOP] [GDS[:TOP] ...]")

    layouts = [read_layout(argument) for argument in arguments]
    if netlist:
        check_against_netlist(layouts, netlist)

    worst = 0.0
    no_tie = False
    violations = 0
    for path, dbu, top, regions in layouts:
        name = os.path.basename(path)
        n_active, ties = well_regions(regions)

        if n_active.is_empty():
            print("%s: no N+ active outside NWell" % name)
        elif ties.is_empty():
            no_tie = True
            print("%s: N+ active outside NWell and no substrate tie" % name)
        else:
            bound, point, exact = farthest_point(n_active, ties, dbu)
            bound = round_up(bound)
            note = "" if exact else ", search stopped at %d points" % EVALUATION_LIMIT
            print("%s: N+ at (%.3f, %.3f) lies %.3f um from a substrate tie%s"
                  % (name, point[0], point[1], bound, note))
            worst = max(worst, bound)
            if bound > TIE_DISTANCE_MAX:
                print("violation  %-10s LU.b    %.3f um > %.1f um at (%.3f, %.3f)"
                      % ("Activ", bound, TIE_DISTANCE_MAX, point[0], point[1]))

        found = spacing_violations(regions, dbu)
        for layer, rule, space_um, measured, x, y in found:
            print("violation  %-10s %-7s %.3f um < %.2f um at (%.3f, %.3f)"
                  % (layer, rule, measured, space_um, x, y))
        print("%s: %d wide-metal spacing violations" % (name, len(found)))
        violations += len(found)

    # With no tie at all the distance is infinite, so LU.b fails at any limit
    print("tie_distance_um = %s" % ("inf" if no_tie else "%.3f" % worst))
    print("spacing_violations = %d" % violations)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
