# ============================================================================
# test_split_loop.py  Behavioural top and checks of the split loop run
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import pll_bench  # noqa: E402
import rundir  # noqa: E402
import settling  # noqa: E402
from bench_common import BenchError  # noqa: E402

KVCO = -4.5e9
GOOD = [50e-12, 41e-12, 30e-12, 21e-12, 14e-12, 9e-12, 5e-12, 2e-12, 0.5e-12, -0.4e-12]


def pll_subcircuit(text):
    start = text.lower().index(".subckt pll ")
    return text[start:text.lower().index(".ends", start)]


# ----------------------------------------------------------------------------
# Behavioural top
# ----------------------------------------------------------------------------
def test_model_top_replaces_the_ring_path():
    top = pll_subcircuit(settling.model_top(rundir.top_text()))
    words = [line.split()[0].lower() for line in top.splitlines() if line.split()]
    for name in settling.RING_INSTANCES:
        assert name not in words
    assert "xring" in words and "xpfd" in words and "xcp" in words and "xlf" in words and "xbias" in words
    for net in settling.RING_NETS:
        assert f" {net} " not in f" {top} ".replace("\n", " ")
    assert "Cwvctrl" in top and "Cwdiv" in top and "Cwclkout" in top


def test_model_top_keeps_continuation_lines_of_kept_instances():
    top = pll_subcircuit(settling.model_top(rundir.top_text()))
    assert "hold force_lo force_mid force_hi vctrl cp" in top


def test_model_top_fails_without_a_ring_instance():
    text = rundir.top_text().replace("xgate", "xgatex")
    with pytest.raises(BenchError, match="xgate"):
        settling.model_top(text)


def test_model_top_fails_without_a_pll_subcircuit():
    with pytest.raises(BenchError):
        settling.model_top("* nothing here\n")


def test_route_load_reads_the_vctrl_wire():
    assert settling.route_load(rundir.top_text()) == 30.0
    with pytest.raises(BenchError):
        settling.route_load("Cwvctrl vctrl vss {30*cwire}\nCwvctrl vctrl vss {30*cwire}\n")
    with pytest.raises(BenchError):
        settling.route_load("")


def test_ring_model_text_fills_every_marker():
    text = settling.ring_model_text([0.2, 0.3, 0.45], [4.5e9, 4.1e9, 3.7e9], 0.7, 14e-15, Path("/x/divider.states"))
    assert "cntl_array=[0.200000 0.300000 0.450000]" in text
    assert "freq_array=[4.500000e+09 4.100000e+09 3.700000e+09]" in text
    assert "Ctune  vctrl  vss  1.400000e-14" in text
    assert 'state_file="/x/divider.states"' in text
    assert "in_low=0.350000" in text and "out_high=0.700000" in text
    for marker in ("CURVE_", "CTUNE", "VDD_", "DIVIDER_STATES"):
        assert marker not in text


@pytest.mark.parametrize("voltages, frequencies, ctune", [
    ([0.3, 0.2], [4.1e9, 4.5e9], 1e-15),
    ([0.2], [4.5e9], 1e-15),
    ([0.2, 0.3], [4.5e9], 1e-15),
    ([0.2, 0.3], [4.5e9, 4.1e9], -1e-15),
])
def test_ring_model_text_rejects_a_bad_curve(voltages, frequencies, ctune):
    with pytest.raises(BenchError):
        settling.ring_model_text(voltages, frequencies, 0.7, ctune, Path("/x/divider.states"))


# ----------------------------------------------------------------------------
# Checks of the ten transistor cycles
# ----------------------------------------------------------------------------
def test_cycles_pass_a_correcting_loop():
    assert pll_bench.cycles_misses([16] * 9, GOOD, KVCO, -0.4e-3) == []


def test_cycles_catch_a_wrong_count():
    misses = pll_bench.cycles_misses([16] * 8 + [17], GOOD, KVCO, -0.4e-3)
    assert len(misses) == 1 and "17" in misses[0]


