"""posring_dco on sky130A, drawn with klayout.db into build/layout/posring_dco.gds.

Two rows share the VSS rail: the ring's stages above, the coarse ranks mirrored below, each cell under
the stage whose node it loads. A third row under the second, sharing its VDDA rail, holds the tracking
bank under stage 3. Local wiring is li1. A pin that leaves its strip is a met1 vertical to a met2 track
of its net, and no two nets' verticals share an x.
"""
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "posring_dco.gds")

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "met1_label": (68, 5),
    "met2_label": (69, 5),
}
SPACING = {"li": 0.17, "met1": 0.14, "met2": 0.14, "poly": 0.21}
RAILS = ("VSS", "VDDA")

# device rules used below
CUT = 0.17           # licon, mcon
CONTACTED = 0.29     # a contacted column: licon and 0.06 to either gate
OPEN = 0.21          # diffusion between series gates with no contact
ENDCAP = 0.13
PIN_W = 0.26         # met1 pins and met2 tracks carry a via
WIRE_W = 0.14        # met1 and met2 between their pads
PIN_PITCH = 0.40
TRACK_PITCH = 0.40
LEVEL = 0.54         # pitch of the gate pad levels in the channel


def snap(v):
    return round(v / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("posring_dco")
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.shapes = {k: [] for k in SPACING}
        self.mirror = False
        self.offset = 0.0

    def at(self, row):
        """Draw in this row's coordinates from here on (None: the block's own)."""
        self.mirror = row.mirror if row else False
        self.offset = row.offset if row else 0.0

    def y(self, v):
        return self.offset + (-v if self.mirror else v)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        x0, x1 = sorted((x0, x1))
        box = (snap(x0), snap(y0), snap(x1), snap(y1))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(*box).to_itype(self.layout.dbu))
        if layer in self.shapes:
            self.shapes[layer].append((box, net))

    def label(self, layer, x, y, text):
        self.top.shapes(self.index[layer]).insert(
            db.DText(text, db.DTrans(db.DPoint(snap(x), snap(self.y(y))))))

    def cut(self, layer, x, y):
        h = CUT / 2 if layer != "via" else 0.075
        self.rect(layer, x - h, y - h, x + h, y + h)

    def check(self):
        """Different nets closer than their layer's spacing (a short or a DRC error)."""
        bad = []
        for layer, items in self.shapes.items():
            s = SPACING[layer] - 1e-6
            items = sorted(items, key=lambda t: t[0][0])
            for i, (a, na) in enumerate(items):
                for b, nb in items[i + 1:]:
                    if b[0] - a[2] >= s:
                        break
                    if na == nb or na is None and nb is None:
                        continue
                    dx = max(0.0, b[0] - a[2], a[0] - b[2])
                    dy = max(0.0, b[1] - a[3], a[1] - b[3])
                    if (dx * dx + dy * dy) ** 0.5 < s:
                        bad.append((layer, na, nb, a, b))
        return bad


