import sys
from pathlib import Path

import numpy as np
import pytest

from simulation import spice

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decision  # noqa: E402
from simulation import measure  # noqa: E402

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


def test_dac_code_from_the_step_and_its_range():
    assert decision.dac_code(0.08, 1.8) == 34
    assert decision.dac_code(0.08, 1.71) == 36
    with pytest.raises(decision.BenchError):
        decision.dac_code(0.4, 1.71)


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
    assert lines["xdfea"][-9:-4] == ["db", "force", "pick", "da", "pd"]
    assert lines["xdfeb"][-9:-4] == ["da", "force", "pick", "db", "pd"]
    assert lines["xdmda"][1:3] == ["da", "cka"]


def test_lane_lines_without_a_part_fail(tmp_path):
    lane = tmp_path / "rx_lane.spice"
    lane.write_text(".subckt rx_lane a b\nxbufa ck0 cka en_clk vdd vss clk_buf\n.ends\n")
    with pytest.raises(decision.BenchError, match="xdfea"):
        decision.lane_lines(lane)


def section_errors(waves, stream, edges, name):
    indices = decision.section_indices(stream, name)
    capture = decision.capture_instants(waves, stream, edges, indices, VDD)
    return decision.capture_errors(waves, stream, capture, VDD), len(indices)


def steps(time, changes, first=0.0):
    """A trace that starts at `first` and steps to each (time, level)."""
    trace = np.full_like(time, first)
    for change, level in changes:
        trace[time >= change] = level
    return trace


def ramps(time, changes, first, width):
    """A trace that starts at `first` and ramps linearly over `width` to each (time, level)."""
    points, level = [(0.0, first)], first
    for change, target in changes:
        points += [(change, level), (change + width, target)]
        level = target
    return np.interp(time, *zip(*points))


def waves_for(stream, delays, settle, readings=None, d_after=None, serial=None, la_after=None, e_after=None,
              error_serial=None):
    """Ideal waves of both phases.

    Each mux output settles `settle` after its edge, the retiming latch node la starts a 100 ps ramp to the
    inverse of the bit `la_after` after it (0.6 ns unless given), d starts a 100 ps ramp `d_after` after it
    (0.7 ns unless given), both slicers resolve 0.3 ns after the edge, and the demux's serial takes `serial`
    (the readings unless given) 0.1 ns after the falling edge a period and a half after the bit's edge. e and
    the error demux's serial do the same with the known e of each bit (`e_after`, `error_serial`). ck_bar lags
    ck by 30 ps, s follows sel after 50 ps on a 100 ps ramp, and sb starts 120 ps after sel.
    """
    time = np.arange(0, decision.source_edge(len(stream.bits)) + 0.5e-9, 1e-12)
    edges = decision.sampling_times(len(stream.bits), delays)
    bits = stream.bits if readings is None else readings
    d_after = np.full(len(bits), 0.7e-9) if d_after is None else d_after
    serial = bits if serial is None else serial
    la_after = np.full(len(bits), 0.6e-9) if la_after is None else la_after
    errors, _ = decision.expected_errors(stream, VDD, np.arange(len(bits)))
    e_after = np.full(len(bits), 0.7e-9) if e_after is None else e_after
    error_serial = errors if error_serial is None else error_serial
    waves = {"time": time}
    for offset, phase in enumerate(decision.PHASES):
        chosen = np.arange(offset, len(stream.bits), 2)
        clock = np.zeros_like(time)
        for edge in edges[chosen]:
            clock[(time >= edge - 10e-12) & (time < edge + 0.49e-9)] = VDD
        waves[f"v(ck{phase})"] = clock
        waves[f"v(xdmd{phase}.ck_bar)"] = VDD - np.interp(time - 30e-12, time, clock)
        waves[f"v(xdme{phase}.ck_bar)"] = waves[f"v(xdmd{phase}.ck_bar)"].copy()
        waves[f"v(xdfe{phase}.la)"] = ramps(time, [(edges[index] + la_after[index], (1 - bits[index]) * VDD)
                                                   for index in chosen], VDD, 100e-12)
        waves[f"v(e{phase})"] = ramps(time, [(edges[index] + e_after[index], errors[index] * VDD) for index in chosen],
                                      0.0, 100e-12)
        waves[f"v(xdme{phase}.serial)"] = steps(time, [(edges[index] + 1.59e-9, error_serial[index] * VDD)
                                                       for index in chosen])
        waves[f"v(xdfe{phase}.m)"] = steps(time, [(edges[index] + settle[index], bits[index] * VDD) for index in chosen])
        waves[f"v(d{phase})"] = ramps(time, [(edges[index] + d_after[index], bits[index] * VDD) for index in chosen],
                                      0.0, 100e-12)
        waves[f"v(xdmd{phase}.serial)"] = steps(time, [(edges[index] + 1.59e-9, serial[index] * VDD)
                                                       for index in chosen])
        q = steps(time, [(edges[index] + 0.3e-9, bits[index] * VDD) for index in chosen])
        waves[f"v(xdfe{phase}.qp)"] = q
        waves[f"v(xdfe{phase}.qn)"] = q.copy()
    for offset, phase in enumerate(decision.PHASES):
        select = waves[f"v(d{decision.PHASES[1 - offset]})"]
        changes = [(change, level) for rising, level in ((True, VDD), (False, 0.0))
                   for change in measure.crossings(time, select, VDD / 2, rising=rising)]
        changes.sort()
        waves[f"v(xdfe{phase}.s)"] = ramps(time, [(change + 50e-12, level) for change, level in changes], 0.0,
                                           100e-12)
        waves[f"v(xdfe{phase}.sb)"] = ramps(time, [(change + 120e-12, VDD - level) for change, level in changes],
                                            VDD, 100e-12)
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
    assert section_errors(waves, stream, found, "r1") == (0, 18)
    assert decision.section_settling(waves, stream, found, "r1", VDD) == pytest.approx(310e-12, abs=2e-12)


