# ============================================================================
# test_model_rows.py  Model rows over the ratios
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import model_fit  # noqa: E402
from bench_common import BenchError  # noqa: E402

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

