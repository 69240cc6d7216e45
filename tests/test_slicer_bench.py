import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import slicer  # noqa: E402

VDD = 1.8


class Model:
    """Thresholds of a straight-line slicer pair: offset, plus h1 with its sign, plus the own offset code."""

    def __init__(self, offsets, steps):
        self.offsets = offsets
        self.steps = steps

    def threshold(self, s, codes):
        own = codes.get(slicer.OFFSET_BUS[s], 0)
        return self.offsets[s] + self.steps[s] * (slicer.H1_SIGN[s] * codes.get("h1", 0) + own)


def run_direct(model, ranges=True):
    """Each stage's tasks fed straight from the model, without a simulator."""
    results = {s: {} for s in slicer.SLICERS}
    for stage in slicer.plan(results, ranges):
        for s, task in stage.tasks.items():
            while not task.finished:
                task.record(int(task.probe() > model.threshold(s, stage.codes)))
    return results


def test_bits_unsigned_and_twos_complement():
    assert slicer.bits(41, 7) == [1, 0, 0, 1, 0, 1, 0]
    assert slicer.bits(-64, 7, signed=True) == [0, 0, 0, 0, 0, 0, 1]
    assert slicer.bits(-1, 7, signed=True) == [1] * 7
    with pytest.raises(slicer.BenchError):
        slicer.bits(128, 7)
    with pytest.raises(slicer.BenchError):
        slicer.bits(64, 7, signed=True)


def test_search_tests_reach_the_resolution():
    assert slicer.tests_for(0.512) == 11
    assert slicer.tests_for(0.128) == 9
    assert slicer.tests_for(0.032) == 7
    assert slicer.tests_for(slicer.TRIMMED_SPAN) == 5
    for span in (slicer.WIDE_SPAN, slicer.ZERO_SPAN, slicer.NEAR_SPAN, slicer.TRIMMED_SPAN):
        assert span / 2 ** slicer.tests_for(span) <= slicer.RESOLUTION


@pytest.mark.parametrize("threshold", [-0.2113, -0.0371, 0.0, 0.0004, 0.1467, 0.2391])
def test_search_finds_a_known_threshold(threshold):
    search = slicer.Search("x", 0.0, slicer.WIDE_SPAN)
    while not search.finished:
        search.record(int(search.probe() > threshold))
    assert search.threshold() == pytest.approx(threshold, abs=slicer.RESOLUTION / 2)


def test_search_centred_on_a_guess():
    search = slicer.Search("x", 0.3, slicer.NEAR_SPAN)
    while not search.finished:
        search.record(int(search.probe() > 0.2617))
    assert search.threshold() == pytest.approx(0.2617, abs=slicer.RESOLUTION / 2)


@pytest.mark.parametrize("threshold", [-0.3, 0.27])
def test_search_beyond_its_range_fails(threshold):
    search = slicer.Search("x", 0.0, slicer.WIDE_SPAN)
    while not search.finished:
        search.record(int(search.probe() > threshold))
    with pytest.raises(slicer.BenchError):
        search.threshold()


def test_search_with_inverted_decisions_fails():
    search = slicer.Search("x", 0.0, slicer.WIDE_SPAN)
    while not search.finished:
        search.record(int(search.probe() < 0.05))
    with pytest.raises(slicer.BenchError):
        search.threshold()


def test_search_counts_its_tests():
    search = slicer.Search("x", 0.0, slicer.TRIMMED_SPAN)
    with pytest.raises(slicer.BenchError):
        search.threshold()
    while not search.finished:
        search.record(1)
    with pytest.raises(slicer.BenchError):
        search.record(0)


@pytest.mark.parametrize("offset, step", [(-0.1059, 2.45e-3), (0.0403, 2.5e-3), (0.0001, 3.1e-3), (-0.0012, 2.3e-3)])
def test_trim_ends_on_the_last_code_below_zero(offset, step):
    trim = slicer.Trim("p")
    codes = []
    while not trim.finished:
        codes.append(trim.code)
        trim.record(int(0.0 > offset + step * trim.code))
    below = max(code for code in range(-64, 64) if offset + step * code < 0)
    assert codes[0] == 0
    assert trim.code == below
    assert abs(offset + step * trim.code) < step


