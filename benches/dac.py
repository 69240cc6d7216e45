#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulation import spice, stimulus, waveform  # noqa: E402
from simulation.measure import crossings  # noqa: E402

PERIOD = 1e-9
CLOCK_EDGE = 50e-12
FIRST_EDGE = 1e-9
RESOLUTION = 5e-12
# at 25 ps the threshold of slicer P at h1 = 127 read 8 mV high against 10 ps and 5 ps, which agreed
STEP = 10e-12
DELAY_STEP = 25e-12
CODE_OHMS = 1000
COMMON_RATIO = 0.64
DESIGN_STEPS = 768
INTEGRATOR_FARADS = 1e-12
# the update window follows the extracted q of dfe_phase, which settles up to about 820 ps after the source
# edge at ss, and ends about 190 ps before the next sampling instant at ff; codes change after it, in the
# settling cycle
UPDATE_START = 0.9e-9
UPDATE_LENGTH = 0.1e-9
PATTERN_CHANGE = 0.75e-9
PATTERN_EDGE = 20e-12
CODE_CHANGE = 1.04e-9
SETTLE_CYCLES = 1
SEARCH_MARGIN = 12e-3
SEARCH_SHARE = 0.1
SEARCH_TESTS = 9
DELAY_TESTS = 5
NEAR_RANGE = 3e-3
NEAR_TESTS = 3
HISTORY_CYCLES = 16
HISTORY_LEVEL = 0.15
FAST_RAMP_CYCLES = 7
FAST_RAMP_SLOPE = 16e-3
SLOW_RAMP_SPAN = 1.25e-3
SLOW_RAMP_SLOPE = 0.25e-3
DELAY_INPUT = 20e-3
DELAY_CYCLES = 6
# the tail bias line tb settles over about 10 ns after the clock starts, and a search run before
# that ended up to 15 mV low at 600 mV on error slicer A (tt)
WARMUP_CYCLES = 8


class BenchError(RuntimeError):
    pass


# searches that ended at the edge of their range; their threshold is a bound, and the figures built
# on them understate the fault they show
SATURATED = []


@dataclass
class Tracker:
    """One slicer instance whose threshold is searched by a successive approximation on its own input.

    kind is p or n (the two slicers of dfe_phase) or ea and eb (err_slicer with hsign 1 and 0). Trackers
    of one group share a clock buffer, which runs on ck0 for phase a and on ck180 for phase b.
    """
    name: str
    kind: str
    group: int
    points: list
    memory: dict
    phase: str = "a"

    @property
    def cell(self):
        return "dfe_phase" if self.kind in ("p", "n") else "err_slicer"

    @property
    def sign(self):
        return 1 if self.kind in ("p", "ea") else -1

    @property
    def instance(self):
        return f"x{self.name}"

    @property
    def output(self):
        return f"{'d' if self.cell == 'dfe_phase' else 'e'}_{self.name}"

    @property
    def decision(self):
        # the sr latch output, ahead of the retiming latch that holds d and e until the falling edge
        return f"{self.instance}.q{self.kind}" if self.cell == "dfe_phase" else f"{self.instance}.q"

    def latch_outputs(self, flat=False, nets=("rp", "rn")):
        """Probes of each StrongARM's outputs, rp with rn, or of another pair of its nets (rpb with rnb).

        The flat extraction of dfe_phase names a strongarm's nets xsap_rp where the schematic has xsap.rp.
        """
        if self.cell != "dfe_phase":
            return [tuple(f"v({self.instance}.xsa.{net})" for net in nets)]
        join = "_" if flat else "."
        return [tuple(f"v({self.instance}.{latch}{join}{net})" for net in nets) for latch in ("xsap", "xsan")]

    def buffer_outputs(self, flat=False):
        """Probes of each StrongARM's output buffers, rpb with rnb, which drive the SR latch."""
        return self.latch_outputs(flat, ("rpb", "rnb"))

    @property
    def offset(self):
        return {"p": "offp", "n": "offn"}.get(self.kind, "off")

    @property
    def fixed(self):
        if self.kind == "p":
            return {"offn": 0, "force": 1, "pick": 1}
        if self.kind == "n":
            return {"offp": 0, "force": 1, "pick": 0}
        return {"hsign": 1 if self.kind == "ea" else 0}


def bits(value, width, signed=False):
    try:
        return stimulus.code_bits(value, width, signed)
    except ValueError as problem:
        raise BenchError(str(problem)) from None


