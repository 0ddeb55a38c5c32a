# ============================================================================
# test_cp_offset.py  Zero crossing of the pump's net charge against skew
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cp_offset  # noqa: E402
from bench_common import BenchError  # noqa: E402


def line(slope_fc_per_ps, zero_ps, skews=cp_offset.SKEWS_PS):
    return {skew: slope_fc_per_ps * (zero_ps - skew) for skew in skews}


# known answers
def test_zero_of_a_straight_line():
    assert cp_offset.zero_skew(line(0.025, -5.0)) == pytest.approx(-5.0, abs=1e-9)


def test_zero_of_the_worst_seed_before_the_buffer_was_drawn_again():
    # charges per cycle (fC) of the tt runs on seed 4 with the 2-fin dump buffer
    points = {-40: -0.2600, -30: -0.4631, -20: -0.6669, -10: -0.8734, 0: -1.0857}
    # the crossing lies beyond -40 ps; the bench's skews reach -60 for it
    with pytest.raises(BenchError, match="one sign"):
        cp_offset.zero_skew(points)
    points[-60] = 0.15  # made up, on the line's slope
    assert cp_offset.zero_skew(points) == pytest.approx(-60 + 20 * 0.15 / 0.41, abs=1e-6)


def test_factor_of_two_in_slope_does_not_move_the_zero_but_offset_does():
    assert cp_offset.zero_skew(line(0.05, 12.0)) == pytest.approx(12.0)
    assert cp_offset.zero_skew(line(0.025, 6.0)) != pytest.approx(12.0, abs=1.0)


def test_order_of_the_points_does_not_matter():
    points = line(0.02, 3.0)
    backwards = dict(reversed(list(points.items())))
    assert cp_offset.zero_skew(backwards) == pytest.approx(cp_offset.zero_skew(points))


# a swapped sign or no crossing is undecided
def test_charge_that_rises_with_skew_fails():
    with pytest.raises(BenchError, match="does not fall"):
        cp_offset.zero_skew(line(-0.025, 0.0))


def test_one_sign_fails():
    with pytest.raises(BenchError, match="one sign"):
        cp_offset.zero_skew(line(0.025, 100.0))


def test_too_few_points_fail():
    with pytest.raises(BenchError, match="two skews"):
        cp_offset.zero_skew({0: 1.0})


# deck output
DUMP = "dump_first_v = 0.36520\ndump_last_v = 0.36521\n"


def test_charge_line_is_read():
    charge, dump = cp_offset.charge_per_cycle("x\nq_cycle_fc = -2.5E-01\n" + DUMP)
    assert charge == pytest.approx(-0.25)
    assert dump == pytest.approx(0.36521)


@pytest.mark.parametrize("log", ["", "q_cycle_fc = abc\n", "q_cycle_fc = 1\nq_cycle_fc = 2\n", "q_cycle_fc = nan\n"])
def test_garbled_or_missing_charge_fails(log):
    with pytest.raises(BenchError):
        cp_offset.charge_per_cycle(log + DUMP)


def test_missing_dump_level_fails():
    with pytest.raises(BenchError, match="dump_last_v"):
        cp_offset.charge_per_cycle("q_cycle_fc = 0.1\ndump_first_v = 0.36\n")


@pytest.mark.parametrize("first, last", [(0.3822, 0.3508), (0.3508, 0.3822)])
def test_drifting_dump_node_fails_either_way(first, last):
    # the 2-fin buffer's dump node at tt on seed 4 moved from 0.3822 to 0.3508 V
    log = f"q_cycle_fc = -0.146\ndump_first_v = {first}\ndump_last_v = {last}\n"
    with pytest.raises(BenchError, match="moved"):
        cp_offset.charge_per_cycle(log)


def test_drift_just_inside_the_limit_passes():
    log = "q_cycle_fc = 0.1\ndump_first_v = 0.3650\ndump_last_v = 0.3654\n"
    assert cp_offset.charge_per_cycle(log)[0] == pytest.approx(0.1)