@pytest.mark.parametrize("offset, end", [(0.2, -64), (-0.2, 63)])
def test_trim_out_of_reach_ends_at_its_range_end(offset, end):
    trim = slicer.Trim("n")
    while not trim.finished:
        trim.record(int(0.0 > offset + 2.4e-3 * trim.code))
    assert trim.code == end


def test_trial_records_into_its_trim():
    trim = slicer.Trim("p")
    trial = slicer.Trial(trim)
    assert trial.probe() == 0.0 and not trial.finished
    trial.record(1)
    assert trial.finished and trim.code == 32
    for _ in range(6):
        trim.record(0)
    assert trim.finished and trim.code == 0
    with pytest.raises(slicer.BenchError):
        trim.record(0)


def test_h1_code_nearest_100_mv():
    assert slicer.h1_code([2.43e-3, 2.47e-3]) == 41
    assert slicer.h1_code([5.0e-3, 5.0e-3]) == 20
    assert slicer.h1_code([0.5e-3, 0.6e-3]) == 127
    assert slicer.h1_code([-2e-3, -2e-3]) == 127
    with pytest.raises(slicer.BenchError):
        slicer.h1_code([math.nan, 2e-3])


def thresholds(s, offset, trimmed, up, down, up_h1, down_h1, h1_range, h1_at=0.1):
    """Thresholds of slicer s from its offsets and the moves of its codes, h1 with the slicer's sign."""
    h1_zero = offset + slicer.H1_SIGN[s] * h1_at
    return dict(zero=offset, trimmed=trimmed, h1_full=offset + slicer.H1_SIGN[s] * h1_range,
                offset_high=offset + up, offset_low=offset - down, h1_zero=h1_zero,
                h1_offset_high=h1_zero + up_h1, h1_offset_low=h1_zero - down_h1)


# each slicer is the worse one for some figures
A = (0.010, -0.0012, 0.150, 0.148, 0.140, 0.145, 0.300)
B = (-0.020, 0.0031, 0.152, 0.149, 0.151, 0.139, 0.290)
P = thresholds("p", *A)
N = thresholds("n", *B)


def test_figures_known_answer():
    found = slicer.figures({"p": P, "n": N}, ranges=True)
    assert found["offset_untrimmed_mv"] == pytest.approx(20.0)
    assert found["offset_trimmed_mv"] == pytest.approx(3.1)
    assert found["trim_range_mv"] == pytest.approx(139.0)
    assert found["h1_range_mv"] == pytest.approx(290.0)
    assert found["offset_untrimmed_mv_p"] == pytest.approx(10.0)
    assert found["trim_range_mv_p"] == pytest.approx(140.0)
    assert found["h1_range_mv_p"] == pytest.approx(300.0)
    assert found["h1_range_mv_n"] == pytest.approx(290.0)


def test_figures_pick_the_worse_slicer_in_both_orders():
    one = slicer.figures({"p": P, "n": N}, ranges=True)
    other = slicer.figures({"p": thresholds("p", *B), "n": thresholds("n", *A)}, ranges=True)
    for name, value in (("offset_untrimmed_mv", 20.0), ("offset_trimmed_mv", 3.1), ("trim_range_mv", 139.0),
                        ("h1_range_mv", 290.0)):
        assert one[name] == pytest.approx(value)
        assert other[name] == pytest.approx(value)


def test_h1_moving_the_wrong_way_gives_a_negative_range():
    wrong = thresholds("n", *B[:-1], -0.290)
    assert slicer.figures({"p": P, "n": wrong}, ranges=True)["h1_range_mv"] == pytest.approx(-290.0)


def test_a_reversed_offset_code_gives_a_negative_range():
    reversed_p = dict(P, offset_high=P["zero"] - 0.150)
    assert slicer.figures({"p": reversed_p, "n": N}, ranges=True)["trim_range_mv"] == pytest.approx(-150.0)


