import os
import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer, ValueChange
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from checks import (Results, busy_problems, code_problems, edge_problems,  # noqa: E402
                    order_problems, precharge_problems, short_with_strobe_problems)
from decoder_logic import ROWS, Decoder  # noqa: E402
from model.latch import BITS, CENTRE_CODE, STEP_MV, Latch, ideal_code  # noqa: E402

COLUMNS = 16
PERIOD_NS = 10
PERIOD_PS = PERIOD_NS * 1000
CYCLES_TO_BUSY = 40
CYCLES_AFTER_BUSY = 30

# slowest decision of the latch, at ss_cold
DECISION_NS = 0.6

# The bit line must float for less than 1 ns between the opening of the short and the strobe,
# so a later strobe gives no trusted decision.
FLOAT_LIMIT_PS = 1000

# Plant the offsets (mV) out of order over the columns, so that a crossed slice shows. The two
# of 50 mV lie beyond the trim range at any step of 2.2 to 2.8 mV.
OFFSETS_MV = [9.1, -25.8, 50.0, -2.9, 18.5, -16.3, 0.8, -30.5,
              23.2, -7.2, 4.4, -50.0, 13.7, -11.6, 29.6, -20.9]

RESET_STATE = {"CAL": 1, "SHORT": 0, "SAE_CAL": 0, "PRECHARGE": 1, "BUSY": 1}
OUTPUTS = ("CAL", "SHORT", "SAE_CAL", "PRECHARGE", "BUSY", "TRIM")
WATCHED = ("RST_N", *OUTPUTS)
STATE = ("reset_sync", "busy", "short_phase", "strobe_phase", "test_bit", "trim")
HOST_PINS = ("A3", "A2", "A1", "A0", "RE", "WE", "SAE")


def now_ps():
    return int(round(get_sim_time("ps")))


def level(handle):
    text = str(handle.value)
    return int(text) if text in ("0", "1") else None


def codes_of(trim_text):
    """Code of each column from TRIM written most significant bit first, None where unknown."""
    codes = []
    for column in range(COLUMNS):
        low = len(trim_text) - BITS * (column + 1)
        field = trim_text[low:low + BITS]
        codes.append(int(field, 2) if set(field) <= {"0", "1"} else None)
    return codes


