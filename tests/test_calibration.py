# ============================================================================
# test_calibration.py  Band search and pump trim of the trim bench
# ============================================================================

import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import calibration  # noqa: E402
from bench_common import BenchError  # noqa: E402

F_REF = 250e6
VDD = 0.7
VOLTAGES = [0.20, 0.28, 0.35, 0.42, 0.45]
RULES = calibration.Rules(search_window=128, trim_window=1024, search_target=128, lock_target=1024,
                          trim_k=1434, gain_min=46, gain_max=1500)


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------
def frequency(band, vctrl, gain=3.0e9, step=0.12e9):
    """Hz, band 12 at 4.0 GHz near 0.36 V, bands unequally spaced."""
    return 4.0e9 + step * (band - 12) + 1e6 * band * band - 144e6 - gain * (vctrl - 0.36)


def fake_runs(record, **shape):
    def curves_for(bands):
        record.append(list(bands))
        return {band: [frequency(band, v, **shape) for v in VOLTAGES] for band in bands}

    return curves_for


def walk_from_zero(**shape):
    """The band that the upward walk over all 32 bands keeps."""
    counts = [frequency(band, 0.35, **shape) * 128 / (16 * F_REF) for band in range(32)]
    for band, count in enumerate(counts):
        if count >= 128:
            return band - 1 if band and 128 - counts[band - 1] < count - 128 else band
    return 31


# ----------------------------------------------------------------------------
# Constants of the logic
# ----------------------------------------------------------------------------
def test_rules_read_from_the_rtl():
    assert calibration.logic_rules() == RULES


@pytest.mark.parametrize("name, old, new, match", [
    ("pll_ctrl.sv", "pump_trim u_trim (", "pump_trim #(.TRIM_K(1000)) u_trim (", "pump_trim"),
    ("pump_trim.sv", "TRIM_K     = 1434", "TRIM_GAIN  = 1434", "TRIM_K"),
    ("lock_point.sv", "TARGET = 1024", "TARGET = 1024.0", "TARGET"),
])
def test_changed_rtl_fails(tmp_path, name, old, new, match):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    path = folder / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(BenchError, match=match):
        calibration.logic_rules(folder)


def test_a_parameter_given_twice_fails():
    text = (CASES / "rtl_parameter_twice.sv").read_text()
    with pytest.raises(BenchError, match="2 defaults"):
        calibration.rtl_parameter(text, "TRIM_K", "rtl_parameter_twice.sv")
    assert calibration.rtl_parameter(text, "GAIN_MIN", "rtl_parameter_twice.sv") == 46


# ----------------------------------------------------------------------------
# Counts and trim
# ----------------------------------------------------------------------------
def test_window_count_known_answer():
    assert calibration.window_count(4.0e9, 1024, 16, F_REF) == pytest.approx(1024)
    assert calibration.window_count(4.0e9, 128, 16, F_REF) == pytest.approx(128)
    assert calibration.window_count(3.75e9, 1024, 12, F_REF) == pytest.approx(1280)


def test_trim_counts_read_force_lo_then_force_hi():
    # 0.40 and 0.60 of 0.7 V are the points at 0.28 and 0.42 V
    curve = [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.7e9]
    low, high = calibration.trim_counts(curve, VOLTAGES, VDD, RULES, 16, F_REF)
    assert low == pytest.approx(4.2e9 * 1024 / (16 * F_REF))
    assert high == pytest.approx(3.8e9 * 1024 / (16 * F_REF))


@pytest.mark.parametrize("count, choices", [(126.19, [125, 126, 127]), (1024.0, [1023, 1024, 1025]),
                                            (127.5, [127, 128, 129]), (0.6, [0, 1, 2])])
def test_count_choices_known_answers(count, choices):
    assert calibration.count_choices(count) == choices


@pytest.mark.parametrize("count", [float("nan"), float("inf"), -126.19, 0.0])
def test_count_choices_of_a_bad_count_fail(count):
    with pytest.raises(BenchError, match="not a positive number"):
        calibration.count_choices(count)


@pytest.mark.parametrize("count, likely", [(126.19, 126), (126.5, 127), (126.51, 127), (129.96, 130),
                                           (1072.49, 1072), (0.6, 1)])
def test_likely_count_known_answers(count, likely):
    assert calibration.likely_count(count) == [likely]


@pytest.mark.parametrize("count", [float("nan"), float("inf"), -126.19, 0.0, "126.19", None])
def test_likely_count_of_a_bad_count_fails(count):
    with pytest.raises(BenchError, match="not a positive number"):
        calibration.likely_count(count)


