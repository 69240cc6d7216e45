import numpy as np
import pytest

from simulation.stimulus import pattern_mean, pulse_points, pwl_function_source, pwl_nrz, pwl_source, pwl_text

UI = 500e-12
EDGE = 60e-12


def values_at(points, times):
    t, v = np.array(points).T
    return np.interp(times, t, v)


def test_levels_and_edges():
    points = pwl_nrz([1, 1, 0, 1, 0, 0], UI, EDGE, 0.4, 1e-9)

    expected = [
        (0.0, 0.0), (1e-9, 0.0), (1.06e-9, 0.4),
        (2.0e-9, 0.4), (2.06e-9, -0.4),
        (2.5e-9, -0.4), (2.56e-9, 0.4),
        (3.0e-9, 0.4), (3.06e-9, -0.4),
        (4.0e-9, -0.4),
    ]
    assert len(points) == len(expected)
    for (t, v), (t_ref, v_ref) in zip(points, expected):
        assert t == pytest.approx(t_ref, abs=1e-15)
        assert v == pytest.approx(v_ref, abs=1e-12)


def test_crossings_lie_mid_edge():
    bits = [0, 1, 1, 0, 1, 0]
    points = pwl_nrz(bits, UI, EDGE, 0.4, 2e-9)
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    crossings = 2e-9 + np.array(changes) * UI + EDGE / 2
    assert np.allclose(values_at(points, crossings), 0.0, atol=1e-12)

    # settled one edge after each boundary
    settled = 2e-9 + np.arange(len(bits)) * UI + EDGE
    assert np.allclose(values_at(points, settled), 0.4 * (2 * np.array(bits) - 1))


def test_mean_start_of_unbalanced_pattern():
    bits = [1, 1, 1, 0, 1, 1, 0, 1]
    assert pattern_mean(bits, 0.4) == pytest.approx(0.2)

    points = pwl_nrz(bits, UI, EDGE, 0.4, 3e-9)
    assert values_at(points, [0.0, 1.5e-9, 3e-9]) == pytest.approx([0.2, 0.2, 0.2])
    assert values_at(points, [3e-9 + EDGE]) == pytest.approx([0.4])


def test_bit_start_holds_first_level():
    points = pwl_nrz([0, 1, 1, 1], UI, EDGE, 0.4, 3e-9, start="bit")
    assert values_at(points, [0.0, 3e-9 + EDGE]) == pytest.approx([-0.4, -0.4])
    assert values_at(points, [3.5e-9 + EDGE]) == pytest.approx([0.4])


def test_zero_delay_ramps_from_mean():
    points = pwl_nrz([1, 1, 1, 0], UI, EDGE, 0.4, 0.0)
    assert points[0] == (0.0, pytest.approx(0.2))
    assert points[1] == (pytest.approx(EDGE), pytest.approx(0.4))


@pytest.mark.parametrize("arguments", [
    dict(bits=[1, 0, 2]),
    dict(bits=[]),
    dict(edge=UI),
    dict(edge=0.0),
    dict(amplitude=-0.4),
    dict(delay=-1e-9),
    dict(start="zero"),
])
def test_bad_input(arguments):
    call = dict(bits=[1, 0, 1], ui=UI, edge=EDGE, amplitude=0.4, delay=1e-9) | arguments
    with pytest.raises(ValueError):
        pwl_nrz(**call)


def test_pwl_text_round_trip():
    points = pwl_nrz([1, 0, 0, 1, 1, 0, 1], UI, EDGE, 0.4, 1e-9)
    text = pwl_text(points, per_line=4)
    assert text.startswith("pwl(") and text.endswith(")")
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])

    numbers = [float(word) for word in text.replace("pwl(", "").replace(")", "").replace("+", " ").split()]
    assert np.allclose(numbers, np.ravel(points), rtol=1e-11, atol=0)


def test_pwl_text_rejects_unordered_points():
    with pytest.raises(ValueError):
        pwl_text([(0.0, 0.0), (1e-9, 0.4), (1e-9, -0.4)])
    with pytest.raises(ValueError):
        pwl_text([])


def test_pulse_points():
    points = pulse_points(4e-9, UI, EDGE, 0.8)
    assert np.array(points) == pytest.approx(np.array([[4e-9, 0.0], [4.06e-9, 0.8], [4.5e-9, 0.8], [4.56e-9, 0.0]]), abs=1e-15)
    assert values_at(points, [4.03e-9, 4.53e-9]) == pytest.approx([0.4, 0.4])
    with pytest.raises(ValueError):
        pulse_points(4e-9, UI, 0.0, 0.8)


def test_pwl_source_line():
    line = pwl_source("vtxp", "txp_src", [(0.0, 0.0), (1e-9, 0.2)])
    assert line == "vtxp txp_src 0 pwl(\n+ 0 0 1e-09 0.2 )"


def test_pwl_function_source_line():
    line = pwl_function_source("btxp", "txp_src", [(0.0, 0.0), (1e-9, 0.2)])
    assert line == "btxp txp_src 0 v=pwl(time,\n+ 0, 0, 1e-09, 0.2, 1.000000001, 0.2 )"
    with pytest.raises(ValueError):
        pwl_function_source("vtxp", "txp_src", [(0.0, 0.0), (1e-9, 0.2)])
    with pytest.raises(ValueError):
        pwl_function_source("btxp", "txp_src", [(1e-9, 0.0), (1e-9, 0.2)])
