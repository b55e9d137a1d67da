"""Draws hesfir_tr, the tap's z^-1 multiplier cell, into build/layout/hesfir_tr.gds (--png also renders doc/layout.png)."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "hesfir_tr.gds"
PNG = ROOT / "doc" / "layout.png"

# sky130 layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met2_label": (69, 5), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# rows and the channel, in um
GATE_PAD_Y = 0.33      # gate contacts in one line above the row, clear of every diffusion
STUB = 0.26            # met1 stub width, which also encloses mcon and via
STUB_PITCH = 0.40      # stubs never closer than this, so the row's pitch follows from it
STRIP_GAP = 0.30
WELL_GAP = 0.60        # nwell encloses pdiff by 0.2 and keeps 0.4 from ndiff
TAP_EVERY = 10.0
TRACK_Y0 = 1.20
TRACK_PITCH = 0.50
TRACK_WIDTH = 0.30

MIM_SIDE = 22.2


def nm(value):
    return int(round(value * 200)) * 5


def box(x0, y0, x1, y1):
    return db.Box(nm(x0), nm(y0), nm(x1), nm(y1))


# device strips
# A strip is one diffusion: contacts ("c", net), gates ("g", net, l), uncontacted joints ("j",)
# between two gates and bare ends ("e",).

def strip(kind, w, *elements, lvt=False):
    return {"kind": kind, "w": w, "elements": list(elements), "lvt": lvt}


def c(net):
    return ("c", net)


def g(net, length=0.15):
    return ("g", net, length)


J = ("j",)
BARE = ("e",)


def mos(kind, drain, gate, source, w, length=0.15, lvt=False):
    return strip(kind, w, c(drain), g(gate, length), c(source), lvt=lvt)


def fingers(kind, drain, gate, source, w, length, count):
    """One device as `count` parallel fingers on one diffusion; LVS merges them back to w."""
    elements = [c(source)]
    for index in range(count):
        elements += [g(gate, length), c(drain if index % 2 == 0 else source)]
    return strip(kind, w / count, *elements)


# local gates, as the schematic's tr_* cells

def inv(a, y, vdd="VDD", vss="VSS"):
    return [mos("p", y, a, vdd, 0.84)], [mos("n", y, a, vss, 0.42)]


def nand2(a, b, y, wp=0.84, wn=0.64):
    return ([strip("p", wp, c(y), g(a), c("VDD"), g(b), c(y))],
            [strip("n", wn, c(y), g(a), J, g(b), c("VSS"))])


def nand3(a, b, cin, y):
    return ([strip("p", 0.84, c(y), g(a), c("VDD"), g(b), c(y), g(cin), c("VDD"))],
            [strip("n", 0.84, c(y), g(a), J, g(b), J, g(cin), c("VSS"))])


def nor2(a, b, y, wp=1.26, wn=0.42):
    return ([strip("p", wp, c("VDD"), g(a), J, g(b), c(y))],
            [strip("n", wn, c(y), g(a), c("VSS"), g(b), c(y))])


def section(*gates):
    """Collects gates' PMOS and NMOS strips into one P group and one N group."""
    pmos, nmos = [], []
    for p_strips, n_strips in gates:
        pmos += p_strips
        nmos += n_strips
    return [("p", pmos), ("n", nmos)]


# plate
# The core's first plate and any later hesfir_plate cell are drawn by this one function.

def plate(prefix, ports):
    """Strips of one plate and the name of its plate node; ports maps the plate's port names to nets."""
    net = dict(ports)
    for inner in ("PL", "CPL", "RPL", "CSELN", "RSELN", "SNSN"):
        net[inner] = prefix + inner
    pmos = [
        mos("p", net["PL"], net["PRE_N"], "VDD", 3.0),
        mos("p", net["CPL"], net["CSELN"], net["CP"], 0.84),
        mos("p", net["RPL"], net["RSELN"], net["RP"], 1.68),
        mos("p", net["SENSE"], net["SNSN"], net["PL"], 6.72, 0.18),
        mos("p", net["CSELN"], net["CSEL"], "VDD", 0.84),
        mos("p", net["RSELN"], net["RSEL"], "VDD", 0.84),
        mos("p", net["SNSN"], net["SNS"], "VDD", 0.84),
    ]
    nmos = [
        mos("n", net["PL"], net["CPL"], net["DC"], 1.0),
        mos("n", net["PL"], net["RPL"], net["DR"], 4.0),
        mos("n", net["CPL"], net["CSEL"], net["CP"], 0.42),
        mos("n", net["CPL"], net["CSELN"], "VSS", 0.42),
        mos("n", net["RPL"], net["RSEL"], net["RP"], 0.84),
        mos("n", net["RPL"], net["RSELN"], "VSS", 0.42),
        mos("n", net["SENSE"], net["SNS"], net["PL"], 3.36),
        mos("n", net["CSELN"], net["CSEL"], "VSS", 0.42),
        mos("n", net["RSELN"], net["RSEL"], "VSS", 0.42),
        mos("n", net["SNSN"], net["SNS"], "VSS", 0.42),
    ]
    return [("p", pmos), ("n", nmos)], net["PL"]