def bus(name, width):
    return " ".join(f"{name}_{bit}" for bit in range(width - 1, -1, -1))


WIDTHS = {"h1": (7, False), "offp": (7, True), "offn": (7, True), "off": (7, True), "dlev": (8, False)}
DFE_H1 = (0, 64, 127)
DFE_OFFSETS = (-64, 63)
ERROR_LEVELS = (0, 127, 128, 255)
KINDS = ("p", "n", "ea", "eb")


def code_points(kind):
    """Code points of one slicer kind and the indices of the points that move each sub-DAC alone.

    Each kind gets both ends of its own code range, the carry of its largest bit and each sub-DAC at full
    scale.
    """
    if kind in ("p", "n"):
        own = "offp" if kind == "p" else "offn"
        points = [{"h1": code, own: 0} for code in DFE_H1]
        points += [{"h1": 0, own: code} for code in DFE_OFFSETS]
        points.append({"h1": 127, own: 63 if kind == "p" else -64})
        fits = {"h1": list(range(len(DFE_H1))), "off": [0] + [len(DFE_H1) + i for i in range(len(DFE_OFFSETS))]}
        return points, fits
    if kind == "ea":
        points = [{"dlev": code, "h1": 0, "off": 0} for code in ERROR_LEVELS]
        points += [{"dlev": 128, "h1": 127, "off": 0}, {"dlev": 128, "h1": 0, "off": -64},
                   {"dlev": 128, "h1": 0, "off": 63}, {"dlev": 255, "h1": 127, "off": 63},
                   {"dlev": 0, "h1": 0, "off": -64}]
        middle = ERROR_LEVELS.index(128)
        count = len(ERROR_LEVELS)
        fits = {"dlev": list(range(count)), "h1": [middle, count], "off": [middle, count + 1, count + 2]}
        return points, fits
    points = [{"dlev": code, "h1": 0, "off": 0} for code in (0, 128, 255)]
    points += [{"dlev": 128, "h1": 127, "off": 0}, {"dlev": 255, "h1": 0, "off": 63},
               {"dlev": 0, "h1": 127, "off": -64}]
    fits = {"dlev": [0, 1, 2], "h1": [1, 3], "off": [2, 4]}
    return points, fits


# error slicers at about the lane's trained dlev; at dlev 120 + h1 40 (about 370 mV) error slicer A
# alternates over 3 mV of a slow ramp
MEMORY_CODES = {"p": {"h1": 40, "offp": 0}, "n": {"h1": 40, "offn": 0},
                "ea": {"dlev": 72, "h1": 40, "off": 0}, "eb": {"dlev": 72, "h1": 40, "off": 0}}


def linearity_trackers():
    """One instance a code point, each in a deck of its own."""
    points = [(kind, point) for kind in KINDS for point in code_points(kind)[0]]
    return [Tracker(f"{kind}{index}", kind, index, [point], MEMORY_CODES[kind])
            for index, (kind, point) in enumerate(points)]


def memory_trackers():
    """One instance of each slicer kind, each in a deck of its own."""
    return [Tracker(kind, kind, 0 if kind in ("p", "ea") else 1, [MEMORY_CODES[kind]], MEMORY_CODES[kind])
            for kind in KINDS]


def delay_trackers():
    """Slicer P and error slicer A on phase a, slicer N and error slicer B on phase b."""
    trackers = memory_trackers()
    for tracker in trackers:
        tracker.phase = "a" if tracker.group % 2 == 0 else "b"
    return trackers


def total_code(tracker, point):
    """Threshold in codes: h1 with its sign, plus dlev and the slicer's own offset."""
    return tracker.sign * point.get("h1", 0) + sum(value for name, value in point.items() if name != "h1")


def edge_time(phase, cycle):
    return FIRST_EDGE + (0.5e-9 if phase == "b" else 0.0) + cycle * PERIOD


