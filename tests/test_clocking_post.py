import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import clocking_post

VDD = 1.8


def stepped(time, edges):
    """Trace that crosses VDD/2 exactly at each of `edges`, alternating from low."""
    level = np.zeros_like(time)
    for index, edge in enumerate(edges):
        level = np.where(time >= edge, VDD * ((index + 1) % 2), level)
    return level


def capture_waves(change_times):
    time = np.arange(0, 50e-9, 1e-12)
    falling = np.arange(12.5e-9, 40e-9, 1e-9)
    clock_edges = np.sort(np.concatenate([falling - 0.5e-9, falling]))
    clock = stepped(time, clock_edges)
    inverted = VDD - stepped(time, clock_edges + 40e-12)
    waves = {"time": time, "ck_a": clock, "xdemux_da.ck_bar": inverted, "d_a": stepped(time, change_times)}
    return waves, falling


def test_capture_margins_follow_the_data_changes():
    falling = np.arange(12.5e-9, 40e-9, 1e-9)
    changes = np.sort(np.concatenate([falling[::2] - 300e-12, falling[1::2] + 130e-12]))
    waves, _ = capture_waves(changes)
    setups, holds = clocking_post.stage_margins(waves, VDD, "da", ["d"], ("ck", "fall"), ("ck_bar", "rise"))
    assert min(setups) == pytest.approx(300e-12, abs=2e-12)
    # hold runs from the inverted clock, 40 ps after the falling edge
    assert min(holds) == pytest.approx(90e-12, abs=2e-12)


def test_capture_hold_goes_negative_when_data_moves_before_the_flop_closes():
    falling = np.arange(12.5e-9, 40e-9, 1e-9)
    changes = np.sort(np.concatenate([falling[::2] - 300e-12, falling[1::2] + 20e-12]))
    waves, _ = capture_waves(changes)
    _, holds = clocking_post.stage_margins(waves, VDD, "da", ["d"], ("ck", "fall"), ("ck_bar", "rise"))
    assert min(holds) == pytest.approx(-20e-12, abs=2e-12)


def test_a_stage_without_its_second_clock_edge_fails():
    waves, _ = capture_waves([20.2e-9])
    waves["xdemux_da.ck_bar"] = np.zeros_like(waves["time"])
    with pytest.raises(clocking_post.BenchError):
        clocking_post.stage_margins(waves, VDD, "da", ["d"], ("ck", "fall"), ("ck_bar", "rise"))


def test_prbs7_repeats_after_127_bits():
    bits = clocking_post.prbs7(260)
    assert bits[:7].tolist() == [1] * 7
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64


def test_deck_cpu_seconds_reads_the_one_line():
    log = "No. of Data Rows : 6608\nbuf_delay_ps = 200.03\n Reference value :  6.5e-08ngspice cpu seconds: 91.37\n"
    assert clocking_post.deck_cpu_seconds(log) == pytest.approx(91.37)


@pytest.mark.parametrize("log", ["buf_delay_ps = 200.03\n", "ngspice cpu seconds: \n", "ngspice cpu seconds: n/a\n",
                                 "ngspice cpu seconds: 1.5\nngspice cpu seconds: 2.5\n"])
def test_deck_cpu_seconds_missing_garbled_or_twice_fails(log):
    with pytest.raises(clocking_post.BenchError):
        clocking_post.deck_cpu_seconds(log)


def test_deck_cpu_line_reports_the_ngspice_process(tmp_path):
    deck = (Path(clocking_post.__file__).parent / "clocking_tb.sp").read_text()
    lines = [line for line in deck.splitlines() if line.startswith("shell python3")]
    assert len(lines) == 1
    # a few seconds of ngspice work; the rest of the children's time is the python that reads /proc
    ladder = [f"r{k} n{k} n{k + 1} 100\nc{k} n{k + 1} 0 10f\nd{k} n{k + 1} 0 diode" for k in range(40)]
    (tmp_path / "cpu.sp").write_text("\n".join([
        "cpu line", "v1 n0 0 sin(0 1 1g)", *ladder, ".model diode d", ".tran 0.5p 80n", ".control", "save n40",
        "run", lines[0], ".endc", ".end", ""]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "cpu.sp"], cwd=tmp_path, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0
    used = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    printed = clocking_post.deck_cpu_seconds(result.stdout + result.stderr)
    # the reading python's share is small against the deck's, so half the time or double it shows a wrong figure
    assert 0.7 * used < printed <= used + 0.02
