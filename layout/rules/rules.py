# Latch-up and wide-metal spacing geometry

import math
import os
import sys

import klayout.db as db

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256

# GDS layer and datatype of each drawing layer
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Wide-line rules as group, rule, layers, width above, run above and least space in um
SPACING = [
    ("wide_space_m1", "M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("wide_space_m1", "M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("wide_space_m2_m5", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("wide_space_m2_m5", "Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("wide_space_topmetal2", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

GROUPS = ["lub", "wide_space_m1", "wide_space_m2_m5", "wide_space_topmetal2"]


def say(text):
    print("rules: " + text, flush=True)


def to_dbu(layout, value_um):
    return int(round(value_um / layout.dbu))


def flat_region(layout, top, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    # Truncate toward the centre so that every vertex lies on or inside the circle,
    # which keeps the reach at or below 20 um and errs toward reporting
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def overlap(edge, other):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    ends = sorted([
        (other.p1.x - edge.p1.x) * ux + (other.p1.y - edge.p1.y) * uy,
        (other.p2.x - edge.p1.x) * ux + (other.p2.y - edge.p1.y) * uy,
    ])
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def wide_run(pair, wide_edges, limit):
    # Count only the part of each edge that bounds the wide part of the line
    longest = 0.0
    if min(pair.first.length(), pair.second.length()) <= limit:
        return longest
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges(edge) & wide_edges).each():
            longest = max(longest, overlap(part, other))
    return longest


def markers(pairs):
    region = db.Region()
    for pair in pairs:
        region.insert(pair.polygon(0))
    region.merge()
    return [polygon.bbox() for polygon in region.each()]


def check_latchup(layout, top, layers):
    outside = layers["Activ"] - layers["NWell"]
    nplus = outside - layers["pSD"] - layers["nSD.block"]
    pplus = outside & layers["pSD"]
    ties = pplus.interacting(layers["Cont"])
    say("LU.b: %d N+ areas outside NWell, %d substrate ties" % (nplus.count(), ties.count()))

    reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_REACH_UM)))
    reach.merge()
    far = nplus - reach
    far.merge()
    return [("lub", "LU.b", "Activ", polygon.bbox()) for polygon in far.each()]


def check_spacing(layout, layers, group, rule, names, width, run, space):
    found = []
    half = to_dbu(layout, width / 2.0)
    least = to_dbu(layout, space)
    longest = to_dbu(layout, run)
    for name in names:
        metal = layers[name]

        # Open the layer by half the width to keep only lines wider than the limit
        wide = metal.sized(-half).sized(half)
        wide_edges = wide.edges()

        # Take every space and notch, then keep those beside a wide part over a long run
        pairs = metal.space_check(least, False, db.Region.Projection)
        kept = [pair for pair in pairs.each() if wide_run(pair, wide_edges, longest) > longest]
        boxes = markers(kept)
        say("%s on %s: %d wide areas, %d spaces below %.3f um over a run above %.3f um"
            % (rule, name, wide.count(), len(boxes), space, run))
        found += [(group, rule, name, box) for box in boxes]
    return found


def write_report(path, gds, top_name, dbu, found):
    lines = ["rules-report 1", "gds " + gds, "top " + top_name]
    for group, rule, name, box in found:
        lines.append("violation %s %s %s %.3f %.3f %.3f %.3f" % (
            group, rule, name, box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    for group in GROUPS:
        lines.append("count %s %d" % (group, sum(1 for entry in found if entry[0] == group)))
    lines.append("end")

    # Write beside the report and rename, so a failed run never leaves a partial report
    partial = path + ".partial"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: rules.py GDS TOP REPORT")
    gds, top_name, report = arguments

    say("reading " + gds)
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(top_name)
    if top is None:
        names = sorted(cell.name for cell in layout.top_cells())
        raise RuntimeError("top cell %s is not in %s (top cells: %s)"
                           % (top_name, gds, " ".join(names) or "none"))

    # Flatten the layers below the top cell
    layers = {name: flat_region(layout, top, name) for name in LAYERS}
    say("shapes below %s: %s" % (top_name, ", ".join(
        "%s %d" % (name, layers[name].count()) for name in LAYERS)))
    if all(region.is_empty() for region in layers.values()):
        raise RuntimeError("top cell %s holds no shapes on the checked layers" % top_name)

    found = check_latchup(layout, top, layers)
    for group, rule, names, width, run, space in SPACING:
        found += check_spacing(layout, layers, group, rule, names, width, run, space)

    write_report(report, gds, top_name, layout.dbu, found)
    say("report written to " + report)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SystemExit:
        raise
    except BaseException as error:
        print("rules: error: %s: %s" % (type(error).__name__, error), file=sys.stderr, flush=True)
        sys.exit(1)
