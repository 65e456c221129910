#!/usr/bin/env python3

import argparse
import os
import re
import runpy
import sys
import tempfile

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import klayout.db as db  # noqa: E402
import klayout.pex as pex  # noqa: E402
import numpy  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import layout_resistance as resistance  # noqa: E402

# metals rise by 3500 ppm/K (SG13G2 Process Specification, sections 2.13 and 2.14), applied to the
# cuts as well, from 27 C to the slow corner's 125 C
HOT_SCALE = 1 + 3500e-6 * (125 - 27)


def drawing():
    """Coordinates of the drawing, from a rerun of the layout script into a scratch file."""
    with tempfile.TemporaryDirectory(dir=os.environ.get("TMPDIR")) as folder:
        argv = sys.argv
        sys.argv = ["qvco.py", os.path.join(folder, "qvco.gds")]
        try:
            return runpy.run_path(os.path.join(ROOT, "layout", "qvco.py"))
        finally:
            sys.argv = argv


class Paths:
    def __init__(self, gds, values):
        layout, top = resistance.read_layout(gds)
        self.nets = resistance.Nets(layout, top)
        self.dbu = layout.dbu
        self.values = values
        self.tech, self.ids = resistance.technology(values)
        active, self.poly = self.nets.region("Activ"), self.nets.region("GatPoly")
        self.diffusion = active - self.poly
        self.vmim = db.Region(top.begin_shapes_rec(layout.layer(129, 0)))
        self.mim = db.Region(top.begin_shapes_rec(layout.layer(36, 0)))

    def box(self, x1, y1, x2, y2):
        return db.Region(db.Box(round(min(x1, x2) / self.dbu), round(min(y1, y2) / self.dbu),
                                round(max(x1, x2) / self.dbu), round(max(y1, y2) / self.dbu)))

    def net_at(self, layer, x, y):
        net = self.nets.l2n.probe_net(self.nets.layers[layer], db.DPoint(x, y))
        if net is None:
            raise resistance.ResistanceError(f"no {layer} at ({x:.3f}, {y:.3f})")
        return net

    def contacts(self, net, region):
        return self.nets.shapes(net, "Cont") & self.diffusion & region

    def gate_contacts(self, net):
        return self.nets.shapes(net, "Cont") & self.poly

    def plate(self, which, region):
        # top plate: the Vmim cuts on TopMetal1; bottom plate: the MIM area on Metal5
        return ("TopMetal1", self.vmim & region) if which == "top" else ("Metal5", self.mim & region)

    def between(self, net, first, second):
        """Mean voltage difference per ampere, fed evenly into the polygons of first and drawn
        evenly from those of second."""
        layers = list(resistance.SHEET[self.values]) + list(resistance.CUT[self.values])
        geometry = {self.ids[name]: self.nets.shapes(net, name) for name in layers}
        polygons, groups = {}, []
        for name, region in (first, second):
            if region.is_empty():
                raise resistance.ResistanceError(f"an end of a path has no {name}")
            members = polygons.setdefault(self.ids[name], [])
            groups.append((self.ids[name], len(members), len(members) + region.count()))
            members.extend(region.each())
        network = pex.RNetExtractor(self.dbu).extract(self.tech, geometry, {}, polygons)

        node_of, matrix = resistance.nodal(network)
        port = {}
        for node in network.each_node():
            if node.type() == pex.RNode.PolygonPort:
                port[node.object_id()] = (node_of[node.object_id()], node.layer(), node.port_index())
        ends = []
        for layer, start, stop in groups:
            ends.append([node for node, name, number in port.values() if name == layer and start <= number < stop])
        if not ends[0] or not ends[1]:
            raise resistance.ResistanceError("an end of a path lost its ports")
        size = matrix.shape[0]
        current = numpy.zeros(size)
        numpy.add.at(current, ends[0], 1.0 / len(ends[0]))
        numpy.add.at(current, ends[1], -1.0 / len(ends[1]))
        ground = ends[1][0]
        keep = [node for node in range(size) if node != ground]
        voltage = numpy.zeros(size)
        voltage[keep] = numpy.linalg.solve(matrix[numpy.ix_(keep, keep)], current[keep])
        return float(voltage[ends[0]].mean() - voltage[ends[1]].mean())