def test_cycles_catch_a_short_count_list():
    assert pll_bench.cycles_misses([16] * 4, GOOD, KVCO, -0.4e-3)


def test_cycles_catch_a_vctrl_move_of_the_wrong_sign():
    misses = pll_bench.cycles_misses([16] * 9, GOOD, KVCO, 0.4e-3)
    assert len(misses) == 1 and "does not correct" in misses[0]


def test_cycles_catch_a_ring_gain_of_the_wrong_sign():
    assert pll_bench.cycles_misses([16] * 9, GOOD, -KVCO, -0.4e-3)


def test_cycles_catch_an_error_that_grows():
    growing = [50e-12 + 3e-12 * index for index in range(10)]
    misses = pll_bench.cycles_misses([16] * 9, growing, KVCO, -0.4e-3)
    assert len(misses) == 1 and "went from" in misses[0]


def test_cycles_catch_a_missed_alignment():
    late = [error + 25e-12 for error in GOOD]
    misses = pll_bench.cycles_misses([16] * 9, late, KVCO, -0.4e-3)
    assert any("aimed at" in miss for miss in misses)


def test_cycles_catch_half_the_start_error():
    half = [error / 2 for error in GOOD]
    assert any("aimed at" in miss for miss in pll_bench.cycles_misses([16] * 9, half, KVCO, -0.4e-3))


def test_cycles_fail_on_missing_input():
    assert pll_bench.cycles_misses([], GOOD, KVCO, -0.4e-3)
    assert pll_bench.cycles_misses([16] * 9, [], KVCO, -0.4e-3)


# ----------------------------------------------------------------------------
# Divider state table
# ----------------------------------------------------------------------------
def parse_states(text):
    outputs, moves, state = {}, {}, None
    for line in text.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        left, following = line.split("->")
        words = left.split()
        if not line.startswith(" "):
            state = int(words[0])
            outputs[state] = (words[1] == "1s", words[2] == "1s")
            words = words[3:]
        moves[(state, tuple(int(word) for word in words))] = int(following)
    return outputs, moves


def walk(load_bits, edges):
    outputs, moves = parse_states(settling.divider_states())
    state, seen = 0, []
    for _ in range(edges):
        state = moves[(state, load_bits)]
        seen.append(outputs[state])
    return seen


@pytest.mark.parametrize("bits, ratio, high", [
    ((1, 0, 0, 0), 16, 8),
    ((0, 1, 1, 1), 14, 6),
    ((1, 0, 0, 1), 18, 8),
    ((0, 1, 1, 0), 12, 6),
])
def test_divider_counts_each_load(bits, ratio, high):
    seen = walk(bits, 3 * ratio)
    div = [pair[0] for pair in seen]
    mid = [pair[1] for pair in seen]
    assert div[:ratio] == [True] * high + [False] * (ratio - high)
    assert div[ratio:2 * ratio] == div[:ratio]
    assert mid.index(True) == ratio // 2
    assert sum(mid[:ratio]) == high


def test_divider_starts_from_reset_with_both_outputs_low():
    outputs, moves = parse_states(settling.divider_states())
    assert outputs[0] == (False, False)
    assert len(outputs) == 1 + 12 + 14 + 16 + 18
    assert len(moves) == 16 * len(outputs)


def test_divider_holds_on_an_input_that_is_no_load():
    seen = walk((1, 1, 1, 1), 5)
    assert seen == [(False, False)] * 5


# ----------------------------------------------------------------------------
# Edges of a ring on the tuning curve
# ----------------------------------------------------------------------------
import math  # noqa: E402

import numpy as np  # noqa: E402

import measure  # noqa: E402

CURVE_V = [0.2, 0.5]
CURVE_F = [4.6e9, 3.4e9]


def test_curve_edges_of_a_still_vctrl_are_one_period_apart():
    time = np.linspace(0, 100e-9, 11)
    edges = settling.curve_edges(time, np.full(11, 0.35), CURVE_V, CURVE_F, 10e-9, 90e-9)
    assert np.allclose(np.diff(edges), 1 / 4.0e9, rtol=1e-9, atol=0)
    assert edges.size == 320