class Schedule:
    """Stimuli of one tracker, cycle by cycle: input level, estimate updates, resets and codes."""

    def __init__(self, tracker):
        self.tracker = tracker
        self.cycle = 0
        self.levels = {}
        self.steps = {}
        self.resets = set()
        self.codes = {}
        self.searches = []
        self.ramps = []
        self.delay = None
        self.level = 0.0

    def at(self, cycle, offset=0.0):
        return edge_time(self.tracker.phase, cycle) + offset

    def sample(self, level, step=0.0):
        """One clock cycle with the pattern at level; a nonzero step moves the estimate after it."""
        self.levels[self.cycle] = level
        if step:
            self.steps[self.cycle] = step
        self.cycle += 1

    def search(self, label, point, guess, tests=None):
        """Successive approximation about a guess, over a range that grows with the guess."""
        tests = SEARCH_TESTS if tests is None else tests
        self.codes[self.cycle] = dict(self.tracker.fixed, **point)
        self.level = guess
        for _ in range(SETTLE_CYCLES):
            self.resets.add(self.cycle)
            self.sample(guess)
        self.run_search(label, 2 * (SEARCH_MARGIN + SEARCH_SHARE * abs(guess)), tests, lead=())

    def run_search(self, label, span, tests, lead):
        start = self.at(self.cycle)
        for index in range(tests):
            for level in lead:
                self.sample(self.level + level)
            self.sample(self.level, span / 2 ** (index + 1))
        self.searches.append((label, self.at(self.cycle - 1, UPDATE_START + UPDATE_LENGTH + 15e-12), span, tests,
                              self.levels[self.cycle - 1], start))

    def slow_ramp(self, label):
        first = self.cycle
        for level in np.arange(-SLOW_RAMP_SPAN, SLOW_RAMP_SPAN + 1e-9, SLOW_RAMP_SLOPE):
            self.sample(self.level + level)
        self.ramps.append((label, first, self.cycle))

    def alternate(self, cycles):
        first = self.cycle
        for index in range(cycles):
            self.sample(self.level + (DELAY_INPUT if index % 2 == 0 else -DELAY_INPUT))
        self.delay = (first, self.cycle)

    def pattern_points(self):
        points, last = [(0.0, self.levels.get(0, 0.0))], self.levels.get(0, 0.0)
        for cycle in sorted(self.levels):
            if cycle and self.levels[cycle] != last:
                start = self.at(cycle - 1, PATTERN_CHANGE)
                points += [(start, last), (start + PATTERN_EDGE, self.levels[cycle])]
                last = self.levels[cycle]
        return points

    def gain_points(self):
        points = [(0.0, 0.0)]
        for cycle in sorted(self.steps):
            start = self.at(cycle, UPDATE_START)
            amps = self.steps[cycle] * INTEGRATOR_FARADS / (UPDATE_LENGTH - PATTERN_EDGE)
            points += [(start, 0.0), (start + PATTERN_EDGE, amps),
                       (start + UPDATE_LENGTH - PATTERN_EDGE, amps), (start + UPDATE_LENGTH, 0.0)]
        return points

    def reset_points(self):
        points, state = [(0.0, 1.0 if 0 in self.resets else 0.0)], 0 in self.resets
        for cycle in range(1, self.cycle + 1):
            now = cycle in self.resets
            if now != state:
                start = self.at(cycle - 1, CODE_CHANGE if now else UPDATE_START)
                points += [(start, float(state)), (start + PATTERN_EDGE, float(now))]
                state = now
        return points

    def code_points(self, name, bit):
        width, signed = WIDTHS[name]
        points = []
        for cycle in sorted(self.codes):
            level = bits(self.codes[cycle].get(name, 0), width, signed)[bit]
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                start = self.at(cycle - 1, CODE_CHANGE)
                points += [(start, points[-1][1]), (start + PATTERN_EDGE, level)]
        return points

    def level_points(self, name):
        points = []
        for cycle in sorted(self.codes):
            level = self.codes[cycle].get(name, 0)
            if not points:
                points.append((0.0, level))
            elif level != points[-1][1]:
                start = self.at(cycle - 1, CODE_CHANGE)
                points += [(start, points[-1][1]), (start + PATTERN_EDGE, level)]
        return points


def warm_up(tracker, guess):
    plan = Schedule(tracker)
    plan.codes[0] = dict(tracker.fixed, **tracker.points[0])
    for _ in range(WARMUP_CYCLES - SETTLE_CYCLES):
        plan.resets.add(plan.cycle)
        plan.sample(guess)
    return plan


def design_step(vdd):
    return vdd / DESIGN_STEPS


def linearity_schedules(trackers, vdd):
    schedules = []
    for tracker in trackers:
        guess = design_step(vdd) * total_code(tracker, tracker.points[0])
        plan = warm_up(tracker, guess)
        plan.search("point", tracker.points[0], guess)
        plan.sample(plan.level)
        schedules.append(plan)
    return schedules


