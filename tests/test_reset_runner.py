# ============================================================================
# test_reset_runner.py  Log parsing and failures of the reset test driver
# ============================================================================

import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "rtl"))

from run_reset_test import ResetTestError, main, parse_unknown_outputs  # noqa: E402

CASES = HERE / "cases"


def read_case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_log_gives_zero():
    assert parse_unknown_outputs(read_case("reset_test_clean.log")) == 0


def test_unknown_bits_are_counted():
    assert parse_unknown_outputs(read_case("reset_test_unknown.log")) == 3


# ----------------------------------------------------------------------------
# Bad logs
# ----------------------------------------------------------------------------

def test_missing_line_fails():
    with pytest.raises(ResetTestError, match="no unknown_outputs line"):
        parse_unknown_outputs(read_case("reset_test_missing.log"))


def test_garbled_line_fails():
    with pytest.raises(ResetTestError, match="garbled"):
        parse_unknown_outputs(read_case("reset_test_garbled.log"))


def test_two_lines_fail():
    with pytest.raises(ResetTestError, match="2 unknown_outputs lines"):
        parse_unknown_outputs(read_case("reset_test_twice.log"))


def test_empty_log_fails():
    with pytest.raises(ResetTestError):
        parse_unknown_outputs("")


# ----------------------------------------------------------------------------
# Missing tools
# ----------------------------------------------------------------------------

def test_missing_compiler_fails(tmp_path, capsys):
    assert main(["--dir", str(tmp_path), "--iverilog", str(tmp_path / "absent" / "iverilog")]) != 0
    assert "not found" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def test_logic_has_no_unknown_outputs(tmp_path, capsys):
    assert main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "unknown_outputs = 0"
