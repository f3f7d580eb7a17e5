# ==============================================================================
# current_density.py  wire and via current densities of drawn leaves
# ==============================================================================

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

try:
    import klayout.db as db
except ImportError as error:
    raise ImportError("current_density.py needs KLayout's Python module (klayout.db); "
                      "run it with $PYTHON_EXE or install klayout") from error

# ------------------------------------------------------------------------------
# Technology
# ------------------------------------------------------------------------------

# Sheet and cut resistances from the nominal technology LEF of sky130_fd_sc_hd,
# and its DC and RMS figures at Tj = 90 C (mA/um for metal, mA a cut). The
# LEF gives li1 and licon no current figure.
TECHLEF = "sky130_fd_sc_hd__nom.tlef"

METALS = {
    #         GDS        ohm/sq  DC     RMS
    "li":   ((67, 20),   12.8,   None,  None),
    "met1": ((68, 20),   0.125,  2.8,   6.1),
    "met2": ((69, 20),   0.125,  2.8,   6.1),
    "met3": ((70, 20),   0.047,  6.8,   14.9),
    "met4": ((71, 20),   0.047,  6.8,   14.9),
    "met5": ((72, 20),   0.0285, 10.17, 22.34),
}

CUTS = {
    #         GDS        below   above   ohm    DC
    "mcon": ((67, 44),   "li",   "met1", 9.3,   0.36),
    "via1": ((68, 44),   "met1", "met2", 4.5,   0.29),
    "via2": ((69, 44),   "met2", "met3", 3.41,  0.48),
    "via3": ((70, 44),   "met3", "met4", 3.41,  0.48),
    "via4": ((71, 44),   "met4", "met5", 0.38,  2.49),
}

OTHER = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "polyres": (66, 13),
    "capm":   (89, 44),
    "capm2":  (97, 44),
}

PINS = {metal: (spec[0], 16) for metal, (spec, *_) in METALS.items()}
LABELS = {metal: (spec[0], 5) for metal, (spec, *_) in METALS.items()}

# terminal classes, in the order that decides which one carries a port's current
SOURCE_DRAIN, RESISTOR, PLATE, GATE = range(4)
CLASS_NAMES = ["source/drain", "resistor", "MIM plate", "gate"]

# largest cell of the solver's grid, um
STEP = 0.2


# ------------------------------------------------------------------------------
# Layout and nets
# ------------------------------------------------------------------------------

