# ------------------------------------------------------------------------------
# conftest.py  -  shared capture fixtures
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from kabdwa.testmode import element_errors
from tools import make_cases

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def noisy_errors(tmp_path_factory):
    """Errors extracted from noisy captures, by rows a unit.

    The noisy captures are written at test time, because the one with
    4000 rows a unit is about 10 MB.
    """
    folder = tmp_path_factory.mktemp("noisy")
    extracted = {}

    def errors(rows_per_unit):
        if rows_per_unit not in extracted:
            path = folder / f"noisy_{rows_per_unit}.csv"
            path.write_text(make_cases.noisy_capture_text(rows_per_unit))
            extracted[rows_per_unit] = element_errors(path)
        return extracted[rows_per_unit]

    return errors
