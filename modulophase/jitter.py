import math

import numpy as np

BOLTZMANN = 1.380649e-23
# the specification's band for random jitter
BAND = (10e3, 62.5e6)
# frequency points of the band integrals, spaced evenly in log f
BAND_POINTS = 4000


def _vector(values, name):
    found = np.asarray(values, dtype=float)
    if found.ndim != 1 or found.size == 0:
        raise ValueError(f"{name} must be a one-dimensional vector, not empty")
    if not np.all(np.isfinite(found)):
        raise ValueError(f"{name} holds NaN or infinity")
    return found


def _positive(value, name, allow_zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        raise ValueError(f"{name} must be a finite positive number, not {value}")
    return value


def edge_shift(kicked, unkicked):
    """Each edge's time in the kicked run minus the same edge in the unkicked run (s)."""
    kicked, unkicked = _vector(kicked, "kicked edges"), _vector(unkicked, "unkicked edges")
    if kicked.size != unkicked.size:
        raise ValueError(f"{kicked.size} kicked edges against {unkicked.size} unkicked ones")
    return kicked - unkicked


def sensitivity(shift_after, shift_before, charge):
    """Impulse sensitivity Gamma (s/C) of each kick: the edge shift that the kick added, from an edge before it
    to an edge after it has settled, over the kick's charge q (C, its sign as injected into the node)."""
    after, before = _vector(shift_after, "shifts after"), _vector(shift_before, "shifts before")
    charge = np.broadcast_to(np.asarray(charge, dtype=float), after.shape)
    if after.size != before.size:
        raise ValueError("shifts before and after differ in length")
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise ValueError("a kick's charge must be finite and not zero")
    return (after - before) / charge


def passage_integral(offsets, values):
    """Trapezoid integral over one passage of the samples at these offsets (s), which must rise strictly;
    the samples at the ends are taken to fall straight to zero one spacing beyond them."""
    offsets, values = _vector(offsets, "offsets"), _vector(values, "values")
    if offsets.size != values.size:
        raise ValueError("offsets and values differ in length")
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0):
        raise ValueError("offsets must rise strictly, at least two of them")
    time = np.concatenate([[2 * offsets[0] - offsets[1]], offsets, [2 * offsets[-1] - offsets[-2]]])
    samples = np.concatenate([[0.0], values, [0.0]])
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(time)))


def white_variance(offsets, gamma, density):
    """Edge timing variance (s^2) from a node's white current noise over one passage of the edge:
    sigma^2 = integral of Gamma(tau)^2 S(tau) / 2 dtau, where S is the one-sided density (A^2/Hz) of the
    node's noise current at the bias of each instant (cyclostationary). The two-sided density S/2 is the
    current's autocorrelation weight, so a kick response Gamma times white current gives this variance."""
    gamma, density = _vector(gamma, "gamma"), _vector(np.broadcast_to(density, np.shape(gamma)), "density")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return passage_integral(offsets, gamma ** 2 * density / 2)


def flicker_gain(offsets, gamma, coefficient):
    """DC sensitivity of one passage to a node's slow (1/f) noise, weighted by its cyclostationary level:
    integral of Gamma(tau) sqrt(A(tau)) dtau (s/C times sqrt(A^2)), where S(f) = A / f."""
    gamma = _vector(gamma, "gamma")
    coefficient = _vector(np.broadcast_to(coefficient, gamma.shape), "flicker coefficient")
    if np.any(coefficient < 0):
        raise ValueError("a flicker coefficient is negative")
    return passage_integral(offsets, gamma * np.sqrt(coefficient))


def split_density(frequencies, densities):
    """White level W (A^2/Hz) and flicker coefficient A (A^2) of S(f) = W + A / f, by least squares on the
    relative error over at least three points."""
    frequencies, densities = _vector(frequencies, "frequencies"), _vector(densities, "densities")
    if frequencies.size != densities.size or frequencies.size < 3:
        raise ValueError("split_density needs at least three (frequency, density) points")
    if np.any(frequencies <= 0) or np.any(densities <= 0):
        raise ValueError("frequencies and densities must be positive")
    basis = np.stack([np.ones_like(frequencies), 1 / frequencies], axis=1) / densities[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(densities), rcond=None)
    if white < 0 or flicker < 0:
        # one of the two parts is below the fit's resolution
        white, flicker = max(white, 0.0), max(flicker, 0.0)
        if white == 0:
            flicker = float(np.median(densities * frequencies))
        else:
            white = float(np.median(densities))
    return float(white), float(flicker)


