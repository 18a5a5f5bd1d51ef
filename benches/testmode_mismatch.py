# ------------------------------------------------------------------------------
# testmode_mismatch.py  -  test-mode recovery under mismatch, one seed
# ------------------------------------------------------------------------------
# Command bench of signoff/testmode_mismatch.toml. Runs benches/testmode.sp
# twice on the sample's header and netlist, with the injection and without
# it, and takes each unit's own error out of the first.

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kabdwa.testmode import (  # noqa: E402
    element_errors,
    printed_injection,
    recovery_error_against,
    write_capture,
)

DECK = ROOT / "benches" / "testmode.sp"
SIZE_LINE = "let size = 0.005"
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{ROOT}' )
"""


def deck_text(size_line):
    lines = DECK.read_text().split("\n")
    if lines.count(SIZE_LINE) != 1:
        raise SystemExit(f"testmode_mismatch: '{SIZE_LINE}' must stand once in {DECK}")
    body = "\n".join(size_line if line == SIZE_LINE else line for line in lines[1:])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}"


def start(folder, size_line):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck_text(size_line))
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs = {
        "injected": folder / "injected",
        "reference": folder / "reference",
    }

    # both runs at once, the same seed
    processes = {
        "injected": start(runs["injected"], SIZE_LINE),
        "reference": start(runs["reference"], "let size = 0"),
    }
    failed = [name for name, process in processes.items() if process.wait() != 0]
    if failed:
        raise SystemExit(f"testmode_mismatch: ngspice failed in the {' and '.join(failed)} run")

    # errors of both runs
    errors = {}
    try:
        for name, run in runs.items():
            write_capture(run / "capture.txt", run / "capture.csv")
            errors[name] = element_errors(run / "capture.csv")
        injected = printed_injection((runs["injected"] / "run.log").read_text())
    except (OSError, ValueError) as err:
        raise SystemExit(f"testmode_mismatch: {err}")

    for unit in sorted(injected, key=lambda name: (name[0], int(name[1:]))):
        side = "pn".index(unit[0])
        index = int(unit[1:])
        own = errors["reference"][side][index] * 100
        read = errors["injected"][side][index] * 100
        print(f"{unit}: injected {injected[unit]:+.4f} %, own {own:+.4f} %, read {read:+.4f} %, less own {read - own:+.4f} %")
    own_worst = max(abs(value) for side in errors["reference"] for value in side) * 100
    print(f"largest own error of a unit {own_worst:.4f} %")
    print(f"error_pct = {recovery_error_against(errors['injected'], errors['reference'], injected):.5f}")


if __name__ == "__main__":
    main()
