#!/usr/bin/env python3
"""Generates the committed plots in doc/img from the folders of one signoff run.

    python3 doc/plots.py channel|eye|bathtub|training RUN [--corner CORNER] [--output PNG]

RUN is the run's spec folder, which holds a folder for each bench and in it one for each corner.
"""
import argparse
import json
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import channel_post  # noqa: E402
import lane  # noqa: E402
from model import ber, budget, pda, prbs  # noqa: E402
from simulation import measure, spice, stimulus, waveform  # noqa: E402

IMAGES = ROOT / "doc" / "img"
RUN_NAME = "whole run of the test command"
PLOT_PHASES = 101
BATHTUB_PHASES = 201
BATHTUB_FLOOR = -40.0
TARGET_LOG10 = -12.0
# printed figures carry six significant digits
PRINTED_TOLERANCE_MV = 0.05
LANE_PROBES = ["v(padp)", "v(padn)", "v(xlane.vsp)", "v(xlane.vsn)", "v(xlane.ck250)"] + \
    [f"v(rx_data_{bit})" for bit in range(8)]
PULSE_PROBES = ["v(xlane.vsp)", "v(xlane.vsn)", "v(ck0)", "v(xlane.cka)"]
OFFSET_NAMES = ("offp_a", "offn_a", "offp_b", "offn_b", "off_ea", "off_eb")


class PlotError(RuntimeError):
    pass


# run folder inputs

