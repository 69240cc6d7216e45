import numpy as np
import pytest

from model import cdr
from simulation.measure import MeasureError


def test_votes_follow_the_side_of_the_edge_sample():
    bits = [0, 1, 1, 0, 1]
    assert cdr.alexander_votes(bits, [0.2, 0.3, -0.1, 0.4]) == (0, 3)
    assert cdr.alexander_votes(bits, [-0.2, 0.3, 0.1, -0.4]) == (3, 0)
    assert cdr.alexander_votes(bits, [-0.2, -0.3, -0.1, 0.4]) == (1, 2)


@pytest.mark.parametrize("bits, edges", [([0, 1, 2], [0.1, 0.1]), ([0, 1, 1], [0.1]), ([0, 1], [np.nan]),
                                         ([1], [])])
def test_votes_of_a_garbled_input_fail(bits, edges):
    with pytest.raises(MeasureError):
        cdr.alexander_votes(bits, edges)


def test_lock_phase_interpolates_the_crossing():
    phases = np.arange(11) * 1e-12
    early = np.array([60, 55, 50, 45, 40, 32, 20, 10, 5, 2, 0])
    late = np.array([0, 2, 5, 10, 20, 36, 40, 45, 50, 55, 60])
    found, points = cdr.lock_phase(phases, early, late)
    assert found == pytest.approx(4e-12 + 20 / 24 * 1e-12)
    assert points == 1
    # the same counts the other way round balance at the mirror phase
    mirrored, _ = cdr.lock_phase(phases, late[::-1], early[::-1])
    assert mirrored == pytest.approx(10e-12 - found)


def test_lock_phase_takes_the_middle_of_an_exact_balance():
    phases = np.arange(7) * 2e-12
    early = np.array([9, 7, 5, 5, 5, 2, 0])
    late = np.array([0, 2, 5, 5, 5, 7, 9])
    assert cdr.lock_phase(phases, early, late)[0] == pytest.approx(6e-12)


def test_lock_phase_keeps_the_balance_point_nearest_the_middle():
    phases = np.arange(9) * 1e-12
    near_start = np.array([3, -3, -3, 3, 3, 3, -3, -3, -3])
    found, points = cdr.lock_phase(phases, np.maximum(near_start, 0), np.maximum(-near_start, 0))
    assert points == 2 and found == pytest.approx(5.5e-12)
    found, _ = cdr.lock_phase(phases, np.maximum(-near_start[::-1], 0), np.maximum(near_start[::-1], 0))
    assert found == pytest.approx(2.5e-12)


@pytest.mark.parametrize("early, late", [([5, 5, 5], [0, 1, 2]), ([0, 0, 0], [3, 4, 5]), ([1, 2], [2, 1])])
def test_lock_phase_without_a_balance_fails(early, late):
    with pytest.raises(MeasureError):
        cdr.lock_phase(np.arange(len(early)) * 1e-12, early, late)