class Row:
    """One row between a VSS rail at y = 0 and a VDDA rail above, the channel between the nmos
    (diffusion tops at yn) and the pmos (bottoms at yp)."""

    def __init__(self, d, mirror, hn, hp, under=1.6, over=1.6):
        self.d, self.mirror, self.offset = d, mirror, 0.0
        self.yn = 0.5 + hn
        self.levels_n = [self.yn + 0.37 + LEVEL * k for k in range(2)]
        self.yp = self.yn + 0.74 + 3 * LEVEL
        self.levels_p = [self.yp - 0.37 - LEVEL * k for k in range(2)]
        self.ypt = self.yp + hp
        self.yv = self.ypt + 0.6
        # tracks run over the strips as well as the channel
        self.track_lo = self.yn - min(hn, under)
        self.tracks = int((self.yp + min(hp, over) - self.track_lo) / TRACK_PITCH) + 1
        self.pins = []      # (x, net, y from, kind)
        self.x1 = 0.0
        self.node_y = None
        self.zones = {}
        self.static_y = None
        self.cross = set()

    # strips of diffusion
    def strip(self, x0, kind, width, items, lift=0.0, drop=0.0):
        """items: ('c', net[, 'local']) a contacted column, ('o',) an open gap, ('g', net, L, pad)
        a gate. pad: (column index, level) places its contact above that column, or None when
        another gate's pad serves it (a bar at the same level joins them). Returns the column
        centres and the strip's right end."""
        d = self.d
        d.at(self)
        n = kind == "n"
        yb = self.yn - width - drop if n else self.yp + lift
        yt = yb + width
        x = x0
        cols, gates = [], []
        for it in items:
            if it[0] == "c":
                cols.append((x + CONTACTED / 2, it[1], len(it) > 2))
                x += CONTACTED
            elif it[0] == "o":
                x += OPEN
            else:
                gates.append((x + it[2] / 2, it[1], it[2], it[3], len(cols)))
                x += it[2]
        d.rect("diff", x0, yb, x, yt)
        count = max(1, int((width - 0.12 + CUT) / (2 * CUT)))
        first = yb + width / 2 - (count - 1) * CUT
        cuts = [first + 2 * CUT * k for k in range(count)]
        for xc, net, local in cols:
            for yc in cuts:
                d.cut("licon", xc, yc)
            lo, hi = cuts[0] - CUT / 2 - 0.08, cuts[-1] + CUT / 2 + 0.08
            if net in RAILS:
                if n:
                    lo = 0.0
                else:
                    hi = self.yv
            d.rect("li", xc - CUT / 2, lo, xc + CUT / 2, hi, net)
            if net not in RAILS and not local:
                ym = cuts[-1] if n else cuts[0]
                d.cut("mcon", xc, ym)
                self.pins.append((xc, net, ym, "sd"))
        levels = self.levels_n if n else self.levels_p
        pads = {}
        for xg, net, length, pad, _ in gates:
            if pad not in (None, "common", "up"):
                pads[(net, pad)] = cols[pad[0]][0] if isinstance(pad[0], int) else x0 + pad[0]
        for xg, net, length, pad, ci in gates:
            far = yb - ENDCAP if n else yt + ENDCAP
            if pad == "common":
                # pmos gate of an inverter: its poly runs down to the nmos gate's pad
                d.rect("poly", xg - length / 2, self.levels_n[0], xg + length / 2, far, net)
                continue
            if pad == "up":
                # nmos gate of an inverter whose pad is over its pmos: its poly runs up to the pmos
                d.rect("poly", xg - length / 2, far, xg + length / 2, self.yp, net)
                continue
            key = pad
            if key is None:
                key = next(k[1] for k in pads if k[0] == net)
            xp = pads[(net, key)]
            yl = self.level(levels, key[1], yt)
            if key[1] == "top":
                far = yb - ENDCAP
            near = yt if n or key[1] == "top" else yb
            if length > 0.5 and abs(xp - xg) < length / 2:
                # a long gate necks down to its pad beyond the diffusion
                cap = near + (ENDCAP if near == yt else -ENDCAP)
                d.rect("poly", xg - length / 2, far, xg + length / 2, cap, net)
                d.rect("poly", xp - 0.135, cap, xp + 0.135, yl, net)
                d.rect("poly", xp - 0.135, yl - 0.165, xp + 0.135, yl + 0.165, net)
                continue
            d.rect("poly", xg - length / 2, far, xg + length / 2, yl, net)
            d.rect("poly", min(xp - 0.135, xg - length / 2), yl - 0.165,
                   max(xp + 0.135, xg + length / 2), yl + 0.165, net)
        for (net, key), xp in pads.items():
            yl = self.level(levels, key[1], yt)
            d.cut("licon", xp, yl)
            if key[1] == "top":
                # a pad over the strip lies outside the channel's npc
                d.rect("npc", xp - 0.185, yl - 0.185, xp + 0.185, yl + 0.185)
            d.rect("li", xp - CUT / 2, yl - 0.185, xp + CUT / 2, yl + 0.185, net)
            if key[1] == "top" and net == "VDDA":
                d.rect("li", xp - CUT / 2, yl, xp + CUT / 2, self.yv, net)
                continue
            d.cut("mcon", xp, yl)
            self.pins.append((xp, net, yl, "gate"))
        self.x1 = max(self.x1, x)
        return [c[0] for c in cols], x

    def level(self, levels, key, yt):
        if key == "top":
            return yt + 0.4
        if key == "far":
            return self.levels_p[0]
        return levels[key]

    def riser(self, x, net):
        """A pin at x that joins this row's channel to the other row's (the ring nodes)."""
        self.pins.append((x, net, None, "riser"))

    # channel wiring
    def wire(self):
        """met2 tracks by net, over the whole row: a ring node takes the free track nearest the
        channel's middle with no other ring node beside it, a net with pads on pmos gates only
        the nearest above the middle, one with pads on nmos gates only the nearest below."""
        d = self.d
        d.at(self)
        nets = {}
        for x, net, y, kind in self.pins:
            nets.setdefault(net, []).append((x, y))
        middle = (self.yn + self.yp) / 2
        ys = [self.track_lo + TRACK_PITCH * t for t in range(self.tracks)]
        self.track_of = {}
        used = []

        def prefer(net):
            pins = nets[net]
            if net in self.cross:
                if net in self.zones:
                    return self.yn - 0.4 if self.zones[net] == "low" else self.yp + 0.4
                return self.node_y if self.node_y is not None else middle
            up = any(y is not None and y > self.yp - 1.2 and y < self.yp for x, y in pins)
            down = any(y is not None and y > self.yn and y < self.yn + 1.7 for x, y in pins)
            if self.static_y is not None:
                return self.static_y
            # a pad's vertical stays short: the track sits just past the pads' levels
            if up and not down:
                return self.levels_p[-1] - 0.4
            if down and not up:
                return self.levels_n[-1] + 0.4
            return middle

        def free(t, lo, hi):
            return all(hi + SPACING["met2"] <= a or lo >= b + SPACING["met2"]
                       for a, b, tt, n in used if tt == t)

        def lonely(net, t, lo, hi):
            # neighbouring stages' nodes swing against each other: two tracks apart
            k = int(net[1:])
            near = {f"S{k % 5 + 1}", f"S{(k - 2) % 5 + 1}"}
            return all(hi <= a or lo >= b for a, b, tt, n in used
                       if n in self.cross and abs(tt - t) <= (2 if n in near else 0))

        todo = [n for n in nets if n in self.cross or
                max(x for x, y in nets[n]) - min(x for x, y in nets[n]) > 0.01]
        # met1 already fixed: the pins of nets with no track, as stubs
        verticals = []
        for net in nets:
            if net not in todo:
                ys_net = [y for x, y in nets[net] if y is not None]
                for x, y in nets[net]:
                    if y is not None:
                        verticals.append((x, min(ys_net) - 0.16, max(ys_net) + 0.16, net))

        def clear(net, yt):
            for x, y in nets[net]:
                if y is None:
                    continue
                lo, hi = min(y, yt) - 0.16, max(y, yt) + 0.16
                for xv, a, b, nv in verticals:
                    if nv != net and abs(xv - x) < PIN_PITCH - 1e-6 and lo < b + 0.14 and a < hi + 0.14:
                        return False
            return True
        todo.sort(key=lambda n: (n not in self.cross, -len(nets[n])))
        def apart(t, lo, hi):
            return all(hi <= a or lo >= b for a, b, tt, n in used
                       if n in self.cross and abs(tt - t) == 1)

        for net in todo:
            xs = [x for x, y in nets[net]]
            lo, hi = min(xs) - 0.16, max(xs) + 0.16
            pref = prefer(net)
            # other nets keep a track away from the ring nodes where they can
            order = sorted(range(self.tracks), key=lambda t: (not apart(t, lo, hi),
                                                               abs(ys[t] - pref)))
            zone = self.zones.get(net)
            if zone == "low":
                order = [t for t in order if ys[t] < self.yn - 0.4]
            elif zone == "high":
                order = [t for t in order if ys[t] > self.yp + 0.4]
            for t in order:
                if free(t, lo, hi) and (net not in self.cross or lonely(net, t, lo, hi)) and \
                        clear(net, ys[t]):
                    used.append((lo, hi, t, net))
                    self.track_of[net] = t
                    for x, y in nets[net]:
                        if y is not None:
                            verticals.append((x, min(y, ys[t]) - 0.16, max(y, ys[t]) + 0.16, net))
                    break
            else:
                raise SystemExit(f"no free track for {net} (row at {self.offset}, mirror {self.mirror})")
        for net, t in self.track_of.items():
            yt = ys[t]
            xs = [x for x, y in nets[net]]
            d.rect("met2", min(xs), yt - WIRE_W / 2, max(xs), yt + WIRE_W / 2, net)
            for a, b in pads(xs):
                d.rect("met2", a - 0.16, yt - PIN_W / 2, b + 0.16, yt + PIN_W / 2, net)
        for x, net, y, kind in self.pins:
            yt = self.track_y(net)
            if kind == "riser":
                continue
            if yt is None:
                # every pin of the net at this x: one vertical joins them
                ys_here = [p[2] for p in self.pins if p[1] == net and abs(p[0] - x) < 0.01]
                yt = max(ys_here) if y == min(ys_here) else y
            lo, hi = sorted((y, yt))
            vertical(d, x, lo, hi, net)
            if net in self.track_of:
                d.cut("via", x, yt)

    def track_y(self, net):
        t = self.track_of.get(net)
        return None if t is None else self.track_lo + TRACK_PITCH * t

    def frame(self, x0, x1):
        """Rails with their taps, implants and the well over the row's length."""
        d = self.d
        d.at(self)
        d.rect("tap", x0, -0.205, x1, 0.205)
        d.rect("psdm", x0 - 0.125, -0.33, x1 + 0.125, 0.33)
        d.rect("li", x0, -0.24, x1, 0.24, "VSS")
        d.rect("nsdm", x0 - 0.125, 0.33, x1 + 0.125, self.yn + 0.125)
        d.rect("psdm", x0 - 0.125, self.yp - 0.125, x1 + 0.125, self.ypt + 0.27)
        d.rect("tap", x0, self.yv - 0.205, x1, self.yv + 0.205)
        d.rect("nsdm", x0 - 0.125, self.yv - 0.33, x1 + 0.125, self.yv + 0.33)
        d.rect("nwell", x0 - 0.3, self.yp - 0.45, x1 + 0.3, self.yv + 0.4)
        d.rect("li", x0, self.yv - 0.24, x1, self.yv + 0.24, "VDDA")
        d.rect("npc", x0, self.levels_n[0] - 0.185, x1, self.levels_p[0] + 0.185)
        x = x0 + 0.3
        while x < x1 - 0.3:
            d.cut("licon", x, 0)
            d.cut("licon", x, self.yv)
            x += 0.34


