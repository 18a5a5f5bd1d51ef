# ------------------------------------------------------------------------------
# test_capture.py  -  capture reader acceptance and refusal
# ------------------------------------------------------------------------------

import pytest

from kabdwa.capture import CaptureError, read_capture
from tools import make_cases

REFUSED = [
    ("bad_truncated_row.csv",    44,  "cut short"),
    ("bad_no_closing_line.csv",  129, "without the closing line"),
    ("bad_count.csv",            129, "counts 126 rows, 127 read"),
    ("bad_garbled_number.csv",   23,  "garbled number"),
    ("bad_unknown_unit.csv",     66,  "unknown unit 'n63'"),
    ("bad_missing_unit.csv",     128, "missing before the closing line: n17"),
    ("bad_at_baseline.csv",      12,  "unit p9 gives no charge"),
    ("bad_n_below_baseline.csv", 96,  "unit n30 gives no charge"),
    ("bad_header.csv",           1,   "header 'unit,vout' found"),
    ("bad_empty.csv",            1,   "empty file"),
    ("bad_blank_line.csv",       51,  "blank line"),
    ("bad_after_closing.csv",    130, "after the closing line"),
]


@pytest.mark.parametrize("name, line, reason", REFUSED)
def test_refused_capture_names_file_and_line(cases, name, line, reason):
    with pytest.raises(CaptureError) as refusal:
        read_capture(cases / name)
    message = str(refusal.value)
    assert name in message
    assert f"line {line}: " in message
    assert reason in message
    assert refusal.value.line == line


def test_missing_file_is_refused(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(CaptureError, match="absent.csv"):
        read_capture(path)


def test_repeated_rows_are_averaged(cases, tmp_path):
    text = (cases / "named_errors.csv").read_text()
    text = text.replace("p0,", "p0,2.0e-03\np0,", 1).replace("end,127", "end,128")
    path = tmp_path / "repeated.csv"
    path.write_text(text)

    capture = read_capture(path)
    single = read_capture(cases / "named_errors.csv")
    assert capture.counts["p0"] == 2
    assert capture.means["p0"] == pytest.approx((2.0e-3 + single.means["p0"]) / 2, abs=1e-12)


def test_closing_line_may_lack_newline(cases, tmp_path):
    path = tmp_path / "no_final_newline.csv"
    path.write_text((cases / "named_errors.csv").read_text().rstrip("\n"))
    assert read_capture(path).counts["n62"] == 1


def test_both_sides_read_above_the_baseline(cases):
    # An N unit charged to VREFN lowers OUTN, so OUTP - OUTN rises as for a P unit.
    capture = read_capture(cases / "named_errors.csv")
    assert capture.means["n0"] > capture.means["base"]
    assert capture.means["p0"] > capture.means["base"]
    assert capture.reading("n0") > 0.0


def test_committed_cases_match_generator(cases):
    for name, text in make_cases.committed_cases().items():
        assert (cases / name).read_bytes() == text.encode(), f"{name} is stale, rerun tools/make_cases.py"
