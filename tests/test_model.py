# ------------------------------------------------------------------------------
# test_model.py  -  real-number model, its runner and its files
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from kabdwa.linearity import inl_lsb
from kabdwa.model import (
    CODES,
    LSB_VOLTS,
    SEGMENT_NOTE,
    ModelError,
    Run,
    read_inl_file,
    run_inl,
    run_schedule,
)
from kabdwa.testmode import error_lines, relative_to_mean

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "ideal.params"
MODEL_SOURCE = ROOT / "model" / "dac_model.sv"
ICARUS_BENCH = ROOT / "tests" / "rtl" / "tb_dac_model.sv"



def ideal_value(name):
    for line in PARAMS.read_text().splitlines():
        fields = line.split()
        if fields[:1] == [name]:
            return float(fields[1])
    raise KeyError(name)


VREFP, VREFN, VCM = ideal_value("vrefp"), ideal_value("vrefn"), ideal_value("vcm")
UNIT = ideal_value("c_msb")
SEGMENT = ideal_value("c_s")
HOLD, SKIP, AVERAGE = 80, 16, 64
SETTLED_CYCLES = 60


@pytest.fixture(scope="session")
def binary():
    result = subprocess.run(["make", "--no-print-directory", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "model" / "model_bench"


def visit_codes():
    return [int(f"{visit:012b}"[::-1], 2) for visit in range(CODES)]


def write_errors(path, p_weights, n_weights=None):
    """Errors file of physical MSB weights, each side against its own mean, as kabdwa.testmode prints it."""
    n_weights = np.ones(63) if n_weights is None else n_weights
    lines = error_lines((relative_to_mean(p_weights), relative_to_mean(n_weights)))
    path.write_text("\n".join(lines) + "\n")
    return path


def read_errors(path):
    """MSB units of both sides as the model takes them from an errors file."""
    values = [float(line.split()[2]) / 100 for line in path.read_text().splitlines()[:126]]
    return UNIT * (1 + np.array(values[:63])), UNIT * (1 + np.array(values[63:]))


def settled(code, p_msb, n_msb):
    """Settled OUTP - OUTN of a plain thermometer code, from the charge equations.

    Once the output has settled, Cf's charge is that of the phase before and
    drops out. With Cp, Cq_top and Cq_sum at zero the bridge node then gives
    the LSB sub-array the weight k = Cs / (64 Cu + Cs), and each side's output
    is the weighted mean of its bottom plates, shifted by the common mode of
    the summing nodes, which cancels between the sides.
    """
    msb, lsb = divmod(code, 64)
    lsb_array = 64 * UNIT
    k = SEGMENT / (lsb_array + SEGMENT)
    weights = []
    for units in (p_msb, n_msb):
        selected = units[:msb].sum() + k * lsb * UNIT
        total = units.sum() + k * lsb_array
        weights.append(selected / total)
    return (VREFP - VCM) * weights[0] + (VCM - VREFN) * weights[1]


def settled_outputs(binary, codes, errors=None):
    rows = [(SETTLED_CYCLES, code, 0) for code in codes]
    outputs = run_schedule(PARAMS, rows, binary, errors=errors)
    return outputs[SETTLED_CYCLES - 1::SETTLED_CYCLES]


def fatal_message(binary, *plusargs):
    """Message of a run that must stop at its files."""
    result = subprocess.run(
        [str(binary), *[str(argument) for argument in plusargs]], capture_output=True, text=True, timeout=60
    )
    assert result.returncode != 0
    return result.stdout + result.stderr


@pytest.fixture(scope="session")
def short_schedule(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schedule")
    path = folder / "schedule.txt"
    path.write_text("2 100 0\n")
    return path, folder / "out.txt"


# ------------------------------------------------------------------------------
# Ideal parts
# ------------------------------------------------------------------------------

def test_ideal_phi2_moves_half_way(binary):
    rows = [(6, 4095, 0), (6, 0, 0), (6, 63, 0), (6, 64, 0), (6, 2048, 0), (4, 1, 1), (6, 4032, 0), (5, 127, 0)]
    outputs = run_schedule(PARAMS, rows, binary)
    expected = []
    previous = 0.0
    for cycles, code, raz in rows:
        for _ in range(cycles):
            start = 0.0 if raz else previous
            previous = (start + code * LSB_VOLTS) / 2
            expected.append(previous)
    assert np.max(np.abs(outputs - np.array(expected))) < 1e-9


def test_ideal_inl_run_averages_the_right_phi2_ends(binary):
    # The average of each code, with the tail of the step from the code before,
    # must match exactly when 16 phi2 ends are skipped after the code's TH
    # reaches the array. One sample off moves the large steps by over 1e-7 V.
    result = run_inl(Run(params=str(PARAMS), dwa=False), binary)
    expected = np.empty(CODES)
    output = 0.0
    for code in visit_codes():
        samples = []
        for cycle in range(HOLD):
            output = (output + code * LSB_VOLTS) / 2
            if cycle >= SKIP:
                samples.append(output)
        expected[code] = np.mean(samples[:AVERAGE])
    assert np.max(np.abs(result.volts - expected)) < 1e-9


@pytest.mark.parametrize("dwa", [False, True])
def test_ideal_inl_is_zero(binary, dwa):
    result = run_inl(Run(params=str(PARAMS), dwa=dwa), binary)
    assert abs(result.worst_inl) < 2e-3


def test_one_run_is_fast(binary):
    start = time.perf_counter()
    run_inl(Run(params=str(PARAMS), dwa=True, seed=1), binary)
    assert time.perf_counter() - start < 2.0


# The references are not symmetric about VCM, so that the two sides can be
# told apart in the differential output.
NON_IDEAL = {
    "vrefp": 1.05, "vrefn": 0.52, "vcm": 0.8, "vcmi": 0.35,
    "c_msb": 53e-15, "c_lsb": 52e-15, "c_term": 51e-15, "c_s": 55e-15, "c_p": 62e-15, "c_f": 3.3e-12,
    "c_top": 40e-15, "c_sum": 30e-15, "a_dc": 3000.0, "v_os": 2e-3,
    "sigma_unit": 9.1e-4, "sigma_s": 9.0e-4, "sigma_f": 1.1e-4,
    **{f"lsb{j}": float(1.0 + 0.03 * np.cos(0.7 * j)) for j in range(63)},
}
LSB_SHAPE = np.array([NON_IDEAL[f"lsb{j}"] for j in range(63)])


def write_params(path, values):
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def file_parts(values, p_msb, n_msb):
    """Capacitances of both sides with MSB units from an errors file and every other part nominal."""
    return [
        {"msb": units / UNIT * values["c_msb"], "lsb": values["c_lsb"] * LSB_SHAPE, "term": values["c_term"],
         "cs": values["c_s"], "cf": values["c_f"]}
        for units in (p_msb, n_msb)
    ]


def drawn_parts(path):
    """Capacitances of both sides from the model's element file."""
    names, values = read_elements(path)
    table = dict(zip(names, values))
    return [
        {"msb": np.array([table[f"{side}_msb{i}"] for i in range(63)]),
         "lsb": np.array([table[f"{side}_lsb{j}"] for j in range(63)]),
         "term": table[f"{side}_term"], "cs": table[f"{side}_cs"], "cf": table[f"{side}_cf"]}
        for side in "pn"
    ]


def reference_outputs(values, rows, parts, previous_sum=None):
    """Every phi2 end, from the six charge and OTA equations solved as one linear system.

    Unknowns: V_BR, V_SUM and V_OUT of the P side, then of the N side. The
    summing nodes start at VCMI, as after a RAZ, unless given.
    """
    v = values
    vref = (v["vrefp"], v["vrefn"])
    previous_sum = [v["vcmi"], v["vcmi"]] if previous_sum is None else list(previous_sum)
    previous_out = [v["vcm"], v["vcm"]]
    outputs = []
    for cycles, code, raz in rows:
        msb, lsb = divmod(code, 64)
        for _ in range(cycles):
            if raz:
                mean = sum(previous_sum) / 2
                previous_sum = [mean, mean]
                previous_out = [v["vcm"], v["vcm"]]
            matrix = np.zeros((6, 6))
            right = np.zeros(6)
            for side, part in enumerate(parts):
                br, sm, out = 3 * side, 3 * side + 1, 3 * side + 2
                b_msb = np.where(np.arange(63) < msb, vref[side], v["vcm"])
                b_lsb = np.where(np.arange(63) < lsb, vref[side], v["vcm"])
                lsb_total = part["lsb"].sum() + part["term"]
                msb_total = part["msb"].sum()

                row = 2 * side
                matrix[row, br] = lsb_total + part["cs"] + v["c_p"]
                matrix[row, out] = -lsb_total
                matrix[row, sm] = -part["cs"]
                right[row] = (part["lsb"] * (v["vcmi"] - b_lsb)).sum() + part["term"] * (v["vcmi"] - v["vcm"]) \
                    + v["c_p"] * v["vcmi"]

                row = 2 * side + 1
                matrix[row, sm] = msb_total + part["cs"] + part["cf"] + v["c_top"] + v["c_sum"]
                matrix[row, out] = -msb_total - part["cf"]
                matrix[row, br] = -part["cs"]
                right[row] = (part["msb"] * (v["vcmi"] - b_msb)).sum() + v["c_top"] * v["vcmi"] \
                    + part["cf"] * (previous_sum[side] - previous_out[side]) + v["c_sum"] * previous_sum[side]

            # V_OUTP - V_OUTN + A (V_SUMP - V_SUMN) = A V_OS, V_OUTP + V_OUTN = 2 VCM
            matrix[4, [2, 5, 1, 4]] = [1, -1, v["a_dc"], -v["a_dc"]]
            right[4] = v["a_dc"] * v["v_os"]
            matrix[5, [2, 5]] = [1, 1]
            right[5] = 2 * v["vcm"]

            solution = np.linalg.solve(matrix, right)
            previous_sum = [solution[1], solution[4]]
            previous_out = [solution[2], solution[5]]
            outputs.append(solution[2] - solution[5])
    return np.array(outputs)


NON_IDEAL_ROWS = [(3, 0, 1), (5, 4095, 0), (4, 63, 0), (4, 64, 0), (2, 1, 1), (6, 2730, 0), (3, 4032, 1), (4, 127, 0)]


def test_non_ideal_parts_follow_the_charge_equations(binary, tmp_path):
    params = write_params(tmp_path / "non_ideal.params", NON_IDEAL)
    weights = np.ones(63)
    weights[[3, 17, 44]] = [1.02, 0.97, 1.01]
    errors = write_errors(tmp_path / "errors.txt", weights, 1 + 0.01 * np.sin(np.arange(63)))
    parts = file_parts(NON_IDEAL, *read_errors(errors))

    outputs = run_schedule(params, NON_IDEAL_ROWS, binary, errors=errors)
    assert np.max(np.abs(outputs - reference_outputs(NON_IDEAL, NON_IDEAL_ROWS, parts))) < 1e-9

    # the non-ideal parts must matter at this tolerance
    ideal = {**NON_IDEAL, "c_p": 0.0, "c_top": 0.0, "c_sum": 0.0, "a_dc": 1e12, "v_os": 0.0}
    assert np.max(np.abs(outputs - reference_outputs(ideal, NON_IDEAL_ROWS, parts))) > 1e-4


def test_drawn_parts_follow_the_charge_equations(binary, tmp_path, short_schedule):
    params = write_params(tmp_path / "non_ideal.params", NON_IDEAL)
    elements = tmp_path / "elements.txt"
    schedule, out = short_schedule
    subprocess.run(
        [str(binary), f"+params={params}", "+seed=9", "+sigma=0.01", f"+schedule={schedule}", f"+out={out}",
         f"+elements={elements}"],
        check=True, capture_output=True,
    )
    outputs = run_schedule(params, NON_IDEAL_ROWS, binary, seed=9, sigma=0.01)
    expected = reference_outputs(NON_IDEAL, NON_IDEAL_ROWS, drawn_parts(elements))
    assert np.max(np.abs(outputs - expected)) < 1e-9


# ------------------------------------------------------------------------------
# Errors from a file
# ------------------------------------------------------------------------------

def test_one_large_unit_moves_the_codes_that_use_it(binary, tmp_path):
    weights = np.ones(63)
    weights[5] = 1.01
    errors = write_errors(tmp_path / "errors.txt", weights)
    p_msb, n_msb = read_errors(errors)
    relative = p_msb / UNIT - 1
    nominal = np.full(63, UNIT)
    unit_volts = (VREFP - VCM) / 64

    codes = [0, 63, 64, 4 * 64 + 10, 5 * 64 + 63, 6 * 64, 6 * 64 + 17, 40 * 64, 4095]
    outputs = dict(zip(codes, settled_outputs(binary, codes, errors)))
    shifts = {}
    for code, output in outputs.items():
        assert output == pytest.approx(settled(code, p_msb, n_msb), abs=1e-9)
        shifts[code] = output - settled(code, nominal, nominal)

        # To first order each used unit adds its own error; the file's errors
        # are relative to the side's mean, so the other 62 units read
        # 0.0159 % small and full scale does not move.
        assert shifts[code] == pytest.approx(unit_volts * relative[:code // 64].sum(), abs=2e-7)

    # Codes below unit 5 move only by the other units' re-referencing.
    for code in (0, 63, 64, 4 * 64 + 10, 5 * 64 + 63):
        assert abs(shifts[code]) < 5 * unit_volts * 2e-4

    # Unit 5 enters at code 384 and adds its own +0.9843 % of a unit there.
    jump = shifts[6 * 64] - shifts[5 * 64 + 63]
    assert jump == pytest.approx(unit_volts * relative[5], abs=1e-9)
    assert jump == pytest.approx(unit_volts * 0.01 * 63 / 64, rel=1e-3)
    assert shifts[6 * 64 + 17] == pytest.approx(shifts[6 * 64], abs=1e-9)


@pytest.mark.parametrize("first, second", [(+1.5, -1.0), (-1.0, +1.5)])
def test_two_unequal_units_give_the_inl_at_the_right_codes(binary, tmp_path, first, second):
    weights = np.ones(63)
    weights[10] += first / 100
    weights[40] += second / 100
    errors = write_errors(tmp_path / "errors.txt", weights)
    p_msb, n_msb = read_errors(errors)

    codes = np.arange(CODES)
    expected = inl_lsb(codes, [settled(code, p_msb, n_msb) for code in codes], LSB_VOLTS)
    result = run_inl(Run(params=str(PARAMS), dwa=False, errors=str(errors)), binary)
    assert np.max(np.abs(result.inl - expected)) < 3e-3

    worst = int(np.argmax(np.abs(expected)))
    assert result.worst_code // 64 == worst // 64
    assert result.worst_inl == pytest.approx(expected[worst], abs=3e-3)
    assert math.copysign(1, result.worst_inl) == math.copysign(1, first)


def test_file_errors_land_on_their_units(binary, tmp_path, short_schedule):
    p_weights = 1 + 0.001 * np.arange(63)
    n_weights = 1 - 0.002 * np.arange(63)
    errors = write_errors(tmp_path / "errors.txt", p_weights, n_weights)
    elements = tmp_path / "elements.txt"
    schedule, out = short_schedule
    subprocess.run(
        [str(binary), f"+params={PARAMS}", f"+errors={errors}", f"+schedule={schedule}", f"+out={out}",
         f"+elements={elements}"],
        check=True, capture_output=True,
    )
    names, values = read_elements(elements)
    p_msb, n_msb = read_errors(errors)
    assert np.array_equal(values[:63], p_msb)
    assert np.array_equal(values[129:192], n_msb)
    assert np.all(values[63:127] == UNIT) and np.all(values[192:256] == UNIT)
    assert values[127] == values[256] == SEGMENT
    assert values[128] == values[257] == 64 * UNIT


def test_n_side_errors_land_on_the_n_side(binary, tmp_path):
    weights = np.ones(63)
    weights[20] = 1.02
    errors = write_errors(tmp_path / "errors.txt", np.ones(63), weights)
    p_msb, n_msb = read_errors(errors)
    assert np.all(p_msb == UNIT)
    codes = [20 * 64, 21 * 64, 3000]
    outputs = settled_outputs(binary, codes, errors)
    for code, output in zip(codes, outputs):
        assert output == pytest.approx(settled(code, p_msb, n_msb), abs=1e-9)


def test_predict_from_a_capture(binary, tmp_path):
    errors = tmp_path / "errors.txt"
    printed = subprocess.run(
        [sys.executable, "-m", "kabdwa.testmode", str(ROOT / "tests" / "cases" / "named_errors.csv")],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    errors.write_text(printed.stdout)
    result = subprocess.run(
        [sys.executable, "-m", "kabdwa.model", "predict", str(errors), "--params", str(PARAMS), "--binary", str(binary)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len([line for line in lines if line.split()[0].isdigit()]) == CODES
    assert SEGMENT_NOTE in lines

    p_msb, n_msb = read_errors(errors)
    codes = np.arange(CODES)
    expected = inl_lsb(codes, [settled(code, p_msb, n_msb) for code in codes], LSB_VOLTS)
    figure = [line for line in lines if line.startswith("inl_dwa_off_lsb = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(np.max(np.abs(expected)), abs=3e-3)


# ------------------------------------------------------------------------------
# Drawn errors
# ------------------------------------------------------------------------------

MASK = (1 << 64) - 1


def splitmix_normals(seed, count):
    """Normals as the model draws them: splitmix64, Box-Muller, cosine branch."""
    state = seed

    def uniform():
        nonlocal state
        state = (state + 0x9E3779B97F4A7C15) & MASK
        mixed = state
        mixed = ((mixed ^ (mixed >> 30)) * 0xBF58476D1CE4E5B9) & MASK
        mixed = ((mixed ^ (mixed >> 27)) * 0x94D049BB133111EB) & MASK
        mixed ^= mixed >> 31
        return ((mixed >> 11) + 1) / 2**53

    normals = []
    for _ in range(count):
        radius = math.sqrt(-2 * math.log(uniform()))
        normals.append(radius * math.cos(2 * math.pi * uniform()))
    return np.array(normals)


def read_elements(path):
    names, values = [], []
    for line in path.read_text().splitlines():
        name, value = line.split()
        names.append(name)
        values.append(float(value))
    return names, np.array(values)


def element_names():
    names = []
    for side in "pn":
        names += [f"{side}_msb{i}" for i in range(63)] + [f"{side}_lsb{j}" for j in range(63)]
        names += [f"{side}_term", f"{side}_cs", f"{side}_cf"]
    return names


@pytest.fixture(scope="session")
def icarus_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    compiled = folder / "tb_dac_model.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_dac_model", "-o", str(compiled), str(ICARUS_BENCH), str(MODEL_SOURCE)],
        check=True, capture_output=True, text=True,
    )
    return compiled


def test_draws_follow_the_documented_order(binary, tmp_path, short_schedule):
    schedule, out = short_schedule
    elements = tmp_path / "elements.txt"
    subprocess.run(
        [str(binary), f"+params={PARAMS}", "+seed=7", "+sigma=0.005", f"+schedule={schedule}", f"+out={out}",
         f"+elements={elements}"],
        check=True, capture_output=True,
    )
    names, values = read_elements(elements)
    assert names == element_names()

    scale = 0.005 / 9.1e-4
    sigmas = np.array(([0.005] * 127 + [9.0e-4 * scale, 1.1e-4 * scale]) * 2)
    nominal = np.array(([UNIT] * 127 + [SEGMENT, 64 * UNIT]) * 2)
    expected = nominal * (1 + sigmas * splitmix_normals(7, len(names)))
    assert np.max(np.abs(values / expected - 1)) < 1e-14

    msb = np.concatenate([values[:63], values[129:192]]) / UNIT - 1
    assert 0.0035 < np.std(msb) < 0.0065


def test_icarus_and_verilator_draw_the_same(binary, icarus_bench, tmp_path, short_schedule):
    schedule, out = short_schedule
    verilated = tmp_path / "verilator.txt"
    interpreted = tmp_path / "icarus.txt"
    subprocess.run(
        [str(binary), f"+params={PARAMS}", "+seed=11", f"+schedule={schedule}", f"+out={out}", f"+elements={verilated}"],
        check=True, capture_output=True,
    )
    subprocess.run(
        ["vvp", "-n", str(icarus_bench), f"+params={PARAMS}", "+seed=11", f"+elements={interpreted}"],
        check=True, capture_output=True,
    )
    assert verilated.read_text() == interpreted.read_text()


def standby_rows(icarus_bench, params, *options):
    plusargs = [f"+params={params}", *options]
    result = subprocess.run(["vvp", "-n", str(icarus_bench), *plusargs], check=True, capture_output=True, text=True)
    rows = {"run": [], "standby": [], "released": []}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] in rows:
            rows[fields[0]].append((float(fields[1]), float(fields[2])))
    return rows


def test_standby_holds_the_outputs_at_vcm(icarus_bench):
    rows = standby_rows(icarus_bench, PARAMS)
    full_scale = 4095 * LSB_VOLTS
    runs = [p - n for p, n in rows["run"]]
    assert runs == pytest.approx([0.0, full_scale / 2, full_scale * 3 / 4, full_scale * 7 / 8], abs=1e-9)
    assert rows["standby"] and all(p == VCM and n == VCM for p, n in rows["standby"])
    released = [p - n for p, n in rows["released"]]
    assert released == pytest.approx([0.0, full_scale / 2, full_scale * 3 / 4], abs=1e-9)


def test_standby_leaves_cf_without_charge(icarus_bench, tmp_path):
    # With unequal sides and parasitics on the summing nodes, the first phases
    # after standby depend on Cf holding no charge (V_SUM' = V_OUT' = VCM).
    params = write_params(tmp_path / "non_ideal.params", NON_IDEAL)
    elements = tmp_path / "elements.txt"
    rows = standby_rows(icarus_bench, params, "+seed=4", "+sigma=0.02", f"+elements={elements}")
    parts = drawn_parts(elements)
    before = reference_outputs(NON_IDEAL, [(3, 4095, 0)], parts)
    after = reference_outputs(NON_IDEAL, [(2, 4095, 0)], parts, previous_sum=(NON_IDEAL["vcm"],) * 2)
    assert [p - n for p, n in rows["run"][1:]] == pytest.approx(list(before), abs=1e-9)
    assert [p - n for p, n in rows["released"][1:]] == pytest.approx(list(after), abs=1e-9)
    other = reference_outputs(NON_IDEAL, [(2, 4095, 0)], parts)
    assert np.max(np.abs(after - other)) > 1e-7


def test_dwa_shrinks_the_inl_at_half_a_percent(binary):
    on = run_inl(Run(params=str(PARAMS), dwa=True, seed=3, sigma=0.005), binary)
    off = run_inl(Run(params=str(PARAMS), dwa=False, seed=3, sigma=0.005), binary)
    assert abs(on.worst_inl) < abs(off.worst_inl) / 3


def test_seed_is_repeatable_and_seeds_differ(binary):
    first = run_inl(Run(params=str(PARAMS), dwa=False, seed=5), binary)
    again = run_inl(Run(params=str(PARAMS), dwa=False, seed=5), binary)
    other = run_inl(Run(params=str(PARAMS), dwa=False, seed=6), binary)
    assert np.array_equal(first.volts, again.volts)
    assert not np.array_equal(first.volts, other.volts)


# ------------------------------------------------------------------------------
# Refused parameter files
# ------------------------------------------------------------------------------

def params_lines():
    return PARAMS.read_text().splitlines()


def line_of(lines, name):
    return next(number for number, line in enumerate(lines, start=1) if line.split()[:1] == [name])


def edited_params(edit):
    lines = params_lines()
    edit(lines)
    return lines


def swap_lines(lines, first, second):
    a, b = line_of(lines, first) - 1, line_of(lines, second) - 1
    lines[a], lines[b] = lines[b], lines[a]


PARAMS_FAULTS = {
    "truncated": (lambda lines: lines.__delitem__(slice(line_of(lines, "sigma_s") - 1, None)), None, "file ends before 'sigma_s'"),
    "garbled": (lambda lines: lines.__setitem__(line_of(lines, "c_f") - 1, "c_f         3.2e-1x2"), "c_f", "garbled value"),
    "reordered": (lambda lines: swap_lines(lines, "c_top", "c_sum"), "c_sum", "'c_sum' found, 'c_top' expected"),
    "missing": (lambda lines: lines.__delitem__(line_of(lines, "vcmi") - 1), "c_msb", "'c_msb' found, 'vcmi' expected"),
    "repeated": (lambda lines: lines.insert(line_of(lines, "c_lsb"), "c_lsb 50e-15"), "c_term", "'c_lsb' repeated"),
    "unknown": (lambda lines: lines.insert(line_of(lines, "c_p") - 1, "c_bridge 1e-15"), "c_bridge", "unknown parameter 'c_bridge'"),
    "not positive": (lambda lines: lines.__setitem__(line_of(lines, "a_dc") - 1, "a_dc 0"), "a_dc", "a_dc must be positive"),
    "unit not positive": (lambda lines: lines.__setitem__(line_of(lines, "lsb17") - 1, "lsb17 0"), "lsb17", "lsb17 must be positive"),
    "truncated in the units": (lambda lines: lines.__delitem__(slice(line_of(lines, "lsb40") - 1, None)), None, "file ends before 'lsb40'"),
    "negative": (lambda lines: lines.__setitem__(line_of(lines, "c_p") - 1, "c_p -1e-15"), "c_p", "must not be negative"),
    "not a number": (lambda lines: lines.__setitem__(line_of(lines, "v_os") - 1, "v_os nan"), "v_os", "garbled value"),
    "not finite": (lambda lines: lines.__setitem__(line_of(lines, "a_dc") - 1, "a_dc 1e999"), "a_dc", "a_dc is not finite"),
    "extra field": (lambda lines: lines.__setitem__(line_of(lines, "vcm") - 1, "vcm 0.8 V"), "vcm", "3 fields found"),
}


@pytest.mark.parametrize("fault", sorted(PARAMS_FAULTS))
def test_bad_params_file_names_its_line(binary, tmp_path, short_schedule, fault):
    edit, marker, message = PARAMS_FAULTS[fault]
    lines = edited_params(edit)
    # the line named is that of the marker in the edited file, or the line
    # after the last for a file that ends early
    number = len(lines) + 1 if marker is None else line_of(lines, marker)
    if fault == "repeated":
        number = line_of(lines, "c_term") - 1
    path = tmp_path / "bad.params"
    path.write_text("\n".join(lines) + "\n")
    schedule, out = short_schedule
    text = fatal_message(binary, f"+params={path}", f"+schedule={schedule}", f"+out={out}")
    assert f"{path}, line {number}: " in text
    assert message in text


def test_missing_params_file_is_refused(binary, tmp_path, short_schedule):
    schedule, out = short_schedule
    text = fatal_message(binary, f"+params={tmp_path / 'none.params'}", f"+schedule={schedule}", f"+out={out}")
    assert "cannot open the parameter file" in text


# ------------------------------------------------------------------------------
# Refused error files
# ------------------------------------------------------------------------------

def nominal_error_lines():
    return error_lines((np.zeros(63), np.zeros(63)))


def error_text(lines, ending="\n"):
    return "\n".join(lines) + ending


ERROR_FAULTS = {
    "truncated": (lambda lines: error_text(lines[:70]), 71, "file ends before 'n7'"),
    "cut inside a line": (lambda lines: error_text(lines[:69] + ["n6 = +0.00"], ""), 70, "garbled line"),
    "garbled": (lambda lines: error_text(lines[:12] + ["p12 = +0.0x00 %"] + lines[13:]), 13, "garbled line"),
    "no percent sign": (lambda lines: error_text(lines[:30] + ["p30 = +0.0000"] + lines[31:]), 31, "garbled line"),
    "reordered": (lambda lines: error_text(lines[:3] + [lines[4], lines[3]] + lines[5:]), 4, "unit 'p4' found, 'p3' expected"),
    "duplicated": (lambda lines: error_text(lines[:64] + [lines[63]] + lines[64:]), 65, "unit 'n0' found, 'n1' expected"),
    "text after the units": (lambda lines: error_text(lines + ["p0 = +0.0000 %"]), 127, "text after the last unit"),
    "text after error_pct": (
        lambda lines: error_text(lines + ["error_pct = 0.01", "n0 = +0.0000 %"]), 128, "after the error_pct line"
    ),
    "no capacitor left": (lambda lines: error_text(lines[:8] + ["p8 = -100.0000 %"] + lines[9:]), 9, "out of range"),
}


@pytest.mark.parametrize("fault", sorted(ERROR_FAULTS))
def test_bad_errors_file_names_its_line(binary, tmp_path, short_schedule, fault):
    edit, number, message = ERROR_FAULTS[fault]
    path = tmp_path / "bad_errors.txt"
    path.write_text(edit(nominal_error_lines()))
    schedule, out = short_schedule
    text = fatal_message(binary, f"+params={PARAMS}", f"+errors={path}", f"+schedule={schedule}", f"+out={out}")
    assert f"{path}, line {number}: " in text
    assert message in text


def test_errors_file_with_error_pct_line_is_taken(binary, tmp_path):
    path = tmp_path / "errors.txt"
    path.write_text("\n".join(nominal_error_lines() + ["error_pct = 0.012345"]) + "\n")
    outputs = run_schedule(PARAMS, [(3, 4095, 0)], binary, errors=path)
    assert outputs[-1] == pytest.approx(4095 * LSB_VOLTS * 7 / 8, abs=1e-9)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_runner_refuses_short_and_non_finite_files(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{code} 0.0\n" for code in range(CODES - 1)))
    with pytest.raises(ModelError, match="4095 lines"):
        read_inl_file(short)

    lines = [f"{code} {code * LSB_VOLTS:.17e}" for code in range(CODES)]
    lines[300] = "300 nan"
    bad = tmp_path / "nan.txt"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="line 301"):
        read_inl_file(bad)


def test_runner_reports_a_failed_run(binary, tmp_path):
    bad = tmp_path / "bad.params"
    bad.write_text("vrefp 1.1\n")
    result = subprocess.run(
        [sys.executable, "-m", "kabdwa.model", "inl", str(bad), "--seeds", "1", "--binary", str(binary)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert f"{bad}, line 2: file ends before 'vrefn'" in result.stderr


def test_runner_prints_the_worst_seed_of_each_set(binary):
    result = subprocess.run(
        [sys.executable, "-m", "kabdwa.model", "inl", str(PARAMS), "--seeds", "3", "--jobs", "2", "--binary", str(binary)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert list(figures) == ["inl_lsb", "inl_dwa_off_lsb", "inl_0p5_lsb", "inl_0p5_dwa_off_lsb"]

    sets = {
        "inl_lsb": (True, None), "inl_dwa_off_lsb": (False, None),
        "inl_0p5_lsb": (True, 0.005), "inl_0p5_dwa_off_lsb": (False, 0.005),
    }
    for name, (dwa, sigma) in sets.items():
        seeds = [run_inl(Run(params=str(PARAMS), dwa=dwa, seed=seed, sigma=sigma), binary) for seed in (1, 2, 3)]
        worst = max(seeds, key=lambda seed: abs(seed.worst_inl))
        assert float(figures[name]) == pytest.approx(abs(worst.worst_inl), abs=1e-6)
        readable = next(line for line in lines if line.startswith(f"{name}: "))
        assert f"at code {worst.worst_code}, seed {worst.run.seed} of 1 to 3" in readable
    assert float(figures["inl_0p5_lsb"]) < float(figures["inl_0p5_dwa_off_lsb"])
