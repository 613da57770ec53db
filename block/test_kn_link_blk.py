"""Loop test of kn_link_blk on Icarus Verilog.

The bench drives CLK at the period of the block's SDC and closes the serial
loop outside the block, where SER_IN follows SER_OUT a quarter period later
(design review R27). knitshift.lfsr predicts every bit of SER_OUT. The same
module runs on the RTL and on the routed netlist, so it reaches inside the
block only through instances that the flow keeps: divider and lfsr_0 to lfsr_6.
"""

import logging
import random
import re
from decimal import Decimal
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer, ValueChange
from cocotb.types import Logic

from knitshift import lfsr

SDC = Path(__file__).resolve().parent / "constraint.sdc"

# Lengths in bits, one bit a CLK phase, or in words, one a CLKW cycle
RST_DIV_BITS = 8
RST_WORDS = 10
RST_AGAIN_WORDS = 8
LATENCY_WINDOW = 28
LATENCY_LIMIT = 64
CHECKED_BITS = 254
STICKY_BITS = 254
DETECT_LIMIT = 64
FLIP_SEED = 20
FLIP_RANGE = 64
RELEASE_LIMIT = 4

# The checker's start window in the RTL
START_WORDS = 5

log = logging.getLogger("cocotb.kn_link_blk")


class SdcError(Exception):
    pass


