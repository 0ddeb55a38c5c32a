#!/usr/bin/env python3
# ============================================================================
# noise_budget.py  Integrated jitter of the loop by noise source
# ============================================================================

import argparse
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import measure  # noqa: E402
import model_fit  # noqa: E402
from bench_common import BenchError, Corner, band_params, bits, run_deck, split_subcircuits  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import noise  # noqa: E402

RATIO             = 16
POINTS_PER_DECADE = 40
MIN_POINTS        = 20
BOLTZMANN         = 1.380649e-23
FILTER_TOLERANCE  = 0.05
BIAS_PORTS        = ["vdd", "vss", "en", "vbn", "vbp"]

# The ring's noise and sensitivities are read with vbn held at its mean in
# the ring's own transient. 1 mV of vbn moves the ring by 0.5 to 1.1% over
# the corners, so a level further than that from the bias cell's DC point
# puts the ring's figures off the lock point.
VBN_TOLERANCE     = 1e-3

# ----------------------------------------------------------------------------
# Edge paths
# ----------------------------------------------------------------------------
# Gates that an edge passes from the PFD input to the pump switch, as named
# in pfd_noise.sp. The divider's output edge passes the ring buffer (four
# gates), the prescaler (x2, x3, qb, q) and the counter (x2, q0, div). Its
# slews are not simulated here, and each of its gates is given the mean
# timing noise of the PFD's path gates.
REF_PATH      = ["xpfd.ref_y", "xpfd.ref_q", "xpfd.up_1", "up", "xcp.up_on_n"]
DIV_PATH      = ["xpfd.div_y", "xpfd.div_q", "xpfd.dn_1", "dn", "xcp.dn_on"]
DIVIDER_GATES = 11

STATEMENT = ("The reference and the supply are taken as noiseless. jitter_ps and its parts are estimates from "
             "simulated sensitivities and device noise (the ring's ISF and its frequency steps, .noise runs of the "
             "bias, pump, filter and a PFD gate, and the loop model at the trimmed code), not the jitter of a "
             "noiseless transient.")


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------
def number(figures, name):
    value = figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasureError(f"figure {name} missing or not a number ({value!r})")
    return value


def spectrum(figures):
    """(f, PSD) from the noise_f_i and noise_s_i lines, the latter in units/sqrt(Hz)."""
    count = int(number(figures, "noise_points"))
    if count < MIN_POINTS:
        raise MeasureError(f"noise sweep holds {count} points, needs {MIN_POINTS}")
    f = np.array([number(figures, f"noise_f_{index}") for index in range(count)])
    density = np.array([number(figures, f"noise_s_{index}") for index in range(count)])
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("noise frequencies are not positive and increasing")
    if np.any(density < 0):
        raise MeasureError("noise sweep holds a negative density")
    return f, density ** 2


def pump_figures(text):
    figures = measure.parse_figures(text)
    f, s = spectrum(figures)
    return {"f": f, "s": s, "net_a": number(figures, "net_current_a")}


def filter_figures(text):
    f, s = spectrum(measure.parse_figures(text))
    return {"f": f, "s": s}


def bias_figures(text):
    figures = measure.parse_figures(text)
    f, s = spectrum(figures)
    vbn = number(figures, "vbn_dc_v")
    if vbn <= 0:
        raise MeasureError(f"vbn sits at {vbn:g} V, the bias is off")
    return {"f": f, "s": s, "vbn_v": vbn}


def subckt_ports(cells, name):
    """Port names of a subcircuit, continuation lines included."""
    block = split_subcircuits(cells).get(name)
    if block is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    words = []
    for index, line in enumerate(block.splitlines()):
        if index and not line.startswith("+"):
            break
        words += line.lstrip("+").split("$")[0].split()
    return [word.lower() for word in words[2:] if "=" not in word]


def slew_figures(text):
    """Slews from the deck's own lines. Its meas lines repeat one name per node
    and are left out."""
    figures = measure.parse_figures("\n".join(line for line in text.splitlines()
                                              if line.startswith(("slew_", "sim_"))))
    end, stop = number(figures, "sim_end_s"), number(figures, "sim_stop_s")
    if stop <= 0 or end < stop * (1 - 1e-6):
        raise MeasureError(f"run stopped at {end:g} s before its end at {stop:g} s")
    slews = {node: number(figures, f"slew_{node}") for node in REF_PATH + DIV_PATH}
    if min(slews.values()) <= 0:
        raise MeasureError("an edge slew is not positive")
    return slews