def test_wrong_decisions_are_counted():
    stream = decision.build_stream(VDD, hold=False)
    section = stream.section("r1")
    readings = stream.bits.copy()
    readings[section.first + 1] ^= 1
    readings[section.stop - 1] ^= 1
    waves, edges = waves_for(stream, (0.2e-9, 0.2e-9), np.full(len(stream.bits), 300e-12), readings)
    found = decision.phase_edges(waves, stream, (0.2e-9, 0.2e-9), VDD)
    assert section_errors(waves, stream, found, "r1") == (2, 18)


def test_a_missed_delay_bit_fails():
    stream = decision.build_stream(VDD, hold=False)
    readings = stream.bits.copy()
    readings[stream.section("delay").first + 4] ^= 1
    waves, _ = waves_for(stream, (0.2e-9, 0.2e-9), np.full(len(stream.bits), 300e-12), readings)
    found = decision.phase_edges(waves, stream, (0.2e-9, 0.2e-9), VDD)
    with pytest.raises(decision.BenchError, match="missed"):
        decision.decision_delays(waves, stream, found, VDD)


DELAYS = (0.2e-9, 0.2e-9)


def ideal(hold=True, **changes):
    stream = decision.build_stream(VDD, hold=hold)
    waves, edges = waves_for(stream, DELAYS, np.full(len(stream.bits), 300e-12), **changes)
    return stream, waves, decision.phase_edges(waves, stream, DELAYS, VDD)


def moving_bits(stream, name, count):
    """Bits of a section on which d changes after a bit of the same section, the first and the last ones."""
    first = stream.section(name).first
    indices = [index for index in decision.section_indices(stream, name)
               if stream.bits[index] != stream.bits[index - 2] and index - 2 >= first]
    return indices[:count], indices[-count:]