class Macro:
    """The sequencer with the decoder's gating, the latches and a host around it."""

    def __init__(self, dut, results):
        self.dut = dut
        self.results = results
        self.decoder = Decoder(ROOT / "cells" / "gc_decoder.spice")
        self.latches = [Latch(offset) for offset in OFFSETS_MV]
        self.host = {pin: 0 for pin in HOST_PINS}
        self.word_lines = [0] * ROWS
        self.strobe = 0
        self.short = None
        self.settled = False
        self.short_opened_ps = None
        self.events = {name: [] for name in WATCHED}
        self.clock_rises = []
        self.gated_rises = []
        self.q_changes = []
        self.blocked = []
        self.reads_passed = 0
        self.strobes_passed = 0
        self.reset_seen = False

    def plant(self, offsets_mv, step_mv):
        self.latches = [Latch(offset, step_mv) for offset in offsets_mv]

    def start(self):
        self.clock = Clock(self.dut.CLK, PERIOD_NS, unit="ns")
        self.clock.start()
        cocotb.start_soon(self.watch())
        cocotb.start_soon(self.count_edges(self.dut.CLK, self.clock_rises))
        cocotb.start_soon(self.count_edges(self.dut.gated_clock, self.gated_rises))
        cocotb.start_soon(self.drive_host())

    async def count_edges(self, signal, times):
        while True:
            await RisingEdge(signal)
            times.append(now_ps())

    async def watch(self):
        triggers = [ValueChange(getattr(self.dut, name)) for name in WATCHED]
        while True:
            await First(*triggers)
            await ReadOnly()
            time = now_ps()
            for name in WATCHED:
                value = str(getattr(self.dut, name).value)
                events = self.events[name]
                if not events or events[-1][1] != value:
                    events.append((time, value))
            self.update(time)

    async def drive_host(self):
        # host edges a quarter period off the clock
        generator = random.Random(7)
        await RisingEdge(self.dut.CLK)
        await Timer(PERIOD_NS / 4, unit="ns")
        while True:
            address = generator.randrange(ROWS)
            for bit in range(4):
                self.host[f"A{bit}"] = (address >> bit) & 1
            for pin in ("RE", "WE", "SAE"):
                self.host[pin] = generator.randrange(2)
            await ReadOnly()
            self.update(now_ps())
            await Timer(PERIOD_NS / 2, unit="ns")

    def update(self, time):
        cal, short, sae_cal, precharge, busy = (level(getattr(self.dut, name))
                                                for name in ("CAL", "SHORT", "SAE_CAL", "PRECHARGE", "BUSY"))
        pins = dict(self.host, CAL=cal, SHORT=short, SAE_CAL=sae_cal, PRECHARGE=precharge)

        # the shifters follow WWL_IN here, so solve again for the write-enable hold
        for _ in range(2):
            outputs = self.decoder.evaluate(dict(pins, **{f"WWL{row}": self.word_lines[row] for row in range(ROWS)}))
            self.word_lines = [outputs[f"WWL_IN{row}"] for row in range(ROWS)]

        # Before the first reset the state is unknown, as at power-up, and nothing is judged.
        if self.reset_seen and (busy != 0 or cal != 0):
            self.judge_blocking(time, cal, short, sae_cal, precharge, busy, outputs)
        elif self.reset_seen:
            address = sum(self.host[f"A{bit}"] << bit for bit in range(4))
            if self.host["RE"] and outputs[f"RWL{address}"] == 1:
                self.reads_passed += 1
            if self.host["SAE"] and outputs["SAE_INT"] == 1:
                self.strobes_passed += 1

        if short == 1:
            self.settled = True
            self.short_opened_ps = None
        elif self.short == 1 and short == 0:
            self.short_opened_ps = time
        self.short = short

        strobe = outputs["SAE_INT"]
        if strobe != 0 and self.strobe == 0:
            self.fire(time, strobe, cal)
        self.strobe = strobe

    def judge_blocking(self, time, cal, short, sae_cal, precharge, busy, outputs):
        problems = []
        if busy is None or cal is None:
            problems.append(f"BUSY {busy}, CAL {cal}")
        elif cal != busy:
            problems.append(f"CAL is {cal} while BUSY is {busy}")
        raised = [name for name, value in outputs.items()
                  if (name.startswith("RWL") or name.startswith("WWL_IN") or name == "WEN") and value != 0]
        if raised:
            problems.append(f"{', '.join(raised[:4])} not low")
        if precharge not in (0, 1) or outputs["PRE_N"] != 1 - precharge:
            problems.append(f"PRE_N is {outputs['PRE_N']} with PRECHARGE {precharge}")
        expected = 1 if (sae_cal == 1 and short == 0) else 0 if (sae_cal == 0 or short == 1) else None
        if outputs["SAE_INT"] != expected or expected is None:
            problems.append(f"SAE_INT is {outputs['SAE_INT']} with SAE {self.host['SAE']}, SAE_CAL {sae_cal}, SHORT {short}")
        for problem in problems:
            self.blocked.append(f"at {time} ps: {problem}")

    def fire(self, time, strobe, cal):
        codes = codes_of(str(self.dut.TRIM.value))
        shorted = (self.settled and self.short_opened_ps is not None
                   and time - self.short_opened_ps <= FLOAT_LIMIT_PS)
        self.settled = False

        # A strobe with the inputs not freshly shorted, such as a host read, gives an unknown
        # decision, since the bit line is not modelled.
        decisions = [None] * COLUMNS
        if strobe == 1 and shorted and cal is not None:
            decisions = [latch.decide(0.0, code, calibrating=bool(cal)) for latch, code in zip(self.latches, codes)]
        cocotb.start_soon(self.drive_q(decisions))

    async def drive_q(self, decisions):
        await Timer(DECISION_NS, unit="ns")
        text = "".join("x" if bit is None else str(bit) for bit in reversed(decisions))
        self.dut.Q.value = LogicArray(text)
        self.q_changes.append(now_ps())

    def window(self, start):
        """Events of each watched signal from start, opened by the level at start."""
        window = {}
        for name, events in self.events.items():
            before = [value for time, value in events if time <= start]
            after = [(time, value) for time, value in events if time > start]
            opening = [(start, before[-1])] if before else []
            window[name] = opening + after
        return window

    def levels(self, window, name):
        return [(time, int(value) if value in ("0", "1") else None) for time, value in window[name]]

    async def reset(self, low_ns):
        await Timer(1, unit="ps")
        self.dut.RST_N.value = 0
        await ReadOnly()
        self.reset_seen = True
        start = now_ps()
        await Timer(low_ns, unit="ns")
        self.dut.RST_N.value = 1
        await ReadOnly()
        return start, now_ps()

    async def until_idle(self):
        for _ in range(CYCLES_TO_BUSY):
            await RisingEdge(self.dut.CLK)
            await ReadOnly()
            if level(self.dut.BUSY) == 0:
                return now_ps()
        return None

    def reset_state_problems(self):
        problems = [f"{name} is {getattr(self.dut, name).value} in reset" for name, value in RESET_STATE.items()
                    if level(getattr(self.dut, name)) != value]
        codes = codes_of(str(self.dut.TRIM.value))
        if any(code != CENTRE_CODE for code in codes):
            problems.append(f"codes {codes} in reset, not all {CENTRE_CODE}")
        return problems

    def judge_calibration(self, start, release, offsets_mv, step_mv):
        """Problems of the order, the strobe edge, the codes and BUSY of one calibration."""
        window = self.window(start)
        try:
            order = order_problems(self.levels(window, "CAL"), self.levels(window, "SHORT"),
                                   self.levels(window, "SAE_CAL"), PERIOD_PS)
            rises = [time for time in self.clock_rises if time >= start]
            order += edge_problems({name: window[name] for name in OUTPUTS}, rises, [start])
            edge = short_with_strobe_problems(self.levels(window, "SHORT"), self.levels(window, "SAE_CAL"), rises)
            busy = busy_problems(release, self.levels(window, "BUSY"))
            precharge = precharge_problems(self.levels(window, "PRECHARGE"), self.levels(window, "SHORT"),
                                           start, release, PERIOD_PS)
        except ValueError as error:
            order = edge = busy = precharge = [f"cannot judge: {error}"]
        codes = codes_of(str(self.dut.TRIM.value))
        inside, beyond = code_problems(codes, offsets_mv, step_mv)
        self.dut._log.info(f"{step_mv} mV a code, offsets {offsets_mv}")
        self.dut._log.info(f"codes {codes}, ideal {[ideal_code(offset, step_mv) for offset in offsets_mv]}")
        if None not in codes:
            self.results.figure("largest_code_error", max(abs(code - ideal_code(offset, step_mv))
                                                  for code, offset in zip(codes, offsets_mv)))
        levels = self.levels(window, "BUSY")
        if levels and levels[-1][1] == 0:
            self.results.figure("latest_busy_fall_ns", (levels[-1][0] - release) / 1000.0)
        return {"order": order, "short_with_strobe": edge, "codes": inside, "saturation": beyond, "busy_time": busy,
                "precharge": precharge}

    async def gated_problems(self, busy_fall):
        """Problems of the clock gate over the cycles after BUSY falls."""
        await RisingEdge(self.dut.CLK)
        await ReadOnly()
        outputs = {name: str(getattr(self.dut, name).value) for name in OUTPUTS}
        state = {name: str(getattr(self.dut, name).value) for name in STATE}
        clock_count, q_count = len(self.clock_rises), len(self.q_changes)
        problems = []
        for _ in range(CYCLES_AFTER_BUSY):
            await RisingEdge(self.dut.CLK)
            await ReadOnly()
            if level(self.dut.gated_clock) != 0:
                problems.append(f"gated clock is {self.dut.gated_clock.value} at {now_ps()} ps")
            for name, value in outputs.items():
                if str(getattr(self.dut, name).value) != value:
                    problems.append(f"{name} moves at {now_ps()} ps")
            for name, value in state.items():
                if str(getattr(self.dut, name).value) != value:
                    problems.append(f"state {name} moves at {now_ps()} ps")
        rises = [time for time in self.gated_rises if time > busy_fall]
        if rises:
            problems.append(f"{len(rises)} gated clock edges after BUSY falls, first at {rises[0]} ps")
        if len(self.clock_rises) - clock_count < CYCLES_AFTER_BUSY:
            problems.append("CLK stopped, so the gate was not exercised")
        if len(self.q_changes) == q_count:
            problems.append("Q never changed after BUSY fell, so its blocking was not exercised")
        return problems


