import json
import os
import re
from collections import deque
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import prbs
from model.wordlane import Codes, Controls, WordLane

ROOT = Path(__file__).resolve().parents[1]
WORD_NS = 8
LATENCY_WORDS = 2
POWERUP_LIMIT_WORDS = 140000
BRINGUP_LIMIT_WORDS = 12000
MISSION_WORDS = 2000
TRACE_WORDS = 8
TRACE_AFTER_READY_WORDS = 64
TRACE_LIMIT = 1024
LOSS_ERRORS = 6
LOCK_WORDS = 2
COUNT_LATENCY_CLOCKS = 2
CLEAN_WORDS = 10000
SATURATION_WORDS = 13106
BIAS_WORDS = 160

CONTROL, STATUS, ERRORS, H1, DLEV = 0, 1, 2, 3, 4
OFFSET_REGISTERS = {"offp_a": 5, "offn_a": 6, "offp_b": 7, "offn_b": 8, "off_ea": 9, "off_eb": 10}
OVERRIDE = 11
MISSION, FAIL = 4, 7


def signed7(value):
    return value - 128 if value & 0x40 else value


class Record:
    """Checks and figures of one case, written as JSON for the bench to count."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.checks = []
        self.figures = {}
        self.path = Path(os.environ.get("LOGIC_RESULTS", ROOT / "build" / "logic" / "results")) / f"{case}.json"
        self.path.parent.mkdir(parents=True, exist_ok=True)
        self.path.unlink(missing_ok=True)

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        self.checks.append({"name": name, "ok": ok, "detail": str(detail)})
        (self.log.info if ok else self.log.error)(f"{self.case}: {name}: {'pass' if ok else 'FAIL'} {detail}")
        self.save()
        return ok

    def figure(self, name, value):
        self.figures[name] = value
        self.save()

    def save(self):
        self.path.write_text(json.dumps({"case": self.case, "checks": self.checks, "figures": self.figures},
                                        indent=1))

    def failures(self):
        return sum(not check["ok"] for check in self.checks)


def load_params(**changes):
    params = json.loads(Path(os.environ.get("LOGIC_PARAMS", ROOT / "verif" / "params_tt.json")).read_text())
    for key, value in changes.items():
        params[key] = value
    return params


BALANCE_WORDS = 2048
BALANCE_SHARES = (0.45, 0.55)


def balanced_levels(params, pattern, seed=5):
    """Spans of h1 and of dlev (mV) over which the pattern-filtered error signs of both error slicers balance.

    Error slicer A settles at the median of the slicer input on (1, 1) patterns at even bits and B at
    the median on (0, 1) patterns at odd bits, so h1 is half their difference and dlev their mean. Near
    the pulse peak the cursors beyond h1 are as large as h1 and split each pattern's inputs into
    clusters, so the share above a threshold moves little across the gap at the median and the codes
    dither over it. The spans run between the 45% and 55% points of both slicers' inputs on the
    word-level lane with its noise and aggressors; where h1 is large they close on h1 and h0.
    """
    lane = WordLane(params, seed)
    random = np.random.default_rng(seed)
    levels, bits = [], []
    for word in range(BALANCE_WORDS):
        chunk = np.take(pattern, np.arange(word * 16, word * 16 + 16), mode="wrap")
        levels.append(lane.slicer_input(2.0 * chunk - 1.0) + random.normal(0.0, lane.noise, 16))
        bits.append(chunk)
    # the lane answers a word with the levels of the word before it
    levels, bits = np.concatenate(levels)[16:], np.concatenate(bits)[:-16]
    previous = np.roll(bits, 1)
    even = (np.arange(bits.size) % 2) == 0
    upper = levels[1:][(previous == 1)[1:] & (bits == 1)[1:] & even[1:]]
    lower = levels[1:][(previous == 0)[1:] & (bits == 1)[1:] & ~even[1:]]
    a_low, a_high = np.quantile(upper, BALANCE_SHARES)
    b_low, b_high = np.quantile(lower, BALANCE_SHARES)
    return {"h1": (float((a_low - b_high) / 2), float((a_high - b_low) / 2)),
            "dlev": (float((a_low + b_low) / 2), float((a_high + b_high) / 2))}

class Bench:
    def __init__(self, dut, params, seed):
        self.dut = dut
        self.params = params
        self.lane = WordLane(params, seed)
        self.pattern = prbs.prbs7(127 * 16)
        self.position = 0
        self.queue = deque([0] * LATENCY_WORDS)
        self.words = 0
        self.task = None
        self.flips = deque()
        self.injected = []

    def lane_state(self):
        value = int(self.dut.lane_state.value)

        def field(low, width):
            return (value >> low) & ((1 << width) - 1)

        codes = Codes(h1=field(50, 7), dlev=field(42, 8), offp_a=signed7(field(35, 7)),
                      offn_a=signed7(field(28, 7)), offp_b=signed7(field(21, 7)), offn_b=signed7(field(14, 7)),
                      off_ea=signed7(field(7, 7)), off_eb=signed7(field(0, 7)))
        controls = Controls(cal=field(62, 1), force=field(61, 1), pick=field(60, 1), pd=field(59, 1),
                            en_clk=field(58, 1), en_demux=field(57, 1))
        return codes, controls

    async def run_lane(self):
        clock = self.dut.clk_word
        while True:
            await RisingEdge(clock)
            codes, controls = self.lane_state()
            if not controls.en_demux:
                # the demux holds its word, so nothing changes at rx_data until it runs again
                await RisingEdge(self.dut.en_demux)
                continue
            bits = np.take(self.pattern, np.arange(self.position, self.position + 16), mode="wrap")
            self.position = (self.position + 16) % len(self.pattern)
            data, err = self.lane.word(bits, codes, controls)
            self.queue.append(data | (err << 16))
            word = self.queue.popleft()
            if self.flips:
                mask = self.flips.popleft()
                word ^= mask
                if mask:
                    self.injected.append({"time": get_sim_time("ns"), "mask": mask, "data": word & 0xFFFF})
            self.dut.model_word.value = word
            self.words += 1

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_wdata.value = 0
        dut.model_word.value = 0
        await Timer(5 * WORD_NS, unit="ns")
        await FallingEdge(dut.clk_word)
        dut.rst_n.value = 1
        self.task = cocotb.start_soon(self.run_lane())

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        await ReadOnly()
        return int(dut.reg_rdata.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"state": value & 0xF, "locked": (value >> 4) & 1, "cal_fail": (value >> 5) & 1,
                "cal_index": (value >> 6) & 7, "cal_timeout": (value >> 9) & 1, "adapt_fail_h1": (value >> 10) & 1,
                "adapt_fail_dlev": (value >> 11) & 1, "phase_timeout": (value >> 12) & 1}

    async def codes(self):
        values = {"h1": await self.read(H1), "dlev": await self.read(DLEV)}
        for name, address in OFFSET_REGISTERS.items():
            values[name] = signed7(await self.read(address))
        return values

    async def trace_codes(self, record):
        """Pin codes and controls every TRACE_WORDS word clocks, from the lane's first enable to shortly after ready.

        The trace is kept in the record's figures and written with the record's next save.
        """
        clock = self.dut.clk_word
        names = ["h1", "dlev"] + list(OFFSET_REGISTERS)
        trace = {"every_words": TRACE_WORDS, "word": [], "cal": [], "pd": [], "ready": [],
                 **{name: [] for name in names}}
        record.figures["trace"] = trace
        ready_words = 0
        while len(trace["word"]) < TRACE_LIMIT and ready_words <= TRACE_AFTER_READY_WORDS:
            codes, controls = self.lane_state()
            ready = int(self.dut.ready.value)
            trace["word"].append(len(trace["word"]) * TRACE_WORDS)
            trace["cal"].append(controls.cal)
            trace["pd"].append(controls.pd)
            trace["ready"].append(ready)
            for name in names:
                trace[name].append(getattr(codes, name))
            ready_words += TRACE_WORDS if ready else 0
            for _ in range(TRACE_WORDS):
                await RisingEdge(clock)

    async def words_until(self, signal, limit_words):
        """Waits for signal to rise; returns the word clocks taken, or None past the limit."""
        start = get_sim_time("ns")
        if int(signal.value) == 1:
            return 0
        await First(RisingEdge(signal), Timer(limit_words * WORD_NS, unit="ns"))
        if int(signal.value) != 1:
            return None
        return round((get_sim_time("ns") - start) / WORD_NS)

    async def settle(self, words):
        for _ in range(words):
            await RisingEdge(self.dut.clk_word)

    async def bring_up(self, record, h1_start=None, dlev_start=None):
        """Reset, optional start codes, then the sequencer's own bring-up until mission or failure."""
        dut = self.dut
        await self.reset()
        if h1_start is not None:
            await self.write(H1, h1_start)
        if dlev_start is not None:
            await self.write(DLEV, dlev_start)
        lane_up = await self.words_until(dut.en_demux, POWERUP_LIMIT_WORDS)
        record.check("lane enabled after the power-up wait", lane_up is not None, f"{lane_up} word clocks")
        if lane_up is None:
            return None
        record.figure("powerup_words", lane_up)
        cocotb.start_soon(self.trace_codes(record))
        await First(RisingEdge(dut.ready), RisingEdge(dut.cal_fail), Timer(BRINGUP_LIMIT_WORDS * WORD_NS, unit="ns"))
        await self.settle(2)
        return await self.status()

    async def inject(self, masks, after_words=16):
        """Flips bits of the next words at rx_data and samples every clock until they have passed the checker.

        ERRORS stays addressed meanwhile, so each sample holds the count that a read would give.
        """
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = ERRORS
        first = len(self.injected)
        self.flips.extend(masks)
        samples = []
        for _ in range(len(masks) + after_words):
            await RisingEdge(dut.clk_word)
            await ReadOnly()
            samples.append({"time": get_sim_time("ns"), "data": int(dut.data_word.value),
                            "locked": int(dut.locked.value), "count": int(dut.reg_rdata.value)})
        return self.injected[first:], samples

    def check_offsets(self, record, codes):
        """Each slicer's threshold at its trimmed code, with cal asserted, against zero.

        Successive approximation resolves one DAC step, and a step whose threshold lies within the
        noise of zero can fall either way, so the limit is one step plus three noise sigmas.
        """
        dac = self.params["dac_mv_per_code"]
        offsets = self.params["slicer_offsets_mv"]
        noise = self.params["noise_rms_mv"]
        names = {"pa": "offp_a", "na": "offn_a", "pb": "offp_b", "nb": "offn_b", "ea": "off_ea", "eb": "off_eb"}
        for slicer, name in names.items():
            step = dac["err_offset"] if slicer in ("ea", "eb") else dac["offset"]
            residual = codes[name] * step + offsets[slicer]
            record.check(f"{name} trims its slicer to within one step and 3 sigma of zero",
                         abs(residual) <= step + 3 * noise, f"code {codes[name]}, {residual:+.2f} mV")

    async def check_mission(self, record, words=MISSION_WORDS):
        dut = self.dut
        lock = await self.words_until(dut.locked, 64)
        record.check("PRBS7 checker locks within 64 word clocks of mission", lock is not None, f"{lock}")
        await self.write(CONTROL, 1 << 4)
        await self.settle(words)
        errors = await self.read(ERRORS)
        record.check(f"no bit error over {words} words of mission", errors == 0, f"{errors} errors")
        record.check("checker still locked", int(dut.locked.value) == 1)
        return errors

    def check_adapted(self, record, codes):
        params = self.params
        pre = params["pre_cursors"]
        h0, h1 = params["cursors_mv"][pre], params["cursors_mv"][pre + 1]
        dac = params["dac_mv_per_code"]
        spans = balanced_levels(params, self.pattern)
        # the unsigned code reaches no negative h1, so a span below zero is met at zero
        low, high = (max(value, 0.0) for value in spans["h1"])
        adapted = codes["h1"] * dac["err_h1"]
        h1_error = min(max(adapted, low), high) - adapted
        dlev_low, dlev_high = spans["dlev"]
        level = codes["dlev"] * dac["dlev"]
        dlev_error = min(max(level, dlev_low), dlev_high) - level
        record.figure("h1_code", codes["h1"])
        record.figure("dlev_code", codes["dlev"])
        record.figure("h1_balanced_mv", [low, high])
        record.figure("h1_from_lane_h1_mv", adapted - h1)
        record.check("h1 within one step of where the error signs balance", abs(h1_error) <= dac["err_h1"],
                     f"code {codes['h1']} ({adapted:.2f} mV), balance from {low:.2f} to {high:.2f} mV, "
                     f"lane's h1 {h1:.2f} mV")
        record.figure("dlev_balanced_mv", [dlev_low, dlev_high])
        record.figure("dlev_from_h0_mv", level - h0)
        record.check("dlev within two steps of where the error signs balance", abs(dlev_error) <= 2 * dac["dlev"],
                     f"code {codes['dlev']} ({level:.2f} mV), balance from {dlev_low:.2f} to {dlev_high:.2f} mV, "
                     f"h0 {h0:.2f} mV")


