#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from model import prbs  # noqa: E402
from simulation import measure, spice, stimulus, waveform  # noqa: E402

SEQUENCER = ROOT / "rtl" / "rx_sequencer.sv"
LANE = ROOT / "analog" / "rx_lane.spice"
UI = lane.UI
CLOCK_PERIOD = lane.CLOCK_PERIOD
# clk_word, 125 MHz
WORD_PERIOD = 8e-9
RESOLUTION = 5e-12
STEP = 50e-12
CODES = lane.Codes(h1=46, dlev=68, offsets=(3, -2, -4, 2, 1, -3))
DATA_SEED = 0x5B
DATA_BITS = 127
LOGIC_EDGE = 100e-12
CLOCK_TO_OUTPUT = 200e-12
# clk_word drives the root buffer of the logic's clock tree and its wire, the load that clk_div's
# output stage is sized for
CLOCK_WORD_LOAD = 100e-15
COUPLING = 3.3e-9
PAD = 200e-15

# idle power
# clk_buf and clk_div run on the clocks at the lane's pins in idle, and every other block is static once
# the slicer clocks and the demultiplexer clocks stop
CLOCKED = ("xbufa", "xbufb", "xdiv")
STOPPED_CLOCKS = ("cka", "ckb", "ck500", "ck250")
SETTLE_WORDS = 2
AVERAGE_WORDS = 4
POWER_MARGIN = 4e-9
SETTLED_POWER_SHARE = 0.005
STOPPED_SHARE = 0.05
# a twentieth of what the latches' 0.42 um keepers drive near a rail, so a held node that the latch would not
# keep by itself fails
HOLDING_LIMIT = 1e-6

# wake
# a dac step is two unit currents through one unit resistor, vdd / 768 at the slicer input
STEP_SHARE = 1 / 768
LONG_IDLE = 10e-9
RUN = 200e-9
SHORT_IDLE = 200e-9
FINAL_SPAN = 20e-9
SETTLED_SHARE = 0.5
# settling is judged on means over four clock periods, because the tail line's one-period means scatter by
# about 1% with the step size that catches each tail kick; overshoot is read on one-period means
SETTLE_AVERAGE = 4 * CLOCK_PERIOD
# clocks held through the short idle from this long after pd rises to this long before the wake
CLOCK_HOLD_MARGIN = 8 * CLOCK_PERIOD
# the design target of the offset trim
TRIM_TARGET = 60e-3


class IdleError(RuntimeError):
    pass


# measurements

def wake_wait_ns(source):
    """The sequencer's wake wait in ns, from its parameter in the RTL source."""
    found = re.findall(r"parameter\s+int\s+WAKE_WAIT_CLOCKS\s*=\s*(\d+)\s*[,)]", source)
    if len(found) != 1:
        raise IdleError(f"expected one WAKE_WAIT_CLOCKS parameter in the sequencer, found {len(found)}")
    clocks = int(found[0])
    if clocks < 1:
        raise IdleError(f"WAKE_WAIT_CLOCKS is {clocks}")
    return clocks * WORD_PERIOD * 1e9


def average_power(t, current, vdd, t0, t1):
    """Mean power in W over [t0, t1] of a supply at vdd delivering `current` (A, into the block)."""
    if not vdd > 0:
        raise IdleError(f"supply must be positive, got {vdd}")
    if t0 < t[0] or t1 > t[-1]:
        raise IdleError(f"window {t0:.6g} .. {t1:.6g} s leaves the trace {t[0]:.6g} .. {t[-1]:.6g} s")
    return vdd * measure.window_mean(t, current, t0, t1)


def settled_power(t, current, vdd, start, span, share):
    """Mean power over [start + span, start + 2 span], which must lie within share of the mean over
    [start, start + span]."""
    earlier = average_power(t, current, vdd, start, start + span)
    later = average_power(t, current, vdd, start + span, start + 2 * span)
    if not abs(later - earlier) <= share * abs(later):
        raise IdleError(f"idle power not settled: {earlier * 1e6:.4g} uW then {later * 1e6:.4g} uW over "
                        f"{span * 1e9:.0f} ns windows")
    return later


