#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_ota.py  -  gm/ID sizing of bias, OTA and CMFB
# ------------------------------------------------------------------------------
"""Size the bias reference, the two-stage OTA and the switched-capacitor CMFB.

Reads the tables of tools/gmid.py and prints every device with its width,
length, current and the reason for its size. Widths are rounded to 0.01 um.
"""

import argparse
import bisect
import csv
import math
import os

GRID = 0.01

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

VDD_MIN = 1.62
CU = 53e-15
FEEDBACK_CAP = 128 * CU            # array and Cf in parallel during phi2
BETA = 0.94
LOAD_CAP = 5e-12
GBW_TARGET = 23e6                  # 15 MHz at every corner, margin at tt
SLEW_TARGET = 10e6                 # V/s on each output
I_REF = 10e-6
MIM_DENSITY = 2e-15                # F/um2, drawn side plus 0.15 um
HIGH_PO_SHEET = 325.0              # ohm/square

# res_high_po in the kit's model: heads plus ohm per um of length (fitted at tt)
HIGH_PO_0P35 = (1983.0, 928.6)
HIGH_PO_1P41 = (278.0, 230.5)
REF_TRIM_LENGTH = 13.5             # um, sets 10 uA in the reference at tt


def rounded(value):
    return round(round(value / GRID) * GRID, 2)


def poly_length(resistance, fit):
    head, per_um = fit
    return rounded((resistance - head) / per_um)


def mim_side(capacitance):
    return rounded(math.sqrt(capacitance / MIM_DENSITY) - 0.15)


def mim_value(side):
    return MIM_DENSITY * (side + 0.15) ** 2


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, folder, kind, length, corner):
        tag = f"{length:.2f}".replace(".", "p")
        path = os.path.join(folder, f"{kind}_l{tag}_{corner}.csv")
        with open(path) as handle:
            rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
        # strong-inversion branch only, where gm/ID falls with VGS
        peak = max(range(len(rows)), key=lambda index: rows[index]["gm_id"])
        self.rows = rows[peak:]
        self.kind, self.length = kind, length

    def at_gm_id(self, gm_id):
        values = [-row["gm_id"] for row in self.rows]
        index = min(max(bisect.bisect_left(values, -gm_id), 1), len(self.rows) - 1)
        low, high = self.rows[index - 1], self.rows[index]
        fraction = (gm_id - low["gm_id"]) / (high["gm_id"] - low["gm_id"])
        return {key: low[key] + fraction * (high[key] - low[key]) for key in low}

    def at_vgs(self, vgs):
        values = [row["vgs"] for row in self.rows]
        index = min(max(bisect.bisect_left(values, vgs), 1), len(self.rows) - 1)
        low, high = self.rows[index - 1], self.rows[index]
        fraction = (vgs - low["vgs"]) / (high["vgs"] - low["vgs"])
        return {key: low[key] + fraction * (high[key] - low[key]) for key in low}


class Sizer:
    def __init__(self, folder, corner):
        self.folder, self.corner, self.cache = folder, corner, {}
        self.devices = []

    def table(self, kind, length):
        key = (kind, length)
        if key not in self.cache:
            self.cache[key] = Table(self.folder, kind, length, self.corner)
        return self.cache[key]

    def add(self, block, name, kind, width, length, current, reason):
        self.devices.append((block, name, kind, rounded(width), length, current, reason))
        return rounded(width)

    def by_gm_id(self, block, name, kind, length, current, gm_id, reason):
        point = self.table(kind, length).at_gm_id(gm_id)
        width = self.add(block, name, kind, current / point["id_w"], length, current,
                         f"{reason}; gm/ID {gm_id:g}, VGS {point['vgs']:.2f} V, Vdsat {point['vdsat']:.2f} V")
        return width, point

    def by_vgs(self, block, name, kind, length, current, vgs, reason):
        point = self.table(kind, length).at_vgs(vgs)
        return self.add(block, name, kind, current / point["id_w"], length, current,
                        f"{reason}; VGS {vgs:.2f} V at {point['gm_id']:.1f} S/A")

    def report(self):
        for block in ("bias", "ota", "cmfb"):
            print(f"\n{block}")
            for entry in self.devices:
                if entry[0] != block:
                    continue
                _, name, kind, width, length, current, reason = entry
                amps = f"{current * 1e6:7.1f} uA" if current else "       - "
                print(f"  {name:8s} {kind:8s} W {width:7.2f}  L {length:5.2f}  {amps}  {reason}")


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