def test_figures_without_ranges_need_only_the_offsets():
    found = slicer.figures({"p": {"zero": 0.004, "trimmed": 0.0011}, "n": {"zero": -0.0035, "trimmed": -0.0019}},
                           ranges=False)
    assert set(found) == {"offset_untrimmed_mv", "offset_trimmed_mv", "offset_untrimmed_mv_p",
                          "offset_untrimmed_mv_n", "offset_trimmed_mv_p", "offset_trimmed_mv_n"}
    assert found["offset_untrimmed_mv"] == pytest.approx(4.0)
    assert found["offset_trimmed_mv"] == pytest.approx(1.9)


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("h1_zero"),
    lambda p: p.update(trimmed=math.nan),
    lambda p: p.update(offset_low="n/a"),
    lambda p: p.update(zero=None),
])
def test_figures_with_a_garbled_threshold_fail(garble):
    broken = dict(P)
    garble(broken)
    with pytest.raises(slicer.BenchError):
        slicer.figures({"p": broken, "n": N}, ranges=True)
    with pytest.raises(slicer.BenchError):
        slicer.figures({"p": broken}, ranges=True)


def test_plan_on_a_straight_line_slicer():
    model = Model({"p": -0.1059, "n": 0.0403}, {"p": 2.45e-3, "n": 2.55e-3})
    results = run_direct(model)
    for s in slicer.SLICERS:
        assert results[s]["zero"] == pytest.approx(model.offsets[s], abs=slicer.RESOLUTION / 2)
        assert results[s]["h1_step"] == pytest.approx(model.steps[s], rel=0.01)
        assert abs(results[s]["trimmed"]) < model.steps[s]
    assert results["p"]["trim_code"] == 43 and results["n"]["trim_code"] == -16
    assert results["h1_code"] == 40
    found = slicer.figures(results, ranges=True)
    assert found["offset_untrimmed_mv"] == pytest.approx(105.9, abs=0.2)
    assert found["trim_range_mv"] == pytest.approx(63 * 2.45, abs=0.3)
    assert found["h1_range_mv"] == pytest.approx(127 * 2.45, abs=0.3)


@pytest.mark.parametrize("bent, other", [("p", "n"), ("n", "p")])
def test_trimmed_offset_beyond_the_near_range_is_searched_again_wide(bent, other):
    class Carry(Model):
        """Code -1 falls 43 mV below code 0 on one slicer, a bent carry of its top bit."""
        def threshold(self, s, codes):
            value = super().threshold(s, codes)
            return value - 0.043 if s == bent and codes.get(slicer.OFFSET_BUS[s], 0) < 0 else value

    model = Carry({bent: 0.0059, other: 0.0291}, {"p": 2.4e-3, "n": 2.4e-3})
    results = run_direct(model, ranges=False)
    assert results[bent]["trim_code"] == -1
    assert results[bent]["trimmed"] == pytest.approx(0.0059 - 0.0024 - 0.043, abs=slicer.RESOLUTION / 2)
    assert abs(results[other]["trimmed"]) < 2.4e-3
    assert slicer.figures(results, ranges=False)["offset_trimmed_mv"] == pytest.approx(39.5, abs=0.15)


def test_plan_without_ranges_stops_after_the_trim():
    results = run_direct(Model({"p": 0.01, "n": -0.01}, {"p": 2.4e-3, "n": 2.4e-3}), ranges=False)
    assert set(results["p"]) == {"zero", "trim_code", "trials_inferred", "trimmed"}


def test_plan_searches_wide_where_a_dac_is_too_bent_for_its_prediction():
    class Bent(Model):
        def threshold(self, s, codes):
            value = super().threshold(s, codes)
            return value - 0.08 if codes.get("offp", 0) == -64 and s == "p" else value

    results = run_direct(Bent({"p": 0.0, "n": 0.0}, {"p": 2.4e-3, "n": 2.4e-3}))
    assert results["p"]["offset_low"] == pytest.approx(-64 * 2.4e-3 - 0.08, abs=slicer.RESOLUTION / 2)
    assert results["n"]["offset_low"] == pytest.approx(-64 * 2.4e-3, abs=slicer.RESOLUTION / 2)


