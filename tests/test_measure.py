# ============================================================================
# test_measure.py  Known answers and failures of the bench measurements
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import (  # noqa: E402
    MeasureError,
    _log_faults,
    band_figures,
    check_end,
    crossings,
    differential,
    edges_per_period,
    figure,
    frequency,
    lock_error_ps,
    mean_power_mw,
    overlap_widths,
    parse_figures,
    phase_drift,
    phase_errors,
    read_wrdata,
    run_ngspice,
    settle_time,
    spread_at,
    spur_dbc,
)

CASES = Path(__file__).resolve().parent / "cases"
REFERENCE_PERIOD = 4e-9
CLOCK_PERIOD = 250e-12


def write_wrdata(path, names, rows):
    lines = [" ".join(names)] + [" ".join(str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_edges(count, start=13e-12, time_amplitude=0.0, phase=0.7):
    """4 GHz edges with sinusoidal time modulation at 250 MHz."""
    ideal = start + CLOCK_PERIOD * np.arange(count)
    return ideal + time_amplitude * np.sin(2 * np.pi * ideal / REFERENCE_PERIOD + phase)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------

def test_read_wrdata_case():
    data = read_wrdata(CASES / "measure_wrdata.txt")
    assert list(data) == ["time", "v(ref)", "v(div)", "i(vdd)"]
    assert data["time"][-1] == pytest.approx(5e-12, rel=1e-6, abs=0)
    assert data["V(REF)"][2] == pytest.approx(0.7)
    assert "I(VDD)" in data


def test_read_wrdata_unknown_vector():
    data = read_wrdata(CASES / "measure_wrdata.txt")
    with pytest.raises(MeasureError):
        data["v(out)"]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(a)\n",
        " time v(a)\n 0 1\n",
        " 0 1\n 1 2\n 2 3\n",
        " time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n",
        " time v(a)\n 0 1\n 1e-12 2 5\n 2e-12 3\n",
        " time v(a)\n 0 1\n 1e-12 nan\n 2e-12 3\n",
        " time v(a)\n 0 1\n 2e-12 2\n 1e-12 3\n",
        " time v(a) time v(b)\n 0 1 0 1\n 1e-12 2 1e-12 2\n",
    ],
    ids=[
        "empty",
        "header only",
        "one row",
        "no header",
        "garbled field",
        "ragged row",
        "nan",
        "time backwards",
        "not single scale",
    ],
)
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_check_end():
    data = {"time": np.linspace(0, 20e-9, 201)}
    check_end(data, 20e-9)
    with pytest.raises(MeasureError):
        check_end({"time": np.linspace(0, 12.3e-9, 124)}, 20e-9)


# ----------------------------------------------------------------------------
# ngspice runs and logs
# ----------------------------------------------------------------------------

RC_DECK = """rc step
V1 in 0 PULSE(0 0.7 0 20p 20p 1n 2n)
R1 in out 1k
C1 out 0 100f
.options method=trap
.tran 1p 5n
{measure}
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(in) v(out)
.endc
.end
"""


def test_run_ngspice_passes(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(measure=".meas tran t_half WHEN v(out)=0.35 RISE=1"))
    text = run_ngspice("rc.sp", tmp_path, t_stop=5e-9, outputs=["out.txt"])
    assert (tmp_path / "rc.sp.log").is_file()

    # RC response to a 20 ps ramp, after the ramp has ended
    tau, ramp = 100e-12, 20e-12
    t_half = -tau * math.log(0.5 * ramp / (tau * (math.exp(ramp / tau) - 1)))
    assert figure(text, "t_half") == pytest.approx(t_half, rel=1e-3)


def test_run_ngspice_failed_measure(tmp_path):
    measure = ".meas tran t_never WHEN v(out)=2 RISE=1"
    (tmp_path / "rc.sp").write_text(RC_DECK.format(measure=measure))
    with pytest.raises(MeasureError):
        run_ngspice("rc.sp", tmp_path)


def test_run_ngspice_truncated(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(measure=""))
    with pytest.raises(MeasureError):
        run_ngspice("rc.sp", tmp_path, t_stop=10e-9, outputs=["out.txt"])


def test_run_ngspice_missing_output(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.format(measure=""))
    with pytest.raises(MeasureError):
        run_ngspice("rc.sp", tmp_path, outputs=["other.txt"])

    # a file left from an earlier run must not pass
    write_wrdata(tmp_path / "stale.txt", ["time", "v(out)"], [(0, 0), (5e-9, 0.7)])
    with pytest.raises(MeasureError):
        run_ngspice("rc.sp", tmp_path, t_stop=5e-9, outputs=["stale.txt"])


