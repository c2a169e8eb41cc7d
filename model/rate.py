import math
from typing import NamedTuple

import numpy as np

# a cluster of hits ends where the shaper has been back at its baseline for this long
CLUSTER_GAP = 1e-6
LOSS = 0.1


class Stretcher(NamedTuple):
    """Timer values of pulse_stretcher (s); delay and width are those of the restore."""
    quiet: float = 1.0e-6
    delay: float = 0.72e-6
    width: float = 0.41e-6
    longest: float = 8.0e-6


def with_quiet(quiet, stretcher=Stretcher()):
    """Timer values with a measured quiet time and the longest gate scaled with it.

    A train of separate hits never runs the longest-gate timer out, so its value follows
    the quiet timer, which is built the same way, from their ratio at tt.
    """
    return stretcher._replace(quiet=quiet, longest=quiet * Stretcher().longest / Stretcher().quiet)


class Events(NamedTuple):
    """Rising edges of hit, and the start and end of every gate G and every restore (s)."""
    edges: np.ndarray
    gates: np.ndarray
    restores: np.ndarray


class Level(NamedTuple):
    """Mean and rms of the level between pulses (V), the share of time gated, and the rate of the train drawn (Hz)."""
    mean: float
    ripple: float
    gated_share: float
    rate: float


# paralyzable counter

def paralyzable_counted(rate, dead_time):
    """Counted rate m = n exp(-n tau) of a paralyzable counter at true rate n."""
    rate = np.asarray(rate, dtype=float)
    return rate * np.exp(-rate * dead_time)


def paralyzable_rate(loss, dead_time):
    """True rate at which a paralyzable counter loses the given share: exp(-n tau) = 1 - loss."""
    if not (0.0 < loss < 1.0 and dead_time > 0.0):
        raise ValueError("loss must lie between 0 and 1 and the dead time must be positive")
    return -math.log1p(-loss) / dead_time


# hit trains and pulses

def poisson_arrivals(rate, count, seed, start=0.0):
    """Arrival times (s) of count hits at a mean rate (Hz); the gaps scale with 1/rate for a given seed."""
    if not (rate > 0.0 and count >= 1):
        raise ValueError("rate must be positive and count at least 1")
    gaps = np.random.default_rng(seed).exponential(1.0, int(count))
    return start + np.cumsum(gaps) / rate


def check_shapes(shapes):
    shapes = [np.asarray(shape, dtype=float) for shape in shapes]
    if not shapes or any(shape.ndim != 1 or shape.size < 2 or not np.all(np.isfinite(shape)) for shape in shapes):
        raise ValueError("every pulse shape must be a finite 1-D array of at least two samples")
    return shapes


def superpose(times, kinds, shapes, step, start, samples):
    """Depth below the baseline (V) on a grid of samples from start, the sum of one shape for each arrival.

    shapes[k] is the depth of a lone hit of kind k sampled every step from its arrival.
    """
    depth = np.zeros(samples)
    first = np.rint((np.asarray(times, dtype=float) - start) / step).astype(int)
    for index, kind in zip(first, kinds):
        shape = shapes[kind]
        low, high = max(index, 0), min(index + shape.size, samples)
        if high > low:
            depth[low:high] += shape[low - index:high - index]
    return depth


def comparator(depth, trip, release, high=False):
    """hit of a discriminator that trips where the depth exceeds trip and releases where it falls under release.

    trip >= release; high is the state ahead of the first sample.
    """
    if trip < release:
        raise ValueError("the trip level lies under the release level")
    depth = np.asarray(depth, dtype=float)
    index = np.arange(depth.size)
    last_set = np.maximum.accumulate(np.where(depth > trip, index, -1))
    last_clear = np.maximum.accumulate(np.where(depth < release, index, -1))
    undecided = (last_set < 0) & (last_clear < 0)
    return np.where(undecided, high, last_set > last_clear)


def longest_run(flags):
    """Length of the longest run of True in a boolean array."""
    flags = np.asarray(flags, dtype=bool)
    if flags.size == 0:
        return 0
    edges = np.flatnonzero(np.diff(np.concatenate([[0], flags.astype(np.int8), [0]])))
    return int(np.max(edges[1::2] - edges[0::2])) if edges.size else 0


def run_end(flags, length):
    """First index at which a run of True reaches length samples, or None."""
    flags = np.asarray(flags, dtype=bool)
    if length <= 0:
        return 0 if flags.size else None
    if flags.size < length:
        return None
    counts = np.convolve(flags.astype(np.int32), np.ones(length, dtype=np.int32), mode="valid")
    found = np.flatnonzero(counts == length)
    return int(found[0]) + length - 1 if found.size else None


