import numpy as np
import pytest

from model.prbs import prbs7, prbs9


def windows(bits, order):
    cyclic = np.concatenate([bits, bits[:order - 1]])
    return {tuple(cyclic[k:k + order]) for k in range(len(bits))}


@pytest.mark.parametrize("generate, order, tap, period, ones", [
    (prbs7, 7, 6, 127, 64),
    (prbs9, 9, 5, 511, 256),
])
def test_maximal_length(generate, order, tap, period, ones):
    bits = generate(3 * period)
    first = bits[:period]

    assert np.array_equal(bits[period:2 * period], first)
    assert first.sum() == ones
    assert period - first.sum() == ones - 1

    # every nonzero state once a period
    states = windows(first, order)
    assert len(states) == period
    assert (0,) * order not in states

    k = np.arange(order, len(bits))
    assert np.array_equal(bits[k], bits[k - order] ^ bits[k - tap])


def test_known_start():
    assert prbs7(16).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]
    assert prbs9(12).tolist() == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 1, 1]


def test_seed_shifts_the_sequence():
    reference = prbs7(254)
    other = prbs7(127, seed=0x15)
    shifts = [s for s in range(127) if np.array_equal(reference[s:s + 127], other)]
    assert len(shifts) == 1


@pytest.mark.parametrize("generate, seed", [(prbs7, 0), (prbs7, 128), (prbs9, 512), (prbs9, -1), (prbs7, 1.5)])
def test_bad_seed(generate, seed):
    with pytest.raises(ValueError):
        generate(10, seed=seed)


def test_bad_length():
    with pytest.raises(ValueError):
        prbs7(-1)