def test_curve_edges_follow_the_sign_of_the_curve():
    time = np.linspace(0, 100e-9, 11)
    low = settling.curve_edges(time, np.full(11, 0.30), CURVE_V, CURVE_F, 10e-9, 90e-9)
    assert np.median(np.diff(low)) == pytest.approx(1 / 4.2e9, rel=1e-9)


@pytest.mark.parametrize("amplitude", [0.2e-3, 0.8e-3])
def test_curve_edges_give_the_spur_of_a_known_ripple(amplitude):
    f_ref = 250e6
    time = np.arange(0, 200e-9, 1e-12)
    vctrl = 0.35 + amplitude * np.sin(2 * math.pi * f_ref * time)
    edges = settling.curve_edges(time, vctrl, CURVE_V, CURVE_F, 50e-9, 170e-9)
    beta = 4e9 * amplitude / f_ref
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(edges, f_ref, 60e-9, 140e-9) == pytest.approx(expected, abs=0.5)


def test_curve_edges_fail_on_a_window_outside_the_run():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(BenchError):
        settling.curve_edges(time, np.full(11, 0.35), CURVE_V, CURVE_F, 10e-9, 120e-9)
    with pytest.raises(BenchError):
        settling.curve_edges(time[:1], np.full(1, 0.35), CURVE_V, CURVE_F, 0, 1e-9)


# ----------------------------------------------------------------------------
# The transistor ring in the cycles run
# ----------------------------------------------------------------------------
def ring_run(gain, levels, f0=4e9, v0=0.375):
    """Divider edges and a vctrl waveform whose level steps at each divider edge."""
    edges, time, vctrl = [0.0], [], []
    for level in levels:
        period = pll_bench.RATIO / (f0 + gain * (level - v0))
        time += [edges[-1] + 1e-15, edges[-1] + period - 1e-15]
        vctrl += [level, level]
        edges.append(edges[-1] + period)
    return np.array(time), np.array(vctrl), np.array(edges)


LEVELS = [0.3766, 0.3762, 0.3759, 0.3756, 0.3754, 0.3752, 0.3751, 0.3750, 0.37495]


@pytest.mark.parametrize("gain", [-4.5e9, -2.2e9, 3e9])
def test_period_gain_reads_a_known_gain(gain):
    time, vctrl, edges = ring_run(gain, LEVELS)
    slope, span = pll_bench.period_gain(time, vctrl, edges)
    assert slope == pytest.approx(gain, rel=0.01)
    assert span == pytest.approx(LEVELS[0] - LEVELS[-1], rel=1e-6)


def test_period_gain_fails_on_too_few_edges_or_a_still_vctrl():
    time, vctrl, edges = ring_run(-4.5e9, LEVELS)
    with pytest.raises(BenchError):
        pll_bench.period_gain(time, vctrl, edges[:3])
    time, vctrl, edges = ring_run(-4.5e9, [0.375] * 9)
    with pytest.raises(BenchError):
        pll_bench.period_gain(time, vctrl, edges)


def test_ring_checks_pass_a_ring_on_its_curve():
    assert pll_bench.cycles_ring_misses(0.002, 1.05, 1.6e-3) == []


@pytest.mark.parametrize("offset, ratio, span, text", [
    (0.03, 1.0, 1.6e-3, "off the band's curve"),
    (-0.03, 1.0, 1.6e-3, "off the band's curve"),
    (0.0, 0.5, 1.6e-3, "0.50 times"),
    (0.0, 2.0, 1.6e-3, "2.00 times"),
    (0.0, -1.0, 1.6e-3, "-1.00 times"),
    (0.0, 1.0, 0.1e-3, "too little"),
])
def test_ring_checks_catch(offset, ratio, span, text):
    misses = pll_bench.cycles_ring_misses(offset, ratio, span)
    assert len(misses) == 1 and text in misses[0]
