#!/usr/bin/env python3

import argparse
import os
import sys

# one BLAS thread, since the machine's cores are shared with the simulators
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import klayout.pex as pex  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from layout_rules import RuleError, read_top  # noqa: E402

LIMIT = 1.0
TAILS = [("core_i", "vbn_i"), ("core_q", "vbn_q")]
PIN = "vss"

# SG13G2 GDS numbers, with labels as texts of datatype 25 on a metal's number
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25
STACK = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# sheet (ohm/sq) and cut (ohm) resistances of the kit's Magic extraction deck, ngspice style,
# typical and high-end sections
SHEET = {
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
                "TopMetal1": 0.018, "TopMetal2": 0.011},
    "worst": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
              "TopMetal1": 0.021, "TopMetal2": 0.015},
}
CUT = {
    "typical": {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1},
    "worst": {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2},
}
# drawn cut sizes (um), since klayout.pex takes a via's resistance per area
CUT_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}


class ResistanceError(RuleError):
    pass


def read_layout(path):
    layout, top = read_top(path)
    top.flatten(True)
    return layout, top


class Nets:
    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {name: self.l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in STACK}
        for name in STACK:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

        self.labels = []
        for name in METALS:
            index = layout.find_layer(LAYERS[name][0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    self.labels.append((shape.text.string, name, shape.text.trans.disp))

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))

    def shapes(self, net, name):
        return self.l2n.shapes_of_net(net, self.layers[name], True)

    def labelled(self, text):
        found = []
        for string, name, point in self.labels:
            if string != text:
                continue
            net = self.l2n.probe_net(self.layers[name], db.DPoint(point.x * self.dbu, point.y * self.dbu))
            if net is None:
                raise ResistanceError(f"label {text} at {where(point, self.dbu)} sits on no {name}")
            found.append((name, point, net))
        if not found:
            raise ResistanceError(f"no {text} label")
        return found


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def tail_sources(nets, gate_label, pin_net):
    """Contacts on pin_net in the source and drain areas of every transistor gated by gate_label."""
    active, poly = nets.region("Activ"), nets.region("GatPoly")
    channels = db.Region()
    for _, _, net in nets.labelled(gate_label):
        channels += active & nets.shapes(net, "GatPoly")
    if channels.is_empty():
        raise ResistanceError(f"no transistor gate on {gate_label}")
    diffusion = (active - poly).interacting(channels)
    return nets.shapes(pin_net, "Cont") & diffusion


def technology(values):
    tech = pex.RExtractorTech()
    ids = {name: index for index, name in enumerate(STACK)}
    for name, sheet in SHEET[values].items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = ids[name], sheet
        tech.add_conductor(conductor)
    for index, name in enumerate(STACK):
        if name not in CUT[values]:
            continue
        cut = pex.RExtractorTechVia()
        cut.cut_layer, cut.bottom_conductor, cut.top_conductor = ids[name], ids[STACK[index - 1]], ids[STACK[index + 1]]
        cut.resistance = CUT[values][name] * CUT_SIZE[name] ** 2
        cut.merge_distance = 0.0
        tech.add_via(cut)
    return tech, ids


def nodal(network):
    """Merged node of every network node by object id, and the dense conductance matrix."""
    index = {node.object_id(): number for number, node in enumerate(network.each_node())}

    # square counting joins ports on one conductor segment with 0 ohm, so such nodes are merged
    parent = list(range(len(index)))

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    elements = []
    for element in network.each_element():
        a, b = index[element.a().object_id()], index[element.b().object_id()]
        if element.resistance() <= 0:
            parent[root(a)] = root(b)
        else:
            elements.append((a, b, 1.0 / element.resistance()))
    merged = {}
    for node in range(len(index)):
        merged.setdefault(root(node), len(merged))
    size = len(merged)
    first = numpy.array([merged[root(a)] for a, _, _ in elements], dtype=int)
    second = numpy.array([merged[root(b)] for _, b, _ in elements], dtype=int)
    conductance = numpy.array([g for _, _, g in elements])

    # dense, because the networks stay a few thousand nodes
    matrix = numpy.zeros((size, size))
    numpy.add.at(matrix, (first, first), conductance)
    numpy.add.at(matrix, (second, second), conductance)
    numpy.add.at(matrix, (first, second), -conductance)
    numpy.add.at(matrix, (second, first), -conductance)
    return {identity: merged[root(number)] for identity, number in index.items()}, matrix


def solve(network):
    """Highest source voltage per ampere, with the current shared evenly by the sources and the pin at 0 V."""
    node_of, matrix = nodal(network)
    sources, pin = [], None
    for node in network.each_node():
        if node.type() == pex.RNode.PolygonPort:
            sources.append(node_of[node.object_id()])
        elif node.type() == pex.RNode.VertexPort:
            pin = node_of[node.object_id()]
    if pin is None or not sources:
        raise ResistanceError("the resistor network lost its pin or its sources")

    size = matrix.shape[0]
    sources = numpy.array(sources, dtype=int)
    current = numpy.zeros(size)
    numpy.add.at(current, sources, 1.0 / len(sources))
    keep = numpy.array([node for node in range(size) if node != pin], dtype=int)
    voltage = numpy.zeros(size)
    if keep.size:
        try:
            voltage[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
        except numpy.linalg.LinAlgError:
            raise ResistanceError("some sources have no path to the pin") from None
    if not numpy.all(numpy.isfinite(voltage)):
        raise ResistanceError("some sources have no path to the pin")
    return float(voltage[sources].max())


def return_resistance(nets, gate_label, values):
    tech, ids = technology(values)
    best = None
    for name, point, net in nets.labelled(PIN):
        sources = tail_sources(nets, gate_label, net)
        if sources.is_empty():
            continue
        geometry = {ids[layer]: nets.shapes(net, layer) for layer in SHEET[values]}
        geometry.update({ids[layer]: nets.shapes(net, layer) for layer in CUT[values]})
        network = pex.RNetExtractor(nets.dbu).extract(tech, geometry, {ids[name]: [point]},
                                                      {ids["Metal1"]: list(sources.each())})
        resistance = solve(network)
        if best is None or resistance < best[0]:
            best = (resistance, name, point, sources.count())
    if best is None:
        raise ResistanceError(f"no {PIN} pin reaches the source of the transistor on {gate_label}")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout_resistance.py",
                                     description="DC resistance from each core tail's source to its nearest vss pin")
    parser.add_argument("gds")
    parser.add_argument("--values", choices=sorted(SHEET), default="typical",
                        help="sheet and cut resistances of the kit's Magic extraction deck")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest resistance passed (ohm)")
    arguments = parser.parse_args(argv)
    try:
        layout, top = read_layout(arguments.gds)
        nets = Nets(layout, top)
        results = [(core, return_resistance(nets, gate, arguments.values)) for core, gate in TAILS]
    except RuleError as error:
        print(f"layout_resistance.py: {error}", file=sys.stderr)
        return 2

    failed = 0
    for core, (resistance, name, point, contacts) in results:
        print(f"{core}_pin = {where(point, layout.dbu)} on {name}, {contacts} source contacts")
        print(f"{core}_return_ohm = {resistance:.3f}")
        if resistance > arguments.limit:
            print(f"{core}: return above {arguments.limit:g} ohm ({arguments.values} values)")
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
