import json
import math
from pathlib import Path

import numpy as np
import pytest

from simulation.measure import (AlignmentError, MeasureError, UndecidedLevel, align_and_compare, crossings,
                           digital_words, edges_near, energy_per_bit, eye_h1_removed, logic_levels,
                           first_moves, lost_decisions, mean_check, pad_mean_share, pulse_cursors, serialise,
                           settle_times, window_extremes, worst)
from model.prbs import prbs7, prbs9
from simulation.stimulus import pwl_nrz
from simulation.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
UI = 500e-12
VDD = 1.8


# worst

@pytest.mark.parametrize("values, direction, expected", [
    ({"tt": 0.12, "ss": 0.07, "ff": 0.15}, "low", ("ss", 0.07)),
    ({"ss": 0.15, "tt": 0.12, "ff": 0.07}, "low", ("ff", 0.07)),
    ({"tt": 11.0, "ss": 13.5, "ff": 12.0}, "high", ("ss", 13.5)),
    ({"ss": 12.0, "tt": 11.0, "ff": 13.5}, "high", ("ff", 13.5)),
    ([3.0, -1.0], "low", (1, -1.0)),
    ([-1.0, 3.0], "low", (0, -1.0)),
    ([3.0, -1.0], "high", (0, 3.0)),
    ([-1.0, 3.0], "high", (1, 3.0)),
])
def test_worst_in_both_orders(values, direction, expected):
    assert worst(values, direction) == expected


@pytest.mark.parametrize("values, direction", [([], "low"), ([1.0, math.nan], "low"), ([1.0], "worst")])
def test_worst_bad_input(values, direction):
    with pytest.raises(MeasureError):
        worst(values, direction)


# digital outputs

def clock(t, period, first_rise, edge=50e-12):
    phase = np.mod(t - first_rise, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rising - falling)


def demux_columns(t, words, edges, clock_to_q=150e-12, edge=80e-12):
    """Outputs that take word w at edges[w] + clock_to_q, ramping over `edge`."""
    columns = []
    for column in np.asarray(words, dtype=float).T:
        points_t = [t[0]]
        points_v = [column[0]]
        for w, level in enumerate(column):
            start = edges[w] + clock_to_q
            points_t += [start, start + edge]
            points_v += [points_v[-1], level]
        points_t.append(t[-1])
        points_v.append(points_v[-1])
        columns.append(VDD * np.interp(t, points_t, points_v))
    return columns


def test_crossings():
    t = np.arange(0, 20e-9, 5e-12)
    v = clock(t, 4e-9, 1e-9)
    rising = 1e-9 + 25e-12 + 4e-9 * np.arange(5)
    assert crossings(t, v, VDD / 2) == pytest.approx(rising, abs=1e-15)
    assert crossings(t, v, VDD / 2, rising=False) == pytest.approx(rising + 2e-9, abs=1e-15)
    assert crossings(t, v, 0.9 * VDD) == pytest.approx(rising + 20e-12, abs=1e-15)


def test_digital_words_reads_each_column():
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, size=(6, 8))
    t = np.arange(0, 28e-9, 5e-12)
    edges = 1e-9 + 4e-9 * np.arange(6)
    columns = demux_columns(t, words, edges)

    assert np.array_equal(digital_words(t, columns, edges, VDD, 2e-9), words)


def test_digital_words_too_early_reads_previous_word():
    words = np.array([[0] * 8, [1] * 8, [0] * 8])
    t = np.arange(0, 14e-9, 5e-12)
    edges = 1e-9 + 4e-9 * np.arange(3)
    columns = demux_columns(t, words, edges)
    assert digital_words(t, columns, edges[1:], VDD, 100e-12).tolist() == [[0] * 8, [1] * 8]


@pytest.mark.parametrize("level, outcome", [(0.5, None), (0.42, None), (0.58, None), (0.62, 1), (0.38, 0)])
def test_digital_words_undecided(level, outcome):
    t = np.arange(0, 10e-9, 10e-12)
    columns = [np.full(t.size, VDD), np.full(t.size, level * VDD)]
    if outcome is None:
        with pytest.raises(UndecidedLevel, match="column 1"):
            digital_words(t, columns, [1e-9, 5e-9], VDD, 2e-9)
    else:
        assert digital_words(t, columns, [1e-9, 5e-9], VDD, 2e-9)[:, 1].tolist() == [outcome] * 2


