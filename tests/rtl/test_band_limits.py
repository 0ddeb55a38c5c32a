# ============================================================================
# test_band_limits.py  Band count ranges and table checks
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "rtl"))

from band_limits import (  # noqa: E402
    TableError,
    count_range,
    header,
    main,
    provisional_table,
    read_table,
)

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_band_15_at_16():
    # 128 * 3.22 / 4 * 0.95 = 97.9 and 128 * 4.62875 / 4 * 1.05 = 155.5
    assert count_range(3.22, 4.62875, 16) == (97, 156)


def test_range_scales_with_ratio():
    low_12, high_12 = count_range(3.0, 4.0, 12)
    low_18, high_18 = count_range(3.0, 4.0, 18)
    assert low_12 > low_18 and high_12 > high_18
    assert (low_12, high_12) == (121, 180)
    assert (low_18, high_18) == (81, 120)


def test_header_row_order():
    ranges = read_table(provisional_table())
    text = header(ranges, "rtl/band_table.txt")
    row = re.search(r"5'd15:\s+row = \{([^}]*)\}", text).group(1)
    values = [int(field.split("'d")[1]) for field in row.split(",")]
    expected = []
    for ratio in (18, 16, 14, 12):
        low, high = count_range(*ranges[15], ratio)
        expected += [high, low]
    assert values == expected
    assert values[2:4] == [156, 97]


def test_committed_header_matches_table():
    ranges = read_table((ROOT / "rtl" / "band_table.txt").read_text())
    assert (ROOT / "rtl" / "band_limits.svh").read_text() == header(ranges, "rtl/band_table.txt")


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

def test_missing_bands_fail():
    with pytest.raises(TableError, match="bands missing"):
        read_table((CASES / "band_table_short.txt").read_text())


def test_garbled_line_fails():
    with pytest.raises(TableError, match="line 9"):
        read_table((CASES / "band_table_garbled.txt").read_text())


def test_reversed_range_fails():
    lines = provisional_table().splitlines()
    lines = [line if not line.startswith("5 ") else "5  3.0  2.0" for line in lines]
    with pytest.raises(TableError, match="f_min <= f_max"):
        read_table("\n".join(lines))


def test_missing_table_fails(tmp_path):
    assert main(["header", "--table", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "out.svh")]) != 0
    assert not (tmp_path / "out.svh").exists()