def vertical(d, x, lo, hi, net):
    """met1 from a cut at lo to a cut at hi, at the minimum width between its pads."""
    d.rect("met1", x - WIRE_W / 2, lo, x + WIRE_W / 2, hi, net)
    for a, b in pads([lo, hi]):
        d.rect("met1", x - PIN_W / 2, a - 0.16, x + PIN_W / 2, b + 0.16, net)


def pads(cuts):
    """Spans of via pads along a wire: pads closer than the spacing rule are merged, since the
    notch between them would be a spacing error."""
    spans = []
    for c in sorted(cuts):
        if spans and c - spans[-1][1] < 0.32 + 0.3:
            spans[-1][1] = c
        else:
            spans.append([c, c])
    return spans


# cells: x is the left edge, each returns its right edge
def inverter(r, x, a, y, wn, wp, length=0.15):
    r.strip(x, "n", wn, [("c", "VSS"), ("g", a, length, (0, 0)), ("c", y)])
    r.strip(x, "p", wp, [("c", "VDDA"), ("g", a, length, "common"), ("c", y)])
    return x + 2 * CONTACTED + length


def line_inverter(r, x, a, y, w):
    """The fine DAC's line inverters, folded into fingers of at most 1.68 um."""
    fingers = max(1, round(w / 1.68))
    fw = w / fingers
    nitems, pitems = [("c", "VSS")], [("c", "VDDA")]
    for k in range(fingers):
        nitems += [("g", a, 0.15, (0, 0) if k == 0 else None), ("c", y if k % 2 == 0 else "VSS")]
        pitems += [("g", a, 0.15, "common"), ("c", y if k % 2 == 0 else "VDDA")]
    _, x1 = r.strip(x, "n", fw, nitems)
    r.strip(x, "p", fw, pitems)
    return x1


