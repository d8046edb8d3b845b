"""Layout of juramp_ota (A1) in klayout.db; writes build/gds/juramp_ota.gds.

    $PYTHON_EXE layout/juramp_ota.py [OUT.gds [SCHEMATIC]]

The device sizes come from the schematic (cells/juramp_ota.spice); the placement and wiring are
this script's.
"""
import sys
from pathlib import Path

import klayout.db as db

# sky130 layers (gds layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
POLYRES = (66, 13)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
RPM = (86, 20)
BOUNDARY = (235, 4)

# rules used below, um
CONT = 0.17          # licon and mcon size
CONT_SPACE = 0.17    # licon spacing
MCON_SPACE = 0.19
GATE_CONT = 0.055    # licon on diff to gate
DIFF_ENC = 0.06      # diff around licon, ends
LI_ENC = 0.08        # li around licon, ends
M1_ENC = 0.06        # met1 around mcon, ends
ENDCAP = 0.13        # gate past diff
POLY_SPACE = 0.21
IMPLANT_ENC = 0.125  # nsdm/psdm around diff or tap
WELL_ENC = 0.18      # nwell around p diffusion
LVT_ENC = 0.18
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    """Shapes of one cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        # snap the corner and keep the size, so that a 0.17 cut stays 0.17
        x1s, y1s = snap(x1), snap(y1)
        box = db.DBox(x1s, y1s, x1s + snap(x2 - x1), y1s + snap(y2 - y1))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def label(self, spec, x, y, text):
        self.cell.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, name, x1, y1, x2, y2, metal=1):
        drawing, label, pin = (MET1, MET1_LABEL, MET1_PIN) if metal == 1 else (MET2, MET2_LABEL, MET2_PIN)
        self.rect(drawing, x1, y1, x2, y2)
        self.rect(pin, x1, y1, x2, y2)
        self.label(label, (x1 + x2) / 2, (y1 + y2) / 2, name)

    def contacts(self, spec, x1, y1, x2, y2, size=CONT, space=CONT_SPACE):
        """An array of square cuts centred in a box."""
        nx = max(1, int((x2 - x1 - size) // (size + space)) + 1)
        ny = max(1, int((y2 - y1 - size) // (size + space)) + 1)
        x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                x = snap(x0 + i * (size + space))
                y = snap(y0 + j * (size + space))
                self.rect(spec, x, y, x + size, y + size)

    def via_stack(self, x, y, top=1, width=0.29):
        """li to met1 (and to met2) at a point: a square landing on each layer."""
        h = width / 2
        self.rect(LI, x - h, y - h, x + h, y + h)
        self.rect(MCON, x - CONT / 2, y - CONT / 2, x + CONT / 2, y + CONT / 2)
        self.rect(MET1, x - h, y - h, x + h, y + h)
        if top >= 2:
            self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            self.rect(MET2, x - h - 0.01, y - h - 0.01, x + h + 0.01, y + h + 0.01)


SD_INNER = 2 * GATE_CONT + CONT      # 0.28: source/drain strip between two gates
SD_OUTER = GATE_CONT + CONT + DIFF_ENC
GATE_BAR = 0.27                      # poly bar joining the fingers of one gate net
BAR_GAP = ENDCAP + POLY_SPACE        # other net's endcap to a bar
BUS = 0.29                           # met1 bus height (mcon + 2 x 0.06)
BUS_PITCH = 0.5
SEGMENT_GAP = 0.4                    # between two strips of one row
BUS_GAP = 0.55                       # gate bar to the first bus


class Row:
    """Fingers on diffusion strips side by side, under one set of gate bars and buses.

    segments: one (gates, columns) pair a strip, gates[i] the gate net of finger i and
    columns[i] the net of the source/drain strip left of it (len(gates) + 1 of them). Gate nets
    run on poly bars above ('top') or below ('bottom') the strips, contacted left of the row;
    each source/drain net on a met1 bus above or below, track k counted away from the strips,
    or on none (a node inside a series stack). Origin: the first strip's lower left."""

    def __init__(self, cell, x0, y0, kind, w, l, segments, gate_side, bus, lvt=False):
        self.cell, self.x0, self.y0, self.w, self.l = cell, x0, y0, w, l
        self.kind, self.lvt, self.gate_side, self.bus = kind, lvt, gate_side, bus
        self.pins = {}
        self.fingers = []            # (x, gate net)
        self.strips = []             # (x1, x2, columns as (x centre, net))
        x = x0
        for gates, columns in segments:
            assert len(columns) == len(gates) + 1
            cols = []
            left = x
            for i, net in enumerate(columns):
                width = SD_OUTER if i in (0, len(gates)) else SD_INNER
                cols.append((x + width / 2, net))
                x += width
                if i < len(gates):
                    self.fingers.append((x, gates[i]))
                    x += l
            self.strips.append((left, x, cols))
            x += SEGMENT_GAP
        self.x_end = x - SEGMENT_GAP
        self.draw()

    def bus_y(self, side, track):
        if side == "top":
            y = self.y0 + self.w + BAR_GAP + GATE_BAR + BUS_GAP + track * BUS_PITCH
            return y, y + BUS
        y = self.y0 - BAR_GAP - GATE_BAR - BUS_GAP - track * BUS_PITCH
        return y - BUS, y

    def bar_y(self, side):
        if side == "top":
            return self.y0 + self.w + BAR_GAP, self.y0 + self.w + BAR_GAP + GATE_BAR
        return self.y0 - BAR_GAP - GATE_BAR, self.y0 - BAR_GAP

    def draw(self):
        c, w, y0 = self.cell, self.w, self.y0
        implant = PSDM if self.kind == "p" else NSDM
        for x1, x2, _ in self.strips:
            c.rect(DIFF, x1, y0, x2, y0 + w)
        c.rect(implant, self.x0 - IMPLANT_ENC, y0 - IMPLANT_ENC, self.x_end + IMPLANT_ENC, y0 + w + IMPLANT_ENC)
        if self.lvt:
            c.rect(LVTN, self.x0 - LVT_ENC, y0 - LVT_ENC, self.x_end + LVT_ENC, y0 + w + LVT_ENC)

        # source and drain strips, each to its bus
        spans = {}
        for _, _, cols in self.strips:
            for xc, net in cols:
                c.contacts(LICON, xc - CONT / 2, y0 + DIFF_ENC, xc + CONT / 2, y0 + w - DIFF_ENC)
                if self.bus.get(net) is None:
                    c.rect(LI, xc - CONT / 2, y0 + DIFF_ENC - LI_ENC, xc + CONT / 2, y0 + w - DIFF_ENC + LI_ENC)
                    continue
                side, track = self.bus[net]
                b1, b2 = self.bus_y(side, track)
                ymid = (b1 + b2) / 2
                if side == "top":
                    c.rect(LI, xc - CONT / 2, y0 + DIFF_ENC - LI_ENC, xc + CONT / 2, ymid + CONT / 2)
                else:
                    c.rect(LI, xc - CONT / 2, ymid - CONT / 2, xc + CONT / 2, y0 + w - DIFF_ENC + LI_ENC)
                c.rect(MCON, xc - CONT / 2, ymid - CONT / 2, xc + CONT / 2, ymid + CONT / 2)
                spans.setdefault(net, []).append(xc)
        for net, xs in spans.items():
            b1, b2 = self.bus_y(*self.bus[net])
            x1, x2 = min(xs) - CONT / 2 - 0.06, max(xs) + CONT / 2 + 0.06
            c.rect(MET1, x1, b1, x2, b2)
            self.pins[net] = (x1, b1, x2, b2)

        # gates, joined per net on a poly bar, contacted left of the row
        by_net = {}
        for x, net in self.fingers:
            by_net.setdefault(net, []).append(x)
        for net, xs in by_net.items():
            side = self.gate_side[net]
            bar = self.bar_y(side)
            for x in xs:
                if side == "top":
                    c.rect(POLY, x, y0 - ENDCAP, x + self.l, bar[1])
                else:
                    c.rect(POLY, x, bar[0], x + self.l, y0 + w + ENDCAP)
            pad_x = (self.x0 - 0.62, self.x0 - 0.29)
            c.rect(POLY, pad_x[0], bar[0], max(xs) + self.l, bar[1])
            yc = (bar[0] + bar[1]) / 2
            xc = (pad_x[0] + pad_x[1]) / 2
            c.rect(POLY, pad_x[0], yc - 0.165, pad_x[1], yc + 0.165)
            c.rect(LICON, xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
            c.rect(NPC, xc - CONT / 2 - 0.1, yc - CONT / 2 - 0.1, xc + CONT / 2 + 0.1, yc + CONT / 2 + 0.1)
            c.rect(LI, xc - CONT / 2 - LI_ENC, yc - CONT / 2, xc + CONT / 2 + LI_ENC, yc + CONT / 2)
            c.rect(MCON, xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
            c.rect(MET1, xc - 0.15, yc - 0.145, xc + 0.15, yc + 0.145)
            self.pins["g:" + net] = (xc - 0.15, yc - 0.145, xc + 0.15, yc + 0.145)

    def bbox(self):
        tops = [self.bus_y(*v)[1] for v in self.bus.values() if v and v[0] == "top"]
        bottoms = [self.bus_y(*v)[0] for v in self.bus.values() if v and v[0] == "bottom"]
        return (self.x0 - 0.62, min(bottoms + [self.bar_y("bottom")[0]]),
                self.x_end, max(tops + [self.bar_y("top")[1]]))


def tap_ring(cell, x1, y1, x2, y2, kind, width=0.29):
    """A tap ring (p taps for the substrate, n taps for a well), inner edge at the box given.
    The left side is on li alone, so that buses can leave the ring there on met1; the others
    carry met1 too. Returns the outer box."""
    implant = PSDM if kind == "p" else NSDM
    ox1, oy1, ox2, oy2 = x1 - width, y1 - width, x2 + width, y2 + width
    bottom, top = (ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2)
    left, right = (ox1, y1, x1, y2), (x2, y1, ox2, y2)
    for side in (bottom, top, left, right):
        cell.rect(TAP, *side)
        cell.rect(LI, *side)
    for sx1, sy1, sx2, sy2 in (bottom, top):
        cell.rect(MET1, sx1, sy1, sx2, sy2)
        cell.contacts(LICON, sx1 + 0.35, sy1 + 0.06, sx2 - 0.35, sy2 - 0.06)
        cell.contacts(MCON, sx1 + 0.35, sy1 + 0.06, sx2 - 0.35, sy2 - 0.06, space=MCON_SPACE)
    cell.rect(MET1, *right)
    cell.contacts(MCON, right[0] + 0.06, right[1] + 0.35, right[2] - 0.06, right[3] - 0.35, space=MCON_SPACE)
    for sx1, sy1, sx2, sy2 in (left, right):
        cell.contacts(LICON, sx1 + 0.06, sy1 + 0.35, sx2 - 0.06, sy2 - 0.35)
    e = IMPLANT_ENC
    for sx1, sy1, sx2, sy2 in [(ox1 - e, oy1 - e, ox2 + e, y1 + e), (ox1 - e, y2 - e, ox2 + e, oy2 + e),
                               (ox1 - e, y1 + e, x1 + e, y2 - e), (x2 - e, y1 + e, ox2 + e, y2 - e)]:
        cell.rect(implant, sx1, sy1, sx2, sy2)
    return ox1, oy1, ox2, oy2


HEAD = 2.16          # high-po contact head, poly length
HEAD_CONT = (0.19, 2.0)


def high_po(cell, x0, y0, w, l, count=1, pitch=0.0):
    """A row of vertical res_high_po strips, body w x l, under one implant: heads at both ends
    on li. Returns, for each strip, its two li landings (bottom, top) as boxes."""
    top = y0 + 2 * HEAD + l
    x_end = x0 + (count - 1) * pitch + w
    grow = max(0.2, (1.27 - w) / 2)
    cell.rect(RPM, x0 - grow, y0 - 0.2, x_end + grow, top + 0.2)
    cell.rect(PSDM, x0 - 0.11, y0 - 0.11, x_end + 0.11, top + 0.11)
    cell.rect(NPC, x0 - 0.1, y0 - 0.1, x_end + 0.1, top + 0.1)
    strips = []
    for k in range(count):
        x = x0 + k * pitch
        cell.rect(POLY, x, y0, x + w, top)
        cell.rect(POLYRES, x, y0 + HEAD, x + w, y0 + HEAD + l)
        ends = []
        for ya in (y0, y0 + HEAD + l):
            xc = x + w / 2
            cw, ch = HEAD_CONT
            cell.rect(LICON, xc - cw / 2, ya + 0.08, xc + cw / 2, ya + 0.08 + ch)
            box = (xc - max(cw / 2, 0.085), ya, xc + max(cw / 2, 0.085), ya + HEAD)
            cell.rect(LI, *box)
            ends.append(box)
        strips.append(ends)
    return strips


VIA_LAND = 0.32      # met1 and met2 around a via
TRUNK_PITCH = 0.6
ROW_GAP = 1.4        # room for a tap bar between two rows (latch-up: every diffusion near a tap)
BAND_GAP = 1.6
RING_CLEAR = 0.5     # band contents to the inner edge of its tap ring
RES_CLEAR = 1.0      # resistor array to its tap ring
RES_PITCH = 1.0
LINE_PITCH = 0.6     # tracks and lines above and below the resistor arrays


def read_schematic(path):
    """Instances of the subcircuit: name -> (nets, model, parameters); and its ports."""
    text = Path(path).read_text().lower().replace("\n+", " ")
    devices, ports = {}, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], {k: float(v) for k, v in params.items()})
    return devices, ports