async def bringup_case(dut, case, codes_path=None, params=None):
    record = Record(case, dut._log)
    bench = Bench(dut, params or load_params(), seed=11)
    status = await bench.bring_up(record)
    if status is None:
        return record
    record.check("sequencer reaches mission", status["state"] == MISSION, status)
    record.check("no cal_fail", status["cal_fail"] == 0, status)
    record.check("no adapt_fail", status["adapt_fail_h1"] == 0 and status["adapt_fail_dlev"] == 0, status)
    codes = await bench.codes()
    record.figure("codes", codes)
    if status["state"] == MISSION:
        bench.check_offsets(record, codes)
        bench.check_adapted(record, codes)
        await bench.check_mission(record)
    if codes_path:
        status = await bench.status()
        summary = dict(codes)
        summary.update({"cal_fail": status["cal_fail"], "cal_index": status["cal_index"],
                        "adapt_fail": status["adapt_fail_h1"] | status["adapt_fail_dlev"],
                        "locked": int(dut.locked.value), "failed_checks": record.failures()})
        Path(codes_path).write_text(json.dumps(summary, indent=2) + "\n")
    return record


@cocotb.test()
async def bringup(dut):
    """Bring-up from reset to error-free mission on the typical parameter set."""
    record = await bringup_case(dut, "bringup")
    assert record.failures() == 0