def memory_schedules(trackers, vdd):
    schedules = []
    for tracker in trackers:
        guess = design_step(vdd) * total_code(tracker, tracker.memory)
        plan = warm_up(tracker, guess)
        plan.search("memory", tracker.memory, guess)
        plan.slow_ramp("slow")
        fast = [-FAST_RAMP_SLOPE * cycles for cycles in range(FAST_RAMP_CYCLES, 0, -1)]
        plan.run_search("fast", NEAR_RANGE, NEAR_TESTS, lead=fast)
        plan.run_search("ones", NEAR_RANGE, NEAR_TESTS, lead=[HISTORY_LEVEL] * HISTORY_CYCLES)
        plan.run_search("zeros", NEAR_RANGE, NEAR_TESTS, lead=[-HISTORY_LEVEL] * HISTORY_CYCLES)
        plan.sample(plan.level)
        schedules.append(plan)
    return schedules


def delay_schedules(trackers):
    schedules = []
    for tracker in trackers:
        zero = {name: 0 for name in tracker.memory}
        tracker.points = [zero]
        plan = warm_up(tracker, 0.0)
        plan.search("zero", zero, 0.0, DELAY_TESTS)
        plan.alternate(DELAY_CYCLES)
        plan.sample(plan.level)
        schedules.append(plan)
    return schedules


def cell_ports(tracker, partner):
    p = tracker.name
    if tracker.cell == "dfe_phase":
        return (f"{tracker.instance} inp_{p} inn_{p} ck{tracker.phase}{tracker.group} {bus(p + '_h1', 7)} "
                f"{bus(p + '_offp', 7)} {bus(p + '_offn', 7)} {partner} {p}_force {p}_pick {tracker.output} "
                "pd ib_dac vdds vss dfe_phase")
    return (f"{tracker.instance} inp_{p} inn_{p} ck{tracker.phase}{tracker.group} {bus(p + '_h1', 7)} {p}_hsign "
            f"{bus(p + '_dlev', 8)} {bus(p + '_off', 7)} {tracker.output} pd ib_dac vdds vss err_slicer")


def tracker_lines(corner, plan, partner):
    tracker, p = plan.tracker, plan.tracker.name
    lines = [f"* {tracker.cell} {p}"]
    buses = ("h1", "offp", "offn") if tracker.cell == "dfe_phase" else ("h1", "dlev", "off")
    for name in buses:
        for bit in range(WIDTHS[name][0]):
            points = [(t, level * corner.vdd) for t, level in plan.code_points(name, bit)]
            lines.append(stimulus.pwl_source(f"vc_{p}_{name}_{bit}", f"cs_{p}_{name}_{bit}", points))
            lines.append(f"rc_{p}_{name}_{bit} cs_{p}_{name}_{bit} {p}_{name}_{bit} {CODE_OHMS}")
    for name in ("force", "pick", "hsign"):
        if name in tracker.fixed:
            lines.append(f"vc_{p}_{name} cs_{p}_{name} 0 {tracker.fixed[name] * corner.vdd}")
            lines.append(f"rc_{p}_{name} cs_{p}_{name} {p}_{name} {CODE_OHMS}")
    lines.append(stimulus.pwl_source(f"vw_{p}", f"w_{p}", plan.pattern_points()))
    steps = plan.gain_points()
    if len(steps) > 1:
        lines.append(stimulus.pwl_source(f"vg_{p}", f"g_{p}", steps))
    else:
        lines.append(f"vg_{p} g_{p} 0 0")
    lines.append(stimulus.pwl_source(f"vr_{p}", f"r_{p}", plan.reset_points()))
    # the estimate integrates signed charge after each test decision and is cleared between searches
    middle = corner.vdd / 2
    lines += [f"cest_{p} est_{p} 0 {INTEGRATOR_FARADS}",
              f"best_{p} 0 est_{p} i = -v(g_{p})*tanh(20*(v({tracker.decision})-{middle})) - v(r_{p})*v(est_{p})*1e-2",
              f"bsp_{p} sp_{p} 0 v = {COMMON_RATIO * corner.vdd:.4g} + (v(est_{p}) + v(w_{p}))/2",
              f"bsn_{p} sn_{p} 0 v = {COMMON_RATIO * corner.vdd:.4g} - (v(est_{p}) + v(w_{p}))/2",
              f"rsp_{p} sp_{p} inp_{p} {spice.SOURCE_OHMS}", f"rsn_{p} sn_{p} inn_{p} {spice.SOURCE_OHMS}",
              cell_ports(tracker, partner)]
    return lines


