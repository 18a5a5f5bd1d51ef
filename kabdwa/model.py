# ------------------------------------------------------------------------------
# model.py  -  real-number model runs and their INL figures
# ------------------------------------------------------------------------------

import argparse
import math
import shlex
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kabdwa.linearity import inl_lsb

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_BINARY = ROOT / "build" / "model" / "model_bench"

CODES = 4096
LSB_VOLTS = 0.6 / CODES
SEEDS = 30
SECOND_SIGMA = 0.005
SWEEP_SIGMAS = (0.001, 0.002, 0.005, 0.01, 0.02)
SEGMENT_NOTE = (
    "A capture holds no Cs or LSB-unit weight, so the DWA-on INL, whose remainder "
    "is the segment error, is not predicted from it."
)


class ModelError(RuntimeError):
    """A model run that failed or gave an unusable result."""


@dataclass(frozen=True)
class Run:
    """One INL run: one seed (or error file), one sigma, DWA on or off."""

    params: str
    dwa: bool
    seed: int | None = None
    sigma: float | None = None
    errors: str | None = None

    def plusargs(self):
        arguments = [f"+params={self.params}", f"+dwa={int(self.dwa)}"]
        if self.seed is not None:
            arguments.append(f"+seed={self.seed}")
        if self.sigma is not None:
            arguments.append(f"+sigma={self.sigma!r}")
        if self.errors is not None:
            arguments.append(f"+errors={self.errors}")
        return arguments


@dataclass(frozen=True)
class Result:
    run: Run
    codes: np.ndarray
    volts: np.ndarray
    inl: np.ndarray

    @property
    def worst_index(self):
        return int(np.argmax(np.abs(self.inl)))

    @property
    def worst_inl(self):
        return float(self.inl[self.worst_index])

    @property
    def worst_code(self):
        return int(self.codes[self.worst_index])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _binary(binary):
    path = Path(binary) if binary is not None else DEFAULT_BINARY
    if not path.is_file():
        raise ModelError(f"model binary {path} not found (make model builds it)")
    return path


def _execute(binary, plusargs):
    command = [str(_binary(binary))] + [str(argument) for argument in plusargs]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model run timed out: {shlex.join(command)}") from None
    if result.returncode != 0:
        text = (result.stdout + result.stderr).strip().splitlines()
        detail = "\n".join(text[-6:]) if text else "no output"
        raise ModelError(f"model run failed with status {result.returncode}: {shlex.join(command)}\n{detail}")
    return result


def _finite(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}, line {number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}, line {number}: value '{text}' is not finite")
    return value


def read_inl_file(path):
    """Codes and averaged outputs of an INL run, sorted by code."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != CODES:
        raise ModelError(f"{path}: {len(lines)} lines, {CODES} expected")
    codes = np.empty(CODES, dtype=int)
    volts = np.empty(CODES)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or not fields[0].isdigit():
            raise ModelError(f"{path}, line {number}: 'code volts' expected, '{line}' found")
        codes[number - 1] = int(fields[0])
        volts[number - 1] = _finite(path, number, fields[1])
    order = np.argsort(codes)
    codes, volts = codes[order], volts[order]
    if not np.array_equal(codes, np.arange(CODES)):
        raise ModelError(f"{path}: the codes are not 0 to {CODES - 1}, each once")
    return codes, volts


def run_inl(run, binary=None):
    """Run the model over every code and return its end-point INL."""
    with tempfile.TemporaryDirectory(prefix="kabdwa_model_") as folder:
        path = Path(folder) / "inl.txt"
        _execute(binary, run.plusargs() + [f"+inl={path}"])
        codes, volts = read_inl_file(path)
    return Result(run=run, codes=codes, volts=volts, inl=inl_lsb(codes, volts, LSB_VOLTS))


def run_many(runs, binary=None, jobs=1):
    """One process a run, jobs at a time, results in the order of runs."""
    if jobs < 1:
        raise ValueError("jobs must be 1 or more")
    if jobs == 1:
        return [run_inl(run, binary) for run in runs]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda run: run_inl(run, binary), runs))


def run_schedule(params, rows, binary=None, seed=None, sigma=None, errors=None):
    """Outputs OUTP - OUTN at every phi2 end of a schedule of (cycles, code, raz) rows."""
    rows = [(int(cycles), int(code), int(raz)) for cycles, code, raz in rows]
    expected = sum(cycles for cycles, _, _ in rows)
    plusargs = [f"+params={params}"]
    if seed is not None:
        plusargs.append(f"+seed={seed}")
    if sigma is not None:
        plusargs.append(f"+sigma={sigma!r}")
    if errors is not None:
        plusargs.append(f"+errors={errors}")
    with tempfile.TemporaryDirectory(prefix="kabdwa_model_") as folder:
        schedule = Path(folder) / "schedule.txt"
        out = Path(folder) / "out.txt"
        schedule.write_text("".join(f"{cycles} {code} {raz}\n" for cycles, code, raz in rows))
        _execute(binary, plusargs + [f"+schedule={schedule}", f"+out={out}"])
        lines = out.read_text().splitlines()
    if len(lines) != expected:
        raise ModelError(f"schedule run gave {len(lines)} phi2 ends, {expected} expected")
    return np.array([_finite("schedule output", number, line.strip()) for number, line in enumerate(lines, start=1)])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst_seed(results):
    """Result of the seed with the largest |INL|."""
    return max(results, key=lambda result: abs(result.worst_inl))


def sigma_name(sigma):
    """Figure name part of a sigma, 0.005 giving '0p5'."""
    return f"{sigma * 100:g}".replace(".", "p").replace("-", "m")


def params_sigma(params):
    """sigma_unit of a parameter file that the model has read, for the printed lines only."""
    for line in Path(params).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == "sigma_unit":
            return float(fields[1])
    raise ModelError(f"{params}: no sigma_unit line")


def seed_sets(params, sigmas, seeds=SEEDS, binary=None, jobs=1):
    """Worst seed of each (sigma, DWA) set; a sigma of None is the parameter file's own."""
    plan = [(sigma, dwa) for sigma in sigmas for dwa in (True, False)]
    runs = [
        Run(params=str(params), dwa=dwa, seed=seed, sigma=sigma)
        for sigma, dwa in plan
        for seed in range(1, seeds + 1)
    ]
    results = run_many(runs, binary, jobs)
    worst = {}
    for index, key in enumerate(plan):
        worst[key] = worst_seed(results[index * seeds:(index + 1) * seeds])
    return worst