class Cell:
    """A flattened leaf, its nets through li, cuts and metal, and the device
    terminals on them."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.top.flatten(True)
        self.name = self.top.name
        self.dbu = self.layout.dbu

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        for name, (spec, *_) in METALS.items():
            self.regions[name] = self.l2n.make_layer(self.layout.layer(*spec), name)
        for name, (spec, *_) in CUTS.items():
            self.regions[name] = self.l2n.make_layer(self.layout.layer(*spec), f"{name}_drawn")
        for name, spec in OTHER.items():
            self.regions[name] = self.l2n.make_layer(self.layout.layer(*spec), name)
        for name, spec in PINS.items():
            self.regions[f"{name}_pin"] = db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec)))

        # a via3 or via4 on a MIM top plate is the plate's terminal, not a via
        regions = self.regions
        regions["via3_plate"] = regions["via3"] & regions["capm"]
        regions["via4_plate"] = regions["via4"] & regions["capm2"]
        regions["via3"] = regions["via3"] - regions["capm"]
        regions["via4"] = regions["via4"] - regions["capm2"]
        for name in ("via3", "via4", "via3_plate", "via4_plate"):
            self.l2n.register(regions[name], name)

        for name in (*METALS, *CUTS):
            self.l2n.connect(regions[name])
        for name, (_, below, above, *_) in CUTS.items():
            self.l2n.connect(regions[below], regions[name])
            self.l2n.connect(regions[name], regions[above])
        self.l2n.extract_netlist()
        self.circuit = next(self.l2n.netlist().each_circuit_top_down())

        self.ports = self.read_ports()
        self.islands = self.read_islands()

    def point(self, shape):
        piece = next(iter(db.Region(shape).decompose_convex_to_region().each())).bbox()
        return db.DPoint(piece.center().x * self.dbu, piece.center().y * self.dbu)

    def net_id(self, layer, shape):
        net = self.l2n.probe_net(self.regions[layer], self.point(shape))
        return None if net is None else net.cluster_id

    def net_at(self, layer, dpoint):
        net = self.l2n.probe_net(self.regions[layer], dpoint)
        return None if net is None else net.cluster_id

    def read_ports(self):
        ports = {}
        for metal, spec in LABELS.items():
            shapes = self.top.begin_shapes_rec(self.layout.layer(*spec))
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    cluster = self.net_at(metal, shape.dtext.trans.disp)
                    if cluster is not None:
                        ports.setdefault(shape.text_string.lower(), (cluster, metal))
                shapes.next()
        return ports

    def read_islands(self):
        """Device terminals: each diffusion island, resistor strip, MIM plate
        and gate with its contact cuts, grouped by the net that they reach."""
        regions = self.regions
        contacts = regions["licon"] & regions["li"]
        islands = []

        # A source or drain strip carries the current of each gate beside it,
        # so a shared strip between two fingers takes twice an end strip's.
        strips = (regions["diff"] - regions["tap"] - regions["poly"]).merged()
        channels = (regions["diff"] & regions["poly"]).merged()

        def add(kind, body, cuts_layer, cuts, landing):
            nets = defaultdict(list)
            weights = defaultdict(list)
            for cut in cuts.each():
                cluster = self.net_id(landing, cut)
                if cluster is None:
                    continue
                nets[cluster].append(cut)
                weight = 1.0
                if kind == SOURCE_DRAIN:
                    strip = strips.interacting(db.Region(cut))
                    shared = cuts.interacting(strip).count()
                    weight = max(channels.interacting(strip).count(), 1) / shared
                weights[cluster].append(weight)
            for cluster in nets:
                if kind != SOURCE_DRAIN:
                    weights[cluster] = [1.0 / len(nets[cluster])] * len(nets[cluster])
            if nets:
                islands.append({"kind": kind, "nets": dict(nets), "weights": dict(weights),
                                "cut_layer": cuts_layer, "box": body.bbox(),
                                "body": db.Region(body)})

        for body in (regions["diff"] - regions["tap"]).merged().each():
            add(SOURCE_DRAIN, body, "li", contacts.interacting(db.Region(body)), "li")

        resistors = regions["poly"].merged().interacting(regions["polyres"])
        gates = regions["poly"].merged().not_interacting(regions["polyres"])
        contacts_on_poly = contacts & regions["poly"]
        for body in resistors.each():
            add(RESISTOR, body, "li", contacts_on_poly.interacting(db.Region(body)), "li")
        for body in gates.each():
            add(GATE, body, "li", contacts_on_poly.interacting(db.Region(body)), "li")

        for body in regions["capm"].merged().each():
            plate = db.Region(body)
            nets = defaultdict(list)
            for cut in regions["via3_plate"].interacting(plate).each():
                nets[self.net_id("met4", cut)].append(cut)
            bottom = regions["met3"] & plate
            for piece in bottom.merged().each():
                nets[self.net_id("met3", piece)].append(piece)
            nets.pop(None, None)
            weights = {cluster: [1.0 / len(parts)] * len(parts) for cluster, parts in nets.items()}
            islands.append({"kind": PLATE, "nets": dict(nets), "weights": weights,
                            "cut_layer": "plate", "box": body.bbox(), "body": plate})

        # A device with every terminal on one net carries no current, and
        # neither does a gate over such diffusion only.
        live = db.Region()
        for island in islands:
            island["dummy"] = island["kind"] != GATE and len(island["nets"]) < 2
        for body in (regions["diff"] - regions["tap"]).merged().each():
            nets = {self.net_id("li", cut)
                    for cut in contacts.interacting(db.Region(body)).each()} - {None}
            if len(nets) > 1:
                live.insert(body)
        for island in islands:
            if island["kind"] == GATE:
                island["dummy"] = not island["body"].interacting(live).count()
        return islands

    def net_shapes(self, cluster):
        net = self.circuit.net_by_cluster_id(cluster)
        shapes = {}
        for name in (*METALS, *CUTS):
            region = self.l2n.shapes_of_net(net, self.regions[name], True)
            if not region.is_empty():
                shapes[name] = region
        return shapes


# ------------------------------------------------------------------------------
# Resistive grid of one net
# ------------------------------------------------------------------------------

def boxes(region):
    for piece in region.decompose_trapezoids_to_region().each():
        yield piece.bbox()


def refine(coordinates):
    coordinates = np.unique(np.asarray(coordinates, dtype=float))
    result = [coordinates[0]]
    for value in coordinates[1:]:
        gap = value - result[-1]
        steps = int(np.ceil(gap / STEP - 1e-9))
        result.extend(result[-1] + gap * np.arange(1, steps + 1) / steps)
    return np.array(result)


class Grid:
    """Finite-volume grid on the edges of every shape of a net, each metal a
    sheet and each cut a conductance between the sheets above and below."""

    def __init__(self, cell, shapes, extra):
        self.cell = cell
        dbu = cell.dbu
        xs, ys = [], []
        for region in [*shapes.values(), *extra]:
            for box in boxes(region):
                xs += [box.left * dbu, box.right * dbu]
                ys += [box.bottom * dbu, box.top * dbu]
        self.xs, self.ys = refine(xs), refine(ys)
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)
        shape = (len(self.dx), len(self.dy))

        self.index = {}
        count = 0
        for metal in METALS:
            if metal not in shapes:
                continue
            mask = self.mask(shapes[metal])
            ids = np.full(shape, -1)
            ids[mask] = np.arange(count, count + mask.sum())
            count += mask.sum()
            self.index[metal] = ids
        self.count = count

        rows, cols, values = [], [], []

        def link(a, b, g):
            rows.extend([a, b, a, b])
            cols.extend([a, b, b, a])
            values.extend([g, g, -g, -g])

        self.lateral = {}
        for metal, ids in self.index.items():
            sheet = METALS[metal][1]
            both = (ids[:-1, :] >= 0) & (ids[1:, :] >= 0)
            i, j = np.nonzero(both)
            gx = self.dy[j] / (sheet * (self.dx[i] + self.dx[i + 1]) / 2)
            link(ids[i, j], ids[i + 1, j], gx)
            both = (ids[:, :-1] >= 0) & (ids[:, 1:] >= 0)
            k, m = np.nonzero(both)
            gy = self.dx[k] / (sheet * (self.dy[m] + self.dy[m + 1]) / 2)
            link(ids[k, m], ids[k, m + 1], gy)
            self.lateral[metal] = ((i, j, gx), (k, m, gy))

        self.cuts = {}
        for name, (_, below, above, ohm, _) in CUTS.items():
            if name not in shapes or below not in self.index or above not in self.index:
                continue
            members = []
            for cut in shapes[name].merged().each():
                i, j = self.cells(db.Region(cut))
                area = self.dx[i] * self.dy[j]
                lower, upper = self.index[below][i, j], self.index[above][i, j]
                keep = (lower >= 0) & (upper >= 0)
                g = area[keep] / area.sum() / ohm
                link(lower[keep], upper[keep], g)
                box = cut.bbox()
                where = (box.center().x * dbu, box.center().y * dbu)
                members.append((lower[keep], upper[keep], g, where))
            self.cuts[name] = members

        flat = []
        for chunk in (rows, cols, values):
            flat.append(np.concatenate([np.atleast_1d(np.asarray(part, dtype=float))
                                        for part in chunk]) if chunk else np.zeros(0))
        self.matrix = coo_matrix((flat[2], (flat[0].astype(int), flat[1].astype(int))),
                                 shape=(count, count)).tocsc()

    def mask(self, region):
        mask = np.zeros((len(self.dx), len(self.dy)), dtype=bool)
        dbu = self.cell.dbu
        for box in boxes(region):
            i1, i2 = np.searchsorted(self.xs, [box.left * dbu - 1e-6, box.right * dbu - 1e-6])
            j1, j2 = np.searchsorted(self.ys, [box.bottom * dbu - 1e-6, box.top * dbu - 1e-6])
            mask[i1:i2, j1:j2] = True
        return mask

    def cells(self, region):
        return np.nonzero(self.mask(region))

    def spread(self, metal, region, current, vector):
        """Adds a current over the cells of a metal that a region covers, by area."""
        i, j = self.cells(region)
        ids = self.index[metal][i, j]
        keep = ids >= 0
        if not keep.any():
            raise ValueError(f"{self.cell.name}: a terminal has no {metal} over it")
        area = self.dx[i[keep]] * self.dy[j[keep]]
        np.add.at(vector, ids[keep], current * area / area.sum())

    def solve(self, injection):
        matrix = self.matrix.tolil()
        labels = connected_components(self.matrix, directed=False)[1]
        for component in np.unique(labels):
            members = np.nonzero(labels == component)[0]
            if abs(injection[members].sum()) > 1e-9 * max(1.0, np.abs(injection).sum()):
                raise ValueError(f"{self.cell.name}: a piece of a net has a terminal "
                                 "but no path to its feed")
            matrix[members[0], members[0]] += 1.0
        return splu(matrix.tocsc()).solve(injection)

    def worst(self, potential):
        """Largest current for each unit width of every metal, across any
        straight cut through a wire, and largest current of a cut."""
        wires = {}
        for metal, ((i, j, gx), (k, m, gy)) in self.lateral.items():
            ids = self.index[metal]
            flow_x = (potential[ids[i, j]] - potential[ids[i + 1, j]]) * gx
            flow_y = (potential[ids[k, m]] - potential[ids[k, m + 1]]) * gy
            value_x, line_x, run_x = self.across(i, j, flow_x, self.dy)
            value_y, line_y, run_y = self.across(m, k, flow_y, self.dx)
            if value_x >= value_y:
                wires[metal] = (value_x, self.xs[line_x + 1], self.centre(self.ys, run_x))
            else:
                wires[metal] = (value_y, self.centre(self.xs, run_y), self.ys[line_y + 1])
        vias = {}
        for name, members in self.cuts.items():
            worst = (0.0, 0.0, 0.0)
            for lower, upper, g, where in members:
                value = abs(np.sum((potential[lower] - potential[upper]) * g))
                if value > worst[0]:
                    worst = (value, *where)
            vias[name] = worst
        return wires, vias

    @staticmethod
    def centre(edges, run):
        return (edges[run[0]] + edges[run[1] + 1]) / 2

    @staticmethod
    def across(line, position, flow, width):
        """Cuts along one grid line: contiguous cells of one direction of
        flow, their current over their width."""
        worst = (0.0, 0, (0, 0))
        order = np.lexsort((position, line))
        line, position, flow = line[order], position[order], flow[order]
        start = 0
        for end in range(1, len(line) + 1):
            if end < len(line) and line[end] == line[end - 1] \
                    and position[end] == position[end - 1] + 1 \
                    and np.sign(flow[end]) == np.sign(flow[end - 1]):
                continue
            total = abs(flow[start:end].sum())
            span = width[position[start:end]].sum()
            if total / span > worst[0]:
                worst = (total / span, line[start], (position[start], position[end - 1]))
            start = end
        return worst


# ------------------------------------------------------------------------------
# Feeds and terminals of every net
# ------------------------------------------------------------------------------

def terminal_region(island, cluster):
    return db.Region([shape for shape in island["nets"][cluster]])


def plate_parts(cell, island, cluster):
    """A plate's terminal on one net: via3 cuts on met4 or the met3 under it."""
    shapes = db.Region(island["nets"][cluster])
    on_top = (shapes & cell.regions["via3_plate"]).count() > 0
    return ("met4" if on_top else "met3"), shapes