def tristate(r, x, k, group, sin, sout, line, wn, wp, length):
    """The nmos stack (enable at the output) and the pmos stack, the pmos folded in two when it is
    wider than the row, then the enable's inverter, whose gate the stack's enable gate reaches by
    a poly bar over the output."""
    eb, tn, tp = f"eb{k}{group}", f"tn{k}{group}", f"tp{k}{group}"
    # the folded pmos needs its middle node contacted, so the nmos stack matches it
    middle = ("c", tn, "local") if wp > 3.0 else ("o",)
    pad = CONTACTED + length + (CONTACTED if wp > 3.0 else OPEN) / 2
    cols, xn = r.strip(x, "n", wn, [("c", "VSS"), ("g", sin, length, (0, 0)), middle,
                                    ("g", line, length, (pad, 1)), ("c", sout)])
    if wp <= 3.0:
        _, xp = r.strip(x, "p", wp, [("c", "VDDA"), ("g", sin, length, (0, 0)), ("o",),
                                     ("g", eb, length, (pad, 1)), ("c", sout)])
    else:
        cols, xp = r.strip(x, "p", wp / 2, [
            ("c", "VDDA"), ("g", sin, length, (0, 0)), ("c", tp, "local"), ("g", eb, length, (1, 1)),
            ("c", sout), ("g", eb, length, None), ("c", tp, "local"), ("g", sin, length, (4, 0)),
            ("c", "VDDA")])
        # the two fingers' middle nodes joined above the strip
        d = r.d
        d.at(r)
        yj = r.yp + wp / 2 + 0.3
        d.rect("li", cols[1] - CUT / 2, r.yp + 0.1, cols[1] + CUT / 2, yj + CUT / 2, tp)
        d.rect("li", cols[3] - CUT / 2, r.yp + 0.1, cols[3] + CUT / 2, yj + CUT / 2, tp)
        d.rect("li", cols[1] - CUT / 2, yj - CUT / 2, cols[3] + CUT / 2, yj + CUT / 2, tp)
    xi = max(xn, xp) + 0.27
    r.strip(xi, "n", 0.42, [("c", "VSS"), ("g", line, 0.15, (x + pad - xi, 1)), ("c", eb)])
    r.strip(xi, "p", 0.42, [("c", "VDDA"), ("g", line, 0.15, "common"), ("c", eb)])
    return xi + 2 * CONTACTED + 0.15