def stopped_level(t, v, start, vdd):
    """The rail that v rests on after start; it must stay within STOPPED_SHARE of vdd of that rail."""
    if not vdd > 0:
        raise IdleError(f"supply must be positive, got {vdd}")
    after = np.asarray(v, dtype=float)[np.asarray(t) > start]
    if after.size < 2 or not np.all(np.isfinite(after)):
        raise IdleError("a stopped clock needs two or more finite samples")
    for rail in (0.0, vdd):
        if np.max(np.abs(after - rail)) <= STOPPED_SHARE * vdd:
            return rail
    raise IdleError(f"a clock that idle stops moves from {after.min():.3f} to {after.max():.3f} V")


def holding_current(currents, limit):
    """(node, amperes) of the largest of {node: current that holds it on its rail}, which must stay within
    limit, so that the held state is one that the latch keeps by itself."""
    node, current = measure.worst({node: abs(value) for node, value in currents.items()}, "high")
    if not current <= limit:
        raise IdleError(f"{node} needs {current * 1e9:.3g} nA to stay on its rail, more than {limit * 1e9:.3g} nA")
    return node, current


def period_means(t, v, start, stop, period):
    """Means of v over whole periods from start to stop, stamped with the end of each period."""
    count = int(round((stop - start) / period))
    if count < 2 or abs(count * period - (stop - start)) > 1e-6 * period:
        raise IdleError(f"{start:.6g} .. {stop:.6g} s is not two or more whole periods of {period:.3g} s")
    ends = start + period * np.arange(1, count + 1)
    means = np.array([measure.window_mean(t, v, end - period, end) for end in ends])
    return ends, means


def settle_time(times, values, start, final, tolerance):
    """Time from start to the first sample that follows the last one outside final +- tolerance (0 when
    none is outside).

    The samples of the last FINAL_SPAN must lie within half the tolerance, so that final is a settled
    value and not a passing one.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise IdleError("settling needs equal 1-D traces of two or more samples")
    if not np.all(np.isfinite(values)) or not tolerance > 0:
        raise IdleError("settling needs finite samples and a positive tolerance")
    tail = times > times[-1] - FINAL_SPAN
    drift = float(np.max(np.abs(values[tail] - final)))
    if drift > tolerance / 2:
        raise IdleError(f"not settled by the end of the run: {drift:.4g} off the final value over the last "
                        f"{FINAL_SPAN * 1e9:.0f} ns against a tolerance of {tolerance:.4g}")
    outside = np.flatnonzero((np.abs(values - final) > tolerance) & (times > start))
    if outside.size == 0:
        return 0.0
    return float(times[outside[-1] + 1] - start)


def final_value(times, values):
    """Mean of the samples of the last FINAL_SPAN."""
    times = np.asarray(times, dtype=float)
    tail = times > times[-1] - FINAL_SPAN
    if tail.sum() < 2:
        raise IdleError("fewer than two samples in the final span")
    return float(np.mean(np.asarray(values, dtype=float)[tail]))


def overshoot(times, values, start, final):
    """Largest excursion past final, on the far side from where the trace starts after start (0 when none)."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    after = values[times > start]
    if after.size < 2 or not np.all(np.isfinite(after)):
        raise IdleError("overshoot needs two or more finite samples after the start")
    direction = np.sign(final - after[0])
    if direction == 0:
        return 0.0
    beyond = direction * (after - final)
    reached = np.flatnonzero(beyond >= 0)
    if reached.size == 0:
        return 0.0
    return float(beyond[reached[0]:].max())


def worst_settling(settling):
    """(line, ns) of the slowest entry of {line: ns}."""
    return measure.worst(settling, "high")


# netlists