def read_figures(path):
    """Figures that a command bench printed as `name = value` lines."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise PlotError(f"{path}: cannot read ({problem})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or spice.DECK_DONE_LINE.fullmatch(line.strip()):
            continue
        name, separator, value = line.partition(" = ")
        try:
            if not separator or not name.strip():
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise PlotError(f"{path}:{number}: not a figure line: {line!r}") from None
    if not figures:
        raise PlotError(f"{path}: no figures")
    return figures


def needed(figures, *names):
    missing = [name for name in names if name not in figures or not np.isfinite(figures[name])]
    if missing:
        raise PlotError(f"figures missing or not finite: {', '.join(missing)}")
    return [figures[name] for name in names]


def corner_vdd(corner):
    limits = tomllib.loads((ROOT / "signoff" / "imaro.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise PlotError(f"corner {corner} is not in signoff/imaro.limits.toml")


def bench_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def pulse_responses(folder):
    """Victim and aggressor responses at the slicer bus from the pulse deck, as the lane bench forms them."""
    stop = lane.PULSE_START + len(lane.HADAMARD) * lane.PULSE_GAP + lane.AGGRESSOR_LAG - lane.PULSE_BEFORE \
        + 2 * lane.RESOLUTION
    waves = waveform.read_wrdata(folder / "pulse.txt", PULSE_PROBES, t_end=stop - lane.RESOLUTION)
    time = waves["time"]
    slicer_bus = waves["v(xlane.vsp)"] - waves["v(xlane.vsn)"]
    elapsed = np.arange(-lane.PULSE_BEFORE, lane.PULSE_GAP - lane.PULSE_BEFORE, lane.RESOLUTION)
    responses = []
    for source in range(3):
        launch = lane.PULSE_START + (lane.AGGRESSOR_LAG if source else 0.0)
        windows = [waveform.sample(time, slicer_bus, launch + index * lane.PULSE_GAP + elapsed)
                   for index in range(len(lane.HADAMARD))]
        response = sum(signs[source] * window for signs, window in zip(lane.HADAMARD, windows)) / len(lane.HADAMARD)
        responses.append(response - response[elapsed < 0].mean())
    return elapsed, responses[0], responses[1:]


def agree(name, computed, printed, tolerance=PRINTED_TOLERANCE_MV):
    if not abs(computed - printed) <= tolerance:
        raise PlotError(f"{name} recomputes to {computed:.4f} against {printed:.4f} printed by the bench")


# measurements

def h1_removed_levels(samples, bits):
    """Samples at each phase (rows) with that phase's least-squares h1 removed, and the inner eye at each phase.

    Every row is fitted as v_k = c0*a_k + c1*a_(k-1) + c2 on the known bits (a = +-1, k >= 1), and
    c1*a_(k-1) is subtracted. Returned are the residual levels of bits 1 onwards, the heights
    (ones' lowest less zeros' highest, negative when closed) and c1 of each row.
    """
    signs = 2.0 * stimulus.check_bits(bits) - 1.0
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    if samples.ndim != 2 or samples.shape[1] != signs.size:
        raise measure.MeasureError(f"samples of shape {samples.shape} for {signs.size} bits")
    if signs.size < 8 or not np.all(np.isfinite(samples)):
        raise measure.MeasureError("need 8 or more bits and finite samples")
    current, previous = signs[1:], signs[:-1]
    if not (np.any(current > 0) and np.any(current < 0)):
        raise measure.MeasureError("bits need both symbols")
    design = np.column_stack([current, previous, np.ones_like(current)])
    if np.linalg.matrix_rank(design) < 3:
        raise measure.MeasureError("bits cannot separate the cursor, h1 and the offset")
    fits, _, _, _ = np.linalg.lstsq(design, samples[:, 1:].T, rcond=None)
    h1 = fits[1]
    residual = samples[:, 1:] - h1[:, None] * previous[None, :]
    heights = residual[:, current > 0].min(axis=1) - residual[:, current < 0].max(axis=1)
    return residual, heights, h1


def bathtub(phases_ps, inner_mv, voltage, jitter_rms_ps):
    """Base-10 error-rate estimate at each sampling phase, as the model takes it at the eye centre.

    The margin is half the inner eye less the residual offset and half a DAC step. The jitter
    turns into voltage through the steeper of the two slopes of half the eye beside the phase.
    """
    phases_ps = np.asarray(phases_ps, dtype=float)
    inner_mv = np.asarray(inner_mv, dtype=float)
    if phases_ps.ndim != 1 or phases_ps.shape != inner_mv.shape or phases_ps.size < 2:
        raise measure.MeasureError("phases and eye heights must be equal 1-D arrays of two or more")
    if np.any(np.diff(phases_ps) <= 0) or not np.all(np.isfinite(inner_mv)):
        raise measure.MeasureError("phases must increase and eye heights be finite")
    half = inner_mv / 2
    between = np.abs(np.diff(half)) / np.diff(phases_ps)
    slopes = np.maximum(np.concatenate([between[:1], between]), np.concatenate([between, between[-1:]]))
    margins = half - voltage.residual_offset_mv - voltage.dac_step_mv / 2
    return np.array([ber.gaussian_tail(margin, voltage.noise_rms_mv, jitter_rms_ps, slope).log10
                     for margin, slope in zip(margins, slopes)])


# lane run

@dataclass
class LaneRun:
    figures: dict
    time: np.ndarray
    slicer_bus: np.ndarray
    victim_bits: np.ndarray
    compared: np.ndarray
    launch: float
    t_first: float


def lane_run(folder, vdd):
    """The compared bits of a lane bench run and their sampling instants, rebuilt from its printed figures."""
    figures = read_figures(folder / "command.log")
    sampling, buffer, aperture, latency, errors = needed(
        figures, "sampling_offset_ps", "clock_buffer_ps", "aperture_data_ps", "latency_bits", "bit_errors")
    waves = waveform.read_wrdata(folder / "lane.txt", LANE_PROBES, t_end=lane.lane_stop() - lane.RESOLUTION)
    victim_bits = prbs.prbs7(lane.SENT_BITS, lane.VICTIM_SEED)
    edge = lane.first_clock_edge() + (buffer + aperture) * 1e-12
    launch = lane.lane_launch(edge, sampling * 1e-12)
    received = lane.received_stream(waves, "rx_data", vdd)[:lane.SETTLE_BITS + lane.COMPARED_BITS]
    comparison = measure.align_and_compare(victim_bits, received, settle_bits=lane.SETTLE_BITS,
                                           min_compared=lane.COMPARED_BITS, max_latency=126)
    if comparison.latency != latency or comparison.errors != errors:
        raise PlotError(f"{folder}: comparison gives latency {comparison.latency} and {comparison.errors} errors, "
                        f"the bench printed {latency:g} and {errors:g}")
    first = lane.SETTLE_BITS - comparison.latency
    compared = victim_bits[first:first + comparison.bits_compared]
    t_first = launch + first * lane.UI + sampling * 1e-12
    slicer_bus = waves["v(xlane.vsp)"] - waves["v(xlane.vsn)"]
    return LaneRun(figures, waves["time"], slicer_bus, victim_bits, compared, launch, t_first)


def model_levels(run, pulses, phases):
    """Slicer-bus levels superposed from the pulse responses on the run's own sequences, one row a phase."""
    elapsed, victim, aggressors = pulses
    instants = run.t_first + np.asarray(phases)[:, None] + np.arange(len(run.compared))[None, :] * lane.UI
    return lane.superposed_lane(lane.Pulses(elapsed, victim, tuple(aggressors), 0.0, 0.0), run.launch, instants)


