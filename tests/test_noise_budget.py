# ============================================================================
# test_noise_budget.py  Tests of the jitter budget's runs and bench hook
# ============================================================================

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import noise_budget  # noqa: E402
from bench_common import BenchError  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN_FREE = 8.8548e-17   # 4kTR (C1/(C1+C2))^2 of 6k, 16p and 0.9p at 25 C, worked by hand


def case(name):
    return (CASES / name).read_text()


def standin_module():
    spec = importlib.util.spec_from_file_location("ring_noise_standin", CASES / "noise_standin" / "ring_noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Deck figures
# ----------------------------------------------------------------------------
def test_pump_case_read():
    pump = noise_budget.pump_figures(case("noise_cp_tt.log"))
    assert pump["net_a"] == pytest.approx(-7.22139e-10, rel=1e-6, abs=0)
    assert pump["f"][0] == 1000 and pump["f"].size == 81
    assert pump["s"][0] == pytest.approx(1.78868e-10 ** 2, rel=1e-6, abs=0)


def test_resistor_level_known():
    assert noise_budget.resistor_level(6.0e3, 16e-12, 0.9e-12, 25.0) == pytest.approx(BOLTZMANN_FREE, rel=1e-4)


def test_filter_case_matches_resistor():
    resistor = noise_budget.filter_figures(case("noise_filter_tt.log"))
    assert resistor["s"][0] == pytest.approx(BOLTZMANN_FREE, rel=0.01)


def test_header_temperature():
    assert noise_budget.header_temperature("* ss\n.temp 125\n.param vdd=0.665\n") == 125.0
    with pytest.raises(BenchError):
        noise_budget.header_temperature("* ss\n.param vdd=0.665\n")


def test_timing_known():
    timing = noise_budget.timing_figures(case("noise_gate_flat.log"), case("noise_pfd_even.log"))
    variance = 1e-16 * (1e9 - 1e3) + 1e-16 * 1e9
    per_gate = variance / 5e10 ** 2
    assert timing["gate_noise_v"] == pytest.approx(math.sqrt(variance), rel=1e-6)
    assert timing["ref_path_s"] == pytest.approx(math.sqrt(5 * per_gate), rel=1e-6)
    assert timing["edge_s"] == pytest.approx(math.sqrt((20 + noise_budget.DIVIDER_GATES) * per_gate), rel=1e-6)


def test_timing_case_read():
    timing = noise_budget.timing_figures(case("noise_gate_tt.log"), case("noise_pfd_tt.log"))
    assert timing["slew_min_v_per_s"] == pytest.approx(4.03226e10)
    assert 1e-3 < timing["gate_noise_v"] < 5e-3


@pytest.mark.parametrize("first, second", [("4.03342E+10", "9E+10"), ("9E+10", "4.03342E+10")])
def test_slowest_slew_in_both_orders(first, second):
    text = case("noise_pfd_tt.log").replace("slew_xpfd.ref_y = 4.03342E+10", f"slew_xpfd.ref_y = {first}")
    text = text.replace("slew_xpfd.div_y = 4.03226E+10", f"slew_xpfd.div_y = {second}")
    assert noise_budget.slew_figures(text)["xpfd.ref_y"] == float(first)
    timing = noise_budget.timing_figures(case("noise_gate_tt.log"), text)
    assert timing["slew_min_v_per_s"] == pytest.approx(min(float(first), float(second), 4.33839e10))


@pytest.mark.parametrize("old, new", [
    ("noise_s_3 = ", "noise_s_3_lost = "),
    ("noise_s_3 = ", "noise_s_3 = -"),
    ("noise_points = 81", "noise_points = 12"),
    ("noise_f_4 = 2511.89", "noise_f_4 = 251.189"),
])
def test_garbled_spectrum_fails(old, new):
    text = case("noise_cp_tt.log")
    assert old in text
    with pytest.raises(MeasureError):
        noise_budget.pump_figures(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("slew_dn = ", "slew_dn_lost = "),
    ("sim_end_s = 3.3E-09", "sim_end_s = 2.1E-09"),
    ("slew_up = 8.45921E+10", "slew_up = -8.45921E+10"),
])
def test_garbled_slews_fail(old, new):
    with pytest.raises(MeasureError):
        noise_budget.slew_figures(case("noise_pfd_tt.log").replace(old, new))


def test_bias_case_read():
    bias = noise_budget.bias_figures(case("noise_bias_tt.log"))
    assert bias["vbn_v"] == pytest.approx(0.357173, rel=1e-6, abs=0)
    assert bias["f"][0] == 1000 and bias["f"].size == 61
    assert noise_budget.level_at(bias["f"], bias["s"], 1e6) == pytest.approx(2.32034e-08, rel=1e-5, abs=0)


