import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac  # noqa: E402
from simulation import spice  # noqa: E402


def test_bits_unsigned_and_twos_complement():
    assert dac.bits(40, 7) == [0, 0, 0, 1, 0, 1, 0]
    assert dac.bits(-64, 7, signed=True) == [0, 0, 0, 0, 0, 0, 1]
    assert dac.bits(255, 8) == [1] * 8
    with pytest.raises(dac.BenchError):
        dac.bits(128, 7)
    with pytest.raises(dac.BenchError):
        dac.bits(64, 7, signed=True)


def test_total_code_takes_the_sign_of_h1():
    trackers = {tracker.kind: tracker for tracker in dac.memory_trackers()}
    point = {"dlev": 128, "h1": 64, "off": -3}
    assert dac.total_code(trackers["ea"], point) == 128 + 64 - 3
    assert dac.total_code(trackers["eb"], point) == 128 - 64 - 3
    assert dac.total_code(trackers["n"], {"h1": 10, "offn": 5}) == -5
    assert dac.total_code(trackers["p"], {"h1": 10, "offp": 5}) == 15


def test_every_code_point_has_its_own_instance_and_clock():
    trackers = dac.linearity_trackers()
    for kind in dac.KINDS:
        points = [tracker.points[0] for tracker in trackers if tracker.kind == kind]
        assert points == dac.code_points(kind)[0]
    assert len({tracker.name for tracker in trackers}) == len(trackers)
    assert len({tracker.group for tracker in trackers}) == len(trackers)
    assert {tracker.phase for tracker in trackers} == {"a"}
    assert [tracker.phase for tracker in dac.delay_trackers()] == ["a", "b", "a", "b"]


@pytest.mark.parametrize("kind, low, high", [("p", -64, 190), ("n", -191, 63), ("ea", -64, 445), ("eb", -191, 318)])
def test_code_points_reach_both_ends_of_each_range(kind, low, high):
    tracker = next(tracker for tracker in dac.linearity_trackers() if tracker.kind == kind)
    codes = [dac.total_code(tracker, point) for point in dac.code_points(kind)[0]]
    assert min(codes) == low and max(codes) == high


def test_ramp_threshold_between_the_samples_that_change():
    inputs = np.linspace(-4e-3, 4e-3, 33)
    decisions = inputs > 1.1e-3
    assert dac.threshold_from_ramp(inputs, decisions) == pytest.approx((1.125e-3, 0.0), abs=1e-9)


def test_ramp_band_of_alternating_decisions_gives_its_middle_and_width():
    inputs = np.linspace(-4e-3, 4e-3, 17)
    decisions = inputs > 1.0e-3
    decisions[np.isclose(inputs, 0.5e-3)] = True
    decisions[np.isclose(inputs, 1.0e-3)] = False
    middle, band = dac.threshold_from_ramp(inputs, decisions)
    assert band == pytest.approx(1.0e-3, abs=1e-9)
    assert middle == pytest.approx(0.75e-3, abs=1e-9)


def test_ramp_alternating_to_its_ends_gives_the_whole_ramp_as_a_band():
    inputs = np.linspace(0, 1e-3, 11)
    middle, band = dac.threshold_from_ramp(inputs, np.arange(11) % 2 == 1)
    assert band == pytest.approx(0.95e-3) and middle == pytest.approx(0.525e-3)
    middle, band = dac.threshold_from_ramp(inputs, (np.arange(11) % 2 == 0) | (np.arange(11) > 6))
    assert band == pytest.approx(0.55e-3) and middle == pytest.approx(0.275e-3)


def test_ramp_with_falling_decisions_fails():
    with pytest.raises(dac.BenchError):
        dac.threshold_from_ramp(np.linspace(0, 1, 9), np.arange(9) < 4)


def test_ramp_that_never_changes_gives_the_bound_it_stayed_beyond():
    inputs = np.linspace(-4e-3, 4e-3, 17)
    assert dac.threshold_from_ramp(inputs, np.zeros(17, bool)) == pytest.approx((4e-3, 0.0))
    assert dac.threshold_from_ramp(inputs, np.ones(17, bool)) == pytest.approx((-4e-3, 0.0))


def test_ramp_that_falls_fails():
    with pytest.raises(dac.BenchError):
        dac.threshold_from_ramp(np.linspace(1, 0, 9), np.arange(9) > 4)


def test_line_deviation_reports_a_bent_point_in_steps():
    codes = np.arange(0, 128, 8)
    thresholds = 2e-3 * codes + 1e-3
    thresholds[-1] -= 3e-3
    step, offset, worst = dac.line_deviation(codes, thresholds)
    assert step == pytest.approx(2e-3, rel=0.02)
    assert 1.0 < worst < 1.5


