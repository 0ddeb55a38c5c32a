# ============================================================================
# test_blockdecks.py  Tests of the block deck figures
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockdecks  # noqa: E402
from bench_common import BenchError, render  # noqa: E402
from measure import MeasureError, Vectors  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def pump_case(text=None):
    return blockdecks.pump_figures(text or case("blockdecks_cp_good.log"), codes=[4, 5], codes_in_use=[4, 5])


# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
def test_pump_currents_known():
    figures = pump_case()
    assert figures["icp_up_a"] == pytest.approx([10.0e-6, 12.5e-6], rel=1e-9)
    assert figures["icp_dn_a"] == pytest.approx([10.0e-6, 12.4e-6], rel=1e-9)


def test_pump_mismatch_known():
    figures = pump_case()
    assert figures["mismatch_by_code"][4] == pytest.approx([1.0 / 19.5, 0.0, -0.4 / 18.2], rel=1e-9)
    assert figures["mismatch_by_code"][5] == pytest.approx([0.0, 0.2 / 24.9, -1.6 / 22.8], rel=1e-9)
    assert figures["pump_mismatch"] == pytest.approx(-1.6 / 22.8, rel=1e-9)
    assert figures["leak_a"] == pytest.approx(-4e-10, rel=1e-6, abs=0)


def test_pump_worst_in_the_earlier_code():
    text = case("blockdecks_cp_good.log").replace("iup_lo_c4 = 1E-05", "iup_lo_c4 = 1.2E-05")
    assert pump_case(text)["pump_mismatch"] == pytest.approx(2 * 2.5 / 21.5, rel=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.05, -0.07], -0.07),
    ([-0.07, 0.05], -0.07),
    ([0.08, -0.07], 0.08),
    ([-0.07, 0.08], 0.08),
])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert blockdecks.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        blockdecks.worst([])


def test_compliance_known():
    assert pump_case()["compliance_v"] == pytest.approx([0.14, 0.475], rel=1e-9)


def test_compliance_mirrored_sweep():
    volts = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
    ups = [30e-6, 30e-6, 30e-6, 30e-6, 30e-6, 25e-6]
    downs = [26e-6, 30e-6, 30e-6, 30e-6, 30e-6, 30e-6]
    assert blockdecks.compliance(volts, ups, downs) == pytest.approx([0.125, 0.56], rel=1e-9)


def test_compliance_open_ends_are_sweep_ends():
    volts = [0.1, 0.3, 0.5]
    flat = [30e-6] * 3
    assert blockdecks.compliance(volts, flat, flat) == [0.1, 0.5]


def test_compliance_needs_mid_window_inside():
    with pytest.raises(MeasureError):
        blockdecks.compliance([0.4, 0.5, 0.6], [1e-5] * 3, [1e-5] * 3)


def test_compliance_needs_increasing_voltage():
    with pytest.raises(MeasureError):
        blockdecks.compliance([0.1, 0.3, 0.2, 0.5], [1e-5] * 4, [1e-5] * 4)


@pytest.mark.parametrize("line", ["idn_hi_c5 = 1.18E-05", "sweep_dn_3 = 3E-05", "codes_done = 2"])
def test_pump_missing_figure_fails(line):
    text = case("blockdecks_cp_good.log").replace(line + "\n", "")
    with pytest.raises(MeasureError):
        pump_case(text)


@pytest.mark.parametrize("old, new", [
    ("iup_mid_c4 = 1E-05", "iup_mid_c4 = 1E-0X5"),
    ("iup_mid_c4 = 1E-05", "iup_mid_c4 1E-05"),
    ("sweep_v_2 = 0.3", "sweep_v_2 = 0.3 A"),
])
def test_pump_garbled_line_fails(old, new):
    text = case("blockdecks_cp_good.log").replace(old, new)
    assert text != case("blockdecks_cp_good.log")
    with pytest.raises(MeasureError):
        pump_case(text)


