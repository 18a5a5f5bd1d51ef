#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py  -  switch resistance and inverter delay tables
# ------------------------------------------------------------------------------
"""Characterise the kit's 1.8 V switches, gates and inverters in ngspice.

Three CSV files are written for the corner, each named with its corner tag:
ron_CORNER.csv (on-resistance against width and passed voltage), gate_CORNER.csv
(switching gate charge a um of width as an effective capacitance) and
inv_CORNER.csv (delay and 10-90 % edge of an inverter against size and load).
"""

import argparse
import csv
import os
import subprocess
import sys
import tempfile

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# switch kinds: (label, NMOS, PMOS width over NMOS width, PMOS, PMOS length)
SWITCHES = (
    ("nmos",  NFET,     0, None,     0.15),
    ("tg1",   NFET,     1, PFET,     0.15),
    ("tg2",   NFET,     2, PFET,     0.15),
    ("nlvt",  NFET_LVT, 0, None,     0.15),
    ("tg2lvt", NFET_LVT, 2, PFET_LVT, 0.35),
)
SWITCH_WIDTHS = (0.42, 1.0, 2.0, 4.0, 10.0, 20.0)
PASS_STEP = 0.05
PROBE = 1e-3

# inverters: (NMOS width, length), PMOS twice as wide
INVERTERS = ((0.42, 0.15), (1.0, 0.15), (2.0, 0.15), (3.0, 0.15), (5.0, 0.15), (8.0, 0.15), (0.42, 0.5))
LOADS = (2e-15, 5e-15, 10e-15, 20e-15, 50e-15, 100e-15, 200e-15, 500e-15, 1e-12)
EDGE = 0.3e-9
RISE_AT = 1e-9
FALL_AT = 151e-9
STOP = 301e-9

# gate charge: (polarity, length), channel held at each voltage
GATES = (("n", 0.15), ("p", 0.15), ("n", 0.5), ("p", 0.5))
GATE_WIDTH = 4.0
CHANNELS = (0.0, 0.4, 0.8, 1.1, None)


def junction(width):
    return f"ad={width * 0.29:.4f} as={width * 0.29:.4f} pd={2 * width + 0.58:.2f} ps={2 * width + 0.58:.2f}"


def mos(name, drain, gate, source, polarity, width, length, device=None):
    bulk = "0" if polarity == "n" else "vdd"
    device = device or (NFET if polarity == "n" else PFET)
    return f"x{name} {drain} {gate} {source} {bulk} {device} w={width:g} l={length:g} nf=1 {junction(width)}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(path, corner, temp, vdd, files):
    lines = [
        "switch and inverter characterisation",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} {RISE_AT} {EDGE} {EDGE} {FALL_AT - RISE_AT - EDGE} 1)",
        "vpass a 0 0.8",
        f"vprobe b a {PROBE}",
    ]

    # switches, each measured through its own ammeter
    switch_probes = []
    for kind, nfet, ratio, pfet, p_length in SWITCHES:
        for index, width in enumerate(SWITCH_WIDTHS):
            tag = f"{kind}_{index}"
            lines.append(f"vm{tag} b s{tag} 0")
            lines.append(mos(f"n{tag}", "a", "vdd", f"s{tag}", "n", width, 0.15, nfet))
            if ratio:
                lines.append(mos(f"p{tag}", "a", "0", f"s{tag}", "p", ratio * width, p_length, pfet))
            switch_probes.append(f"i(vm{tag})")

    # gates on the input pulse with the channel tied to a held node
    gate_probes = []
    for index, (polarity, length) in enumerate(GATES):
        for position, channel in enumerate(CHANNELS):
            tag = f"{index}_{position}"
            level = vdd if channel is None else channel
            lines.append(f"vc{tag} c{tag} 0 {level}")
            lines.append(f"vg{tag} in g{tag} 0")
            lines.append(mos(f"g{tag}", f"c{tag}", f"g{tag}", f"c{tag}", polarity, GATE_WIDTH, length))
            gate_probes.append(f"i(vg{tag})")

    # inverters on the input pulse, one per size and load
    inverter_probes = []
    for index, (width, length) in enumerate(INVERTERS):
        for position, load in enumerate(LOADS):
            tag = f"{index}_{position}"
            lines.append(mos(f"in{tag}", f"o{tag}", "in", "0", "n", width, length))
            lines.append(mos(f"ip{tag}", f"o{tag}", "in", "vdd", "p", 2 * width, length))
            lines.append(f"cl{tag} o{tag} 0 {load:g}")
            inverter_probes.append(f"v(o{tag})")

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vpass 0.3 1.2 {PASS_STEP}",
              f"wrdata {files['ron']} " + " ".join(switch_probes),
              f"tran 10p {STOP:g} 0 20p",
              f"wrdata {files['gate']} " + " ".join(gate_probes),
              f"wrdata {files['inv']} v(in) " + " ".join(inverter_probes),
              "quit", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_columns(data_file):
    with open(data_file) as handle:
        handle.readline()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    return [list(column) for column in zip(*rows)]


