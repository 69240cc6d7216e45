#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure, prbs, spice, stimulus, waveform  # noqa: E402

UI = 500e-12
EDGE = 60e-12
DRIVE = 0.8
SWING = 0.8
WAKE = 10e-9
WAKE_WINDOW = 2048e-9
PATTERN = 127


def host_drive(level):
    """Host parked at one level, then PRBS7 from the wake instant.

    A park of 50 us is over 100 coupling time constants, so the operating point with the
    driver already parked stands in for it and the run starts just before wake.
    """
    parked = 1 if level > 0 else 0
    bits = [parked] + list(prbs.prbs7(int((WAKE_WINDOW + 40e-9) / UI)))
    return stimulus.pwl_nrz(bits, UI, EDGE, DRIVE, WAKE - UI, start="bit"), WAKE


def parked_baseline(corner, level):
    points, wake = host_drive(level)
    name = "park_high" if level > 0 else "park_low"
    probes = ["v(padp)", "v(padn)"]
    lines = [f"parked host, level {level:+d}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {ROOT / 'channel' / 'host_lane.spice'}", "",
             f"vdd vdd 0 {corner.vdd}", "vss vss 0 0"]
    lines += spice.driver_lines("tx", "txp", "txn", points)
    lines += ["vquiet quiet 0 0", "xchannel txp txn quiet quiet quiet quiet padp padn host_lane",
              "xterm padp padn vcm vdd vss rx_term", ""]
    end = wake + WAKE_WINDOW
    kept = end - PATTERN * UI - 10e-9
    lines += spice.control_lines(f"tran 20p {end:.6g} {kept:.6g}", probes, f"{name}.txt")
    cpu = spice.run_ngspice(corner, name, "\n".join(lines))
    waves = waveform.read_wrdata(corner.folder / f"{name}.txt", probes, t_end=end)
    pad = waves["v(padp)"] - waves["v(padn)"]
    share = measure.pad_mean_share(waves["time"], pad, end - PATTERN * UI, end, SWING)
    return share, cpu


def main():
    corner = spice.Corner.from_environment()
    shares, total = [], 0.0
    for level in (+1, -1):
        share, cpu = parked_baseline(corner, level)
        shares.append(share)
        total += cpu
    print(f"baseline_pct = {measure.worst(shares, 'high')[1]:.4f}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, waveform.WaveformError, ValueError) as problem:
        print(f"park bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