def test_capture_on_the_falling_edge_a_period_and_a_half_after_the_bit():
    stream, waves, edges = ideal()
    indices = decision.section_indices(stream, "r1")
    capture = decision.capture_instants(waves, stream, edges, indices, VDD)
    assert capture.falls - edges[indices] == pytest.approx(np.full(len(indices), 1.5e-9), abs=1.5e-12)
    assert capture.closes - capture.falls == pytest.approx(np.full(len(indices), 30e-12), abs=1.5e-12)


def test_every_section_is_judged_at_the_capture_stage_not_at_d():
    stream, waves, edges = ideal()
    for name in ("delay", "r1", "hold"):
        assert section_errors(waves, stream, edges, name)[0] == 0

    # d wrong everywhere but the capture stage right: nothing lost
    readings = 1 - stream.bits
    _, waves, edges = ideal(readings=readings, serial=stream.bits)
    for name in ("delay", "r1", "hold"):
        assert section_errors(waves, stream, edges, name)[0] == 0


@pytest.mark.parametrize("name", ["delay", "r1", "hold"])
def test_bits_lost_at_the_capture_stage_are_counted_in_each_section(name):
    stream = decision.build_stream(VDD, hold=True)
    serial = stream.bits.copy()
    section = stream.section(name)
    serial[[section.first, section.first + 3, section.stop - 1]] ^= 1
    _, waves, edges = ideal(serial=serial)
    assert section_errors(waves, stream, edges, name) == (3, section.stop - section.first)


def test_a_capture_stage_that_drifts_before_the_next_capture_or_sits_undecided_loses_the_bit():
    stream, waves, edges = ideal()
    section = stream.section("r1")
    time = waves["time"]
    first, second = section.first + 2, section.first + 5
    for index, level in ((first, (1 - stream.bits[first]) * VDD), (second, VDD / 2)):
        serial = waves[f"v(xdmd{decision.PHASES[index % 2]}.serial)"]
        late = (time > edges[index] + 2.3e-9) & (time < edges[index] + 2.45e-9)
        serial[late if index == first else (time > edges[index] + 1.9e-9) & (time < edges[index] + 2.1e-9)] = level
    assert section_errors(waves, stream, edges, "r1") == (2, 18)


def test_capture_stage_missing_fails():
    stream, waves, edges = ideal()
    del waves["v(xdmdb.serial)"]
    with pytest.raises(KeyError):
        section_errors(waves, stream, edges, "r1")