def crossing(time, wave, level, start, rising):
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        low, high = wave[index - 1], wave[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    return float("nan")


def integral(time, wave):
    return sum(0.5 * (wave[i] + wave[i - 1]) * (time[i] - time[i - 1]) for i in range(1, len(time)))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def write_ron(columns, path):
    passed = columns[0]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "w_n", "w_p", "v_pass", "r_ohm"])
        column = 1
        for kind, _, ratio, _, _ in SWITCHES:
            for width in SWITCH_WIDTHS:
                for voltage, current in zip(passed, columns[column]):
                    resistance = PROBE / abs(current) if abs(current) > 1e-15 else 1e12
                    writer.writerow([kind, f"{width:g}", f"{ratio * width:g}", f"{voltage:.2f}", f"{resistance:.2f}"])
                column += 1


def write_gate(columns, path, vdd):
    time = columns[0]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["polarity", "l", "v_channel", "c_per_um"])
        column = 1
        for polarity, length in GATES:
            for channel in CHANNELS:
                # rising edge only: the charge taken by the gate from 0 to VDD
                window = [(t, i) for t, i in zip(time, columns[column]) if t < FALL_AT]
                charge = abs(integral([t for t, _ in window], [i for _, i in window]))
                level = vdd if channel is None else channel
                writer.writerow([polarity, f"{length:g}", f"{level:.2f}", f"{charge / vdd / GATE_WIDTH:.4e}"])
                column += 1


def write_inverters(columns, path, vdd):
    time, drive = columns[0], columns[1]
    in_rise = crossing(time, drive, vdd / 2, 0, True)
    in_fall = crossing(time, drive, vdd / 2, FALL_AT, False)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["w_n", "w_p", "l", "c_load", "t_fall_delay", "t_rise_delay", "t_fall", "t_rise"])
        column = 2
        for width, length in INVERTERS:
            for load in LOADS:
                wave = columns[column]
                column += 1
                # output falls on the input's rising edge
                fall_delay = crossing(time, wave, vdd / 2, RISE_AT, False) - in_rise
                fall = (crossing(time, wave, 0.1 * vdd, RISE_AT, False)
                        - crossing(time, wave, 0.9 * vdd, RISE_AT, False))
                rise_delay = crossing(time, wave, vdd / 2, FALL_AT, True) - in_fall
                rise = (crossing(time, wave, 0.9 * vdd, FALL_AT, True)
                        - crossing(time, wave, 0.1 * vdd, FALL_AT, True))
                writer.writerow([f"{width:g}", f"{2 * width:g}", f"{length:g}", f"{load:.3e}",
                                 f"{fall_delay:.4e}", f"{rise_delay:.4e}", f"{fall:.4e}", f"{rise:.4e}"])


def check(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    assert rows, f"{path} is empty"
    assert all(value != "nan" for row in rows for value in row.values()), f"{path} holds a failed measurement"
    return len(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="model section of the kit library")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/delay")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=os.path.abspath(args.out)) as work:
        deck = os.path.join(work, "characterise.sp")
        files = {name: os.path.join(work, f"{name}.dat") for name in ("ron", "gate", "inv")}
        write_deck(deck, args.corner, args.temp, args.vdd, files)
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not all(os.path.exists(name) for name in files.values()):
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            sys.exit("delay: ngspice run failed")
        tables = {name: os.path.join(args.out, f"{name}_{args.corner}.csv") for name in files}
        write_ron(read_columns(files["ron"]), tables["ron"])
        write_gate(read_columns(files["gate"]), tables["gate"], args.vdd)
        write_inverters(read_columns(files["inv"]), tables["inv"], args.vdd)

    counts = ", ".join(f"{check(path)} rows in {os.path.basename(path)}" for path in tables.values())
    print(f"delay: {args.corner} at {args.temp:g} C, {args.vdd:g} V: {counts}")


if __name__ == "__main__":
    main()
