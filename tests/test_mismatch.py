# ============================================================================
# test_mismatch.py  Tests of the fixed-seed mismatch runs
# ============================================================================

import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch  # noqa: E402
import rundir  # noqa: E402
from measure import MeasureError  # noqa: E402
from mismatch import MismatchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SIGMA = 0.010


def case(name):
    return (CASES / name).read_text()


def many_devices(count, nfin):
    lines = [".subckt cp vdd vss"]
    lines += [f"Nd{index} vdd vss vss vss nmos_lvt l=20n nfin={nfin}" for index in range(count)]
    return "\n".join(lines + [".ends cp", ""])


# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("nfin, expected", [(1, 0.010), (4, 0.005)])
def test_draw_sigma_scales_with_fins(nfin, expected):
    values = np.array(list(mismatch.offsets(mismatch.apply(many_devices(4000, nfin), 7, ["cp"], SIGMA)).values()))
    assert values.size == 4000
    assert values.std() == pytest.approx(expected, rel=0.05)
    assert abs(values.mean()) < 4 * expected / math.sqrt(values.size)


def test_same_seed_same_offsets():
    first = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 3, ["cp", "pfd"], SIGMA))
    again = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 3, ["cp", "pfd"], SIGMA))
    assert first == again
    assert len(first) == 5


def test_different_seeds_different_offsets():
    first = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 3, ["cp", "pfd"], SIGMA))
    other = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 4, ["cp", "pfd"], SIGMA))
    assert first.keys() == other.keys()
    assert all(first[key] != other[key] for key in first)


def test_offset_independent_of_other_cells():
    alone = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 3, ["cp"], SIGMA))
    both = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 3, ["cp", "pfd"], SIGMA))
    cp_only = case("mismatch_cells.sp").split(".subckt pfd")[0]
    shorter = mismatch.offsets(mismatch.apply(cp_only, 3, ["cp"], SIGMA))
    assert alone == shorter == {key: value for key, value in both.items() if key[0] == "cp"}


def test_signoff_form_takes_the_same_offsets():
    files = mismatch.offsets(mismatch.apply(case("mismatch_cells.sp"), 9, ["cp", "pfd"], SIGMA))
    supplied = mismatch.offsets(mismatch.apply(case("mismatch_cells_signoff.sp"), 9, ["cp", "pfd"], SIGMA))
    assert files == supplied


def test_offset_known_draw():
    expected = SIGMA / 2 * np.random.default_rng([5, mismatch.device_key("cp", "Nsrc")]).standard_normal()
    text = mismatch.apply(case("mismatch_cells.sp"), 5, ["cp"], SIGMA)
    assert mismatch.offsets(text)[("cp", "nsrc")] == pytest.approx(expected, rel=1e-5)


def test_apply_keeps_comments_and_other_cells():
    text = mismatch.apply(case("mismatch_cells.sp"), 1, ["cp"], SIGMA)
    line = next(line for line in text.splitlines() if line.startswith("Nsrc"))
    assert "delvtrand=" in line and line.endswith("$ source")
    assert "nfin=2" in next(line for line in text.splitlines() if "sink, continued" in line)
    assert mismatch.offsets(text).keys() == {("cp", "nsrc"), ("cp", "nsnk"), ("cp", "nkeep")}


def test_loop_cells_offsets_pump_and_pfd():
    text = mismatch.loop_cells(case("mismatch_cells.sp"), 2, SIGMA)
    assert {key[0] for key in mismatch.offsets(text)} == {"cp", "pfd"}


# ----------------------------------------------------------------------------
# Lines that cannot take an offset
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("pmos_lvt  l=20n nfin=4", "pmos_lvt  l=20n"),
    ("pmos_lvt  l=20n nfin=4", "pmos_lvt  l=20n nfin=4 delvtrand=0.001"),
    ("pmos_lvt  l=20n nfin=4", "pmos_lvt  l=20n nfin=2.5"),
    ("pmos_lvt  l=20n nfin=4", "pmos_lvt  l=20n nfin={fins}"),
    ("pmos_lvt  l=20n nfin=4", "pmos_lvt  l=20n nfin=4 nfin=2"),
    ("pmos_lvt  l=20n nfin=4", "nokit_pmos  l=20n nfin=4"),
    ("bias      vdd       vdd   pmos_lvt", "bias      vdd       pmos_lvt"),
    ("Rbias  vdd       bias      {10k*rscale}", "Bbias  vdd       bias      v=0.3"),
])
def test_unreadable_device_fails(old, new):
    text = case("mismatch_cells.sp").replace(old, new, 1)
    assert text != case("mismatch_cells.sp")
    with pytest.raises(MismatchError):
        mismatch.apply(text, 1, ["cp"], SIGMA)