# branch units
# Capture units sit at slots 2, 5, 10 and 13 of 14, so both branches are spread evenly over the row.

CAPTURE_SLOTS = (2, 5, 10, 13)


def unit(drain, cascode_gate):
    return strip("n", 1.5, c("VSS"), g("VBN", 4.0), J, g(cascode_gate, 1.0), c(drain))


def dummy():
    return strip("n", 1.5, c("VSS"), g("VSS", 4.0), c("VSS"), g("VSS", 1.0), c("VSS"))


def branch_row():
    strips = [dummy()]
    capture = 0
    for slot in range(1, 15):
        if slot in CAPTURE_SLOTS:
            capture += 1
            strips.append(unit("DC", "CGB" if capture == 4 else "CGA"))
        else:
            strips.append(unit("DR", "RG"))
    strips.append(dummy())
    return [("n", strips)]


# floorplan, left to right

PLATE_PORTS = {name: name for name in ("VDD", "VSS", "DC", "DR", "SENSE", "CP", "RP", "CSEL", "RSEL", "SNS", "PRE_N")}


def floorplan():
    groups = []

    # bias decoupling
    groups += [("n", [fingers("n", "VSS", "VBN", "VSS", 10, 6, 2), fingers("n", "VSS", "VBN", "VSS", 10, 6, 2),
                      fingers("n", "VSS", "VBC", "VSS", 10, 6, 2), fingers("n", "VSS", "VBC", "VSS", 10, 6, 2)])]

    # enable charge compensation
    groups += [("p", [mos("p", "KA", "CAPP", "VDD", 0.42), mos("p", "KB", "W4P", "VDD", 0.42),
                      mos("p", "KR", "RDENP", "VDD", 0.42)]),
               ("n", [mos("n", "KA", "CGA", "VSS", 0.84), mos("n", "KB", "CGB", "VSS", 0.42),
                      mos("n", "KR", "RG", "VSS", 2.0),
                      strip("n", 1.16, c("KA"), g("VBN", 4.0), c("KA")),
                      strip("n", 0.42, c("KB"), g("VBN", 3.7), c("KB")),
                      strip("n", 3.67, c("KR"), g("VBN", 4.0), c("KR")),
                      strip("n", 4.0, c("CAPP"), g("VBC", 1.0), c("CAPP")),
                      strip("n", 1.33, c("W4P"), g("VBC", 1.0), c("W4P")),
                      fingers("n", "RDENP", "VBC", "RDENP", 12, 1.0, 3)])]

    # cascode gate enables and their logic
    groups += section(inv("CAPEN", "CAPN"), inv("CAPN", "CAPP"), nand2("CAPEN", "W4", "W4N"), inv("W4N", "W4P"),
                      inv("RDEN", "RDENN"), inv("RDENN", "RDENP"))
    groups += [("p", [mos("p", "CGA", "CAPN", "VBC", 1.0, 0.35, lvt=True),
                      mos("p", "CGB", "W4N", "VBC", 0.42, 0.35, lvt=True),
                      mos("p", "RG", "RDENN", "VBC", 2.0, 0.35, lvt=True)]),
               ("n", [mos("n", "CGA", "CAPP", "VBC", 0.42), mos("n", "CGA", "CAPN", "VSS", 0.42),
                      mos("n", "CGB", "W4P", "VBC", 0.42), mos("n", "CGB", "W4N", "VSS", 0.42),
                      mos("n", "RG", "RDENP", "VBC", 0.42), mos("n", "RG", "RDENN", "VSS", 0.42)])]

    # branch units, then the dumps next to the first plate
    groups += branch_row()
    groups += [("n", [mos("n", "VDD", "CD", "DC", 1.0), mos("n", "VDD", "RDU", "DR", 4.0)])]

    # first plate, its MIM above the channel
    plate_groups, plate_node = plate("xplate_", PLATE_PORTS)
    mim_at = len(groups)
    groups += plate_groups

    # comparator
    groups += [("p", [mos("p", "O1", "SENSE", "VDD", 0.55, 0.5, lvt=True), mos("p", "O2", "O1", "VDD", 0.42)]),
               ("n", [mos("n", "O1", "SENSE", "KS", 1.0, 0.5, lvt=True), mos("n", "KS", "VCTL", "VSS", 1.0, 0.5),
                      mos("n", "O2", "O1", "VSS", 0.42, lvt=True)])]

    # trip latch, readout steering and output next to the comparator, then capture steering
    groups += section(nand2("O2", "LY", "TRIP"), nand3("TRIP", "RD", "RDEN", "LY"), nand2("RD", "RDEN", "RAN"),
                      nor2("TRIP", "RAN", "SR"), inv("SR", "SRN"), nand2("SRN", "RDU", "RP"),
                      nand2("SR", "RP", "RDU"), nor2("TRIP", "RAN", "OUT", 2.52, 0.84))
    groups += section(nand2("IN", "CAPEN", "GN"), inv("GN", "GP"), nand2("GN", "CD", "CP", 1.68, 1.28),
                      nand2("GP", "CP", "CD"))
    return groups, mim_at, plate_node