def test_pump_swapped_sign_fails():
    text = case("blockdecks_cp_good.log").replace("idn_lo_c4 = 9.5E-06", "idn_lo_c4 = -9.5E-06")
    with pytest.raises(MeasureError):
        pump_case(text)


def test_pump_unfinished_run_fails():
    text = case("blockdecks_cp_good.log").replace("codes_done = 2", "codes_done = 1")
    with pytest.raises(MeasureError):
        pump_case(text)


def unit_case(text=None):
    return blockdecks.pump_figures(text or case("blockdecks_cp_unit.log"), codes=[16, 17], codes_in_use=[16, 17],
                                   with_compliance=False)


def test_pump_unit_current_known():
    assert unit_case()["unit_a"] == pytest.approx(39.0e-6 / 16, rel=1e-9)


def test_pump_unit_current_only_with_its_code():
    assert "unit_a" not in pump_case()


@pytest.mark.parametrize("line", ["iup_mid_c16 = 4.0E-05", "idn_mid_c16 = 3.8E-05"])
def test_pump_unit_current_missing_fails(line):
    text = case("blockdecks_cp_unit.log").replace(line + "\n", "")
    with pytest.raises(MeasureError):
        unit_case(text)


@pytest.mark.parametrize("old, new", [
    ("iup_mid_c16 = 4.0E-05", "iup_mid_c16 = 4.0E-0S"),
    ("idn_mid_c16 = 3.8E-05", "idn_mid_c16 = nan"),
    ("idn_mid_c16 = 3.8E-05", "idn_mid_c16 = -3.8E-05"),
    ("iup_mid_c16 = 4.0E-05", "iup_mid_c16 = 0"),
])
def test_pump_unit_current_garbled_fails(old, new):
    text = case("blockdecks_cp_unit.log").replace(old, new)
    assert text != case("blockdecks_cp_unit.log")
    with pytest.raises(MeasureError):
        unit_case(text)


def test_pump_currents_runs_the_pair(monkeypatch):
    calls = []

    def fake_run(corner, name, deck, params):
        calls.append((deck, params))
        return None, case("blockdecks_cp_good.log")

    monkeypatch.setattr(blockdecks, "run_deck", fake_run)
    currents = blockdecks.pump_currents(None, [5])
    assert calls == [("cp.sp", {"code_first": 4, "code_last": 5, "compliance": 0, "sparse": 0})]
    assert currents == {5: pytest.approx((12.5e-6, 12.4e-6))}


def test_pump_currents_refuses_codes_out_of_range():
    with pytest.raises(BenchError):
        blockdecks.pump_currents(None, [32])


# ----------------------------------------------------------------------------
# PFD
# ----------------------------------------------------------------------------
def test_pfd_known():
    assert blockdecks.pfd_figures(case("blockdecks_pfd_good.log"))["pfd_reset_s"] == pytest.approx(45.587e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new", [
    ("pfd_reset_s = 4.5587E-11\n", ""),
    ("sim_end_s = 6E-09", "sim_end_s = 3E-09"),
    ("sim_stop_s = 6E-09\n", ""),
    ("pfd_reset_s = 4.5587E-11", "pfd_reset_s = -4.5587E-11"),
    ("pfd_reset_s = 4.5587E-11", "pfd_reset_s = 4.5587E-11 ps"),
])
def test_pfd_bad_log_fails(old, new):
    text = case("blockdecks_pfd_good.log").replace(old, new)
    assert text != case("blockdecks_pfd_good.log")
    with pytest.raises(MeasureError):
        blockdecks.pfd_figures(text)


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------
PERIOD = 1.25e-10
RESET = 3e-9
STOP = 1.3125e-8


def div_data(periods, first=1.2, stop=STOP, step=1e-12):
    """A div wave rising first input cycles after reset and then after each
    of the periods in input cycles, high for 8 cycles, as read_wrdata gives."""
    rises = RESET + PERIOD * (first + np.concatenate([[0.0], np.cumsum(periods)]))
    pairs = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + 8 * PERIOD
        pairs += [(rise - 5e-12, 0.0), (rise + 5e-12, 0.665), (fall, 0.665), (fall + 1e-11, 0.0)]
    times, levels = zip(*pairs)
    time = np.arange(0.0, stop + 0.5 * step, step)
    return Vectors(time=time, **{"v(div)": np.interp(time, times, levels)})