def test_plan_fails_on_a_threshold_beyond_the_wide_span():
    class Bent(Model):
        def threshold(self, s, codes):
            value = super().threshold(s, codes)
            return value - 0.4 if codes.get("offp", 0) == -64 and s == "p" else value

    with pytest.raises(slicer.BenchError):
        run_direct(Bent({"p": 0.0, "n": 0.0}, {"p": 2.4e-3, "n": 2.4e-3}))


class FakeSession:
    """Answers the bench's commands from a straight-line slicer pair, checking the timing of each step.

    A decision of edge k uses the input and codes in force at the source clock edge k, and the
    slicer that pick routes to d on that edge. d can be read only once time has passed the read.
    """

    def __init__(self, model):
        self.model = model
        self.now = 0.0
        self.stop = None
        self.bits = {}
        self.inputs = []
        self.code_history = []
        self.level = {"vinp": 0.64 * VDD, "vinn": 0.64 * VDD}
        self.settled = []

    def codes_at(self, time):
        codes = {}
        for when, name, bit, level in self.code_history:
            if when <= time:
                codes.setdefault(name, [0] * 7)[bit] = level
        values = {}
        for name, levels in codes.items():
            raw = sum(level << bit for bit, level in enumerate(levels))
            values[name] = raw - 128 if slicer.BUSES[name][1] and raw >= 64 else raw
        return values

    def input_at(self, time):
        level = 0.0
        for start, end, value in self.inputs:
            if end <= time:
                level = value
            elif start < time:
                raise AssertionError(f"input still ramping at an edge, {time}")
        return level

    def command(self, *lines):
        for line in lines:
            if line.startswith("stop when time >"):
                self.stop = float(line.split(">")[1])
            elif line.startswith(("tran", "resume")):
                assert self.stop is not None and self.stop > self.now
                self.now, self.stop = self.stop + 1e-12, None
            elif line.startswith("alter vc_"):
                match = re.match(r"alter vc_(\w+)_(\d) dc = (\S+)", line)
                self.code_history.append((self.now, match[1], int(match[2]), int(float(match[3]) > VDD / 2)))
            elif line.startswith("alter @"):
                name = line[7:11]
                values = [float(field) for field in line.split("[", 2)[2].strip(" ]").split()]
                assert values[2] > self.now and values[1] == pytest.approx(self.level[name])
                self.level[name] = values[5]
                if name == "vinn":
                    level = self.level["vinp"] - self.level["vinn"]
                    self.inputs.append((values[2], values[4], level))
            elif line != "delete all":
                raise AssertionError(f"unexpected command {line}")
        return []

    def measure(self, name, text):
        if text.startswith("when v(ck)"):
            return slicer.edge_time(1) + 0.18e-9
        if text.startswith("find v(ck)"):
            return VDD
        read = float(text.split("at=")[1])
        assert read < self.now
        edge = round((read - slicer.READ_DELAY - slicer.FIRST_EDGE) / slicer.PERIOD)
        when = slicer.edge_time(edge)
        s = slicer.slicer_of(edge)
        last = max(change for change, *_ in self.code_history if change <= when)
        before, after = self.codes_at(last - 1e-12), self.codes_at(when)
        codes = sum(abs(after.get(name, 0) - before.get(name, 0)) for name in ("h1", slicer.OFFSET_BUS[s]))
        self.settled.append((when - last, codes * slicer.CODE_STEP, self.input_at(when)))
        return VDD if self.input_at(when) > self.model.threshold(s, self.codes_at(when)) else 0.0


class Carry(Model):
    """Offset code -1 of slicer N lies 43 mV below code 0, so its trimmed search runs twice."""

    def threshold(self, s, codes):
        value = super().threshold(s, codes)
        return value - 0.043 if s == "n" and codes.get("offn", 0) < 0 else value