def test_digital_words_bad_input():
    t = np.arange(0, 10e-9, 10e-12)
    columns = [np.zeros(t.size)]
    with pytest.raises(WaveformError):
        digital_words(t, columns, [1e-9, 9e-9], VDD, 2e-9)
    with pytest.raises(MeasureError):
        digital_words(t, columns, [5e-9, 1e-9], VDD, 2e-9)
    with pytest.raises(MeasureError):
        digital_words(t, columns, [], VDD, 2e-9)


# decisions against a clock

def test_edges_near_finds_the_one_rise_by_each_nominal_time():
    t = np.arange(0, 10e-9, 5e-12)
    v = clock(t, 1e-9, 1.2e-9)
    found = edges_near(t, v, VDD / 2, [2e-9, 5e-9], 0.1e-9, 0.4e-9)
    assert found == pytest.approx([2.225e-9, 5.225e-9], abs=1e-15)


@pytest.mark.parametrize("before, after", [(0.1e-9, 0.1e-9), (0.1e-9, 1.5e-9)])
def test_edges_near_needs_exactly_one_rise(before, after):
    t = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(MeasureError, match="rising clock crossings"):
        edges_near(t, clock(t, 1e-9, 1.2e-9), VDD / 2, [2e-9], before, after)


def output(t, changes):
    """A logic trace that starts low and toggles at each time, with 20 ps ramps."""
    v = np.zeros_like(t)
    level = 0.0
    for time in changes:
        target = VDD - level
        v = np.where(t >= time, level + (target - level) * np.clip((t - time) / 20e-12, 0, 1), v)
        level = target
    return v


def test_settle_times_take_the_last_crossing_and_skip_quiet_windows():
    t = np.arange(0, 6e-9, 1e-12)
    v = output(t, [1.3e-9, 1.35e-9, 1.42e-9, 3.31e-9])
    found = settle_times(t, v, VDD / 2, [1e-9, 3e-9, 4.5e-9], 1e-9)
    assert found[0] == pytest.approx(0.43e-9, abs=1e-12)
    assert found[1] == pytest.approx(0.32e-9, abs=1e-12)
    assert np.isnan(found[2])


def test_settle_times_bad_input():
    t = np.arange(0, 3e-9, 1e-12)
    v = output(t, [1.3e-9])
    with pytest.raises(MeasureError):
        settle_times(t, v, VDD / 2, [2.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        settle_times(t, v, VDD / 2, [1e-9], 0.0)
    v[100] = math.nan
    with pytest.raises(WaveformError):
        settle_times(t, v, VDD / 2, [1e-9], 1e-9)



def test_edges_near_finds_the_one_fall_when_asked():
    t = np.arange(0, 10e-9, 5e-12)
    v = clock(t, 1e-9, 1.2e-9)
    found = edges_near(t, v, VDD / 2, [2.6e-9, 5.6e-9], 0.1e-9, 0.2e-9, rising=False)
    assert found == pytest.approx([2.725e-9, 5.725e-9], abs=1e-15)
    assert edges_near(t, v, VDD / 2, [2.1e-9], 0.1e-9, 0.2e-9) == pytest.approx([2.225e-9], abs=1e-15)
    with pytest.raises(MeasureError, match="falling clock crossings"):
        edges_near(t, v, VDD / 2, [2.1e-9], 0.1e-9, 0.2e-9, rising=False)


def test_first_moves_take_the_first_crossing_either_way_or_one_way():
    t = np.arange(0, 6e-9, 1e-12)
    v = output(t, [1.3e-9, 1.35e-9, 1.42e-9, 3.31e-9])
    found = first_moves(t, v, VDD / 2, [1e-9, 1.32e-9, 3e-9, 4.5e-9], 1e-9)
    assert found[:3] == pytest.approx([0.31e-9, 0.04e-9, 0.32e-9], abs=1e-12)
    assert np.isnan(found[3])
    assert first_moves(t, v, VDD / 2, [1e-9], 1e-9, rising=False) == pytest.approx([0.36e-9], abs=1e-12)
    assert first_moves(t, v, VDD / 2, [1.32e-9], 1e-9, rising=True) == pytest.approx([0.11e-9], abs=1e-12)
    assert first_moves(t, v, 0.9 * VDD, [1e-9], 1e-9, rising=True) == pytest.approx([0.318e-9], abs=1e-12)


def test_first_moves_bad_input():
    t = np.arange(0, 3e-9, 1e-12)
    v = output(t, [1.3e-9])
    with pytest.raises(MeasureError):
        first_moves(t, v, VDD / 2, [2.5e-9], 1e-9)
    with pytest.raises(MeasureError):
        first_moves(t, v, VDD / 2, [1e-9], 0.0)
    v[100] = math.nan
    with pytest.raises(WaveformError):
        first_moves(t, v, VDD / 2, [1e-9], 1e-9)


def test_window_extremes_with_interpolated_ends():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.2, 1.5, 0.0])
    least, greatest = window_extremes(t, v, [0.5e-9, 2.5e-9], [1.5e-9, 3.5e-9])
    assert least == pytest.approx([0.5, 0.75])
    assert greatest == pytest.approx([1.0, 1.5])