@cocotb.test()
async def bringup_offsets(dut):
    """Bring-up with slicer offsets of both signs, residual ISI, two aggressors and more noise."""
    params = load_params()
    pre = params["pre_cursors"]
    params["cursors_mv"][pre - 1] = 10.0
    params["cursors_mv"] += [18.0, -8.0, 5.0]
    params["aggressor_cursors_mv"] = [[3.0, 7.0, 4.0, 1.0], [2.0, 5.0, 3.0]]
    params["slicer_offsets_mv"] = {"pa": 40.0, "na": -25.0, "pb": 12.5, "nb": -55.0, "ea": 31.0, "eb": -18.0}
    params["noise_rms_mv"] = 1.5
    record = await bringup_case(dut, "bringup_offsets", params=params)
    assert record.failures() == 0


@cocotb.test()
async def train(dut):
    """Bring-up on the parameter set in LOGIC_PARAMS; writes the codes and status to LOGIC_CODES."""
    record = await bringup_case(dut, "train", codes_path=os.environ["LOGIC_CODES"])
    assert record.failures() == 0


async def cal_cannot_succeed(dut, case, slicer, offset_mv, index):
    record = Record(case, dut._log)
    params = load_params()
    params["slicer_offsets_mv"][slicer] = offset_mv
    bench = Bench(dut, params, seed=12)
    status = await bench.bring_up(record)
    if status is None:
        return record
    record.check("cal_fail raised", status["cal_fail"] == 1, status)
    record.check(f"index {index} ({slicer})", status["cal_index"] == index, status)
    record.check("cause is the range, not a time-out", status["cal_timeout"] == 0, status)
    record.check("sequencer stopped in FAIL", status["state"] == FAIL, status)
    codes, controls = bench.lane_state()
    record.check("safe state: pd high, clocks and demux off, cal and force low",
                 controls.pd == 1 and controls.en_clk == 0 and controls.en_demux == 0 and controls.cal == 0
                 and controls.force == 0, controls)
    record.check("adaptation never ran", codes.h1 == 0 and codes.dlev == 0, codes)
    await bench.settle(100)
    record.check("FAIL holds", (await bench.status())["state"] == FAIL)
    return record


