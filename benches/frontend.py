#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from simulation import spice, waveform  # noqa: E402

FREQUENCY = 250e6
PERIODS = 2
REFERENCE_PERIODS = 2
SETTLE = 6e-9
INPUT_VPPD = 0.5
REFERENCE_VPPD = 0.1
STEP = 25e-12
RESOLUTION = 5e-12
CODES = lane.Codes(h1=37, dlev=50)
FRONT_END = ("xterm", "xctle", "xgain", "xbias")
LOOP_NODE = "cmfb"
LOOP_SWEEP = "dec 20 1e4 1e10"
GAIN_PATH = "xfront.xgain"
AMPLIFIER_HEADER = "xmoh"
POWER_DOWN_GATES = ("pd", "pd_n")

# compression_db and sat_margin_mv are rows only at ss, -40 and 105 C, so the two transients, which take
# most of a run's CPU time, run only there unless FRONTEND_DECKS=all asks for them (the crossed corners)
TRANSIENT_PROCESS = "ss"
TRANSIENT_TEMPERATURES = (-40.0, 105.0)
TRANSIENT_FIGURES = ("compression_db", "input_vppd", "output_vppd", "gain_250mhz_db", "sat_margin_mv",
                     "bus_cm_v", "bus_cm_wander_mv")


class FrontendError(RuntimeError):
    pass


# measurements

def fundamental(t, v, frequency, t0, periods):
    """Amplitude of the component of v at `frequency`, by a DFT over whole periods from t0."""
    t, v = waveform.check_trace(t, v)
    if not frequency > 0 or periods < 1 or int(periods) != periods:
        raise FrontendError(f"need a positive frequency and a whole number of periods, got {frequency}, {periods}")
    t1 = t0 + periods / frequency
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise FrontendError(f"DFT window {t0:.6g} .. {t1:.6g} s lies outside the trace")
    points = max(64 * int(periods), int(round((t1 - t0) / np.min(np.diff(t)))))
    times = t0 + np.arange(points) * (t1 - t0) / points
    values = np.interp(times, t, v)
    return float(2 * np.abs(np.mean(values * np.exp(-2j * np.pi * frequency * times))))


def compression_db(reference_gain, gain):
    if not reference_gain > 0 or not gain > 0:
        raise FrontendError(f"gains must be positive, got {reference_gain} and {gain}")
    return float(20 * np.log10(reference_gain / gain))


def loop_gain(voltage_return, current_return):
    """Loop gain from the voltage and current injections of Middlebrook's double injection."""
    tv = np.asarray(voltage_return, dtype=complex)
    ti = np.asarray(current_return, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and the crossover frequency of a loop gain that is positive at dc.

    The phase is unwrapped from the lowest frequency; the first fall of |T| through 1 is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 2:
        raise FrontendError("frequency and loop gain must be equal 1-D arrays of 2 or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(gain)):
        raise FrontendError("frequency must increase and the loop gain must be finite")
    if gain[0].real <= 0 or abs(np.angle(gain[0], deg=True)) > 45:
        raise FrontendError(f"loop gain at {frequency[0]:.3g} Hz is {gain[0]:.3g}, not positive feedback-free")
    magnitude = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise FrontendError("loop gain is below 1 at the lowest frequency")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        raise FrontendError("loop gain never falls through 1")
    index = falls[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    log_frequency = np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index])
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + crossing_phase), float(10 ** log_frequency)


def least_saturation_margin(margins):
    """(device, volts) of the smallest Vds - Vdsat, each trace taken at its own minimum."""
    if not margins:
        raise FrontendError("no device margins to judge")
    least = {}
    for device, trace in margins.items():
        trace = np.asarray(trace, dtype=float)
        if trace.size == 0 or not np.all(np.isfinite(trace)):
            raise FrontendError(f"margin trace of {device} is empty or not finite")
        least[device] = float(trace.min())
    device = min(least, key=least.get)
    return device, least[device]