def aoi(r, x, k, sin, sout):
    """AOI222 with A1 = B1 = C1 = C2 = sin and A2 = B2 = VDDA. The pmos C2 | C1 | B1 | A1 are one
    strip over the nmos branch C, whose output they share, and A2 and B2 a strip above them joined by
    li; the nmos branches A and B sit beside, around their own output. Stage 3's pmos strip and
    branch C are 1.25 times the others' (AOI_SCALE)."""
    pa, pb = f"pa{k}", f"pb{k}"
    ln = 0.3
    s = AOI_SCALE.get(k, 1.0)
    wp, wc = 1.2 * s, 1.0 * s
    x += 2 * CONTACTED + CONTACTED / 2 + 2 * ln - 0.585
    cols, _ = r.strip(x, "p", wp, [
        ("c", pb, "local"), ("g", sin, 0.15, None), ("c", sout), ("g", sin, 0.15, None),
        ("c", pb, "local"), ("g", sin, 0.15, None), ("c", pa, "local"), ("g", sin, 0.15, (4, 0)),
        ("c", "VDDA")])
    lift = 1.7 + wp - 1.2
    top = [("g", "VDDA", 0.15, (2 * CONTACTED + 0.15 + 0.075 - 0.2, "top")), ("c", pa, "local"),
           ("g", "VDDA", 0.15, None)]
    r.strip(cols[2] - CONTACTED / 2, "p", 0.42, [("c", pb, "local")] + top + [("c", "VDDA")],
            lift=lift)
    d = r.d
    d.at(r)
    y1, y2 = r.yp + wp, r.yp + lift
    for c in (cols[2], cols[3]):
        d.rect("li", c - CUT / 2, y1 - 0.2, c + CUT / 2, y2 + 0.2, pb if c == cols[2] else pa)
    yj = y1 + 0.25
    d.rect("li", cols[0] - CUT / 2, y1 - 0.2, cols[0] + CUT / 2, yj + CUT / 2, pb)
    d.rect("li", cols[0] - CUT / 2, yj - CUT / 2, cols[2] + CUT / 2, yj + CUT / 2, pb)
    xc = x + 0.585 - (CONTACTED + OPEN + CONTACTED / 2 + 2 * ln)
    r.strip(xc, "n", wc, [("c", "VSS"), ("g", sin, ln, (0, 0)), ("o",),
                           ("g", sin, ln, None), ("c", sout)])
    xa = x + 2.16
    _, x1 = r.strip(xa, "n", 0.42, [
        ("c", "VSS"), ("g", "VDDA", ln, (0, 0)), ("o",), ("g", sin, ln, (CONTACTED + ln + OPEN / 2, 1)),
        ("c", sout), ("g", sin, ln, None), ("o",), ("g", "VDDA", ln, (2, 0)),
        ("c", "VSS")])
    return x1


def nand3(r, x):
    """S5 = NAND3(S4, INJN, EN): the nmos stack in two fingers around S5, their middle nodes
    joined under the strip; the pmos S4 and INJN in two fingers each, EN beside them."""
    w = 3.0
    cols, x1 = r.strip(x, "n", w, [
        ("c", "VSS"), ("g", "EN", 0.15, (0, 0)), ("c", "n5b", "local"), ("g", "INJN", 0.15, (1, 1)),
        ("c", "n5a", "local"), ("g", "S4", 0.15, (2, "far")), ("c", "S5"), ("g", "S4", 0.15, (4, "far")),
        ("c", "n5a", "local"), ("g", "INJN", 0.15, (5, 1)), ("c", "n5b", "local"),
        ("g", "EN", 0.15, (6, 0)), ("c", "VSS")])
    d = r.d
    d.at(r)
    yb = r.yn - w
    for net, (i, j), y in (("n5a", (2, 4), yb - 0.3), ("n5b", (1, 5), yb - 0.64)):
        for c in (i, j):
            d.rect("li", cols[c] - CUT / 2, y - CUT / 2, cols[c] + CUT / 2, yb + 0.5, net)
        d.rect("li", cols[i] - CUT / 2, y - CUT / 2, cols[j] + CUT / 2, y + CUT / 2, net)
    xp = x1 + 0.6
    _, x2 = r.strip(xp, "p", NAND_P / 2, [
        ("c", "VDDA"), ("g", "S4", 0.15, (0, 0)), ("c", "S5"), ("g", "S4", 0.15, None),
        ("c", "VDDA"), ("g", "INJN", 0.15, (4, 0)), ("c", "S5"), ("g", "INJN", 0.15, None),
        ("c", "VDDA")])
    _, x3 = r.strip(x2 + 0.55, "p", 1.0, [("c", "VDDA"), ("g", "EN", 0.15, (0, 1)), ("c", "S5")])
    return x3