def results():
    return Results(os.environ["SEQUENCER_RESULTS"])


async def calibrate(macro, offsets_mv, step_mv, low_ns=23.0):
    """Problems of one calibration from a reset, and the time at which BUSY fell."""
    macro.plant(offsets_mv, step_mv)
    start, release = await macro.reset(low_ns)
    busy_fall = await macro.until_idle()

    # let the monitor log the edge that cleared BUSY
    await Timer(1, unit="ps")
    problems = macro.judge_calibration(start, release, offsets_mv, step_mv)
    if busy_fall is None:
        problems["busy_time"].append(f"BUSY still high {CYCLES_TO_BUSY} cycles after the release")
    return problems, busy_fall


async def run_with_macro(dut, body):
    """Run one test's body with a fresh clock, monitors and host, and stop the clock after."""
    record = results()
    macro = Macro(dut, record)
    macro.start()
    try:
        await body(macro, record)
    finally:
        macro.clock.stop()


async def normal_run(macro, record):
    problems, busy_fall = await calibrate(macro, OFFSETS_MV, STEP_MV)
    for name, found in problems.items():
        record.record(name, found)

    gated = ["BUSY never fell"] if busy_fall is None else await macro.gated_problems(busy_fall)
    record.record("clock_gated", gated)

    blocked = list(macro.blocked)
    if macro.reads_passed == 0 or macro.strobes_passed == 0:
        blocked.append(f"after BUSY fell {macro.reads_passed} host reads and {macro.strobes_passed} strobes "
                       "passed the decoder, so the gating was not shown to release")
    record.record("host_blocked", blocked)


