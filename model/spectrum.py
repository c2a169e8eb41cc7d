import math
from typing import NamedTuple

import numpy as np

from model.physics import FANO_FACTOR, PAIR_ENERGY, electrons, fano_variance
from model.scurve import enc_from_sigma, normal_density, normal_upper

ITERATIONS = 100

# a fitted line's area must stand this many standard errors clear of zero
SIGNIFICANCE = 5.0

# manganese K lines of an Fe-55 source (eV)
MN_K_ALPHA = 5899.0
MN_K_BETA = 6490.0


class LineFit(NamedTuple):
    centroid: float
    sigma: float
    area: float
    centroid_error: float
    sigma_error: float
    background: float = 0.0
    background_error: float = 0.0


class Companion(NamedTuple):
    """A second line of known energy and intensity, beside the fitted line of energy `energy` (eV)."""
    energy: float
    companion_energy: float
    ratio: float


def check_edges(bin_edges):
    edges = np.asarray(bin_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("bin edges must be a 1-D array of at least two values")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0.0):
        raise ValueError("bin edges must be finite and strictly increasing")
    return edges


def bin_edges(low, high):
    """Edges of contiguous bins given by their low and high ends, as a case file lists them."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size == 0:
        raise ValueError("low and high ends differ in shape")
    if not np.allclose(low[1:], high[:-1], rtol=0.0, atol=1e-9 * np.max(np.abs(high))):
        raise ValueError("bins are not contiguous")
    return check_edges(np.append(low, high[-1]))


def simulate_spectrum(lines, gain, enc, bin_edges, seed, fano=FANO_FACTOR, pair_energy=PAIR_ENERGY,
                      background=0.0):
    """Counts per bin of pulse heights h = g (N + n) for lines of (energy in eV, counts).

    N = E / w and n is Gaussian with variance F N + ENC^2, so the Fano noise is
    included. Heights are in V for a gain g in V per electron. Events outside the
    edges are dropped. A flat background of `background` mean counts per volt is
    added as Poisson counts in every bin, drawn after the lines.
    """
    edges = check_edges(bin_edges)
    if not (gain > 0.0 and enc >= 0.0):
        raise ValueError("gain must be positive and ENC not negative")
    if not (math.isfinite(background) and background >= 0.0):
        raise ValueError("background must be finite and not negative")
    rng = np.random.default_rng(seed)

    heights = []
    for energy, count in lines:
        if energy <= 0.0 or count < 0 or count != int(count):
            raise ValueError(f"line ({energy}, {count}) needs a positive energy and a whole count")
        width = math.sqrt(float(fano_variance(energy, fano, pair_energy)) + enc ** 2)
        charge = float(electrons(energy, pair_energy)) + width * rng.standard_normal(int(count))
        heights.append(gain * charge)

    counts, _ = np.histogram(np.concatenate(heights) if heights else np.zeros(0), bins=edges)
    if background > 0.0:
        counts = counts + rng.poisson(background * np.diff(edges))
    return counts


def check_spectrum(bin_edges, counts):
    edges = check_edges(bin_edges)
    try:
        counts = np.asarray(counts, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("counts are not numeric") from None
    if counts.shape != (edges.size - 1,):
        raise ValueError(f"{counts.size} counts for {edges.size - 1} bins")
    if not np.all(np.isfinite(counts)) or np.any(counts < 0.0) or np.any(counts != np.round(counts)):
        raise ValueError("counts must be whole and not negative")
    return edges, counts


def binned_gaussian(edges, area, centroid, sigma):
    """Expected counts A (Q(z_low) - Q(z_high)) of a Gaussian line in each bin, z = (edge - c) / sigma."""
    tail = normal_upper((edges - centroid) / sigma)
    return area * (tail[:-1] - tail[1:])


def check_companion(companion):
    if companion is None:
        return None
    try:
        energy, companion_energy, ratio = (float(value) for value in companion)
    except (TypeError, ValueError):
        raise ValueError("companion must be (energy, companion energy, intensity ratio)") from None
    if not all(math.isfinite(value) for value in (energy, companion_energy, ratio)):
        raise ValueError("companion values must be finite")
    if energy <= 0.0 or companion_energy <= 0.0 or companion_energy == energy or ratio <= 0.0:
        raise ValueError("companion needs two different positive energies and a positive intensity ratio")
    return Companion(energy, companion_energy, ratio)


def gaussian_columns(edges, centroid, sigma):
    """Share of a Gaussian line in each bin, and its derivatives by centroid and sigma."""
    z = (edges - centroid) / sigma
    tail = normal_upper(z)
    density = normal_density(z)
    share = tail[:-1] - tail[1:]
    by_centre = (density[:-1] - density[1:]) / sigma
    by_width = (z[:-1] * density[:-1] - z[1:] * density[1:]) / sigma
    return share, by_centre, by_width


class LineModel:
    """Expected counts A (P(c, s) + r P(k c, s2)) + B dh in each bin, with its Jacobian.

    P is a Gaussian line's share of a bin, dh the bin's width and B the flat
    background in counts per unit of pulse height. The companion of energy E2
    sits at k = E2 / E of the line's centroid, since pulse heights are
    proportional to the charge, and its width holds the same ENC with the Fano
    term of its own energy: s2^2 = s^2 + (w F (E2 - E) / E^2) c^2.
    """

    def __init__(self, edges, background, companion, fano, pair_energy):
        self.edges = edges
        self.widths = np.diff(edges)
        self.background = background
        self.companion = companion
        if companion is not None:
            self.scale = companion.companion_energy / companion.energy
            self.spread = pair_energy * fano * (companion.companion_energy - companion.energy) / companion.energy ** 2

    def companion_width(self, centroid, sigma):
        return math.sqrt(sigma ** 2 + self.spread * centroid ** 2)

    def valid(self, values):
        area, centroid, sigma = values[:3]
        if not (area > 0.0 and sigma > 0.0):
            return False
        return self.companion is None or sigma ** 2 + self.spread * centroid ** 2 > 0.0

    def expected(self, values):
        return self.evaluate(values)[0]

    def evaluate(self, values):
        area, centroid, sigma = values[:3]
        share, by_centre, by_width = gaussian_columns(self.edges, centroid, sigma)
        if self.companion is not None:
            ratio = self.companion.ratio
            width = self.companion_width(centroid, sigma)
            other, other_centre, other_width = gaussian_columns(self.edges, self.scale * centroid, width)
            share = share + ratio * other
            by_centre = by_centre + ratio * (self.scale * other_centre + other_width * self.spread * centroid / width)
            by_width = by_width + ratio * other_width * sigma / width
        expected = area * share
        columns = [share, area * by_centre, area * by_width]
        if self.background:
            expected = expected + values[3] * self.widths
            columns.append(self.widths)
        return expected, np.stack(columns, axis=1)


def starting_values(edges, counts, background, companion):
    """Area, centroid, sigma (and background) from the moments of the counts above a flat floor."""
    centres = 0.5 * (edges[1:] + edges[:-1])
    widths = np.diff(edges)
    floor = 0.0
    if background:
        # the floor from the quieter end of the window, a tenth of its bins at each end
        ends = max(2, counts.size // 10)
        floor = min(counts[:ends].sum() / widths[:ends].sum(), counts[-ends:].sum() / widths[-ends:].sum())
    net = np.clip(counts - floor * widths, 0.0, None)
    if net.sum() <= 0.0:
        raise ValueError("window holds no counts above its background")
    centroid = float(np.sum(net * centres) / net.sum())
    sigma = float(math.sqrt(max(np.sum(net * (centres - centroid) ** 2) / net.sum(),
                                float(np.min(widths)) ** 2)))
    area = net.sum() / (1.0 + (companion.ratio if companion is not None else 0.0))
    values = [area, centroid, sigma]
    if background:
        values.append(floor)
    return np.array(values)


def fit_line(bin_edges, counts, window, background=False, companion=None, fano=FANO_FACTOR,
             pair_energy=PAIR_ENERGY):
    """Centroid and sigma of one line, by the Poisson likelihood of a binned Gaussian over a window.

    window is (low, high) in the units of the edges. Only bins lying wholly
    inside it count. The model integrates the Gaussian over each bin, so the
    bin width adds nothing to sigma, and the area is that of the whole line.
    With background, a flat background in counts per unit of pulse height is
    fitted with the line. A companion (see Companion) adds a second line whose
    position, width and area follow from the fitted line's, with nothing more
    fitted, so that a known neighbour such as the K-beta line of a K-alpha
    line no longer biases the fit.
    """
    edges, counts = check_spectrum(bin_edges, counts)
    companion = check_companion(companion)
    try:
        low, high = (float(value) for value in window)
    except (TypeError, ValueError):
        raise ValueError("window must be a (low, high) pair") from None
    inside = (edges[:-1] >= low) & (edges[1:] <= high)
    if np.count_nonzero(inside) < (8 if background else 4):
        raise ValueError("window holds too few bins")
    first = np.argmax(inside)
    last = first + np.count_nonzero(inside)
    if not np.all(inside[first:last]):
        raise ValueError("window bins are not contiguous")
    edges = edges[first:last + 1]
    counts = counts[first:last]
    if counts.sum() < 10:
        raise ValueError("window holds fewer than ten counts")

    model = LineModel(edges, background, companion, fano, pair_energy)
    parameters = starting_values(edges, counts, background, companion)

    def likelihood(values):
        if not model.valid(values):
            return -np.inf
        expected = model.expected(values)
        if np.any(expected <= 0.0):
            return -np.inf
        return float(np.sum(counts * np.log(expected) - expected))

    current = likelihood(parameters)
    if not np.isfinite(current):
        raise ValueError("line fit has no valid starting point")
    for _ in range(ITERATIONS):
        expected, jacobian = model.evaluate(parameters)
        score = jacobian.T @ (counts / expected - 1.0)
        information = (jacobian / expected[:, None]).T @ jacobian
        try:
            step = np.linalg.solve(information, score)
        except np.linalg.LinAlgError:
            raise ValueError("line fit is singular, the window does not resolve a line") from None
        for _ in range(40):
            trial = parameters + step
            trial_likelihood = likelihood(trial)
            if trial_likelihood >= current - 1e-12 * abs(current):
                break
            step = step / 2.0
        else:
            raise ValueError("line fit found no step that keeps every bin's expectation positive")
        parameters, current = trial, trial_likelihood
        area, _, width = parameters[:3]
        scales = [area, width, width]
        if background:
            scales.append(max(abs(parameters[3]), area / (high - low)))
        if np.all(np.abs(step) <= 1e-10 * np.array(scales)):
            break
    else:
        raise ValueError("line fit did not converge")

    area, centroid, sigma = parameters[:3]
    if not (np.isfinite(current) and sigma > 0.0 and low < centroid < high):
        raise ValueError("line fit found no line inside the window")
    expected, jacobian = model.evaluate(parameters)
    try:
        covariance = np.linalg.inv((jacobian / expected[:, None]).T @ jacobian)
    except np.linalg.LinAlgError:
        raise ValueError("line fit is singular, the window does not resolve a line") from None
    errors = np.sqrt(np.diag(covariance))
    if not area > SIGNIFICANCE * errors[0]:
        raise ValueError(f"the window holds no line above {SIGNIFICANCE:g} standard errors of its area")
    if background:
        return LineFit(float(centroid), float(sigma), float(area), float(errors[1]), float(errors[2]),
                       float(parameters[3]), float(errors[3]))
    return LineFit(float(centroid), float(sigma), float(area), float(errors[1]), float(errors[2]))


def enc_from_line(fit, gain, energy, fano=FANO_FACTOR, pair_energy=PAIR_ENERGY):
    """ENC (e rms) from the width of a fitted line of energy E (eV), the Fano term removed."""
    return enc_from_sigma(fit.sigma, gain, energy, fano, pair_energy)
