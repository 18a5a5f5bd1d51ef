#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lsb_array.py  -  layout of the LSB sub-array and the MSB unit cell
# ------------------------------------------------------------------------------
"""Draws lsb_array as spice/lsb_array.spice wires it, or one of its sites as
msb_unit (spice/msb_unit.spice), and writes a GDS file.

usage: lsb_array.py OUT.gds [--cell lsb_array|msb_unit] [--cs-length UM]
"""

import argparse

import gdstk

# ==============================================================================
# Layers (GDS layer, datatype)
# ==============================================================================

NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
M1    = (68, 20)
VIA1  = (68, 44)
M2    = (69, 20)
VIA2  = (69, 44)
M3    = (70, 20)
VIA3  = (70, 44)
M4    = (71, 20)
CAPM  = (89, 44)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}

# ==============================================================================
# Floor plan (um)
# ==============================================================================
# A site holds one capacitor with its unit switch underneath and, on its
# left, the TH bus of its column (two lines for each of the five rows).

COLUMNS, ROWS = 13, 5
PX, PY        = 10.4, 8.6
CS_SITE       = (0, 12)          # (row, column) of Cs
TERM_SITE     = (4, 12)          # terminating unit

CAP_X, CAP_Y  = 4.54, 0.94       # capm corner in the site
CAP           = 5.0
PLATE         = 0.14             # met3 around capm
TAB_Y         = 4.56             # centre of the bottom-plate tab, on track T4
TAB_VIA2      = CAP_X + CAP + 0.30   # Magic wants via2 0.1 um clear of capm
TAB_VIA3      = CAP_X + CAP + 0.62
STRAP_X       = CAP_X + CAP / 2  # bridge strap centre
STRAP_W       = 1.2

BUS_X0, BUS_PITCH, BUS_W = 0.45, 0.40, 0.26

# met1 tracks of a row: (bottom, top)
TRACK = {
    "VSS":   (0.05, 0.45),
    "PH2D":  (0.62, 0.92),
    "S1":    (1.09, 1.39),
    "S2":    (1.56, 1.86),
    "RL":    (3.00, 3.30),
    "CL":    (3.47, 3.77),
    "OUT":   (3.94, 4.24),
    "BOT":   (4.41, 4.71),
    "S3":    (6.30, 6.60),
    "S4":    (6.77, 7.07),
    "PH2DB": (7.24, 7.54),
    "VDD":   (7.71, 8.11),
}
ROW_NETS = ["VSS", "PH2D", "RL", "CL", "OUT", "PH2DB", "VDD"]

# unit switch: contact columns at C0 + k * 0.64
SW_C0, SW_PITCH = 5.5, 0.64
NDIFF_Y, PDIFF_Y = 2.42, 4.90
NWELL_Y = (3.60, 8.23)

