# ==============================================================================
# tap_straps.py  substrate taps strapped in metal to their rail
# ==============================================================================

import argparse
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    raise ImportError("tap_straps.py needs KLayout's Python module (klayout.db); "
                      "run it with $PYTHON_EXE or install klayout") from error

# ------------------------------------------------------------------------------
# SKY130 GDS layers
# ------------------------------------------------------------------------------

DRAWING = {
    "nwell":  (64, 20),
    "tap":    (65, 44),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "capm2":  (97, 44),
}

# label layer of each metal and the drawing it names
LABELS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}

P_TAP_RAIL = "vss"
N_TAP_RAIL = "vdd"


# ------------------------------------------------------------------------------
# Metal connectivity
# ------------------------------------------------------------------------------

def metal_nets(path):
    """Flattened layout and its nets through li, contacts and metal only. The
    substrate, the wells, diffusion and poly join nothing here."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*spec), name)
              for name, spec in DRAWING.items()}

    # Via3 and via4 over a MIM top plate land on the plate, not on the metal below
    via3_metal = layers["via3"] - layers["capm"]
    via3_plate = layers["via3"] & layers["capm"]
    via4_metal = layers["via4"] - layers["capm2"]
    via4_plate = layers["via4"] & layers["capm2"]
    for region, name in ((via3_metal, "via3_metal"), (via3_plate, "via3_plate"),
                         (via4_metal, "via4_metal"), (via4_plate, "via4_plate")):
        l2n.register(region, name)

    p_tap = layers["tap"] - layers["nwell"]
    n_tap = layers["tap"] & layers["nwell"]
    l2n.register(p_tap, "p_tap")
    l2n.register(n_tap, "n_tap")

    chain = [
        (p_tap, layers["licon"]), (n_tap, layers["licon"]),
        (layers["licon"], layers["li"]),
        (layers["li"], layers["mcon"]), (layers["mcon"], layers["met1"]),
        (layers["met1"], layers["via1"]), (layers["via1"], layers["met2"]),
        (layers["met2"], layers["via2"]), (layers["via2"], layers["met3"]),
        (layers["met3"], via3_metal), (via3_metal, layers["met4"]),
        (layers["capm"], via3_plate), (via3_plate, layers["met4"]),
        (layers["met4"], via4_metal), (via4_metal, layers["met5"]),
        (layers["capm2"], via4_plate), (via4_plate, layers["met5"]),
    ]
    for name in ("p_tap", "n_tap", "licon", "li", "mcon", "met1", "via1", "met2",
                 "via2", "met3", "met4", "met5", "capm", "capm2"):
        region = p_tap if name == "p_tap" else n_tap if name == "n_tap" else layers[name]
        l2n.connect(region)
    for lower, upper in chain:
        l2n.connect(lower, upper)

    labels = {}
    for metal, spec in LABELS.items():
        shapes = top.begin_shapes_rec(layout.layer(*spec))
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shape.dtext.trans.disp
                labels.setdefault(shape.text_string.lower(), []).append((metal, point))
            shapes.next()

    l2n.extract_netlist()
    return l2n, layers, p_tap, n_tap, labels


def net_at(l2n, region, point):
    net = l2n.probe_net(region, db.DPoint(point.x, point.y))
    return None if net is None else net.cluster_id


def inner_point(polygon, dbu):
    """A point inside a polygon, also for a ring, where the centre of the
    bounding box lies outside."""
    piece = db.Region(polygon).decompose_convex_to_region()
    box = next(iter(piece.each())).bbox()
    return db.DPoint(box.center().x * dbu, box.center().y * dbu)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def tap_islands(path, p_rail=P_TAP_RAIL, n_rail=N_TAP_RAIL):
    """Every tap island of a GDS with the rail that it must reach, its
    bounding box in um and whether metal joins it to that rail's pin."""
    l2n, layers, p_tap, n_tap, labels = metal_nets(path)
    dbu = l2n.internal_layout().dbu

    rails = {}
    for rail in (p_rail, n_rail):
        rails[rail] = {net_at(l2n, layers[metal], point)
                       for metal, point in labels.get(rail, [])} - {None}

    # A long island can be strapped at one end only, so every contact on it
    # must reach the rail as well.
    islands = []
    for kind, region, rail in (("p", p_tap, p_rail), ("n", n_tap, n_rail)):
        for polygon in region.merged().each():
            island = db.Region(polygon)
            contacts = layers["licon"].interacting(island)
            loose = 0
            for cut in contacts.each():
                cluster = net_at(l2n, layers["licon"], inner_point(cut, dbu))
                loose += cluster is None or cluster not in rails[rail]
            box = polygon.bbox()
            islands.append({
                "kind":     kind,
                "rail":     rail,
                "box":      (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                "contacts": contacts.count(),
                "loose":    loose,
                "strapped": contacts.count() > 0 and loose == 0,
            })
    return islands


def unstrapped(path, **rails):
    return [island for island in tap_islands(path, **rails) if not island["strapped"]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="taps of drawn cells strapped in metal to their rail")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        if not path.exists():
            print(f"tap_straps: {path} does not exist", file=sys.stderr)
            status = 1
            continue
        islands = tap_islands(path)
        loose = [island for island in islands if not island["strapped"]]
        print(f"{path.stem}: {len(islands)} tap islands, {len(loose)} not strapped in metal")
        for island in loose:
            box = " ".join(f"{value:.2f}" for value in island["box"])
            print(f"    {island['kind']}-tap at ({box}): {island['loose']} of "
                  f"{island['contacts']} contacts do not reach {island['rail']}")
        if not islands or loose:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