def loop_transfer(beta, frequency, period):
    """H(z) = beta z^-1 / (1 - (1 - beta) z^-1) at z = exp(j 2 pi f T), complex."""
    if not 0 < beta < 2:
        raise ValueError(f"beta {beta} is outside 0 to 2, no stable loop")
    z = np.exp(1j * 2 * np.pi * np.asarray(frequency, dtype=float) * period)
    return beta / z / (1 - (1 - beta) / z)


def band_grid(band=BAND, points=BAND_POINTS):
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {band} is not a rising pair of positive frequencies")
    return np.geomspace(low, high, points)


def band_variance(frequencies, density, transfer=None):
    """Variance (s^2) of the integral of a one-sided timing-error density (s^2/Hz) times |transfer|^2 over
    the frequencies given (trapezoid)."""
    frequencies, density = _vector(frequencies, "frequencies"), _vector(density, "density")
    if frequencies.size != density.size or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the band's frequencies must rise strictly and match the density")
    if np.any(density < 0):
        raise ValueError("a timing-error density is negative")
    weight = np.ones_like(frequencies) if transfer is None else np.abs(np.asarray(transfer)) ** 2
    values = density * weight
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequencies)))


def tracked_variance(white, flicker, beta, period, band=BAND):
    """Variance (s^2) in the band of an edge error whose one-sided density is white + flicker / f (s^2/Hz
    and s^2), which the loop tracks: the error left is (1 - H) of it."""
    _positive(white, "white density", allow_zero=True), _positive(flicker, "flicker coefficient", allow_zero=True)
    frequencies = band_grid(band)
    return band_variance(frequencies, white + flicker / frequencies, 1 - loop_transfer(beta, frequencies, period))


def reference_variance(white, flicker, beta, period, band=BAND):
    """As tracked_variance, for an error that enters beside the reference and reaches the edge through H."""
    _positive(white, "white density", allow_zero=True), _positive(flicker, "flicker coefficient", allow_zero=True)
    frequencies = band_grid(band)
    return band_variance(frequencies, white + flicker / frequencies, loop_transfer(beta, frequencies, period))


def period_density(variance, period):
    """One-sided density (s^2/Hz) of an error drawn anew each period with this variance: flat to 1 / (2 T)."""
    return 2 * _positive(variance, "variance", allow_zero=True) * _positive(period, "period")


def crossing_variance(voltage_variance, slope):
    """Timing variance (s^2) of a crossing from the voltage noise on it (V^2) and its slope there (V/s)."""
    slope = abs(float(slope))
    if not math.isfinite(slope) or slope == 0:
        raise ValueError(f"slope {slope} gives no crossing")
    return _positive(voltage_variance, "voltage variance", allow_zero=True) / slope ** 2


def resistor_density(resistance, temperature):
    """One-sided thermal current density 4 k T / R (A^2/Hz) of a resistor."""
    return 4 * BOLTZMANN * _positive(temperature, "temperature") / _positive(resistance, "resistance")


def combine(variances):
    """The rms (s) of independent sources from their variances (s^2), and each source's rms (s)."""
    if not variances:
        raise ValueError("no jitter source given")
    shares = {}
    for name, variance in variances.items():
        shares[name] = math.sqrt(_positive(variance, f"{name} variance", allow_zero=True))
    return math.sqrt(sum(value ** 2 for value in shares.values())), shares


class Node:
    """One noisy node of a cell: its impulse sensitivity over a passage and its noise at each instant."""

    def __init__(self, name, offsets, gamma, white, flicker):
        self.name = name
        order = np.argsort(_vector(offsets, f"{name} offsets"))
        self.offsets = np.asarray(offsets, dtype=float)[order]
        self.gamma = _vector(gamma, f"{name} gamma")[order] if len(gamma) == len(offsets) else None
        if self.gamma is None:
            raise ValueError(f"{name}: {len(gamma)} sensitivities for {len(offsets)} offsets")
        self.white = _vector(np.broadcast_to(white, np.shape(offsets)), f"{name} white")[order]
        self.flicker = _vector(np.broadcast_to(flicker, np.shape(offsets)), f"{name} flicker")[order]

    def white_variance(self):
        return white_variance(self.offsets, self.gamma, self.white)

    def flicker_gain(self):
        return flicker_gain(self.offsets, self.gamma, self.flicker)


def line_variances(nodes, passages, beta, period, band=BAND):
    """Line thermal and line flicker variances (s^2) of an edge that passes through the cells as given:
    passages is one count a cell (8 for a ring cell seen by the 128th edge, 1 for a launch cell), every cell
    with the same nodes. Thermal noise is fresh in each passage, so variances add over passages; flicker is
    slow, so one cell's passages add coherently and cells add in power. The loop tracks both."""
    if not nodes:
        raise ValueError("no node given")
    passages = [int(count) for count in passages]
    if not passages or any(count < 0 for count in passages):
        raise ValueError(f"passages {passages} must be counts")
    per_passage = sum(node.white_variance() for node in nodes)
    thermal = tracked_variance(period_density(sum(passages) * per_passage, period), 0.0, beta, period, band)
    coherent = sum(count ** 2 for count in passages)
    flicker = tracked_variance(0.0, coherent * sum(node.flicker_gain() ** 2 for node in nodes), beta, period, band)
    return thermal, flicker