# event model

def rising_edges(hit, low, high):
    """Indices in [low, high) where hit rises, taking the sample before low into account."""
    before = bool(hit[low - 1]) if low > 0 else False
    part = hit[low:high]
    return low + np.flatnonzero(part & ~np.concatenate([[before], part[:-1]]))


def walk(depth, arrivals, kinds, shapes, step, trip, release, stretcher, restore):
    """Rising edges, gates and restores (sample indices) on one stretch of the grid that starts quiet.

    depth is the linear sum of the pulses (with any noise or level added). In the restore
    mode every pulse that arrived before a restore ends is cut from the restore's start,
    so the depth after a restore is the sum of the later pulses alone.
    """
    depth = depth.copy()
    samples = depth.size
    quiet = max(1, int(round(stretcher.quiet / step)))
    delay = int(round(stretcher.delay / step))
    width = max(1, int(round(stretcher.width / step)))
    longest = int(round(stretcher.longest / step))
    tail = max(shape.size for shape in shapes)

    hit = comparator(depth, trip, release)
    blr = np.zeros(samples, dtype=bool)
    cut = np.zeros(len(arrivals), dtype=bool)
    rising = rising_edges(hit, 0, samples)
    edges, gates, restores = [], [], []
    last_set = None
    next_edge = 0
    while next_edge < rising.size:
        edge = int(rising[next_edge])
        next_edge += 1
        edges.append(edge)

        # armed once hit and the restore have both been low for the quiet time since the last G
        if last_set is not None and longest_run(~hit[last_set + 1:edge] & ~blr[last_set + 1:edge]) < quiet:
            continue
        last_set = edge

        # the restore only starts if G is still set after the delay
        start, end = edge + delay, edge + delay + width
        if restore and start < samples and run_end(~hit[edge:start], quiet) is None:
            blr[start:min(end, samples)] = True
            reach = np.searchsorted(arrivals, start - tail)
            last = np.searchsorted(arrivals, end)
            for index in range(reach, last):
                arrival, shape = arrivals[index], shapes[kinds[index]]
                if not cut[index] and arrival + shape.size > start:
                    low = max(start, arrival)
                    high = min(arrival + shape.size, samples)
                    depth[low:high] -= shape[low - arrival:high - arrival]
            cut[:last] = True
            restores.append((start, end))

            # hit changes up to the end of the cut pulses, then until the comparator decides again
            window = min(samples, end + tail)
            state = bool(hit[start - 1]) if start > 0 else False
            hit[start:window] = comparator(depth[start:window], trip, release, state)
            stop = window
            while stop < samples:
                chunk = depth[stop:stop + tail]
                decided = np.flatnonzero((chunk > trip) | (chunk < release))
                if decided.size:
                    hit[stop:stop + decided[0]] = hit[stop - 1]
                    stop += int(decided[0])
                    break
                hit[stop:stop + chunk.size] = hit[stop - 1]
                stop += chunk.size
            later = rising[next_edge:]
            rising = np.concatenate([later[later < start], rising_edges(hit, start, min(stop + 1, samples)),
                                     later[later > stop]])
            next_edge = 0

        finish = run_end(~hit[edge:edge + longest + 1] & ~blr[edge:edge + longest + 1], quiet)
        gates.append((edge, min(edge + longest if finish is None else edge + finish, samples)))
    return edges, gates, restores


def clusters(times, kinds, shapes, step):
    """Groups of arrivals whose pulses overlap, with the grid's start and length for each."""
    order = np.argsort(times)
    times, kinds = np.asarray(times, dtype=float)[order], np.asarray(kinds)[order]
    lengths = np.array([shapes[kind].size * step for kind in kinds])
    reach = np.maximum.accumulate(times + lengths)
    breaks = np.flatnonzero(times[1:] > reach[:-1] + CLUSTER_GAP) + 1
    for part in np.split(np.arange(times.size), breaks):
        start = times[part[0]]
        yield times[part], kinds[part], start, int(math.ceil((reach[part[-1]] - start) / step)) + 2


