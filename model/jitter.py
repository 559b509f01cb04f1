"""Random jitter from impulse sensitivities and device noise densities at forced bias points."""

import numpy as np

GRID_S = 1e-12
GRID_SIZE = 2 ** 17
HIGHEST_HZ = 200e9


def _samples(tau_s, sens_s_per_c):
    tau = np.asarray(tau_s, dtype=float)
    sens = np.asarray(sens_s_per_c, dtype=float)
    if tau.ndim != 1 or tau.shape != sens.shape or len(tau) < 3:
        raise ValueError("an impulse sensitivity needs three or more (time, sensitivity) samples")
    order = np.argsort(tau)
    tau, sens = tau[order], sens[order]
    if np.any(np.diff(tau) <= 0):
        raise ValueError("impulse sensitivity samples repeat a time")
    return tau, sens


def density(freqs_hz, table_freqs_hz, table_a2_per_hz):
    """Noise density between the .noise points, log-log, held flat beyond either end."""
    table_f = np.asarray(table_freqs_hz, dtype=float)
    table_s = np.asarray(table_a2_per_hz, dtype=float)
    if len(table_f) < 2 or table_f.shape != table_s.shape:
        raise ValueError("a noise density needs two or more points")
    if np.any(table_s <= 0) or np.any(np.diff(table_f) <= 0):
        raise ValueError("a noise density must be positive at rising frequencies")
    f = np.clip(np.abs(np.asarray(freqs_hz, dtype=float)), table_f[0], table_f[-1])
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(table_s)))


def point_weights(grid_s, point_taus_s):
    """Hat functions of the forced points over the grid, flat beyond the first and last point."""
    taus = np.asarray(point_taus_s, dtype=float)
    if taus.ndim != 1 or len(taus) < 1 or np.any(np.diff(taus) <= 0):
        raise ValueError("forced points must be at rising times")
    weights = np.zeros((len(taus), len(grid_s)))
    for index in range(len(taus)):
        unit = np.zeros(len(taus))
        unit[index] = 1.0
        weights[index] = np.interp(grid_s, taus, unit) if len(taus) > 1 else 1.0
    return weights


def point_transfers(tau_s, sens_s_per_c, point_taus_s):
    """Transforms H_p of h times each forced point's hat function, on a uniform grid from 0 to half
    the sampling rate of GRID_S."""
    tau, sens = _samples(tau_s, sens_s_per_c)
    grid = np.arange(tau[0], tau[-1] + GRID_S / 2, GRID_S)
    if len(grid) > GRID_SIZE:
        raise ValueError("impulse sensitivity spans too long a time")
    values = np.interp(grid, tau, sens)
    weights = point_weights(grid, point_taus_s)
    spectra = np.fft.rfft(values[None, :] * weights, GRID_SIZE, axis=1) * GRID_S
    # the transform of a window that starts at grid[0] carries that delay as a phase
    freqs = np.fft.rfftfreq(GRID_SIZE, GRID_S)
    return freqs, spectra * np.exp(-2j * np.pi * freqs * grid[0])[None, :]


def modulated_gain(freqs_hz, tau_s, sens_s_per_c, points):
    """|G(nu)|^2 at the given frequencies for forced points (tau_s, freqs_hz, a2_per_hz).

    G(nu) = sum_p sqrt(S_p(nu)) H_p(nu), with H_p the transform of h times point p's hat function,
    so the root of the density is linear in tau between the points and held beyond them.
    """
    if not points:
        raise ValueError("a node needs one or more forced points")
    points = sorted(points, key=lambda point: point[0])
    grid, spectra = point_transfers(tau_s, sens_s_per_c, [point[0] for point in points])
    nu = np.abs(np.asarray(freqs_hz, dtype=float))
    if np.any(nu > grid[-1]):
        raise ValueError("the folded bands reach past the transfer's grid")
    total = np.zeros(nu.shape, dtype=complex)
    for spectrum, (_, table_f, table_s) in zip(spectra, points):
        transfer = np.interp(nu, grid, spectrum.real) + 1j * np.interp(nu, grid, spectrum.imag)
        total += np.sqrt(density(nu, table_f, table_s)) * transfer
    return np.abs(total) ** 2


def folded(freqs_hz, reference_hz, highest_hz=HIGHEST_HZ):
    """|f - m fref| for every order m whose band reaches no further than highest_hz."""
    freqs = np.asarray(freqs_hz, dtype=float)
    aliases = int(np.ceil(highest_hz / reference_hz))
    orders = np.arange(-aliases, aliases + 1, dtype=float)
    return np.abs(freqs[:, None] - orders[None, :] * reference_hz)


def node_psd(freqs_hz, reference_hz, node):
    """One-sided PSD (s^2/Hz) of a node's edge-time sequence sampled once a reference period, on
    [0, fref/2], with every band of its noise folded onto it, times its count of like nodes."""
    shifted = folded(freqs_hz, reference_hz)
    gain = modulated_gain(shifted.ravel(), node["tau_s"], node["sens_s_per_c"], node["points"])
    return gain.reshape(shifted.shape).sum(axis=1) * node.get("count", 1)


