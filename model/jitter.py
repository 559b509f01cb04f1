"""Random jitter from impulse sensitivities and device noise densities."""

import numpy as np

GRID_S = 1e-12


def transfer(tau_s, sens_s_per_c, freqs_hz):
    """Fourier transform of the impulse sensitivity, linear between its samples and zero outside."""
    tau = np.asarray(tau_s, dtype=float)
    sens = np.asarray(sens_s_per_c, dtype=float)
    if tau.ndim != 1 or tau.shape != sens.shape or len(tau) < 3:
        raise ValueError("an impulse sensitivity needs three or more (time, sensitivity) samples")
    order = np.argsort(tau)
    tau, sens = tau[order], sens[order]
    if np.any(np.diff(tau) <= 0):
        raise ValueError("impulse sensitivity samples repeat a time")
    grid = np.arange(tau[0], tau[-1] + GRID_S / 2, GRID_S)
    values = np.interp(grid, tau, sens)
    # only the span where the sensitivity is not zero enters the sum
    keep = np.nonzero(values)[0]
    if len(keep) == 0:
        return np.zeros(np.shape(np.atleast_1d(freqs_hz)), dtype=complex)
    grid, values = grid[keep[0]:keep[-1] + 1], values[keep[0]:keep[-1] + 1]
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    result = np.empty(len(freqs), dtype=complex)
    for start in range(0, len(freqs), 2048):
        phase = np.exp(-2j * np.pi * np.outer(freqs[start:start + 2048], grid))
        result[start:start + 2048] = phase @ values * GRID_S
    return result


def power_transfer(tau_s, sens_s_per_c, size=2 ** 17):
    """|H|^2 of the impulse sensitivity on a uniform grid from 0 to half the sampling rate of GRID_S."""
    tau = np.asarray(tau_s, dtype=float)
    sens = np.asarray(sens_s_per_c, dtype=float)
    if tau.ndim != 1 or tau.shape != sens.shape or len(tau) < 3:
        raise ValueError("an impulse sensitivity needs three or more (time, sensitivity) samples")
    order = np.argsort(tau)
    tau, sens = tau[order], sens[order]
    if np.any(np.diff(tau) <= 0):
        raise ValueError("impulse sensitivity samples repeat a time")
    grid = np.arange(tau[0], tau[-1] + GRID_S / 2, GRID_S)
    if len(grid) > size:
        raise ValueError("impulse sensitivity spans too long a time")
    spectrum = np.fft.rfft(np.interp(grid, tau, sens), size) * GRID_S
    return np.fft.rfftfreq(size, GRID_S), np.abs(spectrum) ** 2


def density(freqs_hz, table_freqs_hz, table_a2_per_hz):
    """Noise current density between the .noise points, log-log, held flat beyond either end."""
    table_f = np.asarray(table_freqs_hz, dtype=float)
    table_s = np.asarray(table_a2_per_hz, dtype=float)
    if len(table_f) < 2 or table_f.shape != table_s.shape:
        raise ValueError("a noise density needs two or more points")
    if np.any(table_s <= 0) or np.any(np.diff(table_f) <= 0):
        raise ValueError("a noise density must be positive at rising frequencies")
    f = np.clip(np.abs(np.asarray(freqs_hz, dtype=float)), table_f[0], table_f[-1])
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table_s)))


def jitter_psd(freqs_hz, reference_hz, tau_s, sens_s_per_c, noise_freqs_hz, noise_a2_per_hz, highest_hz=200e9):
    """One-sided PSD (s^2/Hz) of the edge-time sequence sampled once a reference period, on [0, fref/2].

    Every band of the node's noise folds onto the sequence's band, each weighted by the squared
    transfer of the impulse sensitivity.
    """
    freqs = np.asarray(freqs_hz, dtype=float)
    grid, gain = power_transfer(tau_s, sens_s_per_c)
    if highest_hz > grid[-1]:
        raise ValueError("the folded bands reach past the transfer's grid")
    aliases = int(np.ceil(highest_hz / reference_hz))
    orders = np.arange(-aliases, aliases + 1, dtype=float)
    shifted = np.abs(freqs[:, None] - orders[None, :] * reference_hz)
    weights = density(shifted, noise_freqs_hz, noise_a2_per_hz) * np.interp(shifted, grid, gain)
    return weights.sum(axis=1)


def highpass(freqs_hz, corner_hz):
    """Squared magnitude of the first-order high-pass that the loop puts on the line's own noise."""
    f = np.asarray(freqs_hz, dtype=float)
    return f ** 2 / (f ** 2 + corner_hz ** 2)


def node_rms(node, reference_hz, low_hz=10e3, high_hz=250e6, corner_hz=None, points=300):
    """Rms jitter (s) of one noisy node between two frequencies, times its count of like nodes."""
    top = min(high_hz, reference_hz / 2)
    if top <= low_hz:
        raise ValueError("the band lies above the sequence's Nyquist frequency")
    freqs = np.geomspace(low_hz, top, points)
    psd = jitter_psd(freqs, reference_hz, node["tau_s"], node["sens_s_per_c"], node["noise_freqs_hz"],
                     node["noise_a2_per_hz"])
    if corner_hz is not None and node.get("filtered", False):
        psd = psd * highpass(freqs, corner_hz)
    variance = np.trapezoid(psd, freqs) * node.get("count", 1)
    return float(np.sqrt(variance))


def budget(nodes, reference_hz, corner_hz, low_hz=10e3, high_hz=250e6):
    """Rms jitter by source group and their root sum of squares, in seconds."""
    groups = {}
    for node in nodes:
        rms = node_rms(node, reference_hz, low_hz, high_hz, corner_hz)
        groups[node["group"]] = groups.get(node["group"], 0.0) + rms ** 2
    groups = {name: float(np.sqrt(value)) for name, value in groups.items()}
    total = float(np.sqrt(sum(value ** 2 for value in groups.values())))
    return groups, total
