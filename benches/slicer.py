#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulation import spice, stimulus  # noqa: E402

PERIOD = 1e-9
CLOCK_EDGE = 50e-12
FIRST_EDGE = 1e-9
INPUT_EDGE = 50e-12
CODE_OHMS = 1000
COMMON_RATIO = 0.64
OUTPUT_LOAD = 20e-15
TIME_STEP = 5e-12

# With a 25 ps largest step the thresholds of one sample moved by up to 1.5 mV near zero and by 70 mV at
# full h1 against a 5 ps run, and gear integration at 25 ps still moved them by 2 mV. A 10 ps step keeps
# them within 0.25 mV of the 5 ps run (tt, nominal and one mismatch sample). A 15 ps step moved both
# untrimmed offsets of tt sample 7 by 0.5 mV.
MAX_STEP = 10e-12

# Each edge k of the source clock (at FIRST_EDGE + k PERIOD) decides on the input set two edges earlier.
# d holds that decision from the retiming latch while the next edge's slicer evaluates, so it is read
# there, and the input for edge k + 2 is changed after edge k + 1 has evaluated. pick alternates every
# edge, so even edges decide for slicer P and odd edges for slicer N. The times hold for a clk_buf delay
# between 0.05 and 0.28 ns, which the bench measures and checks.
READ_DELAY = 1.3e-9
UPDATE_DELAY = 1.78e-9
PICK_DELAY = 0.4e-9
BUFFER_DELAY_RANGE = (0.05e-9, 0.28e-9)
CLOCK_CHECK = 0.2e-9

# The threshold search is a successive approximation on the input with a final bracket of 0.25 mV. The
# untrimmed offset gets 64 mV each side of zero, the trimmed offset -7 to +1 mV, since the trim leaves
# the threshold below zero by about a code, and a threshold predicted from steps already measured on
# the same slicer gets 64 mV each side. A search that ends at the edge of its range is repeated over
# the wide span of 256 mV each side, which also covers the nominal h1 full scale with a step anywhere
# from 0.3 to 4.3 mV a code.
RESOLUTION = 0.25e-3
# the drawn slicer at ss leaves d between the rails for inputs up to about 0.4 mV from its threshold
METASTABLE_WINDOW = 0.5e-3
WIDE_SPAN = 0.512
ZERO_SPAN = 0.128
NEAR_SPAN = 0.128
TRIMMED_CENTRE = -3e-3
TRIMMED_SPAN = 0.008
NOMINAL_STEP = 2.3e-3

# A trim trial is simulated only where the untrimmed threshold leaves its outcome open, taking the offset
# step anywhere from 1.5 to 3.5 mV a code (2.1 to 2.5 mV at the three corners) and 4 mV for the bends of
# the code. A trim whose trimmed search then ends outside its range is repeated with every trial simulated.
STEP_RANGE = (1.5e-3, 3.5e-3)
TRIAL_MARGIN = 4e-3

# A code change settles on the reference lines with a time constant of 0.85 ns (ss, 105 C). A move, taken
# at 2.6 mV a code, is left to settle to 0.05 mV before a search and to 0.25 mV before a trim trial, which
# only has to tell the sign of a threshold. The first test waits three edges after the start.
LINE_TIME_CONSTANT = 0.9e-9
CODE_STEP = 2.6e-3
SEARCH_SETTLED = 0.05e-3
TRIAL_SETTLED = 0.25e-3
WARMUP_EDGES = 3
TARGET_H1 = 0.1

SLICERS = ("p", "n")
BUSES = {"h1": (7, False), "offp": (7, True), "offn": (7, True)}
OFFSET_BUS = {"p": "offp", "n": "offn"}
H1_SIGN = {"p": 1, "n": -1}


class BenchError(RuntimeError):
    pass


def bits(value, width, signed=False):
    try:
        return stimulus.code_bits(value, width, signed)
    except ValueError as problem:
        raise BenchError(str(problem)) from None


def tests_for(span):
    return math.ceil(math.log2(span / RESOLUTION) - 1e-9)