@cocotb.test()
async def cal_fail_high(dut):
    """Slicer nb with an offset beyond the top of its trim range."""
    record = await cal_cannot_succeed(dut, "cal_fail_high", "nb", 250.0, 3)
    assert record.failures() == 0


@cocotb.test()
async def cal_fail_low(dut):
    """Error slicer ea with an offset beyond the bottom of its trim range."""
    record = await cal_cannot_succeed(dut, "cal_fail_low", "ea", -250.0, 4)
    assert record.failures() == 0


@cocotb.test()
async def cal_timeout(dut):
    """The demux held off by an override during calibration: the step time-out must end it."""
    record = Record("cal_timeout", dut._log)
    bench = Bench(dut, load_params(), seed=13)
    await bench.reset()
    # override: enable, cal, force, pick, pd 0, en_clk 1, en_demux 0
    await bench.write(OVERRIDE, 0b0101111)
    await First(RisingEdge(dut.cal_fail), Timer(POWERUP_LIMIT_WORDS * WORD_NS, unit="ns"))
    await bench.settle(2)
    status = await bench.status()
    record.check("cal_fail raised", status["cal_fail"] == 1, status)
    record.check("time-out flagged", status["cal_timeout"] == 1, status)
    record.check("index 0 (first slicer of the step)", status["cal_index"] == 0, status)
    record.check("sequencer stopped in FAIL", status["state"] == FAIL, status)
    assert record.failures() == 0


@cocotb.test()
async def restart_after_timeout(dut):
    """Adaptation without decisions ends in a phase time-out; a restart must then train the lane afresh."""
    record = Record("restart_after_timeout", dut._log)
    bench = Bench(dut, load_params(), seed=17)
    await bench.reset()
    await bench.write(CONTROL, 1 << 2)
    # override: enable, cal 0, force 0, pick 0, pd 0, en_clk 1, en_demux 0
    await bench.write(OVERRIDE, 0b0100001)
    await First(RisingEdge(dut.en_clk), Timer(POWERUP_LIMIT_WORDS * WORD_NS, unit="ns"))
    await bench.settle(8192 + 200)
    status = await bench.status()
    record.check("phase time-out ends adaptation in FAIL", status["state"] == FAIL and status["phase_timeout"] == 1,
                 status)
    record.check("no cal_fail or adapt_fail for a time-out", status["cal_fail"] == 0
                 and status["adapt_fail_h1"] == 0 and status["adapt_fail_dlev"] == 0, status)

    await bench.write(OVERRIDE, 0)
    await bench.write(CONTROL, 1 << 1)
    await First(RisingEdge(dut.ready), Timer(BRINGUP_LIMIT_WORDS * WORD_NS, unit="ns"))
    await bench.settle(2)
    status = await bench.status()
    record.check("restart reaches mission with every flag clear", status["state"] == MISSION
                 and status["phase_timeout"] == 0 and status["cal_fail"] == 0 and status["adapt_fail_h1"] == 0
                 and status["adapt_fail_dlev"] == 0, status)
    codes = await bench.codes()
    bench.check_offsets(record, codes)
    bench.check_adapted(record, codes)
    await bench.check_mission(record, words=500)
    assert record.failures() == 0


