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
POWER_STEP = 100e-12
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
IDLE_REQUEST = 16e-9
QUIET = 100e-9
AVERAGE_WORDS = 6
POWER_MARGIN = 4e-9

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


def last_clock_edge(t, clocks, level):
    """Time of the last crossing of `level`, either way, by any of the clocks."""
    edges = np.concatenate([measure.all_crossings(t, clock, level) for clock in clocks])
    if edges.size == 0:
        raise IdleError("no slicer clock edge in the run")
    return float(edges.max())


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

def metered_lane():
    """rx_lane with each instance's supply pin drawn through a 0 V source of its own (vsup_<instance>)."""
    text = LANE.read_text().replace("\n+", " ")
    lines, meters = [], []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx_lane"]:
            line = line.replace(".subckt rx_lane ", ".subckt rx_lane_metered ", 1)
        elif words and words[0].lower().startswith("x"):
            if len(words) < 4 or words[-3] != "vdd" or words[-2] != "vss":
                raise IdleError(f"instance {words[0]} does not end on vdd vss and a cell name")
            name = words[0].lower()
            words[-3] = f"vdd_{name}"
            line = " ".join(words)
            lines.append(f"vsup_{name} vdd vdd_{name} 0")
            meters.append(name)
        lines.append(line)
    if not meters:
        raise IdleError(f"{LANE} holds no instances")
    return "\n".join(lines), meters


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


def held_code_lines(corner):
    """The code buses at CODES, with pd, en_clk and en_demux left to the deck's own logic sources."""
    levels = lane.lane_levels(CODES)
    for node in ("pd", "en_clk", "en_demux"):
        del levels[node]
    return lane.code_sources(corner, levels)


def device(path, name, parameter="id"):
    return f"@m.{path}.{name}.msky130_fd_pr__nfet_01v8[{parameter}]"


# idle power deck

def power_stop():
    return IDLE_REQUEST + WORD_PERIOD + 2 * CLOCK_PERIOD + QUIET + AVERAGE_WORDS * WORD_PERIOD + POWER_MARGIN


def power_deck(corner):
    stop = power_stop()
    subckt, meters = metered_lane()
    lines = ["idle power of the analog lane", f".include {corner.header}", f".include {corner.netlist}", "",
             subckt, "", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", "iref 0 iref 20u", "riref iref 0 1meg", ""]
    lines += lane.clock_lines(corner, behavioural_until=stop)
    lines += data_lines(stop)
    lines += [f"cword clk_word 0 {CLOCK_WORD_LOAD:g}", ""]

    # rx_logic's outputs, moved by the session on a rising edge of clk_word
    lines += [stimulus.pwl_source("vpd_logic", "pd_logic", [(0.0, 0.0), (stop, 0.0)]),
              stimulus.pwl_source("ven_logic", "en_logic", [(0.0, corner.vdd), (stop, corner.vdd)]),
              f"rpd pd_logic pd {lane.CODE_OHMS}", f"ren_clk en_logic en_clk {lane.CODE_OHMS}",
              f"ren_demux en_logic en_demux {lane.CODE_OHMS}", ""]
    lines += held_code_lines(corner)
    lines += ["", f"xlane {lane.lane_ports()} rx_lane_metered", reset_flops("xlane", corner.vdd), ""]

    probes = ["v(ck0)", "v(clk_word)", "v(pd)", "v(en_clk)", "v(xlane.cka)", "v(xlane.ckb)",
              "v(xlane.xdfea.dacen)", "v(xlane.xdfeb.dacen)", "i(vdd)"]
    probes += [f"i(v.xlane.vsup_{name})" for name in meters]
    lines += [f".options klu reltol={lane.LANE_RELTOL:g}", f".save {' '.join(probes)}", ".end", ""]
    return "\n".join(lines), probes, stop, meters


def idle_entry(last_rise, request):
    """The first rising edge of clk_word after the idle request, one word period on from last_rise."""
    entry = last_rise + WORD_PERIOD
    while entry < request + CLOCK_PERIOD / 10:
        entry += WORD_PERIOD
    return entry


def idle_power(corner):
    text, probes, stop, meters = power_deck(corner)
    session = spice.Session(corner, "power", text)
    try:
        session.command(f"stop when time > {IDLE_REQUEST:.6g}", f"tran {RESOLUTION} {stop:.6g} 0 {POWER_STEP}")
        last_rise = session.measure("word_rise", f"when v(clk_word)={corner.vdd / 2:.6g} rise=last")
        entry = idle_entry(last_rise, IDLE_REQUEST) + CLOCK_TO_OUTPUT
        for source, first, last in (("vpd_logic", 0.0, corner.vdd), ("ven_logic", corner.vdd, 0.0)):
            session.command(f"alter @{source}[pwl] = [ 0 {first:.6g} {entry:.6g} {first:.6g} "
                            f"{entry + LOGIC_EDGE:.6g} {last:.6g} {stop:.6g} {last:.6g} ]")
        session.command("delete all", "resume")
        session.command("set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                        f"linearize {' '.join(probes)}", f"wrdata power.txt {' '.join(probes)}")
    finally:
        cpu = session.close()
    waves = waveform.read_wrdata(corner.folder / "power.txt", probes, t_end=stop - RESOLUTION)
    time, half = waves["time"], corner.vdd / 2

    entries = measure.crossings(time, waves["v(pd)"], half, rising=True)
    words = measure.crossings(time, waves["v(clk_word)"], half, rising=True)
    if entries.size != 1:
        raise IdleError(f"pd rose {entries.size} times, expected once")
    before = words[words < entries[0]]
    if before.size == 0 or entries[0] - before[-1] > 1e-9:
        raise IdleError(f"pd rose at {entries[0] * 1e9:.3f} ns, not within 1 ns of a rising clk_word edge")
    last = last_clock_edge(time, [waves["v(xlane.cka)"], waves["v(xlane.ckb)"]], half)
    if last < entries[0]:
        raise IdleError("the slicer clocks stopped before pd rose")
    start = last + QUIET
    end = start + AVERAGE_WORDS * WORD_PERIOD

    figures = {"idle_entry_ns": entries[0] * 1e9, "last_slicer_edge_ns": last * 1e9,
               "window_start_ns": start * 1e9, "window_stop_ns": end * 1e9}
    for phase in ("a", "b"):
        falls = measure.crossings(time, waves[f"v(xlane.xdfe{phase}.dacen)"], half, rising=False)
        falls = falls[falls > last]
        if falls.size:
            figures[f"dacen_{phase}_fall_ns"] = (falls[0] - last) * 1e9
    total = 0.0
    for name in meters:
        power = average_power(time, waves[f"i(v.xlane.vsup_{name})"], corner.vdd, start, end)
        figures[f"power_uw_{name[1:]}"] = power * 1e6
        total += power
    supply = average_power(time, -waves["i(vdd)"], corner.vdd, start, end)
    if abs(supply - total) > 1e-6 + 0.01 * abs(supply):
        raise IdleError(f"blocks sum to {total * 1e6:.2f} uW but the supply delivers {supply * 1e6:.2f} uW")
    if not total > 0:
        raise IdleError(f"the lane drew {total * 1e6:.3g} uW in idle")
    figures["power_mw"] = total * 1e3
    figures["power_cpu_s"] = cpu
    return figures


# wake deck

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
    text += lane.clock_lines(corner, behavioural_until=stop)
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