def test_window_extremes_bad_input():
    t = np.array([0.0, 1.0, 2.0]) * 1e-9
    v = np.array([0.0, 1.0, 0.0])
    with pytest.raises(MeasureError):
        window_extremes(t, v, [0.5e-9, 1e-9], [1.5e-9])
    with pytest.raises(MeasureError):
        window_extremes(t, v, [1.5e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        window_extremes(t, v, [], [])
    with pytest.raises(WaveformError):
        window_extremes(t, v, [0.5e-9], [2.5e-9])

def test_logic_levels_with_undecided_samples():
    t = np.arange(0, 5e-9, 10e-12)
    v = VDD * np.interp(t, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 0.35, 0.5, 0.65, 1.0])
    assert logic_levels(t, v, [1e-9, 1.5e-9, 2e-9, 3e-9, 4e-9], VDD).tolist() == [0, -1, -1, 1, 1]
    with pytest.raises(MeasureError):
        logic_levels(t, v, [1e-9], 0.0)
    with pytest.raises(WaveformError):
        logic_levels(t, v, [6e-9], VDD)


def test_lost_decisions_counts_each_bit_once():
    sent = [1, 0, 0, 1, 1]
    capture = np.array([1, 1, 0, 1, -1])
    hold = np.array([1, 1, 0, 0, 1])
    assert lost_decisions(sent, capture) == 2
    assert lost_decisions(sent, hold) == 2
    assert lost_decisions(sent, capture, hold) == 3
    assert lost_decisions(sent, hold, capture) == 3
    assert lost_decisions(sent, np.array(sent)) == 0


def test_lost_decisions_bad_input():
    with pytest.raises(MeasureError):
        lost_decisions([1, 0, 1])
    with pytest.raises(MeasureError):
        lost_decisions([1, 0, 1], np.array([1, 0]))
    with pytest.raises(ValueError):
        lost_decisions([1, 2, 1], np.array([1, 0, 1]))


def test_serialise_order():
    words = [[1, 0, 0, 0, 0, 0, 0, 0],
             [0, 0, 0, 0, 0, 0, 1, 1]]
    assert serialise(words).tolist() == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("words", [[[1, 0, 1]], [[0] * 8, [2] * 8], np.zeros((0, 8))])
def test_serialise_bad_input(words):
    with pytest.raises(MeasureError):
        serialise(words)


def test_words_to_latency():
    sent = prbs7(400)
    latency = 13
    received = np.concatenate([np.zeros(latency, dtype=np.uint8), sent])[:320]
    words = received.reshape(-1, 8)

    # phase A holds the even bits of each word
    assert np.array_equal(words[:, 0::2].ravel(), received.reshape(-1, 2)[:, 0])

    t = np.arange(0, 164e-9, 10e-12)
    edges = 1e-9 + 4e-9 * np.arange(40)
    columns = demux_columns(t, words, edges)
    stream = serialise(digital_words(t, columns, edges, VDD, 2e-9))
    result = align_and_compare(sent, stream, max_latency=100)
    assert (result.latency, result.errors, result.bits_compared) == (latency, 0, 280)


# bit comparison

def lagged(sent, latency, length, seed=3):
    filler = np.random.default_rng(seed).integers(0, 2, size=latency).astype(np.uint8)
    return np.concatenate([filler, sent])[:length].copy()


def test_planted_errors():
    sent = prbs7(400)
    received = lagged(sent, 23, 320)
    planted = [50, 51, 200, 319]
    received[planted] ^= 1

    result = align_and_compare(sent, received, max_latency=100)
    assert result.latency == 23
    assert result.errors == 4
    assert result.bits_compared == 280
    assert result.error_positions.tolist() == planted
    assert result.runner_up_error_rate > 0.3


def test_errors_inside_settling_are_skipped():
    sent = prbs7(400)
    received = lagged(sent, 5, 320)
    received[[10, 39]] ^= 1
    result = align_and_compare(sent, received, max_latency=100)
    assert (result.latency, result.errors, result.bits_compared) == (5, 0, 280)


def test_negative_latency():
    sent = prbs7(400)
    received = sent[10:330]
    result = align_and_compare(sent, received, min_latency=-60, max_latency=60)
    assert (result.latency, result.errors) == (-10, 0)


def test_too_few_bits_fails():
    sent = prbs7(400)
    with pytest.raises(AlignmentError, match="254"):
        align_and_compare(sent, lagged(sent, 20, 290), max_latency=100)


def test_garbage_never_aligns():
    sent = prbs7(400)
    garbage = np.random.default_rng(11).integers(0, 2, size=320)
    with pytest.raises(AlignmentError, match="no unique"):
        align_and_compare(sent, garbage, max_latency=100)
    with pytest.raises(AlignmentError, match="no unique"):
        align_and_compare(sent, np.zeros(320, dtype=np.uint8), max_latency=100)


def test_inverted_stream_fails():
    sent = prbs7(400)
    inverted = 1 - lagged(sent, 23, 320)
    with pytest.raises(AlignmentError, match="inverted stream matches at latency 23"):
        align_and_compare(sent, inverted, max_latency=100)


def test_search_beyond_period_fails():
    sent = prbs7(600)
    received = lagged(sent, 23, 560)
    with pytest.raises(AlignmentError, match="no unique"):
        align_and_compare(sent, received, max_latency=200)


def test_comparison_bad_bits():
    with pytest.raises(ValueError):
        align_and_compare(prbs7(400), np.full(320, 2), max_latency=100)


# pulse response

def two_sided_pulse(t, t_peak, height, left, right, base):
    width = np.where(t < t_peak, left, right)
    return base + height * np.exp(-((t - t_peak) / width) ** 2)


def test_pulse_cursors():
    t = np.arange(0, 12e-9, 1e-12)
    v = two_sided_pulse(t, 3e-9, 0.2, 250e-12, 400e-12, 0.03)
    cursors = pulse_cursors(t, v, 1e-9, UI)

    assert cursors.t_peak == pytest.approx(3e-9, abs=1e-15)
    assert cursors.h0 == pytest.approx(0.2, abs=1e-9)
    assert cursors.h_minus1 == pytest.approx(0.2 * math.exp(-4), abs=1e-9)
    assert cursors.h1 == pytest.approx(0.2 * math.exp(-1.5625), abs=1e-9)
    assert cursors.h2 == pytest.approx(0.2 * math.exp(-6.25), abs=1e-9)
    assert cursors.h3 == pytest.approx(0.2 * math.exp(-14.0625), abs=1e-9)


@pytest.mark.parametrize("rise, fall, h1, centre", [(0.3, 0.5, 0.0, 0.1), (0.5, 0.3, 0.0, -0.1),
                                                    (0.3, 0.5, 0.09, 0.1)])
def test_pulse_centre(rise, fall, h1, centre):
    # a triangle, and a plateau that only the first post-cursor sees
    t = np.arange(0, 8e-9, 1e-12)
    t_peak = 3e-9
    corners = t_peak + UI * np.array([-rise, 0, fall, 0.55, 0.6, 1.4, 1.45])
    v = np.interp(t, corners, [0.0, 0.15, 0.0, 0.0, h1, h1, 0.0])
    cursors = pulse_cursors(t, v, 1e-9, UI)
    assert cursors.h1 == pytest.approx(h1, abs=1e-12)
    assert cursors.t_peak == pytest.approx(t_peak, abs=1e-15)
    assert cursors.t_centre == pytest.approx(t_peak + centre * UI, abs=0.2e-12)


def test_pulse_bad_input():
    t = np.arange(0, 4.5e-9, 1e-12)
    v = two_sided_pulse(t, 3e-9, 0.2, 250e-12, 400e-12, 0.0)
    with pytest.raises(WaveformError, match="outside"):
        pulse_cursors(t, v, 2e-9, UI)

    t = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasureError, match="no positive peak"):
        pulse_cursors(t, -two_sided_pulse(t, 3e-9, 0.2, 250e-12, 400e-12, 0.0), 2e-9, UI)
    with pytest.raises(MeasureError, match="no positive peak"):
        pulse_cursors(t, np.full(t.size, 0.05), 2e-9, UI)