def leaf_table(path, currents):
    """Worst densities of every net of one leaf with a known current."""
    cell = Cell(path)
    port_current = {port: value for (name, port), value in currents.items() if name == cell.name}
    islands = [island for island in cell.islands if not island["dummy"]]

    by_net = defaultdict(list)
    for island in islands:
        for cluster in island["nets"]:
            by_net[cluster].append(island)

    # the class that carries each port's current, and how many islands share it
    carrier = {}
    for port, (cluster, _) in cell.ports.items():
        kinds = [island["kind"] for island in by_net.get(cluster, [])]
        if kinds:
            kind = min(kinds)
            carrier[cluster] = (port, kind, sum(1 for k in kinds if k == kind))

    rows = []
    for cluster, members in by_net.items():
        feeds = []
        if cluster in carrier:
            port, kind, _ = carrier[cluster]
            if port not in port_current:
                raise ValueError(f"{cell.name}: no simulated current for port {port}")
            sinks = [island for island in members if island["kind"] == kind]
            name = port
        else:
            for island in members:
                for other in island["nets"]:
                    if other in carrier and carrier[other][1] == island["kind"]:
                        port, _, share = carrier[other]
                        dc, rms = port_current[port]
                        feeds.append((island, dc / share, rms / share, port))
            if not feeds:
                continue
            sinks = [island for island in members if all(island is not feed[0] for feed in feeds)]
            name = "inner, fed from " + ", ".join(sorted({feed[3] for feed in feeds}))
        if not sinks:
            continue

        shapes = cell.net_shapes(cluster)
        pin = cell.regions.get(f"{cell.ports[name][1]}_pin") if cluster in carrier else None
        extra = [terminal_region(island, cluster) for island in members]
        if pin is not None:
            pin = pin & shapes[cell.ports[name][1]]
            extra.append(pin)
        grid = Grid(cell, shapes, extra)

        def inject(scale_feeds):
            vector = np.zeros(grid.count)
            if pin is not None:
                grid.spread(cell.ports[name][1], pin, 1.0, vector)
                total = 1.0
            else:
                total = 0.0
                for island, dc, rms, _ in feeds:
                    current = scale_feeds(dc, rms)
                    place(island, current, vector)
                    total += current
            weight = sum(sum(island["weights"][cluster]) for island in sinks)
            for island in sinks:
                place(island, -total, vector, weight)
            return vector

        def place(island, current, vector, weight=None):
            weights = island["weights"][cluster]
            weight = weight or sum(weights)
            for shape, share in zip(island["nets"][cluster], weights):
                metal = "li"
                if island["kind"] == PLATE:
                    metal, _ = plate_parts(cell, island, cluster)
                grid.spread(metal, db.Region(shape), current * share / weight, vector)

        if pin is not None:
            dc, rms = port_current[name]
            wires, vias = grid.worst(grid.solve(inject(None)))
            dc_wires = {k: (v[0] * abs(dc), *v[1:]) for k, v in wires.items()}
            rms_wires = {k: (v[0] * rms, *v[1:]) for k, v in wires.items()}
            dc_vias = {k: (v[0] * abs(dc), *v[1:]) for k, v in vias.items()}
        else:
            dc = sum(feed[1] for feed in feeds)
            rms = sum(feed[2] for feed in feeds)
            dc_wires, dc_vias = grid.worst(grid.solve(inject(lambda d, r: abs(d))))
            rms_wires, _ = grid.worst(grid.solve(inject(lambda d, r: r)))
        rows.append(summary(cell.name, name, dc, rms, dc_wires, rms_wires, dc_vias, shapes, cell))
    return rows