def varactor_cell(r, x, line, cell, node, length=1.0):
    """Cell inverter and the varactor on the ring node, sharing the cell's node. The node's pad keeps
    a pin pitch from the cell's vertical, past the middle of a short gate."""
    pad = max(2 * CONTACTED + 0.15 + length / 2, 1.5 * CONTACTED + 0.15 + PIN_PITCH)
    cols, x1 = r.strip(x, "n", 0.42, [
        ("c", "VSS"), ("g", line, 0.15, (0, 0)), ("c", cell),
        ("g", node, length, (pad, 0)), ("c", cell, "local")])
    r.strip(x, "p", 0.42, [("c", "VDDA"), ("g", line, 0.15, "common"), ("c", cell)])
    jumper(r, cols[1], cols[2], cell, 0.42)
    return x1


def varactor_stack(r, x, line, cell_a, cell_b, node, length=1.0):
    """Two cells of one rank whose varactors share one gate, cell b's diffusion under cell a's;
    their inverters sit side by side around a shared VSS column."""
    gate = (CONTACTED + length / 2, 0)
    cols, x1 = r.strip(x, "n", 0.42, [
        ("c", cell_a, "local"), ("g", node, length, gate), ("c", cell_a), ("g", line, 0.15, (2, 0)),
        ("c", "VSS"), ("g", line, 0.15, None), ("c", cell_b)])
    low, _ = r.strip(x, "n", 0.42, [("c", cell_b, "local"), ("g", node, length, gate),
                                    ("c", cell_b, "local")], drop=0.93)
    r.strip(cols[1] - CONTACTED / 2, "p", 0.42, [
        ("c", cell_a), ("g", line, 0.15, "common"), ("c", "VDDA"), ("g", line, 0.15, "common"),
        ("c", cell_b)])
    jumper(r, cols[0], cols[1], cell_a, 0.42)
    jumper(r, low[0], low[1], cell_b, 1.35)
    # cell b's node reaches its varactor on met1, under the inverters' VSS column
    d = r.d
    d.at(r)
    y = r.yn - 0.93 - 0.21
    d.cut("mcon", low[1], y)
    d.rect("met1", low[1] - 0.16, y - 0.13, cols[3] + PIN_W / 2, y + 0.13, cell_b)
    d.rect("met1", cols[3] - PIN_W / 2, y - 0.13, cols[3] + PIN_W / 2, r.yn - 0.21, cell_b)
    return x1


def unit_pair(r, x, a, b, pad, mirrored=False):
    """Two units of the tracking bank whose varactors share one S3 gate, unit b's diffusion under unit
    a's, as in varactor_stack, but each inverter on a line of its own. The lines' pads sit over the
    pmos, above each unit's column, because between the gates they would meet the units' verticals.
    A mirrored pair has its S3 gate at the right, so that two pairs share the S3 pad at x + pad."""
    line_a, line_b, cell_a, cell_b = f"C{21 + a}", f"C{21 + b}", f"ux{a}", f"ux{b}"
    upper = [("c", cell_a, "local"), ("g", "S3", 0.15, (pad, 0)), ("c", cell_a), ("g", line_a, 0.15, "up"),
             ("c", "VSS"), ("g", line_b, 0.15, "up"), ("c", cell_b)]
    lower = [("c", cell_b, "local"), ("g", "S3", 0.15, None), ("c", cell_b, "local")]
    pmos = [("c", cell_a), ("g", line_a, 0.15, (0, "top")), ("c", "VDDA"),
            ("g", line_b, 0.15, (2, "top")), ("c", cell_b)]
    if mirrored:
        upper, pmos = upper[::-1], pmos[::-1]
        pmos[1] = ("g", line_b, 0.15, (0, "top"))
        pmos[3] = ("g", line_a, 0.15, (2, "top"))
    cols, x1 = r.strip(x, "n", 0.42, upper)
    xl = x + (2 * CONTACTED + 2 * 0.15 if mirrored else 0.0)
    lower[1] = ("g", "S3", 0.15, (pad - (xl - x), 0))
    low, _ = r.strip(xl, "n", 0.42, lower, drop=0.93)
    inner, outer = (cols[2], cols[0]) if mirrored else (cols[1], cols[3])
    r.strip(min(inner, outer) - CONTACTED / 2, "p", 0.42, pmos)
    jumper(r, *sorted((cols[2], cols[3]) if mirrored else (cols[0], cols[1])), cell_a, 0.42)
    jumper(r, low[0], low[1], cell_b, 1.35)
    d = r.d
    d.at(r)
    y = r.yn - 0.93 - 0.21
    near = low[0] if mirrored else low[1]
    d.cut("mcon", near, y)
    d.rect("met1", min(near - 0.16, outer - PIN_W / 2), y - 0.13, max(near + 0.16, outer + PIN_W / 2),
           y + 0.13, cell_b)
    d.rect("met1", outer - PIN_W / 2, y - 0.13, outer + PIN_W / 2, r.yn - 0.21, cell_b)
    return x1


