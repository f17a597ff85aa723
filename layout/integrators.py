"""Layout of the lavrin integrators lavrin_int1 and lavrin_int2 (IHP SG13G2).

Writes build/layout/lavrin_int1.gds and build/layout/lavrin_int2.gds:
    $PYTHON_EXE layout/integrators.py [--spice DIR] [--out DIR]

Every device, tap and via is a PCell of the kit's KLayout library (SG13_dev: nmos, pmos,
rppd, cmim, ptap1, ntap1, via_stack), made one at a time; gdstk assembles them. Devices
and their sizes (w, l, m) come from spice/lavrin_int1.spice and spice/lavrin_int2.spice, so
a size changed in a schematic is drawn as it stands there.

Floor plan of a block, bottom to top: the capacitors (checkerboard of the two nodes' pieces,
the rail capacitor beside), one band of the output units (G12/G1s or G2s) with the rail
mirror (and the other VBP mirrors, xm<name>, in its NWell) and the source node's sink (xsn)
with the inner nodes' capacitors, one band of the A1/A2 units with their resistors and,
where the block has them, a replica unit (xrpn/xrpp) beside the units and a series resistor
chain (xrref01, xrref02, ...; each piece upright as Re, its inner nets on the channels). A
band is, bottom to top: NMOS gate and source channel, ptap strip, NMOS row, NMOS drain
channel, PMOS source/drain channel, ntap strip, PMOS row, ntap strip, PMOS gate channel. The
NMOS units stand turned (channel length upward: source at the bottom, drain at the top, gate
contact at the side), the PMOS units upright. Where a unit's Activ reaches farther than 20
um from the ptap strip (LU.b), a ptap column stands in the gap right of each unit of its
row, from above the gate contact to the Activ top, joined to VSS on the drain channel. In a
row the units of both sides stand in common centroid (each device's units mirrored about the
row's middle; an odd unit in a p/n mirror pair at the middle), with a shorted dummy (gate,
source and drain on the row's supply) at each end; the enhancement resistors (Re, and Rp in
A1's PMOS source where a block has it) stand upright at the NMOS row's ends beside their
side's units.
Wiring: every vertical run is Metal2 (a stub from a terminal, or a trunk at the left edge),
every horizontal run is Metal3 (a channel's track), so that no two nets meet on one layer.
The source node (the sink's drain), which carries every NMOS current of the block, runs on
wide tracks and a wide trunk. Ports are labelled on their Metal2 trunks; the inner nets that
benches probe (A1's source nodes at its resistors, the source node, the rail, the
replica's gate and drain) are labelled on their metal too.
"""
import argparse
import math
import os
import re
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT_PY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]
import pya  # noqa: E402  (the klayout module)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# Layers (number, datatype) of the kit's layer table.
ACTIV, POLY, M1, M2, M3, M4, M5, TM1 = (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
NWELL, M2_PIN, M2_TEXT, M3_TEXT = (31, 0), (10, 2), (10, 25), (30, 25)

# Pitches and clearances in um, on the 5 nm grid (kit rules: Metal2/3 width 0.2, space
# 0.21; Cnt.e 0.14; NW.b1 1.8; TM1.b 1.64; MIM.c 0.6; via_stack pads 0.29 x 0.21).
TRACK = 0.8        # Metal3 track pitch in a channel
WIRE = 0.3         # Metal2 stub and trunk, Metal3 track width
WIDE = 1.0         # track and trunk of the source node
TRUNK = 1.0        # Metal2 trunk pitch at the left edge
GAP = 1.0          # between units in a row
GAP_RES = 1.6      # between Re and the next unit
GAP_WELL = 4.0     # between two NWells of different nets
CAP_GAP = 6.0      # between capacitors
MIM_MAX = 5625.0   # um2, largest MIM device (MIM.g)
GATE_OFF = 0.32    # gate contact centre from the Activ edge (0.08 + Cnt.e 0.14 + 0.1)
LU_B = 20.0        # kit rule LU.b: each part of N+Activ in PWell within 20 um of a substrate tie
STRIP_GAP = 1.1    # ptap strip to the NMOS row's Activ
TIE_W = 0.3        # ptap column between NMOS units: one Cont 0.16 and Cnt.c 0.07 a side; its
                   # pSD (0.03 more a side) stays 0.32 from both gates in a 1.0 gap (pSD.j 0.3)
TIE_LIFT = 0.6     # column bottom above the gate contact centre: poly 0.15 + Gat.d 0.07, and
                   # its Metal1 (0.11 in) 0.18 (M1.b) over the 0.2 pad, each with room to spare
TIE_VIA = 0.3      # column's Metal1-Metal2 via below the Activ top: its 0.4 um pad ends 0.1 below

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


def g5(v):
    """Snap to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def read_subckt(path):
    """Name, ports and devices (name, kind, nodes, w, l in um, m) of a schematic file."""
    lines = []
    for raw in open(path):
        raw = raw.split(";")[0].rstrip()
        if not raw.strip() or raw.lstrip().startswith("*"):
            continue
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    name, ports, devices = None, [], []
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            name, ports = tok[1], tok[2:]
        elif tok[0].lower() == ".ends":
            break
        elif name and tok[0].lower().startswith("x"):
            model = next(t for t in tok[1:] if t.lower() in MODELS)
            k = tok.index(model)
            params = dict(t.lower().split("=", 1) for t in tok[k + 1:] if "=" in t)
            devices.append({"name": tok[0].lower(), "kind": MODELS[model.lower()],
                            "nodes": tok[1:k], "w": round(value(params["w"]) * 1e6, 4),
                            "l": round(value(params["l"]) * 1e6, 4),
                            "m": int(round(value(params.get("m", "1"))))})
    if name is None:
        raise SystemExit(f"{path}: no .subckt")
    return name, ports, devices


class Pcells:
    """Kit PCells, made one at a time in KLayout and copied (texts left out) into gdstk
    cells; rot=1 turns one by 90 degrees counter-clockwise."""

    def __init__(self, lib):
        self.lib, self.cache = lib, {}

    def get(self, pcell, params, rot=0):
        key = (pcell, tuple(sorted(params.items())), rot)
        if key in self.cache:
            return self.cache[key]
        ly = pya.Layout()
        ly.dbu = 0.001
        kc = ly.create_cell(pcell, "SG13_dev", params)
        if kc is None:
            raise SystemExit(f"PCell {pcell} {params} was not made")
        cell = gdstk.Cell(f"{pcell}_{len(self.cache)}")
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            for poly in pya.Region(kc.begin_shapes_rec(li)).each():
                if poly.holes():
                    poly = poly.to_simple_polygon()
                pts = [(p.x, p.y) for p in poly.each_point_hull()]
                if rot:
                    pts = [(-y, x) for x, y in pts]
                cell.add(gdstk.Polygon([(x / 1000, y / 1000) for x, y in pts],
                                       layer=info.layer, datatype=info.datatype))
        self.lib.add(cell)
        self.cache[key] = cell
        return cell


def boxes(cell, layer):
    return [p.bounding_box() for p in cell.get_polygons(layer=layer[0], datatype=layer[1], depth=0)]


def span(bs):
    return (min(b[0][0] for b in bs), min(b[0][1] for b in bs),
            max(b[1][0] for b in bs), max(b[1][1] for b in bs))


class Block:
    """One integrator: placement, wiring and labels of one subcircuit."""

    def __init__(self, lib, pcells, path):
        self.name, self.ports, self.devices = read_subckt(path)
        self.lib, self.pc = lib, pcells
        self.top = gdstk.Cell(self.name)
        lib.add(self.top)
        vs, one = "via_stack", {"vn_columns": 1, "vn_rows": 1}
        self.vias = {
            "gp": pcells.get(vs, {"b_layer": "GatPoly", "t_layer": "Metal1", **one}),
            "m1": pcells.get(vs, {"b_layer": "Metal1", "t_layer": "Metal2", **one}),
            "m2": pcells.get(vs, {"b_layer": "Metal2", "t_layer": "Metal3", **one}),
            "m5": pcells.get(vs, {"b_layer": "Metal3", "t_layer": "Metal5", **one}),
            "tm1": pcells.get(vs, {"b_layer": "Metal3", "t_layer": "TopMetal1",
                                   "vn_columns": 2, "vn_rows": 2}),
        }
        self.lands = []        # (channel, net, x, y): a terminal to join to the net's track
        self.tracks = {}       # (channel, net) -> y of its Metal3 track

    # Drawing functions.
    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((g5(min(x0, x1)), g5(min(y0, y1))),
                                     (g5(max(x0, x1)), g5(max(y0, y1))),
                                     layer=layer[0], datatype=layer[1]))

    def ref(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (g5(x), g5(y))))

    def via(self, kind, x, y):
        self.ref(self.vias[kind], x, y)
        # Landing pads of the kit's least metal areas (M1.d 0.09, M4.d 0.144 um2).
        if kind == "m1":
            self.rect(M1, x - 0.145, y - 0.2, x + 0.145, y + 0.2)
        elif kind == "m5":
            self.rect(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # Devices of the schematic, by the names of the lavrin integrators.
    def groups(self, pattern):
        """{group: {side: device}} for MOS units named x<group><side><type>."""
        found = {}
        for d in self.devices:
            m = re.fullmatch(pattern, d["name"])
            if m:
                found.setdefault(m.group(1), {})[m.group(2)] = d
        return [(g, found[g]) for g in sorted(found)]

    @staticmethod
    def row_order(groups):
        """Common-centroid order of a row's units. groups: [(group, {side: device})],
        from the row's ends inward. Each device's even share of units is mirrored about
        the row's middle, so its centroid is the middle; an odd unit left over stands in
        a p/n mirror pair about the middle."""
        half = []
        for _, sides in groups:
            for s in ("p", "n"):
                if s in sides:
                    half += [sides[s]] * (sides[s]["m"] // 2)
        odd = [sides for _, sides in groups if any(d["m"] % 2 for d in sides.values())]
        middle = [s["p"] for s in odd if s.get("p", {}).get("m", 0) % 2] + \
                 [s["n"] for s in reversed(odd) if s.get("n", {}).get("m", 0) % 2]
        return half + middle + half[::-1]

    def mos_cell(self, dev, rot=0):
        return self.pc.get(dev["kind"], {"w": dev["w"] * 1e-6, "l": dev["l"] * 1e-6, "ng": 1}, rot)

    def pmos_row(self, seq, x, y_act, chan_sd, chan_g):
        """Places upright PMOS units (dev, nets d, g, s) from x with their Activ bottom at
        y_act; source and drain open downward to chan_sd, the gate upward to chan_g."""
        for dev, (d_net, g_net, s_net) in seq:
            cell = self.mos_cell(dev)
            ax0, ay0, ax1, ay1 = span(boxes(cell, ACTIV))
            px0, py0, px1, py1 = span(boxes(cell, POLY))
            cols = sorted(boxes(cell, M1), key=lambda b: b[0][0])
            dx, dy = x - ax0, y_act - ay0
            self.ref(cell, dx, dy)
            for col, net in ((cols[0], s_net), (cols[-1], d_net)):
                cx = dx + (col[0][0] + col[1][0]) / 2
                cy = dy + col[0][1] + 0.105
                self.via("m1", cx, cy)
                self.lands.append((chan_sd, net, g5(cx), g5(cy)))
            gx = g5(dx + (px0 + px1) / 2)
            gy = dy + ay1 + GATE_OFF
            self.rect(POLY, gx - 0.15, dy + py1 - 0.05, gx + 0.15, gy)
            self.via("gp", gx, gy)
            self.via("m1", gx, gy)
            self.lands.append((chan_g, g_net, gx, g5(gy)))
            x += (ax1 - ax0) + GAP
        return x - GAP

    def tall(self, seq):
        """Whether an NMOS unit of seq reaches farther than LU.b from the ptap strip below
        its row."""
        for d, _ in seq:
            _, y0, _, y1 = span(boxes(self.mos_cell(d, rot=1), ACTIV))
            if STRIP_GAP + y1 - y0 > LU_B:
                return True
        return False

    def nmos_row(self, seq, x, y_act, chan_b, chan_t, tie=None):
        """Places turned NMOS units (dev, nets d, g, s) from x with their Activ bottom at
        y_act: the source opens downward to chan_b, the drain upward to chan_t, the gate
        (a contact right of the Activ, low on the gate) downward to chan_b. With tie (the
        substrate net), a ptap column stands right of each unit, in the gap above the gate
        contact up to the Activ top, and opens upward to chan_t. Returns the right edge of
        the last gate contact."""
        for dev, (d_net, g_net, s_net) in seq:
            cell = self.mos_cell(dev, rot=1)
            ax0, ay0, ax1, ay1 = span(boxes(cell, ACTIV))
            px0, py0, px1, py1 = span(boxes(cell, POLY))
            bars = sorted(boxes(cell, M1), key=lambda b: b[0][1])
            dx, dy = x - ax0, y_act - ay0
            self.ref(cell, dx, dy)
            for bar, net, chan in ((bars[0], s_net, chan_b), (bars[-1], d_net, chan_t)):
                cx = dx + (bar[0][0] + bar[1][0]) / 2
                cy = dy + (bar[0][1] + bar[1][1]) / 2
                self.via("m1", cx, cy)
                self.lands.append((chan, net, g5(cx), g5(cy)))
            gx = g5(dx + ax1 + GATE_OFF)
            gy = g5(dy + py0 + 0.5)
            self.rect(POLY, dx + px1 - 0.05, gy - 0.15, gx, gy + 0.15)
            self.via("gp", gx, gy)
            self.via("m1", gx, gy)
            self.lands.append((chan_b, g_net, gx, gy))
            if tie:
                # Above the gate's poly and Metal1 pad, up to the unit's Activ top.
                y0, y1 = g5(gy + TIE_LIFT), g5(dy + ay1)
                col = self.pc.get("ptap1", {"w": TIE_W * 1e-6, "l": g5(y1 - y0) * 1e-6})
                cx = g5(dx + ax1 + GAP / 2)
                self.ref(col, cx - TIE_W / 2, y0)
                self.via("m1", cx, y1 - TIE_VIA)
                self.lands.append((chan_t, tie, cx, g5(y1 - TIE_VIA)))
            x = g5(dx + ax1 + GAP)
        return x - GAP + GATE_OFF + 0.15

    def res(self, dev, x, y, chan_b, chan_t):
        """Re (rppd, no bend) upright from (x, y): its first node opens downward to chan_b,
        its second upward to chan_t. Returns its right and top edges."""
        cell = self.pc.get("rppd", {"w": dev["w"] * 1e-6, "l": dev["l"] * 1e-6, "b": 0})
        bx0, by0, bx1, by1 = span([cell.bounding_box()])
        dx, dy = x - bx0, y - by0
        self.ref(cell, dx, dy)
        pads = sorted(boxes(cell, M1), key=lambda b: b[0][1])
        for pad, net, chan in ((pads[0], dev["nodes"][0], chan_b), (pads[-1], dev["nodes"][1], chan_t)):
            px = dx + (pad[0][0] + pad[1][0]) / 2
            py = dy + (pad[0][1] + pad[1][1]) / 2
            self.via("m1", px, py)
            self.lands.append((chan, net, g5(px), g5(py)))
        return x + (bx1 - bx0), y + (by1 - by0)

    def tap(self, kind, x0, x1, y, chan, net):
        """ptap1/ntap1 strip along a row, Activ from x0 to x1 with its bottom at y; a
        stub at each end joins it to the net's track in chan."""
        w = 0.78 if kind == "ptap1" else 1.0
        length = g5(x1 - x0)
        cell = self.pc.get(kind, {"w": w * 1e-6, "l": length * 1e-6}, rot=1)
        ax0, ay0, _, _ = span(boxes(cell, ACTIV))
        self.ref(cell, x0 - ax0, y - ay0)
        for x in (x0 + 0.6, x1 - 0.6):
            self.via("m1", x, y + w / 2)
            self.lands.append((chan, net, g5(x), g5(y + w / 2)))
        return y + w

    def band(self, y0, tag, ngroups, pgroups, res, mirror, diode=None, decaps=(), mirror_extra=(),
             replica=None, chain=()):
        """A band of one NMOS row and one PMOS row; the source node's sink (diode) and the
        capacitors of the inner nodes, when given, stand at the NMOS row's right end. Other
        VBP mirrors (mirror_extra) share the rail mirror's NWell. A replica unit ({"n", "p"}:
        NMOS and PMOS) stands right of the row's Re, beside its pair's units, and a series
        resistor chain right of it. Returns the band's top y."""
        vss = ngroups[0][1]["p"]["nodes"][3]
        rail = pgroups[0][1]["p"]["nodes"][3]
        nunits = self.row_order(ngroups)
        punits = self.row_order(pgroups)

        def seq(units, dummy):
            s = [(u, tuple(u["nodes"][:3])) for u in units]
            return [(units[0], (dummy,) * 3)] + s + [(units[-1], (dummy,) * 3)]

        nseq, pseq = seq(nunits, vss), seq(punits, rail)
        if diode:
            nseq.append((diode, tuple(diode["nodes"][:3])))
        mseq = [(mirror, tuple(mirror["nodes"][:3]))] * mirror["m"] if mirror else []
        mseq += [(d, tuple(d["nodes"][:3])) for d in mirror_extra]
        rseq_n = [(replica["n"], tuple(replica["n"]["nodes"][:3]))] if replica else []
        rseq_p = [(replica["p"], tuple(replica["p"]["nodes"][:3]))] if replica else []
        pseq += rseq_p
        ch = {k: f"{tag}_{k}" for k in ("nb", "nt", "psd", "pg")}
        # Ptap columns between the NMOS units of a row that reaches beyond LU.b.
        tie_n = vss if self.tall(nseq) else None
        tie_r = vss if rseq_n and self.tall(rseq_n) else None
        nets = {
            "nb": {n[i] for _, n in nseq + rseq_n for i in (1, 2)}
            | {r["nodes"][0] for r in [r for rs in res.values() for r in rs] + list(chain)}
            | {vss} | {n for d in decaps for n in d["nodes"][:2]},
            "nt": {n[0] for _, n in nseq + rseq_n} | {r["nodes"][1] for r in [r for rs in res.values() for r in rs] + list(chain)}
            | ({vss} if tie_n or tie_r else set()),
            "psd": {n[i] for _, n in pseq + mseq for i in (0, 2)},
            "pg": {n[1] for _, n in pseq + mseq} | {rail} | ({mirror["nodes"][3]} if mirror else set()),
        }
        order = [p for p in self.ports] + sorted({n for s in nets.values() for n in s} - set(self.ports))

        def channel(k, y):
            y += 0.5
            for net in sorted(nets[k], key=order.index):
                w = self.width(net)
                self.tracks[(ch[k], net)] = g5(y + (w - WIRE) / 2)
                y += TRACK + w - WIRE
            return y + 0.2

        # NMOS side: Re, the row, Re; then the replica's NMOS and the resistor chain, or the
        # sink and the inner nodes' capacitors.
        y = channel("nb", y0)
        y_ptap = y + 0.6
        y_nact = g5(y_ptap + 0.78 + STRIP_GAP)
        x, top = 0.0, y_nact
        # Side p's resistors from the left end inward, side n's mirrored at the right end.
        for r in res.get("p", []):
            x, t = self.res(r, x, y_nact, ch["nb"], ch["nt"])
            top = max(top, t)
            x += GAP_RES
        x = self.nmos_row(nseq, x, y_nact, ch["nb"], ch["nt"], tie_n)
        for r in res.get("n", [])[::-1]:
            x, t = self.res(r, x + GAP_RES, y_nact, ch["nb"], ch["nt"])
            top = max(top, t)
        if rseq_n:
            x = self.nmos_row(rseq_n, x + GAP_RES, y_nact, ch["nb"], ch["nt"], tie_r)
        for r in chain:
            x, t = self.res(r, x + GAP_RES, y_nact, ch["nb"], ch["nt"])
            top = max(top, t)
        self.tap("ptap1", -1.6, g5(x + 1.6), y_ptap, ch["nb"], vss)
        h_n = max(span(boxes(self.mos_cell(d, rot=1), ACTIV))[3] for d, _ in nseq + rseq_n)
        top = max(top, y_nact + h_n)
        if decaps:
            xc = g5(x + 4.0)
            top = max(top, self.cap_row(list(decaps), y_nact + 2.5, xc, ch["nb"]) + 0.6)
        y = channel("nt", top + 0.4)
        # PMOS side: the units' NWell (bulk = rail), then the mirror's (bulk = VDD).
        # An ntap strip below and above the PMOS row: no P+ Activ farther than 20 um
        # from a well tie (LU.a) in the tallest units.
        y = channel("psd", y + 0.4)
        y_ntap0 = g5(y + 0.6)
        y_pact = g5(y_ntap0 + 1.0 + 1.1)
        x_end = self.pmos_row(pseq, 0.0, y_pact, ch["psd"], ch["pg"])
        w_p = max(span(boxes(self.mos_cell(d), ACTIV))[3] - span(boxes(self.mos_cell(d), ACTIV))[1]
                  for d, _ in pseq + mseq)
        y_ntap = g5(y_pact + w_p + 1.1)
        wells = [(0.0, x_end, rail)]
        if mirror:
            xm = g5(x_end + 2.1 + GAP_WELL + 2.1)
            xm_end = self.pmos_row(mseq, xm, y_pact, ch["psd"], ch["pg"])
            wells.append((xm, xm_end, mirror["nodes"][3]))
        for x0, x1, bulk in wells:
            self.tap("ntap1", g5(x0 - 1.6), g5(x1 + 1.6), y_ntap0, ch["psd"], bulk)
            self.tap("ntap1", g5(x0 - 1.6), g5(x1 + 1.6), y_ntap, ch["pg"], bulk)
            self.rect(NWELL, x0 - 2.1, y_ntap0 - 0.5, x1 + 2.1, y_ntap + 1.5)
        return channel("pg", y_ntap + 1.0 + 0.5)

    def width(self, net):
        """Track and trunk width of a net: the source node's are wide."""
        return WIDE if net == self.sn else WIRE

    def caps(self, y0):
        """Integrating capacitors (the MIMs on the ports) as matched pieces in a
        checkerboard of two rows (a node's capacitors cut into pieces within the kit's
        largest MIM, MIM.g 5625 um2, and at least two pieces a node), the rail capacitor
        beside. Returns the top y."""
        integ = [d for d in self.devices if d["kind"] == "cmim" and d["nodes"][0] in self.ports]
        pieces = {}
        for d in integ:
            n = max(math.ceil(d["w"] * d["l"] / MIM_MAX - 1e-9), 1)
            if sum(1 for e in integ if e["nodes"][0] == d["nodes"][0]) == 1:
                n = max(n, 2)
            cut = "l" if d["l"] >= d["w"] else "w"
            for k in range(n):
                pieces.setdefault(d["nodes"][0], []).append(
                    dict(d, name=f"{d['name']}_{k}", **{cut: g5(d[cut] / n)}))
        pnet, nnet = sorted(pieces, key=lambda n: n[-1].lower() != "p")
        P, N = pieces[pnet], pieces[nnet]
        if len(P) != len(N):
            raise SystemExit(f"{self.name}: capacitors of {pnet} and {nnet} do not pair")
        k, P, N = len(P), list(P), list(N)
        rows = [[(P if j % 2 == 0 else N).pop(0) for j in range(k)],
                [(N if j % 2 == 0 else P).pop(0) for j in range(k)]]
        y = y0
        for r, row in enumerate(rows):
            if r == 0 and self.rail_cap:
                row = row + [self.rail_cap]
            y = self.cap_row(row, y, 4.0) + CAP_GAP
        return y

    def cap_row(self, row, y0, x, chan="caps"):
        """A row of MIMs from x. Each top plate: a TopMetal1 strap to a stack down to
        Metal3 left of the capacitor; each bottom plate: a Metal5 tab below, stacked down
        to Metal3. In "caps" both run on Metal3 straight left to their trunks; in a band's
        channel they drop on Metal2 to its tracks."""
        top = y0
        for j, d in enumerate(row):
            cell = self.pc.get("cmim", {"w": d["w"] * 1e-6, "l": d["l"] * 1e-6})
            self.ref(cell, x, y0)
            ty = g5(y0 + 3.0 + 2.5 * j)
            sx = g5(x - 1.6)
            self.via("tm1", sx, ty)
            self.rect(TM1, sx - 0.82, ty - 0.82, x + 2.0, ty + 0.82)
            by = g5(y0 - 1.7)
            self.rect(M5, x + 1.0, by - 0.4, x + 2.0, y0)
            self.via("m5", x + 1.5, by)
            for net, px, py in ((d["nodes"][0], sx, ty), (d["nodes"][1], g5(x + 1.5), by)):
                if chan != "caps":
                    self.via("m2", px, py)
                    self.rect(M3, px - 0.2, py - 0.2, px + 0.2, py + 0.2)  # M3.d 0.144 um2
                self.lands.append((chan, net, px, py))
            top = max(top, y0 + d["l"])
            x = g5(x + d["w"] + CAP_GAP)
        return top

    def wire(self):
        """Stubs to tracks, tracks to trunks, labels."""
        # Trunks: one Metal2 line per net that leaves one channel, or a port.
        per_net = {}
        for chan, net, x, y in self.lands:
            per_net.setdefault(net, set()).add(chan)
        trunk_nets = [n for n in self.ports if n in per_net] + \
            sorted(n for n, cs in per_net.items() if n not in self.ports and len(cs) > 1)
        missing = [p for p in self.ports if p not in per_net]
        if missing:
            raise SystemExit(f"{self.name}: ports with no device: {missing}")
        tx, x = {}, -4.0
        for n in trunk_nets:
            x -= (self.width(n) - WIRE) / 2
            tx[n] = g5(x)
            x -= TRUNK + (self.width(n) - WIRE) / 2
        reach = {}
        for chan, net, x, y in self.lands:
            if chan == "caps":
                # Metal3 line straight left to the trunk.
                self.rect(M3, tx[net] - WIRE / 2, y - WIRE / 2, x, y + WIRE / 2)
                self.via("m2", tx[net], y)
                reach.setdefault(net, []).append(y)
                continue
            ty = self.tracks[(chan, net)]
            self.rect(M2, x - WIRE / 2, min(y, ty) - 0.1, x + WIRE / 2, max(y, ty) + 0.1)
            self.via("m2", x, ty)
            reach.setdefault((chan, net), []).append(x)
        for (chan, net), ty in self.tracks.items():
            xs = reach.get((chan, net), [])
            if not xs:
                continue
            x0 = min(xs)
            if net in tx:
                x0 = tx[net]
                self.via("m2", x0, ty)
                reach.setdefault(net, []).append(ty)
            h = self.width(net) / 2
            self.rect(M3, x0 - h, ty - h, max(xs) + WIRE / 2, ty + h)
            if net in self.probed and net not in tx:
                # An inner net of one channel: its label on its Metal3 track.
                self.top.add(gdstk.Label(net, (g5((x0 + max(xs)) / 2), ty), layer=M3_TEXT[0],
                                         texttype=M3_TEXT[1]))
        # The trunks' top: above every terminal and every track that they join.
        ytop = max(max(y for _, _, _, y in self.lands) + 3.0, max(self.tracks.values()) + 0.15)
        for net, x in tx.items():
            ys, h = reach[net], self.width(net) / 2
            self.rect(M2, x - h, min(ys) - 0.2, x + h, ytop)
            if net in self.ports:
                self.rect(M2_PIN, x - WIRE / 2, ytop - 1.0, x + WIRE / 2, ytop)
                self.top.add(gdstk.Label(net, (x, g5(ytop - 0.5)), layer=M2_PIN[0], texttype=M2_PIN[1]))
            if net in self.ports or net in self.probed:
                self.top.add(gdstk.Label(net, (x, g5(ytop - 0.5)), layer=M2_TEXT[0], texttype=M2_TEXT[1]))

    def draw(self):
        a_n = self.groups(r"x(a[12])([pn])n")
        a_p = self.groups(r"x(a[12])([pn])p")
        o_n = self.groups(r"x(g[0-9a-z]+?)([pn])n")
        o_p = self.groups(r"x(g[0-9a-z]+?)([pn])p")
        # The enhancement resistors of each side (xre<name><side>), in name order.
        res = {}
        for d in sorted(self.devices, key=lambda d: d["name"]):
            m = re.fullmatch(r"xre\w*([pn])", d["name"]) if d["kind"] == "rppd" else None
            if m:
                res.setdefault(m.group(1), []).append(d)
        # A reference resistor chain (xrref01, xrref02, ...) in series, in name order.
        chain = sorted((d for d in self.devices if re.fullmatch(r"xrref\d+", d["name"])),
                       key=lambda d: d["name"])
        # A replica unit (xrpn NMOS, xrpp PMOS) and the other VBP mirrors (xm<name>).
        replica = {k: d for d in self.devices for k in "np" if d["name"] == f"xrp{k}"} or None
        if replica is not None and len(replica) != 2:
            raise SystemExit(f"{self.name}: a replica unit needs xrpn and xrpp")
        mirror = next((d for d in self.devices if d["name"] == "xmr"), None)
        diode = next((d for d in self.devices if d["name"] == "xsn"), None)
        self.sn = diode["nodes"][0] if diode else None
        rail = mirror["nodes"][0] if mirror else None
        self.rail_cap = next((d for d in self.devices if d["kind"] == "cmim" and d["nodes"][0] == rail), None)
        mirror_extra = [d for d in self.devices if d["kind"] == "pmos" and d is not mirror
                        and re.fullmatch(r"xm\w+", d["name"])]
        # Capacitors of the inner nodes (not the ports, not the rail): the source node's first.
        decaps = sorted((d for d in self.devices if d["kind"] == "cmim" and d["nodes"][0] not in self.ports
                         and d is not self.rail_cap), key=lambda d: d["nodes"][0] != self.sn)
        # Inner nets labelled for benches: Re's node at A1's source, the source node, the rail,
        # the replica's gate (the reference) and drain.
        self.probed = {r["nodes"][0] for rs in res.values() for r in rs} | {self.sn, rail} - {None}
        if replica:
            self.probed |= set(replica["n"]["nodes"][:2])
        placed = {d["name"] for _, sides in a_n + a_p + o_n + o_p for d in sides.values()}
        placed |= {d["name"] for rs in res.values() for d in rs} | {d["name"] for d in self.devices
                                                       if d["kind"] == "cmim"}
        placed |= {d["name"] for d in (mirror, diode) if d}
        placed |= {d["name"] for d in chain + mirror_extra} | {d["name"] for d in (replica or {}).values()}
        left = sorted({d["name"] for d in self.devices} - placed)
        if left:
            raise SystemExit(f"{self.name}: devices with no place in the floor plan: {left}")
        if decaps and not diode:
            raise SystemExit(f"{self.name}: inner capacitors {[d['name'] for d in decaps]} need the sink's row")
        y = self.caps(0.0)
        y = self.band(y + 2.0, "out", o_n, o_p, {}, mirror, diode, decaps, mirror_extra)
        self.band(y + 2.0, "a", a_n, a_p, res, None, replica=replica, chain=chain)
        self.wire()


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spice", default=os.path.join(ROOT, "spice"))
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for cell in ("lavrin_int1", "lavrin_int2"):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        blk = Block(lib, Pcells(lib), os.path.join(args.spice, cell + ".spice"))
        blk.draw()
        out = os.path.join(args.out, cell + ".gds")
        lib.write_gds(out)
        (x0, y0), (x1, y1) = blk.top.bounding_box()
        print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(blk.devices)} schematic devices")


if __name__ == "__main__":
    main()