def design(sizer):
    notes = []

    # reference: beta multiplier with K = 4, gm of the NMOS diode = 1/R
    k_ratio = 4
    m1_width, m1 = sizer.by_gm_id("bias", "mn1", "nfet", 2.0, I_REF, 7.0,
                                  "reference diode, same L as the folding sinks so that VBN mirrors")
    sizer.add("bias", "mn2", "nfet", k_ratio * m1_width, 2.0, I_REF, f"K = {k_ratio} copies of mn1")
    m3_width, m3 = sizer.by_gm_id("bias", "mp3", "pfetlvt", 1.0, I_REF, 8.0,
                                  "reference mirror, lvt for headroom at 1.62 V; same L as the OTA tail")
    sizer.add("bias", "mp4", "pfetlvt", m3_width, 1.0, I_REF, "copy of mp3")
    gm1 = m1["gm_id"] * I_REF
    r_ref = 2 * (1 - 1 / math.sqrt(k_ratio)) / gm1
    notes.append(f"rref     res_high_po_0p35 L {REF_TRIM_LENGTH:.2f} um: R = 2(1 - 1/sqrt K)/gm1 = {r_ref / 1e3:.1f} kohm "
                 f"needs L {poly_length(r_ref, HIGH_PO_0P35):.2f}; {REF_TRIM_LENGTH} after simulation at tt")

    # OTA first stage
    tail_current = 12 * I_REF
    input_current = tail_current / 2
    input_width, input_point = sizer.by_gm_id("ota", "mp1", "pfetlvt", 0.5, input_current, 12.0,
                                              "input pair, lvt so the sources stay below 1.0 V at ss 1.62 V")
    gm_input = input_point["gm_id"] * input_current
    compensation = gm_input / (2 * math.pi * GBW_TARGET)
    notes.append(f"gm1 = {gm_input * 1e3:.2f} mS at {input_current * 1e6:.0f} uA; Cc = gm1/(2 pi GBW) = "
                 f"{compensation * 1e12:.2f} pF")
    sizer.add("ota", "mp0", "pfetlvt", 12 * m3_width, 1.0, tail_current, "tail, 12 copies of mp3")
    sizer.add("ota", "mn1", "nfet", 12 * m1_width, 2.0, tail_current,
              "folding sink, 12 copies of mn1; long for offset (gm/ID 7 keeps its share small)")
    cascode_current = tail_current - input_current
    sizer.by_gm_id("ota", "mn2", "nfet", 0.5, cascode_current, 12.0, "NMOS cascode")
    load_unit_current = 20e-6
    # L = 1 keeps the output device's current within a few percent of the
    # mirror ratio, although its VSD is twice that of the load
    unit_width, load_point = sizer.by_gm_id("ota", "unit", "pfetlvt", 1.0, load_unit_current, 10.0,
                                            "PMOS load unit (one finger width)")
    load_units = round(cascode_current / load_unit_current)
    sizer.add("ota", "mp3", "pfetlvt", load_units * unit_width, 1.0, cascode_current,
              f"load, {load_units} units, gate on the sensed common mode")
    sizer.by_gm_id("ota", "mp2", "pfetlvt", 0.5, cascode_current, 10.0, "PMOS cascode")

    # second stage, mirrors the load units
    output_current = 200e-6
    output_units = round(output_current / load_unit_current)
    sizer.add("ota", "mp5", "pfetlvt", output_units * unit_width, 1.0, output_current,
              f"output device, {output_units} load units")
    gm_output = load_point["gm_id"] * output_current
    sink_width, sink_point = sizer.by_gm_id("ota", "mn5", "nfet", 1.0, output_current, 8.0,
                                            "output sink, gate on CMC")
    load_total = LOAD_CAP + FEEDBACK_CAP * (1 - BETA) + 2 * 1.5e-12 / 2 + 0.25e-12
    first_stage_cap = 1.2e-12
    second_pole = gm_output * compensation / (2 * math.pi * (first_stage_cap * load_total
                                                            + compensation * (first_stage_cap + load_total)))
    notes.append(f"gm2 = {gm_output * 1e3:.2f} mS; load {load_total * 1e12:.2f} pF; p2 about "
                 f"{second_pole / 1e6:.0f} MHz against a loop crossing of {BETA * GBW_TARGET / 1e6:.0f} MHz")
    nulling = 1.5 / gm_output
    notes.append(f"rz       res_high_po_1p41 L {poly_length(nulling, HIGH_PO_1P41):.2f} um: 1.5/gm2 = {nulling:.0f} ohm, "
                 f"a left-half-plane zero above the crossing")
    notes.append(f"slew: {cascode_current * 1e6:.0f} uA into Cc gives {cascode_current / compensation / 1e6:.1f} V/us "
                 f"a side (target {SLEW_TARGET / 1e6:.0f})")
    # Regular-VT devices with the well on VDD were off at ss, -20 C, so
    # leakage set cm1 and the first stage never reached its balance.
    sizer.add("ota", "mpr", "pfetlvt", 0.42, 20.0, 0,
              "sense pseudo-resistor, four in series (80 um), well on cm1, megaohms at every corner")
    notes.append(f"sense capacitors xa, xb to cm1 MIM 10 um ({mim_value(10) * 1e15:.0f} fF), "
                 f"a doublet with the pseudo-resistors")
    sizer.add("ota", "standby", "pfet", 0.42, 0.15, 0, "pull-ups of xa, xb and cm1; NMOS pull-down of CMC alike")

    # bias side branches
    sizer.add("bias", "mncmc", "nfet", sink_width * I_REF / output_current, 1.0, I_REF,
              "VCMC replica of mn5 at 1/20 of its current")
    fold_target = 0.35
    cascode_vgs = sizer.table("nfet", 0.5).at_gm_id(12.0)["vgs"] + 0.05
    sizer.by_vgs("bias", "mncas", "nfet", 4.0, I_REF / 2, fold_target + cascode_vgs,
                 f"VCASN diode; folding node at {fold_target} V plus cascode VGS with body effect")
    # the load gets 0.4 V of VSD so that its current density follows mp5's
    casp_drop = sizer.table("pfetlvt", 0.5).at_gm_id(10.0)["vgs"] + 0.05 + 0.4
    sizer.by_vgs("bias", "mpcas", "pfetlvt", 4.0, I_REF / 2, casp_drop,
                 "VCASP diode; cascode VSG with body effect plus 0.4 V below VDD")
    sizer.add("bias", "mpc1", "pfetlvt", m3_width / 2, 1.0, I_REF / 2, "feeds the VCASN diode, half of mp3")
    sizer.add("bias", "mnc2", "nfet", rounded(m1_width / 2), 2.0, I_REF / 2, "feeds the VCASP diode, half of mn1")
    sizer.add("bias", "mpc3", "pfetlvt", m3_width, 1.0, I_REF, "feeds rcmi, copy of mp3")
    sizer.add("bias", "mpc4", "pfetlvt", m3_width, 1.0, I_REF, "feeds the VCMC replica, copy of mp3")
    cmi_resistance = 0.4 / I_REF
    cmi_length = rounded(poly_length(cmi_resistance, HIGH_PO_0P35) * I_REF / 10.5e-6)
    notes.append(f"rcmi     res_high_po_0p35 L {cmi_length:.2f} um: VCMI = 10 uA x {cmi_resistance / 1e3:.0f} kohm = 0.4 V, "
                 f"shortened by 5 % for the mirror's extra VSD")
    bypass = 4e-12
    notes.append(f"VCMI bypass {bypass * 1e12:.0f} pF, MIM {mim_side(bypass):.2f} um: top plates settle by charge sharing")

    # start-up: pull VBP down while VBN is low
    sizer.add("bias", "mns", "nfet", 1.0, 1.0, 0, "start-up pull-down of VBP, weak so the reference is not overdriven")
    sizer.add("bias", "mnk", "nfet", 2 * m1_width, 2.0, 0, "holds su low, twice mn1")
    sizer.add("bias", "mpu2", "pfet", 0.42, 20.0, 0,
              "su pull-up gated by VBN, long and regular VT so it is nearly off once VBN is up")

    # CMFB
    sizer.add("cmfb", "sw_n", "nfet", 1.0, 0.15, 0, "transmission gate NMOS")
    sizer.add("cmfb", "sw_p", "pfet", 2.0, 0.15, 0, "transmission gate PMOS, twice the NMOS for mobility")
    gate_cap = 2 * sink_width * 1.0 * 9e-15
    notes.append(f"cmfb Cc = 1.5 pF a side (MIM {mim_side(1.5e-12):.2f} um) against {gate_cap * 1e15:.0f} fF on CMC; "
                 f"Cr = 0.25 pF (MIM {mim_side(0.25e-12):.2f} um)")
    notes.append(f"Miller Cc MIM side {mim_side(compensation):.2f} um")
    return notes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    sizer = Sizer(args.tables, args.corner)
    notes = design(sizer)
    sizer.report()
    print("\nnotes")
    for note in notes:
        print("  " + note)


if __name__ == "__main__":
    main()
