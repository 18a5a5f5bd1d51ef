#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_ota.py  -  gm/ID sizing of bias, OTA and CMFB
# ------------------------------------------------------------------------------
"""Size the bias reference, the two-stage OTA and the switched-capacitor CMFB.

Reads the tables of tools/gmid.py and prints every device with its width,
length, current and the reason for its size. Widths are rounded to 0.01 um.

Every mirror is built from repeated identical fingers: a P finger on VBP (the
reference mirror), an N finger (folding sinks, output drivers, trim sinks and
their replicas) and a cascode finger of each polarity. The script prints the
finger count of each device and the operating point of each finger from the
tables. Four sizes were set by simulation and are taken here as they stand in
the netlists: the P finger's length (2 um, for output resistance), the two
triode devices under the cascode replicas, and the trim share of the output
current (the CMFB loop's crossing).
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
I_REF = 10e-6                      # design value; 8.9 uA at tt with rref as drawn
MIM_DENSITY = 2e-15                # F/um2, drawn side plus 0.15 um
HIGH_PO_SHEET = 325.0              # ohm/square

# res_high_po in the kit's model: heads plus ohm per um of length (fitted at tt)
HIGH_PO_0P35 = (1983.0, 928.6)
HIGH_PO_1P41 = (278.0, 230.5)
REF_TRIM_LENGTH = 13.5             # um, sets the reference current at tt

# fingers: (kind, width, length) of one finger, 10 uA design current each
P_FINGER = ("pfetlvt", 12.36, 2.0)     # W 6.18 L 1 of gm/ID 8, doubled in both for output resistance
N_FINGER = ("nfet", 4.0, 1.0)
NCAS_FINGER = ("nfet", 4.0, 1.0)
PCAS_FINGER = ("pfetlvt", 12.0, 1.0)

# finger counts of the OTA, a side where the device comes in pairs
TAIL_FINGERS = 12
LOAD_FINGERS = 6
SINK_FINGERS = TAIL_FINGERS // 2 + LOAD_FINGERS
DRIVER_FINGERS = 12
SOURCE_FINGERS = 20
TRIM_FINGERS = 8                   # set by simulation: CMFB crossing near 3 MHz
REPLICA_SHARE = 4                  # VCMC replica is a quarter of one output branch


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

    def at_density(self, id_w):
        values = [row["id_w"] for row in self.rows]
        index = min(max(bisect.bisect_left(values, id_w), 1), len(self.rows) - 1)
        low, high = self.rows[index - 1], self.rows[index]
        fraction = (id_w - low["id_w"]) / (high["id_w"] - low["id_w"])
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

    def fingers(self, block, name, finger, count, current, reason):
        """count copies of a finger; the finger's operating point from its current density"""
        kind, width, length = finger
        point = self.table(kind, length).at_density(current / (count * width))
        self.add(block, name, kind, count * width, length, current,
                 f"{reason}; {count} x W {width:g}, gm/ID {point['gm_id']:.1f}, VGS {point['vgs']:.2f} V, "
                 f"Vdsat {point['vdsat']:.2f} V")
        return point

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
    m1_width, m1 = sizer.by_gm_id("bias", "mn1", "nfet", 2.0, I_REF, 7.0, "reference diode")
    sizer.add("bias", "mn2", "nfet", k_ratio * m1_width, 2.0, I_REF, f"K = {k_ratio} copies of mn1")
    sizer.fingers("bias", "mp3", P_FINGER, 1, I_REF, "reference mirror, the P finger, lvt for headroom at 1.62 V")
    sizer.fingers("bias", "mp4", P_FINGER, 1, I_REF, "copy of mp3")
    gm1 = m1["gm_id"] * I_REF
    r_ref = 2 * (1 - 1 / math.sqrt(k_ratio)) / gm1
    notes.append(f"rref     res_high_po_0p35 L {REF_TRIM_LENGTH:.2f} um: R = 2(1 - 1/sqrt K)/gm1 = {r_ref / 1e3:.1f} kohm "
                 f"needs L {poly_length(r_ref, HIGH_PO_0P35):.2f}; {REF_TRIM_LENGTH} in the netlist, 8.9 uA at tt")

    # OTA first stage
    tail_current = TAIL_FINGERS * I_REF
    input_current = tail_current / 2
    load_current = LOAD_FINGERS * I_REF
    sink_current = input_current + load_current
    input_width, input_point = sizer.by_gm_id("ota", "mp1", "pfetlvt", 0.5, input_current, 12.0,
                                              "input pair, lvt so the sources stay below 1.0 V at ss 1.62 V")
    gm_input = input_point["gm_id"] * input_current
    compensation = gm_input / (2 * math.pi * GBW_TARGET)
    notes.append(f"gm1 = {gm_input * 1e3:.2f} mS at {input_current * 1e6:.0f} uA; Cc = gm1/(2 pi GBW) = "
                 f"{compensation * 1e12:.2f} pF")
    sizer.fingers("ota", "mp0", P_FINGER, TAIL_FINGERS, tail_current, "tail")
    sizer.fingers("ota", "mp3", P_FINGER, LOAD_FINGERS, load_current, "load on VBP")
    sizer.fingers("ota", "mp2", PCAS_FINGER, LOAD_FINGERS, load_current, "PMOS cascode, one finger a load finger")
    sizer.fingers("ota", "mn2", NCAS_FINGER, LOAD_FINGERS, load_current, "NMOS cascode, one finger a load finger")
    sink = sizer.fingers("ota", "mn1", N_FINGER, SINK_FINGERS, sink_current,
                         "folding sink, gate on cm1: half the tail and one load")
    notes.append(f"first-stage outputs rest at the sinks' VGS, {sink['vgs']:.2f} V at tt: the output drivers' gate")
    sizer.add("ota", "mnr", "nfetlvt", 0.42, 20.0, 0,
              "common-mode sense, eight in series a side, gates on VDD: conducts while the outputs are low")
    sizer.add("ota", "mpr", "pfetlvt", 0.42, 20.0, 0,
              "common-mode sense, two in series a side, gates on VSS, well on cm1: conducts while they are high")
    notes.append(f"sense capacitors xa, xb to cm1 MIM 10 um ({mim_value(10) * 1e15:.0f} fF)")

    # second stage: drivers mirror the sinks, sources and trims from fingers
    driver_current = DRIVER_FINGERS * sink_current / SINK_FINGERS
    source_current = SOURCE_FINGERS * I_REF
    trim_current = source_current - driver_current
    driver = sizer.fingers("ota", "mn5", N_FINGER, DRIVER_FINGERS, driver_current,
                           "output driver, gate on the first-stage output, same finger as the sinks")
    sizer.fingers("ota", "mp5", P_FINGER, SOURCE_FINGERS, source_current, "output current source")
    sizer.fingers("ota", "mn6", N_FINGER, TRIM_FINGERS, trim_current,
                  f"trim sink on CMC, {trim_current / source_current * 100:.0f} % of the output current")
    gm_output = driver["gm_id"] * driver_current
    load_total = LOAD_CAP + FEEDBACK_CAP * (1 - BETA) + 2 * 0.1e-12 / 2 + 0.25e-12
    first_stage_cap = 1.2e-12
    second_pole = gm_output * compensation / (2 * math.pi * (first_stage_cap * load_total
                                                            + compensation * (first_stage_cap + load_total)))
    notes.append(f"gm2 = {gm_output * 1e3:.2f} mS; load {load_total * 1e12:.2f} pF; p2 about "
                 f"{second_pole / 1e6:.0f} MHz against a loop crossing of {BETA * GBW_TARGET / 1e6:.0f} MHz")
    nulling = 3 / gm_output
    notes.append(f"rz       res_high_po_1p41 L {poly_length(nulling, HIGH_PO_1P41):.2f} um: 3/gm2 = {nulling:.0f} ohm, "
                 f"a left-half-plane zero near the crossing")
    notes.append(f"slew: {tail_current * 1e6:.0f} uA into Cc gives {tail_current / compensation / 1e6:.1f} V/us "
                 f"a side (target {SLEW_TARGET / 1e6:.0f})")
    sizer.add("ota", "standby", "nfet", 0.42, 0.15, 0, "pull-downs of xa, xb, cm1, OUTP, OUTN and CMC")
    sizer.add("ota", "join", "nfetlvt", 1.0, 0.15, 0, "RAZ join of xa and xb beside the 2/0.35 lvt PMOS")

    # bias side branches
    sizer.fingers("bias", "mpc1", P_FINGER, 1, I_REF, "feeds the VCASN replica")
    sizer.fingers("bias", "mncd", NCAS_FINGER, 1, I_REF, "VCASN diode, the NMOS cascode finger at its density")
    sizer.add("bias", "mncb", "nfet", 0.42, 1.0, I_REF,
              "triode device under the VCASN diode, gate on VCASN: sets the sinks' VDS (by simulation)")
    sizer.add("bias", "mnc2", "nfet", m1_width, 2.0, I_REF, "copy of mn1, feeds the VCASP replica")
    sizer.fingers("bias", "mpcd", PCAS_FINGER, 1, I_REF, "VCASP diode, the PMOS cascode finger at its density")
    sizer.add("bias", "mpcb", "pfetlvt", 1.0, 1.0, I_REF,
              "triode device over the VCASP diode, gate on VCASP: sets the loads' VSD (by simulation)")
    sizer.fingers("bias", "mpc3", P_FINGER, 1, I_REF, "feeds rcmi")
    cmi_resistance = 0.4 / I_REF
    cmi_length = rounded(poly_length(cmi_resistance, HIGH_PO_0P35) * I_REF / 10.5e-6)
    notes.append(f"rcmi     res_high_po_0p35 L {cmi_length:.2f} um: VCMI = 10 uA x {cmi_resistance / 1e3:.0f} kohm = 0.4 V, "
                 f"shortened by 5 % for the mirror's extra VSD")
    bypass = 4e-12
    notes.append(f"VCMI bypass {bypass * 1e12:.0f} pF, MIM {mim_side(bypass):.2f} um: top plates settle by charge sharing")
    share = REPLICA_SHARE
    sizer.fingers("bias", "mpc5", P_FINGER, 1, I_REF, "feeds the sink-finger diode")
    sizer.fingers("bias", "mngr", N_FINGER, 1, sink_current / SINK_FINGERS,
                  "sink-finger diode at the sinks' density: the level of the first-stage outputs")
    sizer.fingers("bias", "mpc4", P_FINGER, SOURCE_FINGERS // share, source_current / share,
                  f"VCMC replica, 1/{share} of an output source")
    sizer.fingers("bias", "mndr", N_FINGER, DRIVER_FINGERS // share, driver_current / share,
                  f"VCMC replica, 1/{share} of a driver, gate on the sink-finger diode")
    sizer.fingers("bias", "mncmc", N_FINGER, TRIM_FINGERS // share, trim_current / share,
                  f"VCMC diode, 1/{share} of a trim sink")

    # start-up: pull VBP down while VBN is low
    sizer.add("bias", "mns", "nfet", 1.0, 1.0, 0, "start-up pull-down of VBP, weak so the reference is not overdriven")
    sizer.add("bias", "mnk", "nfet", 2 * m1_width, 2.0, 0, "holds su low, twice mn1")
    sizer.add("bias", "mpu2", "pfet", 0.42, 20.0, 0,
              "su pull-up gated by VBN, long and regular VT so it is nearly off once VBN is up")

    # CMFB
    sizer.add("cmfb", "sw_n", "nfetlvt", 1.0, 0.15, 0, "transmission gate NMOS")
    sizer.add("cmfb", "sw_p", "pfetlvt", 2.0, 0.35, 0, "transmission gate PMOS")
    sizer.add("cmfb", "tie", "nfetlvt", 0.42, 20.0, 0, "DC tie of CMC to VCMC, ten in series, gates on VDD")
    notes.append(f"cmfb sense 0.1 pF a side (MIM 7 um, {mim_value(7) * 1e15:.0f} fF) against the trim sinks' gates; "
                 f"Cr = 0.25 pF (MIM {mim_side(0.25e-12):.2f} um)")
    notes.append(f"Miller Cc MIM side {mim_side(compensation):.2f} um; 49.76 um (5 pF) in the netlist")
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