@dataclass
class Search:
    """Successive approximation of a slicer's threshold on its input, centred on a guess."""
    name: str
    centre: float
    span: float
    low: float = field(init=False)
    high: float = field(init=False)
    tests: int = field(init=False)
    done: int = field(init=False, default=0)
    slow: list = field(init=False, default_factory=list)
    decisions: list = field(init=False, default_factory=list)

    def __post_init__(self):
        self.low, self.high = self.centre - self.span / 2, self.centre + self.span / 2
        self.tests = tests_for(self.span)

    @property
    def finished(self):
        return self.done == self.tests

    def probe(self):
        return (self.low + self.high) / 2

    def record(self, decision, clear=True):
        """decision is 1 when the slicer found the input above its threshold.

        A decision that d had not settled to a rail is kept by its nearer rail, which is right only for an
        input within the slicer's metastable window, so its probe is checked against the result.
        """
        if self.finished:
            raise BenchError(f"search {self.name} has no test left")
        if not clear:
            self.slow.append(self.probe())
        self.decisions.append((self.probe(), decision))
        if decision:
            self.high = self.probe()
        else:
            self.low = self.probe()
        self.done += 1

    @property
    def at_edge(self):
        """Whether the final bracket touches an end of the range, so the threshold may lie beyond it."""
        margin = (self.high - self.low) / 4
        return self.low <= self.centre - self.span / 2 + margin or self.high >= self.centre + self.span / 2 - margin

    def threshold(self):
        if not self.finished:
            raise BenchError(f"search {self.name} stopped after {self.done} of {self.tests} tests")
        if self.at_edge:
            raise BenchError(f"search {self.name} ended at the edge of its range "
                             f"{(self.centre - self.span / 2) * 1e3:.2f} .. {(self.centre + self.span / 2) * 1e3:.2f} mV")
        result = (self.low + self.high) / 2
        for probe in self.slow:
            if abs(probe - result) > METASTABLE_WINDOW:
                raise BenchError(f"search {self.name} read a slow decision at {probe * 1e3:.3f} mV, "
                                 f"{(probe - result) * 1e3:.3f} mV from its threshold")
        return result


@dataclass
class Trim:
    """Successive approximation on a two's complement offset code with the input at zero.

    As in the calibration logic, the code runs in offset binary from its top bit down, and a trial bit
    stays when the slicer decides 1 (its threshold lies below zero).
    """
    name: str
    width: int = 7
    result: int = field(init=False, default=0)
    bit: int = field(init=False)
    inferred: int = field(init=False, default=0)

    def __post_init__(self):
        self.bit = self.width - 1

    @property
    def finished(self):
        return self.bit < 0

    @property
    def code(self):
        """The code under trial, or the result once every bit is decided."""
        trial = self.result if self.finished else self.result | (1 << self.bit)
        return trial - (1 << (self.width - 1))

    def record(self, decision):
        if self.finished:
            raise BenchError(f"trim {self.name} has no bit left")
        if decision:
            self.result |= 1 << self.bit
        self.bit -= 1


@dataclass
class Trial:
    """One decision of a trim at its trial code, with the input at zero."""
    trim: Trim
    done: int = 0

    @property
    def finished(self):
        return self.done == 1

    def probe(self):
        return 0.0

    def record(self, decision, clear=True):
        self.trim.record(decision)
        self.done += 1


@dataclass
class Stage:
    """Codes held while each slicer's task runs, and how closely a code change settles before the first test."""
    name: str
    codes: dict
    tasks: dict
    settled: float = SEARCH_SETTLED


def outcome(offset, code):
    """The trial decision at code that follows from the untrimmed threshold offset, or None if it is open."""
    low, high = sorted(code * step for step in STEP_RANGE)
    if offset + high + TRIAL_MARGIN < 0:
        return 1
    if offset + low - TRIAL_MARGIN > 0:
        return 0
    return None


def settle_edges(move, settled):
    """Edges to wait after a code change, beyond the two before the next input, for move to settle."""
    if move <= settled:
        return 0
    time = LINE_TIME_CONSTANT * math.log(move / settled) - (2 * PERIOD - UPDATE_DELAY)
    return max(0, math.ceil(time / PERIOD - 1e-9))


