#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from simulation import measure, spice, stimulus, waveform  # noqa: E402

UI = 0.5e-9
PERIOD = 2 * UI
CLOCK_EDGE = 50e-12
DATA_EDGE = 60e-12
CODE_EDGE = 20e-12
FIRST_EDGE = 1e-9
RESOLUTION = 5e-12
STEP = 25e-12
CODE_OHMS = 1000
COMMON_RATIO = 0.64
# a dac step is two unit currents through one unit resistor, and rx_bias holds a quarter of vdd across
# twelve units with 32 unit currents, so an h1 code is vdd / 768 at the slicer input
CODE_SHARE = 1 / 768
H1_WIDTH = 7
DLEV_WIDTH = 8
# the error slicers sit at dlev + h1 (phase A, hsign high) and dlev - h1 (phase B), with dlev near a trained
# lane's main cursor; e is judged only where the input lies at least ERROR_MARGIN from that threshold
DLEV = 0.15
ERROR_MARGIN = 50e-3
CLOCK_BITS = 6
DELAY_INPUT = 20e-3
WARMUP_PAIRS = 3
HELD_PAIRS = 3
FLIPPED_PAIRS = 3
# the reference lines take about 3 ns to settle within 1 mV after an h1 code step (ss, -40 C)
SETTLE_BITS = 6
# the last bit's capture stage is read until its next capture, two periods after the bit's own
TAIL_BITS = 5
# every three-bit window in nine cyclic windows; the odd length puts each window on the other phase in
# the second period
PATTERN = (0, 0, 0, 1, 0, 1, 1, 1, 0)
PATTERN_REPEATS = 2
R1_CURSORS = (0.14, 0.08)
HOLD_CURSORS = (0.26, 0.14)
HOLD_PROCESS = "ff"
LANE = ROOT / "analog" / "rx_lane.spice"
LANE_PARTS = ("xbufa", "xbufb", "xdfea", "xdfeb", "xerra", "xerrb", "xdmda", "xdmdb", "xdmea", "xdmeb",
              "cw_vsp", "cw_vsn", "cw_cka", "cw_ckb", "cw_da", "cw_db", "cw_ea", "cw_eb", "cw_ib_dac")
PHASES = ("a", "b")
CAPTURE_AFTER = 1.5 * PERIOD
SERIAL_LEAD = 100e-12
PROBES = ["v(cka)", "v(ckb)", "v(xdfea.m)", "v(xdfeb.m)", "v(da)", "v(db)",
          "v(xdmda.ck_bar)", "v(xdmdb.ck_bar)", "v(xdmda.serial)", "v(xdmdb.serial)",
          "v(xdfea.qp)", "v(xdfea.qn)", "v(xdfeb.qp)", "v(xdfeb.qn)",
          "v(xdfea.s)", "v(xdfea.sb)", "v(xdfeb.s)", "v(xdfeb.sb)", "v(xdfea.la)", "v(xdfeb.la)",
          "v(ea)", "v(eb)", "v(xdmea.ck_bar)", "v(xdmeb.ck_bar)", "v(xdmea.serial)", "v(xdmeb.serial)"]


class BenchError(RuntimeError):
    pass


@dataclass
class Section:
    name: str
    first: int
    stop: int


@dataclass
class Stream:
    """Bits on the slicer bus, even bits on phase A, each with its differential input and h1 code."""
    bits: np.ndarray
    inputs: np.ndarray
    codes: np.ndarray
    sections: list

    def section(self, name):
        for section in self.sections:
            if section.name == name:
                return section
        raise BenchError(f"no section {name}")


def dac_code(level, vdd, width=H1_WIDTH):
    code = int(round(level / (vdd * CODE_SHARE)))
    if not 0 <= code < 1 << width:
        raise BenchError(f"{level * 1e3:.0f} mV needs code {code}, outside the {width}-bit range")
    return code


