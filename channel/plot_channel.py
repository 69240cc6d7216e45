#!/usr/bin/env python3
"""Generates doc/img/channel_loss.png from an ngspice .ac run of channel/host_lane.spice.

Run from the project root: python3 channel/plot_channel.py
"""
import pathlib
import subprocess
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"

DECK = """* host lane transfer for the loss plot
.include "{channel}"
vsrc_p sp 0 dc 0 ac 0.5
vsrc_n sn 0 dc 0 ac -0.5
{ports}
.control
set wr_singlescale
set wr_vecnames
ac lin 400 25meg 10g
let s21 = 2*(v(r1p) - v(r1n))
let s41 = 2*(v(r2p) - v(r2n))
let s61 = 2*(v(r3p) - v(r3n))
wrdata transfer.txt s21 s41 s61
.endc
.end
"""


def ports():
    lines = []
    for copy, driven in ((1, "t"), (2, "a"), (3, "b")):
        nodes = []
        for pad in ("t", "a", "b"):
            for side in ("p", "n"):
                node = f"{pad}{side}{copy}"
                nodes.append(node)
                source = f"s{side}" if pad == driven else "0"
                lines.append(f"r{node} {source} {node} 50")
        lines.append(f"x{copy} {' '.join(nodes)} r{copy}p r{copy}n host_lane")
        lines.append(f"rl{copy}p r{copy}p 0 50\nrl{copy}n r{copy}n 0 50")
    return "\n".join(lines)


def main():
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        deck = DECK.format(channel=ROOT / "channel" / "host_lane.spice", ports=ports())
        (folder / "plot.sp").write_text(deck)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        subprocess.run(["ngspice", "-b", "plot.sp"], cwd=folder, check=True, capture_output=True)
        data = np.loadtxt(folder / "transfer.txt", skiprows=1)

    frequency = data[:, 0] / 1e9
    curves = [20 * np.log10(np.abs(data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k])) for k in range(3)]

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.plot(frequency, curves[0], label="victim S21 (differential)")
    axes.plot(frequency, curves[1], label="FEXT, aggressor 1 (near)")
    axes.plot(frequency, curves[2], "--", label="FEXT, aggressor 2 (far)")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 100 ohm differential ports")
    axes.set_xlim(0, 10)
    axes.set_ylim(-80, 0)
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right")
    axes.set_title("host_lane: loss and far-end crosstalk")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)


if __name__ == "__main__":
    main()
