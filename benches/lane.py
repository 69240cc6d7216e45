#!/usr/bin/env python3
import argparse
import json
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ber, budget, cdr, params, pda, prbs, superpose  # noqa: E402
from simulation import measure, spice, stimulus, waveform  # noqa: E402

RATE = 2e9
UI = 500e-12
CLOCK_PERIOD = 2 * UI
WORD_PERIOD = 8 * UI
CLOCK_EDGE = 50e-12
DATA_EDGE = 60e-12
DRIVE = 0.8
SWING = 0.8
STEP = 25e-12
LANE_STEP = 30e-12
LANE_RELTOL = 3e-3
RESOLUTION = 5e-12
SETTLE_BITS = 40
COMPARED_BITS = 254
SENT_BITS = 381
DATA_START = 6e-9
PULSE_START = 10e-9
PULSE_GAP = 20e-9
PULSE_BEFORE = 2e-9
AGGRESSOR_LAG = 5e-9
AGGRESSOR_PHASES = (0.3, 0.7)
AGGRESSOR_SEEDS = (0x1A5, 0x0C3)
VICTIM_SEED = 0x5B
CODE_OHMS = 1000
# the slicer tails and reference lines start with the clock, and dfe_phase's tail bias line, which feeds
# four tails, settles in about 20 ns on the extraction at ss
TAIL_SETTLE = 24e-9
# codes change mid-gap, at least this long before the first decision that a DAC window reads, because the
# reference lines settle with a time constant of 0.85 ns at ss
CODE_SETTLE = 4e-9
DAC_START = 24 * CLOCK_PERIOD
DAC_GAP = 4
NOISE_POINTS = 10
NOISE_BAND = (1e6, 20e9)
CLOCK_SUPPLY_STEP = 50e-3
CLOCK_SUPPLY_CYCLES = 8
# aperture sweep: ramps as steep as the lane's bus transitions, crossing zero at stepped instants
APERTURE_SWING = 0.2
APERTURE_RAMP = 125e-12
APERTURE_SPAN = (15e-12, 115e-12)
APERTURE_STEP = 5e-12
APERTURE_START = DAC_START
# the slicer bus sits at rx_gain's common-mode reference, 0.64 of vdd
INPUT_COMMON_RATIO = 0.64
ERROR_MARGIN = 50e-3
# the retiming latches hold d and e from the rising edge after their sampling edge to the falling edge
# after that, so a decision is read midway between them
DECISION_READ = 1.25 * CLOCK_PERIOD
PHASES = 41
LOCK_STEP = 1e-12
LOCK_FIGURES = ("lock_from_peak_ps", "lock_from_centre_ps", "lock_early_votes", "lock_late_votes",
                "lock_vote_balance", "eye_height_at_lock_mv")
NEGLIGIBLE = 0.10
MEAN_LIMIT = 1.0
OFFSET_NAMES = ("offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb")


class LaneError(RuntimeError):
    pass


def rate_times(rate):
    """Times of the decks that follow the bit rate.

    The DAC deck starts after the tail bias has settled and gives each code change CODE_SETTLE,
    both in whole clock periods at any rate. The pulse windows must be whole clock periods apart,
    so that the kickback cancels in the Hadamard sums.
    """
    if not rate > 0:
        raise LaneError(f"bit rate {rate!r} is not positive")
    ui = 1 / rate
    period = 2 * ui
    if not np.isclose(PULSE_GAP / period, round(PULSE_GAP / period), rtol=0, atol=1e-6):
        raise LaneError(f"pulse windows {PULSE_GAP * 1e9:g} ns apart are not whole clock periods at {rate:g} b/s")
    dac_start = math.ceil(TAIL_SETTLE / period - 1e-6) * period
    return {"RATE": rate, "UI": ui, "CLOCK_PERIOD": period, "WORD_PERIOD": 8 * ui,
            "DAC_START": dac_start, "DAC_GAP": 2 * math.ceil(CODE_SETTLE / period - 2 - 1e-6),
            "APERTURE_START": dac_start, "DECISION_READ": 1.25 * period}


def use_rate(rate):
    globals().update(rate_times(rate))


@dataclass
class Codes:
    h1: int = 0
    dlev: int = 0
    offsets: tuple = (0, 0, 0, 0, 0, 0)


@dataclass
class Timing:
    sample_offset: float
    peak_offset: float
    launch: float


def bus(name, width):
    return " ".join(f"{name}_{bit}" for bit in range(width - 1, -1, -1))


def bus_bits(value, width, signed=False):
    try:
        return stimulus.code_bits(value, width, signed)
    except ValueError as problem:
        raise LaneError(str(problem)) from None


def code_sources(corner, levels):
    lines = []
    for node, level in levels.items():
        lines.append(f"vset_{node} set_{node} 0 {level * corner.vdd:.4f}")
        lines.append(f"rset_{node} set_{node} {node} {CODE_OHMS}")
    return lines


def lane_levels(codes, cal=0, force=0, pick=0, pd=0, en_clk=1, en_demux=1):
    levels = {"cal": cal, "force": force, "pick": pick, "pd": pd, "en_clk": en_clk, "en_demux": en_demux}
    buses = [("h1", codes.h1, 7, False), ("dlev", codes.dlev, 8, False)]
    for name, value in zip(OFFSET_NAMES, codes.offsets):
        buses.append((name, value, 7, True))
    for name, value, width, signed in buses:
        for bit, level in enumerate(bus_bits(value, width, signed)):
            levels[f"{name}_{bit}"] = level
    return levels


def lane_ports():
    return ("padp padn ck0 ck180 iref cal force pick pd en_clk en_demux "
            f"{bus('h1', 7)} {bus('offp_a', 7)} {bus('offn_a', 7)} {bus('offp_b', 7)} {bus('offn_b', 7)} "
            f"{bus('off_ea', 7)} {bus('off_eb', 7)} {bus('dlev', 8)} {bus('rx_data', 8)} {bus('rx_err', 8)} "
            "clk_word vdd vss")


def slicer_lane():
    """rx_lane without its demultiplexers and divider: the slicer bus loaded exactly as in the lane."""
    dropped = ("rx_data_", "rx_err_", "clk_word", "en_demux")
    kept, ports = [], []
    text = (ROOT / "analog" / "rx_lane.spice").read_text().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            ports = [word for word in words[2:] if not word.startswith(dropped)]
            kept.append(" ".join([".subckt", "rx_slicers"] + ports))
        elif not words or not (words[0].lower().startswith(("xdm", "xdiv")) or "ck500" in words or "ck250" in words):
            kept.append(line)
    if not ports:
        raise LaneError("analog/rx_lane.spice has no rx_lane subcircuit")
    return "\n".join(kept), " ".join(ports)