def jumper(r, xa, xb, net, width):
    """li under an nmos strip from column xa to column xb."""
    d = r.d
    d.at(r)
    yb = r.yn - width
    yj = yb - 0.3
    d.rect("li", xa - CUT / 2, yj - CUT / 2, xb + CUT / 2, yj + CUT / 2, net)
    for c in (xa, xb):
        d.rect("li", c - CUT / 2, yj - CUT / 2, c + CUT / 2, yb + 0.1, net)


# stage data from cells/posring_dco.sp
GROUPS = [(0.42, 0.84, 0.2), (0.42, 1.3, 0.15), (0.7, 2.6, 0.15), (2.1, 6.0, 0.15)]
# stage 3 drives the tracking bank on S3: its AOI 1.25x. Groups 3 are graded down from stage 1 to
# stage 3, which switch on in that order, and stage 4's group 2 is 1.5x for fmax (the cold band ladder)
STAGE_GROUPS = {(1, 3): (2.5, 6.0, 0.15), (2, 3): (1.8, 5.1, 0.15), (3, 3): (1.3, 3.6, 0.15),
                (4, 2): (1.05, 3.9, 0.15)}
AOI_SCALE = {3: 1.25}
LINES = {1: [0, 1, 2, 3], 2: [4, 5, 6, 7], 3: [8, 9, 10, 11], 4: [12, 13, 14]}
ORDER = [1, 2, 5, 3, 4]      # stages left to right: the longest ring node spans three slices
RANK_LINES = {8: ("C15", 6.72), 7: ("C20", 3.36), 6: ("C19", 1.68), 5: ("C18", 0.84),
              4: ("C17", 0.42), 3: ("C16", 0.42)}
CELLS = {8: [1, 1, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 4, 4, 4, 4], 7: [1, 1, 2, 2, 3, 3, 4, 4],
         6: [1, 2, 3, 4], 5: [2, 3], 4: [4], 3: [4]}
NAND_P = 5.8                 # stage 5's pmos S4 and INJN, each in two fingers
VARACTOR_LENGTH = 1.1        # coarse varactors 0.42/1.1 um, rank 3's at half that length
VARACTOR_L = {3: 0.55}
UNITS = 36
UNIT_PITCH = 1.88            # a pair of units: its strip and the diffusion spacing
FINE_NODES = [1, 2, 3, 4]    # S5 carries no fine load


PORTS = (["EN", "INJN"] + [f"C{i}" for i in range(21 + UNITS)] + [f"TAP{k}" for k in range(1, 6)])