def bus_common_mode(t, positive, negative, t0, t1, period):
    """Mean bus common mode on [t0, t1] and the spread of its means over each clock period."""
    t, positive = waveform.check_trace(t, positive)
    _, negative = waveform.check_trace(t, negative)
    count = int(round((t1 - t0) / period))
    if count < 2 or abs(count * period - (t1 - t0)) > 1e-3 * period:
        raise FrontendError("common-mode window must hold two or more whole clock periods")
    common = (positive + negative) / 2
    means = []
    for index in range(count):
        start = t0 + index * period
        times = start + np.arange(64) * period / 64
        means.append(np.mean(waveform.sample(t, common, times)))
    return float(np.mean(means)), float(np.max(means) - np.min(means))


def read_table(path, names, scale):
    """Columns of a wrdata table whose first column is `scale` (frequency for .ac)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FrontendError(f"{path}: cannot read ({error})") from error
    if len(lines) < 3:
        raise FrontendError(f"{path}: needs a header and at least two rows")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise FrontendError(f"{path}: first header column must be {scale}")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise FrontendError(f"{path}: vectors {missing} not in header")
    table = waveform.parse_rows(path, lines[1:], len(header))
    return {scale: table[:, 0], **{name: table[:, header.index(name.lower())] for name in names}}


def transients_wanted(environment):
    """Whether the reference and large transients run, from signoff's process and temperature."""
    decks = environment.get("FRONTEND_DECKS", "rows")
    if decks not in ("rows", "all"):
        raise FrontendError(f"FRONTEND_DECKS is {decks!r}, not rows or all")
    try:
        process = environment["SIGNOFF_PROCESS"]
        temperature = float(environment["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise FrontendError(f"environment variable {missing} is not set") from None
    except ValueError:
        raise FrontendError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a temperature") from None
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise FrontendError(f"SIGNOFF_PROCESS is {process!r}, not a process corner")
    if decks == "all":
        return True
    return process == TRANSIENT_PROCESS and any(abs(temperature - t) < 0.5 for t in TRANSIENT_TEMPERATURES)


# netlists

def front_end_subcircuit():
    """rx_lane's front end, clock buffers and slicers, the front end on a supply of its own (vdd_front)."""
    text, ports = lane.slicer_lane()
    lines = []
    moved = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in FRONT_END:
            words = ["vdd_front" if word == "vdd" else word for word in words]
            moved += 1
            line = " ".join(words)
        elif words[:2] == [".subckt", "rx_slicers"]:
            line = line + " vdd_front"
        lines.append(line)
    if moved != len(FRONT_END):
        raise FrontendError(f"found {moved} of the front-end instances {FRONT_END} in rx_lane")
    return "\n".join(lines).replace(".subckt rx_slicers", ".subckt rx_front"), ports + " vdd_front"


def probed_netlist(text, node=LOOP_NODE):
    """Netlist with a probe source between the common-mode amplifier output and the gates that it drives."""
    lines, inside, broken, probed = [], False, 0, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx_gain"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            lines += [f"vprobe {node}_probe {node} dc 0 ac 1", f"iprobe 0 {node} dc 0 ac 0"]
            inside, probed = False, True
        elif inside and len(words) > 5 and words[0].lower().startswith("xm") and words[2] == node:
            words[2] = f"{node}_probe"
            line = " ".join(words)
            broken += 1
        lines.append(line)
    if not probed or broken == 0:
        raise FrontendError(f"no rx_gain device has its gate on {node}")
    return "\n".join(lines) + "\n"


def gain_devices(text):
    """(name, model) of every rx_gain transistor except the power-down switches (gate on pd or pd_n)."""
    devices, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx_gain"]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            break
        elif inside and len(words) > 5 and "fet" in words[5] and words[2] not in POWER_DOWN_GATES:
            devices.append((words[0].lower(), words[5].lower()))
    if not devices:
        raise FrontendError("rx_gain holds no transistors")
    return devices


def device_vector(path, name, model, parameter):
    return f"@m.{path}.{name}.m{model}[{parameter}]"


# decks

def deck(corner, title, netlist, source_vppd, pd, control):
    """The front end and its slicers, driven through 50 ohm a side; source_vppd is open-circuit."""
    subcircuit, ports = front_end_subcircuit()
    side = source_vppd / 4
    lines = [title, f".include {corner.header}", f".include {netlist}", "", subcircuit, "",
             f"vdd vdd 0 {corner.vdd}", f"vfront vdd_front 0 {corner.vdd}", "vss vss 0 0",
             "iref 0 iref 20u", "riref iref 0 1meg", ""]
    lines += lane.clock_lines(corner)
    lines += [f"vdrvp drvp 0 sin(0 {side:.6g} {FREQUENCY})", f"rdrvp drvp srcp {spice.SOURCE_OHMS}",
              f"vdrvn drvn 0 sin(0 {-side:.6g} {FREQUENCY})", f"rdrvn drvn srcn {spice.SOURCE_OHMS}",
              "ccoup srcp padp 3.3n", "ccoun srcn padn 3.3n", "cpadp padp 0 200f", "cpadn padn 0 200f", ""]
    lines += lane.code_sources(corner, lane.lane_levels(CODES, pd=pd))
    lines += ["", f"xfront {ports} rx_front", ""]
    return "\n".join(lines + control + [".end", ""])


def transient_control(devices, output, periods):
    stop = SETTLE + periods / FREQUENCY
    probes = ["v(padp)", "v(padn)", "v(xfront.vsp)", "v(xfront.vsn)"]
    for name, model in devices:
        probes += [device_vector(GAIN_PATH, name, model, "vds"), device_vector(GAIN_PATH, name, model, "vdsat")]
    return [".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            "save " + " ".join(probes), f"tran {RESOLUTION} {stop:.6g} 0 {STEP}",
            f"linearize {' '.join(probes)}", f"wrdata {output} {' '.join(probes)}", "quit", ".endc"], probes, stop


def loop_control(node=LOOP_NODE):
    probe = f"v.{GAIN_PATH}.vprobe"
    source = f"i.{GAIN_PATH}.iprobe"
    # gmin stepping from the start: at ff with high-corner resistors, 27 C, the first direct Newton
    # iteration of the operating point overflowed a resistor model's body expression
    return [".options klu noopiter", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            f"ac {LOOP_SWEEP}",
            f"let tv = -v({GAIN_PATH}.{node})/v({GAIN_PATH}.{node}_probe)",
            "let tv_re = real(tv)", "let tv_im = imag(tv)", "wrdata loop_voltage.txt tv_re tv_im",
            f"alter @{probe}[acmag] = 0", f"alter @{source}[acmag] = 1", f"ac {LOOP_SWEEP}",
            f"let ti = 1/(-i({probe})) - 1",
            "let ti_re = real(ti)", "let ti_im = imag(ti)", "wrdata loop_current.txt ti_re ti_im",
            "quit", ".endc"]


def power_down_control():
    header = device_vector(GAIN_PATH, AMPLIFIER_HEADER, "sky130_fd_pr__pfet_01v8", "id")
    return [".options klu", ".control", "save all " + header, "op", "let front_ua = -1e6*i(vfront)",
            f"let amplifier_na = 1e9*abs({header})", "print front_ua", "print amplifier_na", "quit", ".endc"]


def printed(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise FrontendError(f"{name} not printed")


def run_transient(corner, name, netlist, source_vppd, devices, periods):
    control, probes, stop = transient_control(devices, f"{name}.txt", periods)
    cpu = spice.run_ngspice(corner, name, deck(corner, f"front end {name}", netlist, source_vppd, 0, control))
    waves = waveform.read_wrdata(corner.folder / f"{name}.txt", probes, t_end=stop - RESOLUTION)
    time = waves["time"]
    pads = fundamental(time, waves["v(padp)"] - waves["v(padn)"], FREQUENCY, SETTLE, periods)
    bus = fundamental(time, waves["v(xfront.vsp)"] - waves["v(xfront.vsn)"], FREQUENCY, SETTLE, periods)
    return waves, pads, bus, cpu


def large_signal(corner, devices):
    """Compression, saturation margin and bus common mode from the reference and large transients."""
    # the reference sets the drive so that the pads see exactly INPUT_VPPD in the large run
    _, pads, bus, cpu = run_transient(corner, "reference", corner.netlist, 2 * REFERENCE_VPPD, devices,
                                      REFERENCE_PERIODS)
    reference_gain = bus / pads
    drive = 2 * REFERENCE_VPPD * INPUT_VPPD / (2 * pads)
    waves, pads_large, bus_large, seconds = run_transient(corner, "large", corner.netlist, drive, devices, PERIODS)
    cpu += seconds

    time = waves["time"]
    window = (time >= SETTLE) & (time <= SETTLE + PERIODS / FREQUENCY)
    margins = {}
    for name, model in devices:
        vds = waves[device_vector(GAIN_PATH, name, model, "vds").lower()]
        vdsat = waves[device_vector(GAIN_PATH, name, model, "vdsat").lower()]
        margins[name] = (np.abs(vds) - np.abs(vdsat))[window]
    device, least = least_saturation_margin(margins)
    common, wander = bus_common_mode(time, waves["v(xfront.vsp)"], waves["v(xfront.vsn)"], SETTLE,
                                     SETTLE + PERIODS / FREQUENCY, lane.CLOCK_PERIOD)
    figures = {
        "compression_db": compression_db(reference_gain, bus_large / pads_large),
        "input_vppd": 2 * pads_large,
        "output_vppd": 2 * bus_large,
        "gain_250mhz_db": 20 * np.log10(reference_gain),
        "sat_margin_mv": least * 1e3,
        "bus_cm_v": common,
        "bus_cm_wander_mv": wander * 1e3,
    }
    return figures, device, cpu


def main():
    corner = spice.Corner.from_environment()
    transients = transients_wanted(os.environ)
    netlist_text = corner.netlist.read_text()
    devices = gain_devices(netlist_text)
    cpu = 0.0

    probed = corner.folder / "probed_netlist.spice"
    probed.write_text(probed_netlist(netlist_text))
    cpu += spice.run_ngspice(corner, "loop", deck(corner, "front end common-mode loop", probed, 0, 0,
                                                  loop_control()))
    voltage = read_table(corner.folder / "loop_voltage.txt", ["tv_re", "tv_im"], "frequency")
    current = read_table(corner.folder / "loop_current.txt", ["ti_re", "ti_im"], "frequency")
    if not np.allclose(voltage["frequency"], current["frequency"]):
        raise FrontendError("the two loop sweeps differ in frequency")
    gain = loop_gain(voltage["tv_re"] + 1j * voltage["tv_im"], current["ti_re"] + 1j * current["ti_im"])
    margin, crossover = phase_margin(voltage["frequency"], gain)

    text = deck(corner, "front end power-down", corner.netlist, 0, 1, power_down_control())
    cpu += spice.run_ngspice(corner, "power_down", text)
    log = (corner.folder / "power_down.log").read_text()
    pd_current = printed(log, "front_ua")
    amplifier_current = printed(log, "amplifier_na")

    figures = {
        "cm_phase_margin_deg": margin,
        "cm_crossover_mhz": crossover / 1e6,
        "cm_loop_dc_db": 20 * np.log10(abs(gain[0])),
        "pd_current_ua": pd_current,
        "pd_amplifier_na": amplifier_current,
    }
    if transients:
        large, device, seconds = large_signal(corner, devices)
        figures.update(large)
        cpu += seconds
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if transients:
        print(f"least saturation margin: {device}")
    else:
        temperatures = " and ".join(f"{t:g}" for t in TRANSIENT_TEMPERATURES)
        print(f"reference and large transients not run, so {', '.join(TRANSIENT_FIGURES)} are not printed: "
              f"compression_db and sat_margin_mv are rows only at {TRANSIENT_PROCESS}, {temperatures} C, "
              f"and this run is {os.environ['SIGNOFF_PROCESS']} at {os.environ['SIGNOFF_TEMP']} C")


if __name__ == "__main__":
    try:
        main()
    except (FrontendError, lane.LaneError, spice.SpiceError, waveform.WaveformError, ValueError,
            KeyError) as problem:
        print(f"frontend bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