def readable(name, result, sigma, seeds):
    state = "on" if result.run.dwa else "off"
    return (
        f"{name}: {abs(result.worst_inl):.4f} LSB ({result.worst_inl:+.4f}) at code {result.worst_code}, "
        f"seed {result.run.seed} of 1 to {seeds}, unit sigma {sigma * 100:g} %, DWA {state}"
    )


def _finite_figure(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def inl_figures(params, second_sigma=SECOND_SIGMA, seeds=SEEDS, binary=None, jobs=1):
    """The model bench's four figures and a readable line for each."""
    worst = seed_sets(params, (None, second_sigma), seeds, binary, jobs)
    kit_sigma = params_sigma(params)
    second = sigma_name(second_sigma)
    named = [
        ("inl_lsb", worst[(None, True)], kit_sigma),
        ("inl_dwa_off_lsb", worst[(None, False)], kit_sigma),
        (f"inl_{second}_lsb", worst[(second_sigma, True)], second_sigma),
        (f"inl_{second}_dwa_off_lsb", worst[(second_sigma, False)], second_sigma),
    ]
    figures = [(name, _finite_figure(name, abs(result.worst_inl))) for name, result, _ in named]
    lines = [readable(name, result, sigma, seeds) for name, result, sigma in named]
    return figures, lines


# ------------------------------------------------------------------------------
# Sweep table
# ------------------------------------------------------------------------------

def _commit():
    try:
        head = subprocess.run(
            ["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True
        ).stdout.strip()
        dirty = subprocess.run(
            ["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
            capture_output=True, text=True, check=True,
        ).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def sweep_table(params, sigmas, seeds, worst, command):
    rows = []
    for sigma in sigmas:
        on, off = worst[(sigma, True)], worst[(sigma, False)]
        rows.append(
            f"   * - {sigma * 100:g} %\n"
            f"     - {abs(on.worst_inl):.3f}\n"
            f"     - {on.run.seed}\n"
            f"     - {abs(off.worst_inl):.3f}\n"
            f"     - {off.run.seed}\n"
        )
    rule = ".. " + "-" * 78
    return (
        f"{rule}\n"
        ".. model_sweep.rst  -  model INL against unit mismatch\n"
        f"{rule}\n"
        "\n"
        ".. Generated by python3 -m kabdwa.model sweep. Do not edit by hand.\n"
        "\n"
        "===============================\n"
        "Model INL against unit mismatch\n"
        "===============================\n"
        "\n"
        "1. Sweep\n"
        "========\n"
        "\n"
        "The real-number model was run over all 4096 codes, each the average of\n"
        "64 phi2 ends from 16 cycles after the code reached the array, for seeds\n"
        f"1 to {seeds} at each unit sigma. The sigmas of Cs and Cf were scaled with\n"
        "the unit's. The table gives the worst end-point INL of the seeds, in LSB\n"
        "of 0.6 V / 4096, with DWA on and off. A seed draws the same normal\n"
        "numbers at every sigma, so each column grows almost in proportion.\n"
        "\n"
        ".. list-table::\n"
        "   :header-rows: 1\n"
        "\n"
        "   * - Unit sigma\n"
        "     - INL, DWA on (LSB)\n"
        "     - Worst seed\n"
        "     - INL, DWA off (LSB)\n"
        "     - Worst seed\n"
        + "".join(rows)
        + "\n"
        f"The parameters are those of ``{params}``. The table was made at\n"
        f"{_commit()} by::\n"
        "\n"
        f"    {command}\n"
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _sigmas(text):
    try:
        values = tuple(float(item) for item in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of sigmas") from None
    if not values or any(not math.isfinite(value) or value < 0.0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of sigmas")
    return values


def _positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' must be 1 or more")
    return value


def command_inl(arguments):
    figures, lines = inl_figures(
        arguments.params, arguments.sigma, arguments.seeds, arguments.binary, arguments.jobs
    )
    for (name, value), line in zip(figures, lines):
        print(line)
        print(f"{name} = {value:.6f}")


def command_predict(arguments):
    result = run_inl(Run(params=str(arguments.params), dwa=False, errors=str(arguments.errors)), arguments.binary)
    print("code inl_lsb")
    for code, value in zip(result.codes, result.inl):
        print(f"{code} {value + 0.0:+.6f}")
    print(f"worst DWA-off INL: {abs(result.worst_inl):.4f} LSB ({result.worst_inl:+.4f}) at code {result.worst_code}")
    print(f"inl_dwa_off_lsb = {_finite_figure('inl_dwa_off_lsb', abs(result.worst_inl)):.6f}")
    print(SEGMENT_NOTE)


def command_sweep(arguments):
    worst = seed_sets(arguments.params, arguments.sigmas, arguments.seeds, arguments.binary, arguments.jobs)
    command = "python3 -m kabdwa.model " + shlex.join(arguments.argv)
    text = sweep_table(arguments.params, arguments.sigmas, arguments.seeds, worst, command)
    Path(arguments.out).write_text(text)
    for sigma in arguments.sigmas:
        for dwa in (True, False):
            print(readable(f"sigma {sigma * 100:g} %", worst[(sigma, dwa)], sigma, arguments.seeds))
    print(f"wrote {arguments.out}")


def command_schedule(arguments):
    rows = []
    for number, line in enumerate(Path(arguments.schedule).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3 or not all(field.isdigit() for field in fields):
            raise ModelError(f"{arguments.schedule}, line {number}: 'cycles code raz' expected")
        rows.append(tuple(int(field) for field in fields))
    outputs = run_schedule(
        arguments.params, rows, arguments.binary, arguments.seed, arguments.sigma, arguments.errors
    )
    print("\n".join(f"{value:.17e}" for value in outputs))


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(
        prog="python3 -m kabdwa.model", description="Runs of the real-number model of the DAC."
    )
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--binary", help=f"model binary (default {DEFAULT_BINARY.relative_to(ROOT)})")
    commands = parser.add_subparsers(dest="command", required=True)

    inl = commands.add_parser("inl", parents=[common], help="INL figures of seeds 1 to 30 at the file's sigma and a second sigma")
    inl.add_argument("params", help="parameter file")
    inl.add_argument("--sigma", type=float, default=SECOND_SIGMA, help="second unit sigma (default 0.005)")
    inl.add_argument("--seeds", type=_positive, default=SEEDS, help="seeds 1 to N (default 30)")
    inl.add_argument("--jobs", type=_positive, default=1, help="runs side by side (default 1)")
    inl.set_defaults(handler=command_inl)

    predict = commands.add_parser("predict", parents=[common], help="DWA-off INL of the unit errors that a capture gave")
    predict.add_argument("errors", help="output of python3 -m kabdwa.testmode CAPTURE")
    predict.add_argument("--params", required=True, help="parameter file")
    predict.set_defaults(handler=command_predict)

    sweep = commands.add_parser("sweep", parents=[common], help="INL with and without DWA against unit sigma, as a table")
    sweep.add_argument("--params", required=True, help="parameter file")
    sweep.add_argument("--sigmas", type=_sigmas, default=SWEEP_SIGMAS, help="unit sigmas, comma-separated")
    sweep.add_argument("--seeds", type=_positive, default=SEEDS, help="seeds 1 to N (default 30)")
    sweep.add_argument("--jobs", type=_positive, default=1, help="runs side by side (default 1)")
    sweep.add_argument("--out", required=True, help="reStructuredText file to write")
    sweep.set_defaults(handler=command_sweep)

    schedule = commands.add_parser("schedule", parents=[common], help="every phi2 end of a schedule of 'cycles code raz' lines")
    schedule.add_argument("schedule", help="schedule file")
    schedule.add_argument("--params", required=True, help="parameter file")
    schedule.add_argument("--seed", type=_positive, help="mismatch seed")
    schedule.add_argument("--sigma", type=float, help="unit sigma, with --seed")
    schedule.add_argument("--errors", help="MSB unit error file")
    schedule.set_defaults(handler=command_schedule)

    arguments = parser.parse_args(argv)
    arguments.argv = argv
    try:
        arguments.handler(arguments)
    except (ModelError, ValueError, OSError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