@cocotb.test()
async def adapt_from_top(dut):
    """h1 from the top of its range and dlev from the top of its own."""
    record = Record("adapt_from_top", dut._log)
    bench = Bench(dut, load_params(), seed=14)
    status = await bench.bring_up(record, h1_start=127, dlev_start=255)
    if status is not None:
        record.check("sequencer reaches mission", status["state"] == MISSION, status)
        record.check("no adapt_fail", status["adapt_fail_h1"] == 0 and status["adapt_fail_dlev"] == 0, status)
        bench.check_adapted(record, await bench.codes())
        await bench.check_mission(record, words=500)
    assert record.failures() == 0


def longest_zero_run_words(trace):
    """Longest stretch of the traced h1 code at zero between the end of calibration and ready, in word clocks.

    The trace samples every TRACE_WORDS words, so a run of n samples spans at least n - 1 intervals.
    """
    calibrating = [k for k, cal in enumerate(trace["cal"]) if cal]
    if not calibrating or 1 not in trace["ready"]:
        return None
    longest = run = 0
    for code in trace["h1"][calibrating[-1] + 1:trace["ready"].index(1)]:
        run = run + 1 if code == 0 else 0
        longest = max(longest, run)
    return max(longest - 1, 0) * trace["every_words"]


async def lane_h1_case(dut, case, h1_mv):
    params = load_params()
    params["cursors_mv"][params["pre_cursors"] + 1] = h1_mv
    record = await bringup_case(dut, case, params=params)
    record.figure("lane_h1_mv", h1_mv)
    zero_words = longest_zero_run_words(record.figures.get("trace", {"cal": [], "ready": []}))
    record.figure("h1_zero_run_words", zero_words)
    # the case must hold the code at zero for longer than the end rule's count
    record.check("h1 code at zero for more than 64 updates in a row", zero_words is not None
                 and zero_words > 2 * 64, f"{zero_words} word clocks")
    return record


@cocotb.test()
async def adapt_h1_zero(dut):
    """h1 of 0 mV at the sampling phase: the h1 code rests at zero with balanced error signs, no adapt_fail."""
    record = await lane_h1_case(dut, "adapt_h1_zero", 0.0)
    assert record.failures() == 0


@cocotb.test()
async def adapt_h1_negative(dut):
    """h1 of -3 mV: the signs push the h1 code down at zero part of the time, no adapt_fail."""
    record = await lane_h1_case(dut, "adapt_h1_negative", -3.0)
    assert record.failures() == 0


@cocotb.test()
async def adapt_stalled_h1_zero(dut):
    """No qualifying pattern with h1 at zero (a silent victim under untrimmed data slicers): adapt_fail of h1."""
    record = Record("adapt_stalled_h1_zero", dut._log)
    params = load_params()
    params["cursors_mv"] = [0.0] * len(params["cursors_mv"])
    bench = Bench(dut, params, seed=18)
    await bench.reset()
    await bench.write(CONTROL, 1 << 2)
    # every data slicer 63 codes above the crosstalk that reaches it, so every decision is zero
    for name in ("offp_a", "offn_a", "offp_b", "offn_b"):
        await bench.write(OFFSET_REGISTERS[name], 63)
    lane_up = await bench.words_until(dut.en_demux, POWERUP_LIMIT_WORDS)
    if not record.check("lane enabled after the power-up wait", lane_up is not None, f"{lane_up} word clocks"):
        assert False
    ready = await bench.words_until(dut.ready, BRINGUP_LIMIT_WORDS)
    await bench.settle(2)
    status = await bench.status()
    codes = await bench.codes()
    record.figure("codes", codes)
    record.figure("enable_to_ready_words", ready)
    record.check("sequencer reaches mission", status["state"] == MISSION, status)
    record.check("adapt_fail raised for h1, not for dlev", status["adapt_fail_h1"] == 1
                 and status["adapt_fail_dlev"] == 0, status)
    record.check("h1 held at zero", codes["h1"] == 0, codes)
    record.check("dlev left at its start code", codes["dlev"] == 0, codes)
    # 64 update periods of 2 words after the bias wait, and a few words of pipeline
    record.check("adaptation ended by its 64th update", ready is not None
                 and BIAS_WORDS + 2 * 64 <= ready <= BIAS_WORDS + 2 * (64 + 4), f"{ready} word clocks")
    assert record.failures() == 0


@cocotb.test()
async def adapt_fail_dlev(dut):
    """A main cursor beyond dlev's range must raise adapt_fail."""
    record = Record("adapt_fail_dlev", dut._log)
    params = load_params()
    pre = params["pre_cursors"]
    top_mv = 255 * params["dac_mv_per_code"]["dlev"]
    params["cursors_mv"][pre] = round(1.2 * top_mv, 1)
    bench = Bench(dut, params, seed=15)
    status = await bench.bring_up(record)
    if status is not None:
        record.check("adapt_fail raised for dlev", status["adapt_fail_dlev"] == 1, status)
        record.check("no cal_fail", status["cal_fail"] == 0, status)
        codes = await bench.codes()
        record.check("dlev held at the top of its range", codes["dlev"] == 255, codes)
    assert record.failures() == 0