async def step_range_runs(macro, record):
    for step_mv in (2.2, 2.8):
        problems, _ = await calibrate(macro, OFFSETS_MV, step_mv, low_ns=31.7)
        for name, found in problems.items():
            record.record(name, [f"{step_mv} mV a code: {problem}" for problem in found])
    record.record("host_blocked", macro.blocked)


async def restart_runs(macro, record):
    dut = macro.dut
    problems = []

    # reset in mid-calibration, off the clock edge, then a clean run with other offsets
    await macro.reset(17.0)
    await Timer(9.5 * PERIOD_NS + 0.37, unit="ns")
    if str(dut.test_bit.value) in ("100000", "000000"):
        problems.append(f"test bit {dut.test_bit.value} at the reset, so no restart in mid-calibration was exercised")
    restarted = [-offset for offset in reversed(OFFSETS_MV)]
    macro.plant(restarted, STEP_MV)
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    problems += [f"mid-calibration: {problem}" for problem in macro.reset_state_problems()]
    again, busy_fall = await calibrate(macro, restarted, STEP_MV, low_ns=13.0)
    problems += [f"after a mid-calibration reset, {name}: {problem}" for name, found in again.items() for problem in found]

    # reset with the clock gated off, as a host calibrates again after a change of temperature
    if busy_fall is not None:
        shifted = OFFSETS_MV[5:] + OFFSETS_MV[:5]
        macro.plant(shifted, STEP_MV)
        await Timer(1, unit="ps")
        dut.RST_N.value = 0
        await Timer(1, unit="ns")
        problems += [f"after calibration: {problem}" for problem in macro.reset_state_problems()]
        again, _ = await calibrate(macro, shifted, STEP_MV, low_ns=19.0)
        problems += [f"after a second calibration's reset, {name}: {problem}"
                     for name, found in again.items() for problem in found]
    else:
        problems.append("BUSY never fell after the mid-calibration reset")
    record.record("reset_restart", problems)
    record.record("host_blocked", macro.blocked)


@cocotb.test()
async def calibration(dut):
    await run_with_macro(dut, normal_run)


@cocotb.test()
async def trim_step_range(dut):
    await run_with_macro(dut, step_range_runs)


@cocotb.test()
async def reset_restart(dut):
    await run_with_macro(dut, restart_runs)
