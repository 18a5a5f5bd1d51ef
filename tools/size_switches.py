#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_switches.py  -  switch and clock-driver sizing from delay tables
# ------------------------------------------------------------------------------
"""Size the array switches, line gates, TH buffers and clock drivers.

Reads the tables of tools/delay.py and prints, for every device, the width
that meets its budget, the figure it reaches, and the width drawn in the
block's SPICE file with the figure that one reaches. A drawn size that misses
its budget is flagged FAILS, one more than three times the derived size is
flagged large. Widths are in um, NMOS/PMOS.
"""

import argparse
import bisect
import csv
import math
import os
import re

GRID = 0.01
W_MIN = 0.42
W_MAX = 200.0

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

CU = 53e-15
CF = 4 * 2e-15 * (20.45 + 0.15) ** 2
BOTTOM_EXTRA = 0.10                # plate and junctions on a bottom plate, share of Cu
WIRE_PER_UM = 0.1e-15
PHASE = 220e-9
FCLK = 2e6
GBW = 15e6
POLE_MARGIN = 10                   # switch poles at ten times the GBW or more
BITS = 12
SETTLE_SHARE = 0.25                # settling uses a quarter of the phase
EDGE_MAX = 2e-9                    # phase-line and line-gate edges
TH_EDGE_MAX = 0.05 * PHASE         # TH settles during phi2
TAPER = 3
OVERSIZE = 3                       # drawn over derived width before a flag

VREFP, VREFN, VCM, VCMI = 1.1, 0.5, 0.8, 0.4
OUT_RANGE = (VCM - 0.3, VCM + 0.3)
UNITS_A_SIDE = 63 + 63 + 1
ARRAYS = 4

SETTLE_TAUS = math.log(10 * 2 ** BITS)                 # 0.1 LSB
TAU_CHAIN = SETTLE_SHARE * PHASE / SETTLE_TAUS
TAU_UNIT = TAU_CHAIN / 2                                # Elmore sum of unit and line
TAU_LINE = TAU_CHAIN / 2
POLE_MIN = POLE_MARGIN * GBW


def rounded(value):
    return round(round(value / GRID) * GRID, 2)


def widths():
    width = W_MIN
    while width <= W_MAX:
        yield rounded(width)
        width *= 1.02


def interpolate(points, x):
    xs = [point[0] for point in points]
    index = min(max(bisect.bisect_left(xs, x), 1), len(points) - 1)
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (x - x0) / (x1 - x0) * (y1 - y0)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Tables:
    def __init__(self, folder, corner):
        def rows(name):
            with open(os.path.join(folder, f"{name}_{corner}.csv")) as handle:
                return list(csv.DictReader(handle))

        self.ron = {}
        for row in rows("ron"):
            key = (row["kind"], float(row["w_n"]))
            self.ron.setdefault(key, []).append((float(row["v_pass"]), float(row["r_ohm"])))
        self.gates = {}
        for row in rows("gate"):
            key = (row["polarity"], float(row["l"]))
            self.gates.setdefault(key, []).append((float(row["v_channel"]), float(row["c_per_um"])))
        self.inverters = {}
        for row in rows("inv"):
            key = (float(row["w_n"]), float(row["l"]))
            edge = max(float(row["t_fall"]), float(row["t_rise"]))
            delay = 0.5 * (float(row["t_fall_delay"]) + float(row["t_rise_delay"]))
            self.inverters.setdefault(key, []).append((math.log(float(row["c_load"])), edge, delay))
        assert self.ron and self.gates and self.inverters, f"empty tables in {folder}"
        self.vdd = max(v for points in self.gates.values() for v, _ in points)

    def resistance(self, kind, width, voltages):
        """Worst on-resistance over the passed voltages, scaled from the nearest table width."""
        sizes = sorted(w for k, w in self.ron if k == kind)
        table_width = max([w for w in sizes if w <= width] or sizes[:1])
        points = self.ron[(kind, table_width)]
        return max(interpolate(points, v) for v in voltages) * table_width / width

    def gate(self, polarity, length, channel):
        return interpolate(self.gates[(polarity, length)], channel)

    def inverter_input(self, width_n, length=0.15):
        return width_n * self.gate("n", length, 0.0) + 2 * width_n * self.gate("p", length, self.vdd)

    def inverter(self, width_n, load, length=0.15):
        """Edge and delay of an inverter (PMOS twice as wide), scaled from the nearest table size."""
        sizes = sorted(w for w, l in self.inverters if l == length)
        table_width = max([w for w in sizes if w <= width_n] or sizes[:1])
        points = self.inverters[(table_width, length)]
        scaled = math.log(load * table_width / width_n)
        edge = interpolate([(x, e) for x, e, _ in points], scaled)
        delay = interpolate([(x, d) for x, _, d in points], scaled)
        return max(edge, 0.0), max(delay, 0.0)


