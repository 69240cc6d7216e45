#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import prbs  # noqa: E402
from simulation import measure, waveform  # noqa: E402

DEMUXES = ("da", "ea", "db", "eb")
WINDOW = (12e-9, 40e-9)
WORD_PERIOD = 4e-9
EDGE_PAIR = 0.3e-9
LOOK = 4e-9
PRBS_BITS = 140
CPU_LINE = re.compile(r"ngspice cpu seconds: ([0-9]+(?:\.[0-9]+)?)")

# stage: inputs, (node closing first, its direction), (node closing last, its direction)
# Setup is taken to the first of the two complementary gates to turn off and hold to the last, so
# both margins are the smaller of the two readings.
STAGES = {
    "capture": (["d"], ("ck", "fall"), ("ck_bar", "rise")),
    "first": (["serial"], ("half_bar", "fall"), ("half", "rise")),
    "second": (["serial"], ("half_bar", "rise"), ("half", "fall")),
    "align": (["first_delayed"], ("half_bar", "fall"), ("half", "rise")),
    "older": (["first_bar", "second"], ("quarter_bar", "rise"), ("quarter", "fall")),
    "output": (["next_0", "next_1", "next_2", "next_3"], ("quarter_bar", "fall"), ("quarter", "rise")),
}


class BenchError(Exception):
    pass


def prbs7(count):
    """The deck's pattern: its all-ones seed, then the sequence that follows it."""
    return np.concatenate([np.ones(7, dtype=np.uint8), prbs.prbs7(count - 7)])


def node(demux, name):
    if name == "d":
        return f"{demux[0]}_{'a' if demux[1] == 'a' else 'b'}"
    if name == "ck":
        return f"ck_{demux[1]}"
    return f"xdemux_{demux}.{name}"


def edges(time, trace, level, direction):
    return measure.crossings(time, trace, level, rising=(direction == "rise"))


def stage_margins(waves, vdd, demux, inputs, first, last):
    """Least setup and hold of one latch of one demux over the closing edges inside the window."""
    time = waves["time"]
    level = vdd / 2
    closing = edges(time, waves[node(demux, first[0])], level, first[1])
    closing = closing[(closing > WINDOW[0]) & (closing < WINDOW[1])]
    settled = edges(time, waves[node(demux, last[0])], level, last[1])
    if closing.size == 0:
        raise BenchError(f"{demux}: no {first[0]} edge inside the window")
    setups, holds = [], []
    for name in inputs:
        trace = waves[node(demux, name)]
        changes = measure.all_crossings(time, trace, level)
        for edge in closing:
            later = settled[(settled > edge) & (settled < edge + EDGE_PAIR)]
            if later.size == 0:
                raise BenchError(f"{demux}: no {last[0]} edge within {EDGE_PAIR * 1e12:.0f} ps of {edge:.4g} s")
            before = changes[(changes <= edge) & (changes > edge - LOOK)]
            after = changes[(changes > edge) & (changes < edge + LOOK)]
            if before.size:
                setups.append(edge - before[-1])
            if after.size:
                holds.append(after[0] - later[0])
    return setups, holds


def margins(waves, vdd):
    figures = {}
    for stage, (inputs, first, last) in STAGES.items():
        setups, holds = [], []
        for demux in DEMUXES:
            setup, hold = stage_margins(waves, vdd, demux, inputs, first, last)
            setups += setup
            holds += hold
        if not setups or not holds:
            raise BenchError(f"{stage}: its inputs never changed near a closing edge, so no margin was measured")
        figures[f"{stage}_setup_ps"] = min(setups) * 1e12
        figures[f"{stage}_hold_ps"] = min(holds) * 1e12
        figures[f"{stage}_edges"] = min(len(setups), len(holds))
    return figures