def events(times, kinds, shapes, step, trip, release, stretcher=Stretcher(), restore=False, extra=None, start=0.0):
    """The stretcher's state machine on the superposed pulses of a train.

    times are arrivals (s) and kinds index shapes. Without extra the train is cut into
    clusters that each start quiet. extra is a depth (V) on the grid from start, added to
    the pulses (noise, or the holder's level with its sign reversed); then the whole grid
    is walked at once.
    """
    shapes = check_shapes(shapes)
    times = np.asarray(times, dtype=float)
    kinds = np.asarray(kinds, dtype=int)
    if times.shape != kinds.shape or times.ndim != 1:
        raise ValueError("times and kinds differ in shape")
    order = np.argsort(times, kind="stable")
    times, kinds = times[order], kinds[order]
    if np.any((kinds < 0) | (kinds >= len(shapes))):
        raise ValueError("a kind has no shape")

    if extra is not None:
        parts = [(times, kinds, start, np.asarray(extra, dtype=float).size)]
    elif times.size:
        parts = clusters(times, kinds, shapes, step)
    else:
        parts = []

    edges, gates, restores = [], [], []
    for part_times, part_kinds, part_start, samples in parts:
        depth = superpose(part_times, part_kinds, shapes, step, part_start, samples)
        if extra is not None:
            depth += extra
        arrivals = np.rint((part_times - part_start) / step).astype(int)
        found = walk(depth, arrivals, part_kinds, shapes, step, trip, release, stretcher, restore)
        edges += [part_start + index * step for index in found[0]]
        gates += [(part_start + a * step, part_start + b * step) for a, b in found[1]]
        restores += [(part_start + a * step, part_start + b * step) for a, b in found[2]]
    return Events(np.array(edges), np.array(gates).reshape(-1, 2), np.array(restores).reshape(-1, 2))


# counted rate against true rate

def counted_rates(rates, shapes, weights, step, trip, release, stretcher=Stretcher(), restore=False,
                  hits=4000, seed=1):
    """Counted rate (Hz) at each true rate of a Poisson train of hits mixed by weights over the shapes."""
    weights = np.asarray(weights, dtype=float)
    if weights.size != len(shapes) or np.any(weights < 0.0) or weights.sum() <= 0.0:
        raise ValueError("one weight for each shape, not negative, some positive")
    kinds = np.random.default_rng(seed + 1).choice(len(shapes), hits, p=weights / weights.sum())
    counted = []
    for rate in np.atleast_1d(rates):
        times = poisson_arrivals(rate, hits, seed)
        found = events(times, kinds, shapes, step, trip, release, stretcher, restore)
        counted.append(found.edges.size / hits * rate)
    return np.array(counted)


def rate_at_loss(rates, counted, loss=LOSS):
    """True rate at which the counted rate falls the given share under it, by interpolation in log rate."""
    rates, counted = np.asarray(rates, dtype=float), np.asarray(counted, dtype=float)
    if rates.shape != counted.shape or rates.size < 2 or np.any(np.diff(rates) <= 0.0):
        raise ValueError("rates must rise and match the counted rates")
    lost = 1.0 - counted / rates
    above = np.flatnonzero(lost >= loss)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the loss does not cross {loss:g} inside the rates")
    high = above[0]
    low = high - 1
    share = (loss - lost[low]) / (lost[high] - lost[low])
    return float(np.exp(np.log(rates[low]) + share * (np.log(rates[high]) - np.log(rates[low]))))


# noise at sh