@cocotb.test()
async def wake(dut):
    """Idle with every code kept, then wake to error-free data."""
    record = Record("wake", dut._log)
    bench = Bench(dut, load_params(), seed=16)
    status = await bench.bring_up(record)
    if status is None or not record.check("sequencer reaches mission", status["state"] == MISSION, status):
        assert False, "no mission to idle from"
    await bench.check_mission(record, words=500)
    before = await bench.codes()
    lane_before, _ = bench.lane_state()

    await bench.write(CONTROL, 1)
    await bench.settle(4)
    lane_codes, controls = bench.lane_state()
    record.check("idle: pd high, en_clk and en_demux low",
                 controls.pd == 1 and controls.en_clk == 0 and controls.en_demux == 0, controls)
    await bench.settle(1000)
    record.check("codes at the lane pins kept through idle", bench.lane_state()[0] == lane_before,
                 bench.lane_state()[0])

    await FallingEdge(dut.clk_word)
    dut.reg_address.value = CONTROL
    dut.reg_wdata.value = 0
    dut.reg_write.value = 1
    await RisingEdge(dut.clk_word)
    start = get_sim_time("ns")
    await FallingEdge(dut.clk_word)
    dut.reg_write.value = 0
    await First(RisingEdge(dut.locked), Timer(1024 * WORD_NS, unit="ns"))
    locked = int(dut.locked.value) == 1
    wake_clocks = round((get_sim_time("ns") - start) / WORD_NS) if locked else 1024
    record.figure("wake_clocks", wake_clocks)
    record.check("relocked after wake", locked, f"{wake_clocks} word clocks")
    record.check("relocked within 16 word clocks of the 160-clock wake wait", locked and wake_clocks <= 160 + 16,
                 wake_clocks)
    errors_at_lock = await bench.read(ERRORS)
    await bench.settle(1000)
    errors = await bench.read(ERRORS)
    record.check("error-free after relock", errors == errors_at_lock == 0, f"{errors_at_lock}, then {errors}")
    record.check("error-free within 256 word clocks of wake", locked and wake_clocks <= 256, wake_clocks)
    after = await bench.codes()
    record.check("every code unchanged after wake", after == before, f"{before} -> {after}")
    assert record.failures() == 0


def ones(value):
    return bin(value).count("1")


def arrivals(record, injections, samples):
    """Sample index at which each injected word stands at data_word, with its mask."""
    masks = {}
    for injection in injections:
        index = next((k for k, sample in enumerate(samples) if sample["time"] > injection["time"]), None)
        if index is None or samples[index]["data"] != injection["data"]:
            record.check("injected word reaches data_word on the next clock", False, injection)
            continue
        masks[index] = injection["mask"]
    return masks


def predicted(masks, length, count):
    """Lock and count in each sample by the checker's rules, for a locked checker and a stream clean but for masks.

    A locked word's errors show in the count two clocks after the word stands at data_word, and LOSS_ERRORS of
    them drop the lock at that clock. The words that follow are checked as in hunting, where a word is clean
    when it and the seven bits before it obey the recurrence, and the second clean word in a row relocks on
    the next clock. Hunting words are not counted.
    """
    increments = [0] * (length + 2)
    events = {}
    hunting, clean_run = False, 0
    for k in range(length):
        mask = masks.get(k, 0)
        if hunting:
            clean = mask == 0 and masks.get(k - 1, 0) >> 9 == 0
            clean_run = clean_run + 1 if clean else 0
            if clean_run == LOCK_WORDS:
                hunting = False
                events[k + 1] = 1
            continue
        increments[k + 2] += ones(mask)
        if ones(mask) >= LOSS_ERRORS:
            hunting, clean_run = True, 0
            events[k + 2] = 0
    locked, counts = [], []
    state, total = 1, count
    for k in range(length):
        state = events.get(k, state)
        total += increments[k]
        locked.append(state)
        counts.append(min(total, 0xFFFF))
    return locked, counts


def check_trace(record, masks, samples, count):
    locked, counts = predicted(masks, len(samples), count)
    lock_misses = [k for k, sample in enumerate(samples) if sample["locked"] != locked[k]]
    count_misses = [k for k, sample in enumerate(samples) if sample["count"] != counts[k]]
    record.check("locked at every clock as the rules predict", not lock_misses,
                 f"{len(lock_misses)} clocks differ, first {lock_misses[:1]}")
    detail = f"{len(count_misses)} clocks differ"
    if count_misses:
        first = count_misses[0]
        detail += f", first at clock {first}: {samples[first]['count']} against {counts[first]}"
    record.check("ERRORS at every clock as the rules predict", not count_misses, detail)
    return locked, counts