# eye with h1 removed

def de_bruijn(order):
    state = [0] * (2 * order)
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(state[1:p + 1])
            return
        state[t] = state[t - p]
        extend(t + 1, p)
        for bit in range(state[t - p] + 1, 2):
            state[t] = bit
            extend(t + 1, t)

    extend(1, 1)
    return np.array(sequence, dtype=np.uint8)


def linear_lane(cursors, repeats=4):
    """Bits and a trace that interpolates linearly between bit instants.

    cursors maps m to the pulse sample m UI after the main cursor. The
    pattern is a binary de Bruijn cycle of order 6, so over whole cycles
    every pair of cursors is uncorrelated and the least squares fit is exact.
    """
    cycle = de_bruijn(6)
    bits = np.tile(cycle, repeats)
    signs = 2.0 * bits - 1.0
    values = sum(h * np.roll(signs, m) for m, h in cursors.items())
    t = 1e-9 + UI * np.arange(bits.size)
    return t, values, bits


def expected_height(phase, h_minus1, h0, h1, h2):
    f = phase / UI
    if f >= 0:
        return 2 * ((1 - 2 * f) * h0 + f * h1 - h_minus1 - (1 - f) * h2)
    g = -f
    return 2 * ((1 - g) * h0 - (1 - 2 * g) * h_minus1 - g * h1 - h2)


