# ============================================================================
# test_model_rows.py  Model rows over the ratios and the typical set
# ============================================================================

import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_fit  # noqa: E402
from bench_common import BenchError  # noqa: E402
from model import run_model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RELOCK_S = 0.734e-6


# ----------------------------------------------------------------------------
# Rows over the ratios
# ----------------------------------------------------------------------------
def loops(bandwidths_mhz, margins_deg):
    return {ratio: (bandwidth * 1e6, margin)
            for ratio, bandwidth, margin in zip(model_fit.RATIOS, bandwidths_mhz, margins_deg)}


def test_rows_known_answer():
    rows = model_fit.row_figures(loops([9.1, 8.4, 10.2, 9.6], [59.3, 61.0, 58.8, 60.4]), RELOCK_S)
    assert rows["bandwidth_min_mhz"] == pytest.approx(8.4, rel=1e-12)
    assert rows["bandwidth_max_mhz"] == pytest.approx(10.2, rel=1e-12)
    assert rows["phase_margin_deg"] == pytest.approx(58.8, rel=1e-12)
    assert rows["relock_us"] == pytest.approx(0.734, rel=1e-12)
    assert set(rows) == {"bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg", "relock_us"}


# The rising order puts the widest loop at N = 18 and the falling order the
# narrowest loop and the least margin there.
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_rows_pick_the_worst_in_both_orders(order):
    bandwidths = [8.0, 9.0, 10.0, 11.0][::order]
    margins = [56.0, 58.0, 60.0, 62.0][::order]
    rows = model_fit.row_figures(loops(bandwidths, margins), RELOCK_S)
    assert rows["bandwidth_min_mhz"] == pytest.approx(8.0, rel=1e-12)
    assert rows["bandwidth_max_mhz"] == pytest.approx(11.0, rel=1e-12)
    assert rows["phase_margin_deg"] == pytest.approx(56.0, rel=1e-12)


@pytest.mark.parametrize("ratio", [12, 14, 16, 18])
def test_missing_ratio_fails(ratio):
    figures = loops([9.1, 8.4, 10.2, 9.6], [59.3, 61.0, 58.8, 60.4])
    del figures[ratio]
    with pytest.raises(BenchError, match=rf"lack N = \[{ratio}\]"):
        model_fit.row_figures(figures, RELOCK_S)


def test_unknown_ratio_fails():
    figures = loops([9.1, 8.4, 10.2, 9.6], [59.3, 61.0, 58.8, 60.4]) | {15: (9.0e6, 60.0)}
    with pytest.raises(BenchError, match="15"):
        model_fit.row_figures(figures, RELOCK_S)


@pytest.mark.parametrize("figure", [(math.nan, 60.0), (-9.0e6, 60.0), (0.0, 60.0), (9.0e6, math.inf),
                                    (9.0e6,), ("9 MHz", 60.0), None])
def test_garbled_loop_figures_fail(figure):
    figures = loops([9.1, 8.4, 10.2, 9.6], [59.3, 61.0, 58.8, 60.4])
    figures[16] = figure
    with pytest.raises(BenchError, match="N = 16"):
        model_fit.row_figures(figures, RELOCK_S)


@pytest.mark.parametrize("relock_s", [0.0, -1.0, math.nan, math.inf, None, "0.734e-6"])
def test_bad_relock_fails(relock_s):
    with pytest.raises(BenchError, match="relock"):
        model_fit.row_figures(loops([9.1, 8.4, 10.2, 9.6], [59.3, 61.0, 58.8, 60.4]), relock_s)


# ----------------------------------------------------------------------------
# Typical set against a fit
# ----------------------------------------------------------------------------
def committed():
    return model_fit.committed_parameters()


def changed(params, key, *index, factor=1.0, value=None):
    params = copy.deepcopy(params)
    holder = params
    path = (key,) + index
    for step in path[:-1]:
        holder = holder[step]
    holder[path[-1]] = holder[path[-1]] * factor if value is None else value
    return params


def test_committed_set_agrees_with_itself():
    params = committed()
    assert set(run_model.KEYS) <= set(params)
    fit = {key: params[key] for key in run_model.KEYS}
    assert model_fit.typical_difference(fit, params) == (0.0, None)


def test_difference_known_answer():
    params = committed()
    fit = changed(params, "freq_hz", 16, 2, factor=1 + 2e-4)
    difference, where = model_fit.typical_difference(fit, params)
    assert difference == pytest.approx(2e-4 / (1 + 2e-4), rel=1e-9)
    assert where == "freq_hz[16][2]"


def test_pump_mismatch_is_a_plain_difference():
    params = committed()
    fit = changed(params, "pump_mismatch", value=params["pump_mismatch"] + 4e-4)
    difference, where = model_fit.typical_difference(fit, params)
    assert difference == pytest.approx(4e-4, rel=1e-9)
    assert where == "pump_mismatch"


