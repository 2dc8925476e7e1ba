# KAUDET drawn core from the kit's PCells (make layout)
import os
import pya

OUT = globals().get("out", "build/layout")
LIB = "SG13_dev"

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
     "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "pSD": (14, 0), "NWell": (31, 0), "Via1": (19, 0), "Via2": (29, 0),
     "TopMetal1": (126, 0), "Substrate": (40, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
     "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}

# Metal3 tracks, Metal2 vertical stubs
M2W, M3W = 0.20, 0.20
TRACK = 0.60           # Metal3 track pitch


class Block:
    """One drawn cell: devices placed from PCells, nets on Metal3 tracks."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.tracks = {}          # net -> y of its Metal3 track
        self.span = {}            # net -> [xmin, xmax] touched on its track
        self.pins = {}            # net -> pin position
        self.pads = set()         # edge keys, a via pad on the link

    def layer(self, name):
        return self.ly.layer(*L[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, kind, x, y, rot=0, **params):
        params = {k: (str(v) if not isinstance(v, int) else v) for k, v in params.items()}
        sub = self.ly.create_cell(kind, LIB, params)
        t = pya.DCplxTrans(1.0, rot, False, x, y)
        self.cell.insert(pya.DCellInstArray(sub.cell_index(), t))
        return sub, t

    def via(self, bottom, top, x, y):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)
        # pads for the metals' minimum area
        stack = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        lo = stack.index(bottom) if bottom in stack else 0
        hi = stack.index(top) if top in stack else len(stack) - 1
        for m in stack[lo:hi + 1]:
            self.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def track(self, net, y):
        self.tracks[net] = y

    def drop(self, net, x, y, bottom="Metal1"):
        """Vertical Metal2 stub from a pin at (x, y) to the net's Metal3 track."""
        yt = self.tracks[net]
        if bottom != "Metal2":
            self.via(bottom, "Metal2", x, y)
        self.box("Metal2", x - M2W / 2, min(y, yt) - 0.1, x + M2W / 2, max(y, yt) + 0.1)
        self.via("Metal2", "Metal3", x, yt)
        s = self.span.setdefault(net, [x, x])
        s[0], s[1] = min(s[0], x), max(s[1], x)

    def cover(self, key, x1, x2):
        """Stretch a track over [x1, x2] (a shield over the net it guards)."""
        s = self.span.setdefault(key, [x1, x2])
        s[0], s[1] = min(s[0], x1), max(s[1], x2)

    def edge(self, key, y):
        """A pin pad at y on its net's link (top or bottom edge)."""
        self.tracks[key] = y
        self.pads.add(key)

    def finish_tracks(self, groups, right=False):
        """Join the tracks of one net with a Metal2 link, then draw them. groups holds
        (x0, nets) in the circuit's order, each net's link 0.8 um further from the devices than
        the last, and "|" leaves a gap. Every net with tracks in more than one row must be in a
        group."""
        nets = {}
        for key in list(self.span) + list(self.pads):
            nets.setdefault(key.split("/")[0], set()).add(key)
        where = {}
        for x0, order in groups:
            off = 0.0
            for net in order:
                if net == "|":
                    off += 2.0       # a gap between groups, 2.8 um clear
                    continue
                if len(nets.get(net, ())) < 2:
                    continue
                where[net] = x0 + off if right else x0 - off
                off += 0.8
        loose = sorted(n for n, keys in nets.items() if len(keys) > 1 and n not in where)
        assert not loose, ("links with no place in the order", self.cell.name, loose)
        for net, x in where.items():
            keys = nets[net]
            ys = sorted(self.tracks[key] for key in keys)
            self.box("Metal2", x - M2W / 2, min(ys) - 0.1, x + M2W / 2, max(ys) + 0.1)
            for ya, yb in zip(ys, ys[1:]):
                if yb - ya < 1.0:
                    # adjacent tracks of one net, one pad, no notch
                    for m in ("Metal2", "Metal3"):
                        self.box(m, x - 0.2, ya - 0.2, x + 0.2, yb + 0.2)
            for key in keys:
                self.via("Metal2", "Metal3", x, self.tracks[key])
                self.cover(key, x, x)
        for key, (x1, x2) in self.span.items():
            if key in self.pads:
                continue
            y = self.tracks[key]
            self.box("Metal3", min(x1, x2 - 0.4) - 0.145, y - M3W / 2, x2 + 0.145, y + M3W / 2)

    def port(self, net):
        """Pin and label on the net's first Metal3 track, at its left end."""
        key = sorted(k for k in self.span if k.split("/")[0] == net)[0]
        self.pin(key)

    def pin(self, key, x=None):
        """Pin and label on a track or an edge pad, at its left end unless x is given."""
        net = key.split("/")[0]
        y = self.tracks[key]
        x = self.span[key][0] if x is None else x
        self.box("Metal3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layer("Metal3.pin")).insert(pya.DText(net, x, y))
        self.pins[net] = (round(x, 2), round(y, 2))

    def ring(self, x1, y1, x2, y2, key, xdrop):
        """p+ guard ring, 0.36 um of tie diffusion around the box (its inner edge), tied
        through a stub from its bottom side at xdrop to key's track."""
        w = 0.36
        x1, y1, x2, y2 = (round(v, 2) for v in (x1, y1, x2, y2))
        X1, Y1, X2, Y2 = x1 - w, y1 - w, x2 + w, y2 + w
        sides = [(X1, Y1, X2, y1), (X1, y2, X2, Y2), (X1, y1, x1, y2), (x2, y1, X2, y2)]
        for a, b_, c, d in sides:
            self.box("Activ", a, b_, c, d)
            self.box("Substrate", a, b_, c, d)
            self.box("pSD", a - 0.03, b_ - 0.03, c + 0.03, d + 0.03)
        for a, b_, c, d in [(X1, Y1, X2, y1), (X1, y2, X2, Y2)]:
            self.box("Metal1", a + 0.05, b_ + 0.05, c - 0.05, d - 0.05)
            n = int((c - a - 0.2 - 0.16) / 0.36) + 1
            x0 = a + (c - a - (n - 1) * 0.36 - 0.16) / 2
            for i in range(n):
                xc = round((x0 + i * 0.36) / 0.005) * 0.005
                self.box("Cont", xc, b_ + 0.1, xc + 0.16, b_ + 0.26)
        for a, b_, c, d in [(X1, y1, x1, y2), (x2, y1, X2, y2)]:
            self.box("Metal1", a + 0.05, b_ - 0.1, c - 0.05, d + 0.1)
            n = int((d - b_ - 0.2 - 0.16) / 0.36) + 1
            y0 = b_ + (d - b_ - (n - 1) * 0.36 - 0.16) / 2
            for i in range(n):
                yc = round((y0 + i * 0.36) / 0.005) * 0.005
                self.box("Cont", a + 0.1, yc, a + 0.26, yc + 0.16)
        self.drop(key, x1 + 0.1 if xdrop is None else xdrop, (Y1 + y1) / 2)


def shapes(layout, sub, t, layer):
    """Boxes of one layer of a placed PCell, in block coordinates, left to right."""
    li = layout.layer(*layer)
    boxes = {(round(x.left, 3), round(x.bottom, 3), round(x.right, 3), round(x.top, 3))
             for x in (t * sh.dbbox() for sh in sub.shapes(li).each())}
    return sorted(boxes)


def mos(b, kind, x, y, w, l, ng, nets, row="r", flip=False, keys=None):
    """A MOS PCell at (x, y) with nets (d, g, s). Source and drain columns drop Metal2
    stubs to their tracks; the outer columns jog out on Metal1 first so that the stubs keep
    Metal2 spacing. The gate gets a poly strap and one contact above (below if flip, a
    device mirrored upside down). keys: a net's track other than net/row."""
    d, g, s = nets
    keys = keys or {}
    finger = w / ng
    if flip:
        params = {k: str(v) for k, v in dict(w=f"{w}u", l=f"{l}u", ng=f"{ng}").items()}
        sub = b.ly.create_cell(kind, LIB, params)
        t = pya.DCplxTrans(1.0, 0, True, x, y + finger)
        b.cell.insert(pya.DCellInstArray(sub.cell_index(), t))
    else:
        sub, t = b.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=f"{ng}")
    # narrow fingers get 0.26 um dogbone contacts
    colh = max(finger, 0.26)
    cols = [c for c in shapes(b.ly, sub, t, L["Metal1"]) if abs(c[3] - c[1] - colh) < 1e-3]
    gates = [p for p in shapes(b.ly, sub, t, L["GatPoly"]) if p[3] - p[1] > finger]
    bbox = t * sub.dbbox()
    assert len(cols) == ng + 1 and len(gates) == ng, (kind, w, l, ng, cols, gates)
    yc = y + finger - min(finger, 0.5) / 2 if flip else y + min(finger, 0.5) / 2
    for i, c in enumerate(cols):
        net = s if i % 2 == 0 else d
        xc = (c[0] + c[2]) / 2
        if i == 0 or i == len(cols) - 1:
            xj = xc - 0.5 if i == 0 else xc + 0.5
            b.box("Metal1", min(xc, xj) - 0.08, yc - 0.105, max(xc, xj) + 0.08, yc + 0.105)
            xc = xj
        b.drop(keys.get(net, f"{net}/{row}"), xc, yc)
    xg = (gates[0][0] + gates[-1][2]) / 2
    if flip:
        bottom = gates[0][1]
        b.box("GatPoly", gates[0][0], bottom - 0.45, gates[-1][2], bottom + 0.02)
        yg = bottom - 0.3
    else:
        top = gates[0][3]
        b.box("GatPoly", gates[0][0], top - 0.02, gates[-1][2], top + 0.45)
        yg = top + 0.3
    b.via("GatPoly", "Metal1", xg, yg)
    b.drop(keys.get(g, f"{g}/{row}g"), xg, yg)
    return bbox


def tap(b, kind, x, y, key, dy=0.0):
    """Substrate or well tie, 1 um wide, dropped to its track."""
    b.pcell(kind, x, y + dy, w="1u", l="1u")
    b.drop(key, x + 0.5, y + dy + 0.39)


def capacitor(b, x, y, side, top_net, bottom_net, flip=False, width=None):
    """cap_cmim, side x side um, or width x side. Bottom plate (Metal5) through a stack in
    its margin below; top plate (TopMetal1) through a bar up to a stack above, clear of the
    bottom plate. flip: the top plate's bar goes down to the stack on its track, the bottom
    plate's stack sits in the margin above."""
    width = side if width is None else width
    b.pcell("cmim", x, y, w=f"{width}u", l=f"{side}u")
    xb, xt = x + width / 2 - 1.0, x + width / 2 + 1.0
    if flip:
        yb, yt = y + side + 0.35, b.tracks[top_net]
        b.box("TopMetal1", xt - 0.82, yt, xt + 0.82, y + 1.0)
        b.via("Metal2", "TopMetal1", xt, yt)
        b.cover(top_net, xt, xt)
    else:
        yb, yt = y - 0.35, y + side + 2.0
        b.box("TopMetal1", xt - 0.82, y + side - 1.0, xt + 0.82, yt)
        b.via("Metal2", "TopMetal1", xt, yt)
        b.drop(top_net, xt, yt, bottom="Metal2")
    b.via("Metal2", "Metal5", xb, yb)
    b.drop(bottom_net, xb, yb, bottom="Metal2")


def cfb(ly):
    b = Block(ly, "kaudet_cfb")
    # below the row, mid, then INN between VSS shields
    for i, key in enumerate(["mid/r", "VSS/s1", "inn/r", "VSS/s2"]):
        b.track(key, -1.0 - i * TRACK)
    # above, phases, supplies, vref and out
    for i, key in enumerate(["phid/rg", "phib/rg", "phi/rg", "VDDD/u", "VSS/u", "vref/u",
                             "out/u"]):
        b.track(key, 5.0 + i * TRACK)
    sd = {"inn": "inn/r", "mid": "mid/r", "vref": "vref/u", "out": "out/u",
          "phib": "phib/rg", "phid": "phid/rg", "VSS": "VSS/u", "VDDD": "VDDD/u"}
    # Cf, top plate on inn, its stack on INN's track
    capacitor(b, 0.0, 0.8, 8.1, "inn/r", "out/u", flip=True)
    # Cin, 0.4 pF, top plate on inn, bottom plate on vref, as tall as Cf
    capacitor(b, 10.0, 0.8, 8.1, "inn/r", "vref/u", flip=True, width=32.8)
    # devices on inn, own guard ring
    x0 = x = 46.2
    for nets, w, l, ng in [
            (("inn", "phib", "inn"), 0.42, 0.13, 1),   # MD injection dummy
            (("mid", "phi", "inn"), 0.8, 0.13, 1),     # MS2 inner switch, small charge
            (("mid", "phib", "vref"), 0.3, 0.13, 1)]:  # MS3 mid clamp
        right = mos(b, "nmos", x, 0.0, w, l, ng, nets, keys=sd).right
        x = right + 1.6
    b.ring(x0 - 1.2, -0.6, right + 1.2, 1.9, "VSS/s1", None)
    x = right + 3.6
    # MS1 outer switch, out on its outer columns
    x = mos(b, "nmos", x, 0.0, 6, 0.13, 2, ("mid", "phid", "out"), keys=sd).right + 1.6
    for nets in [("phib", "phi", "VSS"),        # MINN
                 ("phid", "phib", "VSS")]:      # MI2N
        x = mos(b, "nmos", x, 0.0, 0.3, 0.13, 1, nets, keys=sd).right + 1.6
    tap(b, "ptap1", x, 0.0, "VSS/u")
    x += 3.0
    xw = x
    for nets in [("phib", "phi", "VDDD"),       # MINP
                 ("phid", "phib", "VDDD")]:     # MI2P
        x = mos(b, "pmos", x, 0.0, 0.6, 0.13, 1, nets, keys=sd).right + 1.6
    tap(b, "ntap1", x, 0.0, "VDDD/u")
    b.box("NWell", xw - 0.4, -0.4, x + 1.4, 1.4)
    x += 2.6
    # INN from its pin to the inner switch, shielded over its whole run
    xpin = 1.0
    b.cover("inn/r", xpin, xpin)
    x1, x2 = b.span["inn/r"]
    for key in ("VSS/s1", "VSS/s2"):
        b.cover(key, x1 - 0.6, x2 + 0.6)
    b.box("Metal2", xpin - M2W / 2, -3.5, xpin + M2W / 2, b.tracks["inn/r"] + 0.1)
    b.via("Metal2", "Metal3", xpin, b.tracks["inn/r"])
    b.via("Metal2", "Metal3", xpin, -3.4)
    b.tracks["inn/pin"] = -3.4
    ytop = 9.9
    for net in ("out", "vref", "phi"):
        b.edge(f"{net}/top", ytop)
    # links right of the row, phase link outermost
    b.finish_tracks([(x, ["VSS", "vref", "out"]), (x + 2 * 0.8 + 2.8, ["phi"])], right=True)
    b.pin("inn/pin", xpin)
    for net in ("out", "vref", "phi"):
        b.pin(f"{net}/top", b.span[f"{net}/top"][0])
    b.pin("VDDD/u")
    b.pin("VSS/s2")
    return b


def rows(b, row, y, sd, g, height):
    """Tracks of one device row: source/drain nets below, gate nets above."""
    for i, net in enumerate(sd):
        b.track(f"{net}/{row}", y - 1.0 - i * TRACK)
    for i, net in enumerate(g):
        b.track(f"{net}/{row}g", y + height + 1.5 + i * TRACK)
    return y + height + 1.5 + len(g) * TRACK


def place(b, kind, x, y, row, devices, tie=None):
    """Devices (w, l, ng, (d, g, s)) left to right; a well or substrate tie after each."""
    for w, l, ng, nets in devices:
        x = mos(b, kind, x, y, w, l, ng, nets, row).right + 1.6
        if tie:
            tap(b, "ntap1" if kind == "pmos" else "ptap1", x, y, f"{tie}/{row}")
            x += 2.6
    return x


def interdigit(b, kind, x, y, row, w, l, pattern, nets, tie=None, flip=False):
    """Single fingers in the given order (A, B, ... and D for a dummy); T is a tie."""
    for c in pattern:
        if c == "T":
            tap(b, "ntap1" if kind == "pmos" else "ptap1", x, y, f"{tie}/{row}",
                dy=w - 1.0 if flip else 0.0)
            x += 2.6
        else:
            x = mos(b, kind, x, y, w, l, 1, nets[c], row, flip=flip).right + 1.6
    return x


def resistor(b, x, y, l, segments, bottom_key, top_key):
    """rsil, 0.5 um wide, segments of length l in series, upright."""
    sub, t = b.pcell("rsil", x, y, w="0.5u", l=f"{l}u", NumberOfSegments=segments,
                     SegmentConnection="Serial")
    pads = [e for e in shapes(b.ly, sub, t, L["Metal1"]) if e[2] - e[0] < 0.5]
    ends = [e for e in pads if sum(1 for f in shapes(b.ly, sub, t, L["Metal1"])
                                  if f[0] <= e[0] and f[2] >= e[2] and f[1] == e[1]) == 1]
    ends.sort()
    for (x1, y1, x2, y2), key in zip((ends[0], ends[-1]), (bottom_key, top_key)):
        b.drop(key, (x1 + x2) / 2, (y1 + y2) / 2)


def well(b, x1, y1, x2, y2):
    b.box("NWell", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


def ota(ly):
    b = Block(ly, "kaudet_ota")
    # input pair ABBA with end dummies, own well on tail, p+ guard ring
    # We draw it upside down at the bottom, so that its gates and INN's track lie below it and
    # INN's pin is on the bottom edge. Only inp and the dummies' tail lie between INN and the pair.
    yp = 5.8
    for i, key in enumerate(["tail/tg", "inp/tg", "VSS/t1", "inn/tg", "VSS/t2"]):
        b.track(key, yp - 2.2 - i * TRACK)
    for i, net in enumerate(["fa", "fb", "tail"]):
        b.track(f"{net}/t", yp + 18.75 + 2.2 + i * TRACK)
    x = 0.0
    for part in ["DABBAABBA", "ABBAABBAD"]:
        tap(b, "ntap1", x, yp, "tail/t", dy=17.75)
        x = interdigit(b, "pmos", x + 2.6, yp, "t", 18.75, 1.5, part,
                       {"A": ("fa", "inn", "tail"), "B": ("fb", "inp", "tail"),
                        "D": ("tail", "tail", "tail")}, flip=True)          # MP1, MP2
    tap(b, "ntap1", x, yp, "tail/t", dy=17.75)
    well(b, -0.5, yp, x + 1.0, yp + 18.75)
    b.ring(-1.6, yp - 1.1, x + 2.1, yp + 19.85, "VSS/t1", 0.0)
    xpin = -1.0
    b.cover("inn/tg", xpin, xpin)
    x1, x2 = b.span["inn/tg"]
    for key in ("VSS/t1", "VSS/t2"):
        b.cover(key, x1 - 0.6, x2 + 0.6)
    ypin = b.tracks["VSS/t2"] - TRACK
    b.box("Metal2", xpin - M2W / 2, ypin - 0.1, xpin + M2W / 2, b.tracks["inn/tg"] + 0.1)
    b.via("Metal2", "Metal3", xpin, b.tracks["inn/tg"])
    b.via("Metal2", "Metal3", xpin, ypin)
    b.tracks["inn/pin"] = ypin
    top = b.tracks["tail/t"]

    def row(name, sd, g, height):
        nonlocal top
        y = top + 1.6 + len(sd) * TRACK
        top = rows(b, name, y, sd, g, height)
        return y

    # folded sinks, common centroid with a dummy at each end, a tie beside every 20 um
    # element, so that no part of one is more than 20 um from a tie (LU.b)
    y = row("n1", ["fa", "fb", "VSS"], ["nb", "VSS"], 4.3)
    x = interdigit(b, "nmos", 0.0, y, "n1", 4.3, 20, "DTATBTBTATATBTBTATD",
                   {"A": ("fa", "nb", "VSS"), "B": ("fb", "nb", "VSS"),
                    "D": ("VSS", "VSS", "VSS")}, "VSS")                      # MN1, MN2
    tap(b, "ptap1", x, y, "VSS/n1")
    # cascodes paired ABBA, second stage, switch drivers, the long-L bias devices
    y = row("n2", ["pm", "fa", "o1", "fb", "ncas", "nx", "VDDA", "o1s", "out", "VSS", "phib",
                   "phid", "cx", "cz", "trk", "trs", "nb"],
            ["ncas", "o1", "o1s", "phi", "phib", "phid", "trk", "trs", "nb", "nx"], 8.4)
    # Phase-driven devices come first, beside the links, so that the phase tracks stay short
    # beside pm and out. At the rows' far ends they set a reset pedestal of 1.05 mV at tt and
    # 3.2 mV at ff_hot on the extraction (doc/failures.md, 36).
    x = place(b, "nmos", 0.0, y, "n2", [
        (0.3, 0.13, 1, ("phib", "phi", "VSS")),  # MIN
        (0.3, 0.13, 1, ("phid", "phib", "VSS")),  # MI2N
        (1, 0.13, 1, ("cx", "phid", "cz")),      # MSXN
        (0.3, 0.13, 1, ("cx", "phib", "trk")),   # MSTN
        (0.3, 1, 1, ("trk", "trk", "trs")),      # MNR8
        (0.4, 1, 1, ("trs", "trs", "VSS"))],     # MNR6
        tie="VSS")
    x = interdigit(b, "nmos", x, y, "n2", 6, 3, "ABBA",
                   {"A": ("pm", "ncas", "fa"), "B": ("o1", "ncas", "fb")})  # MN3, MN4
    tap(b, "ptap1", x, y, "VSS/n2")
    place(b, "nmos", x + 2.6, y, "n2", [
        (5, 3, 1, ("ncas", "ncas", "nx")),       # MNB2A
        (2, 1, 1, ("VDDA", "o1", "o1s")),        # MN8 level shift
        (10, 1, 4, ("out", "o1s", "VSS")),       # MN6 second stage
        (8.4, 20, 1, ("o1s", "nb", "VSS")),      # MN9 follower sink, two halves with a tie
        (8.4, 20, 1, ("o1s", "nb", "VSS")),      # between (LU.b: 20 um at most to a tie)
        (4.2, 20, 1, ("nb", "nb", "VSS")),       # MNB1
        (2.1, 20, 1, ("nx", "nx", "VSS"))],      # MNB2B
        tie="VSS")
    # pMOS on VDDA, bias, tail, load, mirror pair, mirror cap
    y = row("p", ["ibias", "nb", "ncas", "tail", "out", "trk", "sa", "sb", "VDDA", "cx", "cz"],
            ["ibias", "pm", "phib", "phid", "VDDA"], 10.0)
    x = place(b, "pmos", 0.0, y, "p", [
        (1, 0.13, 1, ("cx", "phib", "cz")),      # MSXP, phase-driven first
        (0.3, 0.13, 1, ("cx", "phid", "trk")),   # MSTP
        (8, 2, 2, ("ibias", "ibias", "VDDA")),   # MPB
        (4, 2, 1, ("nb", "ibias", "VDDA")),      # MPB1
        (2, 2, 1, ("ncas", "ibias", "VDDA")),    # MPB2
        (24, 2, 4, ("tail", "ibias", "VDDA")),   # MP5
        (56, 2, 8, ("out", "ibias", "VDDA")),    # MP7
        (2, 2, 1, ("trk", "ibias", "VDDA"))],    # MPR
        tie="VDDA")
    x = interdigit(b, "pmos", x, y, "p", 6, 18, "DTATBTBTATD",
                   {"A": ("sa", "pm", "VDDA"), "B": ("sb", "pm", "VDDA"),
                    "D": ("VDDA", "VDDA", "VDDA")}, "VDDA")  # MP3, MP4
    tap(b, "ntap1", x, y, "VDDA/p")
    x = place(b, "pmos", x + 2.6, y, "p", [
        (40, 6, 4, ("VDDA", "pm", "VDDA")),      # MCM, two halves
        (40, 6, 4, ("VDDA", "pm", "VDDA"))],
        tie="VDDA")
    well(b, -0.5, y, x, y + 10.0)
    # mirror cascodes, each in a well on its own source; phase inverters on VDDD
    y = row("s", ["pm", "sa", "o1", "sb", "phib", "phid", "VDDD"], ["pm", "phi", "phib"], 10.0)
    x = place(b, "pmos", 0.0, y, "s", [
        (0.6, 0.13, 1, ("phib", "phi", "VDDD")),   # MIP, phase-driven first
        (0.6, 0.13, 1, ("phid", "phib", "VDDD"))])  # MI2P
    tap(b, "ntap1", x, y, "VDDD/s")
    well(b, -0.5, y, x + 1.0, y + 1.0)
    x0 = x + 5.0
    for nets, tie in [(("pm", "pm", "sa"), "sa"), (("o1", "pm", "sb"), "sb")]:
        x = place(b, "pmos", x0, y, "s", [(40, 1, 4, nets)])              # MP9, MP10
        tap(b, "ntap1", x, y, f"{tie}/s")
        well(b, x0 - 0.5, y, x + 1.0, y + 10.0)
        x0 = x + 5.0
    # Cc, the switched Cx and Rz
    y = row("c", ["cz", "cx", "o1"], ["out"], 72.0)
    capacitor(b, 0.0, y, 11.0, "out/cg", "cz/c")      # Cc, top plate on out
    capacitor(b, 16.0, y, 31.6, "out/cg", "cx/c")     # Cx, top plate on out
    resistor(b, 52.0, y, 70, 10, "cz/c", "o1/c")      # Rz, 10 x 70 um
    # OUT, phi and inp (VREF) pins on the top edge
    ytop = top + 0.8
    for net in ("out", "phi", "inp"):
        b.edge(f"{net}/top", ytop)
    # phase links nearest the devices, 2.8 um clear of the others
    # output side, VSS, input side, supply and biases, inp outermost
    b.finish_tracks([(-2.0, ["phi", "phib", "phid"]),
                     (-6.4, ["VDDD", "out", "cx", "cz", "trk", "trs", "o1s", "o1", "VSS",
                             "pm", "fa", "fb", "tail", "sa", "sb", "VDDA", "ibias", "nb",
                             "ncas", "nx", "inp"])])
    b.pin("inn/pin", xpin)
    for net in ("out", "phi", "inp"):
        b.pin(f"{net}/top")
    for net in ["ibias", "VDDA", "VDDD", "VSS"]:
        b.port(net)
    return b


class Column:
    """A column of device rows between vertical Metal2 buses: two on the left (gate,
    source), several on the right (drains). Rows are series chains of one device size,
    or one parallel device of several fingers; each row jogs to its buses on Metal1."""
    PITCH_BUS = 0.8

    def __init__(self, b, kind, x0, y0, gate, source, right, bulk, left=()):
        self.b, self.kind, self.x0, self.y = b, kind, x0, y0
        self.gate, self.source, self.bulk = gate, source, bulk
        self.xg, self.xs, self.xb = x0 - 2.0, x0 - 1.2, x0 - 2.8
        self.left = list(left)
        self.right = right
        self.xr = None
        self.rows = []
        self.bus = {}             # net -> [ymin, ymax]

    def _touch(self, net, x, y):
        self.b.via("Metal1", "Metal2", x, y)
        r = self.bus.setdefault((net, x), [y, y])
        r[0], r[1] = min(r[0], y), max(r[1], y)

    def bus_x(self, net):
        if net == self.gate:
            return self.xg
        if net == self.source:
            return self.xs
        if net == self.bulk:
            return self.xb
        if net in self.left:
            return self.x0 - 3.6 - self.PITCH_BUS * self.left.index(net)
        return self.xr + self.PITCH_BUS * self.right.index(net)

    def chain(self, n, w, l, drain, gap=0.6, source=None, flip=False):
        """n devices in series: drain to the next one's source on Metal1; drain None is a
        dummy row with every terminal on the source bus. A flipped row is mirrored: its
        source is at the right end (on a right bus), its drain at the left (a left bus)."""
        b, y = self.b, self.y
        x = self.x0
        cols, gates = [], []
        for k in range(n):
            params = dict(w=f"{w}u", l=f"{l}u", ng="1")
            sub = b.ly.create_cell(self.kind, LIB, params)
            width = sub.dbbox().width()
            t = pya.DCplxTrans(1.0, 180, True, x + width, y) if flip else \
                pya.DCplxTrans(1.0, 0, False, x, y)
            b.cell.insert(pya.DCellInstArray(sub.cell_index(), t))
            cs = [c for c in shapes(b.ly, sub, t, L["Metal1"]) if abs(c[3] - c[1] - w) < 1e-3]
            gs = [p for p in shapes(b.ly, sub, t, L["GatPoly"]) if p[3] - p[1] > w]
            cols += cs
            gates += gs
            x = (t * sub.dbbox()).right + gap
        cols.sort()
        gates.sort()
        self._finish(cols, gates, w, drain, series=True, source=source, flip=flip)
        self.rows.append(("chain", n, l, drain))

    def fingers(self, ng, w, l, drain, under=False):
        """One device of ng fingers (parallel elements): sources on a Metal1 bar below the
        row, drains on a bar above it. An under row is upside down: gate strap and drain
        bar below, the drain bar on the row below's, the source bar on the next row's."""
        b, y = self.b, self.y
        sub, t = b.pcell(self.kind, self.x0, y, w=f"{w}u", l=f"{l}u", ng=f"{ng}")
        finger = w / ng
        cols = [c for c in shapes(b.ly, sub, t, L["Metal1"]) if abs(c[3] - c[1] - finger) < 1e-3]
        gates = [p for p in shapes(b.ly, sub, t, L["GatPoly"]) if p[3] - p[1] > finger]
        self._finish(cols, gates, finger, drain, series=False, under=under)
        self.rows.append(("fingers", ng, l, drain))

    def _finish(self, cols, gates, h, drain, series, source=None, flip=False, under=False):
        b, y = self.b, self.y
        source = source or self.source
        yc = y + min(h, 0.5) / 2
        # gate strap and its contact at the left end, above the row (below an under row)
        if under:
            bottom = gates[0][1]
            b.box("GatPoly", gates[0][0], bottom - 0.45, gates[-1][2], bottom + 0.02)
            yg = bottom - 0.28
        else:
            top = gates[0][3]
            b.box("GatPoly", gates[0][0], top - 0.02, gates[-1][2], top + 0.45)
            yg = top + 0.28
        xg = gates[0][0] + 0.2
        b.via("GatPoly", "Metal1", xg, yg)
        gnet = self.gate if drain is not None else self.source
        b.box("Metal1", self.bus_x(gnet) - 0.2, yg - 0.1, xg, yg + 0.1)
        self._touch(gnet, self.bus_x(gnet), yg)
        xs0 = (cols[0][0] + cols[0][2]) / 2
        xd1 = (cols[-1][0] + cols[-1][2]) / 2
        if series:
            for a, c in zip(cols[1::2], cols[2::2]):
                b.box("Metal1", a[0], yc - 0.1, c[2], yc + 0.1)
            left, right = (drain, source) if flip else (source, drain)
            if drain is None:
                b.box("Metal1", xs0, yc - 0.1, xd1, yc + 0.1)
                right = None
            b.box("Metal1", self.bus_x(left) - 0.2, yc - 0.1, xs0, yc + 0.1)
            self._touch(left, self.bus_x(left), yc)
            if right is not None:
                b.box("Metal1", xd1, yc - 0.1, self.bus_x(right) + 0.2, yc + 0.1)
                self._touch(right, self.bus_x(right), yc)
        else:
            ys, yd = (y + h + 1.55, y - 1.0) if under else (y - 0.45, y + h + 1.0)
            for i, c in enumerate(cols):
                bar = ys if i % 2 == 0 else yd
                if bar < y:
                    b.box("Metal1", c[0], bar - 0.1, c[2], c[1])
                else:
                    b.box("Metal1", c[0], c[3], c[2], bar + 0.1)
            b.box("Metal1", self.xs - 0.2, ys - 0.1, cols[-1][2], ys + 0.1)
            self._touch(self.source, self.xs, ys)
            b.box("Metal1", cols[1][0], yd - 0.1, self.bus_x(drain) + 0.2, yd + 0.1)
            self._touch(drain, self.bus_x(drain), yd)

    def tie(self, length):
        """Well or substrate tie strip across the column, on the bulk bus."""
        b, y = self.b, self.y
        kind = "ntap1" if self.kind == "pmos" else "ptap1"
        b.pcell(kind, self.x0, y, w=f"{length}u", l="0.78u")
        b.box("Metal1", self.xb - 0.2, y + 0.29, self.x0 + 0.5, y + 0.49)
        self._touch(self.bulk, self.xb, y + 0.39)

    def array(self, order, n, w, l, length, pitch, group, half, ref, ref_fingers, ref_w,
              ref_l, tie_every):
        """Unit rows in the centroid order between dummy rows, then the reference's fingered
        rows. A unit is n devices in series; the half cell is two rows, the second mirrored,
        joined by the node half[0] on a right bus. Ties after rows 7 and 15 and their mirrors
        about the centre row (before rows 17 and 25), so every bit's centroid is the array's;
        prints each bit's centroid offset from the centre row."""
        mid = len(order) // 2
        ties = {7, mid - 1, mid, len(order) - 9}
        self.tie(length); self.step(1.6)
        self.chain(n, w, l, None); self.step(pitch)
        rows = {}
        for k, g in enumerate(order):
            if g == "h0":
                self.chain(n, w, l, half[0])
            elif g == "h1":
                self.chain(n, w, l, half[1], source=half[0], flip=True)
            else:
                self.chain(n, w, l, group + g)
            rows.setdefault(g[0], []).append(self.y + w / 2)
            self.step(pitch)
            if k in ties:
                self.tie(length); self.step(1.6)
        centre = rows[order[mid]][0]
        print(self.b.cell.name, self.kind, "array: bit centroid offset from the centre row (um)",
              " ".join(f"{g}:{round(sum(ys) / len(ys) - centre, 3) + 0.0:+.3f}" for g, ys in sorted(rows.items())))
        self.chain(n, w, l, None); self.step(pitch)
        self.tie(length); self.step(2.0)
        # Every other reference row upside down, so that two rows share each bar: bars of
        # their own put 0.25 pF between the servo's nodes and 0.2 pF more on xp.
        left, under = ref, False
        while left:
            ng = min(ref_fingers, left)
            self.fingers(ng, ref_w * ng, ref_l, self.right[-1], under); self.step(ref_w + 2.0)
            under = not under
            left -= ng
            if left and (ref - left) % tie_every == 0:
                self.tie(length); self.step(2.0)
                under = False
        self.tie(length); self.step(1.6)

    def step(self, dy):
        self.y += dy

    def buses(self, ytop):
        """Draw each bus from its lowest row up to ytop, where the block's tracks are."""
        for (net, x), (y1, y2) in self.bus.items():
            self.b.box("Metal2", x - M2W / 2, y1 - 0.2, x + M2W / 2, max(y2, ytop) + 0.2)


# DAC sizes (scripts/gen_dac.py)
WP, LP, SP, PP = 1.0, 18.0, 6, 173        # pMOS element, elements a unit, reference elements
WN, LN, SN, PN = 0.5, 28.0, 8, 124        # nMOS element, elements a unit, reference elements
WS, LS = 0.15, 0.13                       # steering switch
GROUPS = [("4", 16), ("3", 8), ("2", 4), ("1", 2), ("0", 1)]


def centroid():
    """33 rows, centre out: bit 0 in the middle, the half cell's two devices beside it,
    and each half of the array the mirror of the other."""
    half = ["4", "3", "4", "2", "4", "3", "4", "1", "4", "3", "4", "2", "4", "3", "4"]
    return list(reversed(half)) + ["h1", "0", "h0"] + half


def section(b, name, kind, y, x0, devices, tie):
    """A row of small devices on its own tracks; returns (row top, right end)."""
    sd, g = [], []
    for w, l, ng, (d, gg, s) in devices:
        for n in (d, s):
            if n not in sd:
                sd.append(n)
        if gg not in g:
            g.append(gg)
    if tie not in sd:
        sd.append(tie)
    base = y + 1.6 + len(sd) * TRACK
    height = max(w / ng for w, l, ng, nets in devices)
    strip = max(l * ng for w, l, ng, nets in devices) > 30
    lift = 2.0 if strip else 0.0
    base += lift
    top = rows(b, name, base - lift, sd, g, height + lift)
    x = place(b, kind, x0, base, name, devices, tie=tie)
    if strip:
        # tie strip along the row, as a device over 30 um long reaches no tie at its ends
        tkind = "ntap1" if kind == "pmos" else "ptap1"
        b.pcell(tkind, x0, base - 1.9, w=f"{round(x - x0 - 3.0, 2)}u", l="1u")
        b.drop(f"{tie}/{name}", x0 + 0.5, base - 1.4)
    if kind == "pmos":
        well(b, x0 - 0.5, base - lift, x, base + height)
    return top, x


def dac(ly):
    b = Block(ly, "kaudet_dac")
    order = centroid()
    # pMOS source array, reference rows of six fingers
    lp = LP * SP
    p = Column(b, "pmos", 0.0, 0.0, "ib_dac", "vsp",
               ["dp4", "dp3", "dp2", "dp1", "dp0", "ph_0", "xp"], "VDDA", left=["dph"])
    p.xr = lp + 2.5
    p.array(order, 1, WP, lp, lp, WP + 1.3, "dp", ("ph_0", "dph"), PP, 6, WP, LP, 36)
    well(b, -3.0, -0.5, p.xr - 1.0, p.y)
    # nMOS sink array, reference rows of eight fingers
    x0 = p.xr + 7 * 0.8 + 8.0
    ln = SN * (LN + 0.68 + 0.6)
    n = Column(b, "nmos", x0, 0.0, "gn", "vsn",
               ["dn4", "dn3", "dn2", "dn1", "dn0", "nh_0_7", "xn"], "VSS", left=["dnh"])
    n.xr = x0 + ln + 2.0
    n.array(order, SN, WN, LN, ln, WN + 1.3, "dn", ("nh_0_7", "dnh"), PN, 8, WN, LN, 48)
    # switches, drivers and bias above the arrays, clear of the array buses
    xs = x0 + 3.0
    # 1.7 um, as at 2.0 vh's via on its far link landed on gn's gate diode track
    y = max(p.y, n.y) + 1.7
    xsec = 0.0

    def stack(*args):
        """One section above the last; xsec follows the widest."""
        nonlocal y, xsec
        y, right = section(b, *args)
        xsec = max(xsec, right)

    # steering switches, INN's twelve in their own guard ring, then the dump's
    # INN's switch gates come first above the row, so that no other gate line crosses INN's
    # ring.
    bits = [gg for gg, _ in GROUPS] + ["h"]
    to_inn = [(WS, LS, 1, ("inn", f"g{t}{g}i", f"d{t}{g}")) for g in bits for t in ("p", "n")]
    to_dump = [(WS, LS, 1, ("dump", f"g{t}{g}d", f"d{t}{g}")) for g in bits for t in ("p", "n")]
    sd = ["VSS", "inn", "VSS2", "dump"] + [f"d{t}{g}" for g in bits for t in ("p", "n")]
    base = y + 1.6 + len(sd) * TRACK
    for i, net in enumerate(sd):
        b.track("VSS/sw2" if net == "VSS2" else f"{net}/sw", base - 1.0 - i * TRACK)
    gates = [d[3][1] for d in to_inn + to_dump]
    y = rows(b, "sw", base, [], gates, WS)
    right = place(b, "nmos", xs, base, "sw", to_inn) - 1.6
    b.ring(xs - 1.2, base - 0.6, right + 1.2, base + 1.3, "VSS/sw", None)
    x = place(b, "nmos", right + 3.6, base, "sw", to_dump, tie="VSS")
    xsec = max(xsec, x)
    # INN to its pin at the bottom-left corner, between two VSS lines
    xv, ypin = -4.8, -1.0
    yi = b.tracks["inn/sw"]
    b.cover("inn/sw", xv, xv)
    x2 = b.span["inn/sw"][1]
    b.cover("VSS/sw", xv - 0.6, x2 + 0.6)
    b.cover("VSS/sw2", xv + 0.6, x2 + 0.6)
    b.via("Metal2", "Metal3", xv, yi)
    b.box("Metal2", xv - M2W / 2, ypin - 0.1, xv + M2W / 2, yi)
    b.via("Metal2", "Metal3", xv, ypin)
    b.tracks["inn/pin"] = ypin
    for xsh, ysh in ((xv - 0.6, yi + TRACK), (xv + 0.6, yi - TRACK)):
        b.box("Metal2", xsh - M2W / 2, ypin - 0.1, xsh + M2W / 2, ysh)
        b.via("Metal2", "Metal3", xsh, ysh)
    hn, hp, iv_n, iv_p = [], [], [], []
    for g in bits:
        for t in ("p", "n"):
            iv_n.append((0.74, 0.13, 1, (f"s{t}{g}b", f"s{t}{g}", "VSS")))
            iv_p.append((1.12, 0.13, 1, (f"s{t}{g}b", f"s{t}{g}", "VDDD")))
            for swn, inp in (("i", f"s{t}{g}b"), ("d", f"s{t}{g}")):
                hn.append((0.3, 0.45, 1, (f"g{t}{g}{swn}", inp, "VSS")))
                hp.append((0.15, 0.5, 1, (f"g{t}{g}{swn}", inp, "vh")))
    stack("hn", "nmosHV", y, xs, hn, "VSS")
    stack("hp", "pmos", y, xs, hp, "VDDA")
    stack("in", "nmos", y, xs, iv_n, "VSS")
    stack("ip", "pmos", y, xs, iv_p, "VDDD")
    # xp's sink, nine in series on IBIAS, two rows
    chain = [(1, 20, 1, ("xp" if k == 8 else f"xs{k + 1}", "IBIAS",
                         "VSS" if k == 0 else f"xs{k}")) for k in range(9)]   # MNC1 to MNC9
    stack("nc", "nmos", y, xs, chain[:5], "VSS")
    stack("nd", "nmos", y, xs, chain[5:], "VSS")
    stack("nb", "nmos", y, xs, [
        (0.3, 60, 1, ("vsn", "xn", "VSS"))],   # MSN servo
        "VSS")
    stack("pb", "pmos", y, xs, [
        (1, 40, 1, ("xn", "ib_dac", "VDDA")),       # MPC2
        (0.3, 40, 1, ("vsp", "xp", "VDDA"))],       # MSP servo
        "VDDA")
    # the gate diode on ib_dac (MPG), 80 matched elements in rows of ten fingers; the nMOS
    # diode's copy (MPC1) and the nMOS gate diode (MNGB, MNGT), eight wide fingers each; and
    # the 200 nA to vh (MPC3), right of the arrays' buses
    xfar = n.xr + 7 * 0.8 + 4.0
    xd = xfar + 10.0
    yd = 0.0
    for k in range(8):
        yd, _ = section(b, f"g{k}", "pmos", yd, xd, [(10, 40, 10, ("ib_dac", "ib_dac", "VDDA"))],
                        "VDDA")                                             # MPG
    yd, _ = section(b, "c", "pmos", yd, xd, [(96, 40, 8, ("gn", "ib_dac", "VDDA"))],
                    "VDDA")                                                 # MPC1
    yd, _ = section(b, "b", "nmos", yd, xd, [(56, 40, 8, ("gnm", "gn", "VSS"))],
                    "VSS")                                                  # MNGB
    yd, _ = section(b, "t", "nmos", yd, xd, [(104, 10, 8, ("gn", "gn", "gnm"))],
                    "VSS")                                                  # MNGT
    # vh's follower beside its 200 nA source, in the same well
    yd, _ = section(b, "v", "pmos", yd, xd, [
        (8, 40, 8, ("vh", "ib_dac", "VDDA")),     # MPC3, eight
        (2, 0.5, 1, ("VSS", "dump", "vh"))],      # MFH
        "VDDA")
    # nMOS loop pole and the vh reservoir
    yc = y + 1.6 + 3 * TRACK
    rows(b, "c", yc, ["VSS", "xn", "vh"], ["VDDA"], 40.0)
    capacitor(b, xs + 45.0, yc, 14.1, "VDDA/cg", "xn/c")  # XCN
    capacitor(b, xs + 90.0, yc, 11.5, "vh/c", "VSS/c")    # XCH
    # array buses up to their nets' tracks in the sections above
    for col in (p, n):
        for (net, x), (y1, y2) in col.bus.items():
            keys = [k for k in b.tracks if k.split("/")[0] == net and k != "inn/pin"]
            if not keys:
                b.box("Metal2", x - M2W / 2, y1 - 0.2, x + M2W / 2, y2 + 0.2)
                continue
            # the nearest track above the bus's last row, so no via lands among its rows, and
            # not a gate diode's, so the track does not cross the sections
            keys = [k for k in keys if k in b.span and b.span[k][1] < xd - 1.0] or keys
            above = [k for k in keys if b.tracks[k] > y2 + 1.0] or keys
            key = min(above, key=lambda k: abs(b.tracks[k] - y2))
            yt = b.tracks[key]
            b.box("Metal2", x - M2W / 2, min(y1, yt) - 0.2, x + M2W / 2, max(y2, yt) + 0.2)
            b.via("Metal2", "Metal3", x, yt)
            sp = b.span.setdefault(key, [x, x])
            sp[0], sp[1] = min(sp[0], x), max(sp[1], x)
    # switch lines and dump on the top edge
    # IBIAS and ib_dac on the right edge, facing kaudet_bias
    lines = [f"s{t}{g}" for g in bits for t in ("p", "n")]
    high = max(b.tracks.values())
    xright = b.cell.dbbox().right + 1.0
    for net in lines + ["dump"]:
        b.edge(f"{net}/top", high + 0.8)
    b.track("IBIAS/edge", high + 1.4)
    b.cover("IBIAS/edge", xright, xright)
    b.cover("ib_dac/g0", xright, xright)
    # links right of the sections, quiet nets first, then gate lines, then logic
    # The nets that reach the gate diodes link between the nMOS array's buses and the diodes.
    # Links right of everything gave every switch gate line 0.4 pF, which vh's 25 nA charged
    # too slowly after a supply ramp.
    far = {key.split("/")[0] for key, (x1, x2) in b.span.items()
           if x2 > xd - 1.0 and not key.endswith("/edge")}
    assert far == {"VDDA", "ib_dac", "gn", "gnm", "VSS", "vh", "dump"}, far
    quiet = ["VDDD"] + [f"d{t}{g}" for g in bits for t in ("p", "n")] + \
        ["vsp", "xp", "xs5", "vsn", "xn"]
    gate_lines = [f"g{t}{g}{s}" for g in bits for t in ("p", "n") for s in ("i", "d")]
    logic = [n_ for line in lines for n_ in (line, line + "b")]
    b.finish_tracks([(xsec + 4.0, quiet + ["|"] + gate_lines + ["|"] + logic + ["|", "IBIAS"]),
                     (xfar, ["VDDA", "VSS", "gn", "gnm", "ib_dac", "vh", "dump"])], right=True)
    b.pin("inn/pin", xv)
    for net in lines + ["dump"]:
        b.pin(f"{net}/top")
    b.pin("IBIAS/edge", xright)
    b.pin("ib_dac/g0", xright)
    for net in ["VDDA", "VDDD", "VSS"]:
        b.port(net)
    return b


def bias(ly):
    b = Block(ly, "kaudet_bias")
    # IBIAS diode and the OTA's and DAC's copies, interleaved
    # a tie beside every 20 um element, so that no part of one is more than 20 um from a
    # tie (LU.b)
    sd = ["IBIAS", "ib_ota", "ib_dac", "VSS"]
    base = 1.6 + len(sd) * TRACK
    top = rows(b, "m", base, sd, ["IBIAS"], 1.0)
    interdigit(b, "nmos", 0.0, base, "m", 1, 20, "TATCTBTCTCTBTCTATATCTBTCTCTBTCTAT",
               {"A": ("IBIAS", "IBIAS", "VSS"), "B": ("ib_ota", "IBIAS", "VSS"),
                "C": ("ib_dac", "IBIAS", "VSS")}, "VSS")
    # replica copy, ten in series
    chain = []
    for k in range(10):
        d = "irep" if k == 9 else f"nr{k + 1}"
        s_ = "VSS" if k == 0 else f"nr{k}"
        chain.append((1, 20, 1, (d, "IBIAS", s_)))
    top, _ = section(b, "r", "nmos", top, 0.0, chain, "VSS")
    b.finish_tracks([(-2.0, ["VSS", "IBIAS", "ib_dac", "ib_ota", "irep"])])
    for net in ["IBIAS", "ib_ota", "ib_dac", "irep", "VSS"]:
        b.port(net)
    # VDDA pin, a labelled Metal3 stub with nothing on it
    b.box("Metal3", -2.0, top + 1.0, 2.0, top + 1.2)
    b.box("Metal3.pin", -2.0, top + 1.0, -1.6, top + 1.2)
    b.cell.shapes(b.layer("Metal3.pin")).insert(pya.DText("VDDA", -1.8, top + 1.1))
    return b


def main():
    ly = pya.Layout()
    ly.dbu = 0.001
    os.makedirs(OUT, exist_ok=True)
    cells = []
    for make in (cfb, ota, dac, bias):
        b = make(ly)
        b.cell.write(os.path.join(OUT, b.cell.name + ".gds"))
        bb = b.cell.dbbox()
        print(b.cell.name, bb, f"{bb.width():.2f} x {bb.height():.2f} um")
        print("  pins", " ".join(f"{n}({x - bb.left:.2f}, {y - bb.bottom:.2f})"
                                 for n, (x, y) in b.pins.items()))
        cells.append(b.cell)
    png = globals().get("png")
    if png:
        # one tile a cell, each zoomed to its tile, labelled; for the datasheet's figure only
        top = ly.create_cell("kaudet_core")
        label = ly.layer(63, 0)
        x, boxes = 0.0, []
        for c in cells:
            bb = c.dbbox()
            top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x - bb.left, -bb.bottom)))
            box = pya.DBox(x, 0, x + bb.width(), bb.height())
            text = pya.DText(c.name, x, bb.height() + 0.03 * max(bb.width(), bb.height()))
            text.size = 0.05 * max(bb.width(), bb.height())
            top.shapes(label).insert(text)
            boxes.append(box.enlarged(0.03 * box.width(), 0.03 * box.height() + text.size * 1.6))
            x += bb.width() + 50.0
        view = pya.LayoutView()
        view.show_layout(ly, False)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        props = pya.LayerPropertiesNode()
        props.source = "63/0"
        props.frame_color = props.fill_color = 0xffffff
        view.insert_layer(view.end_layers(), props)
        view.set_config("apply-text-trans", "true")
        view.set_config("text-font", "1")
        view.set_config("background-color", "#000000")
        view.active_cellview().cell = top
        view.max_hier()
        w, h = 800, 560
        image = pya.PixelBuffer(2 * w, 2 * h)
        for k, box in enumerate(boxes):
            view.zoom_box(box)
            tile = view.get_pixels(w, h)
            x0, y0 = (k % 2) * w, (k // 2) * h
            for j in range(h):
                for i in range(w):
                    image.set_pixel(x0 + i, y0 + j, tile.pixel(i, j))
        image.write_png(png)
        print("wrote", png)

main()
