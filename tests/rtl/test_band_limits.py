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
    measured_table,
    read_corner,
    read_table,
    rejection_misses,
)

CASES = ROOT / "tests" / "cases"
RING_TABLES = ROOT / "rtl" / "ring_tables"


def committed_corners():
    return {path.stem: path.read_text() for path in sorted(RING_TABLES.glob("*.txt"))}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_band_15_at_16():
    # 128 * 3.22 / 4 * 0.90 = 92.7 and 128 * 4.62875 / 4 * 1.10 = 162.9
    assert count_range(3.22, 4.62875, 16) == (92, 163)


def test_range_scales_with_ratio():
    low_12, high_12 = count_range(3.0, 4.0, 12)
    low_18, high_18 = count_range(3.0, 4.0, 18)
    assert low_12 > low_18 and high_12 > high_18
    assert (low_12, high_12) == (115, 188)
    assert (low_18, high_18) == (76, 126)


def test_header_row_order():
    ranges = read_table(measured_table(committed_corners()))
    text = header(ranges, "rtl/band_table.txt")
    row = re.search(r"5'd15:\s+row = \{([^}]*)\}", text).group(1)
    values = [int(field.split("'d")[1]) for field in row.split(",")]
    expected = []
    for ratio in (18, 16, 14, 12):
        low, high = count_range(*ranges[15], ratio)
        expected += [high, low]
    assert values == expected


def test_committed_ranges_reject_half_double_and_dead_rings():
    ranges = read_table((ROOT / "rtl" / "band_table.txt").read_text())
    typical = read_corner((RING_TABLES / "tt.txt").read_text(), "tt")
    assert rejection_misses(ranges, typical) == []


def test_range_that_takes_a_half_ring_is_a_miss():
    typical = {band: 2.0 + 0.1 * band for band in range(32)}
    wide = {band: (0.5 * value, value) for band, value in typical.items()}
    misses = rejection_misses(wide, typical)
    assert any("0.5 times" in miss for miss in misses)
    assert not any("2.0 times" in miss for miss in misses)
    narrow = {band: (value, value) for band, value in typical.items()}
    assert rejection_misses(narrow, typical) == []


def test_range_that_takes_a_double_ring_is_a_miss():
    typical = {band: 2.0 + 0.1 * band for band in range(32)}
    wide = {band: (value, 2.0 * value) for band, value in typical.items()}
    misses = rejection_misses(wide, typical)
    assert any("2.0 times" in miss for miss in misses)
    assert not any("0.5 times" in miss for miss in misses)


def test_header_fails_when_the_ranges_take_a_half_ring(tmp_path):
    lines = ["band f_min f_max"] + [f"{band} 1.0 6.0" for band in range(32)]
    (tmp_path / "wide.txt").write_text("\n".join(lines) + "\n")
    out = tmp_path / "out.svh"
    assert main(["header", "--table", str(tmp_path / "wide.txt"), "--out", str(out)]) != 0
    assert not out.exists()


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
    lines = measured_table(committed_corners()).splitlines()
    lines = [line if not line.startswith("5 ") else "5  3.0  2.0" for line in lines]
    with pytest.raises(TableError, match="f_min <= f_max"):
        read_table("\n".join(lines))


def test_missing_table_fails(tmp_path):
    assert main(["header", "--table", str(tmp_path / "absent.txt"), "--out", str(tmp_path / "out.svh")]) != 0
    assert not (tmp_path / "out.svh").exists()


# ----------------------------------------------------------------------------
# Table from the corners
# ----------------------------------------------------------------------------

def corner_text(frequencies):
    return "band f_ghz\n" + "".join(f"{band} {value}\n" for band, value in enumerate(frequencies))


def test_measured_table_takes_least_and_greatest_in_both_orders():
    slow = [2.0 + 0.1 * band for band in range(32)]
    fast = [2.5 + 0.1 * band for band in range(32)]
    for corners in ({"ss": corner_text(slow), "ff": corner_text(fast)},
                    {"ff": corner_text(fast), "ss": corner_text(slow)}):
        ranges = read_table(measured_table(corners))
        assert ranges[0] == pytest.approx((2.0, 2.5))
        assert ranges[31] == pytest.approx((5.1, 5.6))


def test_committed_table_matches_ring_tables():
    assert (ROOT / "rtl" / "band_table.txt").read_text() == measured_table(committed_corners())


@pytest.mark.parametrize("text", ["band f_ghz\n0 2.0\n", "band f_ghz\n" + "".join(f"{b} x\n" for b in range(32)), ""])
def test_bad_corner_table_fails(text):
    with pytest.raises(TableError):
        measured_table({"tt": text})
