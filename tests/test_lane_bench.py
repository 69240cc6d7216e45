import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import prbs  # noqa: E402


def test_bus_bits_unsigned_and_twos_complement():
    assert lane.bus_bits(40, 7) == [0, 0, 0, 1, 0, 1, 0]
    assert lane.bus_bits(-1, 7, signed=True) == [1] * 7
    assert lane.bus_bits(-64, 7, signed=True) == [0, 0, 0, 0, 0, 0, 1]
    assert lane.bus_bits(63, 7, signed=True) == [1, 1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("value, width, signed", [(128, 7, False), (-1, 7, False), (64, 7, True), (-65, 7, True)])
def test_bus_bits_out_of_range_fails(value, width, signed):
    with pytest.raises(lane.LaneError):
        lane.bus_bits(value, width, signed)


def test_lane_levels_set_every_code_bit():
    levels = lane.lane_levels(lane.Codes(h1=5, dlev=130, offsets=(-2, 0, 0, 0, 0, 3)), force=1)
    assert [levels[f"h1_{bit}"] for bit in range(7)] == [1, 0, 1, 0, 0, 0, 0]
    assert [levels[f"dlev_{bit}"] for bit in range(8)] == [0, 1, 0, 0, 0, 0, 0, 1]
    assert [levels[f"offp_a_{bit}"] for bit in range(7)] == [0, 1, 1, 1, 1, 1, 1]
    assert [levels[f"off_eb_{bit}"] for bit in range(7)] == [1, 1, 0, 0, 0, 0, 0]
    assert levels["force"] == 1 and levels["pick"] == 0 and levels["pd"] == 0


def test_behavioural_clocks_follow_the_pulse_sources():
    corner = lane.spice.Corner("tt", 1.8, Path("h"), Path("n"), Path("."))
    pulses = lane.clock_lines(corner)
    assert pulses[0].startswith("vck0 ck0_src 0 pulse(") and pulses[2].startswith("vck180 ck180_src 0 pulse(")
    stop = 20e-9
    lines = lane.clock_lines(corner, behavioural_until=stop)
    assert lines[1] == pulses[1] and lines[3] == pulses[3]
    waves = []
    for line in (lines[0], lines[2]):
        numbers = line.split("pwl(time,", 1)[1].replace("+", " ").replace(",", " ").replace(")", " ").split()
        waves.append(np.array(numbers, dtype=float).reshape(-1, 2).T)
    ramp = lane.CLOCK_EDGE / 0.8
    time = np.arange(0.0, stop, 1e-12)
    phase = (time - lane.UI) % lane.CLOCK_PERIOD
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - lane.CLOCK_PERIOD / 2) / ramp, 0, 1)
    expected = np.where(time < lane.UI, 0.0, 1.8 * (rising - falling))
    assert waves[0][0][-1] >= stop
    assert np.interp(time, *waves[0]) == pytest.approx(expected, abs=1e-9)
    assert np.interp(time, *waves[1]) == pytest.approx(1.8 - expected, abs=1e-9)


def test_ramp_threshold_finds_the_first_change():
    inputs = np.linspace(-0.04, 0.04, 81)
    decisions = inputs > 0.0105
    assert lane.ramp_threshold(inputs, decisions) == pytest.approx(0.0105, abs=0.0006)


def test_ramp_threshold_of_a_falling_or_stuck_slicer_fails():
    inputs = np.linspace(-0.04, 0.04, 81)
    with pytest.raises(lane.LaneError):
        lane.ramp_threshold(inputs, inputs < 0.01)
    with pytest.raises(lane.LaneError):
        lane.ramp_threshold(inputs, np.ones(81, dtype=bool))
    with pytest.raises(lane.LaneError):
        lane.ramp_threshold(inputs, (np.arange(81) % 2).astype(bool))


def test_buffer_delay_is_the_rising_edge_lag():
    time = np.arange(0, 10e-9, 1e-12)
    ck0 = 1.8 * ((time % 1e-9) < 0.5e-9)
    delayed = 1.8 * (((time - 180e-12) % 1e-9) < 0.5e-9) * (time >= 180e-12)
    assert lane.buffer_delay(time, ck0, delayed, 1.8) == pytest.approx(180e-12, abs=2e-12)
    assert lane.buffer_delay(time, ck0, 1.8 - delayed, 1.8) == pytest.approx(680e-12, abs=2e-12)