def test_de_bruijn_cycle():
    cycle = de_bruijn(6)
    windows = {tuple(np.roll(cycle, -k)[:6]) for k in range(64)}
    assert cycle.size == 64 and len(windows) == 64


def test_eye_of_known_cursors():
    h_minus1, h0, h1, h2 = 0.015, 0.1, 0.04, 0.01
    t, v, bits = linear_lane({-1: h_minus1, 0: h0, 1: h1, 2: h2})
    phases = UI / 40 * np.arange(-38, 39)

    eye = eye_h1_removed(t, v, bits[64:193], t[64], UI, phases)

    assert eye.height == pytest.approx(2 * (h0 - h_minus1 - h2), abs=1e-9)
    assert eye.phase == pytest.approx(0.0, abs=1e-15)
    assert eye.c0 == pytest.approx(h0, abs=1e-9)
    assert eye.c1 == pytest.approx(h1, abs=1e-9)
    assert eye.heights == pytest.approx([expected_height(p, h_minus1, h0, h1, h2) for p in phases], abs=1e-9)

    right = (h0 - h_minus1 - h2) / (2 * h0 - h1 - h2)
    left = (h0 - h_minus1 - h2) / (h0 - 2 * h_minus1 + h1)
    assert eye.width == pytest.approx(right + left, abs=1e-6)


def test_eye_width_bounded_by_phase_range():
    h_minus1, h0, h1, h2 = 0.015, 0.1, 0.04, 0.01
    t, v, bits = linear_lane({-1: h_minus1, 0: h0, 1: h1, 2: h2})
    phases = UI / 40 * np.arange(-30, 9)

    eye = eye_h1_removed(t, v, bits[64:193], t[64], UI, phases)

    left = (h0 - h_minus1 - h2) / (h0 - 2 * h_minus1 + h1)
    assert eye.width == pytest.approx(0.2 + left, abs=1e-6)