def build():
    d = Drawing()
    ring = Row(d, False, 3.8, 3.6, over=3.2)
    # the fine row keeps its nmos clear of tracks: cell b of a varactor stack crosses there on met1
    fine = Row(d, True, 1.7, 1.7, under=0.45)
    # the bank's row shares the fine row's VDDA rail, its units' varactors in its nmos as in the fine row
    bank = Row(d, False, 1.7, 1.0, under=0.45, over=0.8)
    bank.offset = -(fine.yv + bank.yv)
    start, risers = {}, {}
    x = 1.5
    for k in ORDER:
        start[k] = x
        sin = f"S{(k - 2) % 5 + 1}"
        sout = f"S{k}"
        if k == 5:
            x = nand3(ring, x) + 0.3
        else:
            for g in range(len(LINES[k])):
                wn, wp, length = STAGE_GROUPS.get((k, g), GROUPS[g])
                x = tristate(ring, x, k, g, sin, sout, f"C{LINES[k][g]}", wn, wp, length) + 0.3
            x = aoi(ring, x, k, sin, sout) + 0.3
        x = inverter(ring, x, sout, f"TAP{k}", 0.42, 0.84) + 0.5
        risers[k] = x
        ring.riser(x, sout)
        if k in FINE_NODES:
            fine.riser(x, sout)
        x += 0.8
    ring_end = x

    def place(x, width):
        """The next free x for a fine cell of this width, clear of the ring nodes' risers."""
        for xr in sorted(risers.values()):
            if x - 0.9 < xr < x + width + 0.6:
                x = xr + 0.9
        return x

    # fine DAC: line inverters at the left, then each node's cells under its stage
    x = 1.5
    for rank in (8, 7, 6, 5, 4, 3):
        line, w = RANK_LINES[rank]
        x = line_inverter(fine, place(x, 3.0), line, f"fg{rank}", w) + 0.7
    for k in ORDER:
        cells = [(rank, [i for i, node in enumerate(CELLS[rank]) if node == k])
                 for rank in (8, 7, 6, 5, 4, 3)]
        grow = {rank: VARACTOR_L.get(rank, VARACTOR_LENGTH) - 1.0 for rank, _ in cells}
        width = sum((2.75 + grow[rank]) * (len(c) // 2) + (2.3 + grow[rank]) * (len(c) % 2)
                    for rank, c in cells)
        x = max(x, risers[k] - width / 2)
        for rank, index in cells:
            length = VARACTOR_L.get(rank, VARACTOR_LENGTH)
            while len(index) >= 2:
                a, b = index[:2]
                index = index[2:]
                x = varactor_stack(fine, place(x, 1.6 + length), f"fg{rank}", f"fx{rank}_{a}",
                                   f"fx{rank}_{b}", f"S{k}", length) + 0.27
            for i in index:
                x = varactor_cell(fine, place(x, 1.1 + length), f"fg{rank}", f"fx{rank}_{i}", f"S{k}",
                                  length) + 0.3
    end = max(ring_end, x) + 1.0

    # tracking bank: a third row under stage 3, about half its pairs either side of S3's riser, in
    # mirrored twins that share one S3 pad over the diffusion gap between them
    xr = risers[3]
    x = first = xr - 0.45 - (UNITS // 8) * 2 * UNIT_PITCH + 0.27
    for a in range(0, UNITS, 4):
        if x - 0.45 < xr < x + 2 * UNIT_PITCH + 0.45:
            x = xr + 0.45
        middle = UNIT_PITCH - 0.27 / 2
        unit_pair(bank, x, a, a + 1, middle, mirrored=True)
        x = unit_pair(bank, x + UNIT_PITCH, a + 2, a + 3, middle - UNIT_PITCH) + 0.27
    bank.riser(xr, "S3")
    # one npc bar over the lines' pads, which sit closer than npc's spacing
    d.at(bank)
    y = bank.yp + 0.42 + 0.4
    d.rect("npc", first, y - 0.185, x, y + 0.185)

    # supplies: one met1 strap at the left joins both VDDA rails and the ring row's tied gates
    ring.pins.append((0.3, "VDDA", ring.yv, "sd"))
    ring.cross = fine.cross = {f"S{k}" for k in range(1, 6)}  # the ring nodes, in both rows
    bank.cross = {"S3"}
    for r in (ring, fine, bank):
        r.frame(0.0, end)
    # Ring nodes run over the nmos or the pmos, never across the channel, where every stage's
    # input and output verticals would cross them; neighbouring nodes take opposite sides.
    ring.zones = {"S1": "low", "S2": "high", "S3": "low", "S4": "high", "S5": "high"}
    ring.wire()
    # the fine row's ring nodes run just over its nmos, next to the varactors' pads
    fine.node_y = fine.yn + 0.4
    fine.static_y = fine.yp
    fine.wire()
    # S3 runs through the bank just over its varactors, as in the fine row
    bank.node_y = bank.yn + 0.4
    bank.wire()
    d.at(None)
    d.rect("met1", 0.3 - PIN_W / 2, -fine.yv - 0.16, 0.3 + PIN_W / 2, ring.yv + 0.16, "VDDA")
    d.cut("mcon", 0.3, ring.yv)
    d.cut("mcon", 0.3, -fine.yv)
    d.label("met1_label", 0.3, ring.yv, "VDDA")
    d.rect("met1", end - 0.8, -0.16, end - 0.3, 0.16, "VSS")
    d.cut("mcon", end - 0.55, 0)
    # the bank's VSS rail joins the shared one at the right end
    d.rect("met1", end - 0.55 - PIN_W / 2, bank.offset - 0.16, end - 0.55 + PIN_W / 2, 0.16, "VSS")
    d.cut("mcon", end - 0.55, bank.offset)
    d.label("met1_label", end - 0.55, 0, "VSS")

    # ring nodes down to the fine row
    for k in FINE_NODES:
        xr = risers[k]
        y0 = ring.track_y(f"S{k}")
        y1 = -fine.track_y(f"S{k}")
        vertical(d, xr, y1, y0, f"S{k}")
        d.cut("via", xr, y0)
        d.cut("via", xr, y1)
    # and S3 on to the bank
    y2 = bank.offset + bank.track_y("S3")
    vertical(d, risers[3], y2, -fine.track_y("S3"), "S3")
    d.cut("via", risers[3], y2)

    # port labels on a pin of each
    for r in (ring, fine, bank):
        d.at(r)
        for x, net, y, kind in r.pins:
            if net in PORTS and kind != "riser":
                d.label("met1_label", x, y, net)
                PORTS.remove(net)
    if PORTS:
        raise SystemExit(f"ports with no pin: {PORTS}")
    return d, ring, fine, bank, end


def main():
    d, ring, fine, bank, end = build()
    bad = d.check()
    for item in bad[:20]:
        print("too close:", item, file=sys.stderr)
    if bad:
        return 1
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    d.layout.write(OUT)
    print(f"{OUT}: {end:.2f} x {ring.yv + fine.yv + bank.yv:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