def summary(leaf, net, dc, rms, dc_wires, rms_wires, dc_vias, shapes, cell):
    def worst(values, column):
        best = ("", 0.0, 1.0, (0.0, 0.0))
        for layer, (value, x, y) in values.items():
            table = METALS if layer in METALS else CUTS
            limit = table[layer][column]
            if limit and value / limit > best[1] / best[2]:
                best = (layer, value, limit, (x, y))
        return best

    counts = {name: shapes[name].merged().count() for name in CUTS if name in shapes}
    return {
        "leaf": leaf, "net": net, "dc": abs(dc), "rms": rms,
        "dc_wire": worst(dc_wires, 2), "rms_wire": worst(rms_wires, 3),
        "dc_via": worst(dc_vias, 4), "cuts": counts,
    }


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def read_currents(path):
    """Worst instance of each port: DC magnitude and RMS, in A."""
    currents = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["cell"], row["port"])
            dc, rms = abs(float(row["dc_ma"])) * 1e-3, float(row["rms_ma"]) * 1e-3
            old = currents.get(key, (0.0, 0.0))
            currents[key] = (max(old[0], dc), max(old[1], rms))
    return currents


def cell_text(layer, value, limit, where, unit):
    if not layer:
        return "-"
    return (f"{value * 1e3:.2f} {unit} on {layer} at ({where[0]:.1f}, {where[1]:.1f}), "
            f"{100 * value * 1e3 / limit:.0f} %")