def metered_lane(kept=None, name="rx_lane_metered"):
    """rx_lane, or only its instances named in kept, with each instance's supply pin drawn through a 0 V source
    of its own (vsup_<instance>); returns the subcircuit, its meters and its ports.

    A part keeps the wire loads on its own nets and takes the nets that it shares with the dropped instances
    as further ports.
    """
    lines = LANE.read_text().replace("\n+", " ").splitlines()
    headers = [line.split() for line in lines if line.split()[:2] == [".subckt", "rx_lane"]]
    if len(headers) != 1:
        raise IdleError(f"{LANE} holds {len(headers)} rx_lane subcircuits")
    ports = headers[0][2:]
    instances = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x"):
            if len(words) < 4 or words[-3] != "vdd" or words[-2] != "vss":
                raise IdleError(f"instance {words[0]} does not end on vdd vss and a cell name")
            instances[words[0].lower()] = set(words[1:-1])
    if not instances:
        raise IdleError(f"{LANE} holds no instances")
    kept = list(instances) if kept is None else list(kept)
    unknown = [instance for instance in kept if instance not in instances]
    if unknown:
        raise IdleError(f"rx_lane has no instance {', '.join(unknown)}")
    inside = set().union(*(instances[instance] for instance in kept))
    outside = set().union(set(), *(nets for instance, nets in instances.items() if instance not in kept))
    boundary = sorted((inside & outside) - set(ports))
    ports = [port for port in ports if port in inside] + boundary

    body, meters = [], []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            line = " ".join([".subckt", name] + ports)
        elif words and words[0].lower().startswith("x"):
            instance = words[0].lower()
            if instance not in kept:
                continue
            words[-3] = f"vdd_{instance}"
            line = " ".join(words)
            body.append(f"vsup_{instance} vdd vdd_{instance} 0")
            meters.append(instance)
        elif words and words[0].lower().startswith("c") and words[1] not in inside:
            continue
        body.append(line)
    return "\n".join(body), meters, ports


def data_lines(stop, quiet=False):
    """PRBS7 at 2 Gb/s, or a quiet line, from the bench driver through the coupling capacitors onto the pads."""
    if quiet:
        points = [(0.0, 0.0), (stop, 0.0)]
    else:
        repeats = int(np.ceil(stop / (DATA_BITS * UI))) + 1
        bits = np.tile(prbs.prbs7(DATA_BITS, DATA_SEED), repeats)
        points = stimulus.pwl_nrz(bits, UI, lane.DATA_EDGE, lane.DRIVE, lane.DATA_START)
    return spice.driver_lines("tx", "txp", "txn", points, breakpoints=False) + [
        f"ccoupp txp padp {COUPLING:g}", f"ccoupn txn padn {COUPLING:g}",
        f"cpadp padp 0 {PAD:g}", f"cpadn padn 0 {PAD:g}"]


def reset_flops(path, vdd):
    """Initial conditions that start both clk_buf enable flops reset, as they stand after any idle."""
    conditions = []
    for buffer in ("xbufa", "xbufb"):
        conditions += [f"v({path}.{buffer}.master)=0", f"v({path}.{buffer}.master_bar)={vdd}",
                       f"v({path}.{buffer}.slave)={vdd}", f"v({path}.{buffer}.enable)=0"]
    return ".ic " + " ".join(conditions)


def latch_pairs(path, extracted):
    """The two nodes of every slicer's SR latch, (set, reset), as the netlist names them."""
    pairs = []
    for phase in ("a", "b"):
        for side in ("p", "n"):
            joint = "_" if extracted else "."
            pairs.append((f"{path}.xdfe{phase}.xsa{side}{joint}ql", f"{path}.xdfe{phase}.xsa{side}{joint}qb"))
        pairs.append((f"{path}.xerr{phase}.q", f"{path}.xerr{phase}.xsa.qb"))
    return pairs


def held_code_lines(corner):
    """The code buses at CODES, with pd, en_clk and en_demux left to the deck's own logic sources."""
    levels = lane.lane_levels(CODES)
    for node in ("pd", "en_clk", "en_demux"):
        del levels[node]
    return lane.code_sources(corner, levels)


def device(path, name, parameter="id"):
    return f"@m.{path}.{name}.msky130_fd_pr__nfet_01v8[{parameter}]"


# idle power decks

def lane_part(kept, name):
    """metered_lane of the named instances, which must meet the rest of the lane on the stopped clocks
    only."""
    subckt, meters, ports = metered_lane(kept, name)
    boundary = set(ports) - set(lane.lane_ports().split())
    if boundary != set(STOPPED_CLOCKS):
        raise IdleError(f"the clocked blocks meet the rest of the lane on {', '.join(sorted(boundary))}, not on "
                        f"{', '.join(STOPPED_CLOCKS)}")
    return subckt, meters, ports


def static_instances():
    _, meters, _ = metered_lane()
    return [name for name in meters if name not in CLOCKED]