def span(low, high):
    return [low + step * (high - low) / 12 for step in range(13)]


# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------

def drawn_sizes(spice_dir):
    sizes = {}
    pattern = re.compile(r"^(x\w+)\s.*?\bw=([\d.]+)\s+l=([\d.]+)", re.IGNORECASE)
    for name in os.listdir(spice_dir):
        if not name.endswith(".spice"):
            continue
        with open(os.path.join(spice_dir, name)) as handle:
            for line in handle:
                match = pattern.match(line)
                if match and "fet" in line:
                    sizes[(name[:-6], match.group(1))] = (float(match.group(2)), float(match.group(3)))
    return sizes


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

class Sizer:
    def __init__(self, tables, drawn):
        self.tables, self.drawn, self.lines = tables, drawn, []
        self.flags = []

    def width(self, block, device):
        return self.drawn[(block, device)][0]

    def add(self, block, devices, derived, figure, budget, meets, reason):
        """derived: widths a device; figure(widths) returns the figure as text."""
        drawn = [self.width(block, device) for device in devices]
        flag = ""
        if not meets(drawn):
            flag = "FAILS"
        elif any(d > OVERSIZE * w for d, w in zip(drawn, derived)):
            flag = "large"
        if flag:
            self.flags.append((block, "/".join(devices), flag))
        self.lines.append((block, "/".join(devices), "/".join(f"{w:g}" for w in derived), figure(derived),
                           "/".join(f"{w:g}" for w in drawn), figure(drawn), budget, flag, reason))

    def report(self):
        current = None
        for block, devices, derived, at_derived, drawn, at_drawn, budget, flag, reason in self.lines:
            if block != current:
                print(f"\n{block}")
                current = block
            print(f"  {devices:16s} W {derived:>11s} {at_derived:>10s}   drawn {drawn:>9s} {at_drawn:>10s}"
                  f"   {budget:16s} {flag:8s} {reason}")


def ohms(value):
    return f"{value / 1e3:.3g} k" if value >= 1e3 else f"{value:.3g} "


def text_tau(value):
    return f"{value * 1e9:.3g} ns"


def smallest(figure, limit):
    for width in widths():
        if figure(width) <= limit:
            return width
    return None


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def switch(sizer, block, devices, kind, ratio, voltages, capacitance, tau_max, reason, pole=False):
    tables = sizer.tables

    def tau(width):
        return tables.resistance(kind, width, voltages) * capacitance

    found = smallest(tau, tau_max)
    width = found if found is not None else W_MAX
    derived = [width, rounded(ratio * width)] if ratio else [width]
    if pole:
        figure = lambda ws: f"{1 / (2 * math.pi * tau(ws[0])) / 1e6:.3g} MHz"
        budget = f">= {POLE_MIN / 1e6:.0f} MHz"
    else:
        figure = lambda ws: text_tau(tau(ws[0]))
        budget = f"tau <= {text_tau(tau_max)}"
    note = reason if found is not None else f"{reason}; no width up to {W_MAX:g} um meets it"
    sizer.add(block, devices, derived, figure, budget, lambda ws: tau(ws[0]) <= tau_max, note)
    return found


def lvt_note(sizer, label, voltages, capacitance, tau_max, notes):
    tables = sizer.tables
    width = smallest(lambda w: tables.resistance("tg2lvt", w, voltages) * capacitance, tau_max)
    if width is not None:
        notes.append(f"{label}: an LVT gate (nfet_01v8_lvt W, pfet_01v8_lvt 2W at L 0.35) meets it at W {width:g}")
    else:
        notes.append(f"{label}: no LVT gate up to {W_MAX:g} um meets it either")