def counter_holds(count, phases=1000):
    """Whole counts of divider edges in a window of count periods, over evenly spread phases."""
    held = [sum(1 for edge in range(int(count) + 2) if 0 <= edge + phase / phases < count) for phase in range(phases)]
    return {value: held.count(value) for value in set(held)}


@pytest.mark.parametrize("count", [126.19, 126.4, 126.6, 129.96, 1072.49, 1072.51, 973.16])
def test_likely_count_is_the_count_held_most_often(count):
    held = counter_holds(count)
    assert sorted(held) == [math.floor(count), math.floor(count) + 1]
    assert calibration.likely_count(count) == [max(held, key=held.get)]


def test_likely_count_is_one_of_the_choices():
    for count in [0.6 + 0.37 * index for index in range(3000)]:
        assert calibration.likely_count(count)[0] in calibration.count_choices(count)


@pytest.mark.parametrize("gain, code", [(90, 16), (111, 13), (85, 17), (74, 19), (180, 8), (46, 31), (1500, 1)])
def test_trim_code_known_answers(gain, code):
    assert calibration.trim_code(gain, RULES) == code


def test_trim_code_rounds_the_quotient():
    for gain in range(46, 1501):
        expected = min(31, max(1, math.floor(1434 / gain + 0.5)))
        assert calibration.trim_code(gain, RULES) == expected
    assert calibration.trim_code(1434 / 15.5, RULES) == 16
    assert calibration.trim_code(1434 / 15.5 + 0.01, RULES) == 15


@pytest.mark.parametrize("gain", [45.9, 1500.1, -90, 0, float("nan")])
def test_gain_outside_the_logic_range_fails(gain):
    with pytest.raises(BenchError, match="fault"):
        calibration.trim_code(gain, RULES)


@pytest.mark.parametrize("low, high, move", [
    (1072.3, 960.4, 0), (1000, 960, 1), (1150, 1030, -1), (1030, 1150, 1), (1024, 1024, 0),
    (1005, 950, 1), (954, 801, 1), (1010, 950, 0),
])
def test_band_move_known_answers(low, high, move):
    assert calibration.band_move(low, high, RULES) == move


def test_level_index_needs_the_force_level():
    assert calibration.level_index(VOLTAGES, 0.28) == 1
    with pytest.raises(BenchError, match="0.3000"):
        calibration.level_index(VOLTAGES, 0.30)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------
def middles(values, first):
    return {first + index: value * 1e9 for index, value in enumerate(values)}


def test_search_keeps_the_nearer_lower_band():
    assert calibration.search(middles([3.80, 3.97, 4.20], 10), 16, RULES, F_REF) == ([11], None)


def test_search_keeps_the_nearer_upper_band():
    assert calibration.search(middles([3.80, 3.85, 4.02], 10), 16, RULES, F_REF) == ([12], None)


def test_search_keeps_both_bands_of_a_near_tie():
    # the ff bands 13 to 15 of the trim bench, 1.81 and 1.96 counts from the target
    assert calibration.search(middles([3.8123, 3.9435, 4.0614], 13), 16, RULES, F_REF) == ([14, 15], None)
    assert calibration.search(middles([3.90, 3.9375, 4.0625], 10), 16, RULES, F_REF) == ([11, 12], None)


@pytest.mark.parametrize("values, kept", [
    # counts 126.19 and 129.96, held as 126 and 130: equally near, the upper band
    ([3.8123, 3.9435, 4.0614], [15]),
    # counts 126.60 and 129.96, held as 127 and 130: the lower band
    ([3.8123, 3.9563, 4.0614], [14]),
    # counts 126.40 and 129.40, held as 126 and 129: the upper band
    ([3.8123, 3.9500, 4.0438], [15]),
    # counts 126.60 and 129.40, held as 127 and 129: a tie, the upper band
    ([3.8123, 3.9563, 4.0438], [15]),
])
def test_search_on_likely_counts_keeps_one_band(values, kept):
    assert calibration.search(middles(values, 13), 16, RULES, F_REF, calibration.likely_count) == (kept, None)


def test_search_runs_a_lower_band_when_the_lowest_can_pass():
    assert calibration.search(middles([4.01, 4.10, 4.20], 10), 16, RULES, F_REF) == (None, 9)
    assert calibration.search(middles([3.985, 4.10, 4.20], 10), 16, RULES, F_REF) == (None, 9)
    assert calibration.search(middles([4.01, 4.10, 4.20], 0), 16, RULES, F_REF) == ([0], None)