def timing_figures(gate_text, slew_text):
    """Edge timing noise per reference cycle, sigma_v / slew on each path gate.

    The gate's noise is integrated over its sweep and a single-pole tail above
    it. A pump pulse starts with an edge from its input and ends with one from
    the shared reset, whose path after the reset is not shared, so the PFD's
    two paths count twice."""
    f, s = spectrum(measure.parse_figures(gate_text))
    variance = noise.band_power(f, s, f[0], f[-1]) + s[-1] * f[-1]
    slews = slew_figures(slew_text)
    per_gate = {node: variance / slew ** 2 for node, slew in slews.items()}
    ref = sum(per_gate[node] for node in REF_PATH)
    div = sum(per_gate[node] for node in DIV_PATH)
    divider = DIVIDER_GATES * float(np.mean(list(per_gate.values())))
    return {
        "gate_noise_v": math.sqrt(variance),
        "ref_path_s": math.sqrt(ref),
        "div_path_s": math.sqrt(div),
        "divider_s": math.sqrt(divider),
        "edge_s": math.sqrt(2 * (ref + div) + divider),
        "slew_min_v_per_s": min(slews.values()),
    }


def resistor_level(r, c1, c2, temp_c):
    """4kTR on vctrl below the filter's pole, divided by C1 against C2."""
    return 4 * BOLTZMANN * (temp_c + 273.15) * r * (c1 / (c1 + c2)) ** 2


def header_temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.M | re.I)
    if not match:
        raise BenchError("corner header gives no .temp")
    return model_fit.spice_number(match.group(1))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def vco_noise(corner, band, vctrl, work):
    """The ring's noise nodes at the lock point, from benches/ring_noise.py."""
    try:
        import ring_noise
    except ModuleNotFoundError as error:
        if error.name != "ring_noise":
            raise
        raise BenchError("benches/ring_noise.py is missing, so the ring's phase noise and jitter_ps "
                         "cannot be estimated") from None
    return check_ring(ring_noise.ring_noise(corner, band, vctrl, work))


def check_ring(ring):
    for name in ("f_osc_hz", "power_w", "vbn_v"):
        value = getattr(ring, name, None)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"ring noise gives {name} = {value!r}")
    sensitivities = getattr(ring, "sensitivities", None)
    if not isinstance(sensitivities, dict) or sorted(sensitivities) != ["vbn", "vctrl", "vdd"]:
        raise BenchError(f"ring noise gives sensitivities {sensitivities!r}, needs vbn, vctrl and vdd")
    for name, value in sensitivities.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise BenchError(f"ring noise gives a {name} sensitivity of {value!r} Hz/V")
    nodes = getattr(ring, "nodes", None)
    if not nodes or not all(isinstance(node, noise.NodeNoise) for node in nodes):
        raise BenchError("ring noise gives no list of NodeNoise")
    if not all(isinstance(line, str) for line in getattr(ring, "lines", [None])):
        raise BenchError("ring noise gives no detail lines")
    return ring


def pump_noise(corner, code, vlock, work):
    params = dict(zip(["t4", "t3", "t2", "t1", "t0"], bits(code, 5))) | {"vlock": f"{vlock:.5f}"}
    _, log = run_deck(corner, work / "pump", "cp_noise.sp", params)
    return pump_figures(log)


def filter_noise(corner, vlock, work):
    """Filter noise on vctrl, held against 4kTR so that a broken noise run fails."""
    _, log = run_deck(corner, work / "filter", "filter_noise.sp", {"vlock": f"{vlock:.5f}"})
    result = filter_figures(log)
    r, c1, c2 = model_fit.filter_values(corner.cells, corner.header)
    expected = resistor_level(r, c1, c2, header_temperature(corner.header))
    if abs(result["s"][0] / expected - 1) > FILTER_TOLERANCE:
        raise BenchError(f"filter noise {result['s'][0]:.4g} V^2/Hz at {result['f'][0]:g} Hz, "
                         f"4kTR gives {expected:.4g} V^2/Hz")
    result["expected"] = expected
    return result


def bias_noise(corner, band, vctrl, work):
    """Noise on vbn of the bias cell, with the ring at the lock point as its load."""
    ports = subckt_ports(corner.cells, "bias")
    if ports != BIAS_PORTS:
        raise BenchError(f"the bias cell's ports are {' '.join(ports)}, bias_noise.sp joins {' '.join(BIAS_PORTS)}")
    _, log = run_deck(corner, work / "bias", "bias_noise.sp", band_params(band) | {"vlock": f"{vctrl:.5f}"})
    return bias_figures(log)