@pytest.mark.parametrize("old, new", [
    ("vbn_dc_v = 0.357173", "vbn_dc = 0.357173"),
    ("vbn_dc_v = 0.357173", "vbn_dc_v = -0.357173"),
    ("noise_s_10 = ", "noise_s_10 = -"),
    ("noise_points = 61", "noise_points = 62"),
])
def test_garbled_bias_fails(old, new):
    text = case("noise_bias_tt.log")
    assert old in text
    with pytest.raises(MeasureError):
        noise_budget.bias_figures(text.replace(old, new, 1))


def test_bias_ports_from_the_cell():
    cells = (ROOT / "spice" / "bias.sp").read_text()
    assert noise_budget.subckt_ports(cells, "bias") == noise_budget.BIAS_PORTS
    wrapped = ".subckt bias vdd vss\n+ en vbn $ enable and output\n+ vbp\nR1 vdd vss 1k\n.ends bias\n"
    assert noise_budget.subckt_ports(wrapped, "bias") == noise_budget.BIAS_PORTS
    with pytest.raises(BenchError):
        noise_budget.subckt_ports(wrapped, "vco")


def test_bias_with_other_ports_fails(monkeypatch, tmp_path):
    cells = ".subckt bias vdd vss en fast vbn vbp\nR1 vdd vss 1k\n.ends bias\n"
    monkeypatch.setattr(noise_budget, "run_deck", lambda *args, **kwargs: pytest.fail("deck run"))
    with pytest.raises(BenchError, match="ports"):
        noise_budget.bias_noise(SimpleNamespace(cells=cells), 16, 0.375, tmp_path)


@pytest.mark.parametrize("held, passes", [(0.3572, True), (0.3579, True), (0.3565, True), (0.3585, False),
                                          (0.3559, False)])
def test_bias_level_against_the_ring(held, passes):
    ring = SimpleNamespace(vbn_v=held)
    bias = {"vbn_v": 0.3572}
    if passes:
        noise_budget.check_bias_level(ring, bias)
    else:
        with pytest.raises(BenchError, match="lock point"):
            noise_budget.check_bias_level(ring, bias)


def test_spectrum_outside_its_span_fails():
    with pytest.raises(BenchError):
        noise_budget.on_grid(np.array([1e3, 1e8]), np.array([1e4, 1e9]), np.array([1.0, 1.0]))


# ----------------------------------------------------------------------------
# Bench hook
# ----------------------------------------------------------------------------
START = {"band": 12, "trim": 16, "vctrl_lock_v": 0.35}


def params():
    voltages = [0.20, 0.28, 0.35, 0.42, 0.45]
    return {
        "f_ref_hz": 250e6,
        "vctrl_v": voltages,
        "freq_hz": [[4.0e9 + (band - 12) * 0.1e9 - 2.5e9 * (v - 0.35) for v in voltages] for band in range(32)],
        "icp_up_a": [2.5e-6 * code for code in range(32)],
        "icp_dn_a": [2.5e-6 * code for code in range(32)],
        "r_ohm": 6.0e3,
        "c1_f": 16e-12,
        "c2_f": 0.9e-12,
        "pfd_reset_s": 34e-12,
    }


@pytest.fixture
def hooked(monkeypatch):
    standin = standin_module()
    monkeypatch.setattr(noise_budget, "vco_noise", lambda corner, band, vctrl, work: standin.standin())
    monkeypatch.setattr(noise_budget, "bias_noise",
                        lambda corner, band, vctrl, work: noise_budget.bias_figures(case("noise_bias_tt.log")))
    monkeypatch.setattr(noise_budget, "pump_noise",
                        lambda corner, code, vlock, work: noise_budget.pump_figures(case("noise_cp_tt.log")))
    monkeypatch.setattr(noise_budget, "filter_noise",
                        lambda corner, vlock, work: noise_budget.filter_figures(case("noise_filter_tt.log"))
                        | {"expected": BOLTZMANN_FREE})
    monkeypatch.setattr(noise_budget, "pfd_timing",
                        lambda corner, work: noise_budget.timing_figures(case("noise_gate_tt.log"),
                                                                         case("noise_pfd_tt.log")))
    return standin


def test_hook_figures(hooked, tmp_path):
    figures, lines = noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)
    parts = [figures[f"jitter_{name}_ps"] for name in ("vco", "bias", "pump", "resistor", "pfd_divider")]
    assert figures["jitter_ps"] == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-12)
    assert all(0 < part < figures["jitter_ps"] for part in parts)
    assert noise_budget.STATEMENT in lines
    assert not any(" = " in line for line in lines)