def test_error_slicer_check_counts_clear_mismatches_only():
    levels = np.array([0.30, 0.05, 0.26, 0.02, 0.10, 0.11])
    h1, dlev = 0.05, 0.15
    right = np.array([1, 0, 1, 0, 0, 0])
    assert lane.error_slicer_check(levels, right, True, h1, dlev, margin=0.015) == (0, 5)
    wrong = right.copy()
    wrong[0] = 0
    wrong[3] = 1
    assert lane.error_slicer_check(levels, wrong, True, h1, dlev, margin=0.015) == (2, 5)
    assert lane.error_slicer_check(levels, wrong, True, h1, dlev, margin=0.07) == (2, 3)


def test_error_slicer_check_sees_a_swapped_hsign():
    # with h1 added on the wrong phase, many decisions between dlev - h1 and dlev + h1 disagree
    rng = np.random.default_rng(3)
    levels = rng.uniform(0.0, 0.3, 200)
    h1, dlev = 0.1, 0.15
    phase_a = (np.arange(200) % 2) == 0
    swapped = np.where(phase_a, levels > dlev - h1, levels > dlev + h1)
    mismatches, judged = lane.error_slicer_check(levels, swapped, True, h1, dlev)
    assert judged > 100 and mismatches > 80
    intended = np.where(phase_a, levels > dlev + h1, levels > dlev - h1)
    assert lane.error_slicer_check(levels, intended, True, h1, dlev) == (0, judged)


def synthetic_pulses(response, elapsed):
    quiet = np.zeros_like(elapsed)
    return lane.Pulses(elapsed, response, (quiet, quiet), 0.0, 0.0)


def test_lock_of_a_symmetric_pulse_is_its_peak():
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    peak = 4.5e-9
    response = 0.25 * np.exp(-((elapsed - peak) / 300e-12) ** 2)
    lock = lane.lock_offset(synthetic_pulses(response, elapsed), 7.3e-9, peak)
    assert lock.offset == pytest.approx(peak, abs=2e-12)
    assert lock.points == 1
    assert lock.early + lock.late > 100


def test_a_tail_moves_the_lock_the_way_the_mirrored_tail_moves_it_back():
    # a tail after the peak slows every transition, so the balance falls after the peak, and the same
    # tail mirrored ahead of the peak moves it as far the other way
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    peak = 6e-9
    tail = 0.06 * np.exp(-np.abs(elapsed - peak) / 800e-12) * (1 - np.exp(-np.abs(elapsed - peak) / 100e-12))
    main = 0.25 * np.exp(-((elapsed - peak) / 300e-12) ** 2)
    late = lane.lock_offset(synthetic_pulses(main + np.where(elapsed > peak, tail, 0.0), elapsed), 7.3e-9, peak)
    early = lane.lock_offset(synthetic_pulses(main + np.where(elapsed < peak, tail, 0.0), elapsed), 7.3e-9, peak)
    assert 5e-12 < late.offset - peak < 100e-12
    assert early.offset - peak == pytest.approx(peak - late.offset, abs=4e-12)


def test_lane_launch_keeps_the_victim_within_a_ui_of_the_data_start():
    for offset in (4.2e-9, 4.45e-9, 4.71e-9):
        launch = lane.lane_launch(7.3e-9, offset)
        assert lane.DATA_START <= launch < lane.DATA_START + lane.UI
        assert (7.3e-9 - launch - offset) / lane.UI == pytest.approx(round((7.3e-9 - launch - offset) / lane.UI))


def test_cursors_at_a_phase_read_h0_to_h3_and_the_pattern_eyes():
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    response = np.interp(elapsed, [0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9], [0.0, 0.2, 0.05, 0.02, 0.01, 0.0])
    found = lane.cursors_at(elapsed, response, 1e-9, prbs.prbs7(127))
    assert [found[name] for name in ("h0", "h1", "h2", "h3")] == pytest.approx([0.2, 0.05, 0.02, 0.01])
    assert found["cancelled"] == pytest.approx(2 * (0.2 - 0.03))
    assert found["plain"] == pytest.approx(2 * (0.2 - 0.08))