def test_search_runs_a_higher_band_when_the_highest_can_fall_short():
    assert calibration.search(middles([3.70, 3.80, 3.90], 10), 16, RULES, F_REF) == (None, 13)
    assert calibration.search(middles([3.70, 3.80, 4.01], 10), 16, RULES, F_REF) == (None, 13)
    assert calibration.search(middles([3.70, 3.80, 3.90], 29), 16, RULES, F_REF) == ([31], None)


def test_search_counts_at_the_ratio():
    assert calibration.search(middles([1.90, 1.985, 2.10], 10), 8, RULES, F_REF) == ([11], None)
    assert calibration.search(middles([1.90, 1.985, 2.10], 10), 16, RULES, F_REF) == (None, 13)


@pytest.mark.parametrize("values", [{10: 3.9e9, 12: 4.1e9}, {10: 3.9e9, 11: 4.1e9, 12: 4.0e9},
                                    {10: 4.1e9, 11: 3.9e9}])
def test_search_needs_consecutive_rising_bands(values):
    with pytest.raises(BenchError):
        calibration.search(values, 16, RULES, F_REF)


def test_hint_from_the_committed_table():
    assert calibration.hint_band((CASES / "ring_middle_good.txt").read_text(), "good", 4.0e9) == 12


@pytest.mark.parametrize("name", ["ring_middle_short.txt", "ring_middle_garbled.txt"])
def test_hint_from_a_bad_table_fails(name):
    with pytest.raises(BenchError):
        calibration.hint_band((CASES / name).read_text(), name, 4.0e9)


# ----------------------------------------------------------------------------
# Cold start
# ----------------------------------------------------------------------------
def test_start_at_the_hint_runs_three_bands():
    record = []
    starts, curves = calibration.calibrate(fake_runs(record), 12, VOLTAGES, VDD, 16, RULES, F_REF)
    assert record == [[11, 12, 13]]
    assert walk_from_zero() == 12
    # counts 1085.44 and 977.92, gains 105 to 109 counts
    assert starts == [calibration.Start(12, 13, 0), calibration.Start(12, 14, 0)]
    assert sorted(curves) == [11, 12, 13]


@pytest.mark.parametrize("hint", [0, 5, 10, 14, 20, 31])
def test_start_from_a_wrong_hint_walks_to_the_same_band(hint):
    record = []
    starts, _ = calibration.calibrate(fake_runs(record), hint, VOLTAGES, VDD, 16, RULES, F_REF)
    assert [(start.band, start.code) for start in starts] == [(12, 13), (12, 14)]
    assert len(record) > 1
    for bands in record:
        assert bands == list(range(bands[0], bands[-1] + 1)) and len(bands) <= 3


def test_start_at_twice_the_gain_takes_half_the_code():
    starts = calibration.calibrate(fake_runs([], gain=6.0e9), 12, VOLTAGES, VDD, 16, RULES, F_REF)[0]
    assert {start.code for start in starts} == {7}


def table_runs(record, table):
    def curves_for(bands):
        record.append(list(bands))
        return {band: [value * 1e9 for value in table[band]] for band in bands}

    return curves_for


# GHz at VOLTAGES. Band 12 is nearer the target at force_mid but extrapolates
# short of it at 0.35 of vdd, and band 13 reaches.
SLOW_BAND = {
    11: [3.54, 3.49, 3.45, 3.30, 3.25],
    12: [3.94, 3.89, 3.85, 3.70, 3.65],
    13: [4.50, 4.40, 4.25, 3.99, 3.95],
}

# Band 12 passes the target at force_mid and still passes it at 0.60 of vdd,
# and band 11 reaches it above 0.20 V.
FAST_BAND = {
    11: [4.15, 3.95, 3.75, 3.53, 3.48],
    12: [4.45, 4.30, 4.03, 4.02, 4.00],
    13: [4.80, 4.60, 4.40, 4.30, 4.20],
}


def test_start_moves_a_slow_band_up_once():
    record = []
    starts, _ = calibration.calibrate(table_runs(record, SLOW_BAND), 12, VOLTAGES, VDD, 16, RULES, F_REF)
    assert starts == [calibration.Start(13, 13, 1), calibration.Start(13, 14, 1)]
    assert record == [[11, 12, 13]]


