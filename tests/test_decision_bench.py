import sys
from pathlib import Path

import numpy as np
import pytest

from simulation import spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decision  # noqa: E402

VDD = 1.8


def test_delay_bits_alternate_on_each_phase_with_the_input_held_then_flipped():
    bits = decision.delay_bits()
    assert all(bits[index] != bits[index - 2] for index in range(2, len(bits)) if index != 2 * (
        decision.WARMUP_PAIRS + decision.HELD_PAIRS) + 1)
    held = 2 * (decision.WARMUP_PAIRS + decision.HELD_PAIRS)
    assert all(bits[index] == bits[index + 1] for index in range(0, held, 2))
    assert all(bits[index] != bits[index + 1] for index in range(held, len(bits), 2))


def test_every_three_bit_window_is_compared_on_both_phases():
    stream = decision.build_stream(VDD, hold=True)
    for name in ("r1", "hold"):
        section = stream.section(name)
        windows = {(tuple(stream.bits[index - 1:index + 2]), index % 2)
                   for index in range(section.first, section.stop)}
        assert len(windows) == 16
        # the case of the design review: 1, 0, 0 with the middle bit on phase B
        assert ((1, 0, 0), 1) in windows


def test_stream_inputs_carry_h0_and_h1_of_each_section():
    stream = decision.build_stream(VDD, hold=True)
    expected = {"delay": {-20.0, 20.0}, "r1": {-220.0, -60.0, 60.0, 220.0}, "hold": {-400.0, -120.0, 120.0, 400.0}}
    for name, levels in expected.items():
        section = stream.section(name)
        assert set(np.round(stream.inputs[section.first:section.stop] * 1e3, 6)) == levels
    r1 = stream.section("r1")
    index = next(index for index in range(r1.first, r1.stop) if tuple(stream.bits[index - 1:index + 1]) == (1, 0))
    assert stream.inputs[index] == pytest.approx(-0.14 + 0.08)
    assert stream.codes[r1.first] == 34
    assert stream.codes[stream.section("hold").first] == 60
    assert [section.name for section in decision.build_stream(VDD, hold=False).sections] == ["delay", "r1"]


def test_h1_code_from_the_step_and_its_range():
    assert decision.h1_code(0.08, 1.8) == 34
    assert decision.h1_code(0.08, 1.71) == 36
    with pytest.raises(decision.BenchError):
        decision.h1_code(0.4, 1.71)


def test_input_changes_midway_between_sampling_instants():
    samples = decision.sampling_times(4, (0.2e-9, 0.25e-9))
    assert samples == pytest.approx([1.2e-9, 1.75e-9, 2.2e-9, 2.75e-9])
    points = decision.input_points([0.02, 0.02, -0.02, 0.02], samples)
    middle = (1.75e-9 + 2.2e-9) / 2
    assert points[1] == pytest.approx((middle - decision.DATA_EDGE / 2, 0.02))
    assert points[2] == pytest.approx((middle + decision.DATA_EDGE / 2, -0.02))
    assert len(points) == 5


def test_code_bits_change_half_a_ui_before_their_first_bit():
    samples = decision.sampling_times(4, (0.2e-9, 0.2e-9))
    points = decision.code_points([0, 0, 34, 34], samples, 1, VDD)
    assert np.array(points) == pytest.approx(np.array([[0.0, 0.0], [1.95e-9, 0.0], [1.97e-9, VDD]]))
    assert decision.code_points([0, 0, 34, 34], samples, 0, VDD) == [(0.0, 0.0)]


def test_lane_lines_take_both_phases_as_the_lane_wires_them():
    lines = {line.split()[0]: line.split() for line in decision.lane_lines()}
    assert lines["xdfea"][-8:-4] == ["db", "force", "pick", "da"]
    assert lines["xdfeb"][-8:-4] == ["da", "force", "pick", "db"]
    assert lines["xdmda"][1:3] == ["da", "cka"]


def test_lane_lines_without_a_part_fail(tmp_path):
    lane = tmp_path / "rx_lane.spice"
    lane.write_text(".subckt rx_lane a b\nxbufa ck0 cka en_clk vdd vss clk_buf\n.ends\n")
    with pytest.raises(decision.BenchError, match="xdfea"):
        decision.lane_lines(lane)


def waves_for(stream, delays, settle, readings=None):
    """Ideal waves: each phase's mux output settles `settle` after the edge, and d follows on the falling edge."""
    time = np.arange(0, decision.source_edge(len(stream.bits)) + 0.5e-9, 1e-12)
    edges = decision.sampling_times(len(stream.bits), delays)
    waves = {"time": time}
    for offset, phase in enumerate(decision.PHASES):
        chosen = np.arange(offset, len(stream.bits), 2)
        clock = np.zeros_like(time)
        for edge in edges[chosen]:
            clock[(time >= edge - 10e-12) & (time < edge + 0.49e-9)] = VDD
        waves[f"v(ck{phase})"] = clock
        m = np.zeros_like(time)
        d = np.zeros_like(time)
        for index in chosen:
            bit = stream.bits[index] if readings is None else readings[index]
            m[time >= edges[index] + settle[index]] = bit * VDD
            d[time >= edges[index] + decision.UI] = bit * VDD
        waves[f"v(xdfe{phase}.m)"] = m
        waves[f"v(d{phase})"] = d
    return waves, edges


@pytest.mark.parametrize("early", [True, False])
def test_delays_and_errors_of_ideal_phases(early):
    stream = decision.build_stream(VDD, hold=False)
    section = stream.section("delay")
    settle = np.full(len(stream.bits), 300e-12)
    settle[section.first + 1 if early else section.stop - 2] = 450e-12
    waves, edges = waves_for(stream, (0.2e-9, 0.2e-9), settle)
    found = decision.phase_edges(waves, stream, (0.2e-9, 0.2e-9), VDD)
    assert found == pytest.approx(edges, abs=11e-12)
    delays = decision.decision_delays(waves, stream, found, VDD)
    assert max(delays) == pytest.approx(460e-12, abs=2e-12)
    assert min(delays) == pytest.approx(310e-12, abs=2e-12)
    assert decision.section_errors(waves, stream, found, "r1", VDD) == (0, 18)
    assert decision.section_settling(waves, stream, found, "r1", VDD) == pytest.approx(310e-12, abs=2e-12)


def test_wrong_decisions_are_counted():
    stream = decision.build_stream(VDD, hold=False)
    section = stream.section("r1")
    readings = stream.bits.copy()
    readings[section.first + 1] ^= 1
    readings[section.stop - 1] ^= 1
    waves, edges = waves_for(stream, (0.2e-9, 0.2e-9), np.full(len(stream.bits), 300e-12), readings)
    found = decision.phase_edges(waves, stream, (0.2e-9, 0.2e-9), VDD)
    assert decision.section_errors(waves, stream, found, "r1", VDD) == (2, 18)


def test_a_missed_delay_bit_fails():
    stream = decision.build_stream(VDD, hold=False)
    readings = stream.bits.copy()
    readings[stream.section("delay").first + 4] ^= 1
    waves, _ = waves_for(stream, (0.2e-9, 0.2e-9), np.full(len(stream.bits), 300e-12), readings)
    found = decision.phase_edges(waves, stream, (0.2e-9, 0.2e-9), VDD)
    with pytest.raises(decision.BenchError, match="missed"):
        decision.decision_delays(waves, stream, found, VDD)