def test_printed_reads_one_ngspice_print_line():
    log = "Note: no error\nonoise_total = 1.787333e-03\nbus_offset_cal = -2.5e-04\n"
    assert lane.printed(log, "onoise_total") == pytest.approx(1.787333e-3)
    assert lane.printed(log, "bus_offset_cal") == pytest.approx(-2.5e-4)


@pytest.mark.parametrize("log", ["", "onoise_total = 1e-3\nonoise_total = 2e-3\n", "onoise_total = nan\n",
                                 "onoise_total = volts\n"])
def test_printed_missing_repeated_or_garbled_fails(log):
    with pytest.raises(lane.LaneError):
        lane.printed(log, "onoise_total")


def test_code_schedule_changes_codes_between_windows():
    lines = lane.code_schedule("p_h1", 7, False, [0, 30, 5], 1.8)
    sources = [line for line in lines if line.startswith("vset_")]
    assert len(sources) == 7
    text = "\n".join(lines)
    # bit 1 is set in 30 only, bit 0 in 5 only
    bit1 = text.split("vset_p_h1_1 ")[1].split("rset_")[0]
    bit0 = text.split("vset_p_h1_0 ")[1].split("rset_")[0]
    switch1 = lane.window_start(1) - lane.DAC_GAP * lane.CLOCK_PERIOD / 2
    assert f"{switch1 + 50e-12:.12g} 1.8" in bit1
    assert bit0.count(" 1.8") == 1
    with pytest.raises(lane.LaneError):
        lane.code_schedule("p_off", 7, True, [0, 64], 1.8)


def test_codes_come_from_the_logic_trained_on_the_parameter_set(tmp_path):
    class Corner:
        folder = tmp_path

    (tmp_path / "params.json").write_text((ROOT / "verif" / "params_tt.json").read_text())
    codes, cpu = lane.decide_codes(Corner())
    parameters = json.loads((tmp_path / "params.json").read_text())
    h0, h1 = parameters["cursors_mv"][1], parameters["cursors_mv"][2]
    steps = parameters["dac_mv_per_code"]
    assert abs(codes.h1 * steps["err_h1"] - h1) <= steps["err_h1"]
    assert abs(codes.dlev * steps["dlev"] - h0) <= 2 * steps["dlev"]
    assert len(codes.offsets) == 6 and cpu > 0


def test_codes_fail_without_a_parameter_set(tmp_path):
    class Corner:
        folder = tmp_path

    with pytest.raises(lane.LaneError):
        lane.decide_codes(Corner())


def test_parameter_set_samples_the_cursors_at_the_sampling_phase():
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    victim = np.interp(elapsed, [4e-9, 4.5e-9, 5e-9, 5.5e-9], [0.0, 0.2, 0.05, 0.0], left=0.0, right=0.0)
    aggressor = np.interp(elapsed, [6e-9, 6.5e-9, 7e-9], [0.0, 0.01, 0.0], left=0.0, right=0.0)
    pulses = lane.Pulses(elapsed, victim, (aggressor, -2 * aggressor), 1.8e-10, 1.0)
    dac = lane.DacCurves(3e-3, 3e-3, 2.5e-3, 3.5e-3, 2e-3, 1e-3, 4e-3,
                         {"p": [0.009, 0, 0, 0], "n": [0.008, 0, 0, 0], "e": [0.010, 0, 0, 0]}, 1.0)
    frontend = lane.FrontEnd(1.8e-3, 1e-3, 1.0)

    class Corner:
        name = "tt"

    parameters = lane.lane_parameters(Corner(), "test", pulses, dac, frontend, 4.5e-9, 20)
    assert parameters["cursors_mv"][:4] == pytest.approx([0.0, 200.0, 50.0, 0.0], abs=1e-9)
    assert max(parameters["aggressor_cursors_mv"][0]) == pytest.approx(10.0, abs=1e-9)
    assert min(parameters["aggressor_cursors_mv"][1]) == pytest.approx(-20.0, abs=1e-9)
    assert len(parameters["aggressor_cursors_mv"][0]) <= 5
    assert parameters["dac_mv_per_code"]["offset"] == pytest.approx(1.5)
    assert parameters["slicer_offsets_mv"] == pytest.approx(
        {"pa": 8.0, "na": 7.0, "ea": 9.0, "pb": 8.0, "nb": 7.0, "eb": 9.0})
    assert parameters["noise_rms_mv"] == pytest.approx(1.8)


