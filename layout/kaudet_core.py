# KAUDET drawn core (OTA, Cf and switch, DAC, bias) from the kit's PCells
# Run: klayout -zz -r layout/kaudet_core.py -rd out=build/layout (make layout)
import os
import pya

OUT = globals().get("out", "build/layout")
LIB = "SG13_dev"

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
     "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
     "pSD": (14, 0), "NWell": (31, 0), "Via1": (19, 0), "Via2": (29, 0),
     "TopMetal1": (126, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
     "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}

# tracks: Metal3 horizontal, Metal2 vertical stubs
M2W, M3W = 0.20, 0.20
TRACK = 0.60           # Metal3 track pitch


class Block:
    """One drawn cell: devices placed from PCells, nets on Metal3 tracks."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.tracks = {}          # net -> y of its Metal3 track
        self.span = {}            # net -> [xmin, xmax] touched on its track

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

    def finish_tracks(self, xlink, right=False, far=None):
        """Join the tracks of one net with Metal2 links left of xlink (right of it with
        right=True), then draw them. far = (x, nets): those nets' links start at x."""
        nets = {}
        for key in self.span:
            nets.setdefault(key.split("/")[0], []).append(key)
        count = {}
        for net, keys in sorted(nets.items()):
            if len(keys) < 2:
                continue
            x0 = far[0] if far and net in far[1] else xlink
            k = count[x0] = count.get(x0, -1) + 1
            x = x0 + 0.8 * k if right else x0 - 0.8 * k
            ys = sorted(self.tracks[key] for key in keys)
            self.box("Metal2", x - M2W / 2, min(ys) - 0.1, x + M2W / 2, max(ys) + 0.1)
            for ya, yb in zip(ys, ys[1:]):
                if yb - ya < 1.0:
                    # adjacent tracks of one net: one pad over both vias, no notch
                    for m in ("Metal2", "Metal3"):
                        self.box(m, x - 0.2, ya - 0.2, x + 0.2, yb + 0.2)
            for key in keys:
                self.via("Metal2", "Metal3", x, self.tracks[key])
                self.span[key][0] = min(self.span[key][0], x)
                self.span[key][1] = max(self.span[key][1], x)
        for key, (x1, x2) in self.span.items():
            y = self.tracks[key]
            self.box("Metal3", min(x1, x2 - 0.4) - 0.145, y - M3W / 2, x2 + 0.145, y + M3W / 2)

    def port(self, net):
        """Pin and label on the net's first Metal3 track, at its left end."""
        key = sorted(k for k in self.span if k.split("/")[0] == net)[0]
        y, x = self.tracks[key], self.span[key][0]
        self.box("Metal3.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.cell.shapes(self.layer("Metal3.pin")).insert(pya.DText(net, x, y))


def shapes(layout, sub, t, layer):
    """Boxes of one layer of a placed PCell, in block coordinates, left to right."""
    li = layout.layer(*layer)
    boxes = {(round(x.left, 3), round(x.bottom, 3), round(x.right, 3), round(x.top, 3))
             for x in (t * sh.dbbox() for sh in sub.shapes(li).each())}
    return sorted(boxes)


def mos(b, kind, x, y, w, l, ng, nets, row="r"):
    """A MOS PCell at (x, y) with nets (d, g, s). Source and drain columns drop Metal2
    stubs down to their tracks; the outer columns jog out on Metal1 first so that the
    stubs keep Metal2 spacing. The gate gets a poly strap and one contact above."""
    d, g, s = nets
    sub, t = b.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=f"{ng}")
    finger = w / ng
    # narrow fingers get 0.26 um dogbone contacts
    colh = max(finger, 0.26)
    cols = [c for c in shapes(b.ly, sub, t, L["Metal1"]) if abs(c[3] - c[1] - colh) < 1e-3]
    gates = [p for p in shapes(b.ly, sub, t, L["GatPoly"]) if p[3] - p[1] > finger]
    bbox = t * sub.dbbox()
    assert len(cols) == ng + 1 and len(gates) == ng, (kind, w, l, ng, cols, gates)
    yc = y + min(finger, 0.5) / 2
    for i, c in enumerate(cols):
        net = s if i % 2 == 0 else d
        xc = (c[0] + c[2]) / 2
        if i == 0 or i == len(cols) - 1:
            xj = xc - 0.5 if i == 0 else xc + 0.5
            b.box("Metal1", min(xc, xj) - 0.08, yc - 0.105, max(xc, xj) + 0.08, yc + 0.105)
            xc = xj
        b.drop(f"{net}/{row}", xc, yc)
    top = gates[0][3]
    b.box("GatPoly", gates[0][0], top - 0.02, gates[-1][2], top + 0.45)
    xg = (gates[0][0] + gates[-1][2]) / 2
    yg = top + 0.3
    b.via("GatPoly", "Metal1", xg, yg)
    b.drop(f"{g}/{row}g", xg, yg)
    return bbox


def tap(b, kind, x, y, key):
    """Substrate or well tie, 1 um wide, dropped to its track."""
    b.pcell(kind, x, y, w="1u", l="1u")
    b.drop(key, x + 0.5, y + 0.39)


def capacitor(b, x, y, side, top_net, bottom_net):
    """cap_cmim, side x side um. Bottom plate (Metal5) through a stack in its margin below;
    top plate (TopMetal1) through a bar up to a stack above, clear of the bottom plate."""
    b.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    xb, yb = x + side / 2 - 1.0, y - 0.35
    b.via("Metal2", "Metal5", xb, yb)
    b.drop(bottom_net, xb, yb, bottom="Metal2")
    xt, yt = x + side / 2 + 1.0, y + side + 2.0
    b.box("TopMetal1", xt - 0.82, y + side - 1.0, xt + 0.82, yt)
    b.via("Metal2", "TopMetal1", xt, yt)
    b.drop(top_net, xt, yt, bottom="Metal2")


def cfb(ly):
    b = Block(ly, "kaudet_cfb")
    for i, net in enumerate(["VSS", "vref", "inn", "mid", "out", "phib", "phid", "VDDD"]):
        b.track(f"{net}/r", -1.0 - i * TRACK)
    for i, net in enumerate(["phi", "phib", "phid"]):
        b.track(f"{net}/rg", 5.0 + i * TRACK)
    x = 0.0
    for nets, w, l, ng in [
            (("out", "phid", "mid"), 6, 0.13, 2),      # MS1 outer switch, wide
            (("mid", "phi", "inn"), 0.8, 0.13, 1),     # MS2 inner switch, small charge
            (("mid", "phib", "vref"), 0.3, 0.13, 1),   # MS3 mid clamp
            (("inn", "phib", "inn"), 0.42, 0.13, 1),   # MD injection dummy
            (("phib", "phi", "VSS"), 0.3, 0.13, 1),    # MINN
            (("phid", "phib", "VSS"), 0.3, 0.13, 1)]:  # MI2N
        x = mos(b, "nmos", x, 0.0, w, l, ng, nets).right + 1.6
    tap(b, "ptap1", x, 0.0, "VSS/r")
    x += 3.0
    xw = x
    for nets, w, l, ng in [
            (("phib", "phi", "VDDD"), 0.6, 0.13, 1),   # MINP
            (("phid", "phib", "VDDD"), 0.6, 0.13, 1)]:  # MI2P
        x = mos(b, "pmos", x, 0.0, w, l, ng, nets).right + 1.6
    tap(b, "ntap1", x, 0.0, "VDDD/r")
    b.box("NWell", xw - 0.4, -0.4, x + 1.4, 1.4)
    x += 3.0
    capacitor(b, x, 0.8, 8.1, "inn/r", "out/r")    # Cf, top plate on inn
    b.finish_tracks(-1.5)
    for net in ["inn", "out", "phi", "vref", "VDDD", "VSS"]:
        b.port(net)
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


def interdigit(b, kind, x, y, row, w, l, pattern, nets, tie=None):
    """Single fingers in the given order (A, B, ... and D for a dummy); T is a tie."""
    for c in pattern:
        if c == "T":
            tap(b, "ntap1" if kind == "pmos" else "ptap1", x, y, f"{tie}/{row}")
            x += 2.6
        else:
            x = mos(b, kind, x, y, w, l, 1, nets[c], row).right + 1.6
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
    top = -1.6

    def row(name, sd, g, height):
        nonlocal top
        y = top + 1.6 + len(sd) * TRACK
        top = rows(b, name, y, sd, g, height)
        return y

    # sinks paired ABBA, long-L bias devices
    y = row("n1", ["fa", "fb", "VSS", "o1s", "nb", "nx"], ["nb", "nx"], 8.4)
    x = interdigit(b, "nmos", 0.0, y, "n1", 4.3, 20, "ATBTBTATABTBTA",
                   {"A": ("fa", "nb", "VSS"), "B": ("fb", "nb", "VSS")}, "VSS")  # MN1, MN2
    tap(b, "ptap1", x, y, "VSS/n1")
    place(b, "nmos", x + 2.6, y, "n1", [
        (16.8, 20, 2, ("o1s", "nb", "VSS")),     # MN9 follower sink
        (4.2, 20, 1, ("nb", "nb", "VSS")),       # MNB1
        (2.1, 20, 1, ("nx", "nx", "VSS"))],      # MNB2B
        tie="VSS")
    # cascodes paired ABBA, second stage, switch drivers
    y = row("n2", ["pm", "fa", "o1", "fb", "ncas", "nx", "VDDA", "o1s", "out", "VSS", "phib",
                   "phid", "cx", "cz", "trk", "trs"],
            ["ncas", "o1", "o1s", "phi", "phib", "phid", "trk", "trs"], 6.0)
    # Phase-driven devices first, beside the links, so that the phase tracks stay short beside
    # pm and out: at the rows' far ends they set a reset pedestal of 1.05 mV at tt and 3.2 mV
    # at ff_hot (cfb_sw on the extraction; -0.26 and -0.34 mV here).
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
        (10, 1, 4, ("out", "o1s", "VSS"))],      # MN6 second stage
        tie="VSS")
    # pMOS on VDDA: bias, tail, load, mirror pair ABBA, mirror node cap
    y = row("p", ["ibias", "nb", "ncas", "tail", "out", "trk", "sa", "sb", "VDDA", "cx", "cz"],
            ["ibias", "pm", "phib", "phid"], 10.0)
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
    x = interdigit(b, "pmos", x, y, "p", 6, 18, "ATBTBTA",
                   {"A": ("sa", "pm", "VDDA"), "B": ("sb", "pm", "VDDA")}, "VDDA")  # MP3, MP4
    tap(b, "ntap1", x, y, "VDDA/p")
    x = place(b, "pmos", x + 2.6, y, "p", [
        (40, 6, 4, ("VDDA", "pm", "VDDA")),      # MCM, two halves
        (40, 6, 4, ("VDDA", "pm", "VDDA"))],
        tie="VDDA")
    well(b, -0.5, y, x, y + 10.0)
    # input pair, ABBA with a dummy at each end, in its own well on tail
    y = row("t", ["fa", "fb", "tail"], ["inn", "inp", "tail"], 18.75)
    x = 0.0
    for part in ["DABBAABBA", "ABBAABBAD"]:
        tap(b, "ntap1", x, y, "tail/t")
        x = interdigit(b, "pmos", x + 2.6, y, "t", 18.75, 1.5, part,
                       {"A": ("fa", "inn", "tail"), "B": ("fb", "inp", "tail"),
                        "D": ("tail", "tail", "tail")})                      # MP1, MP2
    tap(b, "ntap1", x, y, "tail/t")
    well(b, -0.5, y, x + 1.0, y + 18.75)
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
    # phase links nearest the devices, 2.8 um clear of the others
    b.finish_tracks(-6.4, far=(-2.0, {"phi", "phib", "phid"}))
    for net in ["inp", "inn", "out", "phi", "ibias", "VDDA", "VDDD", "VSS"]:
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
        """Unit rows in the centroid order between dummy rows, a tie every eight rows, then
        the reference's fingered rows. A unit is n devices in series; the half cell is two
        rows, the second mirrored, joined by the node half[0] on a right bus."""
        self.tie(length); self.step(1.6)
        self.chain(n, w, l, None); self.step(pitch)
        for k, g in enumerate(order):
            if g == "h0":
                self.chain(n, w, l, half[0])
            elif g == "h1":
                self.chain(n, w, l, half[1], source=half[0], flip=True)
            else:
                self.chain(n, w, l, group + g)
            self.step(pitch)
            if k % 8 == 7:
                self.tie(length); self.step(1.6)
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
    strip = max(l for w, l, ng, nets in devices) > 30
    lift = 2.0 if strip else 0.0
    base += lift
    top = rows(b, name, base - lift, sd, g, height + lift)
    x = place(b, kind, x0, base, name, devices, tie=tie)
    if strip:
        # tie strip along the row: long devices reach no tie at their ends
        tkind = "ntap1" if kind == "pmos" else "ptap1"
        b.pcell(tkind, x0, base - 1.9, w=f"{round(x - x0 - 3.0, 2)}u", l="1u")
        b.drop(f"{tie}/{name}", x0 + 0.5, base - 1.4)
    if kind == "pmos":
        well(b, x0 - 0.5, base - lift, x, base + height)
    return top, x