def driver(sizer, block, devices, load, edge_max, reason, length=0.15, stack=1):
    """Inverter, or a gate whose stack of `stack` devices acts as an inverter of W/stack."""
    tables = sizer.tables

    def edge(width):
        return tables.inverter(width / stack, load, length)[0]

    found = smallest(edge, edge_max) or W_MAX
    drawn = [sizer.width(block, device) for device in devices]
    derived = [found, rounded(found * drawn[1] / drawn[0])] if len(devices) == 2 else [found]
    figure = lambda ws: f"{edge(ws[0]) * 1e9:.3g} ns"
    sizer.add(block, devices, derived, figure, f"edge <= {edge_max * 1e9:.3g} ns",
              lambda ws: edge(ws[0]) <= edge_max, f"{reason}, {load * 1e15:.0f} fF")
    return found


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def design(sizer):
    tables, notes = sizer.tables, []
    gate_n = lambda w, v, l=0.15: w * tables.gate("n", l, v)
    gate_p = lambda w, v, l=0.15: w * tables.gate("p", l, v)
    bottom = CU * (1 + BOTTOM_EXTRA)
    notes.append(f"settling: 0.1 LSB of {BITS} bits is {SETTLE_TAUS:.1f} tau; a quarter of the {PHASE * 1e9:.0f} ns "
                 f"phase allows an Elmore sum of {text_tau(TAU_CHAIN)}, half to the unit and half to its line")

    # unit switch
    ref_voltages = (VREFN, VCM, VREFP)
    switch(sizer, "unit_switch", ("xrl_n", "xrl_p"), "tg1", 1, ref_voltages, bottom, TAU_UNIT,
           "reference mux, Cu on VREFN, VCM or VREFP")
    switch(sizer, "unit_switch", ("xcl_n", "xcl_p"), "tg1", 1, (VCM,), bottom, TAU_UNIT,
           "common-mode mux, Cu on VCM")
    switch(sizer, "unit_switch", ("xph2_n", "xph2_p"), "tg1", 1, span(*OUT_RANGE), CU, 1 / (2 * math.pi * POLE_MIN),
           "phi2d gate, Cu to OUT over its swing", pole=True)
    lvt_note(sizer, "unit mux at VCM", (VCM,), bottom, TAU_UNIT, notes)
    lvt_note(sizer, "unit phi2d gate", span(*OUT_RANGE), CU, 1 / (2 * math.pi * POLE_MIN), notes)

    # line gate
    line_rl = 63 * bottom + 60e-15
    line_cl = 64 * bottom + 60e-15
    switch(sizer, "line_gate", ("xrv_n", "xrv_p"), "tg2", 2, (VREFN, VREFP), line_rl, TAU_LINE,
           "VREF onto RL, 63 units and 60 fF of wire")
    switch(sizer, "line_gate", ("xrc_n", "xrc_p"), "tg2", 2, (VCM,), line_rl, TAU_LINE,
           "VCM onto RL, 63 units and 60 fF of wire")
    switch(sizer, "line_gate", ("xcc_n", "xcc_p"), "tg2", 2, (VCM,), line_cl, TAU_LINE,
           "VCM onto CL, 64 units and 60 fF of wire")
    lvt_note(sizer, "line gate at VCM", (VCM,), line_cl, TAU_LINE, notes)

    rv_n, rv_p = sizer.width("line_gate", "xrv_n"), sizer.width("line_gate", "xrv_p")
    er_load = gate_n(rv_n, VCM) + 10e-15
    driver(sizer, "line_gate", ("xer_n", "xer_p"), er_load, EDGE_MAX, "ER onto the drawn xrv_n gate and 10 fF")
    driver(sizer, "line_gate", ("xec_n", "xec_p"), er_load, EDGE_MAX, "EC onto the drawn xrc_n gate and 10 fF")
    er_width = sizer.width("line_gate", "xer_n")
    erb_load = gate_p(rv_p, VCM) + tables.inverter_input(er_width) + 10e-15
    driver(sizer, "line_gate", ("xerb_n1", "xerb_p1"), erb_load, EDGE_MAX,
           "NAND, two-high NMOS stack, onto xrv_p and xer", stack=2)
    driver(sizer, "line_gate", ("xecb_n1", "xecb_p1"), erb_load, EDGE_MAX,
           "NAND, two-high NMOS stack, onto xrc_p and xec", stack=2)
    off_delay = (tables.inverter(sizer.width("line_gate", "xerb_n1") / 2, erb_load)[1]
                 + tables.inverter(er_width, er_load)[1])

    # TH complement: two units' mux gates and 1 mm of wire
    th_load = 2 * (gate_p(0.42, VCM) + gate_n(0.42, VCM)) + 1000 * WIRE_PER_UM
    driver(sizer, "th_buffer", ("xn", "xp"), th_load, TH_EDGE_MAX, "THB onto four mux gates and 1 mm of wire")

    # top-plate, bridge and Cf reset
    top = 64 * CU + 40e-15
    switch(sizer, "msb_array", ("xtop_rst",), "nmos", 0, (VCMI,), top, TAU_CHAIN,
           "TOP to VCMI in phi1, 63 Cu plus Cs and 40 fF")
    switch(sizer, "msb_array", ("xtop_sum",), "nmos", 0, (VCMI,), top, 1 / (2 * math.pi * POLE_MIN),
           "TOP to SUM in phi2, in the loop", pole=True)
    switch(sizer, "lsb_array", ("xbr_rst",), "nmos", 0, (VCMI,), 65 * CU + 20e-15, TAU_CHAIN,
           "bridge to VCMI in phi1, 64 Cu plus Cs and 20 fF")
    # the reset loop holds both switches in series with the two Cf in series
    switch(sizer, "cf_array", ("xrs_sum",), "nmos", 0, (VCMI,), CF / 2, TAU_CHAIN / 2,
           "SUMP to SUMN, half the loop's tau")
    switch(sizer, "cf_array", ("xrs_on", "xrs_op"), "tg1", 1, (VCM,), CF / 2, TAU_CHAIN / 2,
           "OUTP to OUTN at the output common mode, half the loop's tau")

    # clock drivers
    lg_nand = 2 * (gate_n(0.42, 0.0) + gate_p(0.42, tables.vdd))
    ph2d = (ARRAYS * UNITS_A_SIDE / 2 * 2 * gate_n(sizer.width("unit_switch", "xph2_n"), VCM) + 150e-15
            + tables.inverter_input(sizer.width("clkgen", "xb8_n"))
            + gate_n(0.42, 0.0) + gate_p(1.26, tables.vdd))
    ph2db = ARRAYS * UNITS_A_SIDE / 2 * 2 * gate_p(sizer.width("unit_switch", "xph2_p"), VCM) + 150e-15
    ph1d = (ARRAYS * (gate_n(sizer.width("line_gate", "xcc_n"), VCM) + lg_nand) + 40e-15
            + tables.inverter_input(sizer.width("clkgen", "xa8_n"))
            + gate_n(0.42, 0.0) + gate_p(1.26, tables.vdd))
    ph1db = ARRAYS * gate_p(sizer.width("line_gate", "xcc_p"), VCM) + 40e-15
    cmfb_n = 4 * gate_n(1.0, VCM)
    cmfb_p = 4 * gate_p(2.0, VCM)
    ph1 = (2 * gate_n(sizer.width("msb_array", "xtop_rst") + sizer.width("lsb_array", "xbr_rst"), VCMI)
           + gate_n(0.42, 0.0) + gate_p(0.42, tables.vdd) + cmfb_n + 60e-15
           + tables.inverter_input(sizer.width("clkgen", "xa3_n")) + tables.inverter_input(0.42, 0.5))
    ph2 = (2 * gate_n(sizer.width("msb_array", "xtop_sum"), VCMI) + cmfb_n + 60e-15
           + tables.inverter_input(sizer.width("clkgen", "xb3_n")) + tables.inverter_input(0.42, 0.5)
           + tables.inverter_input(0.42))
    notes.append(f"phase loads: phi2d {ph2d * 1e15:.0f} fF ({ARRAYS * UNITS_A_SIDE // 2} unit gates, 150 fF wire), "
                 f"phi2db {ph2db * 1e15:.0f}, phi1d {ph1d * 1e15:.0f}, phi1db {ph1db * 1e15:.0f}, "
                 f"phi1 {ph1 * 1e15:.0f}, phi2 {ph2 * 1e15:.0f}, phi1b/phi2b {cmfb_p * 1e15:.0f} fF")

    driver(sizer, "clkgen", ("xb7_n", "xb7_p"), ph2d, EDGE_MAX, "phi2d")
    driver(sizer, "clkgen", ("xb8_n", "xb8_p"), ph2db, EDGE_MAX, "phi2db")
    driver(sizer, "clkgen", ("xa7_n", "xa7_p"), ph1d, EDGE_MAX, "phi1d")
    driver(sizer, "clkgen", ("xa8_n", "xa8_p"), ph1db, EDGE_MAX, "phi1db")
    driver(sizer, "clkgen", ("xa2_n", "xa2_p"), ph1, EDGE_MAX, "phi1, top-plate and bridge resets")
    driver(sizer, "clkgen", ("xb2_n", "xb2_p"), ph2, EDGE_MAX, "phi2, top-plate gates")
    driver(sizer, "clkgen", ("xa3_n", "xa3_p"), cmfb_p, EDGE_MAX, "phi1b, CMFB gates only")
    driver(sizer, "clkgen", ("xb3_n", "xb3_p"), cmfb_p, EDGE_MAX, "phi2b, CMFB gates only")

    # pre-drivers at a taper of three
    for pre, main in (("xa6", "xa7"), ("xb6", "xb7")):
        main_width = sizer.width("clkgen", f"{main}_n")
        load = tables.inverter_input(main_width)
        width = max(W_MIN, rounded(main_width / TAPER))
        sizer.add("clkgen", (f"{pre}_n", f"{pre}_p"), [width, rounded(2 * width)],
                  lambda ws, load=load: f"{tables.inverter(ws[0], load)[0] * 1e9:.3g} ns", f"taper {TAPER}",
                  lambda ws: True, f"pre-driver of the drawn {main}, {load * 1e15:.0f} fF")

    # non-overlap: the delay chain and the line gates' turn-off
    a6, a7 = sizer.width("clkgen", "xa6_n"), sizer.width("clkgen", "xa7_n")
    b2, b7 = sizer.width("clkgen", "xb2_n"), sizer.width("clkgen", "xb7_n")
    delay = lambda width, load, length=0.15: tables.inverter(width, load, length)[1]
    slow_chain = (delay(0.42, tables.inverter_input(0.42, 0.5), 0.5)
                  + delay(0.42, tables.inverter_input(a6), 0.5))
    to_ph1d = slow_chain + delay(a6, tables.inverter_input(a7)) + delay(a7, ph1d)
    to_ph2d = slow_chain + delay(a6, tables.inverter_input(b7)) + delay(b7, ph2d)
    ph1_edge = tables.inverter(sizer.width("clkgen", "xa2_n"), ph1)[0]
    notes.append(f"phi1 to phi1d: {to_ph1d * 1e9:.2f} ns through xa4 to xa7 against a phi1 edge of "
                 f"{ph1_edge * 1e9:.2f} ns; the top plates open first only if the delay is the larger")
    # the NOR's three-high PMOS stack acts as half the pull-up of a 0.42 inverter
    gap = (delay(0.21, tables.inverter_input(0.42)) + delay(0.42, tables.inverter_input(b2))
           + delay(b2, ph2) + to_ph2d)
    notes.append(f"phi1d falling to phi2d rising: about {gap * 1e9:.2f} ns; the line gates turn off "
                 f"{off_delay * 1e9:.2f} ns after phi1d falls (NAND and driver)")

    # clock power at the typical corner
    switched = ph2d + ph2db + ph1d + ph1db + ph1 + ph2 + 2 * cmfb_p
    notes.append(f"phase lines switch {switched * 1e12:.2f} pF: {switched * tables.vdd ** 2 * FCLK * 1e6:.1f} uW "
                 f"at {FCLK / 1e6:g} MHz, {tables.vdd:g} V")
    return notes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="build/delay")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--spice", default="spice")
    args = parser.parse_args()
    sizer = Sizer(Tables(args.tables, args.corner), drawn_sizes(args.spice))
    notes = design(sizer)
    print(f"switch sizes at {args.corner}, {sizer.tables.vdd:g} V")
    sizer.report()
    print("\nnotes")
    for note in notes:
        print("  " + note)
    print("\nflagged")
    for block, devices, flag in sizer.flags:
        print(f"  {flag:8s} {block} {devices}")


if __name__ == "__main__":
    main()