def test_line_deviation_of_a_straight_line_is_zero_with_its_sign():
    codes = [0, 1, 63, 64, 127]
    step, offset, worst = dac.line_deviation(codes, [-2e-3 * code for code in codes])
    assert step == pytest.approx(-2e-3) and worst == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("codes, thresholds", [([0, 1], [0, 1]), ([3, 3, 3], [0, 1, 2]), ([0, 1, 2], [1, 1, 1])])
def test_line_deviation_needs_a_real_line(codes, thresholds):
    with pytest.raises(dac.BenchError):
        dac.line_deviation(codes, thresholds)


def test_sub_dac_steps_of_each_group():
    points, _ = dac.code_points("eb")
    thresholds = [(2e-3 * point["dlev"] - 2.2e-3 * point["h1"] + 1.9e-3 * point["off"]) for point in points]
    steps = dac.sub_dac_steps("eb", thresholds)
    assert steps["dlev"] == pytest.approx(2e-3)
    assert steps["h1"] == pytest.approx(-2.2e-3)
    assert steps["off"] == pytest.approx(1.9e-3)


def test_decision_delay_from_buffered_edge_to_the_next_change():
    time = np.arange(0, 4e-9, 1e-12)
    clock = np.where((time % 1e-9) < 0.5e-9, 1.8, 0.0)
    clock = np.roll(clock, 80)
    output = np.where(((time - 0.08e-9 - 0.3e-9) // 1e-9) % 2 == 0, 1.8, 0.0)
    delays = dac.decision_delays(time, clock, output, [1e-9, 2e-9, 3e-9], 1.8)
    assert len(delays) == 3
    assert np.allclose(delays, 0.3e-9, atol=2e-12)


def test_decision_delay_needs_the_clock_edge():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(dac.BenchError):
        dac.decision_delays(time, np.zeros_like(time), np.zeros_like(time), [1e-9], 1.8)


def test_double_highs_counted_once_a_cycle_and_in_either_order():
    time = np.arange(0, 4e-9, 1e-12)
    left = np.zeros_like(time)
    right = np.zeros_like(time)
    left[(time > 0.2e-9) & (time < 0.4e-9)] = 1.5
    right[(time > 0.3e-9) & (time < 0.5e-9)] = 1.0
    left[(time > 0.35e-9) & (time < 0.38e-9)] = 1.6
    right[(time > 1.2e-9) & (time < 1.4e-9)] = 1.6
    # two overlaps in the third cycle count once, a level just under half supply not at all
    left[(time > 2.2e-9) & (time < 2.6e-9)] = 1.8
    right[(time > 2.25e-9) & (time < 2.3e-9)] = 1.8
    right[(time > 2.4e-9) & (time < 2.5e-9)] = 1.8
    left[(time > 3.2e-9) & (time < 3.4e-9)] = 1.8
    right[(time > 3.2e-9) & (time < 3.4e-9)] = 0.89
    for first, second in ((left, right), (right, left)):
        assert dac.double_highs(time, first, second, 0.0, 4e-9, 1.8) == 2
        assert dac.double_highs(time, first, second, 1e-9, 4e-9, 1.8) == 1


def test_least_high_is_the_dip_of_the_side_that_stays_high():
    time = np.arange(0, 3e-9, 1e-12)
    low = np.where((time % 1e-9) > 0.3e-9, 0.0, 1.8)
    dip = np.full_like(time, 1.8)
    dip[(time > 0.3e-9) & (time < 0.35e-9)] = 1.2
    dip[(time > 1.3e-9) & (time < 1.35e-9)] = 1.05
    for first, second in ((low, dip), (dip, low)):
        assert dac.least_high(time, first, second, 0.0, 3e-9) == pytest.approx(1.05)
        assert dac.least_high(time, first, second, 0.0, 1e-9) == pytest.approx(1.2)


@pytest.mark.parametrize("garble", ["short", "empty", "nan"])
def test_pair_measures_of_a_garbled_trace_fail(garble):
    time = np.arange(0, 2e-9, 1e-12)
    left, right = np.zeros_like(time), np.full_like(time, 1.8)
    start, stop = 0.0, 2e-9
    if garble == "short":
        right = right[:-5]
    elif garble == "empty":
        start, stop = 3e-9, 4e-9
    else:
        left[100] = np.nan
    with pytest.raises(dac.BenchError):
        dac.double_highs(time, left, right, start, stop, 1.8)
    with pytest.raises(dac.BenchError):
        dac.least_high(time, left, right, start, stop)


def test_schedule_updates_follow_each_test_and_codes_change_between_searches():
    tracker = dac.memory_trackers()[0]
    plan = dac.Schedule(tracker)
    plan.search("first", {"h1": 3, "offp": 0}, 6e-3)
    plan.search("second", {"h1": 5, "offp": 0}, -10e-3)
    assert len(plan.steps) == 2 * dac.SEARCH_TESTS
    assert plan.steps[dac.SETTLE_CYCLES] == pytest.approx(dac.SEARCH_MARGIN + dac.SEARCH_SHARE * 6e-3)
    second_span = plan.searches[1][2]
    assert second_span == pytest.approx(2 * (dac.SEARCH_MARGIN + dac.SEARCH_SHARE * 10e-3))
    gain = plan.gain_points()
    assert all(b[0] > a[0] for a, b in zip(gain, gain[1:]))
    second = dac.SETTLE_CYCLES + dac.SEARCH_TESTS
    bit0 = plan.code_points("h1", 0)
    bit1 = plan.code_points("h1", 1)
    assert bit0 == [(0.0, 1)]
    assert bit1[0] == (0.0, 1) and bit1[-1][1] == 0
    assert bit1[-1][0] == pytest.approx(plan.at(second - 1, dac.CODE_CHANGE) + dac.PATTERN_EDGE)
    assert plan.searches[0][1] < plan.at(second - 1, dac.CODE_CHANGE)


def test_ramp_threshold_reads_the_schedule_levels():
    tracker = dac.memory_trackers()[0]
    plan = dac.Schedule(tracker)
    plan.level = 0.05
    plan.slow_ramp("slow")
    _, first, last = plan.ramps[0]
    time = np.arange(0, plan.at(last) + 1e-9, 5e-12)
    levels = np.array([plan.levels.get(int(np.floor((t - dac.FIRST_EDGE) / dac.PERIOD + 0.5)), 0.0) for t in time])
    decision = np.zeros_like(time)
    for cycle in range(first, last):
        if plan.levels[cycle] > 0.0512:
            window = (time >= plan.at(cycle)) & (time < plan.at(cycle + 1))
            decision[window] = 1.8
    waves = {"time": time, f"v(est_{tracker.name})": np.zeros_like(time), f"v({tracker.decision})": decision}
    above = min(level for level in plan.levels.values() if level > 0.0512)
    below = max(level for level in plan.levels.values() if level <= 0.0512)
    assert above - below == pytest.approx(dac.SLOW_RAMP_SLOPE)
    assert dac.ramp_threshold(waves, plan, first, last, 1.8) == pytest.approx(((above + below) / 2, 0.0), abs=1e-7)


def test_slow_ramp_alternating_to_its_end_is_flagged_as_a_bound():
    tracker = dac.memory_trackers()[0]
    plan = dac.Schedule(tracker)
    plan.slow_ramp("slow")
    _, first, last = plan.ramps[0]
    time = np.arange(0, plan.at(last) + 1e-9, 5e-12)
    decision = np.zeros_like(time)
    for cycle in range(first, last, 2):
        decision[(time >= plan.at(cycle)) & (time < plan.at(cycle + 1))] = 1.8
    waves = {"time": time, f"v(est_{tracker.name})": np.zeros_like(time), f"v({tracker.decision})": decision}
    dac.SATURATED.clear()
    middle, band = dac.ramp_threshold(waves, plan, first, last, 1.8)
    assert dac.SATURATED == [f"{tracker.name}.slow"]
    assert band == pytest.approx(2 * dac.SLOW_RAMP_SPAN - dac.SLOW_RAMP_SLOPE / 2, abs=1e-7)
    dac.SATURATED.clear()


def test_power_from_the_mean_supply_current_over_the_slow_ramp_summed_over_decks():
    plans, waves = [], {}
    for tracker, amps in zip(dac.memory_trackers()[:2], (1e-3, 3e-3)):
        plan = dac.Schedule(tracker)
        plan.slow_ramp("slow")
        time = np.arange(0, plan.at(plan.cycle) + 1e-9, 1e-12)
        waves[tracker.name] = {"time": time, "i(vdds)": np.where((time % 1e-9) < 0.5e-9, -2 * amps, -amps)}
        plans.append(plan)
    figure = dac.power_figure(waves, plans, 1.8)
    assert figure["slicer_power_mw"] == pytest.approx((1.5e-3 + 4.5e-3) * 1.8 * 1e3, rel=0.01)


def ideal_linearity_waves(bend=0.0):
    schedules = dac.linearity_schedules(dac.linearity_trackers(), 1.8)
    waves = {}
    for plan in schedules:
        code = dac.total_code(plan.tracker, plan.tracker.points[0])
        bent = plan.tracker.kind == "p" and plan.tracker.points[0] == {"h1": 0, "offp": 63}
        threshold = 2e-3 * code + (bend if bent else 0.0)
        name = plan.tracker.name
        waves[name] = {"time": np.array([0.0, 1e-6]), f"v(est_{name})": np.full(2, threshold - plan.searches[0][4])}
    return waves, schedules


def test_linearity_figures_of_an_ideal_dac():
    dac.SATURATED.clear()
    figures, steps = dac.linearity_figures(*ideal_linearity_waves())
    assert figures["linearity_steps"] == pytest.approx(0, abs=1e-6)
    assert figures["step_mv_p"] == pytest.approx(2.0) and figures["step_h1_mv_n"] == pytest.approx(-2.0)
    assert figures["trim_range_mv_p"] == pytest.approx(126.0)
    assert figures["h1_range_mv_p"] == pytest.approx(254.0)
    assert figures["dlev_range_mv_ea"] == pytest.approx(510.0)
    assert steps["eb"] == pytest.approx(2e-3)


def test_linearity_figures_find_one_bent_point():
    figures, _ = dac.linearity_figures(*ideal_linearity_waves(bend=8e-3))
    assert 2.5 < figures["linearity_steps_p"] < 4.0
    assert figures["linearity_steps_n"] == pytest.approx(0, abs=1e-6)


def test_each_tracker_runs_in_its_own_deck(monkeypatch):
    calls = []

    def fake(corner, name, schedules, loads):
        calls.append((name, [plan.tracker.name for plan in schedules], loads))
        return {"time": np.array([0.0, 1e-9]), "tag": name}, 1.5

    monkeypatch.setattr(dac, "simulate", fake)
    plans = dac.memory_schedules(dac.memory_trackers(), 1.8)
    waves, cpu = dac.simulate_each(None, "memory", plans)
    assert calls == [(f"memory_{kind}", [kind], False) for kind in dac.KINDS]
    assert cpu == pytest.approx(1.5 * len(dac.KINDS))
    assert waves["eb"]["tag"] == "memory_eb"


def test_near_search_flagged_only_when_it_used_its_whole_reach():
    plan = dac.memory_schedules(dac.memory_trackers(), 1.8)[0]
    label, instant, span, tests, level, start = next(search for search in plan.searches if search[0] == "ones")
    reach = span * (1 - 2.0 ** -tests)
    for moved, flagged in ((reach, True), (-reach, True), (reach - span / 2 ** tests, False)):
        dac.SATURATED.clear()
        time = np.array([0.0, start, instant, plan.at(plan.cycle) + 1e-9])
        estimate = np.array([0.05, 0.05, 0.05 + moved, 0.05 + moved])
        found = dac.search_results({"time": time, f"v(est_{plan.tracker.name})": estimate}, plan)
        assert found["ones"] == pytest.approx(0.05 + moved + level)
        assert (f"{plan.tracker.name}.ones" in dac.SATURATED) == flagged


def test_latch_probes_follow_the_flat_extraction_of_dfe_phase():
    slicer, _, error, _ = dac.delay_trackers()
    assert slicer.latch_outputs() == [("v(xp.xsap.rp)", "v(xp.xsap.rn)"), ("v(xp.xsan.rp)", "v(xp.xsan.rn)")]
    assert slicer.latch_outputs(flat=True) == [("v(xp.xsap_rp)", "v(xp.xsap_rn)"), ("v(xp.xsan_rp)", "v(xp.xsan_rn)")]
    assert error.latch_outputs(flat=True) == [("v(xea.xsa.rp)", "v(xea.xsa.rn)")]
    assert slicer.buffer_outputs(flat=True) == [("v(xp.xsap_rpb)", "v(xp.xsap_rnb)"),
                                                ("v(xp.xsan_rpb)", "v(xp.xsan_rnb)")]
    assert slicer.buffer_outputs() == [("v(xp.xsap.rpb)", "v(xp.xsap.rnb)"), ("v(xp.xsan.rpb)", "v(xp.xsan.rnb)")]
    assert error.buffer_outputs() == [("v(xea.xsa.rpb)", "v(xea.xsa.rnb)")]


@pytest.mark.parametrize("flat", [True, False])
def test_delay_deck_probes_the_cells_it_is_given(tmp_path, flat):
    cells = ".subckt dfe_phase inp inn\n.ends\n"
    if not flat:
        cells += ".subckt dfe_strongarm inp inn\n.ends\n"
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    corner = spice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)
    _, probes = dac.deck(corner, dac.delay_schedules(dac.delay_trackers()), 40e-9, loads=True)
    assert ("v(xp.xsap_rp)" in probes) == flat
    assert ("v(xp.xsap.rp)" in probes) == (not flat)
    assert "v(xea.xsa.rn)" in probes
    assert ("v(xn.xsan_rnb)" in probes) == flat
    assert "v(xeb.xsa.rpb)" in probes


def test_delay_deck_without_dfe_phase_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt err_slicer a\n.ends\n")
    corner = spice.Corner("tt", 1.8, tmp_path / "header.spice", netlist, tmp_path)
    with pytest.raises(spice.SpiceError, match="no dfe_phase"):
        dac.deck(corner, dac.delay_schedules(dac.delay_trackers()), 40e-9, loads=True)