def synthetic_dac_waves(thresholds, slicer="p", inverted=False):
    period = lane.CLOCK_PERIOD
    stop = lane.window_start(len(lane.DAC_WINDOWS)) + period
    time = np.arange(0, stop, 10e-12)
    points = []
    for index, window in enumerate(lane.DAC_WINDOWS):
        begin = lane.window_start(index)
        points += [(begin, window.ramp[0]), (begin + window.cycles * period, window.ramp[1])]
    points = [(0.0, points[0][1])] + points
    differential = np.interp(time, [t for t, _ in points], [v for _, v in points])
    if inverted:
        differential = -differential
    clock = 1.8 * (((time - 0.6e-9) % period) < period / 2) * (time > 0.6e-9)
    edges = 0.6e-9 + np.arange(int(stop / period)) * period
    starts = [lane.window_start(i) for i in range(1, len(lane.DAC_WINDOWS))]
    window_of = np.clip(np.searchsorted(starts, edges, side="right"), 0, len(lane.DAC_WINDOWS) - 1)
    decided = np.interp(edges, time, differential) > np.array(thresholds)[window_of]
    latest = np.searchsorted(edges + 0.3e-9, time, side="right") - 1
    decision = np.where(latest >= 0, 1.8 * decided[np.clip(latest, 0, None)], 0.0)
    return {"time": time, f"v({slicer}_inp)": 1.0 + differential / 2, f"v({slicer}_inn)": 1.0 - differential / 2,
            "v(cka)": clock, f"v(d{slicer})": decision}


def test_dac_windows_follow_one_another():
    starts = [lane.window_start(index) for index in range(len(lane.DAC_WINDOWS) + 1)]
    assert starts[0] == lane.DAC_START
    for index, window in enumerate(lane.DAC_WINDOWS):
        assert starts[index + 1] - starts[index] == pytest.approx((window.cycles + lane.DAC_GAP) * lane.CLOCK_PERIOD)
        assert window.ramp[0] < window.ramp[1]


def test_slicer_thresholds_read_each_window():
    thresholds = [0.004, 0.14, 0.135, 0.0]
    waves = synthetic_dac_waves(thresholds)
    read = lane.slicer_thresholds(waves, "p", "v(cka)", 1.8)
    assert sorted(read) == [0, 1, 2]
    for index in read:
        window = lane.DAC_WINDOWS[index]
        step = (window.ramp[1] - window.ramp[0]) / window.cycles
        assert read[index] == pytest.approx(thresholds[index], abs=step)


def test_slicer_thresholds_of_an_inverted_ramp_keep_their_sign():
    thresholds = [0.0005, -0.14, -0.125, 0.0]
    waves = synthetic_dac_waves(thresholds, slicer="n", inverted=True)
    read = lane.slicer_thresholds(waves, "n", "v(cka)", 1.8)
    for index in read:
        window = lane.DAC_WINDOWS[index]
        step = (window.ramp[1] - window.ramp[0]) / window.cycles
        assert read[index] == pytest.approx(thresholds[index], abs=step)


def test_slicer_thresholds_of_a_stuck_slicer_fail():
    waves = synthetic_dac_waves([0.004, 0.14, 0.135, 0.0])
    waves["v(dp)"] = np.zeros_like(waves["time"])
    with pytest.raises(lane.LaneError, match="slicer P, window 0"):
        lane.slicer_thresholds(waves, "p", "v(cka)", 1.8)


