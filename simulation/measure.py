from dataclasses import dataclass

import numpy as np

from simulation.stimulus import check_bits
from simulation.waveform import check_trace, sample, window


class MeasureError(ValueError):
    pass


class UndecidedLevel(MeasureError):
    pass


class AlignmentError(MeasureError):
    pass


def worst(values, direction):
    """(key, value) of the worst entry of a mapping or a sequence.

    direction "low" takes the smallest as worst (eye height, margin),
    "high" the largest (energy, errors, offset). Ties go to the first.
    """
    items = list(values.items()) if isinstance(values, dict) else list(enumerate(values))
    if not items:
        raise MeasureError("no values to pick a worst from")
    numbers = np.array([value for _, value in items], dtype=float)
    if not np.all(np.isfinite(numbers)):
        raise MeasureError("a value is not finite")
    if direction == "low":
        index = int(np.argmin(numbers))
    elif direction == "high":
        index = int(np.argmax(numbers))
    else:
        raise MeasureError(f"direction must be 'low' or 'high', got {direction!r}")
    return items[index]


# digital outputs

def crossings(t, v, level, rising=True):
    """Times at which v crosses `level` upwards (rising) or downwards, interpolated linearly."""
    t, v = check_trace(t, v)
    above = v >= level if rising else v <= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def digital_words(t, columns, edge_times, vdd, settle):
    """Logic levels at edge_time + settle, as an (edges, columns) 0/1 array.

    columns is a list of traces on the time axis t, one per output
    (rx_data_0 first). A sample within 0.1*vdd of vdd/2 is undecided and
    raises UndecidedLevel.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.ndim != 1 or edge_times.size == 0 or np.any(np.diff(edge_times) <= 0):
        raise MeasureError("edge times must be a non-empty increasing sequence")
    if not vdd > 0 or not settle > 0 or len(columns) == 0:
        raise MeasureError(f"need vdd > 0, settle > 0 and columns, got {vdd}, {settle}, {len(columns)}")

    times = edge_times + settle
    levels = np.column_stack([sample(t, column, times) for column in columns])
    margins = np.abs(levels - vdd / 2) - 0.1 * vdd
    (row, column), margin = worst(dict(np.ndenumerate(margins)), "low")
    if margin <= 0:
        raise UndecidedLevel(f"column {column} at {times[row]:.6g} s reads {levels[row, column]:.3f} V, "
                             f"within 10% of vdd of the threshold")
    return (levels > vdd / 2).astype(np.uint8)


def serialise(words):
    """(n, 8) words in rx_data_0..7 order to one stream, bit 0 of word 0 first."""
    words = np.asarray(words)
    if words.ndim != 2 or words.shape[1] != 8 or words.shape[0] == 0:
        raise MeasureError(f"words must be an (n, 8) array, got shape {words.shape}")
    if not np.isin(words, (0, 1)).all():
        raise MeasureError("words must hold 0 or 1")
    return words.reshape(-1).astype(np.uint8)


# bit comparison

@dataclass
class Comparison:
    latency: int
    errors: int
    bits_compared: int
    error_positions: np.ndarray
    runner_up_error_rate: float


def compared_range(sent_length, received_length, settle_bits, latency):
    first = max(settle_bits, latency)
    stop = min(received_length, sent_length + latency)
    return np.arange(first, max(first, stop))


def align_and_compare(sent, received, settle_bits=40, min_compared=254, max_latency=126,
                      min_latency=0, uniqueness=0.25):
    """Bit comparison of `received` against `sent` at the best latency.

    received[j] is compared with sent[j - latency] for every j >= settle_bits
    that has a sent bit. The latency is searched over min_latency..max_latency
    with the polarity fixed. The best error rate must stay below
    `uniqueness` times the runner-up's, else AlignmentError. Keep the search
    shorter than the pattern period (127 for PRBS7) because a longer one has
    equal matches. Latency, errors and bits_compared count bits, and
    error_positions are indices into received.
    """
    sent = check_bits(sent)
    received = check_bits(received)
    if settle_bits < 0 or min_compared < 1 or max_latency <= min_latency:
        raise MeasureError("need settle_bits >= 0, min_compared >= 1 and max_latency > min_latency")

    candidates = []
    for latency in range(min_latency, max_latency + 1):
        indices = compared_range(len(sent), len(received), settle_bits, latency)
        if indices.size >= min_compared:
            wrong = received[indices] != sent[indices - latency]
            candidates.append((wrong.mean(), latency, indices[wrong], indices.size))
    if len(candidates) < 2:
        raise AlignmentError(f"fewer than two latencies leave {min_compared} bits to compare "
                             f"({len(sent)} sent, {len(received)} received, {settle_bits} settling)")

    candidates.sort(key=lambda candidate: candidate[0])
    (rate, latency, positions, count), runner_up = candidates[0], candidates[1]
    if not rate < uniqueness * runner_up[0]:
        raise AlignmentError(f"no unique alignment: best error rate {rate:.3f} at latency {latency}, "
                             f"runner-up {runner_up[0]:.3f} at latency {runner_up[1]}"
                             f"{inverted_hint(sent, received, settle_bits, min_latency, max_latency)}")
    return Comparison(latency, len(positions), int(count), positions, float(runner_up[0]))


def inverted_hint(sent, received, settle_bits, min_latency, max_latency):
    for latency in range(min_latency, max_latency + 1):
        indices = compared_range(len(sent), len(received), settle_bits, latency)
        if indices.size and np.mean(received[indices] == sent[indices - latency]) < 0.05:
            return f"; the inverted stream matches at latency {latency}"
    return ""


# pulse response

@dataclass
class Cursors:
    t_peak: float
    h0: float
    h_minus1: float
    h1: float
    h2: float
    h3: float
    t_centre: float


def pulse_cursors(t, v, t_launch, ui, scan_points=251):
    """Cursors of a single-UI pulse response, in volts relative to v(t_launch).

    h0 is the largest value after t_launch, at t_peak (grid resolution).
    h_minus1, h1, h2, h3 are read at t_peak - ui, + ui, + 2 ui, + 3 ui.
    t_centre is the middle of the span of sampling times within
    t_peak +- ui/2 where h0 - |h_minus1| - |h2| - |h3|, all read relative
    to that time, stays positive. h1 is left out there because the DFE
    cancels it. The record must run from t_peak - 1.5 ui to t_peak + 3.5 ui,
    and t_launch must lie before the response leaves its baseline.
    """
    t, v = check_trace(t, v)
    if not ui > 0:
        raise MeasureError(f"ui must be positive, got {ui}")
    baseline = float(sample(t, v, t_launch))

    after = np.flatnonzero(t >= t_launch)
    peak = after[np.argmax(v[after])]
    t_peak, h0 = float(t[peak]), float(v[peak] - baseline)
    trough = float(v[after].min() - baseline)
    if not h0 > abs(trough):
        raise MeasureError(f"no positive peak after {t_launch:.6g} s: "
                               f"largest rise {h0:.4g} V, largest fall {trough:.4g} V")

    h_minus1, h1, h2, h3 = sample(t, v, t_peak + ui * np.array([-1, 1, 2, 3])) - baseline

    offsets = np.linspace(-ui / 2, ui / 2, scan_points)
    opening = sample(t, v, t_peak + offsets) - baseline
    for k in (-1, 2, 3):
        opening -= np.abs(sample(t, v, t_peak + offsets + k * ui) - baseline)
    left, right = positive_span(offsets, opening, scan_points // 2)

    return Cursors(t_peak, h0, float(h_minus1), float(h1), float(h2), float(h3),
                   t_peak + (left + right) / 2)


def positive_span(x, y, centre):
    """Ends of the run of positive y around index `centre`, zero crossings interpolated."""
    if not y[centre] > 0:
        raise MeasureError(f"eye is closed at {x[centre]:.6g}")
    low = centre
    while low > 0 and y[low - 1] > 0:
        low -= 1
    high = centre
    while high < len(y) - 1 and y[high + 1] > 0:
        high += 1
    left = crossing(x, y, low - 1, low) if low > 0 else x[0]
    right = crossing(x, y, high, high + 1) if high < len(y) - 1 else x[-1]
    return left, right


def crossing(x, y, i, j):
    return x[i] + (x[j] - x[i]) * y[i] / (y[i] - y[j])


# eye at the slicer input

@dataclass
class Eye:
    height: float
    phase: float
    width: float
    c0: float
    c1: float
    heights: np.ndarray


def eye_h1_removed(t, v, bits, t_first, ui, phases):
    """Eye of v with h1 removed by least squares on the known bits.

    Bit k of `bits` is sampled at t_first + k*ui + phase. At every phase
    v_k = c0*a_k + c1*a_(k-1) + c2 is fitted (a = +-1, k >= 1), c1*a_(k-1)
    is subtracted, and the height is the least value over a_k = +1 less the
    greatest over a_k = -1 (negative when closed). Returned are the height
    and phase (s) where it is largest, c0 and c1 there (volts, estimates
    of h0 and h1), the width in UI of the run of positive heights around
    that phase with its ends interpolated (0 when closed), and all heights.
    phases must be evenly spaced and increasing.
    """
    signs = 2.0 * check_bits(bits) - 1.0
    phases = np.asarray(phases, dtype=float)
    steps = np.diff(phases)
    if phases.ndim != 1 or phases.size < 3 or not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise MeasureError("phases must be three or more evenly spaced increasing offsets")
    if signs.size < 8:
        raise MeasureError(f"need 8 or more bits, got {signs.size}")

    instants = t_first + np.arange(signs.size) * ui
    fits = np.array([h1_removed_height(sample(t, v, instants + phase), signs) for phase in phases])
    heights = fits[:, 0]

    best = int(np.argmax(heights))
    width = 0.0
    if heights[best] > 0:
        left, right = positive_span(phases, heights, best)
        width = (right - left) / ui
    return Eye(float(heights[best]), float(phases[best]), float(width),
               float(fits[best, 1]), float(fits[best, 2]), heights)


def plain_height(samples, bits):
    """Eye of samples taken at one phase with no cursor removed: lowest one less highest zero."""
    signs = 2.0 * check_bits(bits) - 1.0
    samples = np.asarray(samples, dtype=float)
    if samples.shape != signs.shape:
        raise MeasureError(f"{samples.size} samples for {signs.size} bits")
    if not (np.any(signs > 0) and np.any(signs < 0)):
        raise MeasureError("bits need both symbols")
    return float(samples[signs > 0].min() - samples[signs < 0].max())


def h1_removed_height(samples, signs):
    current, previous = signs[1:], signs[:-1]
    design = np.column_stack([current, previous, np.ones_like(current)])
    (c0, c1, _), _, rank, _ = np.linalg.lstsq(design, samples[1:], rcond=None)
    if rank < 3:
        raise MeasureError("bits cannot separate the cursor, h1 and the offset")
    residual = samples[1:] - c1 * previous
    return residual[current > 0].min() - residual[current < 0].max(), c0, c1


# supply and pad checks

def energy_per_bit(t, i_supply, vdd, t0, t1, nbits, current="ngspice"):
    """Supply energy over [t0, t1] divided by nbits, in pJ.

    current="ngspice": i_supply is ngspice's i(vdd) (vdd#branch), the
    current into the source's + terminal, so the source delivers
    -i_supply. current="delivered": i_supply is the delivered current.
    Energy that is not positive raises, as it points at a sign error.
    """
    signs = {"ngspice": -1.0, "delivered": 1.0}
    if current not in signs:
        raise MeasureError(f"current must be 'ngspice' or 'delivered', got {current!r}")
    if not nbits > 0 or not vdd > 0:
        raise MeasureError(f"need nbits > 0 and vdd > 0, got {nbits}, {vdd}")

    times, currents = window(t, i_supply, t0, t1)
    energy = vdd * signs[current] * np.trapezoid(currents, times)
    if not energy > 0:
        raise MeasureError(f"supply delivered {energy:.3g} J over the window")
    return float(energy / nbits * 1e12)


def window_mean(t, v, t0, t1):
    """Time average of v over [t0, t1], with its sign."""
    times, values = window(t, v, t0, t1)
    return float(np.trapezoid(values, times) / (t1 - t0))


def pad_mean_share(t, v_diff, t0, t1, swing):
    """Time average of the pad differential over [t0, t1] as a percentage of swing (both V)."""
    if not swing > 0:
        raise MeasureError(f"swing must be positive, got {swing}")
    return float(100.0 * abs(window_mean(t, v_diff, t0, t1)) / swing)


@dataclass
class MeanCheck:
    share: float
    limit: float
    passed: bool


def mean_check(t, v_diff, t0, t1, swing, limit=1.0):
    """Pad mean check: passed only when pad_mean_share stays at or below `limit` percent."""
    share = pad_mean_share(t, v_diff, t0, t1, swing)
    return MeanCheck(share, limit, bool(share <= limit))


# decisions against a clock

def edges_near(t, clock, level, nominal, before, after, rising=True):
    """The one rising (or falling) crossing of `level` by the clock within [n - before, n + after] of each
    nominal time n."""
    rises = crossings(t, clock, level, rising=rising)
    found = []
    for time in np.atleast_1d(np.asarray(nominal, dtype=float)):
        near = rises[(rises >= time - before) & (rises <= time + after)]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} {'rising' if rising else 'falling'} clock crossings near "
                               f"{time:.6g} s, need one")
        found.append(near[0])
    return np.array(found)


def settle_times(t, v, level, starts, within):
    """Time from each start to the last crossing of `level` by v, either way, within `within`; nan where none."""
    if not within > 0:
        raise MeasureError(f"within must be positive, got {within}")
    changes = np.sort(np.concatenate([crossings(t, v, level, rising=True), crossings(t, v, level, rising=False)]))
    times = []
    for start in np.atleast_1d(np.asarray(starts, dtype=float)):
        if start < t[0] or start + within > t[-1]:
            raise MeasureError(f"window {start:.6g} s + {within:.3g} s leaves the trace")
        inside = changes[(changes > start) & (changes <= start + within)]
        times.append(inside[-1] - start if len(inside) else np.nan)
    return np.array(times)


def all_crossings(t, v, level):
    """Every crossing of `level` by v, rising and falling, in time order."""
    return np.sort(np.concatenate([crossings(t, v, level, rising=True), crossings(t, v, level, rising=False)]))


def first_moves(t, v, level, starts, within, rising=None):
    """Time from each start to the first crossing of `level` by v within `within`; nan where none.

    rising=None takes crossings either way, True or False only upward or downward ones.
    """
    if not within > 0:
        raise MeasureError(f"within must be positive, got {within}")
    t, v = check_trace(t, v)
    changes = all_crossings(t, v, level) if rising is None else crossings(t, v, level, rising=rising)
    times = []
    for start in np.atleast_1d(np.asarray(starts, dtype=float)):
        if start < t[0] or start + within > t[-1]:
            raise MeasureError(f"window {start:.6g} s + {within:.3g} s leaves the trace")
        inside = changes[(changes > start) & (changes <= start + within)]
        times.append(inside[0] - start if len(inside) else np.nan)
    return np.array(times)


def window_extremes(t, v, starts, stops):
    """Least and greatest value of v over each window [start, stop], both ends interpolated in."""
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    stops = np.atleast_1d(np.asarray(stops, dtype=float))
    if starts.shape != stops.shape or starts.size == 0:
        raise MeasureError(f"{starts.size} window starts for {stops.size} stops")
    least, greatest = [], []
    for start, stop in zip(starts, stops):
        if not stop > start:
            raise MeasureError(f"window {start:.6g} .. {stop:.6g} s is empty")
        _, values = window(t, v, start, stop)
        least.append(values.min())
        greatest.append(values.max())
    return np.array(least), np.array(greatest)


def logic_levels(t, v, times, vdd):
    """Levels of v at `times` as 1, 0, or -1 where v lies within 10% of vdd of half supply."""
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    values = sample(t, v, times)
    levels = (values > vdd / 2).astype(np.int8)
    levels[np.abs(values - vdd / 2) < 0.1 * vdd] = -1
    return levels


def lost_decisions(sent, *readings):
    """Count of sent bits that any reading, taken bit for bit, gives otherwise or leaves undecided."""
    sent = check_bits(sent)
    if not readings:
        raise MeasureError("no reading to compare")
    lost = np.zeros(sent.size, dtype=bool)
    for reading in readings:
        reading = np.asarray(reading)
        if reading.shape != sent.shape:
            raise MeasureError(f"a reading of {reading.size} levels for {sent.size} bits")
        lost |= reading != sent
    return int(lost.sum())