def dac(ly):
    b = Block(ly, "kaudet_dac")
    order = centroid()
    # pMOS source array: one device a unit, reference rows of six fingers
    lp = LP * SP
    p = Column(b, "pmos", 0.0, 0.0, "ib_dac", "vsp",
               ["dp4", "dp3", "dp2", "dp1", "dp0", "ph_0", "xp"], "VDDA", left=["dph"])
    p.xr = lp + 2.5
    p.array(order, 1, WP, lp, lp, WP + 1.3, "dp", ("ph_0", "dph"), PP, 6, WP, LP, 36)
    well(b, -3.0, -0.5, p.xr - 1.0, p.y)
    # nMOS sink array: eight elements in series a unit, reference rows of eight fingers
    x0 = p.xr + 7 * 0.8 + 8.0
    ln = SN * (LN + 0.68 + 0.6)
    n = Column(b, "nmos", x0, 0.0, "gn", "vsn",
               ["dn4", "dn3", "dn2", "dn1", "dn0", "nh_0_7", "xn"], "VSS", left=["dnh"])
    n.xr = x0 + ln + 2.0
    n.array(order, SN, WN, LN, ln, WN + 1.3, "dn", ("nh_0_7", "dnh"), PN, 8, WN, LN, 48)
    # switches, drivers and bias above the arrays, clear of the array buses
    xs = x0 + 3.0
    y = max(p.y, n.y) + 2.0
    xsec = 0.0

    def stack(*args):
        """One section above the last; xsec follows the widest."""
        nonlocal y, xsec
        y, right = section(b, *args)
        xsec = max(xsec, right)

    sw = []
    for g in [gg for gg, _ in GROUPS] + ["h"]:
        for t in ("p", "n"):
            sw.append((WS, LS, 1, ("inn", f"g{t}{g}i", f"d{t}{g}")))
            sw.append((WS, LS, 1, ("dump", f"g{t}{g}d", f"d{t}{g}")))
    stack("sw", "nmos", y, xs, sw, "VSS")
    hn, hp, iv_n, iv_p = [], [], [], []
    for g in [gg for gg, _ in GROUPS] + ["h"]:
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
    # xp's sink: nine elements in series on IBIAS, in two rows
    chain = [(1, 20, 1, ("xp" if k == 8 else f"xs{k + 1}", "IBIAS",
                         "VSS" if k == 0 else f"xs{k}")) for k in range(9)]   # MNC1 to MNC9
    stack("nc", "nmos", y, xs, chain[:5], "VSS")
    stack("nd", "nmos", y, xs, chain[5:], "VSS")
    stack("nb", "nmos", y, xs, [
        (0.3, 60, 1, ("vsn", "xn", "VSS"))]    # MSN servo
        + [(WS, LS, 1, ("vh", "vh", "dump"))] * 8,  # MNH switch gate level, eight
        "VSS")
    stack("pb", "pmos", y, xs, [
        (1, 40, 1, ("xn", "ib_dac", "VDDA")),       # MPC2
        (0.3, 40, 1, ("vsp", "xp", "VDDA"))],       # MSP servo
        "VDDA")
    # gate diodes (MPG, MNGB and MNGT) and the nMOS diode's copy (MPC1), 80 elements each in
    # rows of ten fingers, and the 200 nA to vh (MPC3), right of the arrays' buses
    xfar = n.xr + 7 * 0.8 + 4.0
    xd = xfar + 16.0
    yd = 0.0
    for k in range(8):
        yd, _ = section(b, f"g{k}", "pmos", yd, xd, [(10, 40, 10, ("ib_dac", "ib_dac", "VDDA"))],
                        "VDDA")                                             # MPG
        yd, _ = section(b, f"c{k}", "pmos", yd, xd, [(10, 40, 10, ("gn", "ib_dac", "VDDA"))],
                        "VDDA")                                             # MPC1
        yd, _ = section(b, f"b{k}", "nmos", yd, xd, [(10, 40, 10, ("gnm", "gn", "VSS"))],
                        "VSS")                                              # MNGB
        yd, _ = section(b, f"t{k}", "nmos", yd, xd, [(40, 10, 10, ("gn", "gn", "gnm"))],
                        "VSS")                                              # MNGT
    yd, _ = section(b, "v", "pmos", yd, xd, [(8, 40, 8, ("vh", "ib_dac", "VDDA"))],
                    "VDDA")                                                 # MPC3, eight
    # nMOS loop pole and the vh reservoir
    yc = y + 1.6 + 3 * TRACK
    rows(b, "c", yc, ["VSS", "xn", "vh"], ["VDDA"], 40.0)
    capacitor(b, xs + 45.0, yc, 14.1, "VDDA/cg", "xn/c")  # XCN
    capacitor(b, xs + 90.0, yc, 11.5, "vh/c", "VSS/c")    # XCH
    # array buses up to their nets' tracks in the sections above
    for col in (p, n):
        for (net, x), (y1, y2) in col.bus.items():
            keys = [k for k in b.tracks if k.split("/")[0] == net]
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
    # Links right of the sections, clear of the arrays' buses; the nets that reach the gate
    # diodes link between the nMOS array's buses and the diodes. Links right of everything
    # gave every switch gate line 0.4 pF, which vh's 25 nA charged too slowly after a supply
    # ramp.
    far = {key.split("/")[0] for key, (x1, x2) in b.span.items() if x2 > xd - 1.0}
    b.finish_tracks(xsec + 4.0, right=True, far=(xfar, far))
    for net in ["inn", "dump", "ib_dac", "IBIAS", "sp4", "sp3", "sp2", "sp1", "sp0", "sph",
                "sn4", "sn3", "sn2", "sn1", "sn0", "snh", "VDDA", "VDDD", "VSS"]:
        b.port(net)
    return b


