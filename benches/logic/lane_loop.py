"""Closes the logic's loops around the bit-by-bit lane model inside a cocotb test."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

PERIOD_NS = 5.0
TICK_US = 0.01

# codes bus of tb_logic, least significant field first
FIELDS = [("t", 5), ("ap", 5), ("gm", 3), ("tap1", 6), ("tap2", 6), ("tap3", 6), ("dlev", 6),
          ("ofse", 6), ("ofso", 6), ("phase", 6), ("short", 1), ("short_ap", 1)]
CODE_BITS = sum(width for _, width in FIELDS)
CAL_CLK_BIT = CODE_BITS

STEPS = {1: "settle", 2: "termination", 3: "offset_summer", 4: "offset_allpass", 5: "acquire",
         6: "adapt", 7: "phase", 8: "taps", 9: "freeze", 10: "done", 11: "halt"}
FLAG_NAMES = ["term_top", "term_bottom", "ap_end", "no_signal"]
# a code that jumps from one end of its range to the other has wrapped
WRAPPED = {"ap": 31, "tap1": 63, "tap2": 63, "tap3": 63, "dlev": 63}

REG_STATUS = 0x01
REG_FLAGS = 0x02
REG_PHASE = 0x07
REG_TRAIN_TIME = 0x08
REG_CHECK_STATUS = 0x09
REG_CHECK_ERRORS = 0x0A
REG_CHECK_BITS_LOW = 0x0B
REG_CHECK_BITS_HIGH = 0x0C


def decode_codes(value):
    codes = {}
    for name, width in FIELDS:
        codes[name] = value & ((1 << width) - 1)
        value >>= width
    return codes


def decode_status(value):
    return {"flags": value & 0xF, "fail_step": (value >> 4) & 0xF, "step": (value >> 8) & 0xF,
            "done": (value >> 12) & 1}


def flag_names(flags):
    return [name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1]


def hold_in_reset(dut):
    """Reset asserted and every other input at a known value."""
    dut.rst_n.value = 0
    dut.lane.value = 0
    dut.cal_out.value = 0
    dut.reg_addr.value = 0
    dut.reg_write.value = 0
    dut.reg_wdata.value = 0


async def reset(dut, cycles=4):
    hold_in_reset(dut)
    cocotb.start_soon(Clock(dut.clk200, PERIOD_NS, unit="ns").start())
    await ClockCycles(dut.clk200, cycles)
    await FallingEdge(dut.clk200)
    dut.rst_n.value = 1


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(1, unit="ns")
    return int(dut.reg_rdata.value)


async def write_register(dut, address, data):
    await FallingEdge(dut.clk200)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_write.value = 1
    await FallingEdge(dut.clk200)
    dut.reg_write.value = 0


class LaneLoop:
    """One lane model driven by the codes that the logic requests, a word a clk200 cycle."""

    def __init__(self, dut, lane, rext_ohm):
        self.dut = dut
        self.lane = lane
        self.rext_ohm = rext_ohm
        self.cycles = 0
        self.last_codes = None
        self.cal_clk = 0
        self.codes = {}
        self.trace = []
        self.steps = []
        self.wraps = {name: 0 for name in WRAPPED}

    async def cycle(self):
        await FallingEdge(self.dut.clk200)
        value = self.dut.codes.value.to_unsigned()
        cal_clk = value >> CAL_CLK_BIT & 1
        codes = value & ((1 << CODE_BITS) - 1)
        if codes != self.last_codes:
            self.last_codes = codes
            previous = self.codes
            self.codes = decode_codes(codes)
            for name, span in WRAPPED.items():
                if previous and abs(self.codes[name] - previous[name]) == span:
                    self.wraps[name] += 1
            self.lane.set_codes(**self.codes)
        if cal_clk and not self.cal_clk:
            self.dut.cal_out.value = int(self.lane.comparator(self.rext_ohm))
        self.cal_clk = cal_clk
        word, err = self.lane.next_word()
        self.dut.lane.value = (int(err) << 8) | int(word)
        self.cycles += 1

    def time_us(self):
        return self.cycles * PERIOD_NS * 1e-3

    async def train(self, limit_us, trace_every=50):
        """Runs from reset release until the logic reports done, or limit_us."""
        status = decode_status(0)
        while self.time_us() < limit_us:
            await self.cycle()
            if self.cycles % 10 == 0:
                status = decode_status(self.dut.status.value.to_unsigned())
                if not self.steps or self.steps[-1][1] != status["step"]:
                    self.steps.append((round(self.time_us(), 3), status["step"]))
                if self.cycles % trace_every == 0:
                    self.trace.append({"time_us": round(self.time_us(), 3), **self.codes})
                if status["done"]:
                    break
        self.trace.append({"time_us": round(self.time_us(), 3), **self.codes})
        return await self.report(status)

    async def report(self, status):
        train_ticks = await read_register(self.dut, REG_TRAIN_TIME)
        codes = dict(self.codes)
        return {
            "codes": codes,
            "done": bool(status["done"]),
            "step": STEPS.get(status["step"], str(status["step"])),
            "status": "none" if status["fail_step"] == 0 else STEPS.get(status["fail_step"], "unknown"),
            "flags": flag_names(status["flags"]),
            "train_us": round(train_ticks * TICK_US, 2),
            "wraps": dict(self.wraps),
            "sim_us": round(self.time_us(), 3),
            "steps": [{"time_us": t, "step": STEPS.get(s, str(s))} for t, s in self.steps],
            "trace": self.trace,
        }

    async def check_prbs7(self, lane, words):
        """Runs the trained codes on a PRBS7 lane and returns the checker's figures."""
        self.lane = lane
        self.lane.set_codes(**self.codes)
        await write_register(self.dut, 0x00, 0x0002)
        for _ in range(words):
            await self.cycle()
        locked = await read_register(self.dut, REG_CHECK_STATUS) & 1
        errors = await read_register(self.dut, REG_CHECK_ERRORS)
        bits = (await read_register(self.dut, REG_CHECK_BITS_HIGH) << 16) | \
            await read_register(self.dut, REG_CHECK_BITS_LOW)
        return {"locked": bool(locked), "errors": errors, "bits": bits}