def test_divider_good_divides():
    assert blockdecks.divides(case("blockdecks_divider_good.log"), div_data([18, 18, 18, 18])) is True


def test_divider_reads_only_the_first_periods():
    data = div_data([18, 18, 18, 18, 17], first=0.5)
    assert blockdecks.divides(case("blockdecks_divider_good.log"), data) is True


@pytest.mark.parametrize("periods", [[17, 18, 18, 18], [18, 18, 18, 19], [9] * 8, [17.7, 18, 18, 18]])
def test_divider_wrong_periods_do_not_divide(periods):
    assert blockdecks.divides(case("blockdecks_divider_good.log"), div_data(periods)) is False


@pytest.mark.parametrize("periods", [[22.93, 22, 22], [36, 36], []])
def test_divider_missing_edges_do_not_divide(periods):
    # At ss with cwire at 0.30 fF the 16 GHz probe gave four edges, 22.93,
    # 22 and 22 input cycles apart, and no fifth before the end of the run.
    assert blockdecks.divides(case("blockdecks_divider_good.log"), div_data(periods)) is False


def test_divider_reads_the_period_from_the_log():
    text = case("blockdecks_divider_good.log").replace("div_period_s = 1.25E-10", "div_period_s = 2.5E-10")
    assert blockdecks.divides(text, div_data([18, 18, 18, 18])) is False


def test_divider_counts_edges_after_reset_only():
    data = div_data([18, 18, 18, 18], first=-20)
    assert blockdecks.divides(case("blockdecks_divider_good.log"), data) is False


@pytest.mark.parametrize("old, new", [
    ("div_period_s = 1.25E-10\n", ""),
    ("div_period_s = 1.25E-10", "div_period_s = nan"),
    ("div_period_s = 1.25E-10", "div_period_s = -1.25E-10"),
    ("div_level_v = 0.3325\n", ""),
    ("div_reset_s = 3E-09\n", ""),
    ("div_expected = 18", "div_expected = 16"),
    ("sim_end_s = 1.3125E-08", "sim_end_s = 1.0E-08"),
    ("sim_stop_s = 1.3125E-08\n", ""),
])
def test_divider_bad_log_fails(old, new):
    text = case("blockdecks_divider_good.log").replace(old, new)
    assert text != case("blockdecks_divider_good.log")
    with pytest.raises(MeasureError):
        blockdecks.divides(text, div_data([18, 18, 18, 18]))


def test_divider_bad_data_fails():
    text = case("blockdecks_divider_good.log")
    with pytest.raises(MeasureError):
        blockdecks.divides(text, div_data([18, 18, 18, 18], stop=1.0e-8))
    with pytest.raises(MeasureError):
        blockdecks.divides(text, Vectors(time=div_data([18])["time"]))
    garbled = div_data([18, 18, 18, 18])
    garbled["v(div)"][100] = np.nan
    with pytest.raises(MeasureError):
        blockdecks.divides(text, garbled)


# ----------------------------------------------------------------------------
# Divider runs through a stand-in for ngspice
# ----------------------------------------------------------------------------
class FolderCorner:
    def __init__(self, work):
        self.work = work

    def folder(self, name):
        path = self.work / name
        path.mkdir(parents=True, exist_ok=True)
        return path


