# ------------------------------------------------------------------------------
# logic_rtl.py  -  logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
# The logic and reset benches of signoff/dac.toml. Each builds rtl/ with its
# testbench under tests/rtl/ in $SIGNOFF_DIR (build/logic/ outside signoff)
# and prints its figure only when every run has printed its summary line.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ("rtl/dwa_encoder.sv", "rtl/dac_logic.sv")
PARAMS = "model/ideal.params"
UNIT_ERRORS = "tests/cases/unit_errors.txt"

# name: top module, sources after the RTL, runs (plusargs), summary, figure
BENCHES = {
    "bench": (
        "tb_logic_bench",
        ("model/dac_model.sv", "tests/rtl/tb_logic_bench.sv"),
        ((f"+params={PARAMS}",), (f"+params={PARAMS}", f"+errors={UNIT_ERRORS}")),
        re.compile(r"^logic bench: (\d+) checks, (\d+) failed$", re.M),
        "failures",
    ),
    "reset": (
        "tb_logic_reset",
        ("tests/rtl/tb_logic_reset.sv",),
        ((),),
        re.compile(r"^logic reset: (\d+) samples, (\d+) unknown output bits$", re.M),
        "unknown_outputs",
    ),
}

# An initial value would hide the unknown state that the reset test needs.
INITIAL_VALUE = re.compile(r"^\s*(initial\b|(logic|reg|bit|int)\b[^;(]*=)", re.M)


class BenchError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def check_no_initial_values():
    for name in RTL:
        text = (ROOT / name).read_text()
        found = INITIAL_VALUE.search(text)
        if found:
            line = text.count("\n", 0, found.start()) + 1
            raise BenchError(f"{name}, line {line}: an initial value in the RTL")


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench or the reset test in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args()
    top, sources, runs, summary, figure = BENCHES[arguments.bench]

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / arguments.bench)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    total = 0
    try:
        if arguments.bench == "reset":
            check_no_initial_values()
        with open(folder / f"{top}.log", "w") as log:
            run(["iverilog", "-g2012", "-Wall", "-I", "tests/rtl", "-s", top, "-o", str(image), *RTL, *sources], log)
            for plusargs in runs:
                output = run(["vvp", "-n", "-N", str(image), *plusargs], log)
                found = summary.findall(output)
                if len(found) != 1:
                    raise BenchError(f"{top} {' '.join(plusargs)} ended without its summary line:\n{output}")
                checks, failed = (int(value) for value in found[0])
                if checks == 0:
                    raise BenchError(f"{top} {' '.join(plusargs)} judged nothing")
                for line in output.splitlines():
                    if line.startswith("FAIL"):
                        print(line)
                print(summary.search(output).group(0), *plusargs)
                total += failed
    except (BenchError, OSError) as err:
        sys.exit(f"logic_rtl: {err}")
    print(f"{figure} = {total}")


if __name__ == "__main__":
    main()