@pytest.mark.parametrize(
    "line, fault",
    [
        ("Error: measure  t_lock  trig(TRIG) : out of interval", True),
        ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-09", True),
        ("run simulation(s) aborted", True),
        ("Warning: singular matrix:  check node vctrl", True),
        ("Note: no error in netlist", False),
        ("lock_error          =  3.100000e-12", False),
        ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000", False),
    ],
)
def test_log_faults(line, fault):
    assert bool(_log_faults("Circuit: bench\n" + line + "\n")) == fault


def test_log_faults_stepping():
    recovered = (
        "Note: Starting dynamic gmin stepping\n"
        "Warning: singular matrix:  check node n.x1.ncap#t\n"
        "Note: Dynamic gmin stepping completed\n"
    )
    assert _log_faults(recovered) == []
    stuck = (
        "Note: Dynamic gmin stepping completed\n"
        "Warning: singular matrix:  check node n.x1.ncap#t\n"
    )
    assert len(_log_faults(stuck)) == 1


def test_run_ngspice_missing_deck(tmp_path):
    with pytest.raises(MeasureError):
        run_ngspice("absent.sp", tmp_path)


def test_parse_figures_case():
    figures = parse_figures((CASES / "measure_tran.log").read_text())
    assert figures["reset_width"] == pytest.approx(4.213375e-11, rel=1e-6, abs=0)
    assert figures["vctrl_max"] == pytest.approx(0.4502587)
    assert figures["t_lock"] == pytest.approx(2.07948e-09)
    assert "Stack" not in figures


def test_figure_missing_or_not_a_number():
    text = (CASES / "measure_tran.log").read_text()
    assert figure(text, "lock_error") == pytest.approx(3.1e-12, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        figure(text, "f_band")
    with pytest.raises(MeasureError):
        figure(text, "band_count")
    with pytest.raises(MeasureError):
        parse_figures("Total elapsed time (seconds) = 0.553\n")
    with pytest.raises(MeasureError):
        parse_figures("f_vco = 4.0e9\nf_vco = 3.9e9\n")
    assert parse_figures("f_vco = 4.000000e+09\nf_vco = 4e9\n") == {"f_vco": 4e9}


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def test_crossings_of_ramp():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.0, 11)
    assert crossings(t, v, 0.35, "rise") == pytest.approx([0.35e-9])
    assert crossings(t, v, 0.35, "fall").size == 0
    assert crossings(t, v[::-1], 0.35, "fall") == pytest.approx([0.65e-9])
    with pytest.raises(MeasureError):
        crossings(t, v, 0.35, "both")


def test_differential():
    data = read_wrdata(CASES / "measure_wrdata.txt")
    assert differential(data, "ref", "div") == pytest.approx([-0.7, -0.35, 0.35, 0.7, 0.35, -0.35])
    with pytest.raises(MeasureError):
        differential(data, "ref", "out")


def test_frequency_of_sine():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 3.7e9 * t + 0.4)
    assert frequency(t, v, 0.35, 2e-9, 18e-9) == pytest.approx(3.7e9, rel=1e-3)


def test_frequency_failures():
    t = np.arange(0, 20e-9, 1e-12)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 0.1e9 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35, 0, 20e-9 - 1e-12)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35, 1e-9, 25e-9)
    v[100] = np.nan
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35, 0, 10e-9)


# ----------------------------------------------------------------------------
# Phase error, lock and settling
# ----------------------------------------------------------------------------

def test_phase_errors_lag_and_lead():
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(30)

    times, errors = phase_errors(reference, reference + 37e-12)
    assert times.size == 29
    assert errors == pytest.approx(np.full(29, 37e-12), abs=1e-16)

    times, errors = phase_errors(reference, reference - 53e-12)
    assert times.size == 29
    assert errors == pytest.approx(np.full(29, -53e-12), abs=1e-16)


def test_phase_errors_slip():
    reference = REFERENCE_PERIOD * np.arange(30)
    divider = np.delete(reference + 10e-12, 12)
    with pytest.raises(MeasureError):
        phase_errors(reference, divider)
    times, errors = phase_errors(reference, divider, allow_slip=True)
    assert np.all(np.abs(errors) <= REFERENCE_PERIOD / 2)


