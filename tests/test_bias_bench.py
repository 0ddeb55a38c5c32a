# ============================================================================
# test_bias_bench.py  Tests of the bias bench figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_bench  # noqa: E402
import measure  # noqa: E402
from bench_common import BenchError  # noqa: E402
from measure import MeasureError, Vectors  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TAU = 1e-6


def case(name):
    return (CASES / name).read_text()


def start_case():
    return measure.read_wrdata(CASES / "bias_start_good.dat")


def changed(data, name, values):
    copy = Vectors({key: np.array(value) for key, value in data.items()})
    copy[name] = values
    return copy


# ----------------------------------------------------------------------------
# DC log
# ----------------------------------------------------------------------------
def test_dc_figures_known():
    dc = bias_bench.dc_figures(case("bias_dc_good.log"))
    assert dc["current"] == pytest.approx(50e-6, rel=1e-9)
    assert dc["vbn"] == pytest.approx(0.39, rel=1e-9)
    assert dc["corner_hz"] == pytest.approx(122e3, rel=1e-9)
    assert len(dc["points"]) == 24
    assert dc["points"][(125.0, 0.735)] == pytest.approx(54e-6, rel=1e-9)
    assert dc["points"][(-40.0, 0.665)] == pytest.approx(47.5e-6, rel=1e-9)


def test_spread_known():
    dc = bias_bench.dc_figures(case("bias_dc_good.log"))
    low, high, largest = bias_bench.spread(dc["current"], dc["points"].values())
    assert low == pytest.approx(-0.05, abs=1e-9)
    assert high == pytest.approx(0.08, abs=1e-9)
    assert largest == pytest.approx(0.08, abs=1e-9)


@pytest.mark.parametrize("currents, expected", [
    ([54e-6, 47.5e-6], 0.08),
    ([47.5e-6, 54e-6], 0.08),
    ([45.5e-6, 51.5e-6], -0.09),
    ([51.5e-6, 45.5e-6], -0.09),
])
def test_spread_worst_in_both_orders(currents, expected):
    assert bias_bench.spread(50e-6, currents)[2] == pytest.approx(expected, abs=1e-9)


def test_spread_needs_currents():
    with pytest.raises(MeasureError):
        bias_bench.spread(50e-6, [])
    with pytest.raises(MeasureError):
        bias_bench.spread(0.0, [50e-6])


def test_dc_garbled_line_fails():
    with pytest.raises(MeasureError, match="garbled"):
        bias_bench.dc_figures(case("bias_dc_garbled.log"))


def test_dc_empty_log_fails():
    with pytest.raises(MeasureError):
        bias_bench.dc_figures("")


def test_dc_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bias_bench.dc_figures((tmp_path / "bias_dc.sp.log").read_text())


@pytest.mark.parametrize("drop", ["bias_dc_done", "bias_own", "bias_filter_hz", "bias_point 125 0.735"])
def test_dc_missing_line_fails(drop):
    text = "\n".join(line for line in case("bias_dc_good.log").splitlines() if not line.startswith(drop))
    with pytest.raises(MeasureError):
        bias_bench.dc_figures(text)


def test_dc_point_twice_fails():
    text = case("bias_dc_good.log").replace("bias_dc_done", "bias_point 25 0.7 5E-05\nbias_dc_done")
    with pytest.raises(MeasureError, match="twice"):
        bias_bench.dc_figures(text)


def test_dc_negative_current_fails():
    text = case("bias_dc_good.log").replace("bias_own 5E-05", "bias_own -5E-05")
    with pytest.raises(MeasureError):
        bias_bench.dc_figures(text)


def test_dc_nan_fails():
    text = case("bias_dc_good.log").replace("bias_filter_hz 122000", "bias_filter_hz nan")
    with pytest.raises(MeasureError):
        bias_bench.dc_figures(text)


# ----------------------------------------------------------------------------
# Start-up transient
# ----------------------------------------------------------------------------
def test_settle_known():
    # vbn = 0.4 (1 - exp(-t/tau)) from en rising at 20 ns, on a 50 ns grid,
    # first within 1% at 4.65 us
    start = bias_bench.start_figures(start_case(), TAU, 0.4)
    assert start["settle_s"] == pytest.approx(4.63e-6, abs=1e-9)
    assert start["final_v"] == pytest.approx(0.4, rel=1e-5)
    assert start["off_v"] == pytest.approx(0.4 * math.exp(-10), rel=1e-3)


def test_settle_follows_the_share():
    start = bias_bench.start_figures(start_case(), TAU, 0.4, share=0.1)
    assert start["settle_s"] == pytest.approx(2.33e-6, abs=1e-9)


def test_settle_off_the_operating_point_fails():
    with pytest.raises(MeasureError, match="operating point"):
        bias_bench.start_figures(start_case(), TAU, 0.42)


def test_vbn_still_moving_fails():
    data = start_case()
    t = data["time"]
    slow = np.where(t < 20e-9, 0.0, 0.4 * (1 - np.exp(-(t - 20e-9) / 4e-6)))
    with pytest.raises(MeasureError, match="still moves"):
        bias_bench.start_figures(changed(data, "v(vbn)", slow), TAU, 0.4)


def test_vbn_not_emptied_fails():
    data = start_case()
    held = np.where(data["time"] > 15e-6, 0.2, data["v(vbn)"])
    with pytest.raises(MeasureError, match="disable"):
        bias_bench.start_figures(changed(data, "v(vbn)", held), TAU, 0.4)


def test_en_never_falls_fails():
    data = start_case()
    level = np.where(data["time"] > 20e-9, 0.7, 0.0)
    with pytest.raises(MeasureError, match="en should"):
        bias_bench.start_figures(changed(data, "v(en)", level), TAU, 0.4)


def test_en_inverted_fails():
    data = start_case()
    with pytest.raises(MeasureError):
        bias_bench.start_figures(changed(data, "v(en)", 0.7 - data["v(en)"]), TAU, 0.4)


def test_start_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "bias.dat")


def test_start_garbled_data_fails(tmp_path):
    lines = case("bias_start_good.dat").splitlines()
    lines[40] = " 1.0e-06 garbled 0.7"
    path = tmp_path / "bias.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
HEADER = "* tt\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n.param cwire=1.5e-16\n"


def test_set_header_passives():
    header = bias_bench.set_header(HEADER, passives=0.8)
    assert ".param rscale=0.8\n" in header
    assert ".param cscale=0.8\n" in header
    assert ".temp 25\n" in header and ".param vdd=0.7\n" in header
    assert ".param cwire=1.5e-16" in header


def test_set_header_temperature_and_supply():
    header = bias_bench.set_header(HEADER, temp=-40, vdd=0.665)
    assert ".temp -40\n" in header
    assert ".param vdd=0.665\n" in header
    assert ".param rscale=1.0\n" in header


def test_set_header_unchanged():
    assert bias_bench.set_header(HEADER) == HEADER


def test_set_header_needs_each_line():
    with pytest.raises(BenchError):
        bias_bench.set_header("* tt\n.param rscale=1.0\n", passives=0.8)
    with pytest.raises(BenchError):
        bias_bench.set_header("* tt\n.param vdd=0.7\n", temp=125)