async def locked_mission(dut, case, seed):
    record = Record(case, dut._log)
    bench = Bench(dut, load_params(), seed=seed)
    status = await bench.bring_up(record)
    if status is None or not record.check("sequencer reaches mission", status["state"] == MISSION, status):
        return record, None
    lock = await bench.words_until(dut.locked, 64)
    if not record.check("PRBS7 checker locks within 64 word clocks of mission", lock is not None, lock):
        return record, None
    await bench.write(CONTROL, 1 << 4)
    errors = await bench.read(ERRORS)
    record.check("ERRORS cleared before the test", errors == 0, errors)
    return record, bench


def spaced(groups, gap):
    masks = []
    for group in groups:
        masks += list(group) + [0] * gap
    return masks


@cocotb.test()
async def prbs_clean(dut):
    """A locked checker on an error-free stream: ERRORS stays at zero and the lock holds at every clock."""
    record, bench = await locked_mission(dut, "prbs_clean", seed=21)
    if bench is not None:
        _, samples = await bench.inject([], after_words=CLEAN_WORDS)
        record.check(f"ERRORS 0 at every clock of {CLEAN_WORDS} words", all(s["count"] == 0 for s in samples),
                     max(s["count"] for s in samples))
        record.check("locked at every clock", all(s["locked"] for s in samples),
                     sum(not s["locked"] for s in samples))
        record.figure("words", len(samples))
    assert record.failures() == 0


@cocotb.test()
async def prbs_bit_errors(dut):
    """Bit errors below LOSS_ERRORS a word, at known positions: each counted once, two clocks on, lock held."""
    record, bench = await locked_mission(dut, "prbs_bit_errors", seed=22)
    if bench is not None:
        groups = [[0x0001], [0x8000], [0x8001], [0x0180], [0x001F], [0xF800], [0x84A1],
                  [0x0004, 0x0400, 0x0001, 0x8000], [0x001F, 0xF800, 0x84A1]]
        injections, samples = await bench.inject(spaced(groups, 12))
        masks = arrivals(record, injections, samples)
        total = sum(ones(mask) for group in groups for mask in group)
        record.check("every injected word reaches data_word", len(masks) == sum(len(g) for g in groups), len(masks))
        check_trace(record, masks, samples, 0)
        record.check(f"ERRORS {total} after the errors", samples[-1]["count"] == total, samples[-1]["count"])
        record.check("locked at every clock", all(s["locked"] for s in samples),
                     sum(not s["locked"] for s in samples))
        first = min(masks)
        latency = next((k - first for k in range(first, len(samples)) if samples[k]["count"]), None)
        record.figure("count_latency_clocks", latency)
        record.check(f"a word counted {COUNT_LATENCY_CLOCKS} clocks after it stands at data_word",
                     latency == COUNT_LATENCY_CLOCKS, latency)
        record.figure("errors", samples[-1]["count"])
    assert record.failures() == 0


@cocotb.test()
async def prbs_loss(dut):
    """Words with LOSS_ERRORS or more errors drop the lock, and the clean stream after them relocks it."""
    record, bench = await locked_mission(dut, "prbs_loss", seed=23)
    if bench is not None:
        groups = [[0x003F], [0xFC00], [0x0707], [0xFFFF], [0x003F, 0x0001], [0x003F, 0x003F], [0x0001]]
        injections, samples = await bench.inject(spaced(groups, 24))
        masks = arrivals(record, injections, samples)
        record.check("every injected word reaches data_word", len(masks) == sum(len(g) for g in groups), len(masks))
        locked, _ = check_trace(record, masks, samples, 0)
        # the second of two loss words in a row is a hunting word
        losses = [k for k, mask in sorted(masks.items())
                  if ones(mask) >= LOSS_ERRORS and ones(masks.get(k - 1, 0)) < LOSS_ERRORS]
        drops = [k for k in range(1, len(samples)) if samples[k - 1]["locked"] and not samples[k]["locked"]]
        rises = [k for k in range(1, len(samples)) if not samples[k - 1]["locked"] and samples[k]["locked"]]
        record.check(f"lock dropped once for each of the {len(losses)} loss words", len(drops) == len(losses),
                     f"{len(drops)} drops")
        record.check(f"lock dropped {COUNT_LATENCY_CLOCKS} clocks after each loss word stands at data_word",
                     [drop - loss for drop, loss in zip(drops, losses)] == [COUNT_LATENCY_CLOCKS] * len(losses),
                     [drop - loss for drop, loss in zip(drops, losses)])
        record.check("relocked after every drop", len(rises) == len(drops) and samples[-1]["locked"] == 1,
                     f"{len(rises)} relocks")
        low = [rise - drop for drop, rise in zip(drops, rises)]
        record.figure("lock_low_clocks", low)
        record.check(f"relocked within {LOCK_WORDS + 1} clocks of each drop", low and max(low) <= LOCK_WORDS + 1, low)
        counted = 6 + 6 + 6 + 16 + 6 + 6 + 1
        record.check(f"ERRORS {counted}: each loss word counted, the hunting words after it not",
                     samples[-1]["count"] == counted, samples[-1]["count"])
        record.figure("errors", samples[-1]["count"])
        record.check("locked at the end", locked[-1] == 1 and samples[-1]["locked"] == 1)
    assert record.failures() == 0