@pytest.mark.parametrize("swap", [False, True], ids=["ring_larger", "pump_larger"])
def test_largest_difference_in_both_orders(swap):
    ring, pump = (6e-4, 3e-4) if not swap else (3e-4, 6e-4)
    params = committed()
    fit = changed(params, "freq_hz", 3, 1, factor=1 + ring)
    fit = changed(fit, "icp_up_a", 20, factor=1 + pump)
    difference, where = model_fit.typical_difference(fit, params)
    assert difference == pytest.approx(6e-4 / (1 + 6e-4), rel=1e-9)
    assert where == ("icp_up_a[20]" if swap else "freq_hz[3][1]")


@pytest.mark.parametrize("label", [("freq_hz", 16, 2), ("freq_hz", 0, 0), ("freq_hz", 31, 4), ("icp_up_a", 16),
                                   ("icp_dn_a", 30), ("pfd_reset_s",), ("r_ohm",), ("c1_f",), ("c2_f",),
                                   ("force_r_ohm",), ("compliance_v", 0), ("divider_max_hz",), ("leak_a",),
                                   ("vdd",)])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(label, factor, tmp_path):
    params = committed()
    fit = changed(params, *label, factor=factor)
    difference, _ = model_fit.typical_difference(fit, params)
    assert difference == pytest.approx(0.5, rel=1e-9)

    path = tmp_path / "params_typical.json"
    path.write_text(json.dumps(params))
    figures, _, failure = model_fit.typical_report(fit, path)
    assert figures["typical_set_diff_pct"] == pytest.approx(50.0, rel=1e-9)
    assert failure is not None and "make model-params" in failure


def test_run_scatter_passes(tmp_path):
    params = committed()
    fit = copy.deepcopy(params)
    for band, row in enumerate(fit["freq_hz"]):
        fit["freq_hz"][band] = [value * (1 + (1e-4 if band % 2 else -1e-4)) for value in row]
    path = tmp_path / "params_typical.json"
    path.write_text(json.dumps(params))
    figures, lines, failure = model_fit.typical_report(fit, path)
    assert figures["typical_set_diff_pct"] == pytest.approx(0.01, rel=1e-3)
    assert failure is None
    assert "tt only" in lines[0]


def test_refit_prints_and_does_not_judge(tmp_path):
    params = committed()
    path = tmp_path / "params_typical.json"
    path.write_text(json.dumps(params))
    figures, lines, failure = model_fit.typical_report(changed(params, "r_ohm", factor=2.0), path, refit=True)
    assert figures["typical_set_diff_pct"] == pytest.approx(50.0, rel=1e-9)
    assert failure is None
    assert "--refit" in lines[-1]


@pytest.mark.parametrize("key", ["r_ohm", "freq_hz", "icp_dn_a", "pump_mismatch", "corner"])
@pytest.mark.parametrize("side", ["fit", "committed set"])
def test_missing_parameter_fails(key, side):
    params = committed()
    other = copy.deepcopy(params)
    del other[key]
    fit, reference = (other, params) if side == "fit" else (params, other)
    with pytest.raises(BenchError, match=rf"the {side} lacks {key}"):
        model_fit.typical_difference(fit, reference)


@pytest.mark.parametrize("garble", [
    lambda p: p["freq_hz"][7].pop(),
    lambda p: p["freq_hz"].pop(),
    lambda p: p["icp_up_a"].append(8.0e-5),
    lambda p: p["icp_dn_a"].__setitem__(16, "4.0e-5"),
    lambda p: p.__setitem__("pfd_reset_s", math.nan),
    lambda p: p.__setitem__("leak_a", True),
    lambda p: p.__setitem__("r_ohm", None),
    lambda p: p.__setitem__("vctrl_v", 0.35),
    lambda p: p.__setitem__("corner", "ss"),
], ids=["short_row", "short_table", "long_pump", "text_current", "nan_reset", "bool_leak", "no_resistor",
        "scalar_voltages", "other_corner"])
@pytest.mark.parametrize("side", ["fit", "committed"])
def test_garbled_parameter_fails(garble, side):
    params = committed()
    other = copy.deepcopy(params)
    garble(other)
    fit, reference = (other, params) if side == "fit" else (params, other)
    with pytest.raises(BenchError):
        model_fit.typical_difference(fit, reference)


@pytest.mark.parametrize("reference", [[], "tt", None])
def test_set_that_is_not_a_mapping_fails(reference):
    with pytest.raises(BenchError, match="not a parameter set"):
        model_fit.typical_difference(committed(), reference)


def test_garbled_committed_file_fails():
    with pytest.raises(BenchError, match="params_typical_garbled.json"):
        model_fit.committed_parameters(CASES / "params_typical_garbled.json")
    with pytest.raises(BenchError):
        model_fit.typical_report(committed(), CASES / "params_typical_garbled.json")


def test_missing_committed_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_fit.typical_report(committed(), tmp_path / "absent.json")


def test_refit_goes_past_an_unreadable_set():
    figures, lines, failure = model_fit.typical_report(committed(), CASES / "params_typical_garbled.json",
                                                       refit=True)
    assert figures == {}
    assert failure is None
    assert "cannot be compared" in lines[0]