def source_timing(waves, vdd):
    """Earliest move of an early source after the falling edge that opened its latch, and latest settling of
    a late source after the sampling edge before that falling edge, as the deck placed them."""
    time = waves["time"]
    level = vdd / 2
    early, late = [], []
    for output, clock, kind in (("e_a", "ck_a", early), ("d_b", "ck_b", early),
                                ("d_a", "ck_a", late), ("e_b", "ck_b", late)):
        trace = waves[output]
        changes = measure.all_crossings(time, trace, level)
        changes = changes[(changes > WINDOW[0]) & (changes < WINDOW[1])]
        falling = edges(time, waves[clock], level, "fall")
        rising = edges(time, waves[clock], level, "rise")
        for change in changes:
            opened = falling[falling < change]
            sampled = rising[rising < opened[-1]] if opened.size else rising[:0]
            if sampled.size == 0:
                raise BenchError(f"{output}: no {clock} edges before {change:.4g} s")
            kind.append(change - (opened[-1] if kind is early else sampled[-1]))
    if not early or not late:
        raise BenchError("a source never changed inside the window")
    return {"source_early_ps": min(early) * 1e12, "source_late_ps": max(late) * 1e12}


def received(waves, vdd, prefix_a, prefix_b):
    time = waves["time"]
    rising = edges(time, waves["ck250"], vdd / 2, "rise")
    rising = rising[(rising > WINDOW[0]) & (rising + WORD_PERIOD / 2 < WINDOW[1])]
    columns = []
    for bit in range(4):
        columns += [waves[f"q{prefix_a}_{bit}"], waves[f"q{prefix_b}_{bit}"]]
    return measure.serialise(measure.digital_words(time, columns, rising, vdd, WORD_PERIOD / 2))


def word_order(waves, vdd):
    """Bits of the words out of order against the serial streams, data and error together."""
    bits = prbs7(PRBS_BITS)
    data = received(waves, vdd, "da", "db")
    comparison = measure.align_and_compare(bits, data, settle_bits=0, min_compared=len(data) // 2,
                                           min_latency=-PRBS_BITS + len(data), max_latency=0)
    positions = np.arange(PRBS_BITS)
    errors_sent = np.where(positions % 2 == 0, (positions // 2) % 2, (positions // 2 + 1) % 2).astype(np.uint8)
    errors = received(waves, vdd, "ea", "eb")
    indices = measure.compared_range(len(errors_sent), len(errors), 0, comparison.latency)
    if indices.size != comparison.bits_compared:
        raise BenchError("the error words do not cover the data words")
    wrong = int(np.sum(errors[indices] != errors_sent[indices - comparison.latency]))
    return {"order_errors": comparison.errors + wrong, "order_bits": 2 * comparison.bits_compared,
            "order_latency_bits": comparison.latency}


def deck_cpu_seconds(log):
    """The CPU seconds that the deck's ngspice printed of itself before it ended."""
    found = CPU_LINE.findall(log)
    if len(found) != 1:
        raise BenchError(f"expected one ngspice cpu line in run.log, found {len(found)}")
    return float(found[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clocking_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    names = ["ck_a", "ck_b", "ck250", "d_a", "d_b", "e_a", "e_b"]
    names += [f"q{demux}_{bit}" for demux in DEMUXES for bit in range(4)]
    for demux in DEMUXES:
        for inputs, first, last in STAGES.values():
            for name in inputs + [first[0], last[0]]:
                if name not in ("d", "ck"):
                    names.append(node(demux, name))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not vdd > 0:
            raise BenchError("SIGNOFF_VDD is not set")
        waves = waveform.read_wrdata(Path(folder) / "clocking.txt", sorted(set(names)), t_end=WINDOW[1] + LOOK)
        figures = source_timing(waves, vdd)
        figures.update(margins(waves, vdd))
        figures.update(word_order(waves, vdd))
        figures["cpu_s"] = deck_cpu_seconds((Path(folder) / "run.log").read_text())
    except (BenchError, measure.MeasureError, waveform.WaveformError, OSError) as error:
        print(f"clocking_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