def test_unknown_subcircuit_fails():
    with pytest.raises(MismatchError):
        mismatch.apply(case("mismatch_cells.sp"), 1, ["cp", "clock_gate"], SIGMA)


def test_subcircuit_without_devices_fails():
    text = case("mismatch_cells.sp") + "\n.subckt empty a b\nRx a b {1k*rscale}\n.ends empty\n"
    with pytest.raises(MismatchError):
        mismatch.apply(text, 1, ["empty"], SIGMA)


@pytest.mark.parametrize("seed, sigma", [(-1, SIGMA), (1.5, SIGMA), (1, 0.0), (1, -SIGMA)])
def test_bad_seed_or_sigma_fails(seed, sigma):
    with pytest.raises(MismatchError):
        mismatch.apply(case("mismatch_cells.sp"), seed, ["cp"], sigma)


def test_sigma_read_from_header():
    header = rundir.header_text(rundir.corners()["ss"])
    assert mismatch.sigma_vt_fin(header) == pytest.approx(0.010)
    assert mismatch.sigma_vt_fin(header + ".param sigma_vt_fin=20m\n") == pytest.approx(0.020)


@pytest.mark.parametrize("line", ["", ".param sigma_vt_fin=0\n", ".param sigma_vt_fin=ten\n"])
def test_sigma_missing_or_bad_fails(line):
    header = "* tt\n.param vdd=0.7\n" + line
    with pytest.raises(MismatchError):
        mismatch.sigma_vt_fin(header)


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def test_pump_seed_known():
    value, code, point = mismatch.pump_seed(case("mismatch_cp.log"))
    assert (code, point) == (6, "hi")
    assert value == pytest.approx(2 * 1.0 / 21.0, rel=1e-9)


def test_pump_seed_worst_in_the_earlier_code():
    text = case("mismatch_cp.log").replace("idn_lo_c5 = 1.08E-05", "idn_lo_c5 = 1.2E-05")
    value, code, point = mismatch.pump_seed(text)
    assert (code, point) == (5, "lo")
    assert value == pytest.approx(-2 * 2.0 / 22.0, rel=1e-9)


def test_pump_at_known():
    up, down, value = mismatch.pump_at(case("mismatch_cp.log"), 7, "mid")
    assert (up, down) == (1e-05, 1.02e-05)
    assert value == pytest.approx(-2 * 0.2 / 20.2, rel=1e-9)


def test_pfd_seed_known():
    assert mismatch.pfd_seed(case("blockdecks_pfd_good.log")) == pytest.approx(0.252e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new", [
    ("iup_mid_c6 = 1E-05", "iup_mid_c6 = 1E-05x"),
    ("iup_mid_c6 = 1E-05", "iup_mid_c6 = nan"),
    ("idn_hi_c4 = 1E-05", ""),
    ("codes_done = 4", "codes_done = 2"),
    ("codes_done = 4", ""),
])
def test_garbled_pump_log_fails(old, new):
    text = case("mismatch_cp.log").replace(old, new)
    with pytest.raises(MeasureError):
        mismatch.pump_seed(text)


@pytest.mark.parametrize("old, new", [
    ("up_width_s = 4.5839E-11", "up_width_s = 4.58.39E-11"),
    ("dn_width_s = 4.5587E-11", ""),
    ("sim_end_s = 6E-09", "sim_end_s = 3E-09"),
])
def test_garbled_pfd_log_fails(old, new):
    text = case("blockdecks_pfd_good.log").replace(old, new)
    with pytest.raises(MeasureError):
        mismatch.pfd_seed(text)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        mismatch.pump_seed("")
    with pytest.raises(MeasureError):
        mismatch.pfd_seed("ngspice aborted\n")


# ----------------------------------------------------------------------------
# Worst of the seeds
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [
    ({1: 0.03, 2: -0.05}, (2, -0.05)),
    ({2: -0.05, 1: 0.03}, (2, -0.05)),
    ({1: -0.05, 2: 0.03}, (1, -0.05)),
    ({2: 0.03, 1: -0.05}, (1, -0.05)),
    ({1: 0.06, 2: -0.05}, (1, 0.06)),
    ({2: -0.05, 1: 0.06}, (1, 0.06)),
    ({3: 0.05, 1: -0.05}, (1, -0.05)),
    ({1: -0.05, 3: 0.05}, (1, -0.05)),
])
def test_worst_seed_in_both_orders(values, expected):
    assert mismatch.worst_of_seeds(values) == expected