def error_thresholds(stream, vdd):
    """Threshold of each bit's error slicer from the codes: dlev + h1 on phase A and dlev - h1 on phase B."""
    signs = np.where(np.arange(len(stream.bits)) % 2 == 0, 1, -1)
    return (dac_code(DLEV, vdd, DLEV_WIDTH) + signs * stream.codes) * vdd * CODE_SHARE


def expected_errors(stream, vdd, indices):
    """Known e of each bit and whether the bit lies far enough from its error threshold to be judged."""
    offsets = stream.inputs[indices] - error_thresholds(stream, vdd)[indices]
    return (offsets > 0).astype(np.uint8), np.abs(offsets) >= ERROR_MARGIN


def delay_bits():
    """Pairs of a phase-A and a phase-B bit in which each phase alternates.

    In the first pairs phase B repeats phase A, so the input holds after every phase-A edge and flips half
    a UI after every phase-B edge; in the last pairs it is the other way round.
    """
    count = WARMUP_PAIRS + HELD_PAIRS
    held = [bit for pair in range(count) for bit in (pair % 2, pair % 2)]
    flipped = [bit for pair in range(count, count + FLIPPED_PAIRS) for bit in (pair % 2, 1 - pair % 2)]
    return np.array(held + flipped, dtype=np.uint8)


def pattern_bits():
    """The pattern's last bits as a lead-in, whole periods of it, and its first bit to close the last window."""
    count = SETTLE_BITS + PATTERN_REPEATS * len(PATTERN) + 1
    return np.array([PATTERN[(index - SETTLE_BITS) % len(PATTERN)] for index in range(count)], dtype=np.uint8)


def build_stream(vdd, hold):
    compared = PATTERN_REPEATS * len(PATTERN)
    parts = [("delay", delay_bits(), (DELAY_INPUT, 0.0), 0, 2 * WARMUP_PAIRS, 2 * (HELD_PAIRS + FLIPPED_PAIRS)),
             ("r1", pattern_bits(), R1_CURSORS, dac_code(R1_CURSORS[1], vdd), SETTLE_BITS, compared)]
    if hold:
        parts.append(("hold", pattern_bits(), HOLD_CURSORS, dac_code(HOLD_CURSORS[1], vdd), SETTLE_BITS, compared))
    bits, inputs, codes, sections = [], [], [], []
    for name, section_bits, (h0, h1), code, first, count in parts:
        sections.append(Section(name, len(bits) + first, len(bits) + first + count))
        for bit in section_bits:
            previous = bits[-1] if bits else bit
            inputs.append(h0 * (2 * int(bit) - 1) + h1 * (2 * int(previous) - 1))
            bits.append(int(bit))
            codes.append(code)

    # the last decisions are read one clock period after their own edge
    for _ in range(TAIL_BITS):
        inputs.append(h0 * (2 * bits[-1] - 1) + h1 * (2 * bits[-1] - 1))
        bits.append(bits[-1])
        codes.append(codes[-1])
    return Stream(np.array(bits, dtype=np.uint8), np.array(inputs), np.array(codes), sections)


def source_edge(index):
    return FIRST_EDGE + index * UI


def sampling_times(count, delays):
    return np.array([source_edge(index) + delays[index % 2] for index in range(count)])


def input_points(inputs, samples):
    points = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        if inputs[index] != inputs[index - 1]:
            boundary = (samples[index - 1] + samples[index]) / 2
            points += [(boundary - DATA_EDGE / 2, inputs[index - 1]), (boundary + DATA_EDGE / 2, inputs[index])]
    return points


def code_points(codes, samples, bit, vdd):
    levels = [(int(code) >> bit) & 1 for code in codes]
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(codes)):
        if levels[index] != levels[index - 1]:
            change = samples[index] - UI / 2
            points += [(change, levels[index - 1] * vdd), (change + CODE_EDGE, levels[index] * vdd)]
    return points