def plan(results, ranges):
    """Stages of one run; results[slicer][point] collects every threshold as it is found."""
    zero = {"h1": 0, "offp": 0, "offn": 0}

    # untrimmed offset
    stage = Stage("zero", zero, {s: Search(f"{s}.zero", 0.0, ZERO_SPAN) for s in SLICERS})
    yield stage
    openers = {}
    for s, search in stage.tasks.items():
        probe, decision = search.decisions[0]
        if probe != 0.0:
            raise BenchError(f"search {search.name} did not start at zero")
        openers[s] = decision
    found = yield from widen(stage)
    store(results, found, "zero")

    # trim, whose first trial at code zero with the input at zero is the zero search's first test
    trims = yield from trim_plan(results, SLICERS, openers, zero, infer=True)
    codes = dict(zero, **{OFFSET_BUS[s]: trims[s].code for s in SLICERS})

    # trimmed offset
    stage = Stage("trimmed", codes, {s: Search(f"{s}.trimmed", TRIMMED_CENTRE, TRIMMED_SPAN) for s in SLICERS})
    yield stage
    found = dict(stage.tasks)
    outside = [s for s, task in found.items() if task.at_edge]
    if outside:
        again = [s for s in outside if trims[s].inferred]
        if again:
            trims.update((yield from trim_plan(results, again, openers, codes, infer=False)))
            codes = dict(codes, **{OFFSET_BUS[s]: trims[s].code for s in again})
        wide = {s: Search(f"{s}.trimmed", 0.0, WIDE_SPAN) for s in outside}
        yield Stage("trimmed wide", codes, wide)
        found.update(wide)
    store(results, found, "trimmed")
    for s in SLICERS:
        results[s]["trim_code"] = trims[s].code
        results[s]["trials_inferred"] = trims[s].inferred
    if ranges:
        yield from range_plan(results, zero)


def widen(stage):
    """Repeats over the wide span, about the same centre, each narrower search of stage that ended at its edge."""
    wide = {s: Search(task.name, task.centre, WIDE_SPAN) for s, task in stage.tasks.items()
            if task.at_edge and task.span < WIDE_SPAN}
    if wide:
        yield Stage(f"{stage.name} wide", stage.codes, wide)
    return dict(stage.tasks, **wide)


def widened(stage):
    yield stage
    return (yield from widen(stage))


def trim_plan(results, slicers, openers, codes, infer):
    """Successive approximation on the offset codes of slicers, the other codes held as in codes."""
    trims = {s: Trim(s) for s in slicers}
    for s, trim in trims.items():
        trim.record(openers[s])
    while True:
        tasks = {}
        for s, trim in trims.items():
            while not trim.finished:
                known = outcome(results[s]["zero"], trim.code) if infer else None
                if known is None:
                    tasks[s] = Trial(trim)
                    break
                trim.record(known)
                trim.inferred += 1
        if not tasks:
            return trims
        yield Stage("trim", dict(codes, **{OFFSET_BUS[s]: trim.code for s, trim in trims.items()}), tasks,
                    TRIAL_SETTLED)


