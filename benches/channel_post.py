#!/usr/bin/env python3
import math
import os
import sys

import numpy as np


class InputError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata table with a header line and check its column names."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: missing")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise InputError(f"{path}: no data rows")
    header = lines[0].split()
    if header != columns:
        raise InputError(f"{path}: columns {header}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: not finite")
        rows.append(values)
    return np.array(rows)


def read_ac(path):
    names = ["h_victim", "h_fext1", "h_fext2"]
    table = read_table(path, ["frequency"] + [name for name in names for _ in (0, 1)])
    result = {"frequency": table[:, 0]}
    for index, name in enumerate(names):
        result[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return result


def read_ac_low(path):
    table = read_table(path, ["frequency", "h_low", "h_low"])
    return table[0, 0], complex(table[0, 1], table[0, 2])


def read_pulse(path):
    table = read_table(path, ["time", "v_source", "v_receive"])
    return table[:, 0], table[:, 1], table[:, 2]


def dc_value(frequency_low, h_low, max_phase=0.2):
    """Passband value that stands in for the dc bin of an AC-coupled channel.

    The coupling capacitors make the true dc transfer zero, but their 0.33 us time constant
    lies far outside the pulse window, so the window sees the passband value. The point sits
    between the 480 kHz coupling corner and the channel's own roll-off, where the two phase
    terms (coupling lead, 4 ns delay lag) are each under 0.1 rad; a larger phase means the
    point is near one of them.
    """
    if frequency_low <= 0:
        raise InputError("low-frequency point at or below zero")
    phase = math.atan2(h_low.imag, h_low.real)
    if abs(phase) > max_phase:
        raise InputError(f"low-frequency point has a phase of {phase:.3f} rad")
    return abs(h_low) * math.copysign(1.0, h_low.real)


def uniform_grid(frequency):
    """Return (step, count) when frequency is k*step for k = 1..count."""
    if len(frequency) < 2:
        raise InputError("too few frequency points")
    step = frequency[0]
    expected = step * np.arange(1, len(frequency) + 1)
    if step <= 0 or np.max(np.abs(frequency - expected)) > 1e-6 * step:
        raise InputError("frequency points are not a uniform grid from one step")
    return step, len(frequency)


def pwl_spectrum(time, value, frequency):
    """Exact Fourier transform of a piecewise-linear waveform that is zero at both ends.

    The second derivative is a train of impulses at the vertices, so
    X(f) = -sum(dslope * exp(-j w t)) / w**2, and X(0) is the area.
    """
    if value[0] != 0 or value[-1] != 0:
        raise InputError("source waveform does not start and end at zero")
    dt = np.diff(time)
    if np.any(dt <= 0):
        raise InputError("source time points do not increase")
    slope = np.diff(value) / dt
    dslope = np.diff(np.concatenate(([0.0], slope, [0.0])))
    spectrum = np.empty(len(frequency), dtype=complex)
    for index, f in enumerate(frequency):
        if f == 0:
            spectrum[index] = np.sum(0.5 * (value[1:] + value[:-1]) * dt)
        else:
            omega = 2 * np.pi * f
            spectrum[index] = -np.sum(dslope * np.exp(-1j * omega * time)) / omega**2
    return spectrum


def expected_pulse(transfer, source_spectrum, step):
    """Inverse FFT of transfer * source spectrum on bins 0..count, count the Nyquist bin.

    Returns the time grid and the waveform, sampled at 1/(2*count*step) from t = 0.
    """
    count = len(transfer) - 1
    samples = 2 * count
    spectrum = np.asarray(transfer) * np.asarray(source_spectrum)
    spectrum = spectrum.astype(complex)
    spectrum[-1] = spectrum[-1].real
    period = 1.0 / step
    time_step = period / samples
    waveform = np.fft.irfft(spectrum, n=samples) / time_step
    return np.arange(samples) * time_step, waveform


def pulse_error_pct(time_grid, expected, time, received):
    """Worst absolute difference over the grid as a percentage of the received peak."""
    if time[0] > time_grid[0] or time[-1] < time_grid[-1]:
        raise InputError("transient does not cover the pulse window")
    sampled = np.interp(time_grid, time, received)
    peak = np.max(np.abs(sampled))
    if peak <= 0:
        raise InputError("received pulse is zero")
    return 100.0 * np.max(np.abs(sampled - expected)) / peak


def measure(run_dir):
    ac = read_ac(os.path.join(run_dir, "channel_ac.txt"))
    frequency_low, h_low = read_ac_low(os.path.join(run_dir, "channel_ac_low.txt"))
    time, source, received = read_pulse(os.path.join(run_dir, "channel_pulse.txt"))

    step, count = uniform_grid(ac["frequency"])
    frequency = np.concatenate(([0.0], ac["frequency"]))
    transfer = np.concatenate(([dc_value(frequency_low, h_low)], ac["h_victim"]))
    source_spectrum = pwl_spectrum(time, source, frequency)
    time_grid, expected = expected_pulse(transfer, source_spectrum, step)

    sampled = np.interp(time_grid, time, received)
    return {
        "pulse_error_pct": pulse_error_pct(time_grid, expected, time, received),
        "pulse_peak_mv": 1e3 * np.max(sampled),
        "pulse_source_mv": 1e3 * np.max(source),
        "dc_gain_db": 20 * math.log10(2 * abs(dc_value(frequency_low, h_low))),
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        print("channel_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = measure(run_dir)
    except InputError as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