def merged(rows):
    """Nets of one name and feed in one row, the worst of each column kept."""
    groups = {}
    for row in rows:
        key = (row["leaf"], row["net"])
        if key not in groups:
            groups[key] = dict(row, count=1)
            continue
        group = groups[key]
        group["count"] += 1
        group["dc"], group["rms"] = max(group["dc"], row["dc"]), max(group["rms"], row["rms"])
        for column in ("dc_wire", "rms_wire", "dc_via"):
            layer, value, limit, _ = row[column]
            if layer and value / limit > group[column][1] / group[column][2]:
                group[column] = row[column]
    return list(groups.values())


def markdown(rows):
    lines = ["| Leaf | Net | DC (mA) | RMS (mA) | Worst DC wire | Worst RMS wire | Worst DC cut |",
             "|---|---|---|---|---|---|---|"]
    for row in merged(rows):
        net = row["net"] if row["count"] == 1 else f"{row['net']} (each of {row['count']})"
        lines.append(
            f"| {row['leaf']} | {net} | {row['dc'] * 1e3:.2f} | {row['rms'] * 1e3:.2f} | "
            f"{cell_text(*row['dc_wire'], 'mA/um')} | {cell_text(*row['rms_wire'], 'mA/um')} | "
            f"{cell_text(*row['dc_via'], 'mA')} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="current densities of drawn leaves")
    parser.add_argument("currents", type=Path, help="currents.csv of benches/leaf_currents.py")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)

    currents = read_currents(args.currents)
    rows, over = [], 0
    for path in args.gds:
        found = leaf_table(path, currents)
        if not found:
            print(f"current_density: {path} has no net with a known current", file=sys.stderr)
            return 1
        rows += found
    for row in rows:
        for key in ("dc_wire", "rms_wire", "dc_via"):
            layer, value, limit, _ = row[key]
            over += bool(layer) and value * 1e3 > limit
    print(markdown(rows))
    print(f"\n{over} figures over the technology LEF's limits")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