class Ota:
    def __init__(self, schematic):
        self.devices, self.ports = read_schematic(schematic)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = Cell(self.layout, "juramp_ota")
        self.landings = {}          # net -> [(x, y)] of via landings on its trunk
        self.trunk_x = {}
        self.links = []             # (net, met1 box) to bring to the net's trunk

    def device(self, name):
        nets, model, p = self.devices[name]
        return nets, model, p["w"] / p.get("nf", 1), p["l"], int(p.get("nf", 1))

    def units(self, name, fingers=2):
        """A device as strips of `fingers` fingers each: (gates, columns) pairs."""
        (d, g, s, _), _, _, _, nf = self.device(name)
        assert nf % fingers == 0, f"{name}: {nf} fingers don't split into units of {fingers}"
        return [([g] * fingers, [s if i % 2 == 0 else d for i in range(fingers + 1)])
                for _ in range(nf // fingers)]

    def whole(self, name):
        (d, g, s, _), _, _, _, nf = self.device(name)
        return [([g] * nf, [s if i % 2 == 0 else d for i in range(nf + 1)])]

    def rows_height(self, specs):
        scratch = Cell(db.Layout(), "scratch")
        out = []
        for spec in specs:
            row = Row(scratch, 0, 0, **spec)
            x1, y1, x2, y2 = row.bbox()
            out.append((y1, y2))
        return out

    def band(self, y, x0, specs, ring_kind, ring_net, well=False):
        """Rows stacked from y up, inside a tap ring (and an n-well); returns the band's top."""
        inner_bottom = y
        cursor = y + RING_CLEAR + 0.29
        rows = []
        for spec, (b, t) in zip(specs, self.rows_height(specs)):
            row = Row(self.cell, x0, cursor - b, **spec)
            rows.append(row)
            cursor += (t - b) + ROW_GAP
        box = [min(r.bbox()[0] for r in rows), inner_bottom + 0.29, max(r.bbox()[2] for r in rows),
               cursor - ROW_GAP]
        inner = (box[0] - RING_CLEAR, box[1], box[2] + RING_CLEAR, box[3] + RING_CLEAR)
        ring = tap_ring(self.cell, *inner, ring_kind)
        implant = PSDM if ring_kind == "p" else NSDM
        for lower, upper in zip(rows, rows[1:]):
            yb = (lower.bbox()[3] + upper.bbox()[1]) / 2 - 0.145
            self.cell.rect(TAP, inner[0], yb, inner[2], yb + 0.29)
            self.cell.rect(LI, inner[0], yb, inner[2], yb + 0.29)
            self.cell.contacts(LICON, inner[0] + 0.3, yb + 0.06, inner[2] - 0.3, yb + 0.23)
            self.cell.rect(implant, inner[0], yb - IMPLANT_ENC, inner[2], yb + 0.29 + IMPLANT_ENC)
        if well:
            self.cell.rect(NWELL, ring[0] - WELL_ENC, ring[1] - WELL_ENC, ring[2] + WELL_ENC, ring[3] + WELL_ENC)
        self.links.append((ring_net, (ring[0], ring[1], ring[0] + 0.29, ring[1] + 0.29)))
        for row in rows:
            for key, box in row.pins.items():
                self.links.append((key.split(":")[-1], box))
        return ring[3] + (WELL_ENC if well else 0.0)

    def resistors(self, y, x0, chains, ring_net="vss"):
        """Chains of res_high_po units, interleaved, a dummy at each end; each chain's inner
        joins on met2 tracks, its two ends on met1 lines to the trunks."""
        c = self.cell
        names = [n for k in range(max(len(ch) for ch in chains)) for ch in chains if k < len(ch) for n in [ch[k]]]
        _, _, p = self.devices[names[0]]
        w, l = p["w"], p["l"]
        joins = sum(len(ch) - 1 for ch in chains)
        tops = sum(1 for ch in chains for i in range(len(ch) - 1) if i % 2 == 0)
        bottoms = joins - tops
        ends_top = sum(1 for ch in chains if len(ch) % 2 == 1) + 0
        ends_bottom = 2 * len(chains) - ends_top
        lines_below = bottoms + ends_bottom
        y_array = y + RES_CLEAR + 0.29 + 0.6 + lines_below * LINE_PITCH
        x_first = x0 + 0.3
        strips = high_po(c, x_first, y_array, w, l, len(names) + 2, RES_PITCH)
        dummy = [strips[0], strips[-1]]
        strips = strips[1:-1]
        where = {name: k for k, name in enumerate(names)}
        y_top_heads = y_array + 2 * HEAD + l

        def landing(box):
            xc = (box[0] + box[2]) / 2
            yc = box[1] + 0.3 if box[1] < y_array + HEAD else box[3] - 0.3
            c.rect(MCON, xc - CONT / 2, yc - CONT / 2, xc + CONT / 2, yc + CONT / 2)
            c.rect(MET1, xc - 0.15, yc - 0.3, xc + 0.15, yc + 0.3)
            return xc, yc

        # dummies: both heads joined on met1, and to the ring's bottom side on li, under the lines
        for bottom, top in dummy:
            (xb, yb), (xt, yt) = landing(bottom), landing(top)
            c.rect(MET1, xb - 0.15, yb, xb + 0.15, yt)
            c.rect(LI, bottom[0], y + 0.1, bottom[2], bottom[1] + 0.1)

        top_tracks, bottom_tracks, top_ends, bottom_ends = [], [], [], []
        for ch in chains:
            nets = [self.devices[n][0][:2] for n in ch]
            # orientation: unit i runs bottom to top for even i
            for i, name in enumerate(ch):
                if i < len(ch) - 1:
                    side = "top" if i % 2 == 0 else "bottom"
                    (top_tracks if side == "top" else bottom_tracks).append((where[name], where[ch[i + 1]]))
            first = ch[0]
            if len(ch) == 1:
                start_net, end_net = nets[0]
            else:
                start_net = nets[0][0] if nets[0][0] not in nets[1] else nets[0][1]
                end_net = nets[-1][1] if nets[-1][1] not in nets[-2] else nets[-1][0]
            bottom_ends.append((where[first], start_net))
            last_side = "top" if (len(ch) - 1) % 2 == 0 else "bottom"
            (top_ends if last_side == "top" else bottom_ends).append((where[ch[-1]], end_net))

        def via(x, yv):
            c.rect(MET1, x - VIA_LAND / 2, yv - VIA_LAND / 2, x + VIA_LAND / 2, yv + VIA_LAND / 2)
            c.rect(VIA, x - 0.075, yv - 0.075, x + 0.075, yv + 0.075)
            c.rect(MET2, x - VIA_LAND / 2, yv - VIA_LAND / 2, x + VIA_LAND / 2, yv + VIA_LAND / 2)

        for side, tracks in (("top", top_tracks), ("bottom", bottom_tracks)):
            for t, (a, b) in enumerate(tracks):
                yv = (y_top_heads + 0.6 + t * LINE_PITCH) if side == "top" else (y_array - 0.6 - t * LINE_PITCH)
                for k in (a, b):
                    head = strips[k][1] if side == "top" else strips[k][0]
                    xc, yc = landing(head)
                    c.rect(MET1, xc - 0.15, min(yc, yv), xc + 0.15, max(yc, yv))
                    via(xc, yv)
                xa, xb = sorted(((strips[a][0][0] + strips[a][0][2]) / 2, (strips[b][0][0] + strips[b][0][2]) / 2))
                c.rect(MET2, xa - VIA_LAND / 2, yv - 0.15, xb + VIA_LAND / 2, yv + 0.15)
        # ends: lines to the trunks; the nearer a unit is to them, the nearer its line to the array
        for side, ends, count in (("top", top_ends, len(top_tracks)), ("bottom", bottom_ends, len(bottom_tracks))):
            for t, (k, net) in enumerate(sorted(ends)):
                head = strips[k][1] if side == "top" else strips[k][0]
                xc, yc = landing(head)
                if side == "top":
                    yv = y_top_heads + 0.6 + (count + t) * LINE_PITCH
                else:
                    yv = y_array - 0.6 - (count + t) * LINE_PITCH
                c.rect(MET1, xc - 0.15, min(yc, yv - 0.145), xc + 0.15, max(yc, yv + 0.145))
                self.links.append((net, (xc - 0.15, yv - 0.145, xc + 0.15, yv + 0.145)))
        top_line = y_top_heads + 0.6 + (len(top_tracks) + len(top_ends)) * LINE_PITCH
        ring = tap_ring(c, x0 - RES_CLEAR, y + 0.29, x_first + (len(names) + 1) * RES_PITCH + w + RES_CLEAR,
                        top_line + RES_CLEAR, "p")
        self.links.append((ring_net, (ring[0], ring[1], ring[0] + 0.29, ring[1] + 0.29)))
        return ring[3]

    def route(self):
        """One met2 trunk a net left of the bands; every link reaches its trunk on met1."""
        c = self.cell
        nets = []
        for net, _ in self.links:
            if net not in nets:
                nets.append(net)
        # the inputs and the output apart, with a supply trunk between each two of them
        first = [n for n in ("inp", "vss", "inn", "vdd", "out") if n in nets]
        order = first + [p for p in self.ports if p in nets and p not in first]
        order += [n for n in nets if n not in order]
        for k, net in enumerate(order):
            self.trunk_x[net] = 0.5 + k * TRUNK_PITCH
        for net, (x1, y1, x2, y2) in self.links:
            x = self.trunk_x[net]
            yc = (y1 + y2) / 2
            c.rect(MET1, x - VIA_LAND / 2, y1, x2, y2)
            c.rect(MET1, x - VIA_LAND / 2, yc - VIA_LAND / 2, x + VIA_LAND / 2, yc + VIA_LAND / 2)
            c.rect(VIA, x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)
            c.rect(MET2, x - VIA_LAND / 2, yc - VIA_LAND / 2, x + VIA_LAND / 2, yc + VIA_LAND / 2)
            self.landings.setdefault(net, []).append(yc)
        top = max(y for ys in self.landings.values() for y in ys) + 1.0
        for net, ys in self.landings.items():
            x = self.trunk_x[net]
            c.rect(MET2, x - 0.15, min(ys) - VIA_LAND / 2, x + 0.15, max(ys) + VIA_LAND / 2)
            if net in self.ports:
                c.rect(MET2, x - 0.15, max(ys), x + 0.15, top)
                c.rect(MET2_PIN, x - 0.15, top - 0.6, x + 0.15, top)
                c.label(MET2_LABEL, x, top - 0.3, net)
        return 0.5 + len(order) * TRUNK_PITCH


def pair_rows(ota, a, b):
    """The input pair in two rows of two-finger units, A B B A ... over B A A B ..., a dummy
    at each end of a row: common centroid in both directions."""
    (da, ga, tail, _), _, w, l, nf = ota.device(a)
    (db_, gb, _, _), _, _, _, _ = ota.device(b)
    assert nf % 4 == 0, "the pair needs a multiple of four fingers"
    units = nf // 2
    rows = []
    for r in range(2):
        pattern = "ABBA" if r == 0 else "BAAB"
        gates, columns = [ga], [tail, tail]
        for k in range(units):
            unit = pattern[k % 4]
            g, d = (ga, da) if unit == "A" else (gb, db_)
            gates += [g, g]
            columns += [d, tail]
        gates.append(gb)
        columns.append(tail)
        rows.append(dict(kind="p", w=w, l=l, segments=[(gates, columns)], gate_side={ga: "top", gb: "bottom"},
                         bus={tail: ("bottom", 1), da: ("top", 0), db_: ("top", 1)}, lvt=True))
    return rows


def interleave(ota, names, order):
    """Two-finger units of several devices on one row, in the order given (indices into names)."""
    units = {n: ota.units(n) for n in names}
    taken = {n: 0 for n in names}
    segments = []
    for k in order:
        name = names[k]
        segments.append(units[name][taken[name]])
        taken[name] += 1
    assert all(taken[n] == len(units[n]) for n in names), "the order doesn't use every unit"
    return segments


def build(schematic, out):
    ota = Ota(schematic)
    dev = ota.device
    nets_all = {net for nets, _, _ in ota.devices.values() for net in nets}
    x0 = 0.5 + len(nets_all) * TRUNK_PITCH + 3.0

    def nets(name):
        return dev(name)[0]

    def size(name):
        return dict(w=dev(name)[2], l=dev(name)[3])

    y = 0.0
    # degeneration of the nmos mirrors
    chains_n = [sorted(n for n in ota.devices if n.startswith("xr" + k)) for k in "3546"]
    y = ota.resistors(y, x0, chains_n) + BAND_GAP

    # nmos: cascodes, then the mirrors
    (out7, vcn, n5, _), (d11, _, n6, _) = nets("xm7"), nets("xm11")
    (d3, g3, s3, _), (d5, _, s5, _) = nets("xm3"), nets("xm5")
    (d4, g4, s4, _), (d6, _, s6, _) = nets("xm4"), nets("xm6")
    nmos = [
        dict(kind="n", **size("xm7"), segments=interleave(ota, ["xm7", "xm11"], [0, 1, 1, 0]),
             gate_side={vcn: "top"}, bus={n5: ("bottom", 0), n6: ("bottom", 1), out7: ("top", 0), d11: ("top", 1)}),
        dict(kind="n", **size("xm3"), segments=interleave(ota, ["xm3", "xm5", "xm4", "xm6"], [0, 1, 2, 3, 3, 2, 1, 0]),
             gate_side={g3: "top", g4: "bottom"},
             bus={s3: ("bottom", 0), s5: ("bottom", 1), s4: ("bottom", 2), s6: ("bottom", 3),
                  d3: ("top", 0), d5: ("top", 1), d4: ("top", 2), d6: ("top", 3)}),
    ]
    y = ota.band(y, x0, nmos, "p", "vss") + BAND_GAP + 1.0

    # input pair in its own well on the tail
    tail = nets("xm1")[2]
    y = ota.band(y, x0, pair_rows(ota, "xm1", "xm2"), "n", tail, well=True) + 1.27 + 0.2

    # the two pmos cascodes, each in a well on its source
    for name in ("xm10", "xm12"):
        d, g, s, _ = nets(name)
        y = ota.band(y, x0, [dict(kind="p", **size(name), segments=ota.whole(name), gate_side={g: "top"},
                                  bus={s: ("bottom", 0), d: ("top", 0)}, lvt=True)], "n", s, well=True) + 1.27 + 0.2

    # vdd well: pmos mirror, tail source, the mirror's power-down pull-up
    (n8, dp, s8, _), (n9, _, s9, _) = nets("xm8"), nets("xm9")
    (tail0, vbp, vdd, _) = nets("xm0")
    (dpd, en, _, _) = nets("xmpd")
    pmos = [
        dict(kind="p", **size("xm8"), segments=interleave(ota, ["xm8", "xm9"], [0, 1, 1, 0]), gate_side={dp: "top"},
             bus={s8: ("bottom", 0), s9: ("bottom", 1), n8: ("top", 0), n9: ("top", 1)}, lvt=True),
        dict(kind="p", **size("xm0"), segments=ota.whole("xm0"), gate_side={vbp: "top"},
             bus={vdd: ("bottom", 0), tail0: ("top", 0)}),
        dict(kind="p", **size("xmpd"), segments=ota.whole("xmpd"), gate_side={en: "top"},
             bus={vdd: ("bottom", 0), dpd: ("top", 0)}),
    ]
    y = ota.band(y, x0, pmos, "n", vdd, well=True) + BAND_GAP

    # degeneration of the pmos mirror, and the cascode bias unit
    chains_p = [sorted(n for n in ota.devices if n.startswith("xr" + k)) for k in "89"] + [["xrc"]]
    ota.resistors(y, x0, chains_p)

    ota.route()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ota.layout.write(str(out))


if __name__ == "__main__":
    root = Path(__file__).resolve().parents[1]
    out = sys.argv[1] if len(sys.argv) > 1 else root / "build/gds/juramp_ota.gds"
    build(sys.argv[2] if len(sys.argv) > 2 else root / "cells/juramp_ota.spice", out)