def test_a_clock_without_its_falling_edge_fails():
    stream, waves, edges = ideal()
    waves["v(cka)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(measure.MeasureError, match="falling"):
        decision.capture_instants(waves, stream, edges, decision.section_indices(stream, "r1"), VDD)


@pytest.mark.parametrize("late_first", [True, False])
def test_setup_and_hold_of_known_moves(late_first):
    stream = decision.build_stream(VDD, hold=True)
    early, late = moving_bits(stream, "r1", 2)
    slow, fast = (early[0], late[-1]) if late_first else (late[-1], early[0])
    d_after = np.full(len(stream.bits), 0.7e-9)
    d_after[slow] = 0.95e-9
    d_after[fast] = 0.6e-9
    _, waves, edges = ideal(d_after=d_after)
    indices = decision.section_indices(stream, "r1")
    capture = decision.capture_instants(waves, stream, edges, indices, VDD)
    settled, setup, hold = decision.capture_margins(waves, capture, VDD)

    # the clock crosses half supply 10.5 ps ahead of the nominal edge that d is timed from, and d's ramp
    # reaches the 90% or 10% line after 90 ps
    moved = stream.bits[indices] != stream.bits[indices - 2]
    assert np.isnan(setup[~moved]).all()
    assert settled[moved] - edges[indices[moved]] == pytest.approx(d_after[indices[moved]] + 100.5e-12, abs=1e-12)
    assert decision.worst_finite(setup, "low", "setup") == pytest.approx(449.5e-12, abs=1.5e-12)
    assert setup[list(indices).index(slow)] == pytest.approx(449.5e-12, abs=1.5e-12)

    # hold of the bit before the fast one on its phase, from the shut master to the first 10% of the ramp
    assert decision.worst_finite(hold, "low", "hold") == pytest.approx(90.5e-12, abs=1.5e-12)
    quiet = stream.bits[indices + 2] == stream.bits[indices]
    assert np.isnan(hold[quiet]).all()


def test_a_move_while_the_master_closes_gives_negative_hold():
    stream = decision.build_stream(VDD, hold=True)
    (index,), _ = moving_bits(stream, "hold", 1)
    d_after = np.full(len(stream.bits), 0.7e-9)
    d_after[index] = 0.5e-9
    _, waves, edges = ideal(d_after=d_after)
    capture = decision.capture_instants(waves, stream, edges, decision.section_indices(stream, "hold"), VDD)
    _, _, hold = decision.capture_margins(waves, capture, VDD)
    assert decision.worst_finite(hold, "low", "hold") == pytest.approx(-9.5e-12, abs=1.5e-12)


def test_margins_of_a_d_that_never_moves_fail():
    stream, waves, edges = ideal()
    waves["v(da)"] = np.zeros_like(waves["time"])
    waves["v(db)"] = np.zeros_like(waves["time"])
    capture = decision.capture_instants(waves, stream, edges, decision.section_indices(stream, "r1"), VDD)
    _, setup, hold = decision.capture_margins(waves, capture, VDD)
    with pytest.raises(decision.BenchError, match="setup"):
        decision.worst_finite(setup, "low", "a setup time")


def test_delay_section_has_bits_with_the_select_moving_and_held():
    stream = decision.build_stream(VDD, hold=False)
    indices = decision.section_indices(stream, "delay")
    moved = stream.bits[indices] != stream.bits[indices - 2]
    switching = stream.bits[indices - 1] != stream.bits[indices - 3]
    assert (moved & switching).sum() >= 4
    assert (moved & ~switching).sum() >= 1


@pytest.mark.parametrize("slow_held", [True, False])
def test_clock_to_d_split_by_the_select(slow_held):
    stream = decision.build_stream(VDD, hold=False)
    indices = decision.section_indices(stream, "delay")
    moved = stream.bits[indices] != stream.bits[indices - 2]
    switching = stream.bits[indices - 1] != stream.bits[indices - 3]
    held_bit = indices[moved & ~switching][0]
    switching_bit = indices[moved & switching][0]
    d_after = np.full(len(stream.bits), 0.7e-9)
    d_after[held_bit] = 0.9e-9 if slow_held else 0.6e-9
    d_after[switching_bit] = 0.8e-9
    _, waves, edges = ideal(hold=False, d_after=d_after)
    capture = decision.capture_instants(waves, stream, edges, indices, VDD)
    settled, _, _ = decision.capture_margins(waves, capture, VDD)
    switching_delay, held_delay = decision.d_delays(stream, edges, indices, settled)
    assert switching_delay == pytest.approx(0.9005e-9, abs=1.5e-12)
    assert held_delay == pytest.approx((1.0005 if slow_held else 0.7005) * 1e-9, abs=1.5e-12)


def bit_where(stream, name, current, previous):
    return next(index for index in decision.section_indices(stream, name)
                if stream.bits[index] == current and stream.bits[index - 1] == previous)


def test_q_levels_of_the_selected_slicer_while_the_retiming_latch_is_transparent():
    stream, waves, edges = ideal()
    time = waves["time"]
    assert decision.selected_q_levels(waves, stream, edges, decision.section_indices(stream, "r1"), VDD) == \
        pytest.approx((VDD, 0.0))

    # a one after a zero is taken from slicer N, a zero after a one from slicer P
    one = bit_where(stream, "r1", 1, 0)
    zero = bit_where(stream, "r1", 0, 1)
    for index, selected, other, level, deeper in ((one, "qn", "qp", 1.3, 0.9), (zero, "qp", "qn", 0.35, 0.8)):
        phase = decision.PHASES[index % 2]
        inside = (time > edges[index] + 0.7e-9) & (time < edges[index] + 0.72e-9)
        waves[f"v(xdfe{phase}.{selected})"][inside] = level
        waves[f"v(xdfe{phase}.{other})"][inside] = deeper
        # before the latch opens the slicer is still resolving, outside the window
        early = (time > edges[index] + 0.1e-9) & (time < edges[index] + 0.12e-9)
        waves[f"v(xdfe{phase}.{selected})"][early] = VDD / 2
    high, low = decision.selected_q_levels(waves, stream, edges, decision.section_indices(stream, "r1"), VDD)
    assert high == pytest.approx(1.3)
    assert low == pytest.approx(0.35)


@pytest.mark.parametrize("order", [0, 1])
def test_q_levels_take_the_worst_bit(order):
    stream, waves, edges = ideal()
    time = waves["time"]
    ones = [index for index in decision.section_indices(stream, "r1") if stream.bits[index] == 1]
    first, last = ones[0], ones[-1]
    for index, level in zip((first, last), (1.2, 1.5) if order == 0 else (1.5, 1.2)):
        phase = decision.PHASES[index % 2]
        inside = (time > edges[index] + 0.8e-9) & (time < edges[index] + 0.81e-9)
        waves[f"v(xdfe{phase}.{'qp' if stream.bits[index - 1] else 'qn'})"][inside] = level
    assert decision.selected_q_levels(waves, stream, edges, decision.section_indices(stream, "r1"), VDD)[0] == \
        pytest.approx(1.2)


def test_q_levels_need_ones_and_zeros():
    stream, waves, edges = ideal()
    ones = np.array([index for index in decision.section_indices(stream, "r1") if stream.bits[index] == 1])
    with pytest.raises(decision.BenchError, match="ones and zeros"):
        decision.selected_q_levels(waves, stream, edges, ones, VDD)


def test_select_to_s_and_sb_at_ninety_percent():
    stream, waves, edges = ideal(hold=False)
    start = edges[stream.section("delay").first]
    to_s, to_sb = decision.select_delays(waves, start, waves["time"][-1] - decision.PERIOD, VDD)
    assert to_s == pytest.approx(140e-12, abs=1.5e-12)
    assert to_sb == pytest.approx(210e-12, abs=1.5e-12)


@pytest.mark.parametrize("slow_first", [True, False])
def test_select_delay_takes_the_slowest_change(slow_first):
    stream, waves, edges = ideal(hold=False)
    time = waves["time"]
    start = edges[stream.section("delay").first]
    changes = measure.crossings(time, waves["v(db)"], VDD / 2, rising=True)
    changes = changes[changes >= start]
    slow = changes[0] if slow_first else changes[-2]
    span = (time > slow + 50e-12) & (time < slow + 400e-12)
    waves["v(xdfea.s)"][span] = np.interp(time[span], [slow + 50e-12, slow + 250e-12], [0.0, VDD])
    to_s, _ = decision.select_delays(waves, start, time[-1] - decision.PERIOD, VDD)
    assert to_s == pytest.approx(230e-12, abs=1.5e-12)


def test_an_s_that_never_switches_fully_fails():
    stream, waves, edges = ideal(hold=False)
    waves["v(xdfeb.s)"] = np.clip(waves["v(xdfeb.s)"], 0.0, 0.85 * VDD)
    with pytest.raises(decision.BenchError, match="90%"):
        decision.select_delays(waves, edges[stream.section("delay").first], waves["time"][-1] - decision.PERIOD, VDD)


def test_a_d_still_moving_at_its_capture_has_no_setup():
    stream = decision.build_stream(VDD, hold=True)
    (index,), _ = moving_bits(stream, "r1", 1)
    d_after = np.full(len(stream.bits), 0.7e-9)
    d_after[index] = 1.45e-9
    _, waves, edges = ideal(d_after=d_after)
    indices = decision.section_indices(stream, "r1")
    capture = decision.capture_instants(waves, stream, edges, indices, VDD)
    _, setup, _ = decision.capture_margins(waves, capture, VDD)
    assert setup[list(indices).index(index)] == 0.0
    assert decision.worst_finite(setup, "low", "setup") == 0.0


def retiming_setups(waves, stream, edges, name, node="la"):
    indices = decision.section_indices(stream, name)
    if node == "la":
        return indices, decision.retiming_setups(waves, stream, edges, indices, "la", True, decision.PERIOD / 2, VDD)
    return indices, decision.retiming_setups(waves, stream, edges, indices, "m", False, 0.0, VDD)


@pytest.mark.parametrize("late_first", [True, False])
def test_retiming_latch_setup_of_known_moves(late_first):
    stream = decision.build_stream(VDD, hold=True)
    early, late = moving_bits(stream, "r1", 2)
    slow = early[0] if late_first else late[-1]
    la_after = np.full(len(stream.bits), 0.6e-9)
    la_after[slow] = 0.85e-9
    _, waves, edges = ideal(la_after=la_after)
    indices, setups = retiming_setups(waves, stream, edges, "r1")

    # the closing edge crosses half supply 10.5 ps ahead of the nominal edge, and la's ramp reaches its band
    # after 90 ps
    moved = stream.bits[indices] != stream.bits[indices - 2]
    assert np.isnan(setups[~moved]).all()
    assert decision.worst_finite(setups * 1e12, "low", "setup") == pytest.approx(49.5, abs=1.5)
    assert setups[list(indices).index(slow)] * 1e12 == pytest.approx(49.5, abs=1.5)
    others = moved & (indices != slow)
    assert setups[others] * 1e12 == pytest.approx(np.full(others.sum(), 299.5), abs=1.5)

    # m steps 300 ps after its edge and is followed only to the close
    _, inputs = retiming_setups(waves, stream, edges, "r1", "m")
    assert decision.worst_finite(inputs * 1e12, "low", "setup") == pytest.approx(689.5, abs=1.5)


def test_retiming_latch_node_settling_after_the_close_or_never():
    stream = decision.build_stream(VDD, hold=True)
    (late, never), _ = moving_bits(stream, "r1", 2)
    la_after = np.full(len(stream.bits), 0.6e-9)
    la_after[late] = 0.95e-9
    _, waves, edges = ideal(la_after=la_after)
    indices, setups = retiming_setups(waves, stream, edges, "r1")
    assert setups[list(indices).index(late)] * 1e12 == pytest.approx(-50.5, abs=1.5)

    # a node left at half supply counts as settling when the latch reopens
    time = waves["time"]
    node = waves[f"v(xdfe{decision.PHASES[never % 2]}.la)"]
    node[(time > edges[never] + 0.5e-9) & (time < edges[never] + 2.2e-9)] = VDD / 2
    indices, setups = retiming_setups(waves, stream, edges, "r1")
    assert setups[list(indices).index(never)] * 1e12 == pytest.approx(-500.0, abs=1.5)
    assert decision.worst_finite(setups * 1e12, "low", "setup") == pytest.approx(-500.0, abs=1.5)


def test_retiming_latch_setup_without_its_node_or_its_closing_edge_fails():
    stream, waves, edges = ideal()
    del waves["v(xdfeb.la)"]
    with pytest.raises(KeyError):
        retiming_setups(waves, stream, edges, "r1")
    stream, waves, edges = ideal()
    waves["v(cka)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        retiming_setups(waves, stream, edges, "r1")


def test_error_thresholds_follow_dlev_and_the_sign_of_h1():
    stream = decision.build_stream(VDD, hold=True)
    thresholds = decision.error_thresholds(stream, VDD)
    r1 = stream.section("r1")
    step = VDD / 768
    assert decision.dac_code(decision.DLEV, VDD, decision.DLEV_WIDTH) == 64
    assert thresholds[r1.first + (r1.first % 2)] == pytest.approx((64 + 34) * step)
    assert thresholds[r1.first + 1 - (r1.first % 2)] == pytest.approx((64 - 34) * step)

    # phase A at dlev + h1 near 230 mV leaves out its 220 mV bits, phase B near 70 mV its 60 mV bits
    indices = decision.section_indices(stream, "r1")
    expected, judged = decision.expected_errors(stream, VDD, indices)
    inputs = np.round(stream.inputs[indices] * 1e3)
    even = indices % 2 == 0
    assert set(inputs[even & ~judged]) == {220.0}
    assert set(inputs[~even & ~judged]) == {60.0}
    assert (expected[~even & judged] == (inputs[~even & judged] > 0)).all()
    assert not expected[even & judged].any()

    # the hold case moves e on both phases
    indices = decision.section_indices(stream, "hold")
    expected, judged = decision.expected_errors(stream, VDD, indices)
    assert judged.all()
    assert set(expected[indices % 2 == 0]) == {0, 1} and set(expected[indices % 2 == 1]) == {0, 1}
    with pytest.raises(decision.BenchError, match="8-bit"):
        decision.dac_code(0.7, 1.71, decision.DLEV_WIDTH)


def error_capture(waves, stream, edges, name):
    indices = decision.section_indices(stream, name)
    expected, judged = decision.expected_errors(stream, VDD, indices)
    capture = decision.capture_instants(waves, stream, edges, indices[judged], VDD, "e")
    return capture, expected[judged]


def test_error_bits_are_judged_at_the_error_demux():
    stream, waves, edges = ideal()
    for name in ("r1", "hold"):
        capture, expected = error_capture(waves, stream, edges, name)
        assert decision.capture_errors(waves, stream, capture, VDD, "e", expected) == 0

    # a wrong e at a judged bit is lost, one at a bit left out is not counted, and the data demux is apart
    indices = decision.section_indices(stream, "r1")
    expected, judged = decision.expected_errors(stream, VDD, indices)
    error_serial = decision.expected_errors(stream, VDD, np.arange(len(stream.bits)))[0]
    error_serial[indices[judged][[0, -1]]] ^= 1
    error_serial[indices[~judged][0]] ^= 1
    _, waves, edges = ideal(error_serial=error_serial)
    capture, expected = error_capture(waves, stream, edges, "r1")
    assert decision.capture_errors(waves, stream, capture, VDD, "e", expected) == 2
    assert section_errors(waves, stream, edges, "r1")[0] == 0


@pytest.mark.parametrize("late_first", [True, False])
def test_error_setup_and_hold_of_known_moves(late_first):
    stream = decision.build_stream(VDD, hold=True)
    indices = decision.section_indices(stream, "hold")
    expected, _ = decision.expected_errors(stream, VDD, np.arange(len(stream.bits)))
    moving = [index for index in indices if expected[index] != expected[index - 2] and index - 2 >= indices[0]]
    slow, fast = (moving[0], moving[-1]) if late_first else (moving[-1], moving[0])
    e_after = np.full(len(stream.bits), 0.7e-9)
    e_after[slow] = 0.9e-9
    e_after[fast] = 0.55e-9
    _, waves, edges = ideal(e_after=e_after)
    capture, _ = error_capture(waves, stream, edges, "hold")
    _, setup, hold = decision.capture_margins(waves, capture, VDD, "e")
    assert decision.worst_finite(setup * 1e12, "low", "setup") == pytest.approx(499.5, abs=1.5)
    assert decision.worst_finite(hold * 1e12, "low", "hold") == pytest.approx(40.5, abs=1.5)


def test_error_margins_without_e_fail():
    stream, waves, edges = ideal()
    capture, _ = error_capture(waves, stream, edges, "hold")
    del waves["v(ea)"]
    with pytest.raises(KeyError):
        decision.capture_margins(waves, capture, VDD, "e")