def gaussian_noise(frequency, psd, step, samples, seed):
    """Seeded stationary Gaussian noise (V) with a one-sided PSD (V^2/Hz), interpolated in log-log."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError("frequency and psd must be 1-D arrays of equal length")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0) or np.any(psd < 0.0) or not np.all(np.isfinite(psd)):
        raise ValueError("frequency must be positive and rising, psd finite and not negative")
    grid = np.fft.rfftfreq(samples, step)
    density = np.zeros(grid.size)
    inside = (grid >= frequency[0]) & (grid <= frequency[-1])
    density[inside] = np.exp(np.interp(np.log(grid[inside]), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    spacing = 1.0 / (samples * step)

    # each bin carries S df of variance, split over the cosine and sine parts
    rng = np.random.default_rng(seed)
    amplitude = samples * np.sqrt(density * spacing) / 2.0
    spectrum = amplitude * (rng.standard_normal(grid.size) + 1j * rng.standard_normal(grid.size))
    spectrum[0] = 0.0
    if samples % 2 == 0:
        spectrum[-1] = samples * np.sqrt(density[-1] * spacing) * rng.standard_normal()
    return np.fft.irfft(spectrum, samples)


# baseline holder

def gated_integrator(depth, gate, step, time_constant, level=0.0):
    """Level c (V, sh above vbl between pulses) of a linear holder, dc/dt = (depth - c) / tau outside the gate.

    depth is the depth of the pulses and noise below the baseline on the grid; inside the
    gate the integrator holds. Returns c at every sample.
    """
    depth = np.asarray(depth, dtype=float)
    gate = np.asarray(gate, dtype=bool)
    if depth.shape != gate.shape or time_constant <= 0.0:
        raise ValueError("depth and gate differ in shape, or the time constant is not positive")
    share = step / time_constant
    if not 0.0 < share < 1.0:
        raise ValueError("the time constant must exceed the grid step")

    # over the open samples alone c is a one-pole filter, solved in blocks by weighted sums
    open_depth = depth[~gate]
    decay = math.log1p(-share)
    block = max(1, min(4096, int(20.0 / -decay)))
    levels = np.empty(open_depth.size + 1)
    levels[0] = level
    for first in range(0, open_depth.size, block):
        part = open_depth[first:first + block]
        powers = np.exp(decay * np.arange(1, part.size + 1))
        sums = np.cumsum(share * part / powers)
        levels[first + 1:first + part.size + 1] = powers * (levels[first] + sums)
    result = np.empty(depth.size)
    result[~gate] = levels[:-1]
    positions = np.cumsum(~gate) - 1
    result[gate] = levels[positions[gate] + 1]
    return result


def gate_mask(gates, start, step, samples):
    mask = np.zeros(samples, dtype=bool)
    for begin, end in np.asarray(gates).reshape(-1, 2):
        low = max(0, int(round((begin - start) / step)))
        high = min(samples, int(round((end - start) / step)))
        mask[low:high] = True
    return mask


def holder_level(rate, shape, step, trip, release, time_constant, stretcher=Stretcher(), restore=False,
                 noise=None, residue=None, duration=None, seed=1, passes=3):
    """Level between pulses (V, sh above vbl) under a steady Poisson rate of one kind of hit.

    noise is (frequency, psd) at sh or None. residue is the depth that a restore leaves on
    sh, sampled from the restore's end; it is added after every restore and reaches the
    holder, but the event model does not count with it. The gates follow from the pulses,
    the noise and the level itself, so the level is found over a few passes, each starting
    from the last one's mean. duration defaults to five holder time constants.
    """
    duration = 5.0 * time_constant if duration is None else duration
    samples = int(math.ceil(duration / step))
    shapes = check_shapes([shape])
    times = np.zeros(0)
    if rate > 0.0:
        times = poisson_arrivals(rate, max(1, int(rate * duration * 1.2) + 10), seed)
        times = times[times < duration - shapes[0].size * step]
    kinds = np.zeros(times.size, dtype=int)
    pulses = superpose(times, kinds, shapes, step, 0.0, samples)
    extra_noise = np.zeros(samples) if noise is None else gaussian_noise(noise[0], noise[1], step, samples, seed + 7)

    level = np.zeros(samples)
    for _ in range(passes):
        found = events(times, kinds, shapes, step, trip, release, stretcher, restore,
                       extra=extra_noise - level, start=0.0)
        mask = gate_mask(found.gates, 0.0, step, samples)
        cut = pulses.copy()
        if restore:
            cut = restored_depth(times, kinds, shapes, step, found.restores, samples)
            if residue is not None:
                cut += superpose(found.restores[:, 1], np.zeros(len(found.restores), dtype=int),
                                 check_shapes([residue]), step, 0.0, samples)
        open_depth = cut + extra_noise
        estimate = float(np.mean(open_depth[~mask])) if np.any(~mask) else 0.0
        level = gated_integrator(open_depth, mask, step, time_constant, estimate)
    settled = slice(samples // 5, samples)
    between = ~mask[settled]
    values = level[settled][between] if np.any(between) else level[settled]
    return Level(float(np.mean(values)), float(np.std(values)), float(np.mean(mask)), times.size / duration)


def restored_depth(times, kinds, shapes, step, restores, samples):
    """Pulse depth on the grid from 0 with every pulse cut at the start of the first restore that ends after its arrival."""
    depth = np.zeros(samples)
    starts = np.asarray(restores).reshape(-1, 2)
    for time, kind in zip(times, kinds):
        shape = shapes[kind]
        index = int(round(time / step))
        later = np.flatnonzero(starts[:, 1] > time)
        stop = index + shape.size
        if later.size:
            stop = min(stop, int(round(starts[later[0], 0] / step)))
        stop = min(stop, samples)
        if stop > index:
            depth[index:stop] += shape[:stop - index]
    return depth