# trunks left of the dummy column, from the array outwards
TRUNK_X0, TRUNK_PITCH, TRUNK_W = -13.4, 0.9, 0.5
TRUNKS = ["VSS", "VDD", "OUT", "PH2D", "PH2DB", "RL", "CL",
          "VREF", "VCM", "SEL", "SELB", "PH1D", "PH1DB", "ER", "ERB", "EC", "ECB"]

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # ------------------------------------------------------------------ contacts
    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.rect(LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect(M1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(M1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(M2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(M2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y, pads=True):
        self.square(VIA3, x, y, 0.2)
        if pads:
            self.rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
            self.rect(M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def hline(self, layer, y0, y1, x0, x1):
        self.rect(layer, x0, y0, x1, y1)

    def vline(self, layer, x, width, y0, y1):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    # ------------------------------------------------------------------ devices
    def fet(self, x0, y0, w, l, pitch, nets, pmos, lvt, pads):
        """A strip of gates on one diffusion; nets alternate S/D, gate, S/D.
        Returns the S/D column and gate x positions and the pad centre y."""
        sds, gates = nets[0::2], nets[1::2]
        n = len(gates)
        length = 0.29 + n * pitch
        sd_x = [x0 + 0.145 + k * pitch for k in range(n + 1)]
        g_x = [x + pitch / 2 for x in sd_x[:-1]]
        self.rect(DIFF, x0, y0, x0 + length, y0 + w)
        self.rect(PSDM if pmos else NSDM, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
        if lvt:
            self.rect(LVTN, x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + w + 0.18)

        # S/D contacts, a column of li over each region
        count = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-9))
        span = count * 0.34 - 0.17
        first = y0 + (w - span) / 2
        for x in sd_x:
            for k in range(count):
                self.square(LICON, x, first + 0.085 + k * 0.34, 0.17)
            self.rect(LI, x - 0.085, first - 0.08, x + 0.085, first + span + 0.08)

        # gates, each with a poly contact on the pad side
        pad_width = max(l, 0.27)
        if pads == "below":
            licon_y = y0 - 0.30 - 0.085
        else:
            licon_y = y0 + w + 0.30 + 0.085
        for x in g_x:
            top = max(y0 + w + 0.15, licon_y + 0.165)
            bottom = min(y0 - 0.15, licon_y - 0.165)
            self.rect(POLY, x - l / 2, bottom, x + l / 2, top)
            self.rect(POLY, x - pad_width / 2, licon_y - 0.165, x + pad_width / 2, licon_y + 0.165)
            self.square(LICON, x, licon_y, 0.17)
            self.rect(LI, x - 0.085, licon_y - 0.165, x + 0.085, licon_y + 0.165)
        self.rect(NPC, g_x[0] - 0.185, licon_y - 0.185, g_x[-1] + 0.185, licon_y + 0.185)
        return sd_x, g_x, licon_y, (first - 0.08, first + span + 0.08)

    def tap(self, x0, x1, y, pmos_well):
        """A tap strip centred at y with li over it, and licons every 0.5 um
        with an mcon on each."""
        self.rect(TAP, x0, y - 0.145, x1, y + 0.145)
        self.rect(NSDM if pmos_well else PSDM, x0 - 0.125, y - 0.27, x1 + 0.125, y + 0.27)
        self.rect(LI, x0 + 0.04, y - 0.165, x1 - 0.04, y + 0.165)
        x = x0 + 0.205
        while x + 0.205 <= x1:
            self.square(LICON, x, y, 0.17)
            self.square(MCON, x, y, 0.17)
            x += 0.5


# ==============================================================================
# Array
# ==============================================================================

def site_origin(row, column):
    return column * PX, row * PY


def bus_x(column, line):
    return column * PX + BUS_X0 + line * BUS_PITCH


def capacitor(d, x, y, height, dummy):
    """capm with its met3 plate and tab; top plate via3s under the strap."""
    d.rect(CAPM, x + CAP_X, y + CAP_Y, x + CAP_X + CAP, y + CAP_Y + height)
    d.rect(M3, x + CAP_X - PLATE, y + CAP_Y - PLATE, x + CAP_X + CAP + PLATE, y + CAP_Y + height + PLATE)
    d.rect(M3, x + CAP_X + CAP - 0.2, y + TAB_Y - 0.25, x + TAB_VIA3 + 0.23, y + TAB_Y + 0.25)
    d.via2(x + TAB_VIA2, y + TAB_Y)
    via_y = y + CAP_Y + 0.24
    while via_y + 0.24 <= y + CAP_Y + height:
        d.via3(x + STRAP_X, via_y, pads=False)
        via_y += 0.5
    strap = (x + STRAP_X - STRAP_W / 2, x + STRAP_X + STRAP_W / 2)
    d.rect(M4, strap[0], y + CAP_Y, strap[1], y + CAP_Y + height)
    if dummy:
        # top plate tied to the bottom plate so the dummy is shorted
        d.via3(x + TAB_VIA3, y + TAB_Y, pads=False)
        d.rect(M4, strap[0], y + TAB_Y - 0.25, x + TAB_VIA3 + 0.23, y + TAB_Y + 0.25)


def unit_switch(d, x, y, th_line, thb_line, column):
    """Six low-threshold devices under the capacitor, wired to the row tracks."""
    def track(name):
        return y + (TRACK[name][0] + TRACK[name][1]) / 2

    # The phi2d gates are two fingers each (0.84 and 1.68 um), so that both
    # strips share one contact pitch and every S/D column joins n to p.
    c0 = x + SW_C0 - 0.145
    n_sd, n_g, n_pad, n_span = d.fet(c0, y + NDIFF_Y, 0.42, 0.15, SW_PITCH,
                                     ["RL", "TH", "BOT", "PH2D", "OUT", "PH2D", "BOT", "THB", "CL"],
                                     pmos=False, lvt=True, pads="below")
    p_sd, p_g, p_pad, p_span = d.fet(c0, y + PDIFF_Y, 0.84, 0.35, SW_PITCH,
                                     ["RL", "THB", "BOT", "PH2DB", "OUT", "PH2DB", "BOT", "TH", "CL"],
                                     pmos=True, lvt=True, pads="above")

    # S/D columns from the n to the p diffusion, each tapped on its track
    for sx, net in zip(n_sd, ["RL", "BOT", "OUT", "BOT", "CL"]):
        d.rect(LI, sx - 0.085, n_span[0], sx + 0.085, p_span[1])
        d.mcon(sx, track(net))
    d.hline(M1, y + TRACK["BOT"][0], y + TRACK["BOT"][1], n_sd[1] - 0.145, x + 9.16)
    d.via1(x + 9.0, track("BOT"))
    d.hline(M2, y + TRACK["BOT"][0], y + TRACK["BOT"][1], x + 8.84, x + TAB_VIA2 + 0.19)

    # gate jumpers down to the n-side tracks, up to the p-side tracks
    for gx, net in zip(n_g, ["S2", "PH2D", "PH2D", "S1"]):
        d.rect(LI, gx - 0.085, track(net) - 0.085, gx + 0.085, n_pad + 0.165)
        d.mcon(gx, track(net))
    for gx, net in zip(p_g, ["S4", "PH2DB", "PH2DB", "S3"]):
        d.rect(LI, gx - 0.085, p_pad - 0.165, gx + 0.085, track(net) + 0.085)
        d.mcon(gx, track(net))

    # stubs to the column's TH bus
    for net, gx, line in (("S2", n_g[0], th_line), ("S3", p_g[3], th_line),
                          ("S1", n_g[3], thb_line), ("S4", p_g[0], thb_line)):
        bx = bus_x(column, line)
        d.hline(M1, y + TRACK[net][0], y + TRACK[net][1], bx - 0.16, gx + 0.145)
        d.via1(bx, track(net))

    # lvtn over both devices as one shape
    d.rect(LVTN, c0 - 0.18, y + NDIFF_Y - 0.18, c0 + 0.29 + 4 * SW_PITCH + 0.18, y + PDIFF_Y + 0.84 + 0.18)


def array(d, cs_length):
    """Sites, row wiring, TH bus, bridge straps and shields."""
    units = [(r, c) for c in range(COLUMNS) for r in range(ROWS) if (r, c) not in (CS_SITE, TERM_SITE)]
    assert len(units) == 63
    ports = {}
    bottom = -PY

    # capacitors and switches
    for index, (r, c) in enumerate(units + [TERM_SITE]):
        x, y = site_origin(r, c)
        capacitor(d, x, y, CAP, dummy=False)
        unit_switch(d, x, y, 2 * r, 2 * r + 1, c)
        if (r, c) == TERM_SITE:
            # TH at VSS and THB at VDD, through the same bus positions
            d.vline(M2, bus_x(c, 2 * r), BUS_W, y + TRACK["VSS"][0], y + TRACK["S3"][1] + 0.1)
            d.via1(bus_x(c, 2 * r), y + 0.25)
            d.vline(M2, bus_x(c, 2 * r + 1), BUS_W, y + TRACK["S1"][0] - 0.1, y + 7.91 + 0.16)
            d.via1(bus_x(c, 2 * r + 1), y + 7.91)
        else:
            for line, name in ((2 * r, f"TH{index}"), (2 * r + 1, f"THB{index}")):
                top = y + TRACK["S4" if line % 2 else "S3"][1] + 0.1
                d.vline(M2, bus_x(c, line), BUS_W, bottom, top)
                d.label(M2, name, bus_x(c, line), bottom + 0.2)

    cs_x, cs_y = site_origin(*CS_SITE)
    capacitor(d, cs_x, cs_y, cs_length, dummy=False)

    # row tracks, taps and wells
    right_all = COLUMNS * PX
    for r in range(ROWS):
        y = r * PY
        end = (CS_SITE[1] * PX if r == CS_SITE[0] else right_all) - 0.5
        for net in ROW_NETS:
            left = trunk_x(net) - 0.3
            right = {"VSS": right_all + CAP_X + CAP + 0.6, "VDD": right_all - 0.5}.get(net, end)
            d.hline(M1, y + TRACK[net][0], y + TRACK[net][1], left, right)
            d.via1(trunk_x(net), y + sum(TRACK[net]) / 2)
        d.rect(NWELL, 0.0, y + NWELL_Y[0], end, y + NWELL_Y[1])
        d.tap(0.3, end - 0.3, y + 0.245, False)
        d.tap(0.3, end - 0.3, y + 7.905, True)

    # bridge: one strap a column, joined by the spine above the top row
    spine = (ROWS - 1) * PY + 8.40, (ROWS - 1) * PY + 9.20
    for c in range(COLUMNS):
        x = c * PX + STRAP_X
        d.rect(M4, x - STRAP_W / 2, CAP_Y, x + STRAP_W / 2, spine[1])
        # met2 shields under the strap between rows
        for r in range(ROWS - 1):
            y = r * PY
            d.rect(M2, c * PX + 6.0, y + 6.0, c * PX + 8.1, y + PY + 0.9)
            d.via1(c * PX + 7.04, y + PY + 0.25)
    reset_x = -11.8
    d.rect(M4, reset_x - 0.3, spine[0], COLUMNS * PX - PX + STRAP_X + STRAP_W / 2, spine[1])
    d.rect(M2, -11.0, spine[0] - 0.15, COLUMNS * PX, spine[1] + 0.4)
    for c in range(COLUMNS):
        d.rect(M2, c * PX + 6.0, (ROWS - 1) * PY + 6.0, c * PX + 8.1, spine[0])
    ports["spine"] = (reset_x, (spine[0] + spine[1]) / 2)

    # Cs bottom plate is TOP: down to met2 and out on the right
    tab_x = cs_x + TAB_VIA2
    d.vline(M2, tab_x, 0.5, cs_y + 1.75, cs_y + TAB_Y + 0.15)
    d.hline(M2, cs_y + 1.75, cs_y + 2.25, tab_x - 0.25, (COLUMNS + 1) * PX + 0.3)
    d.label(M2, "TOP", (COLUMNS + 1) * PX, cs_y + 2.0)
    return ports


def dummies(d):
    """Ring of shorted dummy units on VSS, their top plates off the bridge."""
    tab = TAB_VIA2
    ring = [(r, c) for r in range(-1, ROWS + 1) for c in range(-1, COLUMNS + 1)
            if r in (-1, ROWS) or c in (-1, COLUMNS)]
    for r, c in ring:
        x, y = site_origin(r, c)
        capacitor(d, x, y, CAP, dummy=True)
        d.via1(x + tab, y + TAB_Y)

    left, right = -PX + tab, COLUMNS * PX + tab
    low, high = -PY + TAB_Y, ROWS * PY + TAB_Y
    # left column on met2, crossing the row tracks; the rest on met1
    d.vline(M2, left, 0.5, low - 0.25, high + 0.25)
    for r in range(ROWS):
        d.via1(left, r * PY + 0.25)
    d.vline(M1, right, 0.5, low - 0.25, high + 0.25)
    d.hline(M1, low - 0.15, low + 0.15, left - 0.16, right)
    d.hline(M1, high - 0.15, high + 0.15, left - 0.16, right)


# ==============================================================================
# Trunks, line gate and bridge reset
# ==============================================================================

def trunk_x(net):
    return TRUNK_X0 - TRUNK_PITCH * TRUNKS.index(net)


class Block:
    """Devices in a column left of the trunks; each strip's nets on its own
    met1 tracks, which run right to the trunks."""

    def __init__(self, d, x, y):
        self.d, self.x, self.y = d, x, y
        self.spans = {}

    def track(self, net, y, x0):
        self.d.hline(M1, y - 0.15, y + 0.15, x0 - 0.145, trunk_x(net) + 0.16)
        self.d.via1(trunk_x(net), y)
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def strip(self, w, l, nets, pmos, lvt):
        """Gate tracks below, S/D tracks above, then a tap and its supply."""
        d = self.d
        sds, gates = nets[0::2], nets[1::2]
        gate_nets = list(dict.fromkeys(gates))
        sd_nets = [net for net in dict.fromkeys(sds) if net in TRUNKS]
        pitch = 0.64 if l > 0.15 else 0.48
        y = self.y
        gate_y = {net: y + 0.15 + 0.47 * k for k, net in enumerate(gate_nets)}
        y += 0.47 * len(gate_nets) + 0.1
        diff_y = y + 0.30 + 0.33
        sd_x, g_x, pad_y, span = d.fet(self.x, diff_y, w, l, pitch, nets, pmos, lvt, "below")
        y = diff_y + w + 0.32
        sd_y = {net: y + 0.15 + 0.47 * k for k, net in enumerate(sd_nets)}
        y += 0.47 * len(sd_nets)
        for gx, net in zip(g_x, gates):
            d.rect(LI, gx - 0.085, gate_y[net] - 0.085, gx + 0.085, pad_y)
            d.mcon(gx, gate_y[net])
        for sx, net in zip(sd_x, sds):
            if net in TRUNKS:
                d.rect(LI, sx - 0.085, span[0], sx + 0.085, sd_y[net] + 0.085)
                d.mcon(sx, sd_y[net])
        for net in gate_nets:
            self.track(net, gate_y[net], min(x for x, n in zip(g_x, gates) if n == net))
        for net in sd_nets:
            if net in TRUNKS:
                self.track(net, sd_y[net], min(x for x, n in zip(sd_x, sds) if n == net))

        # tap above the strip
        tap_y = y + 0.45
        right = sd_x[-1] + 0.145
        d.tap(self.x, right, tap_y, pmos)
        self.track("VDD" if pmos else "VSS", tap_y, self.x)
        top = tap_y + 0.3
        if pmos:
            d.rect(NWELL, self.x - 0.6, diff_y - 0.6, right + 0.6, tap_y + 0.6)
            top = tap_y + 0.6
        self.y = top + 1.4
        return self

    def trunks(self, extra):
        """Draws each trunk over the span of its tracks; returns the spans."""
        spans = {}
        for net in TRUNKS:
            ends = [end for span in (self.spans.get(net), extra.get(net)) if span for end in span]
            spans[net] = (min(ends) - 0.3, max(ends) + 0.3)
            self.d.vline(M2, trunk_x(net), TRUNK_W, *spans[net])
        return spans


def line_gate(d, x, y):
    """The line gate's strips, stacked up from y; returns the block."""
    block = Block(d, x, y)

    # line gate logic, regular threshold
    block.strip(0.42, 0.15, ["SELB", "SEL", "VSS", "SEL", "NR1", "PH1D", "ERB"], False, False)
    block.strip(0.42, 0.15, ["ECB", "PH1D", "NC1", "SELB", "VSS"], False, False)
    block.strip(1.0, 0.15, ["ER", "ERB", "VSS", "ECB", "EC"], False, False)
    block.strip(0.42, 0.15, ["SELB", "SEL", "VDD", "PH1D", "ERB", "SEL", "VDD", "PH1D", "ECB", "SELB", "VDD"], True, False)
    block.strip(2.0, 0.15, ["ER", "ERB", "VDD", "ECB", "EC"], True, False)

    # line gates, low threshold: 3.5 um fingers, three for each 10.5 um NMOS
    # and six for each 21 um PMOS
    block.y += 1.0
    block.strip(3.5, 0.15, ["VREF", "ER", "RL", "ER", "VREF", "ER", "RL", "EC", "VCM", "EC", "RL", "EC", "VCM",
                            "PH1D", "CL", "PH1D", "VCM", "PH1D", "CL"], False, True)
    block.y += 1.0
    block.strip(3.5, 0.35, ["RL", "ERB", "VREF", "ERB", "RL", "ERB", "VREF", "ERB", "RL", "ERB", "VREF", "ERB", "RL",
                            "ECB", "VCM", "ECB", "RL", "ECB", "VCM", "ECB", "RL", "ECB", "VCM", "ECB", "RL"], True, True)
    block.strip(3.5, 0.35, ["VCM", "PH1DB", "CL", "PH1DB", "VCM", "PH1DB", "CL", "PH1DB", "VCM", "PH1DB", "CL",
                            "PH1DB", "VCM"], True, True)
    return block


def periphery(d, ports):
    # the line gate sits below the rows, left of the trunks
    x0 = trunk_x(TRUNKS[-1]) - 12.0
    height = line_gate(Drawing("scratch"), x0, 0.0).y
    block = line_gate(d, x0, -PY - height)

    # trunks reach every row track
    rows = {net: (sum(TRACK[net]) / 2, (ROWS - 1) * PY + sum(TRACK[net]) / 2) for net in ROW_NETS}
    spans = block.trunks(rows)
    for net in ("VSS", "VDD", "OUT", "PH2D", "PH2DB", "VREF", "VCM", "SEL", "PH1D", "PH1DB"):
        d.label(M2, net, trunk_x(net), spans[net][0] + 0.2)

    # bridge reset, beside the spine's end
    sx, sy = ports["spine"]
    d.via3(sx, sy)
    d.via2(sx, sy)
    d.via1(sx, sy)
    reset = d.fet(sx - 0.145, sy + 1.2, 2.0, 0.15, 0.48, ["BR", "PH1", "VCMI"], pmos=False, lvt=False, pads="above")
    (br_x, vcmi_x), (gate_x,), pad_y, span = reset[0], reset[1], reset[2], reset[3]
    d.rect(LI, br_x - 0.085, sy - 0.085, br_x + 0.085, span[1])
    d.mcon(br_x, sy)
    vcmi_y = sy + 0.75
    d.rect(LI, vcmi_x - 0.085, vcmi_y - 0.085, vcmi_x + 0.085, span[1])
    d.mcon(vcmi_x, vcmi_y)
    d.hline(M1, vcmi_y - 0.15, vcmi_y + 0.15, vcmi_x - 0.145, vcmi_x + 2.0)
    d.label(M1, "VCMI", vcmi_x + 1.8, vcmi_y)
    ph1_y = pad_y + 0.6
    d.rect(LI, gate_x - 0.085, pad_y - 0.165, gate_x + 0.085, ph1_y + 0.085)
    d.mcon(gate_x, ph1_y)
    d.hline(M1, ph1_y - 0.15, ph1_y + 0.15, gate_x - 0.145, gate_x + 2.0)
    d.label(M1, "PH1", gate_x + 1.8, ph1_y)

    # its own substrate tap, tied to the dummy ring's VSS
    tap_y = ph1_y + 0.75
    d.tap(sx - 0.5, sx + 1.5, tap_y, False)
    d.hline(M1, tap_y - 0.15, tap_y + 0.15, sx - 0.5, -PX + TAB_VIA2 + 0.25)
    d.via1(-PX + TAB_VIA2, tap_y)
    d.vline(M2, -PX + TAB_VIA2, 0.5, ROWS * PY + TAB_Y, tap_y + 0.2)


# ==============================================================================
# MSB unit
# ==============================================================================
# One site of the grid, drawn by the same functions: a unit of the middle row
# with its TH lines, its stretch of the row tracks, taps and well, and the
# bridge strap and shields that cross a site between two rows.

UNIT_ROW = 2


def msb_unit(d):
    th_line, thb_line = 2 * UNIT_ROW, 2 * UNIT_ROW + 1
    capacitor(d, 0, 0, CAP, dummy=False)
    unit_switch(d, 0, 0, th_line, thb_line, 0)

    for net in ROW_NETS:
        d.hline(M1, *TRACK[net], 0, PX)
        d.label(M1, net, 0.2, sum(TRACK[net]) / 2)
    d.rect(NWELL, 0, NWELL_Y[0], PX, NWELL_Y[1])
    d.tap(0.3, PX - 0.3, 0.245, False)
    d.tap(0.3, PX - 0.3, 7.905, True)

    for line, name in ((th_line, "TH"), (thb_line, "THB")):
        d.vline(M2, bus_x(0, line), BUS_W, 0, TRACK["S4" if line % 2 else "S3"][1] + 0.1)
        d.label(M2, name, bus_x(0, line), 0.2)

    # strap and shields across the site
    d.rect(M4, STRAP_X - STRAP_W / 2, 0, STRAP_X + STRAP_W / 2, PY)
    d.label(M4, "TOP", STRAP_X, 0.3)
    d.rect(M2, 6.0, 0, 8.1, 0.9)
    d.via1(7.04, 0.25)

    # The upper shield joins the next row's VSS in the grid, so it is a
    # second VSS piece here.
    d.rect(M2, 6.0, 6.0, 8.1, PY)
    d.label(M2, "VSS", 7.04, PY - 0.3)


def build(cell, cs_length):
    d = Drawing(cell)
    if cell == "msb_unit":
        msb_unit(d)
    else:
        ports = array(d, cs_length)
        dummies(d)
        periphery(d, ports)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("--cell", choices=["lsb_array", "msb_unit"], default="lsb_array")
    parser.add_argument("--cs-length", type=float, default=5.16, help="length of Cs in um")
    args = parser.parse_args()
    build(args.cell, args.cs_length).write_gds(args.out)


if __name__ == "__main__":
    main()