def clock_period_ps(path=SDC):
    """The CLK period that the SDC's `set clk_period` line gives in ns, in ps."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SdcError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in text.splitlines() if re.match(r"\s*set\s+clk_period\b", line)]
    if len(lines) != 1:
        raise SdcError(f"{path} has {len(lines)} lines that set clk_period, not one")
    match = re.fullmatch(r"\s*set\s+clk_period\s+([0-9]+(?:\.[0-9]+)?)\s*", lines[0])
    if not match:
        raise SdcError(f"{path}: cannot read a period in ns from {lines[0].strip()!r}")

    # The loop delay must be a whole number of 1 ps simulation steps
    period = Decimal(match[1]) * 1000
    if period <= 0 or period % 4:
        raise SdcError(f"{path}: a period of {match[1]} ns is not a positive multiple of 4 ps")
    return int(period)


def level(signal):
    text = str(signal.value)
    return int(text) if text in ("0", "1") else text


def first_other(values, expected):
    """The index of the first entry that differs from expected, or None."""
    return next((index for index, value in enumerate(values) if value != expected), None)


def show(values):
    return "".join(str(value) for value in values)


def check_serial(seen, expected, when):
    wrong = next((index for index, (value, model) in enumerate(zip(seen, expected)) if value != model), None)
    assert len(seen) == len(expected) and wrong is None, \
        f"{when}, SER_OUT differs from the model at bit {wrong} after the fill: {show(seen)}, model {show(expected)}"


def check_error_flag(values, level, when):
    wrong = first_other(values, level)
    assert wrong is None, f"{when}, ERR read {values[wrong]} at bit {wrong}: {show(values)}"


class Bench:
    """Clock, serial loop and the samples taken in the middle of each bit."""

    def __init__(self, dut, period_ps, loop_delay_ps=None):
        self.dut = dut
        self.period = period_ps
        self.quarter = period_ps // 4
        self.loop_delay = self.quarter if loop_delay_ps is None else loop_delay_ps
        self.serial = []
        self.error = []
        self.word_clock = []
        self.sent = []
        self.received = []
        self.arrived = Logic("X")
        self.flipped = False
        self.held_low = False

    def start(self):
        Clock(self.dut.CLK, self.period, unit="ps").start(start_high=False)
        cocotb.start_soon(self.loop())
        cocotb.start_soon(self.watch())

    # Serial loop, a transport delay of a quarter period unless stated
    async def loop(self):
        while True:
            await ValueChange(self.dut.SER_OUT)
            value = self.dut.SER_OUT.value
            self.sent.append((get_sim_time("ps"), str(value)))
            cocotb.start_soon(self.arrive(value))

    async def arrive(self, value):
        await Timer(self.loop_delay, "ps")
        self.arrived = value
        self.drive()

    async def watch(self):
        while True:
            await ValueChange(self.dut.SER_IN)
            self.received.append((get_sim_time("ps"), str(self.dut.SER_IN.value)))

    def drive(self):
        if self.held_low:
            self.dut.SER_IN.value = Logic("0")
        elif self.flipped:
            self.dut.SER_IN.value = ~self.arrived
        else:
            self.dut.SER_IN.value = self.arrived

    # Samples a quarter period after each CLK edge
    async def run(self, count):
        for _ in range(count):
            await ValueChange(self.dut.CLK)
            await Timer(self.quarter, "ps")
            self.serial.append(level(self.dut.SER_OUT))
            self.error.append(level(self.dut.ERR))
            self.word_clock.append(level(self.dut.divider.Q))

    def register(self):
        return tuple(level(getattr(self.dut, f"lfsr_{index}").Q) for index in range(lfsr.LENGTH))

    async def hold_reset(self, words):
        """Raise RST and hold it for the given number of CLKW cycles."""
        self.dut.RST.value = 1
        first = len(self.serial)
        await self.run(4 * words)
        return first

    async def release_reset(self):
        """Release RST a quarter period after a CLK edge at which CLKW rose.

        Every release so falls at the same phase of CLKW, so that the latency
        found after the first holds after every later one. Returns the index
        of the first bit after the release.
        """
        for _ in range(RELEASE_LIMIT):
            if self.word_clock[-2:] == [0, 1]:
                break
            await self.run(1)
        assert self.word_clock[-2:] == [0, 1], \
            f"CLKW did not rise in {RELEASE_LIMIT} bits before RST was to fall: {show(self.word_clock[-8:])}"

        held = self.register()
        assert held == lfsr.ones(), f"LFSR held {show(reversed(held))} (lfsr[6:0]) when RST fell, not 1111111"
        self.dut.RST.value = 0
        return len(self.serial)


async def start(bench):
    """Hold RST_DIV for a few bits, then release it with RST held."""
    bench.dut.RST_DIV.value = 1
    bench.dut.RST.value = 1
    bench.dut.SER_IN.value = 0
    bench.start()
    await bench.run(RST_DIV_BITS)
    bench.dut.RST_DIV.value = 0


@cocotb.test()
async def link(dut):
    bench = Bench(dut, clock_period_ps())
    await start(bench)

    # 1. Word clock runs while RST is held
    first = len(bench.serial)
    await bench.run(4 * RST_WORDS)
    seen = bench.word_clock[first - 1:]
    rises = sum(1 for earlier, later in zip(seen, seen[1:]) if (earlier, later) == (0, 1))
    assert rises == RST_WORDS, \
        f"CLKW rose {rises} times in {2 * RST_WORDS} CLK cycles with RST held, not {RST_WORDS}: {show(seen)}"

    # 2. LFSR filled with ones when RST falls
    release = await bench.release_reset()
    release_time = get_sim_time("ps")

    # 3. Latency
    await bench.run(LATENCY_LIMIT - 1 + LATENCY_WINDOW)
    try:
        latency = lfsr.find_offset(bench.serial[release:], LATENCY_WINDOW, LATENCY_LIMIT)
    except lfsr.LfsrError as error:
        raise AssertionError(f"SER_OUT after RST fell: {error}") from None
    log.info("Latency from the release of RST to the first bit after the fill: %d bits", latency)

    # 4. SER_OUT against the model
    expected = lfsr.bits(lfsr.ones(), LATENCY_WINDOW + CHECKED_BITS)
    checked = release + latency + LATENCY_WINDOW + CHECKED_BITS
    await bench.run(checked - len(bench.serial))
    check_serial(bench.serial[release + latency:checked], expected, "After RST fell")

    # 5. ERR low after the release
    check_error_flag(bench.error[release:], 0, "After RST fell")

    # 6. One flipped bit sets ERR, which stays set
    ahead = random.Random(FLIP_SEED).randrange(FLIP_RANGE)
    await bench.run(ahead)
    flip = len(bench.serial)
    flip_time = get_sim_time("ps")
    bench.flipped = True
    bench.drive()
    await bench.run(1)
    bench.flipped = False
    bench.drive()
    check_error_flag(bench.error[release:flip], 0, "After RST fell and before the flip")
    await bench.run(DETECT_LIMIT + STICKY_BITS)
    after = bench.error[flip:]
    detected = first_other(after, 0)
    assert detected is not None and detected < DETECT_LIMIT, \
        f"ERR did not rise within {DETECT_LIMIT} bits of the flipped bit: {show(after[:DETECT_LIMIT])}"
    log.info("ERR rose %d bits after the flipped bit was sent", detected)
    check_error_flag(after[detected:detected + STICKY_BITS], 1, "After ERR rose on the flipped bit")

    # 7. RST clears ERR, which stays low after the release
    held = await bench.hold_reset(RST_AGAIN_WORDS)
    release = await bench.release_reset()
    check_error_flag(bench.error[held:release], 0, "After RST rose")
    checked = release + latency + LATENCY_WINDOW + CHECKED_BITS
    await bench.run(checked - len(bench.serial))
    check_error_flag(bench.error[release:], 0, "After RST fell again")
    check_serial(bench.serial[release + latency:checked], expected, "After RST fell again")

    # 8. SER_IN held low from before the release sets ERR. The history is then
    # all zeros, which satisfies the recurrence, so only the zero rule can fire.
    bench.held_low = True
    bench.drive()
    await bench.hold_reset(RST_AGAIN_WORDS)
    release = await bench.release_reset()
    await bench.run(DETECT_LIMIT)
    after = bench.error[release:]
    detected = first_other(after, 0)
    assert detected is not None, f"ERR stayed low for {DETECT_LIMIT} bits with SER_IN held low: {show(after)}"
    assert detected >= 4 * START_WORDS, \
        f"ERR rose {detected} bits after RST fell, inside the checker's start window of {START_WORDS} words"
    log.info("ERR rose %d bits after RST fell with SER_IN held low", detected)
    check_error_flag(after[detected:], 1, "After ERR rose with SER_IN held low")

    # 9. The bench's loop, between the first release and the flip
    sent = [(time + bench.quarter, value) for time, value in bench.sent
            if release_time <= time < flip_time - bench.quarter]
    received = [(time, value) for time, value in bench.received
                if release_time + bench.quarter <= time < flip_time]
    assert sent, f"SER_OUT did not change between {release_time} ps and {flip_time} ps"
    wrong = next((index for index, pair in enumerate(zip(sent, received)) if pair[0] != pair[1]),
                 min(len(sent), len(received)))
    assert received == sent, (f"SER_IN did not follow SER_OUT {bench.quarter} ps later: change {wrong} of SER_OUT "
                              f"is due at {sent[wrong:wrong + 1]}, SER_IN changed at {received[wrong:wrong + 1]} "
                              f"(time in ps, value)")


# The start window covers loop delays below one CLK period, because a longer
# loop moves the received bits by two positions, one more CLKW edge.

async def release_with_loop_delay(dut, eighths):
    period = clock_period_ps()
    bench = Bench(dut, period, period * eighths // 8)
    await start(bench)
    await bench.run(4 * RST_WORDS)
    release = await bench.release_reset()
    await bench.run(4 * START_WORDS + DETECT_LIMIT + CHECKED_BITS)
    return bench.error[release:]


@cocotb.test()
async def loop_delay_below_one_period(dut):
    after = await release_with_loop_delay(dut, 7)
    check_error_flag(after, 0, "With a loop delay of 7/8 of the CLK period, after RST fell")


@cocotb.test()
async def loop_delay_past_one_period(dut):
    after = await release_with_loop_delay(dut, 9)
    detected = first_other(after, 0)
    assert detected is not None and detected < 4 * START_WORDS + DETECT_LIMIT, \
        f"With a loop delay of 9/8 of the CLK period, ERR stayed low after RST fell: {show(after)}"
    log.info("With a loop delay of 9/8 of the CLK period, ERR rose %d bits after RST fell", detected)