def static_deck(corner, pairs, stopped):
    """Every block but the clocked ones at its operating point in idle, the stopped clocks held at their
    levels in stopped, every SR latch held set."""
    subckt, meters, ports = lane_part(static_instances(), "rx_lane_static")
    lines = ["settled idle of the static blocks", f".include {corner.header}", f".include {corner.netlist}", "",
             subckt, "", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", "iref 0 iref 20u", "riref iref 0 1meg",
             *(f"vstop_{node} {node} 0 {stopped[node]:.6g}" for node in STOPPED_CLOCKS)]
    lines += data_lines(WORD_PERIOD, quiet=True)
    levels = lane.lane_levels(CODES, pd=1, en_demux=0)
    del levels["en_clk"]
    lines += lane.code_sources(corner, levels)
    # Sources hold every SR latch on a rail, because the operating point otherwise finds the metastable
    # point, where the retiming latch's clocked inverter conducts, and at ff, 105 C gmin stepping dropped
    # nodesets. A holding current far below the keepers' drive shows the held state to be one that the latch
    # keeps by itself.
    lines += ["", f"xlane {' '.join(ports)} rx_lane_static"]
    for index, pair in enumerate(pairs):
        lines += [f"vhold{index}s {pair[0]} 0 {corner.vdd}", f"vhold{index}r {pair[1]} 0 0"]
    lines.append("")

    printed = {}
    for name in meters:
        printed[f"supply_{name}"] = f"i(v.xlane.vsup_{name})"
    printed["supply_total"] = "-i(vdd)"
    printed["level_ib_dac"] = "v(xlane.ib_dac)"
    for phase in ("a", "b"):
        for slicer in ("dfe", "err"):
            printed[f"level_dacen_{slicer}{phase}"] = f"v(xlane.x{slicer}{phase}.dacen)"
    for index in range(len(pairs)):
        for side in ("s", "r"):
            printed[f"holding_{index}{side}"] = f"i(vhold{index}{side})"
    lines += [".options klu", ".control", "op"]
    for name, expression in printed.items():
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), meters, list(printed)


def clocked_stop():
    return (SETTLE_WORDS + 2 * AVERAGE_WORDS) * WORD_PERIOD + POWER_MARGIN