def range_plan(results, zero):
    # h1 full scale
    stage = Stage("h1_full", dict(zero, h1=127),
                  {s: Search(f"{s}.h1_full", results[s]["zero"] + H1_SIGN[s] * 127 * NOMINAL_STEP, WIDE_SPAN)
                   for s in SLICERS})
    store(results, (yield from widened(stage)), "h1_full")
    steps = {s: H1_SIGN[s] * (results[s]["h1_full"] - results[s]["zero"]) / 127 for s in SLICERS}
    for s in SLICERS:
        results[s]["h1_step"] = steps[s]
    h1 = h1_code(steps.values())
    results["h1_code"] = h1

    def near(s, point, guess):
        return Search(f"{s}.{point}", guess, NEAR_SPAN)

    # offset code ends at h1 zero
    stage = Stage("offset_high", dict(zero, offp=63, offn=63),
                  {s: near(s, "offset_high", results[s]["zero"] + 63 * steps[s]) for s in SLICERS})
    store(results, (yield from widened(stage)), "offset_high")
    moves = {s: results[s]["offset_high"] - results[s]["zero"] for s in SLICERS}

    stage = Stage("offset_low", dict(zero, offp=-64, offn=-64),
                  {s: near(s, "offset_low", results[s]["zero"] - moves[s] * 64 / 63) for s in SLICERS})
    store(results, (yield from widened(stage)), "offset_low")

    # offset code ends at h1 near 100 mV
    stage = Stage("h1_zero", dict(zero, h1=h1),
                  {s: near(s, "h1_zero", results[s]["zero"] + H1_SIGN[s] * h1 * steps[s]) for s in SLICERS})
    store(results, (yield from widened(stage)), "h1_zero")

    for point, code in (("h1_offset_high", 63), ("h1_offset_low", -64)):
        base = point.replace("h1_", "")
        stage = Stage(point, dict(zero, h1=h1, offp=code, offn=code),
                      {s: near(s, point, results[s]["h1_zero"] + results[s][base] - results[s]["zero"])
                       for s in SLICERS})
        store(results, (yield from widened(stage)), point)


def store(results, tasks, point):
    for s, task in tasks.items():
        results[s][point] = task.threshold()


def h1_code(steps):
    """The h1 code whose threshold lies nearest TARGET_H1, from the mean step of both slicers."""
    steps = list(steps)
    if not steps or not all(math.isfinite(step) for step in steps):
        raise BenchError(f"h1 steps {steps} are not numbers")
    mean = sum(steps) / len(steps)
    if mean <= TARGET_H1 / 127:
        return 127
    return max(1, min(127, round(TARGET_H1 / mean)))


def figures(results, ranges):
    """Row figures from the thresholds of both slicers, the worse of P and N for each."""
    points = POINTS if ranges else POINTS[:2]
    try:
        thresholds = {s: {point: float(results[s][point]) for point in points} for s in SLICERS}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"threshold missing or not a number: {error}") from None
    for s, values in thresholds.items():
        if not all(math.isfinite(value) for value in values.values()):
            raise BenchError(f"slicer {s} has a threshold that is not finite")

    found = {}
    for s, t in thresholds.items():
        found[f"offset_untrimmed_mv_{s}"] = abs(t["zero"]) * 1e3
        found[f"offset_trimmed_mv_{s}"] = abs(t["trimmed"]) * 1e3
        if ranges:
            moves = [t["offset_high"] - t["zero"], t["zero"] - t["offset_low"],
                     t["h1_offset_high"] - t["h1_zero"], t["h1_zero"] - t["h1_offset_low"]]
            found[f"trim_range_mv_{s}"] = min(moves) * 1e3
            found[f"h1_range_mv_{s}"] = H1_SIGN[s] * (t["h1_full"] - t["zero"]) * 1e3
    names = [("offset_untrimmed_mv", max), ("offset_trimmed_mv", max)]
    if ranges:
        names += [("trim_range_mv", min), ("h1_range_mv", min)]
    for name, pick in names:
        found[name] = pick(found[f"{name}_{s}"] for s in SLICERS)
    return found


POINTS = ("zero", "trimmed", "h1_full", "offset_high", "offset_low", "h1_zero", "h1_offset_high", "h1_offset_low")


def edge_time(edge):
    return FIRST_EDGE + edge * PERIOD


def slicer_of(edge):
    return SLICERS[edge % 2]