def test_lock_error_picks_worst_in_both_orders():
    early = [400e-12, -300e-12]
    settled = [2e-12] * 18
    for last_two in ([30e-12, -45e-12], [-45e-12, 30e-12]):
        assert lock_error_ps(early + settled + last_two) == pytest.approx(45.0)
    with pytest.raises(MeasureError):
        lock_error_ps(settled)


def test_settle_time():
    times = np.arange(10) * REFERENCE_PERIOD
    errors = np.array([100, -60, 30, -12, 4, 6, -3, 2, 1, 1]) * 1e-12
    assert settle_time(times, errors, 10e-12) == pytest.approx(4 * REFERENCE_PERIOD)
    assert settle_time(times, errors, 5e-12) == pytest.approx(6 * REFERENCE_PERIOD)
    with pytest.raises(MeasureError):
        settle_time(times, errors, 0.5e-12)


# ----------------------------------------------------------------------------
# Lock checks
# ----------------------------------------------------------------------------

def test_edges_per_period():
    divider = 1e-9 + REFERENCE_PERIOD * np.arange(6)
    clock = clock_edges(16 * 7, start=1e-9 - 30e-12)
    assert edges_per_period(divider, clock).tolist() == [16] * 5

    for extra, missing in ((20, 50), (50, 20)):
        changed = np.sort(np.append(np.delete(clock, missing), clock[extra] + 0.5 * CLOCK_PERIOD))
        counts = edges_per_period(divider, changed).tolist()
        assert sorted(counts) == [15, 16, 16, 16, 17]
        assert counts[(extra - 1) // 16] == 17 and counts[(missing - 1) // 16] == 15


def test_edges_per_period_with_an_edge_on_the_boundary():
    # at N = 18 one clock edge sits on every divider edge, alternately 1 fs
    # before and after it, so counting from the boundaries themselves would
    # give 17 and 19 in turn
    period = REFERENCE_PERIOD / 18
    divider = 1e-9 + REFERENCE_PERIOD * np.arange(9)
    clock = 1e-9 - period + period * np.arange(18 * 9 + 3)
    clock[1::18] += 1e-15 * (-1) ** np.arange(clock[1::18].size)
    plain = np.diff(np.searchsorted(clock, divider, side="left")).tolist()
    assert sorted(set(plain)) == [17, 19]
    assert edges_per_period(divider, clock).tolist() == [18] * 8


def test_edges_per_period_against_a_moving_reference():
    # the divider's phase moves 3 ps a cycle against the reference, so the
    # clock edge that starts at a reference edge passes it; every divider
    # period still holds 18 clock periods while one reference period holds 17
    period = REFERENCE_PERIOD / 18
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(9)
    divider = reference - 12e-12 + 3e-12 * np.arange(9)
    clock = np.concatenate([start + period * np.arange(18) for start in divider[:-1]] + [divider[-1:]])
    clock = np.concatenate([[divider[0] - period], clock, divider[-1] + period * np.arange(1, 3)])
    by_reference = np.diff(np.searchsorted(clock, reference, side="left")).tolist()
    assert 17 in by_reference
    assert edges_per_period(divider, clock).tolist() == [18] * 8


def test_edges_per_period_failures():
    divider = 1e-9 + REFERENCE_PERIOD * np.arange(6)
    clock = clock_edges(16 * 7, start=1e-9 - 30e-12)
    with pytest.raises(MeasureError):
        edges_per_period(divider, clock[20:])
    with pytest.raises(MeasureError):
        edges_per_period(divider, clock[:-40])
    with pytest.raises(MeasureError):
        edges_per_period(divider[:1], clock)
    with pytest.raises(MeasureError):
        edges_per_period(divider[::-1], clock)
    garbled = clock.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        edges_per_period(divider, garbled)


def test_phase_drift():
    times = REFERENCE_PERIOD * np.arange(20)
    rising = 2e-12 + 0.05e-12 * np.arange(20)
    falling = -rising
    horizon = 200 * REFERENCE_PERIOD
    assert phase_drift(times, rising, horizon) == pytest.approx(2.95e-12 + 10e-12, rel=1e-6, abs=0)
    assert phase_drift(times, falling, horizon) == pytest.approx(2.95e-12 + 10e-12, rel=1e-6, abs=0)
    assert phase_drift(times, np.full(20, -4e-12), horizon) == pytest.approx(4e-12, rel=1e-6, abs=0)
    # a slope towards zero carries the error through it and out the other side
    towards = 6e-12 - 0.1e-12 * np.arange(20)
    assert phase_drift(times, towards, horizon) == pytest.approx(abs(4.1e-12 - 20e-12), rel=1e-6, abs=0)


def test_phase_drift_of_frequency_offset():
    # 100 ppm of a 4 ns period adds 0.4 ps a cycle, 80 ps over 200 cycles
    times = REFERENCE_PERIOD * np.arange(20)
    errors = 1e-12 + 0.4e-12 * np.arange(20)
    assert phase_drift(times, errors, 200 * REFERENCE_PERIOD) == pytest.approx(8.6e-12 + 80e-12, rel=1e-6, abs=0)
    assert phase_drift(times, -errors, 200 * REFERENCE_PERIOD) == pytest.approx(8.6e-12 + 80e-12, rel=1e-6, abs=0)


def test_phase_drift_of_settling_tail():
    # a tail of 100 ns time constant shrinks by exp(-40/100) every ten cycles
    times = REFERENCE_PERIOD * np.arange(20)
    for sign in (1.0, -1.0):
        errors = sign * 20e-12 * np.exp(-times / 100e-9)
        drift = phase_drift(times, errors, 200 * REFERENCE_PERIOD)
        assert drift == pytest.approx(abs(errors[-1]), rel=1e-6, abs=0)
        # the same tail carried on as a straight line leaves the 20 ps band
        linear = abs(errors[-1] + np.polyfit(times, errors, 1)[0] * 200 * REFERENCE_PERIOD)
        assert linear > 20e-12


def test_phase_drift_turning_in_the_window():
    # down 0.5 ps a cycle to -14.5 ps, then back 0.1 ps a cycle to -13.5 ps:
    # a settling tail, which stays within the window's largest, 14.5 ps
    times = REFERENCE_PERIOD * np.arange(20)
    errors = np.concatenate([-10.0 - 0.5 * np.arange(10), -14.5 + 0.1 * np.arange(1, 11)]) * 1e-12
    assert phase_drift(times, errors, 200 * REFERENCE_PERIOD) == pytest.approx(14.5e-12, rel=1e-6, abs=0)
    assert phase_drift(times, -errors, 200 * REFERENCE_PERIOD) == pytest.approx(14.5e-12, rel=1e-6, abs=0)
    # turning away from zero instead, it leaves the band
    away = np.concatenate([-10.0 + 0.5 * np.arange(10), -5.5 - 0.1 * np.arange(1, 11)]) * 1e-12
    assert phase_drift(times, away, 200 * REFERENCE_PERIOD) == pytest.approx(6.5e-12 + 20e-12, rel=1e-6, abs=0)


def test_phase_drift_growing_slope_is_not_shrunk():
    times = REFERENCE_PERIOD * np.arange(20)
    errors = 0.02e-12 * np.arange(20) ** 2
    slope = np.polyfit(times, errors, 1)[0]
    assert phase_drift(times, errors, 200 * REFERENCE_PERIOD) == pytest.approx(
        errors[-1] + slope * 200 * REFERENCE_PERIOD, rel=1e-9)


def test_phase_drift_failures():
    times = REFERENCE_PERIOD * np.arange(20)
    with pytest.raises(MeasureError):
        phase_drift(times[:5], np.zeros(5), 1e-6)
    with pytest.raises(MeasureError):
        phase_drift(times, np.zeros(19), 1e-6)
    with pytest.raises(MeasureError):
        phase_drift(times, np.zeros(20), 0.0)
    errors = np.zeros(20)
    errors[3] = np.nan
    with pytest.raises(MeasureError):
        phase_drift(times, errors, 1e-6)


def test_spread_at():
    t = np.linspace(0, 80e-9, 8001)
    v = 0.3 + 1e-3 * np.sin(2 * np.pi * t / REFERENCE_PERIOD) + 2e-3 * t / 80e-9
    samples = REFERENCE_PERIOD * np.arange(21)
    assert spread_at(t, v, samples) == pytest.approx(2e-3, rel=1e-6)
    assert spread_at(t, v[::-1], samples) == pytest.approx(2e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        spread_at(t, v, samples + 1e-9)
    with pytest.raises(MeasureError):
        spread_at(t, v[:-1], samples)


def test_overlap_widths():
    t = np.arange(0, 20e-9, 1e-12)
    first = np.where(np.mod(t, 4e-9) < 1e-9, 0.7, 0.0)
    second = np.where(np.mod(t - 0.96e-9, 4e-9) < 1e-9, 0.7, 0.0)
    assert overlap_widths(t, first, second, 0.35) == pytest.approx([40e-12] * 5, abs=1.5e-12)
    assert overlap_widths(t, second, first, 0.35) == pytest.approx([40e-12] * 5, abs=1.5e-12)
    with pytest.raises(MeasureError):
        overlap_widths(t, first, np.zeros(t.size), 0.35)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def test_spur_of_modulated_clock():
    amplitude_time = 1e-12
    phase_amplitude = 2 * np.pi * (1 / CLOCK_PERIOD) * amplitude_time
    expected = 20 * math.log10(phase_amplitude / 2)

    edges = clock_edges(400, time_amplitude=amplitude_time)
    spur = spur_dbc(edges, 250e6, 10e-9, 90e-9)
    assert spur == pytest.approx(expected, abs=0.2)

    doubled = spur_dbc(clock_edges(400, time_amplitude=2 * amplitude_time), 250e6, 10e-9, 90e-9)
    assert doubled - spur == pytest.approx(20 * math.log10(2), abs=0.02)


def test_spur_under_a_slow_correction_needs_a_higher_degree():
    amplitude_time = 1e-12
    expected = 20 * math.log10(2 * np.pi * amplitude_time / CLOCK_PERIOD / 2)
    edges = clock_edges(400, time_amplitude=amplitude_time)
    bent = edges + 200e-12 * np.exp(-edges / 12e-9)
    assert spur_dbc(bent, 250e6, 10e-9, 42e-9, degree=3) == pytest.approx(expected, abs=0.5)
    assert abs(spur_dbc(bent, 250e6, 10e-9, 42e-9) - expected) > 1.0
    assert spur_dbc(edges, 250e6, 10e-9, 90e-9, degree=3) == pytest.approx(expected, abs=0.2)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 250e6, 10e-9, 90e-9, degree=4)


def test_spur_failures():
    edges = clock_edges(400, time_amplitude=1e-12)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 250e6, 10e-9, 25e-9)
    with pytest.raises(MeasureError):
        spur_dbc(edges, 250e6, 10e-9, 150e-9)
    with pytest.raises(MeasureError):
        spur_dbc(np.delete(edges, 200), 250e6, 10e-9, 90e-9)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_mean_power_of_ramp():
    generator = np.random.default_rng(1)
    t = np.sort(np.concatenate(([0.0, 10e-9], generator.uniform(0, 10e-9, 500))))
    current = -(1e-3 + 2e-3 * t / 10e-9)

    assert mean_power_mw(t, current, 0.7, 0, 10e-9) == pytest.approx(1.4, rel=1e-9)
    assert mean_power_mw(t, current, 0.7, 0, 5e-9) == pytest.approx(1.05, rel=1e-9)


