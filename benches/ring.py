# ============================================================================
# ring.py  Ring oscillator runs, band search and band table
# ============================================================================

from concurrent.futures import ThreadPoolExecutor

import measure
from bench_common import WORKERS, BenchError, band_params, run_deck

F_TARGET = 4.0e9
WINDOW_LOW, WINDOW_HIGH = 0.20, 0.45
TUNE_POINTS = 6
TUNE_STOP = 8e-9


def ring_frequency(corner, band, vtune):
    params = band_params(band) | {"vtune": f"{vtune:.4f}"}
    _, log = run_deck(corner, f"tune_b{band}_v{vtune:.3f}", "vco_tune.sp", params)
    if measure.figure(log, "tend_s") < TUNE_STOP * (1 - 1e-6):
        raise BenchError(f"ring run at band {band}, {vtune} V stopped early")
    return measure.figure(log, "freq_ghz")


def sweep(corner, points):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda point: ring_frequency(corner, *point), points))


def search_band(corner):
    """Band for the target, as the sequencer picks it: walk up at the middle
    force level until the count passes the target, keep the nearer band."""
    middle = 0.5 * corner.vdd
    target = F_TARGET / 1e9
    frequencies = []
    for first in range(0, 32, WORKERS):
        frequencies += sweep(corner, [(band, middle) for band in range(first, min(first + WORKERS, 32))])
        for band, frequency in enumerate(frequencies):
            if frequency >= target:
                if band > 0 and abs(frequencies[band - 1] - target) < abs(frequency - target):
                    return band - 1
                return band
    raise BenchError("no band reaches the target at the middle force level")


def tuning_curve(corner, band):
    step = (WINDOW_HIGH - WINDOW_LOW) / (TUNE_POINTS - 1)
    voltages = [WINDOW_LOW + index * step for index in range(TUNE_POINTS)]
    frequencies = sweep(corner, [(band, voltage) for voltage in voltages])
    return voltages, frequencies


def voltage_for(voltages, frequencies, target_ghz):
    """Control voltage for the target by linear interpolation of the curve."""
    for index in range(len(voltages) - 1):
        low, high = frequencies[index], frequencies[index + 1]
        if min(low, high) <= target_ghz <= max(low, high) and high != low:
            share = (target_ghz - low) / (high - low)
            return voltages[index] + share * (voltages[index + 1] - voltages[index])
    raise BenchError(f"{target_ghz} GHz lies outside the band's curve {frequencies}")


def band_table(corner):
    points = [(band, voltage) for band in range(32) for voltage in (WINDOW_LOW, WINDOW_HIGH)]
    frequencies = sweep(corner, points)
    table = [(band, frequencies[2 * band], frequencies[2 * band + 1]) for band in range(32)]
    lines = ["band f_at_0.20V_ghz f_at_0.45V_ghz"] + [f"{b} {low:.4f} {high:.4f}" for b, low, high in table]
    (corner.work / "bands.txt").write_text("\n".join(lines) + "\n")
    return table