def deck(corner, schedules, stop, loads, step=STEP):
    lines = ["slicer dac thresholds, memory and decision delay",
             f".include {corner.header}", f".include {corner.netlist}", "",
             f"vdd vdd 0 {corner.vdd}", f"vdds vdds 0 {corner.vdd}", "vss vss 0 0",
             "iref 0 iref 20u", "riref iref 0 1meg", "vpd pd_src 0 0", f"rpd pd_src pd {CODE_OHMS}",
             f"ven en_src 0 {corner.vdd}", f"ren en_src en_clk {CODE_OHMS}", "vz zero_src 0 0",
             f"rz zero_src zero {CODE_OHMS}", "",
             "xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias",
             "rctle_load ib_ctle vss 10k", "rgain_load ib_gain vss 10k", "cw_ib_dac ib_dac vss 50f", ""]
    ramp = CLOCK_EDGE / 0.8
    high = PERIOD / 2 - ramp
    # both clocks start high, so the dac enables are charged at the operating point and no
    # enable transient disturbs the dac gate line at the start
    lines += [f"vck0 ck0_src 0 pulse({corner.vdd} 0 {FIRST_EDGE - PERIOD / 2 - ramp / 2} {ramp} {ramp} {high} {PERIOD})",
              f"rck0 ck0_src ck0 {spice.SOURCE_OHMS}"]
    # every clock edge cuts the time step, so ck180 runs only where a slicer needs it
    if any(plan.tracker.phase == "b" for plan in schedules):
        lines += [f"vck180 ck180_src 0 pulse({corner.vdd} 0 {FIRST_EDGE - ramp / 2} {ramp} {ramp} {high} {PERIOD})",
                  f"rck180 ck180_src ck180 {spice.SOURCE_OHMS}"]
    lines.append("")
    dfe = {plan.tracker.group: plan.tracker for plan in schedules if plan.tracker.cell == "dfe_phase"}
    for group in sorted({plan.tracker.group for plan in schedules}):
        members = [plan for plan in schedules if plan.tracker.group == group]
        clock = f"ck{members[0].tracker.phase}{group}"
        lines += [f"xbuf{group} ck{'0' if members[0].tracker.phase == 'a' else '180'} {clock} en_clk vdd vss clk_buf",
                  f"cw_{clock} {clock} vss 50f"]
        for plan in members:
            output = plan.tracker.output
            lines.append(f"cw_{output} {output} vss 20f")
            if loads:
                lines.append(f"xdm_{output} {output} {clock} zero zero q3_{output} q2_{output} q1_{output} "
                             f"q0_{output} zero vdd vss demux_1to4")
            partner = dfe.get(group ^ 1)
            lines += tracker_lines(corner, plan, partner.output if partner else "zero")
        lines.append("")
    probes = probe_names(schedules, loads, loads and spice.dfe_phase_extracted(corner.netlist))
    # KLU finds the operating point singular on the unit nodes behind open enable switches;
    # a 1 Tohm shunt on every node removes that
    lines.append(".options rshunt=1e12")
    # keep only the probed vectors; the whole linearity deck would otherwise hold gigabytes of node voltages
    lines += [f".save {probe}" for probe in probes]
    lines += spice.control_lines(f"tran {RESOLUTION} {stop:.6g} 0 {step}", probes, "out.txt")
    return "\n".join(lines), probes


def probe_names(schedules, delays, flat=False):
    probes = ["i(vdds)"]
    for plan in schedules:
        tracker = plan.tracker
        probes += [f"v(est_{tracker.name})", f"v({tracker.decision})"]
        if delays:
            probes += [f"v(ck{tracker.phase}{tracker.group})", f"v({tracker.output})"]
            if tracker.cell == "dfe_phase":
                probes.append(f"v({tracker.instance}.m)")
            for outputs in tracker.latch_outputs(flat) + tracker.buffer_outputs(flat):
                probes += list(outputs)
    return list(dict.fromkeys(probes))