@pytest.mark.parametrize("model", [Model({"p": 0.0713, "n": -0.0222}, {"p": 2.45e-3, "n": 2.4e-3}),
                                   Carry({"p": -0.0137, "n": 0.0051}, {"p": 2.45e-3, "n": 2.4e-3})])
def test_bench_pipeline_reads_each_decision_of_its_own_edge_and_slicer(model):
    session = FakeSession(model)
    bench = slicer.Bench(session, VDD)
    results = {s: {} for s in slicer.SLICERS}
    bench.run(slicer.plan(results, ranges=True))
    expected = run_direct(model)
    for s in slicer.SLICERS:
        for point in slicer.POINTS + ("trim_code",):
            assert results[s][point] == pytest.approx(expected[s][point], abs=1e-9), (s, point)
    assert bench.buffer_delay() == pytest.approx(0.18e-9)
    assert 200 < bench.edges_used < 300


def test_bench_settles_after_each_code_change():
    session = FakeSession(Model({"p": 0.0213, "n": -0.0174}, {"p": 2.4e-3, "n": 2.4e-3}))
    slicer.Bench(session, VDD).run(slicer.plan({s: {} for s in slicer.SLICERS}, ranges=True))
    residuals = [move * math.exp(-settled / slicer.LINE_TIME_CONSTANT) for settled, move, _ in session.settled]
    assert max(residuals) <= slicer.TRIAL_SETTLED
    searched = [move * math.exp(-settled / slicer.LINE_TIME_CONSTANT)
                for settled, move, probe in session.settled if probe != 0.0]
    assert max(searched) <= slicer.SEARCH_SETTLED
    assert max(move for _, move, _ in session.settled) > 0.3


def test_settle_grows_with_the_move():
    assert slicer.settle_edges(0.0, slicer.SEARCH_SETTLED) == 0
    assert slicer.settle_edges(slicer.SEARCH_SETTLED / 2, slicer.SEARCH_SETTLED) == 0
    edges = [slicer.settle_edges(code * slicer.CODE_STEP, slicer.SEARCH_SETTLED) for code in (1, 4, 32, 127)]
    assert edges == sorted(edges) and edges[0] < edges[-1]
    for code in (1, 8, 64, 191):
        move = code * slicer.CODE_STEP
        for settled in (slicer.SEARCH_SETTLED, slicer.TRIAL_SETTLED):
            wait = slicer.settle_edges(move, settled) * slicer.PERIOD + 2 * slicer.PERIOD - slicer.UPDATE_DELAY
            assert move * math.exp(-wait / slicer.LINE_TIME_CONSTANT) <= settled


def test_slow_decision_at_the_threshold_is_kept():
    search = slicer.Search("x", 0.0, slicer.WIDE_SPAN)
    search.record(1, clear=False)
    while not search.finished:
        search.record(int(search.probe() > -0.0001))
    assert search.threshold() == pytest.approx(-0.0001, abs=slicer.RESOLUTION / 2)


def test_slow_decision_away_from_the_threshold_fails():
    search = slicer.Search("x", 0.0, slicer.WIDE_SPAN)
    search.record(1, clear=False)
    while not search.finished:
        search.record(int(search.probe() > -0.0413))
    with pytest.raises(slicer.BenchError):
        search.threshold()


def test_slow_decision_inside_the_metastable_window_is_kept_and_outside_it_fails():
    threshold = 0.1
    for offset, kept in ((0.375e-3, True), (-0.375e-3, True), (0.75e-3, False), (-0.75e-3, False)):
        search = slicer.Search("x", threshold + offset, slicer.WIDE_SPAN)
        search.record(int(search.probe() > threshold), clear=False)
        while not search.finished:
            search.record(int(search.probe() > threshold))
        if kept:
            assert search.threshold() == pytest.approx(threshold, abs=slicer.RESOLUTION / 2)
        else:
            with pytest.raises(slicer.BenchError):
                search.threshold()


