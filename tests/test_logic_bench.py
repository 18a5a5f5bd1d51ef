# ------------------------------------------------------------------------------
# test_logic_bench.py  -  logic bench on clean and planted-bug RTL
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools import make_unit_errors

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH_FILES = (
    "benches/logic_rtl.py",
    "model/dac_model.sv",
    "model/ideal.params",
    "tests/rtl/tb_logic_bench.sv",
    "tests/rtl/tb_logic_reset.sv",
    "tests/rtl/dac_logic_signals.svh",
    "tests/cases/unit_errors.txt",
)
PLANTED = ("dwa_wrap_64", "test_side_inverted", "raz_one_short")


def project_copy(folder, patch=None):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    for name in BENCH_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    if patch:
        with open(ROOT / "tests" / "faults" / f"{patch}.patch") as stream:
            subprocess.run(["patch", "-s", "-p1"], cwd=folder, stdin=stream, check=True)
    return folder


def figure(folder, bench, name):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "benches/logic_rtl.py", bench], cwd=folder, env=environment, capture_output=True, text=True
    )
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return int(found[0])


def test_clean_rtl_passes(tmp_path):
    folder = project_copy(tmp_path)
    assert figure(folder, "bench", "failures") == 0
    assert figure(folder, "reset", "unknown_outputs") == 0


@pytest.mark.parametrize("patch", PLANTED)
def test_planted_bug_fails_the_bench(tmp_path, patch):
    folder = project_copy(tmp_path, patch)
    assert figure(folder, "bench", "failures") >= 1


@pytest.mark.parametrize("patch", PLANTED)
def test_planted_bug_says_so(patch):
    first = (ROOT / "tests" / "faults" / f"{patch}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug")


def test_unpatched_rtl_holds_no_initial_value(tmp_path):
    folder = project_copy(tmp_path)
    path = folder / "rtl" / "dac_logic.sv"
    path.write_text(path.read_text().replace("    logic       hold;", "    logic       hold = 1'b0;"))
    result = subprocess.run([sys.executable, "benches/logic_rtl.py", "reset"], cwd=folder, capture_output=True, text=True)
    assert result.returncode != 0
    assert "initial value" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_bench_without_its_error_file_prints_no_figure(tmp_path):
    folder = project_copy(tmp_path)
    (folder / "tests" / "cases" / "unit_errors.txt").unlink()
    result = subprocess.run([sys.executable, "benches/logic_rtl.py", "bench"], cwd=folder, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_unit_errors_file_is_current():
    assert (CASES / "unit_errors.txt").read_text() == make_unit_errors.errors_text(), (
        "unit_errors.txt is stale, rerun tools/make_unit_errors.py"
    )


def test_unit_errors_are_distinct_and_centred():
    p_side, n_side = make_unit_errors.side_errors()
    values = p_side + n_side
    assert len(values) == 126
    assert min(abs(a - b) for i, a in enumerate(values) for b in values[i + 1:]) >= 0.05 - 1e-9
    assert abs(sum(p_side)) < 1e-9 and abs(sum(n_side)) < 1e-9