def measure_paths(gds, values):
    g = drawing()
    paths = Paths(gds, values)
    gap = g["gap"]
    rows = {name: g[name] for name in ("row_msw", "row_mcp", "row_mcp_upper", "row_mxc", "row_tail")}
    x1, x2 = g["x1"], g["x2"]
    cc, cbank = g["cc"], g["cbank"]
    centre_of = {"tp": g["tp_centre"], "tn": g["tn_centre"]}
    labels = {text: point for text, _, point in paths.nets.labels}
    results = []

    for side in "iq":
        def place(x1_, y1_, x2_, y2_):
            if side == "i":
                return paths.box(gap + x1_, y1_, gap + x2_, y2_)
            return paths.box(-gap - x1_, y1_, -gap - x2_, y2_)

        def point(x, y):
            return (gap + x, y) if side == "i" else (-gap - x, y)

        for tank in ("tp", "tn"):
            node = f"{side}_{tank}"
            net = paths.nets.labelled(node)[0][2]
            label = labels[node]
            port = ("TopMetal2", db.Region(db.Box(label.x - 1500, label.y - 1500, label.x + 1500, label.y + 1500)))
            core = place(x1 - 1, rows["row_mxc"].y - 0.5, x2 + 1, rows["row_msw"].y + 2.5)
            results.append((f"{node}_core", node, f"{node}_core",
                            paths.between(net, ("Metal1", paths.contacts(net, core)), port)))
            centre = centre_of[tank]
            cc_region = place(centre - cc["w"] / 2, g["cc_y"], centre + cc["w"] / 2, g["cc_y"] + cc["l"])
            results.append((f"{node}_cc", node, f"{node}_cc", paths.between(net, paths.plate("top", cc_region), port)))
            for unit in range(len(g["BANK_UNITS"])):
                y = g["bank_y"] + unit * g["unit_pitch"]
                unit_region = place(centre - cbank["w"] / 2, y, centre + cbank["w"] / 2, y + cbank["l"])
                which, cap = ("top", "ca") if tank == "tp" else ("bottom", "cb")
                results.append((f"{node}_{cap}{unit}", node, f"{node}_{cap}{unit}",
                                paths.between(net, paths.plate(which, unit_region), port)))
            cfix = g["cfix"]
            fix_region = place(g["tp_centre"] - cfix["w"] / 2, g["fix_y"], g["tp_centre"] + cfix["w"] / 2,
                               g["fix_y"] + cfix["l"])
            results.append((f"{node}_fix", node, f"{node}_fix",
                            paths.between(net, paths.plate("top" if tank == "tp" else "bottom", fix_region), port)))

        bank = f"xosc_{side}_xbank"
        for unit, row in enumerate(g["unit_rows"]):
            y = g["bank_y"] + unit * g["unit_pitch"]
            for net_name, tank, which, stripe in (("a", "tp", "bottom", 0.66), ("b", "tn", "top", 0.15)):
                name = f"{net_name}{unit}"
                net = paths.net_at("Metal2", *point(g["switch_x"] + stripe, row.tracks[name]))
                switch = paths.contacts(net, place(g["switch_x"] - 1, row.y - 0.1,
                                                   g["switch_x"] + g["switch_width"] + 1, row.y + 2.1))
                centre = centre_of[tank]
                unit_region = place(centre - cbank["w"] / 2, y, centre + cbank["w"] / 2, y + cbank["l"])
                results.append((f"{side}_{name}", f"{bank}_{name}", f"{bank}_{name}_switch",
                                paths.between(net, ("Metal1", switch), paths.plate(which, unit_region))))

        varactor = f"xosc_{side}_xvaractor"
        for gate, tank in (("gp", "tp"), ("gn", "tn")):
            track = next(row.gate_tracks[gate] for row in g["var_rows"] if gate in row.gate_tracks)
            net = paths.net_at("Metal2", *point(g["var_x"] + 1.0, track))
            centre = centre_of[tank]
            cc_region = place(centre - cc["w"] / 2, g["cc_y"], centre + cc["w"] / 2, g["cc_y"] + cc["l"])
            results.append((f"{side}_{gate}", f"{varactor}_{gate}_cc", f"{varactor}_{gate}",
                            paths.between(net, ("Metal1", paths.gate_contacts(net)), paths.plate("bottom", cc_region))))

        core = f"xosc_{side}_xcore"
        msw, mcp, upper = rows["row_msw"], rows["row_mcp"], rows["row_mcp_upper"]
        for source in ("sp", "sn"):
            net = paths.net_at("Metal2", *point(x1 + 0.2, msw.tracks[source]))
            first = paths.contacts(net, place(x1 - 1, msw.y - 0.1, x2 + 1, msw.y + 2.1))
            second = paths.contacts(net, place(x1 - 16, mcp.y - 0.1, x2 + 1, upper.y + 2.1))
            results.append((f"{side}_{source}", f"{core}_{source}_msw", f"{core}_{source}",
                            paths.between(net, ("Metal1", first), ("Metal1", second))))
        tail = rows["row_tail"]
        net = paths.net_at("Metal2", *point(x1 + 0.2, tail.tracks["tail"]))
        first = paths.contacts(net, place(x1 - 16, mcp.y - 0.1, x2 + 1, rows["row_mxc"].y + 1.1))
        second = paths.contacts(net, place(x1 - 1, tail.y - 0.1, x2 + 2, tail.y + 5.1))
        results.append((f"{side}_tail", f"{core}_tail_mcp", f"{core}_tail",
                        paths.between(net, ("Metal1", first), ("Metal1", second))))

    returns = {core[-1]: resistance.return_resistance(paths.nets, gate, values)[0] for core, gate in resistance.TAILS}
    for side in "iq":
        results.append((f"{side}_return", f"vss_tail_{side}", "vss", returns[side]))
    return results