def lane_lines(path=LANE):
    """Both phases, their clock buffers, data demuxes and wire loads, as rx_lane wires them."""
    statements = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and statements:
            statements[-1] += " " + text[1:].strip()
        else:
            statements.append(text)
    found, inside = {}, False
    for statement in statements:
        words = statement.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "rx_lane"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            found[words[0].lower()] = statement
    missing = [name for name in LANE_PARTS if name not in found]
    if missing:
        raise BenchError(f"{path} has no {' '.join(missing)}")
    return [found[name] for name in LANE_PARTS]


def static_lines(name, level):
    return [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} {CODE_OHMS}"]


def deck(corner, title, stream, samples, stop, probes):
    vdd = corner.vdd
    lines = [title, f".include {corner.header}", f".include {corner.netlist}", "",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "iref 0 iref 20u", "riref iref 0 1meg", "",
             "xbias iref pd ib_ctle ib_gain ib_dac ib_tail vdd vss rx_bias",
             "rctle_load ib_ctle vss 10k", "rgain_load ib_gain vss 10k", ""]
    lines += static_lines("pd", 0) + static_lines("en_clk", vdd) + static_lines("force", 0)
    lines += static_lines("pick", 0) + static_lines("en_demux", 0)
    lines += static_lines("ck500", 0) + static_lines("ck250", 0)
    for name in ("offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb"):
        for bit in range(H1_WIDTH):
            lines += static_lines(f"{name}_{bit}", 0)
    dlev = dac_code(DLEV, vdd, DLEV_WIDTH)
    for bit in range(DLEV_WIDTH):
        lines += static_lines(f"dlev_{bit}", ((dlev >> bit) & 1) * vdd)
    for bit in range(H1_WIDTH):
        lines.append(stimulus.pwl_source(f"vh1_{bit}", f"h1_{bit}_src", code_points(stream.codes, samples, bit, vdd)))
        lines.append(f"rh1_{bit} h1_{bit}_src h1_{bit} {CODE_OHMS}")
    lines.append("")

    # both clocks start high, so the dac enables are charged at the operating point
    ramp = CLOCK_EDGE / 0.8
    high = PERIOD / 2 - ramp
    lines += [f"vck0 ck0_src 0 pulse({vdd} 0 {FIRST_EDGE - UI - ramp / 2} {ramp} {ramp} {high} {PERIOD})",
              f"rck0 ck0_src ck0 {spice.SOURCE_OHMS}",
              f"vck180 ck180_src 0 pulse({vdd} 0 {FIRST_EDGE - ramp / 2} {ramp} {ramp} {high} {PERIOD})",
              f"rck180 ck180_src ck180 {spice.SOURCE_OHMS}", ""]

    points = input_points(stream.inputs, samples)
    common = COMMON_RATIO * vdd
    lines += [stimulus.pwl_source("vinp", "inp_src", [(time, common + level / 2) for time, level in points]),
              f"rinp inp_src vsp {spice.SOURCE_OHMS}",
              stimulus.pwl_source("vinn", "inn_src", [(time, common - level / 2) for time, level in points]),
              f"rinn inn_src vsn {spice.SOURCE_OHMS}", ""]
    lines += lane_lines() + [""]

    # KLU finds the operating point singular on the unit nodes behind open enable switches
    lines.append(".options rshunt=1e12")
    lines += [f".save {probe}" for probe in probes]
    lines += spice.control_lines(f"tran {RESOLUTION} {stop:.6g} 0 {STEP}", probes, "out.txt")
    return "\n".join(lines)


def simulate(corner, name, stream, delays, stop):
    samples = sampling_times(len(stream.bits), delays)
    text = deck(corner, f"decision bench, {name}", stream, samples, stop, PROBES)
    cpu = spice.run_ngspice(corner, name, text.replace("out.txt", f"{name}.txt"))
    return waveform.read_wrdata(corner.folder / f"{name}.txt", PROBES, t_end=stop - RESOLUTION), cpu