def check_bias_level(ring, bias):
    if abs(ring.vbn_v - bias["vbn_v"]) > VBN_TOLERANCE:
        raise BenchError(f"vbn sits at {ring.vbn_v:.4f} V in the ring's runs and at {bias['vbn_v']:.4f} V at the "
                         f"bias cell's DC point, so the ring was not measured at the lock point")


def pfd_timing(corner, work):
    _, gate = run_deck(corner, work / "gate", "gate_noise.sp", {})
    _, slews = run_deck(corner, work / "pfd", "pfd_noise.sp", {"t_step": "2p"})
    return timing_figures(gate, slews)


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
def grid(f_low=noise.F_LOW, f_high=noise.F_HIGH):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), round(decades * POINTS_PER_DECADE) + 1)


def on_grid(f, f_given, s_given):
    if f[0] < f_given[0] or f[-1] > f_given[-1]:
        raise BenchError(f"spectrum {f_given[0]:g} to {f_given[-1]:g} Hz does not span {f[0]:g} to {f[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(f_given), np.log(np.maximum(s_given, np.finfo(float).tiny))))


def level_at(f, s, point):
    return math.sqrt(float(on_grid(np.array([point]), f, s)[0]))


def budget(loop, ring, bias, pump, resistor, timing, f_ref, reset_s):
    """Output phase noise by source and the jitter of each."""
    f = grid()
    duty = reset_s * f_ref
    sources = {
        "vco":         noise.ring_phase_noise(f, ring.f_osc_hz, ring.nodes),
        "bias":        noise.tuning_phase_noise(f, on_grid(f, bias["f"], bias["s"]), ring.sensitivities["vbn"]),
        "pump":        noise.gated_noise(f, pump["f"], pump["s"], duty, f_ref),
        "resistor":    on_grid(f, resistor["f"], resistor["s"]),
        "pfd_divider": np.full(f.size, noise.edge_phase_noise(timing["edge_s"], f_ref)),
    }
    shaped = noise.loop_shaped(f, loop, sources)
    f_out = loop.ratio * f_ref
    jitter = {name: noise.integrated_jitter_s(f, s_phi, f_out) for name, s_phi in shaped.items()}
    return f, sources, shaped, jitter


def jitter_figures(corner, params, start, work):
    """Jitter figures and detail lines at the model's cold start at N = 16."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    band, trim, vctrl = start["band"], start["trim"], start["vctrl_lock_v"]
    try:
        loop = loop_model.loop_at(params, band, vctrl, trim, RATIO)
        bandwidth = loop_model.bandwidth_hz(loop)
    except loop_model.ModelError as error:
        raise BenchError(f"noise budget loop: {error}") from None

    ring = vco_noise(corner, band, vctrl, work / "ring")
    started = cpu_s()
    bias = bias_noise(corner, band, vctrl, work)
    check_bias_level(ring, bias)
    pump = pump_noise(corner, trim, vctrl, work)
    resistor = filter_noise(corner, vctrl, work)
    timing = pfd_timing(corner, work)

    f_ref, reset = params["f_ref_hz"], params["pfd_reset_s"]
    try:
        f, sources, shaped, jitter = budget(loop, ring, bias, pump, resistor, timing, f_ref, reset)
        l_offset = float(noise.phase_noise_dbchz(noise.ring_phase_noise([noise.FOM_OFFSET], ring.f_osc_hz,
                                                                         ring.nodes))[0])
        fom = noise.vco_fom_dbchz(l_offset, ring.f_osc_hz, noise.FOM_OFFSET, ring.power_w)
        total = math.sqrt(sum(value ** 2 for value in jitter.values()))
        jitter_fom = noise.jitter_fom_db(total, ring.power_w)
    except loop_model.ModelError as error:
        raise BenchError(f"noise budget: {error}") from None
    write_spectra(work / "phase_noise.csv", f, {"vco": sources["vco"], "bias": sources["bias"]}, shaped)

    sensitivity = ring.sensitivities
    figures = {
        "jitter_ps":                   total * 1e12,
        "jitter_fom_db":               jitter_fom,
        "jitter_vco_ps":               jitter["vco"] * 1e12,
        "jitter_bias_ps":              jitter["bias"] * 1e12,
        "jitter_pump_ps":              jitter["pump"] * 1e12,
        "jitter_resistor_ps":          jitter["resistor"] * 1e12,
        "jitter_pfd_divider_ps":       jitter["pfd_divider"] * 1e12,
        "vbn_sensitivity_ghz_per_v":   sensitivity["vbn"] / 1e9,
        "vctrl_sensitivity_ghz_per_v": sensitivity["vctrl"] / 1e9,
        "vdd_sensitivity_ghz_per_v":   sensitivity["vdd"] / 1e9,
        "vco_pn_1mhz_dbchz":           l_offset,
        "vco_fom_dbchz":               fom,
        "noise_budget_cpu_s":          cpu_s() - started,
    }
    lines = list(ring.lines) + [
        f"noise loop: band {band} trim {trim} vctrl {vctrl:.4f} V, kvco {loop.kvco / 1e9:.3f} GHz/V, "
        f"icp {loop.icp * 1e6:.2f} uA, bandwidth {bandwidth / 1e6:.2f} MHz",
        f"noise ring: {ring.f_osc_hz / 1e9:.3f} GHz at {ring.power_w * 1e3:.3f} mW, {len(ring.nodes)} nodes",
        f"noise bias: {level_at(bias['f'], bias['s'], 1e4) * 1e9:.2f} nV/rtHz on vbn at 10 kHz and "
        f"{level_at(bias['f'], bias['s'], 1e6) * 1e9:.2f} at 1 MHz, with the ring at band {band} as its load, "
        f"DC level {bias['vbn_v']:.4f} V against {ring.vbn_v:.4f} V held in the ring's runs, "
        f"through the ring's vbn sensitivity of {sensitivity['vbn'] / 1e9:.3f} GHz/V and shaped like its own noise",
        f"noise sensitivities: vctrl {sensitivity['vctrl'] / 1e9:.3f} GHz/V in the ring's runs against the model's "
        f"Kvco of {loop.kvco / 1e9:.3f} GHz/V at the lock point, the pump and filter reach the ring through the "
        f"model's Kvco, supply {sensitivity['vdd'] / 1e9:.3f} GHz/V with vbn and vctrl held, "
        f"the supplies are ideal sources and supply noise is not in the budget",
        f"noise figure of merit: jitter_fom_db from jitter_ps and the ring core's {ring.power_w * 1e3:.3f} mW "
        f"in the ring noise run, the PLL's total power comes from the loop bench",
        f"noise pump: UP and DN on, {level_at(pump['f'], pump['s'], 1e5) * 1e12:.2f} pA/rtHz at 100 kHz, "
        f"{level_at(pump['f'], pump['s'], 1e7) * 1e12:.2f} at 10 MHz, "
        f"{level_at(pump['f'], pump['s'], 1e10) * 1e12:.2f} at 10 GHz, net {pump['net_a'] * 1e9:.2f} nA, "
        f"through a duty of {reset * f_ref * 100:.2f}% from the {reset * 1e12:.1f} ps reset pulse",
        f"noise filter: {level_at(resistor['f'], resistor['s'], 1e4) * 1e9:.3f} nV/rtHz on vctrl at 10 kHz, "
        f"4kTR C1/(C1+C2) gives {math.sqrt(resistor['expected']) * 1e9:.3f}",
        f"noise pfd and divider: gate {timing['gate_noise_v'] * 1e3:.2f} mV rms at its trip point, "
        f"slowest path slew {timing['slew_min_v_per_s'] / 1e9:.1f} V/ns, "
        f"ref path {timing['ref_path_s'] * 1e15:.1f} fs, div path {timing['div_path_s'] * 1e15:.1f} fs, "
        f"divider {timing['divider_s'] * 1e15:.1f} fs, "
        f"{timing['edge_s'] * 1e15:.1f} fs rms per reference cycle",
        STATEMENT,
    ]
    return figures, lines


def write_spectra(path, f, free, shaped):
    """Free-running spectra as NAME_free columns, then the output phase noise by source."""
    total = sum(shaped.values())
    columns = {"f_hz": f} | {f"{name}_free": value for name, value in free.items()} | shaped | {"total": total}
    rows = ["# S_phi in rad^2/Hz, single-sided, written by benches/noise_budget.py", " ".join(columns)]
    rows += [" ".join(f"{column[index]:.5e}" for column in columns.values()) for index in range(f.size)]
    Path(path).write_text("\n".join(rows) + "\n")


def report(corner, params, start):
    """Runs jitter_figures for the blocks bench and prints its lines and figures."""
    figures, lines = jitter_figures(corner, params, start, corner.work / "noise")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--params", required=True, help="model_params.json of a blocks run at the corner")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    args = parser.parse_args(argv)
    args.mode, args.stand_in, args.max_step = "noise", "", None
    try:
        corner = Corner(args)
        params = json.loads(Path(args.params).read_text())
        report(corner, params, {"band": args.band, "trim": args.trim, "vctrl_lock_v": args.vctrl})
    except (BenchError, MeasureError, loop_model.ModelError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
