# ============================================================================
# test_vctrl_node.py  Known answers of the vctrl capacitance reading
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import blockdecks  # noqa: E402
from bench_common import BenchError  # noqa: E402
from measure import MeasureError, Vectors  # noqa: E402

R = 6.0e3
C1 = 16e-12
NODE = 0.92e-12
CHARGE = 4e-15
WIDTH = 100e-12
FIRST = 3e-9
SECOND = 5e-9
END = 6.5e-9
RING = 4e9
STEP = 0.05e-12


def node_run(node=NODE, second_charge=-CHARGE, background=0.0, ripple=20e-6, running=True, end=END):
    """vctrl and the filter's zero node under two charge steps, a steady
    background current and a ring current at 4 GHz, integrated in 0.05 ps
    steps from a node 3 mV above the zero node."""
    t = np.arange(0.0, end + STEP / 2, STEP)
    steps = np.where((t >= FIRST) & (t < FIRST + WIDTH), CHARGE / WIDTH, 0.0)
    steps += np.where((t >= SECOND) & (t < SECOND + WIDTH), second_charge / WIDTH, 0.0)
    current = steps + background + ripple * np.sin(2 * np.pi * RING * t)
    vnode = np.empty(t.size)
    vzero = np.empty(t.size)
    vnode[0], vzero[0] = 0.378, 0.375
    for i in range(t.size - 1):
        through = (vnode[i] - vzero[i]) / R
        vnode[i + 1] = vnode[i] + (current[i] - through) / node * STEP
        vzero[i + 1] = vzero[i] + through / C1 * STEP
    data = Vectors()
    data["time"] = t
    data["v(vctrl)"] = vnode
    data["v(xlf.zero)"] = vzero
    swing = 0.2 * np.sin(2 * np.pi * RING * t) if running else np.full(t.size, 0.01)
    data["v(ph0p)"] = 0.35 + 0.5 * swing
    data["v(ph0n)"] = 0.35 - 0.5 * swing
    return data


def node_log(end=END):
    return (f"sim_end_s = {end:.6e}\nsim_stop_s = {END:.6e}\ncharge_c = {CHARGE:.6e}\n"
            f"first_at_s = {FIRST:.6e}\nsecond_at_s = {SECOND:.6e}\ncharge_w_s = {WIDTH:.6e}\n")


@pytest.fixture(scope="module")
def plain():
    return node_run()


def test_node_known_answer(plain):
    figures = blockdecks.node_figures(node_log(), plain, R)
    assert figures["node_f"] == pytest.approx(NODE, rel=5e-3)
    assert figures["node_rising_f"] == pytest.approx(NODE, rel=5e-3)
    assert figures["node_falling_f"] == pytest.approx(NODE, rel=5e-3)
    assert figures["node_ring_hz"] == pytest.approx(RING, rel=1e-3)


def test_node_twice_the_capacitance():
    figures = blockdecks.node_figures(node_log(), node_run(node=2 * NODE), R)
    assert figures["node_f"] == pytest.approx(2 * NODE, rel=5e-3)


def test_node_steady_current_is_taken_off():
    # 0.5 uA moves the node 0.5 mV a ns, against 4.3 mV for each step
    figures = blockdecks.node_figures(node_log(), node_run(background=0.5e-6), R)
    assert figures["node_f"] == pytest.approx(NODE, rel=5e-3)


@pytest.mark.parametrize("second", [-0.5 * CHARGE, -1.5 * CHARGE])
def test_node_steps_that_disagree_fail(second):
    with pytest.raises(MeasureError, match="charge steps"):
        blockdecks.node_figures(node_log(), node_run(second_charge=second), R)


def test_node_without_a_running_ring_fails():
    with pytest.raises(MeasureError, match="ring"):
        blockdecks.node_figures(node_log(), node_run(running=False), R)


def test_node_short_or_garbled_runs_fail(plain):
    with pytest.raises(MeasureError):
        blockdecks.node_figures(node_log(end=5.5e-9), node_run(end=5.5e-9), R)
    with pytest.raises(MeasureError):
        blockdecks.node_figures(node_log().replace("charge_c", "charge"), plain, R)
    with pytest.raises(MeasureError):
        blockdecks.node_figures(node_log().replace("4.000000e-15", "four"), plain, R)
    with pytest.raises(MeasureError):
        blockdecks.node_figures(node_log(), plain, 0.0)
    missing = Vectors({name: plain[name] for name in plain if name != "v(xlf.zero)"})
    with pytest.raises(MeasureError):
        blockdecks.node_figures(node_log(), missing, R)


def test_node_bits_of_a_code():
    assert blockdecks.bits_of(22) == [1, 0, 1, 1, 0]
    with pytest.raises(BenchError):
        blockdecks.bits_of(32)
