# ============================================================================
# test_bias_step.py  Filtered vbn figures of the bias step bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_step  # noqa: E402
from bench_common import BenchError  # noqa: E402

LEVEL = 0.35


def ramp_with_spike(spike_at, spike):
    time = np.linspace(0, 2e-6, 2001)
    vbn = np.full(time.size, LEVEL)
    vbn[np.argmin(np.abs(time - spike_at))] += spike
    return time, vbn


def ring_data(time, f_hz, vbn):
    wave = 0.2 * np.sin(2 * np.pi * f_hz * time)
    return {"time": time, "v(vbn)": vbn, "v(ph0p)": 0.35 + wave / 2, "v(ph0n)": 0.35 - wave / 2}


def test_bias_cycles_read_once():
    assert bias_step.bias_cycles("module x #(\n    parameter int BIAS_CYCLES   = 2560,\n") == 2560
    with pytest.raises(BenchError):
        bias_step.bias_cycles("parameter int SETTLE_CYCLES = 64")
    with pytest.raises(BenchError):
        bias_step.bias_cycles("parameter int BIAS_CYCLES = 3\nparameter int BIAS_CYCLES = 4")


def test_bias_cycles_of_the_logic():
    assert bias_step.bias_cycles(bias_step.CONTROL.read_text()) > 0


def test_move_known_answer_and_sign():
    time, vbn = ramp_with_spike(0.5e-6, 0.0035)
    assert bias_step.move_pct(time, vbn, LEVEL, 0, 1e-6) == pytest.approx(1.0, rel=1e-6)
    time, vbn = ramp_with_spike(0.5e-6, -0.007)
    assert bias_step.move_pct(time, vbn, LEVEL, 0, 1e-6) == pytest.approx(2.0, rel=1e-6)
    assert bias_step.move_pct(time, vbn, LEVEL, 1e-6, 2e-6) == pytest.approx(0.0, abs=1e-12)


def test_value_at_an_instant():
    time = np.linspace(0, 1e-6, 101)
    vbn = LEVEL * (1 - np.exp(-time / 0.2e-6))
    assert bias_step.value_pct(time, vbn, LEVEL, 1e-6) == pytest.approx(100 * np.exp(-5), rel=1e-3)
    with pytest.raises(BenchError):
        bias_step.value_pct(time, vbn, LEVEL, 2e-6)
    with pytest.raises(BenchError):
        bias_step.value_pct(time, vbn, 0.0, 0.5e-6)


def test_windows_outside_or_thin_fail():
    time, vbn = ramp_with_spike(0.5e-6, 0.0)
    with pytest.raises(BenchError):
        bias_step.move_pct(time, vbn, LEVEL, 1e-6, 3e-6)
    with pytest.raises(BenchError):
        bias_step.move_pct(time, vbn, LEVEL, 1e-6, 1.005e-6)
    vbn[5] = np.nan
    with pytest.raises(BenchError):
        bias_step.move_pct(time, vbn, LEVEL, 0, 1e-6)


def test_frequency_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.sin(2 * np.pi * 4e9 * time)
    assert bias_step.frequency(time, wave, 0, 20e-9) == pytest.approx(4e9, rel=1e-3)
    assert bias_step.frequency(time, np.sin(2 * np.pi * 2e9 * time), 0, 20e-9) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(BenchError):
        bias_step.frequency(time, wave, 0, 2e-9)


@pytest.mark.parametrize("spike_at, expected", [(0.5e-6, 1.5), (1.5e-6, 1.5)])
def test_figures_take_the_worse_count_in_both_orders(spike_at, expected):
    time = np.linspace(0, 2e-6, 400001)
    vbn = np.full(time.size, LEVEL)
    vbn[np.argmin(np.abs(time - spike_at))] += 0.00525
    other = 1.5e-6 if spike_at < 1e-6 else 0.5e-6
    vbn[np.argmin(np.abs(time - other))] -= 0.0021
    times = {"t_enable": 0.0, "t_release": 0.1e-6, "t_step": 1e-6, "t_stop": 2e-6}
    result = bias_step.figures(ring_data(time, 4e9, vbn), times, LEVEL)
    assert result["vbn_count_move_pct"] == pytest.approx(expected, rel=1e-6)
    assert result["f_before_ghz"] == pytest.approx(4.0, rel=1e-3)


def test_figures_fail_without_vbn():
    time = np.linspace(0, 2e-6, 2001)
    data = ring_data(time, 4e9, np.full(time.size, LEVEL))
    del data["v(vbn)"]
    with pytest.raises(BenchError):
        bias_step.figures(data, {"t_release": 0.1e-6, "t_step": 1e-6, "t_stop": 2e-6}, LEVEL)


def test_plan_follows_the_wait():
    times = bias_step.plan(2560)
    assert times["t_release"] - times["t_enable"] == pytest.approx(2560 * 4e-9)
    assert times["t_stop"] - times["t_step"] == pytest.approx(20 * 4e-9)
    params = bias_step.deck_params(times)
    assert [params[f"b{bit}a"] for bit in (4, 3, 2, 1, 0)] == ["0", "1", "1", "1", "1"]
    assert [params[f"b{bit}b"] for bit in (4, 3, 2, 1, 0)] == ["1", "0", "0", "0", "0"]
    assert int(params["grid_count"]) * 6e-12 >= times["t_stop"] - times["t_release"]


def test_repeated_time_rows_are_dropped(tmp_path):
    path = tmp_path / "step.dat"
    path.write_text("time v(vbn)\n0 0.1\n1e-9 0.2\n1e-9 0.2\n2e-9 0.3\n")
    data = bias_step.without_repeats(path)
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    path.write_text("time v(vbn)\n0 0.1\n2e-9 0.2\n1e-9 0.3\n")
    with pytest.raises(Exception):
        bias_step.without_repeats(path)
    path.write_text("time v(vbn)\n0 0.1\nx 0.2\n1e-9 0.3\n")
    with pytest.raises(BenchError):
        bias_step.without_repeats(path)