def test_residue_is_the_rms_outside_the_summed_span():
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    doublet = np.interp(elapsed, [4e-9, 4.25e-9, 4.75e-9, 5e-9], [0.0, 0.01, -0.01, 0.0], left=0.0, right=0.0)
    alternating = 2e-4 * np.where((elapsed // lane.UI) % 2 == 0, 1.0, -1.0)
    assert lane.residue(elapsed, doublet) == pytest.approx(0.0, abs=1e-12)
    assert lane.residue(elapsed, doublet + alternating) == pytest.approx(2e-4, rel=0.02)
    assert lane.residue(elapsed, doublet + 3 * alternating) == pytest.approx(6e-4, rel=0.02)


def agreement_model(scale=1.0):
    elapsed = np.arange(-2e-9, 18e-9, 5e-12)
    victim = np.interp(elapsed, [4e-9, 4.5e-9, 5e-9, 5.5e-9, 6e-9], [0.0, 0.2, 0.1, 0.02, 0.0], left=0.0, right=0.0)
    aggressor = np.interp(elapsed, [4e-9, 4.25e-9, 4.5e-9], [0.0, 0.01, 0.0], left=0.0, right=0.0)

    class Model:
        pulses = lane.Pulses(elapsed, scale * victim, (scale * aggressor, -scale * aggressor), 1.8e-10, 1.0)

    return Model()


def test_model_agreement_superposes_the_run_sequences():
    bits = prbs.prbs7(lane.SENT_BITS, lane.VICTIM_SEED)
    launch = lane.DATA_START + 0.1e-9
    first = 40
    compared = bits[first:first + 254]
    t_first = launch + first * lane.UI + 4.5e-9
    # at the peak h0 = 0.2 and h1 = 0.1 is fitted out; h2 = 0.02 and the aggressors stay in the eye
    height, error = lane.model_agreement(agreement_model(), launch, compared, t_first, 0.3)
    assert 0.4 - 2 * (0.02 + 0.02) - 0.005 < height < 0.4 - 2 * 0.02 + 0.005
    assert error == pytest.approx(100 * abs(height - 0.3) / 0.3)
    doubled, _ = lane.model_agreement(agreement_model(2.0), launch, compared, t_first, 0.3)
    assert doubled == pytest.approx(2 * height, rel=1e-6)
    late, _ = lane.model_agreement(agreement_model(), launch, compared, t_first + lane.UI / 2, 0.3)
    assert late < height - 0.05


def test_aperture_sweep_crosses_zero_at_the_stepped_delays():
    crossings, rising = lane.aperture_crossings(200e-12)
    assert rising[0] and not rising[1] and len(crossings) == len(rising)
    delays = crossings - lane.first_clock_edge() - 200e-12
    steps = np.round(delays / lane.CLOCK_PERIOD) * lane.CLOCK_PERIOD
    assert delays[0] - steps[0] == pytest.approx(lane.APERTURE_SPAN[0])
    assert delays[-1] - steps[-1] == pytest.approx(lane.APERTURE_SPAN[1])
    points = np.array(lane.aperture_points(crossings, rising, 1.0, 1)).T
    differential = 2 * (np.interp(crossings, *points) - 1.0)
    assert differential == pytest.approx(0.0, abs=1e-9)
    after = 2 * (np.interp(crossings + lane.APERTURE_RAMP / 2, *points) - 1.0)
    assert after == pytest.approx(np.where(rising, 1, -1) * lane.APERTURE_SWING / 2)


def test_sampling_instant_is_where_late_crossings_stop_counting():
    delays = np.repeat(np.arange(0, 101, 5) * 1e-12, 2)
    rising = np.tile([True, False], 21)
    early = delays < 47e-12
    decisions = np.where(rising, early, ~early)
    assert lane.sampling_instant(delays, rising, decisions) == pytest.approx(47.5e-12)
    offset = np.where(rising, delays < 52e-12, ~(delays < 42e-12))
    assert lane.sampling_instant(delays, rising, offset) == pytest.approx(47.5e-12)


def test_sampling_instant_of_a_stuck_or_noisy_slicer_fails():
    delays = np.repeat(np.arange(0, 101, 5) * 1e-12, 2)
    rising = np.tile([True, False], 21)
    with pytest.raises(lane.LaneError):
        lane.sampling_instant(delays, rising, np.ones(42, dtype=bool))
    noisy = np.where(rising, delays < 47e-12, ~(delays < 47e-12))
    noisy[10] = ~noisy[10]
    with pytest.raises(lane.LaneError):
        lane.sampling_instant(delays, rising, noisy)


def test_decision_edges_follow_each_phase_clock():
    time = np.arange(0, 40e-9, 1e-12)
    first = 10.2e-9
    ramp = 60e-12

    def clock(start):
        phase = (time - start) % lane.CLOCK_PERIOD
        return 1.8 * np.clip(np.minimum(phase, lane.CLOCK_PERIOD / 2 - phase + ramp) / ramp, 0, 1)

    # clock B rises 12 ps later than the bench expects, clock A on time
    waves = {"v(xlane.cka)": clock(first - ramp / 2), "v(xlane.ckb)": clock(first + lane.UI + 12e-12 - ramp / 2)}
    edges, lags = lane.decision_edges(time, waves, 1.8, first, 20)
    assert lags[0] == pytest.approx(0.0, abs=1e-12) and lags[1] == pytest.approx(12e-12, abs=1e-12)
    assert edges[1] - edges[0] == pytest.approx(lane.UI + 12e-12, abs=1e-12)
    with pytest.raises(lane.LaneError):
        lane.decision_edges(time, waves, 1.8, first + lane.UI / 2, 20)


@pytest.fixture
def rate_restored():
    yield
    lane.use_rate(2e9)


def test_default_rate_keeps_the_2g_times():
    times = lane.rate_times(2e9)
    assert lane.RATE == 2e9
    for name, value in times.items():
        assert getattr(lane, name) == value
    assert (times["UI"], times["CLOCK_PERIOD"], times["WORD_PERIOD"]) == (500e-12, 1000e-12, 4000e-12)
    assert times["DAC_START"] == times["APERTURE_START"] == 24 * times["CLOCK_PERIOD"]
    assert times["DAC_GAP"] == 4 and times["DECISION_READ"] == 1.25e-9


def test_times_at_2g5():
    times = lane.rate_times(2.5e9)
    assert times["UI"] == pytest.approx(400e-12, abs=1e-18)
    assert times["CLOCK_PERIOD"] == pytest.approx(800e-12, abs=1e-18)
    assert times["WORD_PERIOD"] == pytest.approx(3200e-12, abs=1e-18)
    assert times["DAC_START"] == pytest.approx(24e-9, abs=1e-18)
    assert times["DAC_GAP"] == 6
    assert times["DECISION_READ"] == pytest.approx(1000e-12, abs=1e-18)


@pytest.mark.parametrize("rate", [1.5e9, 2e9, 2.2e9, 2.5e9, 3e9])
def test_settling_times_hold_at_any_rate(rate):
    times = lane.rate_times(rate)
    period = times["CLOCK_PERIOD"]
    assert times["DAC_START"] >= lane.TAIL_SETTLE - 1e-18
    assert times["DAC_START"] / period == pytest.approx(round(times["DAC_START"] / period))
    assert times["DAC_GAP"] % 2 == 0
    assert (times["DAC_GAP"] / 2 + 2) * period >= lane.CODE_SETTLE - 1e-18


def test_rate_with_pulse_windows_off_the_clock_fails():
    with pytest.raises(lane.LaneError):
        lane.rate_times(2.25e9)
    with pytest.raises(lane.LaneError):
        lane.rate_times(0.0)


def test_use_rate_moves_the_deck_times(rate_restored):
    lane.use_rate(2.5e9)
    assert lane.window_start(0) == pytest.approx(24e-9, abs=1e-18)
    assert lane.lane_stop() == pytest.approx(40 * 3.2e-9, abs=1e-18)
    corner = lane.spice.Corner("tt", 1.8, Path("h"), Path("n"), Path("."))
    source = lane.clock_lines(corner)[0]
    assert source.split()[-1] == "8e-10)" and source.split()[5] == "4e-10"
    lane.use_rate(2e9)
    assert lane.window_start(0) == 24 * 1e-9 and lane.lane_stop() == 40 * 4e-9