def clocked_deck(corner):
    """clk_buf and clk_div in idle, the clocks at their inputs running."""
    stop = clocked_stop()
    subckt, meters, ports = lane_part(CLOCKED, "rx_lane_clocked")
    lines = ["idle power of the clocked blocks", f".include {corner.header}", f".include {corner.netlist}", "",
             subckt, "", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0"]
    # Pulse sources, because the breakpoints that they set at every edge hold each word's supply charge to
    # 0.02%, where the lane bench's behavioural sources scattered clk_buf's power from 8.5 to 11.5 uW between
    # 32 ns windows.
    lines += lane.clock_lines(corner)
    lines += [f"cword clk_word 0 {CLOCK_WORD_LOAD:g}"]
    lines += lane.code_sources(corner, {"en_clk": 0, "en_demux": 0})
    lines += ["", f"xlane {' '.join(ports)} rx_lane_clocked", reset_flops("xlane", corner.vdd), ""]

    probes = ["v(clk_word)", *(f"v({node})" for node in STOPPED_CLOCKS), "i(vdd)"]
    probes += [f"i(v.xlane.vsup_{name})" for name in meters]
    lines += [".options klu", f".save {' '.join(probes)}", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran {RESOLUTION} {stop:.6g} 0 {STEP}", f"linearize {' '.join(probes)}",
              f"wrdata clocked.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes, stop, meters


def idle_power(corner):
    text, probes, stop, clocked = clocked_deck(corner)
    cpu = spice.run_ngspice(corner, "clocked", text)
    waves = waveform.read_wrdata(corner.folder / "clocked.txt", probes, t_end=stop - RESOLUTION)
    time, half = waves["time"], corner.vdd / 2
    start, span = SETTLE_WORDS * WORD_PERIOD, AVERAGE_WORDS * WORD_PERIOD
    words = measure.crossings(time, waves["v(clk_word)"], half, rising=True)
    if np.count_nonzero((words > start) & (words < start + 2 * span)) < 2 * AVERAGE_WORDS - 1:
        raise IdleError(f"clk_word rose {words.size} times in {stop * 1e9:.0f} ns, not once a word period")
    stopped = {node: stopped_level(time, waves[f"v({node})"], start, corner.vdd) for node in STOPPED_CLOCKS}
    clocked_power = settled_power(time, -waves["i(vdd)"], corner.vdd, start, span, SETTLED_POWER_SHARE)

    pairs = latch_pairs("xlane", spice.dfe_phase_extracted(corner.netlist))
    text, meters, names = static_deck(corner, pairs, stopped)
    cpu += spice.run_ngspice(corner, "static", text)
    log = (corner.folder / "static.log").read_text()
    printed = {name: lane.printed(log, name) for name in names}
    _, holding = holding_current({node: printed[f"holding_{index}{side}"] for index, pair in enumerate(pairs)
                                  for side, node in zip("sr", pair)}, HOLDING_LIMIT)
    total = sum(printed[f"supply_{name}"] for name in meters)
    if abs(total - printed["supply_total"]) > 1e-9 + 1e-3 * abs(total):
        raise IdleError(f"blocks draw {total * 1e6:.3f} uA in idle but the supply delivers "
                        f"{printed['supply_total'] * 1e6:.3f} uA")

    power = {name: corner.vdd * printed[f"supply_{name}"] for name in meters}
    for name in clocked:
        power[name] = average_power(time, waves[f"i(v.xlane.vsup_{name})"], corner.vdd, start + span,
                                    start + 2 * span)
    if abs(sum(power[name] for name in clocked) - clocked_power) > 1e-7 + 0.01 * clocked_power:
        raise IdleError("the clocked blocks do not sum to their supply")
    _, order, _ = metered_lane()
    figures = {f"power_uw_{name[1:]}": power[name] * 1e6 for name in order}
    total = sum(power.values())
    if not total > 0:
        raise IdleError(f"the lane drew {total * 1e6:.3g} uW in idle")
    figures["idle_v_ib_dac"] = printed["level_ib_dac"]
    for phase in ("a", "b"):
        for slicer in ("dfe", "err"):
            figures[f"idle_v_dacen_{slicer}{phase}"] = printed[f"level_dacen_{slicer}{phase}"]
    figures["idle_latch_holding_na"] = holding * 1e9
    figures["power_mw"] = total * 1e3
    figures["power_cpu_s"] = cpu
    return figures


# wake deck

def held_clock_lines(corner, stop, holds):
    """The lane bench's behavioural clock phases up to stop, with no cycle starting inside a (start, end) span
    of holds, where ck0 rests low and ck180 high."""
    ramp = lane.CLOCK_EDGE / 0.8
    high = CLOCK_PERIOD / 2 - ramp
    points = [(0.0, 0.0)]
    for edge in UI + CLOCK_PERIOD * np.arange(int(stop // CLOCK_PERIOD) + 1):
        if any(start <= edge < end for start, end in holds):
            continue
        points += [(edge, 0.0), (edge + ramp, corner.vdd), (edge + ramp + high, corner.vdd),
                   (edge + 2 * ramp + high, 0.0)]
    return [stimulus.pwl_function_source("bck0", "ck0_src", points), f"rck0 ck0_src ck0 {spice.SOURCE_OHMS}",
            stimulus.pwl_function_source("bck180", "ck180_src", [(time, corner.vdd - level) for time, level in points]),
            f"rck180 ck180_src ck180 {spice.SOURCE_OHMS}"]


@dataclass
class Line:
    name: str
    probe: str
    scale: float
    tolerance_share: float
    relative: bool


def wake_lines(path, codes, vdd):
    """The judged lines: probe expression, scale to the printed unit, and the settled band.

    Currents are judged relative to their final value, thresholds in dac steps. The error slicer's threshold
    sums dlev + h1 unit currents, so half a step there is the unit current's band. The front end's tails set
    the gain, which carries the main cursor that dlev tracks. The slicer tails move no threshold, because each
    reference pair sits on the same tail line as its input pair; only the trimmed offset's share that scales
    with the tail current moves, taken here as the whole trim target.
    """
    threshold_codes = codes.dlev + codes.h1
    trim_steps = TRIM_TARGET / (vdd * STEP_SHARE)
    return [
        Line("ib_dac_unit", device(f"{path}.xerra", "xumh"), 1e6 / 127, SETTLED_SHARE / threshold_codes, True),
        Line("tail_tb", device(f"{path}.xerra", "xtd"), 1e6, SETTLED_SHARE / trim_steps, True),
        Line("ctle_tail", f"{device(f'{path}.xctle', 'xmtp')}+{device(f'{path}.xctle', 'xmtn')}", 1e6,
             SETTLED_SHARE / codes.dlev, True),
        Line("gain_tail", f"{device(f'{path}.xgain', 'xmtp')}+{device(f'{path}.xgain', 'xmtn')}", 1e6,
             SETTLED_SHARE / codes.dlev, True),
        Line("err_threshold", f"v({path}.xerra.refp)-v({path}.xerra.refn)", 1.0, SETTLED_SHARE, False),
        Line("dfe_threshold", f"v({path}.xdfea.refpp)-v({path}.xdfea.refnp)", 1.0, SETTLED_SHARE, False),
    ]


def wake_schedule():
    first_wake = LONG_IDLE
    idle = first_wake + RUN
    second_wake = idle + SHORT_IDLE
    return first_wake, idle, second_wake, second_wake + RUN


def wake_deck(corner, lines):
    first_wake, idle, second_wake, stop = wake_schedule()
    subckt, ports = lane.slicer_lane()
    text = ["wake of the bias, front end and slicers", f".include {corner.header}",
            f".include {corner.netlist}", "", subckt, "", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0",
            "iref 0 iref 20u", "riref iref 0 1meg", ""]
    # ck0 and ck180 reach only clk_buf in this deck, and its enable flops hold cka and ckb low through the
    # idle, so the clock pins are held there too, which halves the Newton iterations of an idle time step.
    text += held_clock_lines(corner, stop, [(idle + CLOCK_HOLD_MARGIN, second_wake - CLOCK_HOLD_MARGIN)])
    # A quiet line, because PRBS7 on the pads moved the settled tail currents by 2 to 3% from one clock
    # period to the next through the devices' own drain voltages, several times the settling band.
    text += data_lines(stop, quiet=True)
    edges = [(0.0, 1.0), (first_wake, 1.0), (first_wake + LOGIC_EDGE, 0.0), (idle, 0.0),
             (idle + LOGIC_EDGE, 1.0), (second_wake, 1.0), (second_wake + LOGIC_EDGE, 0.0)]
    pd = [(time, level * corner.vdd) for time, level in edges]
    text += [stimulus.pwl_source("vpd_logic", "pd_logic", pd), f"rpd pd_logic pd {lane.CODE_OHMS}",
             stimulus.pwl_source("ven_logic", "en_logic", [(time, corner.vdd - level) for time, level in pd]),
             f"ren en_logic en_clk {lane.CODE_OHMS}", ""]
    text += held_code_lines(corner)
    text += ["", f"xwake {ports} rx_slicers", reset_flops("xwake", corner.vdd), ""]

    watched = ["v(pd)", "v(xwake.cka)", "v(xwake.ib_dac)", "v(xwake.xerra.tb)", "v(xwake.xdfea.tb)",
               "v(xwake.xerra.dacen)", "v(xwake.xdfea.dacen)"]
    saved = set(watched)
    for line in lines:
        saved.update(re.findall(r"@m\.[^\[]+\[id\]|v\([^)]+\)", line.probe))
    probes = sorted(saved)
    text += [".options klu", f".save {' '.join(probes)}", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"tran {RESOLUTION} {stop:.6g} 0 {STEP}"]
    names = []
    for index, line in enumerate(lines):
        text.append(f"let line{index} = {line.probe}")
        names.append(f"line{index}")
    text += [f"linearize {' '.join(names + watched)}", f"wrdata wake.txt {' '.join(names + watched)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(text), names + watched, stop


def wake(corner):
    lines = wake_lines("xwake", CODES, corner.vdd)
    text, columns, stop = wake_deck(corner, lines)
    cpu = spice.run_ngspice(corner, "wake", text)
    waves = waveform.read_wrdata(corner.folder / "wake.txt", columns, t_end=stop - RESOLUTION)
    figures = wake_figures(waves, lines, corner.vdd)
    figures["wake_cpu_s"] = cpu
    return figures


def wake_figures(waves, lines, vdd):
    time = waves["time"]
    first_wake, idle, second_wake, stop = wake_schedule()
    step = vdd * STEP_SHARE

    figures, settling = {}, {}
    held = {}
    for index, line in enumerate(lines):
        trace = waves[f"line{index}"]
        for case, wake_time, end in (("long", first_wake, idle), ("short", second_wake, stop)):
            count = int(np.floor((end - wake_time) / SETTLE_AVERAGE))
            times, means = period_means(time, trace, wake_time, wake_time + count * SETTLE_AVERAGE, SETTLE_AVERAGE)
            final = final_value(times, means)
            tolerance = line.tolerance_share * abs(final) if line.relative else line.tolerance_share * step
            if not tolerance > 0:
                raise IdleError(f"{line.name} ends at {final:.4g} after the {case} idle, no current to judge")
            settle = settle_time(times, means, wake_time, final, tolerance)
            settling[f"{line.name}_{case}"] = settle * 1e9
            figures[f"settle_ns_{line.name}_{case}"] = settle * 1e9
            count = int(np.floor((end - wake_time) / CLOCK_PERIOD))
            fine_times, fine_means = period_means(time, trace, wake_time, wake_time + count * CLOCK_PERIOD,
                                                  CLOCK_PERIOD)
            past = overshoot(fine_times, fine_means, wake_time, final)
            if line.relative:
                figures[f"overshoot_pct_{line.name}_{case}"] = 100 * past / abs(final)
            else:
                figures[f"overshoot_steps_{line.name}_{case}"] = past / step
            held[(line.name, case)] = final
        scale = line.scale if line.relative else 1 / step
        figures[f"final_{line.name}"] = held[(line.name, "short")] * scale
        if abs(held[(line.name, "short")] - held[(line.name, "long")]) > (
                line.tolerance_share * (abs(held[(line.name, "short")]) if line.relative else step)):
            raise IdleError(f"{line.name} ends at {held[(line.name, 'long')]:.5g} after the long idle and "
                            f"{held[(line.name, 'short')]:.5g} after the short one")

    # the state that each wake starts from
    for case, wake_time in (("long", first_wake), ("short", second_wake)):
        for probe, name in (("v(xwake.ib_dac)", "ib_dac"), ("v(xwake.xerra.tb)", "tb_err"),
                            ("v(xwake.xdfea.tb)", "tb_dfe"), ("v(xwake.xdfea.dacen)", "dacen_dfe")):
            figures[f"at_wake_v_{name}_{case}"] = float(waveform.sample(time, waves[probe], wake_time - 1e-9))

    line, worst = worst_settling(settling)
    figures["settle_ns"] = worst
    figures["slowest_line"] = line
    return figures


def main(argv=None):
    options = argparse.ArgumentParser(description="idle power and wake settling at one corner")
    options.add_argument("--part", choices=("power", "wake", "both"), default="both")
    arguments = options.parse_args(argv)
    corner = spice.Corner.from_environment()
    wait = wake_wait_ns(SEQUENCER.read_text())

    print(f"dfe_phase_extracted = {int(spice.dfe_phase_extracted(corner.netlist))}")
    if arguments.part == "both":
        run_parts_side_by_side()
        return

    cpu = 0.0
    if arguments.part == "power":
        figures = idle_power(corner)
        cpu += figures["power_cpu_s"]
        print_figures(figures)
    if arguments.part == "wake":
        figures = wake(corner)
        cpu += figures["wake_cpu_s"]
        figures["wake_wait_ns"] = wait
        figures["wake_margin_ns"] = wait - figures["settle_ns"]
        slowest = figures.pop("slowest_line")
        print_figures(figures)
        print(f"slowest line: {slowest}")
    print_figures({"cpu_s": cpu})


def run_parts_side_by_side():
    """Runs the power and wake decks as two processes of this script, each with its own CPU count, and prints
    their figures in that order with the summed CPU seconds."""
    script = Path(__file__).resolve()
    runs = {part: subprocess.Popen([sys.executable, str(script), "--part", part], stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True)
            for part in ("power", "wake")}
    outputs = {part: run.communicate() for part, run in runs.items()}

    failed = [f"{part} part: {outputs[part][1].strip()[-300:]}" for part, run in runs.items() if run.returncode]
    if failed:
        raise IdleError("; ".join(failed))

    cpu = 0.0
    for part in ("power", "wake"):
        stdout, stderr = outputs[part]
        sys.stderr.write(stderr)
        counted = False
        for line in stdout.splitlines():
            name, _, value = line.partition(" = ")
            if name == "cpu_s":
                cpu += float(value)
                counted = True
            elif name != "dfe_phase_extracted":
                print(line, flush=True)
        if not counted:
            raise IdleError(f"the {part} part printed no cpu_s")
    print_figures({"cpu_s": cpu})


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (IdleError, lane.LaneError, spice.SpiceError, waveform.WaveformError, measure.MeasureError,
            ValueError, KeyError, OSError) as problem:
        print(f"idle bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