@cocotb.test()
async def prbs_errors_register(dut):
    """ERRORS read and cleared through the register block, as a user would, with STATUS showing the lock."""
    record, bench = await locked_mission(dut, "prbs_errors_register", seed=24)
    if bench is not None:
        await bench.inject([0x0101, 0, 0x0800])
        first = await bench.read(ERRORS)
        again = await bench.read(ERRORS)
        record.check("ERRORS reads 3 after three bit errors", first == 3, first)
        record.check("a read leaves ERRORS unchanged", again == first, again)
        record.check("STATUS shows the lock", (await bench.status())["locked"] == 1)
        await bench.write(CONTROL, 1 << 4)
        control = await bench.read(CONTROL)
        record.check("clear bit of CONTROL reads 0", control & (1 << 4) == 0, control)
        cleared = await bench.read(ERRORS)
        record.check("ERRORS 0 after the clear", cleared == 0, cleared)
        await bench.settle(100)
        record.check("ERRORS still 0 100 clocks after the clear", await bench.read(ERRORS) == 0)
        await bench.inject([0x0003])
        second = await bench.read(ERRORS)
        record.check("the count starts afresh after the clear", second == 2, second)
        record.check("still locked", (await bench.status())["locked"] == 1)
    assert record.failures() == 0


@cocotb.test()
async def prbs_saturation(dut):
    """Five errors a word up to and past 65,535: the count stops there, the lock holds, and a clear empties it."""
    record, bench = await locked_mission(dut, "prbs_saturation", seed=25)
    if bench is not None:
        masks = [((0x8431 << (k % 16)) | (0x8431 >> (16 - k % 16))) & 0xFFFF for k in range(SATURATION_WORDS)]
        injections, samples = await bench.inject(masks)
        expected = 5 * SATURATION_WORDS
        record.check("every word holds five errors", all(ones(mask) == 5 for mask in masks))
        record.check(f"ERRORS {expected} after {SATURATION_WORDS} words", samples[-1]["count"] == expected,
                     samples[-1]["count"])
        record.check("locked at every clock", all(s["locked"] for s in samples),
                     sum(not s["locked"] for s in samples))
        check_trace(record, arrivals(record, injections, samples), samples, 0)
        injections, samples = await bench.inject([0x8431, 0x8431] + [0x0001] * 64)
        masks = arrivals(record, injections, samples)
        first = min(masks, default=0)
        record.check("65,535 after five more errors", samples[first + 2]["count"] == 0xFFFF,
                     samples[first + 2]["count"])
        record.check("ERRORS holds at 65,535 with more errors", all(s["count"] == 0xFFFF for s in samples[first + 2:]),
                     min(s["count"] for s in samples[first + 2:]))
        check_trace(record, masks, samples, expected)
        await bench.write(CONTROL, 1 << 4)
        cleared = await bench.read(ERRORS)
        record.check("a clear empties the saturated count", cleared == 0, cleared)
    assert record.failures() == 0


def output_ports():
    source = (ROOT / "rtl" / "rx_logic.sv").read_text()
    header = source[source.index("module rx_logic"):source.index(");")]
    ports = re.findall(r"output\s+logic\s*(?:\[[^\]]+\])?\s*(\w+)", header)
    if not ports:
        raise RuntimeError("no output port found in rtl/rx_logic.sv")
    return ports


@cocotb.test()
async def reset_outputs(dut):
    """rx_logic alone: every output known during reset and after it, with the data inputs unknown in reset."""
    record = Record("reset_outputs", dut._log)
    ports = output_ports()
    cocotb.start_soon(Clock(dut.clk_word, WORD_NS, unit="ns").start())
    dut.rst_n.value = 0
    dut.rx_data.value = "XXXXXXXX"
    dut.rx_err.value = "ZZZZZZZZ"
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_wdata.value = 0
    unknown = set()

    async def sample(label):
        await ReadOnly()
        for port in ports:
            value = getattr(dut, port).value
            if not value.is_resolvable:
                unknown.add(port)
                dut._log.error(f"{port} = {value} {label}")

    for _ in range(4):
        await RisingEdge(dut.clk_word)
        await sample("in reset")
    await FallingEdge(dut.clk_word)
    dut.rx_data.value = 0
    dut.rx_err.value = 0
    dut.rst_n.value = 1
    for cycle in range(256):
        await RisingEdge(dut.clk_word)
        await sample(f"at clock {cycle} after reset")
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = cycle % 16
    record.figure("unknown_outputs", len(unknown))
    record.figure("outputs_checked", len(ports))
    record.check("every output known during and after reset", not unknown, sorted(unknown))
    assert record.failures() == 0
