import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("idle", ROOT / "benches" / "idle.py")
idle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(idle)

CASES = ROOT / "tests" / "cases"


# wake wait from the rtl

def test_wake_wait_of_the_sequencer():
    assert idle.wake_wait_ns((ROOT / "rtl" / "rx_sequencer.sv").read_text()) == pytest.approx(160 * 8.0)


def test_wake_wait_follows_the_parameter():
    source = "module m #(\n    parameter int POWERUP_WAIT_CLOCKS = 99,\n    parameter int WAKE_WAIT_CLOCKS = 40\n) ();"
    assert idle.wake_wait_ns(source) == pytest.approx(320.0)


@pytest.mark.parametrize("name", ["sequencer_wake_wait_missing.sv", "sequencer_wake_wait_garbled.sv",
                                  "sequencer_wake_wait_twice.sv"])
def test_wake_wait_must_be_readable(name):
    with pytest.raises(idle.IdleError):
        idle.wake_wait_ns((CASES / name).read_text())


# power over a window

def test_average_power_of_a_clocked_current():
    # 100 uA of bias and 1 mA pulses of 100 ps once a nanosecond: 200 uA on average
    t = np.arange(0, 60e-9 + 1e-13, 5e-12)
    current = np.full_like(t, 100e-6)
    current[(t % 1e-9) < 100e-12] += 1e-3
    power = idle.average_power(t, current, 1.8, 10e-9, 58e-9)
    assert power == pytest.approx(1.8 * 200e-6, rel=0.01)


def test_average_power_takes_only_its_window():
    t = np.linspace(0, 100e-9, 10001)
    current = np.where(t < 50e-9, 2e-3, 100e-6)
    assert idle.average_power(t, current, 1.8, 52e-9, 100e-9) == pytest.approx(180e-6, rel=1e-6)
    assert idle.average_power(t, current, 1.8, 26e-9, 74e-9) == pytest.approx(1.8 * 1.05e-3, rel=1e-3)


def test_average_power_rejects_a_window_off_the_trace():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(idle.IdleError):
        idle.average_power(t, np.ones_like(t), 1.8, 60e-9, 108e-9)
    with pytest.raises(ValueError):
        idle.average_power(t, np.ones_like(t), 1.8, 60e-9, 40e-9)
    with pytest.raises(idle.IdleError):
        idle.average_power(t, np.ones_like(t), 0.0, 10e-9, 40e-9)


def clocked_current(t, start=0.0, bias=100e-6, pulse=1e-3, decay=None):
    """100 uA of bias and 1 mA pulses of 100 ps once a nanosecond, 200 uA on average, plus a decaying part."""
    current = np.full_like(t, bias)
    current[(t % 1e-9) < 100e-12] += pulse
    if decay is not None:
        current += 50e-6 * np.exp(-(t - start) / decay)
    return current


def test_settled_power_is_the_later_window():
    t = np.arange(0, 80e-9 + 1e-13, 5e-12)
    current = np.where(t < 48e-9, 1.0, 1.004) * clocked_current(t)
    power = idle.settled_power(t, current, 1.8, 16e-9, 32e-9, 0.005)
    assert power == pytest.approx(1.8 * 200e-6 * 1.004, rel=1e-3)


def test_settled_power_rejects_a_drifting_current():
    t = np.arange(0, 80e-9 + 1e-13, 5e-12)
    for step in (1.007, 1 / 1.007):
        with pytest.raises(idle.IdleError):
            idle.settled_power(t, np.where(t < 48e-9, 1.0, step) * clocked_current(t), 1.8, 16e-9, 32e-9, 0.005)
    with pytest.raises(idle.IdleError):
        idle.settled_power(t, clocked_current(t, decay=20e-9), 1.8, 16e-9, 32e-9, 0.005)


def test_settled_power_needs_both_windows():
    t = np.arange(0, 80e-9 + 1e-13, 5e-12)
    with pytest.raises(idle.IdleError):
        idle.settled_power(t, clocked_current(t), 1.8, 16e-9, 40e-9, 0.005)
    with pytest.raises(idle.waveform.WaveformError):
        idle.settled_power(t, np.where(t > 60e-9, np.nan, clocked_current(t)), 1.8, 16e-9, 32e-9, 0.005)


def test_stopped_level_finds_either_rail():
    t = np.linspace(0, 80e-9, 8001)
    low = np.where(t < 5e-9, 1.8 * (t % 1e-9 < 0.5e-9), 0.02)
    assert idle.stopped_level(t, low, 8e-9, 1.8) == 0.0
    assert idle.stopped_level(t, 1.8 - low, 8e-9, 1.8) == 1.8


def test_stopped_level_rejects_a_running_clock():
    t = np.linspace(0, 80e-9, 8001)
    running = np.where(t % 1e-9 < 0.5e-9, 1.8, 0.0)
    with pytest.raises(idle.IdleError):
        idle.stopped_level(t, running, 8e-9, 1.8)
    with pytest.raises(idle.IdleError):
        idle.stopped_level(t, np.full_like(t, 0.9), 8e-9, 1.8)
    with pytest.raises(idle.IdleError):
        idle.stopped_level(t, np.where(t > 50e-9, np.nan, 0.0), 8e-9, 1.8)
    with pytest.raises(idle.IdleError):
        idle.stopped_level(t, np.zeros_like(t), 80e-9, 1.8)


