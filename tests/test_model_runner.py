# ============================================================================
# test_model_runner.py  Tests of the model runner and the logic bench checks
# ============================================================================

import copy
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "model_standin"


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def good_log(reason="done", skip=None, extra=()):
    lines = ["assert 1000: vctrl 0.050 V outside the pump compliance"]
    for number, name in enumerate(run_model.FIGURES):
        if name != skip:
            lines.append(f"figure {name} {number * 0.5:.6e}")
    lines += list(extra)
    lines.append(f"model end reason={reason} time_s=2.701200e-05 events=23709")
    lines.append("- Verilator: cpu 0.123 s on 1 threads")
    return "\n".join(lines) + "\n"


def test_good_log_parses():
    figures = run_model.parse_log(good_log())
    assert figures["reason"] == "done"
    assert figures["sim_time_s"] == pytest.approx(2.7012e-5)
    assert figures["events"] == 23709
    assert figures["lock_seen"] == pytest.approx(0.5 * run_model.FIGURES.index("lock_seen"))
    assert figures["vctrl_lock_v"] == pytest.approx(0.5 * run_model.FIGURES.index("vctrl_lock_v"))
    assert len(figures["asserts"]) == 1


def test_stop_time_is_an_end():
    assert run_model.parse_log(good_log(reason="stop_time"))["reason"] == "stop_time"


def test_truncated_log_fails():
    text = good_log()
    cut = text[: text.index("model end")]
    with pytest.raises(ModelError, match="end line"):
        run_model.parse_log(cut)


def test_event_limit_fails():
    with pytest.raises(ModelError, match="event_limit"):
        run_model.parse_log(good_log(reason="event_limit"))


@pytest.mark.parametrize("name", ["lock_seen", "vctrl_lock_v", "fail_compliance"])
def test_missing_figure_fails(name):
    with pytest.raises(ModelError, match=name):
        run_model.parse_log(good_log(skip=name))


@pytest.mark.parametrize("line", ["figure lock_seen one", "figure lock_seen", "figure vctrl_lock_v nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(ModelError):
        run_model.parse_log(good_log(extra=[line]))


def test_model_error_line_fails():
    with pytest.raises(ModelError, match="unknown parameter"):
        run_model.parse_log(good_log(extra=["model error: unknown parameter r_ohms"]))


def test_empty_log_fails():
    with pytest.raises(ModelError):
        run_model.parse_log("")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def test_typical_ring_figures():
    params = run_model.typical_params()
    volts = params["vctrl_v"]
    low = volts.index(0.2)
    high = volts.index(0.3)
    assert params["freq_hz"][0][low] == pytest.approx(2.4e9)
    assert params["freq_hz"][31][low] == pytest.approx(5.6e9)
    # gain falls with vctrl, 1.5 GHz/V on band 0 and 6 GHz/V on band 31
    assert (params["freq_hz"][0][high] - params["freq_hz"][0][low]) / 0.1 == pytest.approx(-1.5e9, rel=1e-3)
    assert (params["freq_hz"][31][high] - params["freq_hz"][31][low]) / 0.1 == pytest.approx(-6.0e9, rel=1e-3)
    assert params["icp_up_a"][16] == pytest.approx(40e-6)


def test_committed_typical_matches_generator():
    assert run_model.load_params() == {**run_model.typical_params()}


def test_params_text_lines():
    text = run_model.params_text(run_model.typical_params())
    lines = text.splitlines()
    assert "r_ohm 0 0 6.000000000e+03" in lines
    assert "force_v 2 0 4.200000000e-01" in lines
    assert "freq_hz 31 2 5.600000000e+09" in lines
    assert "icp_dn_a 8 0 2.000000000e-05" in lines
    assert all(len(line.split()) == 4 for line in lines)


@pytest.mark.parametrize("change", [
    lambda p: p.pop("r_ohm"),
    lambda p: p.update(vctrl_v=list(reversed(p["vctrl_v"]))),
    lambda p: p.update(vctrl_v=[0.2, 0.3, 0.4], freq_hz=[[1e9] * 3] * 32),
    lambda p: p["freq_hz"].pop(),
    lambda p: p.update(icp_up_a=p["icp_up_a"][:31]),
    lambda p: p.update(unwanted_ratio=[1.9]),
    lambda p: p.update(c1_f=0.0),
    lambda p: p.update(r_ohm="6k"),
])
def test_bad_params_fail(change):
    params = copy.deepcopy(run_model.typical_params())
    change(params)
    with pytest.raises(ModelError):
        run_model.params_text(params)


def test_ratio_data():
    assert run_model.ratio_data(12) == 12
    with pytest.raises(ModelError):
        run_model.ratio_data(15)


# ----------------------------------------------------------------------------
# Bench checks
# ----------------------------------------------------------------------------
def loss_figures(**change):
    figures = {name: 0.0 for name in run_model.FIGURES}
    figures.update(lock_seen=1, first_missing_s=30.000e-6, lor_time_s=30.006e-6, gate_low_time_s=30.008e-6,
                   relock_time_s=0.5e-6, lock_rises_action=1, band=23, band_action=23, vctrl_return_v=0.35)
    figures.update(change)
    return figures


def test_top_band_of_window():
    assert logic_bench.top_band_hz(run_model.typical_params()) == pytest.approx(5.6e9)


def test_loss_check_passes_and_fails():
    check = logic_bench.check_loss(run_model.typical_params())
    assert check(loss_figures())[0]
    assert not check(loss_figures(lor_time_s=30.017e-6))[0]
    assert not check(loss_figures(lor_time_s=-1.0))[0]
    assert not check(loss_figures(band=24))[0]
    assert not check(loss_figures(relock_time_s=2.1e-6))[0]
    assert not check(loss_figures(gate_low_time_s=-1.0))[0]
    assert not check(loss_figures(lock_at_return=1))[0]


def test_long_loss_needs_force_mid():
    check = logic_bench.check_loss(run_model.typical_params(), long_loss=True)
    assert check(loss_figures())[0]
    assert not check(loss_figures(vctrl_return_v=0.30))[0]


def test_slip_check():
    assert logic_bench.check_slip(loss_figures(lock_seen=0, sim_time_s=40e-6))[0]
    assert not logic_bench.check_slip(loss_figures(lock_seen=1, sim_time_s=40e-6))[0]


# ----------------------------------------------------------------------------
# Verilator run
# ----------------------------------------------------------------------------
# A fixed-band controller stands in for the logic. Band 23 of the typical
# ring reaches 4.0 GHz at 0.360 V, so a lock elsewhere means a wrong ring,
# pump sign or filter.
@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")
def test_standin_locks_at_the_table_voltage(tmp_path):
    params = run_model.typical_params()
    result = run_model.calibrate(params, 16, tmp_path, rtl_dir=STANDIN)
    figures = result["figures"]
    assert result["lock"]
    assert result["band"] == 23
    assert result["vctrl_lock_v"] == pytest.approx(0.360, abs=0.003)
    assert figures["reason"] == "done"
    assert figures["fail_compliance"] == 0

    with pytest.raises(ModelError, match="event_limit"):
        run_model.run(params, tmp_path, "short", {"max_events": 200}, rtl_dir=STANDIN)