def test_hook_sensitivities_and_fom(hooked, tmp_path):
    figures, lines = noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)
    values = hooked.read_case()
    assert figures["vbn_sensitivity_ghz_per_v"] == pytest.approx(28.5, rel=1e-12)
    assert figures["vctrl_sensitivity_ghz_per_v"] == pytest.approx(-4.4, rel=1e-12)
    assert figures["vdd_sensitivity_ghz_per_v"] == pytest.approx(3.4, rel=1e-12)
    fom = 10 * math.log10((figures["jitter_ps"] * 1e-12) ** 2 * values["power_w"] / 1e-3)
    assert figures["jitter_fom_db"] == pytest.approx(fom, abs=1e-9)
    assert list(figures)[:2] == ["jitter_ps", "jitter_fom_db"]
    assert any("156.68 nV/rtHz on vbn at 10 kHz and 23.20 at 1 MHz" in line for line in lines)


def test_hook_bias_free_running_known(hooked, tmp_path, monkeypatch):
    """20 nV/rtHz on vbn and 28.5 GHz/V give S_phi = (570 rad/s)^2 / f^2 before the loop."""
    monkeypatch.setattr(noise_budget, "bias_noise",
                        lambda corner, band, vctrl, work: noise_budget.bias_figures(case("noise_bias_flat.log")))
    noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    names = lines[1].split()
    table = np.loadtxt(lines[2:])
    free = table[:, names.index("bias_free")]
    assert free == pytest.approx(570.0 ** 2 / table[:, 0] ** 2, rel=1e-4, abs=0)
    shaped = table[:, names.index("bias")]
    assert shaped[0] < 1e-6 * free[0] and shaped[-1] == pytest.approx(free[-1], rel=0.05)


def test_hook_ring_off_the_lock_point_fails(hooked, tmp_path, monkeypatch):
    ring = hooked.standin()
    ring.vbn_v += 2e-3
    monkeypatch.setattr(noise_budget, "vco_noise", lambda corner, band, vctrl, work: ring)
    with pytest.raises(BenchError, match="lock point"):
        noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)


def test_hook_ring_figures_known(hooked, tmp_path):
    figures, _ = noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)
    values = hooked.read_case()
    white = (values["gamma_dc"] ** 2 + values["gamma_amp"] ** 2 / 2) * values["white_a2hz"]
    flicker = values["gamma_dc"] ** 2 * values["flicker_a2"] / 1e6
    s_phi = values["nodes"] * (white + flicker) / (values["q_max_c"] ** 2 * 4 * math.pi ** 2 * 1e12)
    level = 10 * math.log10(s_phi / 2)
    assert figures["vco_pn_1mhz_dbchz"] == pytest.approx(level, abs=0.01)
    assert figures["vco_fom_dbchz"] == pytest.approx(level - 20 * math.log10(4e9 / 1e6), abs=0.01)


def test_hook_spectra_file(hooked, tmp_path):
    figures, _ = noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START, tmp_path)
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert lines[1].split() == ["f_hz", "vco_free", "bias_free", "vco", "bias", "pump", "resistor", "pfd_divider",
                                "total"]
    table = np.loadtxt(lines[2:])
    assert table[0, 0] == pytest.approx(10e3) and table[-1, 0] == pytest.approx(100e6)
    assert np.allclose(table[:, 8], table[:, 3:8].sum(axis=1), rtol=1e-4)
    free = noise.integrated_jitter_s(table[:, 0], table[:, 1], 4e9)
    assert figures["jitter_vco_ps"] < 0.5 * free * 1e12
    total = noise.integrated_jitter_s(table[:, 0], table[:, 8], 4e9)
    assert total * 1e12 == pytest.approx(figures["jitter_ps"], rel=1e-3)


def test_hook_without_ring_noise_fails(monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "ring_noise", None)
    with pytest.raises(BenchError, match="ring_noise.py is missing"):
        noise_budget.vco_noise(SimpleNamespace(name="tt"), 12, 0.35, tmp_path)


@pytest.mark.parametrize("change", [
    {"nodes": []},
    {"f_osc_hz": float("nan")},
    {"power_w": 0.0},
    {"nodes": ["node"]},
    {"lines": [None]},
    {"vbn_v": float("nan")},
    {"sensitivities": {"vbn": 28.5e9, "vctrl": -4.4e9}},
    {"sensitivities": {"vbn": 0.0, "vctrl": -4.4e9, "vdd": 3.4e9}},
    {"sensitivities": {"vbn": 28.5e9, "vctrl": float("nan"), "vdd": 3.4e9}},
    {"sensitivities": None},
])
def test_garbled_ring_fails(change):
    ring = standin_module().standin()
    for name, value in change.items():
        setattr(ring, name, value)
    with pytest.raises(BenchError):
        noise_budget.check_ring(ring)


def test_hook_outside_the_table_fails(hooked, tmp_path):
    with pytest.raises(BenchError):
        noise_budget.jitter_figures(SimpleNamespace(name="tt"), params(), START | {"vctrl_lock_v": 0.6}, tmp_path)