def test_holding_current_takes_the_largest_in_both_orders():
    currents = {"xdfea.xsap_qb": 170e-9, "xerra.q": -0.3e-9}
    assert idle.holding_current(currents, 1e-6) == ("xdfea.xsap_qb", pytest.approx(170e-9))
    assert idle.holding_current(dict(reversed(list(currents.items()))), 1e-6) == ("xdfea.xsap_qb",
                                                                                  pytest.approx(170e-9))
    # a negative current counts by its size
    assert idle.holding_current({"a": 1e-9, "b": -2e-9}, 1e-6) == ("b", pytest.approx(2e-9))


def test_a_latch_that_the_source_holds_against_itself_fails():
    # 2 uA is what a keeper drives back against a node held on the wrong rail
    with pytest.raises(idle.IdleError):
        idle.holding_current({"xdfea.xsap_qb": 170e-9, "xerrb.q": 2e-6}, 1e-6)
    with pytest.raises(idle.IdleError):
        idle.holding_current({"xerrb.q": -2e-6}, 1e-6)
    with pytest.raises(ValueError):
        idle.holding_current({"xerrb.q": float("nan")}, 1e-6)
    with pytest.raises(ValueError):
        idle.holding_current({}, 1e-6)


def test_latch_pairs_follow_the_netlist():
    extracted = idle.latch_pairs("xlane", True)
    schematic = idle.latch_pairs("xlane", False)
    assert len(extracted) == len(schematic) == 6
    assert ("xlane.xdfeb.xsan_ql", "xlane.xdfeb.xsan_qb") in extracted
    assert ("xlane.xdfeb.xsan.ql", "xlane.xdfeb.xsan.qb") in schematic
    assert ("xlane.xerra.q", "xlane.xerra.xsa.qb") in extracted


# settling

def test_period_means_remove_the_clock_ripple():
    t = np.linspace(0, 20e-9, 40001)
    v = 1.0 + 0.2 * np.sin(2 * np.pi * t / 1e-9) + 0.01 * t / 1e-9
    ends, means = idle.period_means(t, v, 2e-9, 12e-9, 1e-9)
    assert ends == pytest.approx(2e-9 + 1e-9 * np.arange(1, 11))
    assert means == pytest.approx(1.0 + 0.01 * (ends / 1e-9 - 0.5), abs=1e-5)
    with pytest.raises(idle.IdleError):
        idle.period_means(t, v, 2e-9, 2.5e-9, 1e-9)


def exponential(tau, start=50e-9, stop=400e-9, final=10e-6, first=2e-6):
    ends = np.arange(start + 1e-9, stop + 1e-13, 1e-9)
    return ends, final + (first - final) * np.exp(-(ends - start) / tau)


def test_settle_time_of_an_exponential():
    ends, values = exponential(20e-9)
    # within 50 nA of 10 uA after tau ln(8 uA / 50 nA), rounded up to a period end
    expected = 20e-9 * np.log(8e-6 / 50e-9)
    settle = idle.settle_time(ends, values, 50e-9, 10e-6, 50e-9)
    assert expected <= settle < expected + 1e-9
    doubled = idle.settle_time(*exponential(40e-9), 50e-9, 10e-6, 50e-9)
    assert 2 * expected <= doubled < 2 * expected + 1e-9


def test_settle_time_takes_the_last_excursion_and_its_sign():
    ends = np.arange(1e-9, 300e-9 + 1e-13, 1e-9)
    values = np.zeros_like(ends)
    values[(ends > 20e-9) & (ends < 30e-9)] = 3.0
    values[(ends > 80e-9) & (ends <= 90e-9)] = -0.6
    assert idle.settle_time(ends, values, 0.0, 0.0, 0.5) == pytest.approx(91e-9)
    values[(ends > 80e-9) & (ends <= 90e-9)] = 0.4
    assert idle.settle_time(ends, values, 0.0, 0.0, 0.5) == pytest.approx(30e-9)
    assert idle.settle_time(ends, values, 10e-9, 0.0, 0.5) == pytest.approx(20e-9)
    assert idle.settle_time(ends, np.zeros_like(ends), 0.0, 0.0, 0.5) == 0.0


def test_unsettled_line_fails():
    ends, values = exponential(200e-9)
    with pytest.raises(idle.IdleError):
        idle.settle_time(ends, values, 50e-9, values[-1], 50e-9)
    with pytest.raises(idle.IdleError):
        idle.settle_time(ends, np.where(ends > 390e-9, np.nan, 1.0), 50e-9, 1.0, 0.1)
    with pytest.raises(idle.IdleError):
        idle.settle_time(ends[:1], values[:1], 50e-9, 1.0, 0.1)


