#!/usr/bin/env python3
"""Licon count of every source, drain, gate and tap in the generated cells."""

import argparse
import sys

import klayout.db as db

from gdsfile import TECH, CheckError, load, table, template, um, write_report

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_TEXT = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_TEXT = (68, 5)
PSDM = (94, 20)

# report order of the node kinds
KINDS = ["ndiff", "pdiff", "gate", "tap"]


class Rules:
    def __init__(self, path):
        self.licon, self.space, self.enclosure, self.two, width, height = template(
            path,
            ("rules", "licon"), ("rules", "licon_space"), ("diff", "side_enclosure"),
            ("diff", "two_contacts"), ("pad", "width"), ("pad", "height"),
        )
        self.pad = (width, height)
        self.pitch = self.licon + self.space


class Node:
    def __init__(self, kind, box, licons, fits, height, channels, net):
        self.kind = kind
        self.box = box
        self.licons = licons
        self.fits = fits
        self.height = height
        self.channels = channels
        self.net = net
        self.reason = ""
        self.status = "ok"

    def key(self):
        return (KINDS.index(self.kind), self.box.left, self.box.bottom, self.box.right, self.box.top)


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def net_finder(layout, top):
    """Names of the li1 nets, from the pin labels on li1 and met1."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, layer in (("li1", LI1), ("mcon", MCON), ("met1", MET1)):
        layers[name] = extractor.make_layer(layout.layer(*layer), name)
    li1_text = extractor.make_text_layer(layout.layer(*LI1_TEXT), "li1_text")
    met1_text = extractor.make_text_layer(layout.layer(*MET1_TEXT), "met1_text")
    for name in layers:
        extractor.connect(layers[name])
    extractor.connect(layers["li1"], layers["mcon"])
    extractor.connect(layers["mcon"], layers["met1"])
    extractor.connect(layers["li1"], li1_text)
    extractor.connect(layers["met1"], met1_text)
    extractor.extract_netlist()

    def name_at(point):
        net = extractor.probe_net(layers["li1"], point)
        if net is None or not net.name:
            return None
        return net.name

    return name_at


def column_room(region, licon, rules):
    """Licons that fit in the column of this licon, and the diffusion height there."""
    if not (db.Region(licon.enlarged(rules.enclosure, rules.enclosure)) - region).is_empty():
        return 0, 0
    margin = rules.licon // 2 + rules.enclosure
    x = licon.center().x
    y = licon.center().y
    box = region.bbox()
    line = db.Region(db.Box(x - 1, box.bottom, x + 1, box.top))
    eroded = region.sized(-margin, -rules.enclosure, 2) & line
    for piece in eroded.each():
        if piece.bbox().bottom <= y <= piece.bbox().top:
            span = piece.bbox().height()
            return (span + rules.space) // rules.pitch, span + 2 * rules.enclosure
    return 0, 0


def node_net(licons, name_at):
    names = sorted({name_at(db.Point(b.center().x, b.center().y)) or "internal" for b in licons})
    return "/".join(names) if names else "-"


def check_cell(path, rules):
    layout, top = load(path)
    diff = shapes(layout, top, DIFF)
    tap = shapes(layout, top, TAP)
    poly = shapes(layout, top, POLY)
    li1 = shapes(layout, top, LI1)
    psdm = shapes(layout, top, PSDM)
    licons = shapes(layout, top, LICON)
    name_at = net_finder(layout, top)

    channels = diff & poly
    tied = licons.inside(li1)
    nodes = []
    errors = []

    # licons that tie nothing
    for licon in licons.outside(li1).each():
        errors.append(f"licon at ({um(licon.bbox().center().x)}, {um(licon.bbox().center().y)}) is not covered by li1")
    placed = licons.inside(diff) + licons.inside(poly) + licons.inside(tap)
    for licon in (licons - placed).each():
        errors.append(f"licon at ({um(licon.bbox().center().x)}, {um(licon.bbox().center().y)}) lies on no diffusion, poly or tap")

    # sources and drains
    for polygon in (diff - poly).each():
        region = db.Region(polygon)
        kind = "pdiff" if not (region & psdm).is_empty() else "ndiff"
        inside = [b.bbox() for b in tied.inside(region).each()]
        fits, height = 0, 0
        if inside:
            fits, height = column_room(region, inside[0], rules)
        touching = channels.interacting(region).count()
        nodes.append(Node(kind, polygon.bbox(), len(inside), fits, height, touching, node_net(inside, name_at)))

    # gates, each with its pad
    for polygon in poly.each():
        region = db.Region(polygon)
        inside = [b.bbox() for b in tied.inside(region).each()]
        touching = channels.interacting(region).count()
        nodes.append(Node("gate", polygon.bbox(), len(inside), 1, 0, touching, node_net(inside, name_at)))

    # taps, whose licons follow licon.7 rather than the diffusion enclosure
    for polygon in tap.each():
        region = db.Region(polygon)
        inside = [b.bbox() for b in tied.inside(region).each()]
        nodes.append(Node("tap", polygon.bbox(), len(inside), 1, 0, 0, node_net(inside, name_at)))

    for node in nodes:
        judge(node, rules)
    nodes.sort(key=Node.key)
    return top.name, nodes, errors


def judge(node, rules):
    if node.kind == "gate":
        if node.licons == 0:
            node.status = "error"
            node.reason = "no licon, so the gate is floating"
        elif node.licons == 1:
            node.status = "single"
            node.reason = f"a gate pad ({um(rules.pad[0])} by {um(rules.pad[1])} um) holds one licon"
        return

    if node.licons == 0:
        if node.kind != "tap" and node.channels >= 2:
            node.status = "series"
        else:
            node.status = "error"
            node.reason = "no licon on a diffusion that only li1 can reach"
        return
    if node.licons > 1:
        return
    if node.kind == "tap":
        node.status = "single"
        node.reason = "a tap on one licon"
    elif node.fits == 0:
        node.status = "error"
        node.reason = f"the licon lacks {um(rules.enclosure)} um of diffusion around it"
    elif node.fits >= 2:
        node.status = "fail"
        node.reason = f"{um(node.height)} um of diffusion holds {node.fits} licons, and one is drawn"
    else:
        node.status = "single"
        node.reason = f"the schematic's width gives a {um(node.height)} um finger, and two licons need {um(rules.two)} um"


def outcome(nodes, errors):
    if errors or any(n.status == "error" for n in nodes):
        return "ERROR"
    if any(n.status == "fail" for n in nodes):
        return "FAIL"
    return "PASS"


def report(results, rules):
    summary = [["cell", "contacted", "on one licon", "series", "gates", "taps", "result"]]
    listed = [["cell", "kind", "net", "at", "licons", "reason"]]
    for name, nodes, errors in results:
        if nodes is None:
            summary.append([name] + ["not checked"] * 5 + ["ERROR"])
            continue
        diffusion = [n for n in nodes if n.kind in ("ndiff", "pdiff") and n.status != "series"]
        summary.append([
            name,
            str(len(diffusion)),
            str(sum(1 for n in diffusion if n.licons == 1)),
            str(sum(1 for n in nodes if n.status == "series")),
            str(sum(1 for n in nodes if n.kind == "gate")),
            str(sum(1 for n in nodes if n.kind == "tap")),
            outcome(nodes, errors),
        ])
        for node in nodes:
            if node.status in ("single", "fail", "error"):
                centre = node.box.center()
                listed.append([name, node.kind, node.net, f"({um(centre.x)}, {um(centre.y)})", str(node.licons), node.reason])
        for message in errors:
            listed.append([name, "licon", "-", "-", "-", message])

    lines = [
        "Generated by checks/contacts.py",
        "Licons tying each source or drain, gate and tap to li1, counted where li1 covers them.",
        f"Two licons in a column need {um(rules.two)} um of diffusion at {um(rules.pitch)} um pitch. "
        "A finger is its device's width in the schematic or a fold of it, which LVS holds.",
        "A series diffusion joins two gates and needs no licon.",
        "",
    ]
    lines += table(summary)
    lines += ["", "Nodes on fewer than two licons (at: centre of the node in um)", ""]
    lines += table(listed)
    return "\n".join(lines) + "\n"


def node_list(results):
    lines = []
    for name, nodes, _ in results:
        for node in nodes or []:
            box = node.box
            lines.append("\t".join([name, node.kind, node.net, um(box.left), um(box.bottom), um(box.right), um(box.top), str(node.licons), node.status]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Count the licons of every node of the generated cells.")
    parser.add_argument("--report", help="report file to write")
    parser.add_argument("--list", action="store_true", help="print every node, tab separated, instead of the report")
    parser.add_argument("--tech", default=TECH, help="template with the licon rules")
    parser.add_argument("gds", nargs="+", help="cell GDS files")
    args = parser.parse_args()

    try:
        rules = Rules(args.tech)
    except CheckError as error:
        print(f"contacts: {error}", file=sys.stderr)
        return 2

    results = []
    unread = []
    for path in args.gds:
        try:
            results.append(check_cell(path, rules))
        except CheckError as error:
            unread.append(f"{path}: {error}")
            results.append((path, None, []))

    write_report(args.report, node_list(results) if args.list else report(results, rules))

    for message in unread:
        print(f"contacts: {message}", file=sys.stderr)
    outcomes = [outcome(nodes, errors) for _, nodes, errors in results if nodes is not None]
    if unread or "ERROR" in outcomes:
        return 2
    return 1 if "FAIL" in outcomes else 0


if __name__ == "__main__":
    sys.exit(main())
