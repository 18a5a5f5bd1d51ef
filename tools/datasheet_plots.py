# ------------------------------------------------------------------------------
# datasheet_plots.py  -  the datasheet's plots as small PNG files
# ------------------------------------------------------------------------------
"""Draw the datasheet's plots into doc/ from one sign-off run.

Reads the benches' output files of the run (step, loop, startup, inl and
testmode), doc/model_sweep.rst, and runs the model binary at the run's tt
parameters for the INL against code. A missing or garbled input stops it.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabdwa.model import SEEDS, ModelError, Run, run_many, worst_seed  # noqa: E402
from kabdwa.waveform import WaveformError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LSB = 0.6 / 4096
SIZE = (6.0, 3.4)
DPI = 90


class PlotError(RuntimeError):
    """An input that a plot cannot be drawn from."""


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}")


def bench_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    return path


# ==============================================================================
# Model
# ==============================================================================
def model_inl(run, binary, out, jobs):
    params = bench_file(run, "model", "tt", "model.params")
    worst = {}
    for dwa in (True, False):
        results = run_many([Run(params=str(params), dwa=dwa, seed=seed) for seed in range(1, SEEDS + 1)], binary, jobs)
        worst[dwa] = worst_seed(results)
    figure, axes = plt.subplots(figsize=SIZE)
    for dwa, colour in ((False, "tab:orange"), (True, "tab:blue")):
        result = worst[dwa]
        label = f"DWA {'on' if dwa else 'off'}, seed {result.run.seed}"
        axes.plot(result.codes, result.inl, ".", markersize=1.5, color=colour, label=label)
    axes.set_xlabel("Code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, 4095)
    axes.legend(loc="upper right", markerscale=6)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_model_inl.png")


def sweep_rows(path):
    """(sigma %, INL on, INL off) rows of the list-table in doc/model_sweep.rst."""
    text = Path(path).read_text()
    cells = re.findall(r"^\s{3}[* ] - (.+)$", text, re.M)
    if len(cells) < 10 or len(cells) % 5:
        raise PlotError(f"{path}: no five-column table found")
    rows = []
    for index in range(5, len(cells), 5):
        sigma, on, _, off, _ = cells[index:index + 5]
        found = re.fullmatch(r"([\d.]+) %", sigma.strip())
        if not found:
            raise PlotError(f"{path}: '{sigma}' is not a sigma")
        rows.append((float(found.group(1)), float(on), float(off)))
    return rows


def model_sweep(path, out):
    rows = np.array(sweep_rows(path))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(rows[:, 0], rows[:, 2], "o-", color="tab:orange", label="DWA off")
    axes.loglog(rows[:, 0], rows[:, 1], "o-", color="tab:blue", label="DWA on")
    axes.axhline(1.0, color="grey", linestyle="--", linewidth=1, label="1 LSB")
    axes.set_xlabel("Unit mismatch, 1 sigma (%)")
    axes.set_ylabel("Worst INL of 30 seeds (LSB)")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_model_sweep.png")


# ==============================================================================
# Transistor benches
# ==============================================================================
CODE_LINE = re.compile(r"^code\s+(\d+):\s+(\S+) mV,\s+(\S+) LSB")


def inl_codes(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = bench_file(run, "inl", corner, "post.log")
        points = [CODE_LINE.match(line) for line in path.read_text().splitlines()]
        points = [(int(found.group(1)), float(found.group(2))) for found in points if found]
        if len(points) != 17:
            raise PlotError(f"{path}: {len(points)} codes, 17 expected")
        codes, millivolts = np.array(sorted(points)).T
        volts = millivolts * 1e-3
        # end-point gain and offset removed, as the row takes them
        line = volts[0] + (volts[-1] - volts[0]) * (codes - codes[0]) / (codes[-1] - codes[0])
        axes.plot(codes, (volts - line) / LSB, "o-", color=COLOURS[corner], label=corner, markersize=3)
    axes.set_xlabel("Code")
    axes.set_ylabel("INL (LSB)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_inl.png")


def step(run, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, columns = read_wrdata(bench_file(run, "step", corner, "step.txt"), ["vout"])
        axes.plot(time * 1e6, columns["vout"] * 1e3, color=COLOURS[corner], label=corner, linewidth=1)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_step.png")


def loop(run, out):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner in CORNERS:
        frequency, columns = read_wrdata(bench_file(run, "loop", corner, "loop.txt"), ["gain_db", "phase_deg"])
        gain_axes.semilogx(frequency, columns["gain_db"], color=COLOURS[corner], label=corner, linewidth=1)
        phase_axes.semilogx(frequency, columns["phase_deg"], color=COLOURS[corner], linewidth=1)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.legend()
    for axes in (gain_axes, phase_axes):
        axes.grid(alpha=0.3, which="both")
    save(figure, out / "datasheet_loop.png")


def startup(run, out):
    figure, (bias_axes, mode_axes) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True)
    for corner in CORNERS:
        time, columns = read_wrdata(bench_file(run, "startup", corner, "startup.txt"), ["bias_ua", "ocm_v"])
        bias_axes.plot(time * 1e6, columns["bias_ua"], color=COLOURS[corner], label=corner, linewidth=1)
        mode_axes.plot(time * 1e6, columns["ocm_v"], color=COLOURS[corner], linewidth=1)
    bias_axes.set_ylabel("Bias current (uA)")
    mode_axes.set_ylabel("Output common mode (V)")
    mode_axes.set_xlabel("Time (us)")
    bias_axes.legend()
    for axes in (bias_axes, mode_axes):
        axes.grid(alpha=0.3)
    save(figure, out / "datasheet_startup.png")


def testmode(run, out):
    path = bench_file(run, "testmode", "tt", "capture.csv")
    readings = {}
    with open(path, newline="") as stream:
        for row in csv.reader(stream):
            if row and row[0] not in ("unit", "end"):
                readings.setdefault(row[0], []).append(float(row[1]))
    if "base" not in readings:
        raise PlotError(f"{path}: no baseline")
    base = np.mean(readings["base"])
    figure, axes = plt.subplots(figsize=SIZE)
    for side, colour in (("p", "tab:blue"), ("n", "tab:orange")):
        units = [unit for unit in range(63) if f"{side}{unit}" in readings]
        if len(units) != 63:
            raise PlotError(f"{path}: side {side} has {len(units)} units")
        steps = np.array([np.mean(readings[f"{side}{unit}"]) - base for unit in units])
        axes.plot(units, steps * 1e3, "o", color=colour, markersize=3, label=f"side {side.upper()}")
    axes.set_xlabel("MSB unit")
    axes.set_ylabel("Capture less baseline (mV)")
    axes.legend()
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_testmode.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/dac")
    parser.add_argument("--binary", default="build/model/model_bench")
    parser.add_argument("--sweep", default="doc/model_sweep.rst")
    parser.add_argument("--out", default="doc", type=Path)
    parser.add_argument("--jobs", default=1, type=int)
    args = parser.parse_args()
    try:
        model_inl(args.run, args.binary, args.out, args.jobs)
        model_sweep(args.sweep, args.out)
        inl_codes(args.run, args.out)
        step(args.run, args.out)
        loop(args.run, args.out)
        startup(args.run, args.out)
        testmode(args.run, args.out)
    except (PlotError, ModelError, WaveformError, OSError, ValueError) as err:
        raise SystemExit(f"datasheet_plots: {err}")


if __name__ == "__main__":
    sys.exit(main())