def test_start_moves_a_fast_band_down_once():
    starts, _ = calibration.calibrate(table_runs([], FAST_BAND), 12, VOLTAGES, VDD, 16, RULES, F_REF)
    assert starts == [calibration.Start(11, 13, -1), calibration.Start(11, 14, -1)]


def test_likely_start_at_the_hint():
    record = []
    starts, _ = calibration.calibrate(fake_runs(record), 12, VOLTAGES, VDD, 16, RULES, F_REF,
                                      calibration.likely_count)
    # counts 1085.44 and 977.92, held as 1085 and 978, gain 107
    assert starts == [calibration.Start(12, 13, 0)]
    assert record == [[11, 12, 13]]


# gains of 1126 - 1021 = 105 and 978 - 870 = 108 counts
@pytest.mark.parametrize("table, start", [(SLOW_BAND, calibration.Start(13, 14, 1)),
                                          (FAST_BAND, calibration.Start(11, 13, -1))])
def test_likely_start_moves_the_band_once(table, start):
    starts, _ = calibration.calibrate(table_runs([], table), 12, VOLTAGES, VDD, 16, RULES, F_REF,
                                      calibration.likely_count)
    assert starts == [start]


def test_a_band_moved_down_that_falls_short_at_the_window_end_fails():
    # Band 11 reads 3.95 GHz at 0.20 V, short of 4.0 GHz, while a line
    # through its counts at 0.40 and 0.60 of vdd passes 4.0 GHz at 0.30 of vdd.
    table = dict(FAST_BAND)
    table[11] = [3.95, 3.82, 3.60, 3.40, 3.35]
    with pytest.raises(BenchError, match="miss the target"):
        calibration.calibrate(table_runs([], table), 12, VOLTAGES, VDD, 16, RULES, F_REF)


def test_a_band_that_moves_twice_fails():
    table = dict(SLOW_BAND)
    table[13] = [4.45, 4.35, 4.20, 4.05, 4.00]
    with pytest.raises(BenchError, match="miss the target"):
        calibration.calibrate(table_runs([], table), 12, VOLTAGES, VDD, 16, RULES, F_REF)


def test_a_flat_ring_fails_the_gain_check():
    with pytest.raises(BenchError, match="fault"):
        calibration.calibrate(fake_runs([], gain=0.1e9), 12, VOLTAGES, VDD, 16, RULES, F_REF)


def test_curves_without_the_force_levels_fail():
    with pytest.raises(BenchError, match="force level"):
        calibration.calibrate(fake_runs([]), 12, VOLTAGES, 0.665, 16, RULES, F_REF)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def trim_bench(monkeypatch, tmp_path, name="tt", pump_scale=1.0, slope=2.5e9):
    import model_fit
    import pll_bench
    import ring

    tables = tmp_path / "tables"
    tables.mkdir(parents=True)
    shutil.copy(CASES / "ring_middle_good.txt", tables / "tt.txt")
    monkeypatch.setattr(pll_bench, "RING_TABLES", tables)
    monkeypatch.setattr(pll_bench.blockdecks, "pump_currents", lambda corner, codes: {
        code: (2.5625e-6 * code * pump_scale, 2.4375e-6 * code * pump_scale) for code in codes})
    runs = []

    def band_curves(corner, run, bands, reverse_first):
        runs.append((run, bands, reverse_first))
        return {band: [4.0e9 + 0.3e9 * (band - 12) - slope * (v - 0.35) for v in VOLTAGES] for band in bands}

    monkeypatch.setattr(ring, "band_curves", band_curves)
    monkeypatch.setattr(model_fit, "filter_values", lambda cells, header: (6.0e3, 16e-12, 0.9e-12))
    corner = SimpleNamespace(name=name, vdd=VDD, work=tmp_path, cells="", header="")
    pll_bench.run_trim(corner)
    return runs


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_trim_bench_known_answer(monkeypatch, tmp_path, capsys):
    assert trim_bench(monkeypatch, tmp_path) == [("bands1", [11, 12, 13], True)]
    figures = printed(capsys.readouterr().out)
    assert (figures["starts"], figures["band"], figures["trim_code"]) == (1, 12, 16)
    assert figures["icp_ua"] == pytest.approx(40.0)
    assert figures["kvco_ghz_per_v"] == pytest.approx(2.5)
    assert figures["bandwidth_max_mhz"] == pytest.approx(9.3, rel=1e-2)
    assert figures["bandwidth_min_mhz"] == figures["bandwidth_max_mhz"]
    assert figures["phase_margin_deg"] == pytest.approx(59.0, abs=1.0)