def bias(ly):
    b = Block(ly, "kaudet_bias")
    # IBIAS diode, the OTA's 1:1 and the DAC's 2:1 copies, interleaved, one element a finger;
    # a tie every two elements (LU.b: four 20 um elements between ties were too far)
    sd = ["IBIAS", "ib_ota", "ib_dac", "VSS"]
    base = 1.6 + len(sd) * TRACK
    top = rows(b, "m", base, sd, ["IBIAS"], 1.0)
    interdigit(b, "nmos", 0.0, base, "m", 1, 20, "TACTBCTCBTCATACTBCTCBTCAT",
               {"A": ("IBIAS", "IBIAS", "VSS"), "B": ("ib_ota", "IBIAS", "VSS"),
                "C": ("ib_dac", "IBIAS", "VSS")}, "VSS")
    # 1/40 copy for the replica: ten elements in series
    chain = []
    for k in range(10):
        d = "irep" if k == 9 else f"nr{k + 1}"
        s_ = "VSS" if k == 0 else f"nr{k}"
        chain.append((1, 20, 1, (d, "IBIAS", s_)))
    top, _ = section(b, "r", "nmos", top, 0.0, chain, "VSS")
    b.finish_tracks(-2.0)
    for net in ["IBIAS", "ib_ota", "ib_dac", "irep", "VSS"]:
        b.port(net)
    # VDDA is a pin of the cell with nothing on it here: a labelled Metal3 stub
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
        print(b.cell.name, b.cell.dbbox())
        cells.append(b.cell)
    png = globals().get("png")
    if png:
        # the cells side by side, for the datasheet's figure only
        top = ly.create_cell("kaudet_core")
        x = 0.0
        for c in cells:
            bb = c.dbbox()
            top.insert(pya.DCellInstArray(c.cell_index(), pya.DTrans(x - bb.left, -bb.bottom)))
            x += bb.width() + 20.0
        view = pya.LayoutView()
        view.show_layout(ly, False)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        view.active_cellview().cell = top
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, 1200, 600)
        print("wrote", png)


main()