def search_results(waves, plan):
    tracker = plan.tracker
    time = waves["time"]
    estimate = waves[f"v(est_{tracker.name})"]
    results = {}
    for label, instant, span, tests, level, start in plan.searches:
        value, before = waveform.sample(time, estimate, [instant, start])
        value = float(value)
        # a search that moved its estimate by the whole reach of its steps ended at the edge of its range
        if abs(value - before) >= span * (1 - 2.0 ** -tests) - 1e-6:
            SATURATED.append(f"{tracker.name}.{label}")
        results[label] = value + level
    return results


def ramp_threshold(waves, plan, first, last, vdd):
    tracker = plan.tracker
    cycles = range(first, last)
    edges = np.array([plan.at(cycle) for cycle in cycles])
    time = waves["time"]
    estimate = waveform.sample(time, waves[f"v(est_{tracker.name})"], edges)
    inputs = estimate + np.array([plan.levels[cycle] for cycle in cycles])
    decisions = waveform.sample(time, waves[f"v({tracker.decision})"], edges + UPDATE_START) > vdd / 2
    if decisions.any() and not decisions.all() and (decisions[0] or not decisions[-1]):
        SATURATED.append(f"{tracker.name}.slow")
    return threshold_from_ramp(inputs, decisions)


def threshold_from_ramp(inputs, decisions):
    """Middle and width of the band over which a rising ramp's decisions turn from 0 to 1.

    Near its threshold a slicer may alternate for a few samples; the band runs from the first change to the last.
    A band that reaches an end of the ramp is cut there, and a ramp that never changes gives the end it stayed
    beyond; both are bounds.
    """
    decisions = np.asarray(decisions, dtype=bool)
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise BenchError("ramp needs matching inputs and decisions")
    inputs = np.asarray(inputs, dtype=float)
    if np.any(np.diff(inputs) <= 0):
        raise BenchError("ramp input does not rise")
    if np.all(decisions):
        return float(inputs[0]), 0.0
    if not np.any(decisions):
        return float(inputs[-1]), 0.0
    half = len(decisions) // 2
    if np.mean(decisions[:half]) > np.mean(decisions[-half:]):
        raise BenchError("ramp decisions fall from 1 to 0")
    first = np.flatnonzero(decisions)[0]
    last = np.flatnonzero(~decisions)[-1]
    low = (inputs[first - 1] + inputs[first]) / 2 if first > 0 else inputs[0]
    high = (inputs[last] + inputs[last + 1]) / 2 if last < len(inputs) - 1 else inputs[-1]
    high = max(high, low)
    return float((low + high) / 2), float(high - low)


def line_deviation(codes, thresholds):
    """Least-squares line through threshold against code: (step, offset, worst deviation in steps)."""
    codes, thresholds = np.asarray(codes, dtype=float), np.asarray(thresholds, dtype=float)
    if len(codes) < 3 or len(codes) != len(thresholds) or np.ptp(codes) == 0:
        raise BenchError("a line needs three or more points at different codes")
    step, offset = np.polyfit(codes, thresholds, 1)
    if abs(step) * np.ptp(codes) < 1e-6:
        raise BenchError("threshold does not move with the code")
    worst = np.max(np.abs(thresholds - (offset + step * codes))) / abs(step)
    return float(step), float(offset), float(worst)


def sub_dac_steps(kind, thresholds):
    """Step of each sub-DAC, with its sign in the threshold, from the points that move that code alone."""
    points, fits = code_points(kind)
    steps = {}
    for name, chosen in fits.items():
        key = name if name != "off" else {"p": "offp", "n": "offn"}.get(kind, "off")
        codes = [points[index][key] for index in chosen]
        values = [thresholds[index] for index in chosen]
        if len(chosen) == 2:
            if codes[0] == codes[1]:
                raise BenchError(f"sub-DAC {name} needs two different codes")
            steps[name] = (values[1] - values[0]) / (codes[1] - codes[0])
        else:
            steps[name] = line_deviation(codes, values)[0]
    return steps


def decision_delays(time, clock, output, first_edges, vdd):
    """Delay from each buffered clock rise to the first change of output after it, for edges that change it."""
    rises = crossings(time, clock, vdd / 2, rising=True)
    changes = np.sort(np.concatenate([crossings(time, output, vdd / 2, rising=True),
                                      crossings(time, output, vdd / 2, rising=False)]))
    delays = []
    for nominal in first_edges:
        near = rises[(rises > nominal - 0.1e-9) & (rises < nominal + 0.45e-9)]
        if len(near) != 1:
            raise BenchError(f"no single buffered clock edge near {nominal:.4g} s")
        after = changes[(changes > near[0]) & (changes < near[0] + PERIOD)]
        if len(after):
            delays.append(after[0] - near[0])
    return delays