def jitter_psd(freqs_hz, reference_hz, tau_s, sens_s_per_c, noise_freqs_hz, noise_a2_per_hz):
    """Folded PSD of a node whose density does not change through its edge."""
    node = {"tau_s": tau_s, "sens_s_per_c": sens_s_per_c,
            "points": [(0.0, noise_freqs_hz, noise_a2_per_hz)]}
    return node_psd(freqs_hz, reference_hz, node)


def vctrl_psd(freqs_hz, reference_hz, cells, noise_freqs_hz, noise_v2_per_hz, coherent=True):
    """Folded PSD of the edge time that vctrl's noise moves through every cell's delay.

    cells is a list of (tau_s, slope_s_per_v), each cell's edge against the output edge and its
    share of the line's slope. The cells see one vctrl, so their parts add in amplitude; coherent
    False adds them in power, for comparison.
    """
    freqs = np.asarray(freqs_hz, dtype=float)
    if not cells:
        raise ValueError("vctrl's noise needs one or more cells")
    taus = np.array([cell[0] for cell in cells], dtype=float)
    slopes = np.array([cell[1] for cell in cells], dtype=float)
    highest = float(np.asarray(noise_freqs_hz, dtype=float)[-1])
    aliases = int(np.ceil(highest / reference_hz))
    orders = np.arange(-aliases, aliases + 1, dtype=float)
    shifted = freqs[:, None] - orders[None, :] * reference_hz
    keep = np.abs(shifted) <= highest
    if coherent:
        phases = np.exp(-2j * np.pi * shifted[:, :, None] * taus[None, None, :])
        gain = np.abs(phases @ slopes) ** 2
    else:
        gain = np.full(shifted.shape, float(np.sum(slopes ** 2)))
    return (density(shifted, noise_freqs_hz, noise_v2_per_hz) * gain * keep).sum(axis=1)


def band_rms(freqs_hz, psd):
    return float(np.sqrt(np.trapezoid(psd, freqs_hz)))


def band(reference_hz, low_hz=10e3, high_hz=250e6, points=300):
    top = min(high_hz, reference_hz / 2)
    if top <= low_hz:
        raise ValueError("the band lies above the sequence's Nyquist frequency")
    return np.geomspace(low_hz, top, points)


def node_rms(node, reference_hz, low_hz=10e3, high_hz=250e6, points=300):
    """Rms jitter (s) of one noisy node between two frequencies, times its count of like nodes."""
    freqs = band(reference_hz, low_hz, high_hz, points)
    return band_rms(freqs, node_psd(freqs, reference_hz, node))


def configuration_psds(nodes, vctrl, interpolator, config, freqs_hz, reference_hz):
    """PSD by source group for one configuration of the interpolator.

    Nodes of configuration all count in both. At code 52 the tap and multiplexer nodes of the odd
    path move clk_pi by gain_b and their twins on the even path by gain_a, and the twins are taken
    as noisy as they are, so their power counts gain_a^2 + gain_b^2 times.
    """
    if config not in ("bank", "mid"):
        raise ValueError(f"unknown configuration {config}")
    share = interpolator["gain_a"] ** 2 + interpolator["gain_b"] ** 2
    groups = {}
    for node in nodes:
        if node["group"] in ("tap", "mux"):
            if config == "mid" and node["config"] == "mid":
                raise ValueError(f"node {node['name']} of group {node['group']} is read at code 52")
            if node["config"] == "mid":
                continue
            scale = share if config == "mid" else 1.0
        elif node["config"] in ("all", config):
            scale = 1.0
        else:
            continue
        psd = node_psd(freqs_hz, reference_hz, node) * scale
        groups[node["group"]] = groups.get(node["group"], 0.0) + psd
    cells = [(tau, slope[config]) for tau, slope in vctrl["cells"]]
    groups["vctrl"] = vctrl_psd(freqs_hz, reference_hz, cells, vctrl["freqs_hz"], vctrl["v2_per_hz"])
    return groups


def budget(nodes, vctrl, interpolator, reference_hz, low_hz=10e3, high_hz=250e6):
    """Rms jitter by group and in all, in seconds, for each configuration, and the worse one."""
    freqs = band(reference_hz, low_hz, high_hz)
    result = {}
    for config in ("bank", "mid"):
        psds = configuration_psds(nodes, vctrl, interpolator, config, freqs, reference_hz)
        groups = {name: band_rms(freqs, psd) for name, psd in psds.items()}
        total = float(np.sqrt(sum(value ** 2 for value in groups.values())))
        result[config] = (groups, total)
    worse = worse_configuration(result["bank"][1], result["mid"][1])
    return result, worse


def worse_configuration(bank_s, mid_s):
    return "mid" if mid_s > bank_s else "bank"
