import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from model import budget, prbs  # noqa: E402
from simulation import measure  # noqa: E402


def test_read_figures_known_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("eye_height_mv = 202.351\nber_log10_estimate = -1059.31\n\nlatency_bits = 22\n")
    assert plots.read_figures(path) == {"eye_height_mv": 202.351, "ber_log10_estimate": -1059.31,
                                        "latency_bits": 22.0}


def test_read_figures_passes_over_the_decks_progress_lines(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("deck dac at tt finished in 193.0 CPU s\neye_height_mv = 202.351\n"
                    "deck lane at tt finished in 457.3 CPU s\n")
    assert plots.read_figures(path) == {"eye_height_mv": 202.351}


@pytest.mark.parametrize("text", ["eye_height_mv 202.351\n", "eye_height_mv = lots\n", " = 3\n", "\n",
                                  "deck dac at tt finished in many CPU s\neye_height_mv = 202.351\n",
                                  "deck dac at tt finished in 193.0 CPU s\n"])
def test_read_figures_garbled_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_figures(path)


def test_read_figures_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_figures(tmp_path / "command.log")


def test_needed_names_the_missing_figure():
    assert plots.needed({"a": 1.0, "b": 2.0}, "b", "a") == [2.0, 1.0]
    with pytest.raises(plots.PlotError, match="noise_rms_mv"):
        plots.needed({"a": 1.0}, "a", "noise_rms_mv")
    with pytest.raises(plots.PlotError):
        plots.needed({"a": float("nan")}, "a")


def test_h1_removed_levels_known_cursors():
    bits = prbs.prbs7(127)
    signs = 2.0 * bits - 1.0
    previous = np.roll(signs, 1)
    rows = np.array([0.150 * signs + 0.100 * previous + 0.004,
                     0.080 * signs - 0.030 * previous - 0.002])
    residual, heights, h1 = plots.h1_removed_levels(rows, bits)
    assert h1 == pytest.approx([0.100, -0.030], abs=1e-9)
    assert heights == pytest.approx([0.300, 0.160], abs=1e-9)
    assert residual[0] == pytest.approx(0.150 * signs[1:] + 0.004, abs=1e-9)


def test_h1_removed_levels_matches_the_lane_measurement():
    bits = prbs.prbs7(127)
    signs = 2.0 * bits - 1.0
    noise = np.random.default_rng(3).normal(0.0, 0.01, bits.size)
    samples = 0.12 * signs + 0.07 * np.roll(signs, 1) + 0.02 * np.roll(signs, 2) + noise
    height, c0, c1 = measure.h1_removed_height(samples, signs)
    _, heights, h1 = plots.h1_removed_levels(samples, bits)
    assert heights[0] == pytest.approx(height, abs=1e-12)
    assert h1[0] == pytest.approx(c1, abs=1e-12)


def test_h1_removed_levels_bad_input_fails():
    bits = prbs.prbs7(127)
    with pytest.raises(measure.MeasureError):
        plots.h1_removed_levels(np.zeros((2, 100)), bits)
    samples = np.zeros((1, 127))
    samples[0, 5] = np.nan
    with pytest.raises(measure.MeasureError):
        plots.h1_removed_levels(samples, bits)
    with pytest.raises(measure.MeasureError):
        plots.h1_removed_levels(np.zeros((1, 16)), np.ones(16, dtype=int))


def test_bathtub_flat_eye_known_answer():
    voltage = budget.VoltageBudget(noise_rms_mv=10.0, residual_offset_mv=10.0, dac_step_mv=2.0)
    rates = plots.bathtub([0.0, 10.0, 20.0], [160.0, 160.0, 160.0], voltage, jitter_rms_ps=1.5)
    # margin 80 - 10 - 1 = 69 mV against 10 mV rms, and no slope for the jitter
    assert rates == pytest.approx([norm.logsf(6.9) / math.log(10.0)] * 3, abs=1e-9)


def test_bathtub_takes_the_steeper_slope_in_both_orders():
    voltage = budget.VoltageBudget(noise_rms_mv=3.0, residual_offset_mv=0.0, dac_step_mv=0.0)
    phases = [0.0, 10.0, 20.0]
    # half the eye rises 1 mV/ps on one side of the middle phase and 4 mV/ps on the other
    for inner in ([80.0, 100.0, 180.0], [180.0, 100.0, 80.0]):
        rates = plots.bathtub(phases, inner, voltage, jitter_rms_ps=2.0)
        sigma = math.hypot(3.0, 4.0 * 2.0)
        assert rates[1] == pytest.approx(norm.logsf(50.0 / sigma) / math.log(10.0), abs=1e-9)


def test_bathtub_closed_eye_gives_one_half():
    voltage = budget.VoltageBudget(noise_rms_mv=2.0, residual_offset_mv=10.0, dac_step_mv=2.0)
    rates = plots.bathtub([0.0, 1.0], [-20.0, 15.0], voltage, jitter_rms_ps=1.0)
    assert rates == pytest.approx([math.log10(0.5)] * 2)


@pytest.mark.parametrize("phases, inner", [([], []), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 2.0]),
                                           ([0.0, 1.0], [1.0, np.nan])])
def test_bathtub_bad_input_fails(phases, inner):
    voltage = budget.VoltageBudget(noise_rms_mv=2.0, residual_offset_mv=10.0, dac_step_mv=2.0)
    with pytest.raises(measure.MeasureError):
        plots.bathtub(phases, inner, voltage, jitter_rms_ps=1.0)


def trace_record(path, **changes):
    trace = {"every_words": 8, "word": [0, 8, 16], "cal": [0, 1, 0], "pd": [0, 0, 0], "ready": [0, 0, 1],
             "h1": [0, 0, 46], "dlev": [0, 0, 68], **{name: [0, 3, 2] for name in plots.OFFSET_NAMES}}
    trace.update(changes)
    path.write_text(json.dumps({"case": "train", "checks": [], "figures": {"trace": trace}}))
    return path


def test_training_trace_reads_every_code(tmp_path):
    trace = plots.training_trace(trace_record(tmp_path / "train.json"))
    assert list(trace["h1"]) == [0, 0, 46] and list(trace["off_eb"]) == [0, 3, 2]


def test_training_trace_missing_or_uneven_fails(tmp_path):
    path = tmp_path / "train.json"
    path.write_text(json.dumps({"case": "train", "checks": [], "figures": {"h1_code": 46}}))
    with pytest.raises(plots.PlotError, match="no code trace"):
        plots.training_trace(path)
    with pytest.raises(plots.PlotError):
        plots.training_trace(trace_record(path, dlev=[0, 68]))
    with pytest.raises(plots.PlotError):
        plots.training_trace(tmp_path / "absent.json")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.plot_eye(tmp_path, "tt", tmp_path / "eye.png")
    (tmp_path / "lane" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError):
        plots.plot_eye(tmp_path, "tt", tmp_path / "eye.png")
    assert not (tmp_path / "eye.png").exists()


def test_unknown_corner_fails():
    with pytest.raises(plots.PlotError):
        plots.corner_vdd("zz")