def test_every_decision_between_the_rails_fails_the_run():
    class Middle(FakeSession):
        def measure(self, name, text):
            return 0.55 * VDD if "at=" in text else super().measure(name, text)

    bench = slicer.Bench(Middle(Model({"p": 0.03, "n": -0.02}, {"p": 2e-3, "n": 2e-3})), VDD)
    with pytest.raises(slicer.BenchError):
        bench.run(slicer.plan({s: {} for s in slicer.SLICERS}, ranges=False))


def test_clock_buffer_outside_the_timing_window_fails():
    class Slow(FakeSession):
        def measure(self, name, text):
            return slicer.edge_time(1) + 0.4e-9

    with pytest.raises(slicer.BenchError):
        slicer.Bench(Slow(None), VDD).buffer_delay()


def test_trial_outcome_from_the_untrimmed_offset():
    assert slicer.outcome(0.02, -32) == 1
    assert slicer.outcome(0.02, 32) == 0
    assert slicer.outcome(0.02, -8) is None
    assert slicer.outcome(-0.05, 0) == 1
    assert slicer.outcome(0.0, 8) == 0
    assert slicer.outcome(0.0, -2) is None


def full_trim(monkeypatch, model, ranges=False):
    with monkeypatch.context() as patch:
        patch.setattr(slicer, "outcome", lambda offset, code: None)
        return run_direct(model, ranges)


@pytest.mark.parametrize("offsets", [(0.0, 0.0), (0.0421, -0.0093), (-0.0612, 0.0157), (0.0029, -0.1203)])
@pytest.mark.parametrize("steps", [(2.1e-3, 2.2e-3), (2.45e-3, 2.35e-3), (2.6e-3, 2.5e-3)])
def test_inferred_trials_give_the_full_trim(monkeypatch, offsets, steps):
    model = Model(dict(zip(slicer.SLICERS, offsets)), dict(zip(slicer.SLICERS, steps)))
    inferred = run_direct(model, ranges=False)
    full = full_trim(monkeypatch, model)
    for s in slicer.SLICERS:
        assert inferred[s]["trim_code"] == full[s]["trim_code"]
        assert inferred[s]["trimmed"] == pytest.approx(full[s]["trimmed"], abs=1e-9)
        assert full[s]["trials_inferred"] == 0
    assert inferred["p"]["trials_inferred"] + inferred["n"]["trials_inferred"] > 0


def test_a_trim_misled_by_a_bent_code_is_repeated_in_full(monkeypatch):
    class Jump(Model):
        """Codes of slicer P at -16 and below lie 30 mV above the line."""
        def threshold(self, s, codes):
            value = super().threshold(s, codes)
            return value + 0.03 if s == "p" and codes.get("offp", 0) <= -16 else value

    model = Jump({"p": 0.03, "n": -0.011}, {"p": 2.4e-3, "n": 2.4e-3})
    results = run_direct(model, ranges=False)
    full = full_trim(monkeypatch, model)
    assert full["p"]["trim_code"] == -26
    assert results["p"]["trim_code"] == -26 and results["p"]["trials_inferred"] == 0
    assert results["p"]["trimmed"] == pytest.approx(0.03 - 26 * 2.4e-3 + 0.03, abs=slicer.RESOLUTION / 2)
    assert results["n"]["trim_code"] == full["n"]["trim_code"]


def test_clock_that_started_low_fails():
    class Low(FakeSession):
        def measure(self, name, text):
            return 0.0 if text.startswith("find v(ck)") else super().measure(name, text)

    with pytest.raises(slicer.BenchError):
        slicer.Bench(Low(None), VDD).check_clock()
    slicer.Bench(FakeSession(None), VDD).check_clock()


def test_deck_starts_clk_buf_enabled():
    class Corner:
        vdd = 1.8
        header = "header.spice"
        netlist = "cells.spice"

    assert ".ic v(xbuf.slave)=0" in slicer.deck(Corner()).splitlines()