def lane_view(figures):
    return "transistors, dfe_phase extracted" if figures.get("dfe_phase_extracted") == 1 else "transistors, schematic"


# figures

def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)
    print(f"{output}: {output.stat().st_size / 1024:.0f} kB")


def plot_channel(run, corner, output):
    folder = bench_folder(run, "channel", corner)
    try:
        transfer = channel_post.read_ac(folder / "channel_ac.txt")
    except channel_post.InputError as problem:
        raise PlotError(str(problem)) from None
    frequency = transfer["frequency"] / 1e9
    curves = [("victim S21, through loss", transfer["h_victim"], "-"),
              ("FEXT from aggressor 1 (near)", transfer["h_fext1"], "-"),
              ("FEXT from aggressor 2 (far)", transfer["h_fext2"], "--")]

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for label, response, style in curves:
        decibels = 20 * np.log10(np.abs(2 * response))
        at_1g = float(np.interp(1.0, frequency, decibels))
        axes.plot(frequency, decibels, style, linewidth=1.2, label=f"{label}: {at_1g:.2f} dB at 1 GHz")
        axes.plot([1.0], [at_1g], "k.", markersize=5)
    axes.axhline(-14.0, color="grey", linewidth=0.6, linestyle=":")
    axes.axhline(-36.0, color="grey", linewidth=0.6, linestyle=":")
    axes.text(9.9, -13.5, "loss limit, 14 dB", ha="right", fontsize=7, color="grey")
    axes.text(9.9, -35.5, "FEXT limit, -36 dB", ha="right", fontsize=7, color="grey")
    axes.axvspan(5.0, 10.0, color="0.93", zorder=0)
    axes.text(7.5, -78, "beyond the model's 5 GHz", ha="center", fontsize=7, color="grey")
    axes.set_xlim(0, 10)
    axes.set_ylim(-80, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 100 ohm differential ports")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title(f"host_lane: channel bench, {corner}, {RUN_NAME} (channel model)", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def eye_panel(axes, phases_ps, residual, compared, height_mv, title, centre_ps):
    ones = compared[1:] > 0
    for chosen, colour in ((ones, "#8fb8de"), (~ones, "#eda39a")):
        axes.plot(phases_ps, residual[:, chosen] * 1e3, color=colour, linewidth=0.6, antialiased=False)
    centre = len(phases_ps) // 2
    top = residual[centre, ones].min() * 1e3
    bottom = residual[centre, ~ones].max() * 1e3
    axes.annotate("", xy=(0, top), xytext=(0, bottom), arrowprops={"arrowstyle": "<->", "color": "k"})
    axes.text(8, (top + bottom) / 2, f"{height_mv:.0f} mV", fontsize=8, va="center")
    axes.axvline(0, color="k", linewidth=0.5, linestyle=":")
    axes.axvline(centre_ps, color="tab:green", linewidth=0.6, linestyle="--")
    low = axes.get_ylim()[0]
    axes.text(2, low, "CDR lock point", fontsize=7, va="bottom")
    axes.text(centre_ps - 2, low, "model eye centre", fontsize=7, va="bottom", ha="right", color="tab:green")
    axes.set_title(title, fontsize=9)
    axes.set_xlabel("phase from the CDR lock point (ps)")
    axes.set_xlim(phases_ps[0], phases_ps[-1])
    axes.grid(True, linewidth=0.3)


def plot_eye(run, corner, output):
    folder = bench_folder(run, "lane", corner)
    run_data = lane_run(folder, corner_vdd(corner))
    printed_transistor, printed_model, lock_from_centre = needed(
        run_data.figures, "eye_at_sampling_mv", "model_eye_at_sampling_mv", "lock_from_centre_ps")
    phases = np.linspace(-lane.UI / 2, lane.UI / 2, PLOT_PHASES)
    instants = run_data.t_first + phases[:, None] + np.arange(len(run_data.compared))[None, :] * lane.UI
    transistor = waveform.sample(run_data.time, run_data.slicer_bus, instants)
    model = model_levels(run_data, pulse_responses(folder), phases)

    panels = []
    for name, levels, printed in (("transistor", transistor, printed_transistor), ("model", model, printed_model)):
        residual, heights, _ = h1_removed_levels(levels, run_data.compared)
        centre = PLOT_PHASES // 2
        agree(f"{name} eye at the sampling phase", heights[centre] * 1e3, printed)
        panels.append((residual, heights[centre] * 1e3))

    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.8), sharey=True)
    compared = 2.0 * run_data.compared - 1.0
    eye_panel(axes[0], phases * 1e12, panels[0][0], compared, panels[0][1], lane_view(run_data.figures),
              -lock_from_centre)
    eye_panel(axes[1], phases * 1e12, panels[1][0], compared, panels[1][1],
              "model, pulse responses superposed", -lock_from_centre)
    axes[0].set_ylabel("slicer input, h1 removed (mV)")
    count = len(run_data.compared)
    figure.suptitle(f"lane bench, {corner}, {RUN_NAME}: {count} compared bits, both aggressors, "
                    "h1 removed by least squares", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def plot_bathtub(run, corner, output):
    folder = bench_folder(run, "model", corner)
    figures = read_figures(folder / "command.log")
    peak, noise, offset, step, jitter, height, width, supply, lock_ps, centre_ps = needed(
        figures, "peak_offset_ps", "noise_rms_mv", "residual_offset_mv", "dac_step_deduction_mv", "jitter_rms_ps",
        "eye_height_mv", "eye_width_ui", "clock_supply_deduction_ps", "lock_from_peak_ps", "eye_phase_ps")
    elapsed, victim, aggressors = pulse_responses(folder)
    voltage = budget.VoltageBudget(noise, offset, step)
    timing = budget.TimingBudget(supply, jitter_rms_ps=jitter)

    def inner(count):
        phases = peak * 1e-12 + np.linspace(-lane.UI / 2, lane.UI / 2, count)
        post = int((elapsed[-1] - phases[-1]) // lane.UI)
        eye = pda.inner_eye(elapsed, victim, [(elapsed, response) for response in aggressors], phases, lane.UI,
                            lane.NEGLIGIBLE, pre=1, post=post)
        return phases, eye.heights * 1e3

    phases, heights = inner(lane.PHASES)
    agree("budgeted eye height", float(voltage.height(heights).max()), height)
    agree("eye width", timing.width(phases, voltage.height(heights), lane.UI)[1], width, tolerance=1e-4)

    phases, heights = inner(BATHTUB_PHASES)
    offsets_ps = (phases - peak * 1e-12) * 1e12
    budgeted = voltage.height(heights)
    rates = bathtub(offsets_ps, heights, voltage, jitter)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    top.plot(offsets_ps, heights, label="peak-distortion inner eye, h1 removed, both aggressors")
    top.plot(offsets_ps, budgeted, label="after the noise, offset and DAC-step budget")
    top.axhline(60.0, color="grey", linewidth=0.6, linestyle=":")
    top.text(offsets_ps[-1], 64.0, "60 mV, the limit at ss", ha="right", fontsize=7, color="grey")
    top.set_ylabel("eye height (mV)")
    top.set_ylim(bottom=min(0.0, float(budgeted.min())))
    top.legend(fontsize=7, loc="lower center")
    bottom.plot(offsets_ps, np.maximum(rates, BATHTUB_FLOOR), color="tab:purple")
    bottom.axhline(TARGET_LOG10, color="grey", linewidth=0.6, linestyle=":")
    bottom.set_ylim(BATHTUB_FLOOR, 0.5)
    bottom.set_ylabel("log10 BER estimate")
    bottom.set_xlabel("sampling phase from the pulse peak (ps)")
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
        axes.axvline(lock_ps, color="k", linewidth=0.6, linestyle="--")
        axes.axvline(centre_ps, color="tab:green", linewidth=0.6, linestyle="--")
    bottom.text(lock_ps + 3, -3, "CDR lock point", fontsize=7)
    bottom.text(centre_ps - 3, -6, "eye centre", fontsize=7, ha="right", color="tab:green")
    bottom.text(0.22, 0.55, f"assumed: noise {noise:.2f} mV rms (front-end .noise), clock jitter {jitter:.1f} ps rms,\n"
                f"residual offset {offset:.0f} mV, DAC step {step:.2f} mV; floor at 1e{BATHTUB_FLOOR:.0f}",
                transform=bottom.transAxes, fontsize=7, va="center",
                bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    top.set_title(f"model estimate, model bench, {corner}, {RUN_NAME}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def training_trace(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise PlotError(f"{path}: cannot read ({problem})") from None
    trace = record.get("figures", {}).get("trace")
    if not isinstance(trace, dict):
        raise PlotError(f"{path}: the case recorded no code trace")
    names = ["word", "cal", "ready", "h1", "dlev", *OFFSET_NAMES]
    lengths = {len(trace.get(name, [])) for name in names}
    if len(lengths) != 1 or 0 in lengths:
        raise PlotError(f"{path}: trace entries missing or of unequal length")
    return {name: np.asarray(trace[name]) for name in names}


def retrain(folder, corner):
    """The bring-up of the logic on the model, run again on the folder's own parameter set."""
    work = ROOT / "build" / "plots" / f"train_{corner}"
    codes = work / "codes.json"
    result = subprocess.run([sys.executable, str(ROOT / "verif" / "train.py"), str(folder / "params.json"),
                             str(codes), str(work)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise PlotError(f"bring-up on {folder / 'params.json'} failed: {result.stderr.strip()[-300:]}")
    return work / "results" / "train.json"


def plot_training(run, corner, output, again=False):
    folder = bench_folder(run, "lane", corner)
    results = retrain(folder, corner) if again else folder / "training" / "results" / "train.json"
    trace = training_trace(results)
    try:
        final = json.loads((folder / "codes.json").read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise PlotError(f"{folder / 'codes.json'}: cannot read ({problem})") from None
    for name in ("h1", "dlev", *OFFSET_NAMES):
        if trace[name][-1] != final.get(name):
            raise PlotError(f"trace ends with {name} {trace[name][-1]}, the run's codes.json holds {final.get(name)}")

    words = trace["word"]
    calibrating = words[trace["cal"] == 1]
    ready = words[trace["ready"] == 1]
    if calibrating.size == 0 or ready.size == 0:
        raise PlotError("the trace holds no calibration or never reaches mission")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    top.step(words, trace["h1"], where="post", label=f"h1 (ends at {trace['h1'][-1]})")
    top.step(words, trace["dlev"], where="post", label=f"dlev (ends at {trace['dlev'][-1]})")
    top.set_ylabel("code at the lane pins")
    colours = {"offp": "C0", "offn": "C3", "off_e": "C4"}
    for name in OFFSET_NAMES:
        bottom.step(words, trace[name], where="post", linewidth=1.0, color=colours[name[:5].rstrip("_")],
                    linestyle="--" if "_b" in name else "-", label=f"{name} ({trace[name][-1]:+d})")
    bottom.set_ylabel("offset code at the lane pins")
    bottom.set_xlabel("word clocks from the lane's enable (8 ns each)")
    for axes in (top, bottom):
        axes.axvspan(calibrating[0], calibrating[-1], color="0.92", zorder=0)
        axes.axvspan(ready[0], words[-1], color="#e6f2e6", zorder=0)
        axes.grid(True, linewidth=0.3)
    label_height = top.get_ylim()[1] * 0.92
    top.text(10, label_height, "bias", fontsize=7)
    top.text(calibrating[0] + 10, label_height, "calibration", fontsize=7)
    top.text(calibrating[-1] + 10, label_height, "adaptation", fontsize=7)
    top.text(ready[0] - 10, label_height, "mission", fontsize=7, ha="right")
    top.legend(fontsize=7, loc="center right")
    bottom.legend(fontsize=7, loc="upper right", ncol=3)
    source = "re-run on the run's parameter set" if again else "as run"
    top.set_title(f"logic on the model: bring-up of the train case ({source})\n"
                  f"parameter set of the lane bench, {corner}, {RUN_NAME}", fontsize=9)
    figure.tight_layout()
    save(figure, output)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    options.add_argument("figure", choices=("channel", "eye", "bathtub", "training"))
    options.add_argument("run", type=Path, help="the spec folder of a signoff run")
    options.add_argument("--corner", default="tt")
    options.add_argument("--output", type=Path)
    options.add_argument("--retrain", action="store_true",
                         help="training: run the bring-up again on the run's parameter set, for a run without a trace")
    arguments = options.parse_args(argv)
    names = {"channel": "channel_loss.png", "eye": f"eye_{arguments.corner}.png",
             "bathtub": f"bathtub_{arguments.corner}.png", "training": f"training_{arguments.corner}.png"}
    output = arguments.output or IMAGES / names[arguments.figure]
    if arguments.figure == "training":
        plot_training(arguments.run, arguments.corner, output, arguments.retrain)
    else:
        {"channel": plot_channel, "eye": plot_eye, "bathtub": plot_bathtub}[arguments.figure](
            arguments.run, arguments.corner, output)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError, waveform.WaveformError, lane.LaneError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        sys.exit(1)