def test_eye_with_negative_h1():
    t, v, bits = linear_lane({0: 0.1, 1: -0.03, 2: 0.01})
    eye = eye_h1_removed(t, v, bits[64:193], t[64], UI, UI / 20 * np.arange(-5, 6))
    assert eye.c1 == pytest.approx(-0.03, abs=1e-9)
    assert eye.height == pytest.approx(2 * (0.1 - 0.01), abs=1e-9)


def test_closed_eye():
    t, v, bits = linear_lane({-1: 0.015, 0: 0.1, 1: 0.04, 2: 0.09})
    eye = eye_h1_removed(t, v, bits[64:193], t[64], UI, UI / 40 * np.arange(-38, 39))
    assert eye.height == pytest.approx(-0.01, abs=1e-9)
    assert eye.phase == pytest.approx(0.0, abs=1e-15)
    assert eye.width == 0.0


def test_eye_bad_input():
    t, v, bits = linear_lane({0: 0.1, 1: 0.04})
    phases = UI / 10 * np.arange(-3, 4)
    with pytest.raises(MeasureError, match="cannot separate"):
        eye_h1_removed(t, v, np.ones(129, dtype=np.uint8), t[64], UI, phases)
    with pytest.raises(MeasureError, match="cannot separate"):
        eye_h1_removed(t, v, np.tile([0, 1], 64), t[64], UI, phases)
    with pytest.raises(MeasureError, match="evenly spaced"):
        eye_h1_removed(t, v, bits[64:193], t[64], UI, [0.0, 1e-11, 3e-11])
    with pytest.raises(WaveformError, match="outside"):
        eye_h1_removed(t, v, bits[64:], t[64], UI, phases)


# supply energy

def test_energy_of_constant_current():
    t = np.linspace(0, 200e-9, 201)
    i_vdd = np.full(t.size, -10e-3)
    assert energy_per_bit(t, i_vdd, 1.8, 20e-9, 147e-9, 254) == pytest.approx(9.0, rel=1e-9)
    assert energy_per_bit(t, -i_vdd, 1.8, 20e-9, 147e-9, 254, current="delivered") == pytest.approx(9.0, rel=1e-9)


def test_energy_of_ramp_with_interpolated_ends():
    t = np.linspace(0, 100e-9, 11)
    i_vdd = -10e-3 * t / 100e-9
    assert energy_per_bit(t, i_vdd, 1.8, 25e-9, 75e-9, 100) == pytest.approx(4.5, rel=1e-9)


@pytest.mark.parametrize("arguments, error", [
    (dict(current="delivered"), MeasureError),
    (dict(nbits=0), MeasureError),
    (dict(t1=250e-9), WaveformError),
    (dict(t0=-1e-9), WaveformError),
    (dict(t0=100e-9, t1=50e-9), WaveformError),
    (dict(current="into"), MeasureError),
])
def test_energy_bad_input(arguments, error):
    t = np.linspace(0, 200e-9, 201)
    call = dict(t=t, i_supply=np.full(t.size, -10e-3), vdd=1.8, t0=20e-9, t1=147e-9, nbits=254) | arguments
    with pytest.raises(error):
        energy_per_bit(**call)


# pad mean

@pytest.mark.parametrize("offset, share, passed", [(0.004, 0.5, True), (-0.004, 0.5, True),
                                                   (-0.012, 1.5, False), (0.012, 1.5, False)])
def test_pad_mean(offset, share, passed):
    t = np.arange(0, 100e-9 + 1e-13, 10e-12)
    v = offset + 0.3 * np.sin(2 * np.pi * t / 2e-9)
    assert pad_mean_share(t, v, 0.0, 100e-9, 0.8) == pytest.approx(share, rel=1e-6)
    check = mean_check(t, v, 0.0, 100e-9, 0.8)
    assert check.passed is passed
    assert check.share == pytest.approx(share, rel=1e-6)