@pytest.mark.parametrize("values", [{}, {1: 0.01, 2: float("nan")}, {1: "0.01"}])
def test_worst_of_bad_seeds_fails(values):
    with pytest.raises(MeasureError):
        mismatch.worst_of_seeds(values)


@pytest.mark.parametrize("vctrl, point", [(0.20, "lo"), (0.30, "mid"), (0.40, "hi"), (0.5, "hi")])
def test_nearest_point(vctrl, point):
    assert mismatch.nearest_point(vctrl) == point


def test_vctrl_far_outside_fails():
    with pytest.raises(MismatchError):
        mismatch.nearest_point(0.65)


# ----------------------------------------------------------------------------
# Runs over seeds, with logs in place of ngspice
# ----------------------------------------------------------------------------
def fake_corner(tmp_path):
    header = rundir.header_text(rundir.corners()["tt"])
    return SimpleNamespace(cells=case("mismatch_cells.sp"), header=header, work=tmp_path)


def fake_logs(pump_by_seed, skew_by_seed, seen):
    """run_deck stand-in: seed s gives up current 10 uA + pump_by_seed[s]
    at code 6 hi, and an UP pulse skew_by_seed[s] wider than DN."""

    def run_deck(corner, name, deck, params):
        seed = int(name.rsplit("_s", 1)[1])
        seen.append((name, mismatch.offsets(corner.cells)))
        if deck == "pfd.sp":
            width = 4.5587e-11 + skew_by_seed[seed]
            return None, case("blockdecks_pfd_good.log").replace("up_width_s = 4.5839E-11", f"up_width_s = {width:.6e}")
        up = 1e-05 + pump_by_seed[seed]
        text = case("mismatch_cp.log").replace("iup_hi_c6 = 1.1E-05", f"iup_hi_c6 = {up:.6e}")
        return None, text.replace("idn_lo_c5 = 1.08E-05", "idn_lo_c5 = 1E-05").replace("idn_mid_c7 = 1.02E-05", "idn_mid_c7 = 1E-05")

    return run_deck


def test_blocks_figures_picks_worst(tmp_path, monkeypatch):
    pump = {1: 0.1e-6, 2: -0.9e-6, 3: 0.5e-6}
    skew = {1: 2e-12, 2: -1e-12, 3: 0.5e-12}
    seen = []
    monkeypatch.setattr(mismatch, "run_deck", fake_logs(pump, skew, seen))
    figures, lines = mismatch.blocks_figures(fake_corner(tmp_path), seeds=(1, 2, 3))
    assert figures["pump_mismatch_seed"] == 2
    assert figures["pump_mismatch_seeds_pct"] == pytest.approx(100 * 2 * -0.9 / 19.1, rel=1e-6)
    assert figures["pfd_skew_seeds_ps"] == pytest.approx(2.0, rel=1e-4)
    assert any("seed 2, code 6, 0.45 V" in line for line in lines)
    assert {name for name, _ in seen} == {f"mismatch_{deck}_s{seed}" for deck in ("pump", "pfd") for seed in (1, 2, 3)}
    assert all({key[0] for key in offsets} == {"cp", "pfd"} for _, offsets in seen)


def test_worst_seed_picks_worst_in_both_orders(tmp_path, monkeypatch):
    for seeds in ((1, 2, 3), (3, 2, 1)):
        seen = []
        monkeypatch.setattr(mismatch, "run_deck", fake_logs({1: 0.3e-6, 2: 0.2e-6, 3: -0.6e-6}, {}, seen))
        seed, figures = mismatch.worst_seed(fake_corner(tmp_path), 6, tmp_path / "trim", vctrl=0.44, seeds=seeds)
        assert seed == 3
        assert figures["pump_mismatch"] == pytest.approx(2 * -0.6 / 19.4, rel=1e-6)
        assert figures["vctrl_v"] == 0.45
        assert figures["mismatch_by_seed"][1] == pytest.approx(2 * 0.3 / 20.3, rel=1e-6)


def test_worst_seed_refuses_code_outside_range(tmp_path):
    with pytest.raises(MismatchError):
        mismatch.worst_seed(fake_corner(tmp_path), 32, tmp_path)