def buffer_delays(corner):
    """Delay of each clock buffer from its source's edge, so that every bit can be centred on its edge."""
    stream = Stream(np.zeros(CLOCK_BITS, dtype=np.uint8), np.zeros(CLOCK_BITS), np.zeros(CLOCK_BITS, dtype=int), [])
    stop = source_edge(CLOCK_BITS) + UI
    waves, cpu = simulate(corner, "clock", stream, (0.0, 0.0), stop)
    delays = []
    for offset, phase in enumerate(PHASES):
        nominal = np.array([source_edge(index) for index in range(2, CLOCK_BITS) if index % 2 == offset])
        edges = measure.edges_near(waves["time"], waves[f"v(ck{phase})"], corner.vdd / 2, nominal, 0.0, 0.45e-9)
        delays.append(float(np.median(edges - nominal)))
    return tuple(delays), cpu


def phase_edges(waves, stream, delays, vdd):
    """Buffered rising edge at which every bit is sampled, from its own phase's clock."""
    nominal = sampling_times(len(stream.bits), delays)
    edges = np.empty(len(nominal))
    for offset, phase in enumerate(PHASES):
        chosen = np.arange(offset, len(nominal), 2)
        edges[chosen] = measure.edges_near(waves["time"], waves[f"v(ck{phase})"], vdd / 2, nominal[chosen],
                                           0.2e-9, 0.2e-9)
    return edges


def decision_delays(waves, stream, edges, vdd):
    """Edge to the settled mux output for every delay-section bit whose phase must change its decision.

    The last crossing before the phase's next edge is taken, because the select from the other phase
    changes while the slicers resolve and can leave a glitch on m.
    """
    section = stream.section("delay")
    delays = []
    for index in range(section.first, section.stop):
        if stream.bits[index] == stream.bits[index - 2]:
            continue
        phase = PHASES[index % 2]
        output = waves[f"v(xdfe{phase}.m)"]
        settled = measure.settle_times(waves["time"], output, vdd / 2, [edges[index]], PERIOD)[0]
        final = measure.logic_levels(waves["time"], output, [edges[index] + PERIOD], vdd)[0]
        if np.isnan(settled) or final != stream.bits[index]:
            raise BenchError(f"phase {phase} missed the {DELAY_INPUT * 1e3:.0f} mV bit {index}")
        delays.append(float(settled))
    return np.array(delays)


@dataclass
class Capture:
    """Where the demux takes each bit: ck falling at its master, and the master shut once ck_bar has risen."""
    indices: np.ndarray
    falls: np.ndarray
    closes: np.ndarray


def section_indices(stream, name):
    section = stream.section(name)
    return np.arange(section.first, section.stop)


def clock_falls(waves, phase, nominal, vdd):
    return measure.edges_near(waves["time"], waves[f"v(ck{phase})"], vdd / 2, nominal, 0.2e-9, 0.2e-9, rising=False)


def capture_instants(waves, stream, edges, indices, vdd, kind="d"):
    """The demux takes a bit sampled at edge t on the falling edge of its own clock near t + 1.5 periods.

    The retiming latch holds d (or e) only from its closing rising edge to the next falling edge.
    """
    falls, closes = np.empty(len(indices)), np.empty(len(indices))
    for offset, phase in enumerate(PHASES):
        chosen = indices % 2 == offset
        falls[chosen] = clock_falls(waves, phase, edges[indices[chosen]] + CAPTURE_AFTER, vdd)
        rises = measure.edges_near(waves["time"], waves[f"v(xdm{kind}{phase}.ck_bar)"], vdd / 2, falls[chosen],
                                   0.1e-9, 0.2e-9)
        closes[chosen] = np.maximum(falls[chosen], rises)
    return Capture(indices, falls, closes)