# the terminals that each estimated resistor moves off a net, by device name and port position
def rename(fields):
    match = re.match(r"xosc_([iq])_(xcore|xvaractor|xbank|xcfix)_?(\S*)$", fields[0])
    if not match:
        return fields
    side, block, device = match.groups()
    fields = list(fields)
    if block == "xcore":
        if device in ("xmsw_p", "xmsw_n", "xmxc_p", "xmxc_n"):
            fields[1] += "_core"
            fields[2] += "_core"
            fields[3] += "_msw" if device.startswith("xmsw") else "_mcp"
        elif device.startswith("xmcp"):
            fields[3] += "_mcp"
        elif device == "xmtail":
            fields[3] = f"vss_tail_{side}"
    elif block == "xvaractor" and device in ("xcc_p", "xcc_n"):
        fields[1] += "_cc"
        fields[2] += "_cc"
    elif block == "xbank":
        unit = device[-1]
        if device.startswith("xca"):
            fields[1] = f"{side}_tp_ca{unit}"
        elif device.startswith("xcb"):
            fields[2] = f"{side}_tn_cb{unit}"
        elif device.startswith("xmsw"):
            fields[1] += "_switch"
            fields[3] += "_switch"
        elif device.startswith(("xra", "xrb")):
            fields[1] += "_switch"
    elif block == "xcfix":
        fields[1] += "_fix"
        fields[2] += "_fix"
    return fields


def write_netlist(source, target, results, scale, gds):
    lines = open(source).read().splitlines()
    if not any(line.lower().startswith(".ends") for line in lines):
        raise resistance.ResistanceError(f"{source} holds no subcircuit")
    out = [f"* written by scripts/wiring_estimate.py from {source} and {gds}: the estimated wiring",
           f"* resistance of each path, {scale:.3f} times its 27 C value for 125 C"]
    for line in lines:
        fields = line.split()
        out.append(" ".join(rename(fields)) if fields and fields[0].startswith("xosc_") else line)
    ends = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
    resistors = [f"rwire_{name} {a} {b} {value * scale:.4g}" for name, a, b, value in results]
    out[ends:ends] = ["* wiring resistance, estimated from the drawing"] + resistors
    with open(target, "w") as handle:
        handle.write("\n".join(out) + "\n")


def startup_figures(folder):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import post
    os.environ["SIGNOFF_DIR"] = folder
    name = "startup7v1.2.txt"
    t90 = post.start_time_ns(name)
    t, signals = post.load(name, post.START_STOP)
    window = post.last(post.START_STOP, 4e-9)
    swing = min(2 * post.measure.amplitude(t, signals[output], window, floor=post.OUTPUT_FLOOR)
                for output in ("out_i", "out_q"))
    tank = min(2 * post.measure.amplitude(t, signals[output], window, floor=post.TANK_FLOOR)
               for output in ("tank_i", "tank_q"))
    return [("t90_ns", t90), ("swing_vpp", swing), ("tank_vpp", tank)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wiring_estimate.py",
                                     description="series resistance of qvco's current paths, and a netlist with it")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="measure build/qvco.gds and write the netlist with the resistors")
    write.add_argument("gds")
    write.add_argument("extracted")
    write.add_argument("output")
    write.add_argument("--values", choices=sorted(resistance.SHEET), default="typical")
    write.add_argument("--scale", type=float, default=HOT_SCALE)
    commands.add_parser("startup", help="t90 and final swing of the run in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "startup":
            for name, value in startup_figures(os.environ.get("SIGNOFF_DIR", ".")):
                print(f"{name} = {value:.5g}")
            return 0
        results = measure_paths(arguments.gds, arguments.values)
        write_netlist(arguments.extracted, arguments.output, results, arguments.scale, arguments.gds)
    except (resistance.RuleError, OSError) as error:
        print(f"wiring_estimate.py: {error}", file=sys.stderr)
        return 2
    for name, _, _, value in results:
        print(f"{name}_ohm = {value:.3f}")
    print(f"wrote {arguments.output}, {len(results)} resistors at {arguments.scale:.3f} times")
    return 0


if __name__ == "__main__":
    sys.exit(main())