def test_mean_power_sign_and_window():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, 2e-3)
    with pytest.raises(MeasureError):
        mean_power_mw(t, current, 0.7, 0, 10e-9)
    with pytest.raises(MeasureError):
        mean_power_mw(t, -current, 0.7, 5e-9, 15e-9)


# ----------------------------------------------------------------------------
# Tuning bands
# ----------------------------------------------------------------------------

# Bands 0-1 and 5-6 lie outside 3.0-4.5 GHz, so their small overlaps must not count.
BANDS = [
    (0, 1.80, 2.40),
    (1, 2.30, 2.90),
    (2, 2.70, 3.50),
    (3, 3.30, 4.10),
    (4, 3.80, 4.80),
    (5, 4.60, 5.80),
    (6, 5.70, 7.00),
]


def test_band_figures_increasing_and_decreasing():
    for table in (BANDS, [(band, high, low) for band, low, high in BANDS]):
        figures = band_figures(table)
        assert figures["f_low_ghz"] == pytest.approx(1.80)
        assert figures["f_high_ghz"] == pytest.approx(7.00)
        assert figures["band_overlap_pct"] == pytest.approx(20.0)


def test_band_figures_gap():
    table = list(BANDS)
    table[3] = (3, 3.55, 4.10)
    assert band_figures(table)["band_overlap_pct"] == pytest.approx(-0.05 / 0.55 * 100)


def test_band_figures_failures():
    with pytest.raises(MeasureError):
        band_figures(BANDS[:1])
    with pytest.raises(MeasureError):
        band_figures(BANDS[:3] + BANDS[4:])
    with pytest.raises(MeasureError):
        band_figures([BANDS[1], BANDS[0]] + BANDS[2:])
    with pytest.raises(MeasureError):
        band_figures(BANDS[:2])