def clock_lines(corner, behavioural_until=None):
    """Clock phases from pulse sources, or up to behavioural_until from behavioural sources of the same shape."""
    ramp = CLOCK_EDGE / 0.8
    high = CLOCK_PERIOD / 2 - ramp
    if behavioural_until is None:
        sources = [f"vck0 ck0_src 0 pulse(0 {corner.vdd} {UI} {ramp} {ramp} {high} {CLOCK_PERIOD})",
                   f"vck180 ck180_src 0 pulse({corner.vdd} 0 {UI} {ramp} {ramp} {high} {CLOCK_PERIOD})"]
    else:
        points = [(0.0, 0.0)]
        for edge in UI + CLOCK_PERIOD * np.arange(int(behavioural_until // CLOCK_PERIOD) + 1):
            points += [(edge, 0.0), (edge + ramp, corner.vdd), (edge + ramp + high, corner.vdd),
                       (edge + 2 * ramp + high, 0.0)]
        sources = [stimulus.pwl_function_source("bck0", "ck0_src", points),
                   stimulus.pwl_function_source("bck180", "ck180_src",
                                                [(time, corner.vdd - level) for time, level in points])]
    return [sources[0], f"rck0 ck0_src ck0 {spice.SOURCE_OHMS}",
            sources[1], f"rck180 ck180_src ck180 {spice.SOURCE_OHMS}"]


def first_clock_edge():
    return UI + CLOCK_EDGE / 0.8 / 2


def sampling_edge(clock):
    """Instant at which the data slicer of phase A samples after its first clock edge."""
    return first_clock_edge() + clock.delay + clock.aperture_data


def supply_lines(corner):
    return [f".include {corner.header}", f".include {corner.netlist}", "",
            f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", "iref 0 iref 20u", "riref iref 0 1meg", ""]


def transient(stop, step=STEP):
    return f"tran {RESOLUTION} {stop:.6g} 0 {step}"


def lane_deck(corner, title, victim, aggressors, codes, analysis, probes, output, whole=True,
              behavioural_until=None, options=()):
    """Lane deck; with behavioural_until the clocks and drivers are behavioural sources, which set no breakpoints."""
    breakpoints = behavioural_until is None
    lines = [title] + supply_lines(corner)
    lines += [f".include {ROOT / 'channel' / 'host_lane.spice'}"]
    if whole:
        lines += [f".include {ROOT / 'analog' / 'rx_lane.spice'}"]
        instance = f"xlane {lane_ports()} rx_lane"
    else:
        subckt, ports = slicer_lane()
        lines += [subckt]
        instance = f"xlane {ports} rx_slicers"
    lines += clock_lines(corner, behavioural_until)
    lines += spice.driver_lines("tx", "txp", "txn", victim, breakpoints)
    lines += spice.driver_lines("a1", "a1p", "a1n", aggressors[0], breakpoints)
    lines += spice.driver_lines("a2", "a2p", "a2n", aggressors[1], breakpoints)
    lines += ["xchannel txp txn a1p a1n a2p a2n padp padn host_lane", ""]
    lines += code_sources(corner, lane_levels(codes))
    lines += ["", instance, ""] + list(options)
    lines += spice.control_lines(analysis, probes, output)
    return "\n".join(lines)


def buffer_delay(time, ck0, ckout, vdd, buffer_vdd=None):
    edges = measure.crossings(time, ck0, vdd / 2, rising=True)
    buffered = measure.crossings(time, ckout, (buffer_vdd or vdd) / 2, rising=True)
    delays = [buffered[buffered > edge][0] - edge for edge in edges[1:-1] if np.any(buffered > edge)]
    if not delays:
        raise LaneError("no buffered clock edge found")
    return float(np.median(delays))


HADAMARD = ((1, 1, 1), (1, -1, -1), (-1, 1, -1), (-1, -1, 1))


@dataclass
class Pulses:
    elapsed: np.ndarray
    victim: np.ndarray
    aggressors: tuple
    buffer_delay: float
    cpu: float


def pulse_responses(corner, codes):
    """Slicer-bus responses to single-UI pulses of the victim and both aggressors, clocks and slicers running.

    Four windows a whole number of clock periods apart carry the three pulses with the signs of
    HADAMARD, so each response is the signed mean of the windows with kickback and offset gone.
    The aggressors start AGGRESSOR_LAG after the victim, so that their small responses never
    meet the victim's peak in a slightly nonlinear front end, and early enough that the next
    window's victim pulse arrives after their record ends. The coupling capacitors keep a
    little of every earlier pulse as a baseline that is flat over a window, so each response
    is taken against its level before launch.
    """
    drives = [[(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]]
    for index, signs in enumerate(HADAMARD):
        for source, sign in enumerate(signs):
            start = PULSE_START + index * PULSE_GAP + (AGGRESSOR_LAG if source else 0.0)
            drives[source] += stimulus.pulse_points(start, UI, DATA_EDGE, sign * DRIVE)
    probes = ["v(xlane.vsp)", "v(xlane.vsn)", "v(ck0)", "v(xlane.cka)"]
    stop = PULSE_START + len(HADAMARD) * PULSE_GAP + AGGRESSOR_LAG - PULSE_BEFORE + 2 * RESOLUTION
    text = lane_deck(corner, "lane pulse responses", drives[0], drives[1:], codes,
                     transient(stop), probes, "pulse.txt", whole=False, behavioural_until=stop)
    cpu = spice.run_ngspice(corner, "pulse", text)
    waves = waveform.read_wrdata(corner.folder / "pulse.txt", probes, t_end=stop - RESOLUTION)
    time = waves["time"]
    slicer_bus = waves["v(xlane.vsp)"] - waves["v(xlane.vsn)"]
    elapsed = np.arange(-PULSE_BEFORE, PULSE_GAP - PULSE_BEFORE, RESOLUTION)
    responses = []
    for source in range(3):
        launch = PULSE_START + (AGGRESSOR_LAG if source else 0.0)
        windows = [waveform.sample(time, slicer_bus, launch + index * PULSE_GAP + elapsed)
                   for index in range(len(HADAMARD))]
        response = sum(signs[source] * window for signs, window in zip(HADAMARD, windows)) / len(HADAMARD)
        responses.append(response - response[elapsed < 0].mean())
    delay = buffer_delay(time, waves["v(ck0)"], waves["v(xlane.cka)"], corner.vdd)
    return Pulses(elapsed, responses[0], tuple(responses[1:]), delay, cpu)


def lane_launch(sampling_edge, offset):
    """Victim launch that puts the slicer's sampling instant offset after it, within one UI of DATA_START."""
    return DATA_START + (sampling_edge - offset - DATA_START) % UI


def superposed_lane(pulses, launch, instants):
    """Slicer-bus levels of the lane run at instants: the victim PRBS7 and both PRBS9 aggressors from their pulses."""
    victim_bits = prbs.prbs7(SENT_BITS, VICTIM_SEED)
    levels = superpose.sequence_levels(pulses.elapsed, pulses.victim, 2.0 * victim_bits - 1.0, launch, instants,
                                       UI, before=stimulus.pattern_mean(victim_bits, 1.0))
    for response, phase, seed in zip(pulses.aggressors, AGGRESSOR_PHASES, AGGRESSOR_SEEDS):
        bits = prbs.prbs9(SENT_BITS + 4, seed)
        levels += superpose.sequence_levels(pulses.elapsed, response, 2.0 * bits - 1.0, DATA_START + phase * UI,
                                            instants, UI, before=stimulus.pattern_mean(bits, 1.0))
    return levels


@dataclass
class Lock:
    offset: float
    early: int
    late: int
    points: int


def lock_offset(pulses, sampling_edge, peak):
    """Sampling time after the victim's launch at which an Alexander detector's votes balance.

    Each candidate phase launches the victim as the lane run would, so the aggressors keep
    their place against the clocks, and the edge is sampled half a UI after the data, over
    the bits that the lane compares.
    """
    bits = prbs.prbs7(SENT_BITS, VICTIM_SEED)[SETTLE_BITS:SETTLE_BITS + COMPARED_BITS + 1]
    positions = SETTLE_BITS + np.arange(len(bits) - 1)
    offsets = peak + np.arange(-UI / 2, UI / 2 + LOCK_STEP / 2, LOCK_STEP)
    votes = []
    for offset in offsets:
        launch = lane_launch(sampling_edge, offset)
        edges = superposed_lane(pulses, launch, launch + offset + (positions + 0.5) * UI)
        votes.append(cdr.alexander_votes(bits, edges))
    early, late = np.array(votes).T
    found, points = cdr.lock_phase(offsets, early, late)
    launch = lane_launch(sampling_edge, found)
    votes = cdr.alexander_votes(bits, superposed_lane(pulses, launch, launch + found + (positions + 0.5) * UI))
    return Lock(found, votes[0], votes[1], points)


def cursors_at(elapsed, response, instant, pattern):
    """h0 to h3 at instant, and the pattern's eye there without and with h1 removed."""
    train = superpose.cursor_train(elapsed, response, instant, UI, pre=1, post=24)
    plain, cancelled = superpose.eye_heights(train, pattern, pre=1)
    return {"h0": train[1], "h1": train[2], "h2": train[3], "h3": train[4], "plain": plain, "cancelled": cancelled}


@dataclass
class DacWindow:
    ramp: tuple
    cycles: int
    p: dict
    n: dict
    e: dict


# Codes a window: P (dfe_phase, pick = 1), N (dfe_phase, pick = 0), E (err_slicer, hsign = 1). N sees the
# ramp inverted, so that its negative thresholds fall on the same ramps. At code 60 every threshold lies
# between 125 and 155 mV (steps of 2.1 to 2.6 mV at every corner). A ramp resolves each threshold to half its
# rise a clock, so a step to about 0.03 mV a code.
DAC_WINDOWS = (
    DacWindow((-10e-3, 10e-3), 16, {}, {}, {}),
    DacWindow((110e-3, 170e-3), 24, {"h1": 60}, {"h1": 60}, {"dlev": 60}),
    DacWindow((110e-3, 170e-3), 24, {"offp": 60}, {"offn": -60}, {"h1": 60}),
    DacWindow((110e-3, 170e-3), 24, {}, {}, {"off": 60}),
)
DAC_BUSES = {"p": (("h1", 7, False), ("offp", 7, True), ("offn", 7, True)),
             "n": (("h1", 7, False), ("offp", 7, True), ("offn", 7, True)),
             "e": (("h1", 7, False), ("dlev", 8, False), ("off", 7, True))}


@dataclass
class DacCurves:
    h1: float
    h1_n: float
    dlev: float
    err_h1: float
    offset_p: float
    offset_n: float
    err_offset: float
    thresholds: dict
    cpu: float

    @property
    def offset(self):
        return (self.offset_p + self.offset_n) / 2


def window_start(index):
    return DAC_START + sum(window.cycles + DAC_GAP for window in DAC_WINDOWS[:index]) * CLOCK_PERIOD


def window_measured(slicer, index):
    return index == 0 or bool(getattr(DAC_WINDOWS[index], slicer))


def code_schedule(prefix, width, signed, codes, vdd):
    """PWL sources for one code bus that takes codes[i] from the gap before window i."""
    lines = []
    for bit in range(width):
        levels = [bus_bits(code, width, signed)[bit] * vdd for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            switch = window_start(index) - DAC_GAP * CLOCK_PERIOD / 2
            points += [(switch, levels[index - 1]), (switch + 50e-12, levels[index])]
        node = f"{prefix}_{bit}"
        lines.append(stimulus.pwl_source(f"vset_{node}", f"set_{node}", stimulus.dedupe(points)))
        lines.append(f"rset_{node} set_{node} {node} {CODE_OHMS}")
    return lines


def dac_curves(corner):
    """Thresholds of a data slicer P and N and an error slicer against their codes, from slow input ramps.

    Each slicer has its own 50 ohm input resistors, because kickback through a shared one
    shows up as offset. Each also has its own rx_bias, because on one ib_dac shared by the
    three slicers the step read far smaller than on a slicer alone. Steps are taken against
    the code-zero thresholds of the first window.
    """
    points = []
    for index, window in enumerate(DAC_WINDOWS):
        begin = window_start(index)
        points += [(begin, window.ramp[0]), (begin + window.cycles * CLOCK_PERIOD, window.ramp[1])]
    points = [(0.0, points[0][1])] + points
    stop = points[-1][0] + CLOCK_PERIOD

    common = INPUT_COMMON_RATIO * corner.vdd
    lines = ["dac code curves"] + supply_lines(corner) + clock_lines(corner, behavioural_until=stop)
    lines += [stimulus.pwl_function_source("binp", "inp_src", [(t, common + v / 2) for t, v in points]),
              stimulus.pwl_function_source("binn", "inn_src", [(t, common - v / 2) for t, v in points])]
    for slicer, buses in DAC_BUSES.items():
        positive, negative = ("inn_src", "inp_src") if slicer == "n" else ("inp_src", "inn_src")
        lines += [f"r{slicer}inp {positive} {slicer}_inp {spice.SOURCE_OHMS}",
                  f"r{slicer}inn {negative} {slicer}_inn {spice.SOURCE_OHMS}"]
        for name, width, signed in buses:
            codes = [getattr(window, slicer).get(name, 0) for window in DAC_WINDOWS]
            lines += code_schedule(f"{slicer}_{name}", width, signed, codes, corner.vdd)
    lines += code_sources(corner, {"force": 1, "pick_p": 1, "pick_n": 0, "pd": 0, "en_clk": 1})
    for slicer in DAC_BUSES:
        lines += [f"iref_{slicer} 0 iref_{slicer} 20u", f"riref_{slicer} iref_{slicer} 0 1meg",
                  f"xbias_{slicer} iref_{slicer} pd ib_ctle_{slicer} ib_gain_{slicer} ib_dac_{slicer} ib_tail_{slicer} "
                  "vdd vss rx_bias",
                  f"rctle_{slicer} ib_ctle_{slicer} vss 10k", f"rgain_{slicer} ib_gain_{slicer} vss 10k"]
    lines += ["xbufa ck0 cka en_clk vdd vss clk_buf", "xbufn ck0 ckn en_clk vdd vss clk_buf",
              f"xp p_inp p_inn cka {bus('p_h1', 7)} {bus('p_offp', 7)} {bus('p_offn', 7)} vss force pick_p dp "
              "pd ib_dac_p vdd vss dfe_phase",
              f"xn n_inp n_inn ckn {bus('n_h1', 7)} {bus('n_offp', 7)} {bus('n_offn', 7)} vss force pick_n dn "
              "pd ib_dac_n vdd vss dfe_phase",
              f"xe e_inp e_inn cka {bus('e_h1', 7)} vdd {bus('e_dlev', 8)} {bus('e_off', 7)} de pd ib_dac_e vdd vss "
              "err_slicer", ""]
    probes = ["v(p_inp)", "v(p_inn)", "v(n_inp)", "v(n_inn)", "v(e_inp)", "v(e_inn)",
              "v(cka)", "v(ckn)", "v(dp)", "v(dn)", "v(de)"]
    lines += spice.control_lines(transient(stop), probes, "dac.txt")
    cpu = spice.run_ngspice(corner, "dac", "\n".join(lines))
    waves = waveform.read_wrdata(corner.folder / "dac.txt", probes, t_end=stop - RESOLUTION)

    thresholds = {}
    for slicer, clock in (("p", "v(cka)"), ("n", "v(ckn)"), ("e", "v(cka)")):
        thresholds[slicer] = slicer_thresholds(waves, slicer, clock, corner.vdd)

    def step(slicer, name):
        index = next(index for index, window in enumerate(DAC_WINDOWS) if name in getattr(window, slicer))
        return (thresholds[slicer][index] - thresholds[slicer][0]) / getattr(DAC_WINDOWS[index], slicer)[name]

    return DacCurves(
        h1=step("p", "h1"), h1_n=-step("n", "h1"), dlev=step("e", "dlev"), err_h1=step("e", "h1"),
        offset_p=step("p", "offp"), offset_n=step("n", "offn"), err_offset=step("e", "off"),
        thresholds=thresholds, cpu=cpu)


def slicer_thresholds(waves, slicer, clock, vdd):
    """Threshold of the slicer in each window that sets one of its codes, and in the code-zero window."""
    time = waves["time"]
    edges = measure.crossings(time, waves[clock], vdd / 2, rising=True)
    edges = edges[edges + DECISION_READ < time[-1]]
    differential = waveform.sample(time, waves[f"v({slicer}_inp)"] - waves[f"v({slicer}_inn)"], edges)
    decisions = waveform.sample(time, waves[f"v(d{slicer})"], edges + DECISION_READ) > vdd / 2
    thresholds = {}
    for index, window in enumerate(DAC_WINDOWS):
        if not window_measured(slicer, index):
            continue
        begin = window_start(index)
        inside = (edges > begin + 2 * CLOCK_PERIOD) & (edges < begin + (window.cycles - 1) * CLOCK_PERIOD)
        inputs, decided = differential[inside], decisions[inside]
        try:
            if inputs[-1] < inputs[0]:
                thresholds[index] = -ramp_threshold(-inputs, ~decided)
            else:
                thresholds[index] = ramp_threshold(inputs, decided)
        except LaneError as problem:
            raise LaneError(f"slicer {slicer.upper()}, window {index}: {problem}") from None
    return thresholds


@dataclass
class FrontEnd:
    noise_rms: float
    offset_cal: float
    cpu: float


def frontend_noise(corner, codes):
    """Output noise of the front end at the slicer bus by .noise, and the bus offset with cal asserted.

    The slicers hang on the bus with both clocks held low. The sparse solver is kept because
    KLU breaks .noise.
    """
    subckt, ports = slicer_lane()
    lines = ["front-end noise"] + supply_lines(corner)
    lines += [f".include {ROOT / 'channel' / 'host_lane.spice'}", subckt]
    lines += ["vck0 ck0 0 0", "vck180 ck180 0 0",
              f"vtxp txp_src 0 dc 0 ac 1", f"rtxp txp_src txp {spice.SOURCE_OHMS}",
              f"vtxn txn_src 0 dc 0", f"rtxn txn_src txn {spice.SOURCE_OHMS}"]
    for name in ("a1p", "a1n", "a2p", "a2n"):
        lines += [f"r{name} {name} 0 {spice.SOURCE_OHMS}"]
    lines += ["xchannel txp txn a1p a1n a2p a2n padp padn host_lane", ""]
    lines += code_sources(corner, lane_levels(codes))
    lines += ["", f"xlane {ports} rx_slicers", "",
              ".control", f"noise v(xlane.vsp,xlane.vsn) vtxp dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}",
              "setplot noise2", "print onoise_total",
              f"alter vset_cal = {corner.vdd}", "op",
              "let bus_offset_cal = v(xlane.vsp) - v(xlane.vsn)", "print bus_offset_cal",
              "quit", ".endc", ".end", ""]
    cpu = spice.run_ngspice(corner, "noise", "\n".join(lines))
    log = (corner.folder / "noise.log").read_text()
    return FrontEnd(printed(log, "onoise_total"), printed(log, "bus_offset_cal"), cpu)


def printed(log, name):
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, flags=re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise LaneError(f"{name} printed {len(values)} times in the log, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise LaneError(f"{name} reads {values[0]!r}") from None
    if not np.isfinite(value):
        raise LaneError(f"{name} is not finite")
    return value


@dataclass
class ClockSupply:
    delay: float
    change: float
    aperture_data: float
    aperture_error: float
    cpu: float


def aperture_crossings(buffer_estimate):
    """Zero crossings of the aperture sweep, one a clock cycle from APERTURE_START, rising and falling in turn.

    The crossings step through APERTURE_SPAN after the estimated buffered edge, those of the falling
    ramps half a step later than those of the rising ones.
    """
    rising_delays = np.arange(APERTURE_SPAN[0], APERTURE_SPAN[1] + APERTURE_STEP / 2, 2 * APERTURE_STEP)
    delays = np.column_stack([rising_delays, rising_delays + APERTURE_STEP]).ravel()[:-1]
    cycles = round(APERTURE_START / CLOCK_PERIOD) + np.arange(len(delays))
    edges = first_clock_edge() + cycles * CLOCK_PERIOD
    return edges + buffer_estimate + delays, (np.arange(len(delays)) % 2) == 0


def aperture_points(crossings, rising, common, sign):
    half = APERTURE_SWING / 2
    level = -half
    points = [(0.0, common + sign * level / 2)]
    for crossing, up in zip(crossings, rising):
        target = half if up else -half
        points += [(crossing - APERTURE_RAMP / 2, common + sign * level / 2),
                   (crossing + APERTURE_RAMP / 2, common + sign * target / 2)]
        level = target
    return points


def sampling_instant(delays, rising, decisions):
    """Delay after the buffered edge at which a crossing of the slicer input stops deciding the new level.

    A rising crossing before the slicer samples gives 1 and a falling one gives 0. The instant of
    each direction is taken midway between its last early and first late crossing, and the two are
    averaged so that the slicer's offset drops out.
    """
    instants = []
    for direction in (True, False):
        chosen = rising == direction
        order = np.argsort(delays[chosen])
        ordered = delays[chosen][order]
        early = decisions[chosen][order] == direction
        changes = np.flatnonzero(np.diff(early.astype(int)) != 0)
        if not early[0] or early[-1] or len(changes) != 1:
            raise LaneError(f"{'rising' if direction else 'falling'} aperture sweep gave no single change "
                            f"({len(changes)} changes)")
        instants.append((ordered[changes[0]] + ordered[changes[0] + 1]) / 2)
    return float(np.mean(instants))


def clock_supply(corner, buffer_estimate):
    """clk_buf delay at its supply and at CLOCK_SUPPLY_STEP below, loaded as clk_buf A in the lane,
    and the sampling instants of a data slicer and an error slicer after the buffered edge.

    Only the buffer's own supply steps, so the change is the buffer's sensitivity alone. The
    slicers see a sweep of steep ramps while the supply is nominal.
    """
    crossings, rising = aperture_crossings(buffer_estimate)
    half = (np.ceil(crossings[-1] / CLOCK_PERIOD) + 2) * CLOCK_PERIOD
    stop = half + CLOCK_SUPPLY_CYCLES * CLOCK_PERIOD + CLOCK_PERIOD
    low = corner.vdd - CLOCK_SUPPLY_STEP
    common = INPUT_COMMON_RATIO * corner.vdd
    lines = ["clock buffer supply sensitivity"] + supply_lines(corner) + clock_lines(corner, behavioural_until=stop)
    lines += [stimulus.pwl_source("vddck", "vddck", [(0.0, corner.vdd), (half, corner.vdd),
                                                       (half + 1e-9, low)])]
    lines += code_sources(corner, {"pd": 0, "en_clk": 1, "force": 1, "pick": 1, "en_demux": 1})
    lines += [stimulus.pwl_function_source("binp", "inp_src", aperture_points(crossings, rising, common, 1)),
              stimulus.pwl_function_source("binn", "inn_src", aperture_points(crossings, rising, common, -1)),
              "vslow slow 0 0"]
    for slicer in ("d", "e"):
        lines += [f"r{slicer}inp inp_src {slicer}_inp {spice.SOURCE_OHMS}",
                  f"r{slicer}inn inn_src {slicer}_inn {spice.SOURCE_OHMS}"]
    lines += ["xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias",
              "rctle_load ib_ctle vss 10k", "rgain_load ib_gain vss 10k",
              "xbuf ck0 cka en_clk vddck vss clk_buf",
              f"xphase d_inp d_inn cka {' '.join(['vss'] * 21)} vss force pick d pd ib_dac vdd vss dfe_phase",
              f"xerr e_inp e_inn cka {' '.join(['vss'] * 7)} vdd {' '.join(['vss'] * 15)} e pd ib_dac vdd vss "
              "err_slicer",
              "xdmd d cka slow slow qd3 qd2 qd1 qd0 en_demux vdd vss demux_1to4",
              "xdme e cka slow slow qe3 qe2 qe1 qe0 en_demux vdd vss demux_1to4",
              "cw_cka cka vss 50f", ""]
    probes = ["v(ck0)", "v(cka)", "v(d)", "v(e)"]
    lines += spice.control_lines(transient(stop), probes, "clock.txt")
    cpu = spice.run_ngspice(corner, "clock", "\n".join(lines))
    waves = waveform.read_wrdata(corner.folder / "clock.txt", probes, t_end=stop - RESOLUTION)
    time = waves["time"]
    first = time < half
    second = time > half + 2e-9
    before = buffer_delay(time[first], waves["v(ck0)"][first], waves["v(cka)"][first], corner.vdd)
    after = buffer_delay(time[second], waves["v(ck0)"][second], waves["v(cka)"][second], corner.vdd, low)

    clock_edges = measure.crossings(time[first], waves["v(cka)"][first], corner.vdd / 2, rising=True)
    edges = clock_edges[np.searchsorted(clock_edges, crossings - CLOCK_PERIOD / 2)]
    instants = []
    for output in ("v(d)", "v(e)"):
        decisions = waveform.sample(time, waves[output], edges + DECISION_READ) > corner.vdd / 2
        try:
            instants.append(sampling_instant(crossings - edges, rising, decisions))
        except LaneError as problem:
            raise LaneError(f"slicer {output}: {problem}") from None
    return ClockSupply(before, after - before, instants[0], instants[1], cpu)


def ramp_threshold(inputs, decisions):
    """Input at the first 0 -> 1 change of a rising ramp; fails unless the decisions change once."""
    changes = np.flatnonzero(np.diff(decisions.astype(int)) != 0)
    if len(changes) == 0:
        raise LaneError("slicer never changed over the ramp")
    if decisions[0] or not decisions[-1] or len(changes) > 3:
        raise LaneError(f"slicer ramp is not monotonic ({len(changes)} changes)")
    first = changes[0]
    return float((inputs[first] + inputs[first + 1]) / 2)


def lane_stop():
    """End of the whole-lane run: the settling and compared bits in whole words, and three spare word clocks."""
    words = -(-(SETTLE_BITS + COMPARED_BITS) // 8)
    return (words + 3) * WORD_PERIOD


def lane_run(corner, codes, timing, victim_bits):
    aggressors = []
    for phase, seed in zip(AGGRESSOR_PHASES, AGGRESSOR_SEEDS):
        bits = prbs.prbs9(SENT_BITS + 4, seed)
        aggressors.append(stimulus.pwl_nrz(bits, UI, DATA_EDGE, DRIVE, DATA_START + phase * UI))
    victim = stimulus.pwl_nrz(victim_bits, UI, DATA_EDGE, DRIVE, timing.launch)
    stop = lane_stop()
    probes = ["v(padp)", "v(padn)", "v(xlane.vsp)", "v(xlane.vsn)", "v(xlane.ck250)", "v(xlane.cka)",
              "v(xlane.ckb)", "i(vdd)"]
    probes += [f"v(rx_data_{bit})" for bit in range(8)] + [f"v(rx_err_{bit})" for bit in range(8)]
    # Every corner of a PWL or pulse source is a breakpoint that cuts the next step to a tenth, so
    # this deck drives behavioural sources. Against the PWL deck (tt and ff, schematic) it kept every
    # bit, moved both eye figures by under 0.8% and took 0.7 of the CPU time. The common-mode swing, a
    # peak-to-peak of kickback spikes that follows the step size, read 7 to 8% lower (8% higher at
    # trtol = 1). Device bypass is left off, because at ff it gave a false operating point.
    # A looser reltol and a longer largest step cut the Newton iterations by 29% in the first 30 ns at tt
    # and moved the slicer bus by 0.85 mV rms (3.3 mV at most). The block decks keep the default reltol,
    # because their thresholds and pulse responses are read to a fraction of a millivolt.
    text = lane_deck(corner, "lane prbs7", victim, aggressors, codes, transient(stop, LANE_STEP), probes,
                     "lane.txt", behavioural_until=stop, options=[f".options reltol={LANE_RELTOL:g}"])
    cpu = spice.run_ngspice(corner, "lane", text)
    return waveform.read_wrdata(corner.folder / "lane.txt", probes, t_end=stop - RESOLUTION), cpu


def received_stream(waves, prefix, vdd):
    time = waves["time"]
    edges = measure.crossings(time, waves["v(xlane.ck250)"], vdd / 2, rising=True)
    edges = edges[edges + WORD_PERIOD / 2 < time[-1]]
    columns = [waves[f"v({prefix}_{bit})"] for bit in range(8)]
    return measure.serialise(measure.digital_words(time, columns, edges, vdd, WORD_PERIOD / 2))


def error_slicer_check(levels, errors, first_phase_a, h1_volts, dlev_volts, margin=ERROR_MARGIN):
    """Clear mismatches of rx_err against the sampled slicer input less the intended threshold.

    Error slicer A (even stream positions) compares against dlev + h1, B against dlev - h1.
    Only bits farther than margin from the threshold are judged. The margin covers the error
    slicers' DAC error, whose code curves are not measured in this bench, while a swapped
    hsign moves both thresholds by 2 h1.
    """
    positions = np.arange(len(levels))
    phase_a = (positions % 2) == (0 if first_phase_a else 1)
    thresholds = np.where(phase_a, dlev_volts + h1_volts, dlev_volts - h1_volts)
    clear = np.abs(levels - thresholds) > margin
    expected = levels > thresholds
    mismatches = int(np.sum(clear & (expected != errors.astype(bool))))
    return mismatches, int(np.sum(clear))


@dataclass
class LaneModel:
    pulses: Pulses
    dac: DacCurves
    frontend: FrontEnd
    clock: ClockSupply
    sampling: float
    peak: float
    lock: Lock
    at_lock: dict
    parameters: dict
    figures: dict


def build_model(corner, generator):
    """Block decks at the corner, then the peak-distortion eye, the budgets and the parameter set."""
    dac = dac_curves(corner)
    # a weak sub-DAC is a figure to print, a step that runs backwards or past any range is a broken deck
    for name in ("h1", "dlev", "err_h1"):
        value = getattr(dac, name)
        if not 0 < value < 20e-3:
            raise LaneError(f"{name} step of {value * 1e3:.3f} mV a code is not a working DAC step")
    pulses = pulse_responses(corner, Codes())
    frontend = frontend_noise(corner, Codes())
    clock = clock_supply(corner, pulses.buffer_delay)
    peak = measure.pulse_cursors(pulses.elapsed, pulses.victim, 0.0, UI).t_peak
    lock = lock_offset(pulses, sampling_edge(clock), peak)
    sampling = lock.offset
    at_lock = cursors_at(pulses.elapsed, pulses.victim, sampling, prbs.prbs7(127, VICTIM_SEED))

    # peak-distortion eye against phase
    elapsed = pulses.elapsed
    phases = peak + np.linspace(-UI / 2, UI / 2, PHASES)
    post = int((elapsed[-1] - phases[-1]) // UI)
    aggressors = [(elapsed, response) for response in pulses.aggressors]
    eye = pda.inner_eye(elapsed, pulses.victim, aggressors, phases, UI, NEGLIGIBLE, pre=1, post=post)

    # voltage and timing budgets
    step_mv = max(dac.h1, abs(dac.offset)) * 1e3
    voltage = budget.VoltageBudget(frontend.noise_rms * 1e3, budget.RESIDUAL_OFFSET_MV, step_mv)
    budgeted = voltage.height(eye.heights * 1e3)
    alone = voltage.height(eye.victim * 1e3)
    best = int(np.argmax(budgeted))
    timing = budget.TimingBudget(abs(clock.change) * 1e12)
    open_width, width = timing.width(phases, budgeted, UI)
    # a closed eye without aggressors leaves the cost undefined; its row then has no figure and fails
    cost = budget.aggressor_cost(float(alone.max()), float(budgeted[best])) if alone.max() > 0 else None

    # error rate at the eye centre
    half = eye.heights * 1e3 / 2
    slopes = np.abs(np.diff(half)) / (np.diff(phases) * 1e12)
    slope = float(max(slopes[max(best - 1, 0)], slopes[min(best, len(slopes) - 1)]))
    margin = half[best] - voltage.residual_offset_mv - voltage.dac_step_mv / 2
    rate = ber.gaussian_tail(margin, voltage.noise_rms_mv, timing.jitter_rms_ps, slope)
    at_lock_budgeted = float(np.interp(sampling, phases, budgeted))
    at_lock_eye = float(np.interp(sampling, phases, eye.heights))

    parameters = lane_parameters(corner, generator, pulses, dac, frontend, sampling, post)
    figures = {
        "eye_height_mv": float(budgeted[best]),
        "eye_width_ui": width,
        "aggressor_cost_pct": cost,
        "eye_height_without_aggressors_mv": float(alone.max()),
        "pda_inner_eye_mv": float(eye.heights[best] * 1e3),
        "pda_victim_eye_mv": float(eye.victim[best] * 1e3),
        "pda_aggressor_sum_mv": eye.aggressor_sum * 1e3,
        "aggressor_1_worst_mv": eye.aggressor_worst[0] * 1e3,
        "aggressor_2_worst_mv": eye.aggressor_worst[1] * 1e3,
        "aggressor_residue_mv": max(residue(elapsed, response) for response in pulses.aggressors) * 1e3,
        "eye_phase_ps": (phases[best] - peak) * 1e12,
        "eye_open_width_ui": open_width,
        "noise_rms_mv": voltage.noise_rms_mv,
        "noise_deduction_mv": voltage.noise_mv,
        "residual_offset_mv": voltage.residual_offset_mv,
        "residual_offset_from_specification": 1,
        "offset_deduction_mv": voltage.offset_mv,
        "dac_step_deduction_mv": voltage.dac_step_mv,
        "jitter_rms_ps": timing.jitter_rms_ps,
        "jitter_deduction_ps": timing.jitter_ps,
        "duty_cycle_error_ps": timing.duty_cycle_ps,
        "clock_supply_step_mv": CLOCK_SUPPLY_STEP * 1e3,
        "clock_supply_deduction_ps": timing.supply_ps,
        "clock_buffer_ps": clock.delay * 1e12,
        "aperture_data_ps": clock.aperture_data * 1e12,
        "aperture_error_ps": clock.aperture_error * 1e12,
        "ber_log10_estimate": rate.log10,
        "ber_margin_mv": rate.margin_mv,
        "ber_sigma_mv": rate.sigma_mv,
        "h0_mv": parameters["cursors_mv"][1],
        "h1_mv": parameters["cursors_mv"][2],
        "sampling_offset_ps": sampling * 1e12,
        "peak_offset_ps": peak * 1e12,
        "lock_from_peak_ps": (sampling - peak) * 1e12,
        "lock_from_centre_ps": (sampling - phases[best]) * 1e12,
        "lock_early_votes": lock.early,
        "lock_late_votes": lock.late,
        "lock_vote_balance": (lock.early - lock.late) / max(lock.early + lock.late, 1),
        "lock_points": lock.points,
        "eye_height_at_lock_mv": at_lock_budgeted,
        "pda_inner_eye_at_lock_mv": at_lock_eye * 1e3,
        "h2_mv": at_lock["h2"] * 1e3,
        "h3_mv": at_lock["h3"] * 1e3,
        "pattern_eye_plain_at_lock_mv": at_lock["plain"] * 1e3,
        "pattern_eye_dfe_at_lock_mv": at_lock["cancelled"] * 1e3,
        "dac_h1_mv": dac.h1 * 1e3,
        "dac_h1_n_mv": dac.h1_n * 1e3,
        "dac_dlev_mv": dac.dlev * 1e3,
        "dac_err_h1_mv": dac.err_h1 * 1e3,
        "dac_offset_p_mv": dac.offset_p * 1e3,
        "dac_offset_n_mv": dac.offset_n * 1e3,
        "dac_err_offset_mv": dac.err_offset * 1e3,
        "bus_offset_cal_mv": frontend.offset_cal * 1e3,
        "phase_b_offsets_from_phase_a": 1,
        "pulse_cpu_s": pulses.cpu,
        "dac_cpu_s": dac.cpu,
        "noise_cpu_s": frontend.cpu,
        "clock_cpu_s": clock.cpu,
    }
    for name, value in parameters["slicer_offsets_mv"].items():
        figures[f"slicer_offset_{name}_mv"] = value
    if cost is None:
        del figures["aggressor_cost_pct"]
        print("aggressor cost is not defined: the budgeted eye without aggressors is closed", file=sys.stderr)
    return LaneModel(pulses, dac, frontend, clock, sampling, peak, lock, at_lock, parameters, figures)


def residue(elapsed, response):
    """RMS of an aggressor record after launch outside the span whose cursors the model sums."""
    start, stop = pda.significant_span(elapsed, response, NEGLIGIBLE, UI)
    outside = (elapsed >= 0) & ((elapsed < start) | (elapsed > stop))
    if not np.any(outside):
        return 0.0
    return float(np.sqrt(np.mean(response[outside] ** 2)))


def lane_parameters(corner, generator, pulses, dac, frontend, sampling, post):
    """Word-level parameter set: cursors at the lane's sampling phase, DAC steps, thresholds and noise.

    Phase B's slicers are the same cells on the same bus as phase A's and the run holds no
    mismatch, so their code-zero thresholds are taken from phase A's.
    """
    elapsed = pulses.elapsed
    cursors = waveform.sample(elapsed, pulses.victim, sampling + np.arange(-1, post + 1) * UI)
    aggressors = []
    for response in pulses.aggressors:
        count = int((elapsed[-1] - sampling) // UI) + 1
        values = waveform.sample(elapsed, response, sampling + np.arange(count) * UI)
        start, stop = pda.significant_span(elapsed, response, NEGLIGIBLE, UI)
        kept = (sampling + np.arange(count) * UI >= start) & (sampling + np.arange(count) * UI <= stop)
        aggressors.append(values[kept] * 1e3)
    bus = frontend.offset_cal
    zero = {slicer: dac.thresholds[slicer][0] for slicer in "pne"}
    offsets = {"pa": zero["p"] - bus, "na": zero["n"] - bus, "ea": zero["e"] - bus}
    offsets.update({"pb": offsets["pa"], "nb": offsets["na"], "eb": offsets["ea"]})
    return params.lane_parameters(
        generator, corner.name, round(UI * 1e12, 6), 1, cursors * 1e3, aggressors,
        {"h1": dac.h1 * 1e3, "offset": dac.offset * 1e3, "dlev": dac.dlev * 1e3,
         "err_h1": dac.err_h1 * 1e3, "err_offset": dac.err_offset * 1e3},
        {name: value * 1e3 for name, value in offsets.items()}, frontend.noise_rms * 1e3)


def decide_codes(corner):
    """Codes of the transistor lane: the logic's bring-up on the word-level lane with this corner's parameters."""
    work = corner.folder / "training"
    work.mkdir(exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([sys.executable, str(ROOT / "verif" / "train.py"), str(corner.folder / "params.json"),
                             str(corner.folder / "codes.json"), str(work)],
                            cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (corner.folder / "training.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LaneError(f"training of the logic on the model failed: {result.stderr.strip()[-300:]}")
    trained = json.loads((corner.folder / "codes.json").read_text())
    codes = Codes(h1=trained["h1"], dlev=trained["dlev"],
                  offsets=tuple(trained[name] for name in OFFSET_NAMES))
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return codes, cpu


def model_agreement(lane_model, launch, compared, t_first, transistor_height):
    """Model eye on the run's own sequences and phases against the transistor eye, both with h1 fitted out."""
    levels = superposed_lane(lane_model.pulses, launch, t_first + np.arange(len(compared)) * UI)
    signs = 2.0 * np.asarray(compared, dtype=float) - 1.0
    height = measure.h1_removed_height(levels, signs)[0]
    error = 100.0 * abs(height - transistor_height) / transistor_height
    return height, error


def main(argv=None):
    options = argparse.ArgumentParser(description="lane model and transistor lane at one corner")
    options.add_argument("--model", action="store_true", help="stop after the block decks and the model")
    options.add_argument("--rate", type=float, default=RATE, help="bit rate in b/s (default %(default)g)")
    arguments = options.parse_args(argv)
    default_rate = arguments.rate == RATE
    use_rate(arguments.rate)
    corner = spice.Corner.from_environment()
    command = "benches/lane.py --model" if arguments.model else "benches/lane.py"
    if not default_rate:
        command += f" --rate {arguments.rate / 1e9:g}e9"
    generator = f"{command} at corner {corner.name}"

    lane_model = build_model(corner, generator)
    params.write(corner.folder / "params.json", lane_model.parameters)
    cpu = sum(lane_model.figures[name] for name in ("pulse_cpu_s", "dac_cpu_s", "noise_cpu_s", "clock_cpu_s"))
    if arguments.model:
        extra = {} if default_rate else {"bit_rate_gbps": arguments.rate * 1e-9}
        print_figures({**lane_model.figures, "cpu_s": cpu, **extra})
        return

    victim_bits = prbs.prbs7(SENT_BITS, VICTIM_SEED)
    codes, training_cpu = decide_codes(corner)
    launch = lane_launch(sampling_edge(lane_model.clock), lane_model.sampling)
    timing = Timing(lane_model.sampling, lane_model.peak, launch)
    waves, seconds = lane_run(corner, codes, timing, victim_bits)
    figures = lane_figures(corner, waves, codes, timing, victim_bits, lane_model)
    figures.update({
        "h0_mv": lane_model.at_lock["h0"] * 1e3,
        "h1_mv": lane_model.at_lock["h1"] * 1e3,
        "h2_mv": lane_model.at_lock["h2"] * 1e3,
        "h3_mv": lane_model.at_lock["h3"] * 1e3,
        "predicted_plain_mv": lane_model.at_lock["plain"] * 1e3,
        "predicted_dfe_mv": lane_model.at_lock["cancelled"] * 1e3,
        "sampling_offset_ps": lane_model.sampling * 1e12,
        **{name: lane_model.figures[name] for name in LOCK_FIGURES},
        "model_eye_height_mv": lane_model.figures["eye_height_mv"],
        "clock_buffer_ps": lane_model.clock.delay * 1e12,
        "aperture_data_ps": lane_model.clock.aperture_data * 1e12,
        "aperture_error_ps": lane_model.clock.aperture_error * 1e12,
        "dac_step_mv": lane_model.dac.h1 * 1e3,
        "dac_dlev_mv": lane_model.dac.dlev * 1e3,
        "dac_err_h1_mv": lane_model.dac.err_h1 * 1e3,
        "slicer_threshold_mv": lane_model.dac.thresholds["p"][0] * 1e3,
        "h1_code": codes.h1,
        "dlev_code": codes.dlev,
        **{f"{name}_code": value for name, value in zip(OFFSET_NAMES, codes.offsets)},
        "model_cpu_s": cpu,
        "training_cpu_s": training_cpu,
        "lane_cpu_s": seconds,
        "lane_cpu_per_bit_s": seconds / (lane_stop() / UI),
        "cpu_s": cpu + training_cpu + seconds,
    })
    if not default_rate:
        figures["bit_rate_gbps"] = arguments.rate * 1e-9
    extracted = spice.dfe_phase_extracted(corner.netlist)
    figures["dfe_phase_extracted"] = int(extracted)
    if corner.name != "tt" and not extracted:
        # the every-corner row needs the drawn dfe_phase; the schematic result is printed apart
        figures["bit_errors_schematic"] = figures.pop("bit_errors")
    print_figures(figures)
    if figures["pad_mean_pct"] > MEAN_LIMIT:
        raise LaneError(f"mean pad differential {figures['pad_mean_pct']:.3f}% of the swing exceeds {MEAN_LIMIT}%")
    if figures["error_slicer_judged"] < 50:
        raise LaneError(f"only {figures['error_slicer_judged']} error-slicer decisions were clear of the threshold")


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def lane_figures(corner, waves, codes, timing, victim_bits, lane_model):
    offset, launch = timing.sample_offset, timing.launch
    received = received_stream(waves, "rx_data", corner.vdd)[:SETTLE_BITS + COMPARED_BITS]
    unique = 1
    try:
        comparison = measure.align_and_compare(victim_bits, received, settle_bits=SETTLE_BITS,
                                               min_compared=COMPARED_BITS, max_latency=126)
    except measure.AlignmentError:
        # a lane with many errors has no clear latency; its best one still counts every error it shows
        unique = 0
        comparison = measure.align_and_compare(victim_bits, received, settle_bits=SETTLE_BITS,
                                               min_compared=COMPARED_BITS, max_latency=126, uniqueness=10.0)
    first = SETTLE_BITS - comparison.latency
    compared = victim_bits[first:first + comparison.bits_compared]
    t_first = launch + first * UI + offset
    t_last = t_first + comparison.bits_compared * UI

    time = waves["time"]
    mean = measure.mean_check(time, waves["v(padp)"] - waves["v(padn)"],
                              t_first - offset, t_last - offset, SWING, limit=MEAN_LIMIT)
    energy = measure.energy_per_bit(time, waves["i(vdd)"], corner.vdd, t_first, t_last,
                                    comparison.bits_compared)
    slicer_bus = waves["v(xlane.vsp)"] - waves["v(xlane.vsn)"]
    phases = timing.peak_offset - offset + np.linspace(-UI / 2, UI / 2, PHASES)
    eye = measure.eye_h1_removed(time, slicer_bus, compared, t_first, UI, phases)
    at_sampling = measure.eye_h1_removed(time, slicer_bus, compared, t_first, UI, [-RESOLUTION, 0, RESOLUTION])
    levels = waveform.sample(time, slicer_bus, t_first + np.arange(len(compared)) * UI)
    plain = measure.plain_height(levels, compared)
    edge_levels = waveform.sample(time, slicer_bus, t_first + (np.arange(len(compared) - 1) + 0.5) * UI)
    early, late = cdr.alexander_votes(compared, edge_levels)

    errors = received_stream(waves, "rx_err", corner.vdd)[SETTLE_BITS:SETTLE_BITS + comparison.bits_compared]
    clock = lane_model.clock
    edges, lags = decision_edges(time, waves, corner.vdd, t_first - clock.aperture_data, len(compared))
    error_levels = waveform.sample(time, slicer_bus, edges + clock.aperture_error)
    mismatches, judged = error_slicer_check(error_levels, errors, (SETTLE_BITS % 2) == 0,
                                            codes.h1 * lane_model.dac.err_h1, codes.dlev * lane_model.dac.dlev)
    model_height, model_error = model_agreement(lane_model, launch, compared, t_first, at_sampling.heights[1])
    bus_times, common_mode = waveform.window(time, (waves["v(xlane.vsp)"] + waves["v(xlane.vsn)"]) / 2,
                                             t_first, t_last)
    return {
        "bit_errors": comparison.errors,
        "bits_compared": comparison.bits_compared,
        "latency_bits": comparison.latency,
        "alignment_unique": unique,
        "energy_pj": energy,
        "pad_mean_pct": mean.share,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "eye_phase_ps": (eye.phase + offset - timing.peak_offset) * 1e12,
        "eye_plain_mv": plain * 1e3,
        "bus_early_votes": early,
        "bus_late_votes": late,
        "bus_vote_balance": (early - late) / max(early + late, 1),
        "eye_at_sampling_mv": at_sampling.heights[1] * 1e3,
        "fit_h1_at_sampling_mv": at_sampling.c1 * 1e3,
        "fit_h0_mv": eye.c0 * 1e3,
        "fit_h1_mv": eye.c1 * 1e3,
        "error_slicer_mismatches": mismatches,
        "error_slicer_judged": judged,
        "model_eye_at_sampling_mv": model_height * 1e3,
        "model_error_pct": model_error,
        "cm_swing_mv": float(np.ptp(common_mode)) * 1e3,
        "edge_lag_a_ps": lags[0] * 1e12,
        "edge_lag_b_ps": lags[1] * 1e12,
    }


def decision_edges(time, waves, vdd, first_edge, count):
    """Buffered clock edge of every compared decision, from clock A for even positions and clock B for odd
    ones, and the mean lag of each phase's edges behind the edges that the data was aligned to."""
    expected = first_edge + np.arange(count) * UI
    phase_a = (np.arange(count) % 2) == (0 if SETTLE_BITS % 2 == 0 else 1)
    nearest = np.empty(count)
    for phase, chosen in (("a", phase_a), ("b", ~phase_a)):
        try:
            nearest[chosen] = measure.edges_near(time, waves[f"v(xlane.ck{phase})"], vdd / 2, expected[chosen],
                                                 UI / 4, UI / 4)
        except measure.MeasureError as problem:
            raise LaneError(f"clock {phase.upper()}: {problem}") from None
    lags = nearest - expected
    return nearest, (float(lags[phase_a].mean()), float(lags[~phase_a].mean()))


if __name__ == "__main__":
    try:
        main()
    except (LaneError, spice.SpiceError, measure.MeasureError, waveform.WaveformError, ValueError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