def capture_errors(waves, stream, capture, vdd, kind="d", expected=None):
    """Bits that the capture stage's output gives otherwise than expected (the sent bits unless given) or
    leaves undecided.

    serial is read as the slave closes on the rising edge, and again just before the next capture.
    """
    readings = [np.empty(len(capture.indices), dtype=np.int8) for _ in range(2)]
    instants = (capture.falls + PERIOD / 2, capture.falls + PERIOD - SERIAL_LEAD)
    for offset, phase in enumerate(PHASES):
        chosen = capture.indices % 2 == offset
        for reading, times in zip(readings, instants):
            reading[chosen] = measure.logic_levels(waves["time"], waves[f"v(xdm{kind}{phase}.serial)"], times[chosen],
                                                   vdd)
    expected = stream.bits[capture.indices] if expected is None else expected
    return measure.lost_decisions(expected, *readings)


def capture_margins(waves, capture, vdd, kind="d"):
    """When d (or e) last came within 10% of vdd of the rail that it holds at each capture, its setup to ck falling,
    and its hold from the shut master to d's first move out of that band; nan where d does not cross it.

    Setup is taken to the start of the master's closing and hold from its end, so both are the lesser reading.
    A d still outside the band at its capture has no setup. A crossing between one capture of a phase and the
    next belongs to the later bit.
    """
    settled, moved = np.empty(len(capture.indices)), np.empty(len(capture.indices))
    for offset, phase in enumerate(PHASES):
        output = waves[f"v({kind}{phase})"]
        held = waveform.sample(waves["time"], output, capture.falls)
        for level, side in ((0.9 * vdd, held > vdd / 2), (0.1 * vdd, held <= vdd / 2)):
            chosen = (capture.indices % 2 == offset) & side
            falls = capture.falls[chosen]
            settled[chosen] = falls - PERIOD + measure.settle_times(waves["time"], output, level, falls - PERIOD,
                                                                    PERIOD)
            moved[chosen] = falls + measure.first_moves(waves["time"], output, level, falls, PERIOD)
            unsettled = chosen & ((held < level) if level > vdd / 2 else (held > level))
            settled[unsettled] = capture.falls[unsettled]
    return settled, capture.falls - settled, moved - capture.closes


def retiming_setups(waves, stream, edges, indices, node, inverted, after, vdd):
    """Time from a node of each phase's retiming latch coming within 10% of vdd of the rail that it holds for
    each bit to the rising clock edge (half supply) that closes the latch a period after the bit's own edge.

    The node holds the bit, or its inverse where inverted (la holds not m). Its last crossing of the band from
    the bit's edge to `after` past the close counts, so a node that settles after the close gives a negative
    setup, and one still outside its band at the end of that window counts as settling there. nan where the
    node does not cross the band, because it already held the rail.
    """
    closes, setups = np.empty(len(indices)), np.full(len(indices), np.nan)
    for offset, phase in enumerate(PHASES):
        chosen = indices % 2 == offset
        closes[chosen] = measure.edges_near(waves["time"], waves[f"v(ck{phase})"], vdd / 2,
                                            edges[indices[chosen]] + PERIOD, 0.2e-9, 0.2e-9)
        output = waves[f"v(xdfe{phase}.{node})"]
        for rail in (0, 1):
            held = chosen & ((stream.bits[indices] ^ int(inverted)) == rail)
            if not held.any():
                continue
            level = (0.9 if rail else 0.1) * vdd
            for position in np.flatnonzero(held):
                start, stop = edges[indices[position]], closes[position] + after
                settled = start + measure.settle_times(waves["time"], output, level, [start], stop - start)[0]
                final = waveform.sample(waves["time"], output, [stop])[0]
                if (final < level) if rail else (final > level):
                    settled = stop
                setups[position] = closes[position] - settled
    return setups


def d_delays(stream, edges, indices, settled):
    """Worst time from the clock edge to d settled within 10% of vdd of its rail, over the bits whose select moves
    while they resolve and over those whose select holds."""
    switching = stream.bits[indices - 1] != stream.bits[indices - 3]
    to_d = settled - edges[indices]
    return (worst_finite(to_d[switching], "high", "d with the select moving"),
            worst_finite(to_d[~switching], "high", "d with the select held"))


