import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "benches" / "channel_post.py"
spec = importlib.util.spec_from_file_location("channel_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

STEP = 20e6
COUNT = 1000
TAU = 1 / (2 * np.pi * 1e9)


def trapezoid(start, rise, width, fall, height):
    """Vertices of a pulse that rises at start and begins to fall after width."""
    return (
        np.array([0.0, start, start + rise, start + rise + width, start + rise + width + fall, 50e-9]),
        np.array([0.0, 0.0, height, height, 0.0, 0.0]),
    )


def ramp_response(t):
    """Single pole (time constant TAU) driven by a unit ramp starting at t = 0."""
    t = np.maximum(t, 0.0)
    return t - TAU * (1 - np.exp(-t / TAU))


def single_pole_pulse(t, start, rise, width, fall, height):
    top = start + rise + width
    return height * (
        (ramp_response(t - start) - ramp_response(t - start - rise)) / rise
        - (ramp_response(t - top) - ramp_response(t - top - fall)) / fall
    )


def single_pole(frequency):
    return 1 / (1 + 2j * np.pi * frequency * TAU)


# known answers

def test_delay_returns_shifted_source():
    frequency = STEP * np.arange(COUNT + 1)
    time, value = trapezoid(1e-9, 300e-12, 400e-12, 500e-12, 0.8)
    source = post.pwl_spectrum(time, value, frequency)
    transfer = 0.5 * np.exp(-2j * np.pi * frequency * 2e-9)
    grid, waveform = post.expected_pulse(transfer, source, STEP)
    assert grid[1] == pytest.approx(25e-12)
    reference = 0.5 * np.interp(grid - 2e-9, time, value, left=0.0)
    assert np.max(np.abs(waveform - reference)) < 0.01 * 0.4


def test_single_pole_matches_closed_form():
    frequency = STEP * np.arange(COUNT + 1)
    shape = (1e-9, 60e-12, 440e-12, 60e-12, 0.8)
    time, value = trapezoid(*shape)
    grid, waveform = post.expected_pulse(single_pole(frequency), post.pwl_spectrum(time, value, frequency), STEP)
    reference = single_pole_pulse(grid, *shape)
    assert np.max(np.abs(waveform - reference)) < 0.005 * np.max(reference)


def test_tolerance_catches_scale_edge_and_sign():
    frequency = STEP * np.arange(COUNT + 1)
    shape = (1e-9, 60e-12, 440e-12, 300e-12, 0.8)
    time, value = trapezoid(*shape)
    source = post.pwl_spectrum(time, value, frequency)
    grid, waveform = post.expected_pulse(single_pole(frequency), source, STEP)
    reference = single_pole_pulse(grid, *shape)
    assert post.pulse_error_pct(grid, waveform, grid, reference) < 0.5

    swapped = single_pole_pulse(grid, 1e-9, 300e-12, 440e-12, 60e-12, 0.8)
    anticausal = post.expected_pulse(np.conj(single_pole(frequency)), source, STEP)[1]
    for wrong in (2 * reference, swapped, -reference):
        assert post.pulse_error_pct(grid, waveform, grid, wrong) > 5.0
    assert post.pulse_error_pct(grid, anticausal, grid, reference) > 5.0


def test_pwl_spectrum_area_and_phase():
    time, value = trapezoid(1e-9, 60e-12, 440e-12, 60e-12, 0.8)
    spectrum = post.pwl_spectrum(time, value, np.array([0.0, 1e6, 1e9]))
    assert spectrum[0].real == pytest.approx(0.8 * 500e-12, rel=1e-9)
    assert abs(spectrum[1]) == pytest.approx(0.8 * 500e-12, rel=1e-4)
    center = 1e-9 + 60e-12 + 220e-12
    assert np.angle(spectrum[2] * np.exp(2j * np.pi * 1e9 * center)) == pytest.approx(0.0, abs=1e-9)


# worst sample

@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_worst_sample_in_both_orders(first, second):
    grid = np.arange(100) * 25e-12
    expected = np.sin(np.pi * np.arange(100) / 99) * 0.2
    received = expected.copy()
    received[10] += first
    received[60] += second
    assert post.pulse_error_pct(grid, expected, grid, received) == pytest.approx(100 * 5e-3 / np.max(received))


# dc bin

def test_dc_value_takes_passband_magnitude():
    assert post.dc_value(1e6, complex(0.48, -0.009)) == pytest.approx(abs(complex(0.48, -0.009)))
    with pytest.raises(post.InputError):
        post.dc_value(1e6, complex(0.3, 0.3))


# files

def write_case(folder, received_scale=1.0):
    frequency = STEP * np.arange(1, COUNT + 1)
    transfer = single_pole(frequency)
    with open(folder / "channel_ac.txt", "w") as handle:
        handle.write(" frequency h_victim h_victim h_fext1 h_fext1 h_fext2 h_fext2\n")
        for f, h in zip(frequency, transfer):
            handle.write(f" {f:.10e} {h.real:.10e} {h.imag:.10e} 0 0 0 0\n")
    low = single_pole(np.array([1e6]))[0]
    with open(folder / "channel_ac_low.txt", "w") as handle:
        handle.write(" frequency h_low h_low\n")
        handle.write(f" 1.0e6 {low.real:.10e} {low.imag:.10e}\n")
    shape = (1e-9, 60e-12, 440e-12, 60e-12, 0.8)
    time = np.unique(np.round(np.concatenate((np.arange(0, 50.0001e-9, 5e-12), trapezoid(*shape)[0])), 16))
    value = np.interp(time, *trapezoid(*shape))
    received = received_scale * single_pole_pulse(time, *shape)
    with open(folder / "channel_pulse.txt", "w") as handle:
        handle.write(" time v_source v_receive\n")
        for row in zip(time, value, received):
            handle.write(" ".join(f"{x:.10e}" for x in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def test_files_single_pole(tmp_path):
    write_case(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0
    error = dict(line.split(" = ") for line in figures(result.stdout))["pulse_error_pct"]
    assert float(error) < 0.5


def test_files_wrong_scale(tmp_path):
    write_case(tmp_path, received_scale=2.0)
    assert post.measure(str(tmp_path))["pulse_error_pct"] > 40


@pytest.mark.parametrize("name", ["channel_ac.txt", "channel_ac_low.txt", "channel_pulse.txt"])
def test_missing_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == []


@pytest.mark.parametrize(
    "name, line, replacement",
    [
        ("channel_pulse.txt", 500, " 2.4950000000e-09 nan 0.1\n"),
        ("channel_pulse.txt", 700, " 3.4950000000e-09 0.0\n"),
        ("channel_ac.txt", 30, " 6.0e8 0.5 x 0 0 0 0\n"),
        ("channel_ac.txt", 0, " frequency h_victim h_victim\n"),
    ],
)
def test_garbled_file_fails(tmp_path, name, line, replacement):
    write_case(tmp_path)
    lines = (tmp_path / name).read_text().splitlines(keepends=True)
    lines[line] = replacement
    (tmp_path / name).write_text("".join(lines))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_empty_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "channel_ac_low.txt").write_text("")
    assert run_post(tmp_path).returncode != 0