def edge_passages(edge, taps=16, laps=8, launch_cells=6):
    """Passages of a launch's edge (1 to taps * laps, the rise at tap (edge - 1) % taps + 1) through each cell:
    the ring cells, tap 1's first, then the launch cells, which every edge passes once."""
    if not 1 <= edge <= taps * laps or edge != int(edge):
        raise ValueError(f"edge {edge} is not one of 1 to {taps * laps}")
    lap, tap = divmod(int(edge) - 1, taps)
    return np.array([lap + (1 if cell <= tap else 0) for cell in range(taps)] + [1] * launch_cells, dtype=float)


def selected_edges(passage_variance, passage_flicker, vc_density, edge_variance, beta, period, taps=16, laps=8,
                   launch_cells=6, band=BAND, points=BAND_POINTS):
    """Band variance (s^2) of each edge of a launch by source, and each source's density at each edge.

    The loop steers every cell's delay from the last edge's error, so edge e of N = taps * laps moves by e / N
    of the correction: x_e = n_e - (e / N) H n_N for the line's noise n and (e / N) (1 - H) v for the vc path's
    timing error v at edge N. passage_variance (s^2) is one passage's thermal variance, fresh each passage;
    passage_flicker (s^2) the coefficient of one passage's slow density (s^2/Hz = passage_flicker / f), the
    same for every passage of a cell in a period; vc_density the vc path's density at edge N, as (white,
    flicker) or as values at the band's points; edge_variance (s^2) the selector and buffer's, fresh each edge.
    Returns {source: variances by edge 1 to N} and {source: densities (edges by frequencies)} with the
    frequencies."""
    for value, name in ((passage_variance, "passage variance"), (passage_flicker, "passage flicker"),
                        (edge_variance, "edge variance")):
        _positive(value, name, allow_zero=True)
    count = taps * laps
    frequencies = band_grid(band, points)
    vc_density = _vector(vc_density, "vc path density")
    if vc_density.size == 2:
        white, slow = vc_density
        vc_density = white + slow / frequencies
    if vc_density.size != frequencies.size or np.any(vc_density < 0):
        raise ValueError("the vc path density must be (white, flicker) or values at the band's points, not negative")
    loop = loop_transfer(beta, frequencies, period)
    share = np.arange(1, count + 1)[:, None] / count
    passages = np.array([edge_passages(edge, taps, laps, launch_cells) for edge in range(1, count + 1)])
    last = passages[-1]
    fresh = period_density(passage_variance, period)
    own = passages.sum(axis=1)[:, None]
    # the edge's own passages, less its share of their correction, and the later passages' correction alone
    thermal = fresh * (own * np.abs(1 - share * loop) ** 2 + (last.sum() - own) * np.abs(share * loop) ** 2)
    # per cell, the edge's passages less its share of the correction of the last edge's passages there
    coherent = ((passages ** 2).sum(axis=1)[:, None] - 2 * share * loop.real * (passages @ last)[:, None]
                + share ** 2 * np.abs(loop) ** 2 * (last ** 2).sum())
    flicker = passage_flicker / frequencies * coherent
    vc_path = share ** 2 * np.abs(1 - loop) ** 2 * vc_density
    selector = np.full((count, frequencies.size), period_density(edge_variance, period))
    densities = {"line_thermal": thermal, "line_flicker": flicker, "vc_path": vc_path, "selector": selector}
    variances = {name: np.array([band_variance(frequencies, row) for row in density])
                 for name, density in densities.items()}
    return variances, densities, frequencies


def worst_edge(variances):
    """The edge (1 to N) whose variances by source sum the highest, and its variance by source."""
    if not variances:
        raise ValueError("no jitter source given")
    totals = sum(np.asarray(values, dtype=float) for values in variances.values())
    if totals.ndim != 1 or totals.size == 0 or not np.all(np.isfinite(totals)):
        raise ValueError("the sources' variances must be finite vectors of one length")
    edge = int(np.argmax(totals)) + 1
    return edge, {name: float(values[edge - 1]) for name, values in variances.items()}


def code_of_edge(edge, count=128):
    """The selector code of a launch's edge: code n selects edge n, code 0 the previous launch's last edge."""
    return int(edge) % count