def pair_window(time, left, right, start, stop):
    time, left, right = (np.asarray(values, dtype=float) for values in (time, left, right))
    if not len(time) == len(left) == len(right):
        raise BenchError("a pair of traces and its time differ in length")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise BenchError(f"no samples between {start:.4g} s and {stop:.4g} s")
    values = np.concatenate([left[inside], right[inside]])
    if not np.all(np.isfinite(values)):
        raise BenchError("a pair of traces is not finite")
    return time[inside], left[inside], right[inside]


def double_highs(time, left, right, start, stop, vdd):
    """Count of clock cycles in which both buffer outputs of a StrongARM are above half supply at once.

    Both high sets both inputs of the SR latch together, and the latch then takes whichever buffer recovers first.
    """
    time, left, right = pair_window(time, left, right, start, stop)
    both = (left > vdd / 2) & (right > vdd / 2)
    return len(np.unique(np.floor((time[both] - start) / PERIOD)))


def least_high(time, left, right, start, stop):
    """Least level of the higher of rp and rn, the dip of the side that wins the decision and must stay high."""
    _, left, right = pair_window(time, left, right, start, stop)
    return float(np.min(np.maximum(left, right)))


def linearity_figures(waves, schedules):
    """Figures of the code sweep; waves holds the waveforms of each tracker under its name."""
    figures, steps = {}, {}
    for kind in KINDS:
        plans = [plan for plan in schedules if plan.tracker.kind == kind]
        tracker = plans[0].tracker
        thresholds = [search_results(waves[plan.tracker.name], plan)["point"] for plan in plans]
        codes = [total_code(plan.tracker, plan.tracker.points[0]) for plan in plans]
        step, offset, worst = line_deviation(codes, thresholds)
        steps[kind] = abs(step)
        figures[f"step_mv_{kind}"] = abs(step) * 1e3
        for name, sub_step in sub_dac_steps(kind, thresholds).items():
            figures[f"step_{name}_mv_{kind}"] = sub_step * 1e3
        figures[f"linearity_steps_{kind}"] = worst
        figures[f"offset_mv_{kind}"] = thresholds[0] * 1e3
        points, fits = code_points(kind)
        for name, chosen in fits.items():
            base = thresholds[chosen[0]]
            if name == "off":
                key = tracker.offset
                ends = [index for index in chosen[1:] if abs(points[index][key]) >= 63]
                figures[f"trim_range_mv_{kind}"] = min(abs(thresholds[index] - base) for index in ends) * 1e3
            else:
                figures[f"{name}_range_mv_{kind}"] = abs(thresholds[chosen[-1]] - base) * 1e3
    figures["linearity_steps"] = max(figures[f"linearity_steps_{kind}"] for kind in KINDS)
    return figures, steps


def memory_figures(waves, schedules, steps, vdd):
    figures = {}
    for plan in schedules:
        kind = plan.tracker.kind
        found = search_results(waves[plan.tracker.name], plan)
        _, first, last = plan.ramps[0]
        slow, band = ramp_threshold(waves[plan.tracker.name], plan, first, last, vdd)
        # a band of alternating decisions on the slow ramp counts as spread of the threshold
        memory = {"slow_low": slow - band / 2, "slow_high": slow + band / 2,
                  "fast": found["fast"], "ones": found["ones"], "zeros": found["zeros"]}
        step = steps[kind]
        figures[f"ramp_band_steps_{kind}"] = band / step
        figures[f"ramp_memory_steps_{kind}"] = max(abs(memory[end] - memory["fast"]) for end in ("slow_low", "slow_high")) / step
        figures[f"history_memory_steps_{kind}"] = abs(memory["ones"] - memory["zeros"]) / step
        figures[f"threshold_memory_steps_{kind}"] = (max(memory.values()) - min(memory.values())) / step
    for name in ("ramp_band_steps", "ramp_memory_steps", "history_memory_steps", "threshold_memory_steps"):
        figures[name] = max(figures[f"{name}_{kind}"] for kind in KINDS)
    return figures


