#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, prbs, stimulus, waveform  # noqa: E402

UI = 500e-12
CLOCK_PERIOD = 2 * UI
CLOCK_EDGE = 50e-12
DATA_EDGE = 60e-12
DRIVE = 0.8
SOURCE_OHMS = 50
IREF = 20e-6
STEP = 5e-12
SETTLE_BITS = 40
COMPARED_BITS = 260
LATENCY_BITS = 48
PREAMBLE = 6e-9
PULSE_GAP = 20e-9
AGGRESSOR_PHASES = (0.3, 0.7)
AGGRESSOR_SEEDS = (0x1A5, 0x0C3)
VICTIM_SEED = 0x5B
CODE_OHMS = 1000
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class LaneError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise LaneError(f"environment variable {missing} is not set") from None


@dataclass
class Codes:
    h1: int = 0
    dlev: int = 0
    offsets: tuple = (0, 0, 0, 0, 0, 0)


def bus_bits(value, width, signed=False):
    low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if signed else (0, (1 << width) - 1)
    if not low <= value <= high:
        raise LaneError(f"code {value} outside {low}..{high}")
    value &= (1 << width) - 1
    return [(value >> bit) & 1 for bit in range(width)]


def code_sources(corner, codes, cal=0, force=0, pick=0, pd=0, en_clk=1, en_demux=1):
    levels = {"cal": cal, "force": force, "pick": pick, "pd": pd, "en_clk": en_clk, "en_demux": en_demux}
    buses = [("h1", codes.h1, 7, False), ("dlev", codes.dlev, 8, False)]
    for name, value in zip(("offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb"), codes.offsets):
        buses.append((name, value, 7, True))
    for name, value, width, signed in buses:
        for bit, level in enumerate(bus_bits(value, width, signed)):
            levels[f"{name}_{bit}"] = level
    lines = []
    for node, level in levels.items():
        lines.append(f"vset_{node} set_{node} 0 {level * corner.vdd:.4f}")
        lines.append(f"rset_{node} set_{node} {node} {CODE_OHMS}")
    return lines


def lane_ports():
    def bus(name, width):
        return " ".join(f"{name}_{bit}" for bit in range(width - 1, -1, -1))
    return ("padp padn ck0 ck180 iref cal force pick pd en_clk en_demux "
            f"{bus('h1', 7)} {bus('offp_a', 7)} {bus('offn_a', 7)} {bus('offp_b', 7)} {bus('offn_b', 7)} "
            f"{bus('off_ea', 7)} {bus('off_eb', 7)} {bus('dlev', 8)} {bus('rx_data', 8)} {bus('rx_err', 8)} "
            "clk_word vdd vss")


def driver_lines(name, positive, negative, points):
    half = [(time, level / 2) for time, level in points]
    return [stimulus.pwl_source(f"v{name}p", f"{name}p_src", half),
            f"r{name}p {name}p_src {positive} {SOURCE_OHMS}",
            stimulus.pwl_source(f"v{name}n", f"{name}n_src", [(t, -v) for t, v in half]),
            f"r{name}n {name}n_src {negative} {SOURCE_OHMS}"]


def clock_lines(corner):
    rise = CLOCK_EDGE / 0.8
    high = CLOCK_PERIOD / 2 - rise
    return [f"vck0 ck0_src 0 pulse(0 {corner.vdd} {UI} {rise} {rise} {high} {CLOCK_PERIOD})",
            f"rck0 ck0_src ck0 {SOURCE_OHMS}",
            f"vck180 ck180_src 0 pulse({corner.vdd} 0 {UI} {rise} {rise} {high} {CLOCK_PERIOD})",
            f"rck180 ck180_src ck180 {SOURCE_OHMS}"]


def deck(corner, title, victim, aggressors, codes, stop, probes):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'analog' / 'rx_lane.spice'}", f".include {ROOT / 'channel' / 'host_lane.spice'}", "",
             f"vdd vdd 0 {corner.vdd}", "vss vss 0 0",
             "iref 0 iref 20u", "riref iref 0 1meg", ""]
    lines += clock_lines(corner)
    lines += driver_lines("tx", "txp", "txn", victim)
    lines += driver_lines("a1", "a1p", "a1n", aggressors[0])
    lines += driver_lines("a2", "a2p", "a2n", aggressors[1])
    lines += ["xchannel txp txn a1p a1n a2p a2n padp padn host_lane", ""]
    lines += code_sources(corner, codes)
    lines += ["", f"xlane {lane_ports()} rx_lane", "",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"tran {STEP} {stop}", f"linearize {' '.join(probes)}",
              f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(corner, name, text):
    folder = corner.folder
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or failed:
        raise LaneError(f"ngspice failed in {name}: {failed[:3] or result.returncode}")
    return folder / "waves.txt", cpu


def pulse_response(corner, codes):
    """Single-UI pulse of both signs through channel and lane, clocks running; kickback cancels in the difference."""
    quiet = [(0.0, 0.0)]
    start = PREAMBLE + 4e-9
    pulse = stimulus.pulse_points(start, UI, DATA_EDGE, DRIVE) + \
        stimulus.pulse_points(start + PULSE_GAP, UI, DATA_EDGE, -DRIVE)
    probes = ["v(xlane.vsp)", "v(xlane.vsn)", "v(ck0)", "v(xlane.cka)"]
    text = deck(corner, "lane pulse response", pulse, (quiet, quiet), codes, start + 2 * PULSE_GAP, probes)
    path, cpu = run_ngspice(corner, "pulse", text)
    waves = waveform.read_wrdata(path, probes)
    time = waves["time"]
    bus = waves["v(xlane.vsp)"] - waves["v(xlane.vsn)"]
    window = (time >= start - 2e-9) & (time <= start + PULSE_GAP - 2e-9)
    later = np.interp(time[window] + PULSE_GAP, time, bus)
    response = (bus[window] - later) / 2
    cursors = measure.pulse_cursors(time[window], response, start, UI)
    edges = measure.crossings(time, waves["v(ck0)"], corner.vdd / 2, rising=True)
    buffered = measure.crossings(time, waves["v(xlane.cka)"], corner.vdd / 2, rising=True)
    delay = float(np.median([buffered[buffered > edge][0] - edge for edge in edges[2:-2]]))
    return cursors, delay, cpu


def dac_step(corner):
    raise NotImplementedError


def lane_run(corner, codes, cursors, buffer_delay):
    raise NotImplementedError


def main():
    corner = Corner.from_environment()
    cursors, delay, cpu = pulse_response(corner, Codes())
    print(f"h0_mv = {cursors.h0 * 1e3:.2f}")
    print(f"h1_mv = {cursors.h1 * 1e3:.2f}")
    print(f"clock_buffer_ps = {delay * 1e12:.1f}")
    print(f"pulse_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError, waveform.WaveformError) as problem:
        print(f"lane bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
