#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py  -  gm/ID tables of the kit's 1.8 V transistors
# ------------------------------------------------------------------------------
"""Sweep the kit's nfet_01v8, pfet_01v8 and pfet_01v8_lvt in ngspice and write gm/ID tables.

One CSV file a device and length is written to the output folder, with the
columns vgs, id_a, gm_id, id_w, gm_gds, ft_hz, vdsat and vth. The current
density id_w is in A/um of drawn width.
"""

import argparse
import csv
import math
import os
import subprocess
import sys
import tempfile

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
WIDTH = 10.0

# name: (kit device, polarity, lengths in um)
DEVICES = {
    "nfet":    ("sky130_fd_pr__nfet_01v8",     "n", (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)),
    "pfet":    ("sky130_fd_pr__pfet_01v8",     "p", (0.15, 0.3, 0.5, 1.0, 2.0, 4.0)),
    "pfetlvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1.0, 2.0, 4.0)),
}
PARAMETERS = ("id", "gm", "gds", "cgg", "vdsat", "vth")


def length_tag(length):
    return f"{length:.2f}".replace(".", "p")


def instance(kind, index):
    return f"m.x{kind}{index}.m{DEVICES[kind][0]}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(path, corner, temp, vdd, data_file):
    junction = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}"
    lines = [
        "gm/ID sweep",
        f".lib {LIBRARY} {corner}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        "vgs g 0 0",
        f"ed dn 0 vdd 0 0.5",
        "en gp 0 vdd g 1",
        f"ep dp 0 vdd 0 0.5",
    ]
    saves = []
    for kind, (device, polarity, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            # one drain source each, so every device sees the same bias
            drain = f"d{kind}{index}"
            if polarity == "n":
                lines.append(f"v{drain} dn {drain} 0")
                lines.append(f"x{kind}{index} {drain} g 0 0 {device} w={WIDTH} l={length} nf=1 {junction}")
            else:
                lines.append(f"v{drain} dp {drain} 0")
                lines.append(f"x{kind}{index} {drain} gp vdd vdd {device} w={WIDTH} l={length} nf=1 {junction}")
            saves += [f"@{instance(kind, index)}[{name}]" for name in PARAMETERS]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {name}" for name in saves]
    lines += [f"dc vgs 0 {vdd} 0.01", f"wrdata {data_file} " + " ".join(saves), "quit", ".endc", ".end"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_columns(data_file):
    with open(data_file) as handle:
        header = handle.readline().split()
        rows = [[float(value) for value in line.split()] for line in handle if line.strip()]
    return header, rows


def write_tables(header, rows, out_dir, corner):
    column = {name: position for position, name in enumerate(header)}
    for kind, (_, _, lengths) in DEVICES.items():
        for index, length in enumerate(lengths):
            path = os.path.join(out_dir, f"{kind}_l{length_tag(length)}_{corner}.csv")
            with open(path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["vgs", "id_a", "gm_id", "id_w", "gm_gds", "ft_hz", "vdsat", "vth"])
                for row in rows:
                    value = {name: row[column[f"@{instance(kind, index)}[{name}]"]] for name in PARAMETERS}
                    current = abs(value["id"])
                    if current < 1e-12:
                        continue
                    gm, gds, cgg = abs(value["gm"]), abs(value["gds"]), abs(value["cgg"])
                    writer.writerow([
                        f"{row[0]:.3f}", f"{current:.5e}", f"{gm / current:.4f}",
                        f"{current / WIDTH:.5e}", f"{gm / max(gds, 1e-15):.2f}",
                        f"{gm / (2 * math.pi * max(cgg, 1e-18)):.4e}",
                        f"{abs(value['vdsat']):.4f}", f"{abs(value['vth']):.4f}",
                    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", help="model section of the kit library")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="build/gmid")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=os.path.abspath(args.out)) as work:
        deck = os.path.join(work, "sweep.sp")
        data_file = os.path.join(work, "sweep.dat")
        write_deck(deck, args.corner, args.temp, args.vdd, data_file)
        result = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
        if result.returncode != 0 or not os.path.exists(data_file):
            sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
            sys.exit("gmid: ngspice sweep failed")
        header, rows = read_columns(data_file)
    write_tables(header, rows, args.out, args.corner)
    count = sum(len(lengths) for _, _, lengths in DEVICES.values())
    print(f"gmid: {count} tables for {args.corner} at {args.temp:g} C, {args.vdd:g} V in {args.out}")


if __name__ == "__main__":
    main()
