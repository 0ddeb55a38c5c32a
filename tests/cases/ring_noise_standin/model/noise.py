# ============================================================================
# noise.py  Stand-in ring phase noise for the ring-noise tests
# ============================================================================
# Only the names the ring-noise bench uses: NodeNoise and ring_phase_noise,
# from the impulse sensitivity of each node with uncorrelated sources.

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class NodeNoise:
    gamma: np.ndarray
    q_max: float
    white: np.ndarray
    flicker: np.ndarray


def ring_phase_noise(f_offset, f_osc, nodes):
    """Single-sided S_phi(f) in rad^2/Hz summed over the nodes.

    White noise enters through the rms of gamma*alpha, flicker through the
    mean of gamma*alpha, with alpha^2 the source's share at each phase."""
    f_offset = np.asarray(f_offset, dtype=float)
    omega = 2 * np.pi * f_offset
    total = np.zeros_like(f_offset)
    for node in nodes:
        gamma = np.asarray(node.gamma, dtype=float)
        white = np.mean(gamma ** 2 * np.asarray(node.white, dtype=float))
        flicker = np.mean(gamma * np.sqrt(np.asarray(node.flicker, dtype=float))) ** 2
        total += (white + flicker / f_offset) / (node.q_max ** 2 * omega ** 2)
    return total