def test_trim_bench_takes_the_extremes_over_the_starts(monkeypatch, tmp_path, capsys):
    from model.loop import Loop, figures

    # gains of 85 to 89 counts, codes 16 and 17
    trim_bench(monkeypatch, tmp_path, slope=2.44e9)
    found = printed(capsys.readouterr().out)
    low, high = (figures(Loop(icp=2.5e-6 * code, r=6.0e3, c1=16e-12, c2=0.9e-12, kvco=2.44e9, ratio=16,
                              delay=2e-9)) for code in (16, 17))
    assert (found["starts"], found["trim_code"]) == (2, 17)
    assert found["bandwidth_min_mhz"] == pytest.approx(low.bandwidth_hz / 1e6, rel=1e-4)
    assert found["bandwidth_max_mhz"] == pytest.approx(high.bandwidth_hz / 1e6, rel=1e-4)
    assert found["phase_margin_deg"] == pytest.approx(min(low.phase_margin_deg, high.phase_margin_deg), rel=1e-4)
    assert found["icp_ua"] == pytest.approx(42.5)


def test_trim_bench_follows_the_pump(monkeypatch, tmp_path, capsys):
    trim_bench(monkeypatch, tmp_path, pump_scale=2.0)
    assert printed(capsys.readouterr().out)["bandwidth_max_mhz"] > 1.5 * 9.3


def test_trim_bench_without_a_committed_table_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no ring table"):
        trim_bench(monkeypatch, tmp_path, name="nokit")


# ----------------------------------------------------------------------------
# Loop start
# ----------------------------------------------------------------------------
def loop_start(monkeypatch, tmp_path, table="ring_middle_good.txt", name="tt", slope=2.5e9):
    import pll_bench
    import ring

    tables = tmp_path / "tables"
    tables.mkdir(parents=True)
    shutil.copy(CASES / table, tables / "tt.txt")
    monkeypatch.setattr(pll_bench, "RING_TABLES", tables)
    monkeypatch.setattr(pll_bench.blockdecks, "pfd", lambda corner: {"pfd_reset_s": 40e-12})
    runs = []

    def band_curves(corner, run, bands, reverse_first):
        runs.append((run, bands, reverse_first))
        return {band: [4.0e9 + 0.3e9 * (band - 12) - slope * (v - 0.35) for v in VOLTAGES] for band in bands}

    monkeypatch.setattr(ring, "band_curves", band_curves)
    corner = SimpleNamespace(name=name, vdd=VDD, work=tmp_path, cells="", header="")
    return pll_bench.loop_start(corner), runs


def test_loop_start_known_answer(monkeypatch, tmp_path):
    # counts 1068.8 and 979.2, held as 1069 and 979, gain 90
    (start, vlock, reset), runs = loop_start(monkeypatch, tmp_path)
    assert start == calibration.Start(12, 16, 0)
    assert vlock == pytest.approx(0.35, abs=1e-6)
    assert reset == 40e-12
    assert runs == [("bands1", [11, 12, 13], True)]


def test_loop_start_takes_the_likely_code_of_two(monkeypatch, tmp_path, capsys):
    # counts 1067.72 and 980.28, held as 1068 and 980, gain 88; the trim
    # bench also allows gains of 86 to 90 and code 17
    (start, _, _), _ = loop_start(monkeypatch, tmp_path, slope=2.44e9)
    assert start == calibration.Start(12, 16, 0)
    assert "loop start N=16: band 12 trim 16 moved 0 counts 1068/980 (unrounded 1067.72/980.28)" in \
        capsys.readouterr().out


def test_loop_start_is_among_the_trim_bench_starts(monkeypatch, tmp_path, capsys):
    found = []
    for slope in (2.2e9, 2.44e9, 2.5e9, 3.1e9):
        (start, _, _), _ = loop_start(monkeypatch, tmp_path / f"loop{slope:g}", slope=slope)
        trim_bench(monkeypatch, tmp_path / f"trim{slope:g}", slope=slope)
        lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("trim N=16:")]
        codes = {int(line.split()[5]) for line in lines}
        assert start.code in codes
        found.append(start.code)
    assert found == sorted(found, reverse=True) and len(set(found)) > 2


def test_loop_start_without_a_committed_table_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="no ring table"):
        loop_start(monkeypatch, tmp_path, name="nokit")


def test_loop_start_from_a_garbled_table_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        loop_start(monkeypatch, tmp_path, table="ring_middle_garbled.txt")
