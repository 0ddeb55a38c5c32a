# ============================================================================
# ring_noise.py  Stand-in ring noise from a typed-in synthetic ring
# ============================================================================
# Put this folder on PYTHONPATH to run the noise budget before the ring's own
# ISF and .noise bench is in place. Its figures describe no simulated ring.

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from model.noise import NodeNoise  # noqa: E402

CASE = Path(__file__).resolve().parent.parent / "noise_ring_standin.txt"


@dataclass
class RingNoise:
    f_osc_hz:      float
    nodes:         list
    power_w:       float
    lines:         list
    vbn_v:         float
    sensitivities: dict


def read_case(path=CASE):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            name, value = fields
            values[name] = float(value)
    return values


def standin(path=CASE):
    values = read_case(path)
    samples = int(values["samples"])
    phases = 2 * np.pi * np.arange(samples) / samples
    node = NodeNoise(gamma=values["gamma_dc"] + values["gamma_amp"] * np.sin(phases), q_max=values["q_max_c"],
                     white=np.full(samples, values["white_a2hz"]), flicker=np.full(samples, values["flicker_a2"]))
    sensitivities = {name: values[f"sens_{name}"] for name in ("vbn", "vctrl", "vdd")}
    return RingNoise(f_osc_hz=values["f_osc_hz"], nodes=[node] * int(values["nodes"]), power_w=values["power_w"],
                     lines=[f"noise ring: synthetic stand-in from {Path(path).name}, not a simulation"],
                     vbn_v=values["vbn_v"], sensitivities=sensitivities)


def ring_noise(corner, band, vctrl, work):
    return standin()