PORTS = "VDD VSS VBN VBC VCTL IN CAPEN RDEN RD W4 CSEL RSEL SNS PRE_N OUT DC DR SENSE CP RP".split()


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.stubs = []          # (x, y_bottom, net)
        self.extra_pins = []     # (x, net) that a track must reach

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(box(x0, y0, x1, y1))

    def region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    # one contact column on diffusion or tap
    def contact(self, x, top, bottom, net):
        count = max(1, int((top - bottom - 0.12 + 0.17) // 0.34))
        stack = count * 0.34 - 0.17
        y = top - ((top - bottom) - stack) / 2
        y = nm(y) / 1000
        ys = [y - 0.085 - index * 0.34 for index in range(count)]
        for yc in ys:
            self.rect("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
        self.rect("li", x - 0.085, ys[-1] - 0.175, x + 0.085, ys[0] + 0.175)
        self.rect("mcon", x - 0.085, ys[0] - 0.085, x + 0.085, ys[0] + 0.085)
        self.stubs.append((x, ys[0] - 0.145, net))

    def gate(self, x, length, w, net):
        half = length / 2
        pad = max(length, 0.33) / 2
        self.rect("poly", x - half, -w - 0.15, x + half, GATE_PAD_Y)
        self.rect("poly", x - pad, GATE_PAD_Y - 0.165, x + pad, GATE_PAD_Y + 0.165)
        self.rect("licon", x - 0.085, GATE_PAD_Y - 0.085, x + 0.085, GATE_PAD_Y + 0.085)
        self.rect("li", x - 0.085, GATE_PAD_Y - 0.175, x + 0.085, GATE_PAD_Y + 0.175)
        self.rect("mcon", x - 0.085, GATE_PAD_Y - 0.085, x + 0.085, GATE_PAD_Y + 0.085)
        self.stubs.append((x, GATE_PAD_Y - 0.145, net))

    def strip(self, x, item):
        """Draws a strip from x on; returns its diffusion's right edge."""
        w = item["w"]
        elements = item["elements"]
        positions = []
        cursor = x + 0.145
        previous = None
        for element in elements:
            if previous is not None:
                cursor += spacing(previous, element)
            positions.append(cursor)
            previous = element
        right = positions[-1] + 0.145
        self.rect("diff", x, -w, right, 0)
        for element, position in zip(elements, positions):
            if element[0] == "c":
                self.contact(position, 0, -w, element[1])
            elif element[0] == "g":
                self.gate(position, element[2], w, element[1])
        if item["lvt"]:
            self.rect("lvtn", x - 0.18, -w - 0.18, right + 0.18, 0.18)
        return right

    def tap(self, x, net):
        self.rect("tap", x, -0.41, x + 0.41, 0)
        self.contact(x + 0.205, 0, -0.41, net)
        return x + 0.41

    def group(self, x, kind, strips):
        """Draws a P or N group from x on, a tap at its start and every TAP_EVERY um; returns its right edge."""
        tap_net = "VDD" if kind == "p" else "VSS"
        deepest = max(item["w"] for item in strips)
        taps = []
        cursor = x
        since_tap = None
        for item in strips:
            if since_tap is None or cursor - since_tap > TAP_EVERY:
                taps.append(cursor)
                cursor = self.tap(cursor, tap_net) + 0.4
                since_tap = cursor
            cursor = self.strip(cursor, item) + STRIP_GAP
        right = cursor - STRIP_GAP
        return right, taps, deepest

    def implants(self, kind, left, right, taps, deepest, margin_left, margin_right):
        y0, y1 = -deepest - 0.125, 0.125
        main = db.Region(box(left - margin_left, y0, right + margin_right, y1))
        tap_region = db.Region()
        # A tap inside a group stands STRIP_GAP after a strip, so the implants meet halfway:
        # both diffusions keep 0.15 um of their own implant, over the 0.125 um the kit asks.
        for tap_x in taps:
            start = left - margin_left if tap_x == left else tap_x - STRIP_GAP / 2
            tap_region.insert(box(start, y0, tap_x + 0.61, y1))
        own, other = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
        self.region(own, main - tap_region)
        self.region(other, tap_region)
        if kind == "p":
            self.rect("nwell", left - 0.2, -deepest - 0.2, right + 0.2, 0.25)


def spacing(first, second):
    def pad(element):
        return max(element[2], 0.33) if element[0] == "g" else 0.17

    def body(element):
        return element[2] if element[0] == "g" else 0.17

    kinds = {"c" if element[0] in "ce" else "g" for element in (first, second)}
    if kinds == {"c", "g"}:
        gate = first if first[0] == "g" else second
        return max(STUB_PITCH, gate[2] / 2 + 0.085 + 0.07)
    if kinds == {"c"}:
        raise ValueError("two contacts in a row")
    return max(STUB_PITCH, pad(first) / 2 + pad(second) / 2 + 0.21, body(first) / 2 + body(second) / 2 + 0.25)


def assign_tracks(spans, first=()):
    """Packs each net's span onto the lowest channel track where it fits, the nets in first before the rest."""
    tracks = []
    assignment = {}
    ordered = sorted(spans.items(), key=lambda item: (item[0] not in first, item[1][0]))
    for net, (left, right) in ordered:
        for index, taken in enumerate(tracks):
            if all(left >= end + 0.3 or right <= start - 0.3 for start, end in taken):
                taken.append((left, right))
                assignment[net] = index
                break
        else:
            assignment[net] = len(tracks)
            tracks.append([(left, right)])
    return assignment, len(tracks)


def draw(layout):
    cell = layout.create_cell("hesfir_tr")
    drawing = Drawing(layout, cell)
    groups, mim_at, plate_node = floorplan()

    # row
    # Joints only widen the gate pitch, so they are folded into the spacing.
    x = 0.0
    placed = []
    previous_kind = None
    for index, (kind, strips) in enumerate(groups):
        if not strips:
            continue
        for item in strips:
            item["elements"] = [element for element in item["elements"] if element[0] != "j"]
        if previous_kind is not None:
            x += WELL_GAP if kind != previous_kind else STRIP_GAP
        left = x
        right, taps, deepest = drawing.group(x, kind, strips)
        placed.append((index, kind, left, right, taps, deepest))
        x = right
        previous_kind = kind
    for position, (index, kind, left, right, taps, deepest) in enumerate(placed):
        before = placed[position - 1] if position > 0 else None
        after = placed[position + 1] if position + 1 < len(placed) else None
        margin_left = 0.3 if before is None else (left - before[3]) / 2
        margin_right = 0.3 if after is None else (after[2] - right) / 2
        drawing.implants(kind, left, right, taps, deepest, margin_left, margin_right)
    row_right = x
    deepest_all = max(item[5] for item in placed)
    drawing.rect("npc", -0.3, GATE_PAD_Y - 0.185, row_right + 0.3, GATE_PAD_Y + 0.185)

    # plate MIM over the plate's own devices
    plate_left = next(item[2] for item in placed if item[0] == mim_at)
    mim_x = plate_left
    pl_strap_x = mim_x + 1.0
    vss_strap_x = mim_x + MIM_SIDE - 1.0
    drawing.extra_pins += [(pl_strap_x, plate_node), (vss_strap_x, "VSS")]

    # channel
    pins = {}
    for stub_x, _, net in drawing.stubs:
        pins.setdefault(net, []).append(stub_x)
    for pin_x, net in drawing.extra_pins:
        pins.setdefault(net, []).append(pin_x)
    for port in PORTS:
        if port not in pins:
            raise ValueError(f"port {port} has no device")
    spans = {net: (min(xs) - 0.25, max(xs) + 0.25) for net, xs in pins.items()}
    # The comparator's input and first-stage output and the plate node take the lowest tracks, so
    # their stubs are short and cross few other nets; every fF on O1 delays the trip.
    assignment, count = assign_tracks(spans, first=("O1", "SENSE", plate_node, "O2", "KS"))
    track_y = {net: TRACK_Y0 + TRACK_PITCH * index for net, index in assignment.items()}
    for net, (left, right) in spans.items():
        y = track_y[net]
        drawing.rect("met2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
    for stub_x, bottom, net in drawing.stubs:
        y = track_y[net]
        drawing.rect("met1", stub_x - STUB / 2, bottom, stub_x + STUB / 2, y + 0.17)
        drawing.rect("via", stub_x - 0.075, y - 0.075, stub_x + 0.075, y + 0.075)
    channel_top = TRACK_Y0 + TRACK_PITCH * (count - 1) + TRACK_WIDTH / 2

    # ports, labelled on their tracks
    label_layer = drawing.index["met2_label"]
    for port in PORTS:
        left, right = spans[port]
        text = db.Text(port, db.Trans(db.Point(nm((left + right) / 2), nm(track_y[port]))))
        cell.shapes(label_layer).insert(text)

    # MIM: met3 bottom plate on VSS, capm, via3 columns to met4 fingers on the top plate
    # Magic counts met4 over capm as parasitic area capacitance to the bottom plate, which the
    # capm between them would shield, so met4 covers only the via3 columns and a bar joining them.
    mim_y = channel_top + 2.5
    drawing.rect("capm", mim_x, mim_y, mim_x + MIM_SIDE, mim_y + MIM_SIDE)
    drawing.rect("met3", mim_x - 0.3, mim_y - 0.3, mim_x + MIM_SIDE + 0.3, mim_y + MIM_SIDE + 0.3)
    drawing.rect("met4", mim_x + 0.4, mim_y + 0.4, mim_x + MIM_SIDE - 0.4, mim_y + 0.9)
    columns = 6
    for column in range(columns):
        cx = mim_x + 0.65 + column * (MIM_SIDE - 1.3) / (columns - 1)
        cx = nm(cx) / 1000
        drawing.rect("met4", cx - 0.25, mim_y + 0.4, cx + 0.25, mim_y + MIM_SIDE - 0.4)
        for row in range(21):
            vy = mim_y + 0.55 + row * 1.0
            drawing.rect("via3", cx - 0.1, vy, cx + 0.1, vy + 0.2)

    # bottom plate strap down to the VSS track
    y = track_y["VSS"]
    drawing.rect("met3", vss_strap_x - 0.3, y - 0.3, vss_strap_x + 0.3, mim_y - 0.3)
    drawing.rect("via2", vss_strap_x - 0.1, y - 0.1, vss_strap_x + 0.1, y + 0.1)

    # top plate strap on met4, down to the plate node's track through via3 and via2
    y = track_y[plate_node]
    drawing.rect("met4", pl_strap_x - 0.5, y - 0.4, pl_strap_x + 0.5, mim_y + 0.9)
    drawing.rect("via3", pl_strap_x - 0.1, y - 0.1, pl_strap_x + 0.1, y + 0.1)
    drawing.rect("met3", pl_strap_x - 0.35, y - 0.35, pl_strap_x + 0.35, y + 0.35)
    drawing.rect("via2", pl_strap_x - 0.1, y - 0.1, pl_strap_x + 0.1, y + 0.1)
    return cell


def render(gds, png):
    """Writes the plot of the drawn cell that the documents show."""
    import os

    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1600, 260)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    if "--png" in sys.argv:
        render(GDS, PNG)


if __name__ == "__main__":
    main()