def selected_q_levels(waves, stream, edges, indices, vdd):
    """Least high and greatest low level of the selected slicer's q while its retiming latch is transparent.

    The select is the other phase's last decision, so q comes from slicer P after a one and from N after a zero.
    """
    opens = np.empty(len(indices))
    for offset, phase in enumerate(PHASES):
        chosen = indices % 2 == offset
        opens[chosen] = clock_falls(waves, phase, edges[indices[chosen]] + PERIOD / 2, vdd)
    highs, lows = [], []
    for index, start in zip(indices, opens):
        slicer = "qp" if stream.bits[index - 1] else "qn"
        least, greatest = measure.window_extremes(waves["time"], waves[f"v(xdfe{PHASES[index % 2]}.{slicer})"],
                                                  [start], [edges[index + 2]])
        if stream.bits[index]:
            highs.append(least[0])
        else:
            lows.append(greatest[0])
    if not highs or not lows:
        raise BenchError("the selected q levels need ones and zeros")
    return measure.worst(highs, "low")[1], measure.worst(lows, "high")[1]


def select_delays(waves, start, stop, vdd):
    """Worst time from sel crossing half supply to s and to sb reaching 90% of their swing, both phases."""
    found = {"s": [], "sb": []}
    for offset, phase in enumerate(PHASES):
        select = waves[f"v(d{PHASES[1 - offset]})"]
        for rising in (True, False):
            changes = measure.crossings(waves["time"], select, vdd / 2, rising=rising)
            changes = changes[(changes >= start) & (changes <= stop)]
            for name, up in (("s", rising), ("sb", not rising)):
                level = (0.9 if up else 0.1) * vdd
                found[name] += list(measure.first_moves(waves["time"], waves[f"v(xdfe{phase}.{name})"], level,
                                                        changes, PERIOD, rising=up))
    worst = {}
    for name, delays in found.items():
        if not delays:
            raise BenchError("sel never changed")
        if not np.all(np.isfinite(delays)):
            raise BenchError(f"{name} did not reach 90% of its swing within a period of a sel change")
        worst[name] = measure.worst(delays, "high")[1]
    return worst["s"], worst["sb"]


def worst_finite(values, direction, what):
    values = [value for value in values if np.isfinite(value)]
    if not values:
        raise BenchError(f"no bit gives {what}")
    return measure.worst(values, direction)[1]


def section_settling(waves, stream, edges, name, vdd):
    """Latest settling of the mux output after its edge in one section, over the bits where it moves."""
    section = stream.section(name)
    indices = np.arange(section.first, section.stop)
    times = []
    for offset, phase in enumerate(PHASES):
        chosen = indices[indices % 2 == offset]
        times += list(measure.settle_times(waves["time"], waves[f"v(xdfe{phase}.m)"], vdd / 2, edges[chosen], PERIOD))
    moved = [time for time in times if np.isfinite(time)]
    if not moved:
        raise BenchError(f"the mux outputs never moved in section {name}")
    return measure.worst(moved, "high")[1]