def test_final_value_is_the_mean_of_the_last_span():
    ends = np.arange(1e-9, 100e-9 + 1e-13, 1e-9)
    values = np.where(ends > 80e-9, 2.0 + 0.1 * (-1) ** np.arange(ends.size), 0.0)
    assert idle.final_value(ends, values) == pytest.approx(2.0, abs=1e-12)


def test_overshoot_past_the_final_value():
    ends = np.arange(1e-9, 200e-9 + 1e-13, 1e-9)
    rising = np.clip(ends / 20e-9, 0, 1) * 100 + 14 * np.exp(-((ends - 30e-9) / 5e-9) ** 2)
    assert idle.overshoot(ends, rising, 0.0, 100.0) == pytest.approx(14.0, abs=0.5)
    # a falling line overshoots downwards
    assert idle.overshoot(ends, 100 - rising, 0.0, 0.0) == pytest.approx(14.0, abs=0.5)
    # the start lies below final, so a dip below the start is no overshoot
    dipping = np.clip(ends / 20e-9, 0, 1) * 100 - 30 * ((ends > 2e-9) & (ends < 5e-9))
    assert idle.overshoot(ends, dipping, 0.0, 100.0) == 0.0
    assert idle.overshoot(ends, 50 * np.ones_like(ends), 0.0, 100.0) == 0.0
    with pytest.raises(idle.IdleError):
        idle.overshoot(ends, rising, 199.5e-9, 100.0)


def test_worst_settling_in_both_orders():
    assert idle.worst_settling({"ib_dac_long": 40.0, "tail_tb_short": 150.0}) == ("tail_tb_short", 150.0)
    assert idle.worst_settling({"tail_tb_short": 150.0, "ib_dac_long": 40.0}) == ("tail_tb_short", 150.0)
    with pytest.raises(ValueError):
        idle.worst_settling({})


# netlist

def lane_instances():
    lane_text = (ROOT / "analog" / "rx_lane.spice").read_text().replace("\n+", " ")
    return {line.split()[0].lower(): line.split() for line in lane_text.splitlines()
            if line.lower().startswith("x")}


def test_metered_lane_meters_every_instance():
    text, meters, ports = idle.metered_lane()
    instances = lane_instances()
    assert sorted(meters) == sorted(instances)
    assert " ".join(ports) == idle.lane.lane_ports()
    for name in meters:
        assert f"vsup_{name} vdd vdd_{name} 0" in text
        (line,) = [line for line in text.splitlines() if line.lower().startswith(name + " ")]
        assert line.split()[-3:-1] == [f"vdd_{name}", "vss"]


def test_lane_parts_split_the_lane_on_the_stopped_clocks():
    clocked, clocked_meters, clocked_ports = idle.lane_part(idle.CLOCKED, "rx_lane_clocked")
    static, static_meters, static_ports = idle.lane_part(idle.static_instances(), "rx_lane_static")
    assert sorted(clocked_meters + static_meters) == sorted(lane_instances())
    assert not set(clocked_meters) & set(static_meters)
    for ports in (clocked_ports, static_ports):
        assert set(idle.STOPPED_CLOCKS) <= set(ports)
    # wire loads stay with the part whose nets they load
    assert "cw_ib_dac ib_dac vss 50f" in static and "cw_ib_dac" not in clocked
    assert "cw_ctlep ctlep vss 20f" in static and "cw_ctlep" not in clocked
    for load in ("cw_cka cka vss 50f", "cw_ck500 ck500 vss 50f"):
        assert load in clocked and load in static


def test_a_part_that_cuts_other_nets_fails():
    with pytest.raises(idle.IdleError):
        idle.lane_part(("xbufa", "xbufb"), "rx_lane_buffers")
    with pytest.raises(idle.IdleError):
        idle.metered_lane(("xbufa", "xnone"), "rx_lane_none")


# wake deck clocks

class Corner:
    vdd = 1.8


def clock_points(line):
    numbers = [float(value) for value in line.split("pwl(time,", 1)[1].rstrip(")").replace("\n+", " ").split(",")]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_held_clocks_without_a_hold_are_the_lane_clocks():
    assert idle.held_clock_lines(Corner, 40e-9, []) == idle.lane.clock_lines(Corner, behavioural_until=40e-9)


def test_held_clocks_stop_inside_the_hold_only():
    lines = idle.held_clock_lines(Corner, 60e-9, [(20e-9, 40e-9)])
    times, ck0 = clock_points(lines[0])
    _, ck180 = clock_points(lines[2])
    rises = idle.measure.crossings(times, ck0, 0.9, rising=True)
    assert not np.any((rises > 20e-9) & (rises < 40e-9))
    assert np.count_nonzero(rises < 20e-9) == 20 and np.count_nonzero(rises > 40e-9) == 20
    # ck0 rests low and ck180 high through the hold
    inside = (times > 20e-9) & (times < 40e-9)
    assert np.all(ck0[inside] == 0.0) and np.all(ck180[inside] == 1.8)
    assert ck0 + ck180 == pytest.approx(np.full_like(ck0, 1.8))