def delay_figures(waves, schedules, vdd, flat=False):
    time = waves["time"]
    figures, delays, latch_delays, error_delays = {}, [], [], []
    double, least = 0, vdd
    for plan in schedules:
        tracker = plan.tracker
        first, last = plan.delay
        edges = [plan.at(cycle) for cycle in range(first + 1, last)]
        clock = waves[f"v(ck{tracker.phase}{tracker.group})"]
        outputs = [f"v({tracker.instance}.m)", f"v({tracker.output})"] if tracker.cell == "dfe_phase" \
            else [f"v({tracker.output})"]
        found = [decision_delays(time, clock, waves[output], edges, vdd) for output in outputs]
        if any(len(values) < len(edges) - 1 for values in found):
            raise BenchError(f"slicer {tracker.name} missed the alternating 20 mV input")
        if tracker.cell == "dfe_phase":
            delays += found[0]
            latch_delays += found[1]
        else:
            error_delays += found[0]
        for left, right in tracker.buffer_outputs(flat):
            double += double_highs(time, waves[left], waves[right], plan.at(first), plan.at(last), vdd)
        for left, right in tracker.latch_outputs(flat):
            least = min(least, least_high(time, waves[left], waves[right], plan.at(first), plan.at(last)))
    figures["decision_delay_ps"] = max(delays) * 1e12
    figures["latched_decision_delay_ps"] = max(latch_delays) * 1e12
    figures["error_decision_delay_ps"] = max(error_delays) * 1e12
    figures["buffer_double_high_cycles"] = double
    figures["winning_side_least_v"] = least
    return figures


def power_figure(waves, schedules, vdd):
    """Supply power of the slicers over the middle of their slow ramps, summed over the decks."""
    power = 0.0
    for plan in schedules:
        _, first, last = plan.ramps[0]
        start, stop = plan.at(first + 2), plan.at(last - 2)
        time, current = waveform.window(waves[plan.tracker.name]["time"], waves[plan.tracker.name]["i(vdds)"],
                                        start, stop)
        charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time))
        power += -charge / (stop - start) * vdd
    return {"slicer_power_mw": power * 1e3}


def schedule_stop(schedules):
    return max(plan.at(plan.cycle) for plan in schedules) + PERIOD / 2


def simulate(corner, name, schedules, loads, stop=None, step=STEP):
    stop = schedule_stop(schedules) if stop is None else stop
    text, probes = deck(corner, schedules, stop, loads, step)
    cpu = spice.run_ngspice(corner, name, text.replace("out.txt", f"{name}.txt"))
    return waveform.read_wrdata(corner.folder / f"{name}.txt", probes, t_end=stop - RESOLUTION), cpu


def simulate_each(corner, name, schedules):
    """Each tracker in a deck of its own, run one after the other.

    Five instances in one deck took nearly twice the CPU time of five decks of one, and 44 instances in one
    deck took over 6 GB.
    """
    waves, cpu = {}, 0.0
    for plan in schedules:
        waves[plan.tracker.name], seconds = simulate(corner, f"{name}_{plan.tracker.name}", [plan], False)
        cpu += seconds
    return waves, cpu


def main(argv=None):
    options = argparse.ArgumentParser(description="slicer DAC curves and memory, or the decision delay deck")
    options.add_argument("--delay", action="store_true", help="run only the decision delay deck")
    arguments = options.parse_args(argv)
    corner = spice.Corner.from_environment()
    figures, cpu = {}, 0.0

    if arguments.delay:
        schedules = delay_schedules(delay_trackers())
        waves, cpu = simulate(corner, "delay", schedules, loads=True, step=DELAY_STEP)
        flat = spice.dfe_phase_extracted(corner.netlist)
        figures.update(delay_figures(waves, schedules, corner.vdd, flat))
        figures["dfe_phase_extracted"] = int(flat)
    else:
        schedules = linearity_schedules(linearity_trackers(), corner.vdd)
        waves, seconds = simulate_each(corner, "linearity", schedules)
        found, steps = linearity_figures(waves, schedules)
        figures.update(found)
        cpu += seconds

        schedules = memory_schedules(memory_trackers(), corner.vdd)
        waves, seconds = simulate_each(corner, "memory", schedules)
        figures.update(memory_figures(waves, schedules, steps, corner.vdd))
        figures.update(power_figure(waves, schedules, corner.vdd))
        cpu += seconds

    figures["saturated_searches"] = len(SATURATED)
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if SATURATED:
        print("searches at the edge of their range: " + " ".join(SATURATED), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, waveform.WaveformError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