def deck(corner):
    vdd = corner.vdd
    common = COMMON_RATIO * vdd
    ramp = CLOCK_EDGE / 0.8
    high = PERIOD / 2 - ramp
    lines = ["slicer offset, trim and h1 range",
             f".include {corner.header}", f".include {corner.netlist}", "",
             "* supplies and bias",
             f"vdd vdd 0 {vdd}", "vss vss 0 0",
             "iref 0 iref 20u", "riref iref 0 1meg", "vpd pd_src 0 0", f"rpd pd_src pd {CODE_OHMS}",
             "xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias",
             "rctle_load ib_ctle vss 10k", "rgain_load ib_gain vss 10k", "cw_ib_dac ib_dac vss 50f", ""]

    # the clock starts high, so the dac enable is charged at the operating point
    lines += ["* clock", f"vck ck_src 0 pulse({vdd} 0 {FIRST_EDGE - PERIOD / 2 - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} "
              f"{high:.6g} {PERIOD:.6g})",
              f"rck ck_src ck_in {spice.SOURCE_OHMS}", f"ven en_src 0 {vdd}", f"ren en_src en_clk {CODE_OHMS}",
              "xbuf ck_in ck en_clk vdd vss clk_buf", "cw_ck ck vss 50f", ""]

    lines.append("* inputs and codes")
    for name, node in (("vinp", "inp"), ("vinn", "inn")):
        lines += [f"{name} {node}_src 0 pwl(0 {common:.6g} {FIRST_EDGE:.6g} {common:.6g})",
                  f"r{node} {node}_src {node} {spice.SOURCE_OHMS}"]
    for name, (width, _) in BUSES.items():
        for bit in range(width):
            lines += [f"vc_{name}_{bit} cs_{name}_{bit} 0 0",
                      f"rc_{name}_{bit} cs_{name}_{bit} {name}_{bit} {CODE_OHMS}"]
    pick_ramp = CLOCK_EDGE / 0.8
    lines += ["vc_sel cs_sel 0 0", f"rc_sel cs_sel sel {CODE_OHMS}",
              f"vc_force cs_force 0 {vdd}", f"rc_force cs_force force {CODE_OHMS}",
              f"vc_pick cs_pick 0 pulse(0 {vdd} {edge_time(0) + PICK_DELAY:.6g} {pick_ramp:.6g} {pick_ramp:.6g} "
              f"{PERIOD - pick_ramp:.6g} {2 * PERIOD:.6g})",
              f"rc_pick cs_pick pick {CODE_OHMS}", ""]

    ports = " ".join(f"{name}_{bit}" for name, (width, _) in BUSES.items() for bit in range(width - 1, -1, -1))
    lines += ["* slicer pair under test", f"xdut inp inn ck {ports} sel force pick d pd ib_dac vdd vss dfe_phase",
              f"cw_d d vss {OUTPUT_LOAD:.6g}", ""]

    # clk_buf's enable flop holds either state at the operating point, and in 7 of 30 tt samples it came up
    # disabled, which left the slicer tails unbiased for about 20 ns; it starts enabled, as after its
    # first falling edge with en high
    lines += [".ic v(xbuf.slave)=0"]

    # KLU finds the operating point singular on the unit nodes behind open enable switches;
    # a 1 Tohm shunt on every node removes that
    lines += [".options klu rshunt=1e12", ".save v(d) v(ck)", ".end", ""]
    return "\n".join(lines)