def stand_in(tmp_path, monkeypatch, case):
    """Put a stand-in for ngspice that runs tests/cases/CASE first on PATH."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{CASES / case}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return FolderCorner(tmp_path / "runs")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    return stand_in(tmp_path, monkeypatch, "divider_ngspice.py")


def test_divider_search_goes_on_past_missing_edges(fake_ngspice):
    figures = blockdecks.divider(fake_ngspice)
    assert 9.5e9 < figures["divider_max_hz"] <= 10e9
    assert figures["divider_capped"] == 0
    assert figures["divider_runs"] == 2 + blockdecks.DIVIDER_STEPS


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: counter",
    "Error: measure  t_r5  when(WHEN) : out of interval",
    "doAnalyses: TRAN:  Timestep too small",
])
def test_divider_other_errors_still_fail(fake_ngspice, monkeypatch, line):
    monkeypatch.setenv("FAKE_NGSPICE_LINE", line)
    with pytest.raises(MeasureError, match="divider.sp"):
        blockdecks.divider(fake_ngspice)


# ----------------------------------------------------------------------------
# Pump runs through a stand-in for ngspice
# ----------------------------------------------------------------------------
@pytest.fixture
def fake_cp(tmp_path, monkeypatch):
    for name in ("FAKE_CP_KLU_UNSOLVED", "FAKE_CP_SPARSE_UNSOLVED", "FAKE_CP_STAY_KLU"):
        monkeypatch.delenv(name, raising=False)
    return stand_in(tmp_path, monkeypatch, "cp_ngspice.py")


def runs_made(corner):
    return sorted(path.name for path in corner.work.iterdir())


def test_pump_under_klu_alone(fake_cp):
    figures = blockdecks.pump(fake_cp)
    assert runs_made(fake_cp) == ["pump"]
    assert figures["icp_up_a"][6] == pytest.approx(7e-6, rel=1e-6)
    assert figures["mismatch_by_code"][6][1] == pytest.approx(-2 * 0.006 / 2.006, rel=1e-5)
    assert figures["pump_mismatch"] == pytest.approx(-2 * 0.031 / 2.031, rel=1e-5)
    assert figures["compliance_v"] == [0.1, 0.5]


def test_unsolved_pair_goes_to_sparse(fake_cp, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "6")
    figures = blockdecks.pump(fake_cp)
    assert runs_made(fake_cp) == ["pump", "pump_c0_5", "pump_c8", "pump_sparse_c6"]
    assert ".param sparse=1" in (fake_cp.work / "pump_sparse_c6" / "cp.sp").read_text()
    assert ".param sparse=0" in (fake_cp.work / "pump_c8" / "cp.sp").read_text()
    assert figures["icp_up_a"] == pytest.approx([(code + 1) * 1e-6 for code in range(32)], rel=1e-6)
    assert figures["mismatch_by_code"][7][0] == pytest.approx(-2 * 0.007 / 2.007, rel=1e-5)
    assert figures["compliance_v"] == [0.1, 0.5]
    assert "codes 6 and 7 of pump were solved under Sparse" in capsys.readouterr().out


@pytest.mark.parametrize("unsolved, runs", [
    ("4", ["mismatch_sparse_c4", "mismatch_c6", "mismatch"]),
    ("6", ["mismatch", "mismatch_c4_5", "mismatch_sparse_c6"]),
    ("4,6", ["mismatch", "mismatch_c6", "mismatch_sparse_c4", "mismatch_sparse_c6"]),
])
def test_unsolved_pairs_of_a_short_run(fake_cp, monkeypatch, unsolved, runs):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", unsolved)
    params = {"code_first": 4, "code_last": 7, "compliance": 0}
    table = blockdecks.pump_figures(blockdecks.run_pump(fake_cp, "mismatch", params), codes=range(4, 8),
                                    codes_in_use=range(4, 8), with_compliance=False)["mismatch_by_code"]
    assert runs_made(fake_cp) == sorted(runs)
    assert table[4][2] == pytest.approx(-2 * 0.004 / 2.004, rel=1e-5)
    assert table[7][2] == pytest.approx(-2 * 0.007 / 2.007, rel=1e-5)


def test_last_pair_unsolved_keeps_the_compliance_sweep(fake_cp, monkeypatch):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "30")
    figures = blockdecks.pump(fake_cp)
    assert runs_made(fake_cp) == ["pump", "pump_c0_29", "pump_c32", "pump_sparse_c30"]
    assert figures["icp_dn_a"][31] == pytest.approx(32e-6 * 1.031, rel=1e-6)
    assert figures["compliance_v"] == [0.1, 0.5]


def test_pair_unsolved_under_both_solvers_fails(fake_cp, monkeypatch):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "6")
    monkeypatch.setenv("FAKE_CP_SPARSE_UNSOLVED", "6")
    with pytest.raises(MeasureError, match="codes 6 and 7 found no solution under KLU or Sparse"):
        blockdecks.pump(fake_cp)


def test_sparse_run_left_at_klu_fails(fake_cp, monkeypatch):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "6")
    monkeypatch.setenv("FAKE_CP_STAY_KLU", "1")
    with pytest.raises(MeasureError, match="did not run under Sparse"):
        blockdecks.pump(fake_cp)


def test_other_pump_failure_is_not_run_again(fake_cp, monkeypatch):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "6")
    log = fake_cp.work / "pump" / "cp.sp.log"

    def failing(corner, name, deck, params):
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("cp: compliance sweep solved at fewer than three points\n")
        raise MeasureError("cp.sp: ngspice exit code 1")

    monkeypatch.setattr(blockdecks, "run_deck", failing)
    with pytest.raises(MeasureError, match="exit code 1"):
        blockdecks.pump(fake_cp)
    assert runs_made(fake_cp) == ["pump"]


def test_garbled_joined_pump_log_fails(fake_cp, monkeypatch):
    monkeypatch.setenv("FAKE_CP_KLU_UNSOLVED", "6")
    real = blockdecks.run_deck

    def garbling(corner, name, deck, params):
        folder, log = real(corner, name, deck, params)
        return folder, log.replace("codes_done = 2", "codes_done = two")

    monkeypatch.setattr(blockdecks, "run_deck", garbling)
    with pytest.raises(MeasureError, match="codes_done"):
        blockdecks.pump(fake_cp)


def test_search_finds_threshold():
    threshold = 6.3e9
    probes = []

    def check(frequency):
        probes.append(frequency)
        return frequency <= threshold

    frequency, runs, capped = blockdecks.search(check)
    step = (blockdecks.DIVIDER_HIGH - blockdecks.DIVIDER_LOW) / 2 ** blockdecks.DIVIDER_STEPS
    assert threshold - step < frequency <= threshold
    assert runs == len(probes) == 2 + blockdecks.DIVIDER_STEPS
    assert not capped


def test_search_capped_at_top():
    assert blockdecks.search(lambda frequency: True) == (blockdecks.DIVIDER_HIGH, 1, True)


def test_search_fails_at_bottom():
    with pytest.raises(BenchError):
        blockdecks.search(lambda frequency: False)


# ----------------------------------------------------------------------------
# Ring buffer and decks
# ----------------------------------------------------------------------------
def test_d2s_known():
    figures = blockdecks.d2s_figures(case("blockdecks_d2s_good.log"))
    assert figures["d2s_delay_s"] == pytest.approx(40.432e-12, rel=1e-6, abs=0)
    assert figures["d2s_duty"] == pytest.approx(0.492796)


def test_d2s_wrong_ratio_fails():
    text = case("blockdecks_d2s_good.log").replace("d2s_ratio = 1", "d2s_ratio = 2")
    with pytest.raises(MeasureError):
        blockdecks.d2s_figures(text)


@pytest.mark.parametrize("deck, params", [
    ("cp.sp", {"code_first": 0, "code_last": 31, "compliance": 1, "sparse": 0}),
    ("pfd.sp", {"t_step": "2p"}),
    ("divider.sp", {"fin_ghz": 5.0, "l3": 1, "l2": 0, "l1": 0, "l0": 1, "t_step": "2p"}),
    ("d2s.sp", {"fin_ghz": 4.0, "v_cm": 0.35, "v_pp": 0.3}),
])
def test_decks_take_the_bench_parameters(deck, params):
    text = render(deck, params)
    for name, value in params.items():
        assert f".param {name}={value}" in text
