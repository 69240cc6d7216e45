import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import frontend  # noqa: E402

GAIN_CELL = """.subckt rx_gain inp inn outp outn ib_gain pd vdd vss
xmsp gate_p cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xmsn gate_n cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xm5a cmfb cm_sense tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5
xmoh supply pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xmrf foot pd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xrz cmfb_zero vss vss sky130_fd_pr__res_high_po_1p41 l=8.8
.ends
.subckt other a b
xm1 a cmfb b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def sine(frequency, amplitude, phase=0.0, stop=40e-9, step=5e-12):
    time = np.arange(0, stop + step / 2, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_fundamental_ignores_dc_and_other_harmonics():
    time, wave = sine(250e6, 0.3, phase=0.7)
    wave = wave + 1.15 + 0.05 * np.sin(2 * np.pi * 750e6 * time) + 0.02 * np.sin(2 * np.pi * 1e9 * time)
    assert frontend.fundamental(time, wave, 250e6, 8e-9, 4) == pytest.approx(0.3, rel=1e-3)


def test_fundamental_reads_a_half_amplitude_as_half():
    time, wave = sine(250e6, 0.15)
    assert frontend.fundamental(time, wave, 250e6, 8e-9, 4) == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("t0, periods", [(30e-9, 4), (8e-9, 2.5), (-1e-9, 1)])
def test_fundamental_window_outside_or_partial_fails(t0, periods):
    time, wave = sine(250e6, 0.3)
    with pytest.raises(frontend.FrontendError):
        frontend.fundamental(time, wave, 250e6, t0, periods)


def test_fundamental_non_finite_trace_fails():
    time, wave = sine(250e6, 0.3)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        frontend.fundamental(time, wave, 250e6, 8e-9, 4)


def test_compression_is_positive_when_the_large_gain_is_lower():
    assert frontend.compression_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-3)
    assert frontend.compression_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(frontend.FrontendError):
        frontend.compression_db(0.0, 1.0)


def two_pole_loop(frequency, dc=1000.0, first=1e5, second=50e6):
    s = 1j * frequency
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 561)
    margin, crossover = frontend.phase_margin(frequency, two_pole_loop(frequency))
    # |T| = 1 where dc * first / f * 1/sqrt(1 + (f/second)^2) = 1
    exact = 1e8 / np.sqrt((1 + np.sqrt(1 + 4 * (1e8 / 50e6) ** 2)) / 2)
    assert crossover == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(exact / 1e5) + np.arctan(exact / 50e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 35 < margin < 45


def test_phase_margin_sees_a_third_pole():
    frequency = np.logspace(3, 10, 561)
    loop = two_pole_loop(frequency) / (1 + 1j * frequency / 40e6)
    margin, crossover = frontend.phase_margin(frequency, loop)
    expected = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 50e6) + np.arctan(crossover / 40e6))
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < 0


@pytest.mark.parametrize("loop", [lambda f: -two_pole_loop(f), lambda f: 0.5 * two_pole_loop(f) / 1000,
                                  lambda f: 1000 * np.ones_like(f, dtype=complex)])
def test_phase_margin_without_a_proper_crossing_fails(loop):
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(frontend.FrontendError):
        frontend.phase_margin(frequency, loop(frequency))


def test_phase_margin_rejects_a_garbled_sweep():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(frontend.FrontendError):
        frontend.phase_margin(frequency[::-1], two_pole_loop(frequency))
    with pytest.raises(frontend.FrontendError):
        frontend.phase_margin(frequency[:-1], two_pole_loop(frequency))


def test_double_injection_recovers_a_loaded_loop():
    # transconductor gm into ra || ca, broken from a load rb || cb: T = gm (ra || rb || both caps)
    frequency = np.logspace(6, 9, 31)
    s = 2j * np.pi * frequency
    gm, ya, yb = 2e-3, 1 / 1e3 + s * 1e-12, 1 / 3e3 + s * 2e-12
    exact = gm / (ya + yb)
    # voltage injection (vb = va + v): ya va = -(gm + yb) vb
    voltage_return = (gm + yb) / ya
    # current injection into a: i = (gm + ya + yb) v and the load takes yb v
    current_return = (gm + ya) / yb
    assert np.allclose(frontend.loop_gain(voltage_return, current_return), exact)


def test_least_saturation_margin_in_both_orders():
    first = {"xm1p": np.array([0.3, 0.12, 0.2]), "xm3n": np.array([0.25, 0.31])}
    second = {"xm3n": np.array([0.25, 0.31]), "xm1p": np.array([0.3, 0.12, 0.2])}
    assert frontend.least_saturation_margin(first) == ("xm1p", pytest.approx(0.12))
    assert frontend.least_saturation_margin(second) == ("xm1p", pytest.approx(0.12))
    third = {"xm1p": np.array([0.3]), "xm3n": np.array([-0.05, 0.4])}
    assert frontend.least_saturation_margin(third) == ("xm3n", pytest.approx(-0.05))


@pytest.mark.parametrize("margins", [{}, {"xm1p": np.array([])}, {"xm1p": np.array([0.1, np.nan])}])
def test_least_saturation_margin_garbled_fails(margins):
    with pytest.raises(frontend.FrontendError):
        frontend.least_saturation_margin(margins)


def test_bus_common_mode_mean_and_wander():
    time = np.arange(0, 20e-9, 5e-12)
    signal = 0.3 * np.sin(2 * np.pi * 250e6 * time)
    slow = 0.04 * np.sin(2 * np.pi * 62.5e6 * time)
    common, wander = frontend.bus_common_mode(time, 1.15 + slow + signal, 1.15 + slow - signal, 2e-9, 18e-9,
                                              1e-9)
    assert common == pytest.approx(1.15, abs=2e-3)
    assert 0.06 < wander < 0.081
    with pytest.raises(frontend.FrontendError):
        frontend.bus_common_mode(time, 1.15 + signal, 1.15 - signal, 4e-9, 5.5e-9, 1e-9)


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency tv_re tv_im\n1e4 100 -2\n1e5 90 -20\n")
    table = frontend.read_table(path, ["tv_im"], "frequency")
    assert list(table["tv_im"]) == [-2, -20]
    assert list(table["frequency"]) == [1e4, 1e5]


@pytest.mark.parametrize("text", ["time tv_re\n0 1\n1 2\n", "frequency tv_re\n1e4 1\n", "frequency tv_re\n1e4 1\n1e5 x\n",
                                  "frequency other\n1e4 1\n1e5 2\n"])
def test_read_table_garbled_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises((frontend.FrontendError, ValueError)):
        frontend.read_table(path, ["tv_re"], "frequency")


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(frontend.FrontendError):
        frontend.read_table(tmp_path / "absent.txt", ["tv_re"], "frequency")


def test_probe_breaks_only_the_gates_on_the_loop_node_inside_rx_gain():
    text = frontend.probed_netlist(GAIN_CELL)
    lines = text.splitlines()
    assert "xmsp gate_p cmfb_probe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert "xmsn gate_n cmfb_probe vss vss sky130_fd_pr__nfet_01v8 w=4 l=1" in lines
    assert lines[lines.index(".ends") - 2:lines.index(".ends")] == ["vprobe cmfb_probe cmfb dc 0 ac 1",
                                                                    "iprobe 0 cmfb dc 0 ac 0"]
    assert "xm5a cmfb cm_sense tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5" in lines
    assert "xm1 a cmfb b b sky130_fd_pr__nfet_01v8 w=1 l=1" in lines


def test_probe_without_the_loop_node_fails():
    with pytest.raises(frontend.FrontendError):
        frontend.probed_netlist(GAIN_CELL.replace(" cmfb vss vss", " other vss vss"))
    with pytest.raises(frontend.FrontendError):
        frontend.probed_netlist(".subckt rx_ctle a b\n.ends\n")


def test_gain_devices_skip_power_down_switches_and_resistors():
    assert frontend.gain_devices(GAIN_CELL) == [("xmsp", "sky130_fd_pr__nfet_01v8"),
                                                ("xmsn", "sky130_fd_pr__nfet_01v8"),
                                                ("xm5a", "sky130_fd_pr__nfet_01v8")]
    with pytest.raises(frontend.FrontendError):
        frontend.gain_devices(".subckt rx_gain a b\nxr a b vss sky130_fd_pr__res_high_po_1p41 l=1\n.ends\n")


def test_front_end_runs_on_its_own_supply():
    text, ports = frontend.front_end_subcircuit()
    assert ports.split()[-1] == "vdd_front"
    assert text.splitlines()[0].startswith(".subckt rx_front ") and text.splitlines()[0].endswith(" vdd_front")
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in frontend.FRONT_END:
            assert "vdd_front" in words and "vdd" not in words
        elif words and words[0].startswith(("xdfe", "xerr", "xbuf")):
            assert "vdd" in words and "vdd_front" not in words
    assert not any(line.split()[0].startswith(("xdm", "xdiv")) for line in text.splitlines() if line.split())


def test_printed_reads_one_figure():
    log = "Doing analysis\nfront_ua = 5.5e+01\n"
    assert frontend.printed(log, "front_ua") == 55.0
    with pytest.raises(frontend.FrontendError):
        frontend.printed("front_ua = \n", "front_ua")


def corner_environment(process, temperature, **more):
    return {"SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temperature, **more}


@pytest.mark.parametrize("process, temperature, wanted", [
    ("ss", "-40", True), ("ss", "105", True), ("ss", "105.0", True), ("ss", "27", False),
    ("tt", "-40", False), ("tt", "27", False), ("ff", "105", False), ("ff", "-40", False)])
def test_transients_run_only_where_a_row_reads_them(process, temperature, wanted):
    assert frontend.transients_wanted(corner_environment(process, temperature)) is wanted


def test_all_decks_run_on_request():
    assert frontend.transients_wanted(corner_environment("ff", "27", FRONTEND_DECKS="all")) is True
    assert frontend.transients_wanted(corner_environment("ff", "27", FRONTEND_DECKS="rows")) is False


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_TEMP": "105"}, {"SIGNOFF_PROCESS": "ss"}, corner_environment("ss", "hot"),
    corner_environment("ss", ""), corner_environment("slow", "105"), corner_environment("", "105"),
    corner_environment("ss", "105", FRONTEND_DECKS="some"), corner_environment("ss", "105", FRONTEND_DECKS="")])
def test_missing_or_garbled_corner_environment_fails(environment):
    with pytest.raises(frontend.FrontendError):
        frontend.transients_wanted(environment)