class Bench:
    """Runs the stages of a plan in one ngspice session, one stop point an edge."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.common = COMMON_RATIO * vdd
        self.level = 0.0
        self.codes = {}
        self.edge = 0
        self.pending = {}
        self.edges_used = 0
        self.slow_reads = 0

    def start(self):
        self.session.command(f"stop when time > {self.stop_time(0):.6g}",
                             f"tran {TIME_STEP:.6g} {edge_time(10000):.6g} 0 {MAX_STEP:.6g}")

    def stop_time(self, edge):
        return edge_time(edge) + UPDATE_DELAY

    def advance(self):
        """Resumes to the stop point after edge self.edge + 1 has evaluated."""
        self.edge += 1
        self.session.command("delete all", f"stop when time > {self.stop_time(self.edge):.6g}", "resume")

    def decision(self, edge):
        """The decision of an edge by the nearer rail, and whether d had settled within a fifth of vdd of it."""
        level = self.session.measure("decision", f"find v(d) at={edge_time(edge) + READ_DELAY:.6g}")
        clear = abs(level - self.vdd / 2) > 0.3 * self.vdd
        if not clear:
            self.slow_reads += 1
        return int(level > self.vdd / 2), clear

    def set_codes(self, codes):
        """Alters the code sources that change; returns the largest move of a threshold, at CODE_STEP a code."""
        commands = []
        before = dict(self.codes)
        for name, value in codes.items():
            width, signed = BUSES[name]
            old = bits(self.codes.get(name, 0), width, signed)
            for bit, level in enumerate(bits(value, width, signed)):
                if name not in self.codes or level != old[bit]:
                    commands.append(f"alter vc_{name}_{bit} dc = {level * self.vdd:.6g}")
            self.codes[name] = value
        if commands:
            self.session.command(*commands)

        def change(name):
            return abs(self.codes.get(name, 0) - before.get(name, 0))

        return max((change("h1") + change(OFFSET_BUS[s])) * CODE_STEP for s in SLICERS)

    def set_input(self, level):
        """Ramps the differential input to level for the edge two after the current one."""
        if level == self.level:
            return
        start = self.stop_time(self.edge) + 30e-12
        for name, sign in (("vinp", 1), ("vinn", -1)):
            old, new = self.common + sign * self.level / 2, self.common + sign * level / 2
            self.session.command(f"alter @{name}[pwl] = [ 0 {old:.9g} {start:.6g} {old:.9g} "
                                 f"{start + INPUT_EDGE:.6g} {new:.9g} ]")
        self.level = level

    def run(self, stages):
        self.start()
        stage, first = None, 0
        while True:
            if self.edge in self.pending:
                task = self.pending.pop(self.edge)
                task.record(*self.decision(self.edge))
            if stage is None or (all(task.finished for task in stage.tasks.values()) and not self.pending):
                stage = next(stages, None)
                if stage is None:
                    break
                settle = settle_edges(self.set_codes(stage.codes), stage.settled)
                first = max(self.edge + 2 + settle, 2 + WARMUP_EDGES)
            target = self.edge + 2
            task = stage.tasks.get(slicer_of(target))
            if task is not None and not task.finished:
                self.set_input(task.probe())
                if target >= first:
                    self.pending[target] = task
            self.advance()
        self.edges_used = self.edge

    def check_clock(self):
        """Fails a run whose ck did not start high, which it does only with the clk_buf enable set at the start."""
        level = self.session.measure("clock_start", f"find v(ck) at={CLOCK_CHECK:.6g}")
        if level < 0.9 * self.vdd:
            raise BenchError(f"ck starts at {level:.3f} V, so clk_buf started disabled")

    def buffer_delay(self):
        rise = self.session.measure("clock_rise", f"when v(ck)={self.vdd / 2:.6g} rise=2")
        delay = rise - edge_time(1)
        low, high = BUFFER_DELAY_RANGE
        if not low <= delay <= high:
            raise BenchError(f"clk_buf delay {delay * 1e12:.0f} ps lies outside the bench's timing window "
                             f"{low * 1e12:.0f} to {high * 1e12:.0f} ps")
        return delay


def main():
    corner = spice.Corner.from_environment()
    # the ranges are judged on the run without mismatch, and a sample measures the offsets alone to
    # keep the 30 samples of a corner within their CPU time
    ranges = not os.environ.get("SIGNOFF_SEED")
    session = spice.Session(corner, "slicer", deck(corner))
    results = {s: {} for s in SLICERS}
    try:
        bench = Bench(session, corner.vdd)
        bench.run(plan(results, ranges))
        bench.check_clock()
        delay = bench.buffer_delay()
    finally:
        cpu = session.close()

    found = figures(results, ranges)
    for s in SLICERS:
        found[f"trim_code_{s}"] = results[s]["trim_code"]
        found[f"trials_inferred_{s}"] = results[s]["trials_inferred"]
        if ranges:
            found[f"h1_step_mv_{s}"] = results[s]["h1_step"] * 1e3
    if ranges:
        found["h1_code_100mv"] = results["h1_code"]
    found["clock_buffer_delay_ps"] = delay * 1e12
    found["edges"] = bench.edges_used
    found["slow_decisions"] = bench.slow_reads
    found["cpu_s"] = cpu
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