def test_pad_mean_is_a_time_average():
    t = np.array([0.0, 10e-9, 10.001e-9, 100e-9])
    v = np.array([0.0, 0.0, 0.04, 0.04])
    assert pad_mean_share(t, v, 0.0, 100e-9, 0.8) == pytest.approx(100 * 0.04 * 0.899995 / 0.8, rel=1e-9)


def test_pad_mean_bad_input():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError):
        pad_mean_share(t, np.zeros(t.size), 0.0, 50e-9, 0.0)
    with pytest.raises(WaveformError):
        pad_mean_share(t, np.zeros(t.size), 0.0, 150e-9, 0.8)


def ac_coupled(t, drive, tau):
    """Drive less the voltage of its coupling capacitor, charged to the first drive level at t = 0.

    Exact for a drive that is linear between the uniform time points.
    """
    step = t[1] - t[0]
    decay = math.exp(-step / tau)
    new = 1 + tau * math.expm1(-step / tau) / step
    old = -math.expm1(-step / tau) - new
    capacitor = np.empty_like(drive)
    capacitor[0] = drive[0]
    for n in range(drive.size - 1):
        capacitor[n + 1] = decay * capacitor[n] + new * drive[n + 1] + old * drive[n]
    return drive - capacitor


def r7_pad(case, start_override=None):
    patterns = {"prbs7": prbs7, "prbs9": prbs9}
    end = max(driver["delay"] + driver["bits"] * case["ui"] for driver in case["drivers"])
    t = np.arange(0, end + 1e-9, 10e-12)
    pad = np.zeros(t.size)
    for driver in case["drivers"]:
        bits = patterns[driver["pattern"]](driver["bits"], seed=driver["seed"])
        start = start_override or driver["start"]
        points = np.array(pwl_nrz(bits, case["ui"], case["edge"], case["amplitude"], driver["delay"], start))
        drive = np.interp(t, points[:, 0], points[:, 1])
        pad += driver["gain"] * ac_coupled(t, drive, case["coupling_tau"])
    return t, pad


def test_r7_bit_start_fails_mean_check():
    case = json.loads((CASES / "r7_bit_start.json").read_text())
    victim = case["drivers"][0]
    t0 = victim["delay"] + case["settle_bits"] * case["ui"]
    t1 = t0 + case["compared_bits"] * case["ui"]

    t, pad = r7_pad(case)
    failing = mean_check(t, pad, t0, t1, case["swing"])
    assert not failing.passed
    # the first bit's step decays through the coupling capacitor over the window
    tau = case["coupling_tau"]
    decay = tau * (np.exp(-(t0 - victim["delay"]) / tau) - np.exp(-(t1 - victim["delay"]) / tau)) / (t1 - t0)
    expected = 100 * case["amplitude"] * decay / case["swing"]
    assert failing.share == pytest.approx(expected, rel=0.1)

    t, pad = r7_pad(case, start_override="mean")
    passing = mean_check(t, pad, t0, t1, case["swing"])
    assert passing.passed


def test_mean_start_needs_whole_periods():
    # 300 bits of PRBS7 hold 145 ones, so the start level lies 16 mV below the mean of the two periods compared
    case = json.loads((CASES / "r7_bit_start.json").read_text())
    case["drivers"][0]["bits"] = 300
    victim = case["drivers"][0]
    t0 = victim["delay"] + case["settle_bits"] * case["ui"]
    t1 = t0 + case["compared_bits"] * case["ui"]

    t, pad = r7_pad(case, start_override="mean")
    check = mean_check(t, pad, t0, t1, case["swing"])
    assert not check.passed
    assert 1.5 < check.share < 2.5


def test_window_mean_keeps_its_sign():
    from simulation.measure import window_mean
    t = np.linspace(0.0, 100e-9, 1001)
    assert window_mean(t, np.full_like(t, -0.02), 0.0, 100e-9) == pytest.approx(-0.02)
    ramp = t / 100e-9
    assert window_mean(t, ramp, 0.0, 100e-9) == pytest.approx(0.5)
    assert window_mean(t, ramp, 50e-9, 100e-9) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        window_mean(t, ramp, 50e-9, 150e-9)