def main():
    corner = spice.Corner.from_environment()
    try:
        process = os.environ["SIGNOFF_PROCESS"]
    except KeyError:
        raise BenchError("environment variable SIGNOFF_PROCESS is not set") from None
    hold = process == HOLD_PROCESS

    delays, cpu = buffer_delays(corner)
    stream = build_stream(corner.vdd, hold)
    stop = source_edge(len(stream.bits)) + UI / 2
    waves, seconds = simulate(corner, "decision", stream, delays, stop)
    cpu += seconds

    edges = phase_edges(waves, stream, delays, corner.vdd)
    delay = decision_delays(waves, stream, edges, corner.vdd)
    drawn = spice.dfe_phase_extracted(corner.netlist)
    figures = {"clock_buffer_ps": max(delays) * 1e12}
    # the row needs the drawn dfe_phase extracted; the schematic result is printed apart
    figures["delay_ps" if drawn else "delay_schematic_ps"] = measure.worst(delay * 1e12, "high")[1]
    figures["delay_edges"] = len(delay)
    figures["dfe_phase_extracted"] = int(drawn)
    for section in stream.sections[1:]:
        figures[f"{section.name}_settle_ps"] = section_settling(waves, stream, edges, section.name, corner.vdd) * 1e12
        figures[f"{section.name}_h1_code"] = stream.codes[section.first]

    # every bit judged where its demux captures it
    errors, setups, holds, highs, lows = 0, [], [], [], []
    latch_setups, input_setups = [], []
    error_lost, error_bits, error_setups, error_holds = 0, 0, [], []
    for section in stream.sections:
        indices = section_indices(stream, section.name)
        capture = capture_instants(waves, stream, edges, indices, corner.vdd)
        lost = capture_errors(waves, stream, capture, corner.vdd)
        figures[f"{section.name}_errors"] = lost
        figures[f"{section.name}_bits"] = len(indices)
        errors += lost
        settled, setup, hold = capture_margins(waves, capture, corner.vdd)
        setups += list(setup)
        holds += list(hold)
        high, low = selected_q_levels(waves, stream, edges, indices, corner.vdd)
        figures[f"{section.name}_q_high_min_v"] = high
        figures[f"{section.name}_q_low_max_v"] = low
        highs.append(high)
        lows.append(low)

        # e of the bits clear of the error threshold, at the error demux's capture stage
        expected, judged = expected_errors(stream, corner.vdd, indices)
        if judged.any():
            capture = capture_instants(waves, stream, edges, indices[judged], corner.vdd, "e")
            error_lost += capture_errors(waves, stream, capture, corner.vdd, "e", expected[judged])
            error_bits += int(judged.sum())
            _, setup, hold = capture_margins(waves, capture, corner.vdd, "e")
            error_setups += list(setup)
            error_holds += list(hold)

        # la is held until the latch reopens half a period after the close; m follows the next bit's select
        latch_setups += list(retiming_setups(waves, stream, edges, indices, "la", True, PERIOD / 2, corner.vdd))
        input_setups += list(retiming_setups(waves, stream, edges, indices, "m", False, 0.0, corner.vdd))
        if section.name == "delay":
            switching, held = d_delays(stream, edges, indices, settled)
            figures["d_delay_switching_ps"] = switching * 1e12
            figures["d_delay_held_ps"] = held * 1e12
    figures["capture_errors"] = errors
    figures["capture_setup_ps"] = worst_finite(np.array(setups) * 1e12, "low", "a setup time")
    figures["capture_hold_ps"] = worst_finite(np.array(holds) * 1e12, "low", "a hold time")
    figures["error_capture_errors"] = error_lost
    figures["error_capture_bits"] = error_bits
    figures["error_capture_setup_ps"] = worst_finite(np.array(error_setups) * 1e12, "low", "an error setup time")
    figures["error_capture_hold_ps"] = worst_finite(np.array(error_holds) * 1e12, "low", "an error hold time")
    figures["retiming_setup_ps"] = worst_finite(np.array(latch_setups) * 1e12, "low", "a retiming latch setup")
    figures["retiming_input_setup_ps"] = worst_finite(np.array(input_setups) * 1e12, "low",
                                                      "a retiming latch input setup")
    figures["q_high_min_v"] = min(highs)
    figures["q_low_max_v"] = max(lows)

    start = edges[stream.section("delay").first]
    to_s, to_sb = select_delays(waves, start, waves["time"][-1] - PERIOD, corner.vdd)
    figures["select_to_s_ps"] = to_s * 1e12
    figures["select_to_sb_ps"] = to_sb * 1e12
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, waveform.WaveformError, measure.MeasureError) as error:
        print(f"decision bench failed: {error}", file=sys.stderr)
        sys.exit(1)
