"""Logic bench cases: reset test and training around the bit-by-bit lane model."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from lane_loop import PERIOD_NS, LaneLoop, hold_in_reset, reset

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")


def record(case, **fields):
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps({"case": case, **fields}) + "\n")


def unknown_mask(signal):
    text = str(signal.value).lower()
    return sum(1 << position for position, character in enumerate(reversed(text)) if character not in "01")


OUTPUTS = ["codes", "status", "reg_rdata", "word16", "word16_valid", "prbs16"]


@cocotb.test()
async def reset_outputs(dut):
    """Every output of filpass_logic is known during reset and after its release."""
    masks = {name: 0 for name in OUTPUTS}

    def sample():
        for name in OUTPUTS:
            masks[name] |= unknown_mask(getattr(dut, name))

    hold_in_reset(dut)
    await Timer(1, unit="ns")
    sample()
    cocotb.start_soon(Clock(dut.clk200, PERIOD_NS, unit="ns").start())
    await ClockCycles(dut.clk200, 3)
    sample()
    await FallingEdge(dut.clk200)
    dut.rst_n.value = 1
    for cycle in range(300):
        dut.reg_addr.value = cycle % 32
        await FallingEdge(dut.clk200)
        sample()
    counts = {name: bin(mask).count("1") for name, mask in masks.items()}
    record("reset", unknown_outputs=sum(counts.values()), per_output=counts)


# TRAINING CASES
REXT_NOMINAL = 500.0
CASES = {
    "normal": {},
    "rext_high": {"rext_ohm": 800.0},
    "rext_low": {"rext_ohm": 300.0},
    "no_signal": {"lane": {"pattern": None}},
    "precursor": {"lane": {"precursor_mv": -10.0}},
    "precursor_high": {"lane": {"precursor_mv": -40.0}},
    "precursor_plus": {"lane": {"precursor_mv": 10.0}},
    "prbs7": {"lane": {"pattern": "prbs7"}},
    "comparator_stuck_0": {"lane": {"comparator_stuck": 0}},
    "comparator_stuck_1": {"lane": {"comparator_stuck": 1}},
}
PRBS7_CASES = {"normal", "precursor", "precursor_high", "precursor_plus", "prbs7"}
LIMIT_US = 110.0
PRBS7_WORDS = 600


def corner_model():
    from model import corner
    path = os.environ.get("LOGIC_CORNER")
    return corner.load(path) if path else corner.nominal()


async def train_case(dut, name, seed=1):
    from model.bitwise import LaneModel
    setup = CASES[name]
    corner = corner_model()
    lane = LaneModel(corner, seed=seed, **setup.get("lane", {}))
    await reset(dut)
    loop = LaneLoop(dut, lane, setup.get("rext_ohm", REXT_NOMINAL))
    result = await loop.train(LIMIT_US)
    if name in PRBS7_CASES and result["step"] == "done":
        result["model"] = model_figures(corner, result["codes"], setup.get("lane", {}))
        checker = LaneModel(corner, seed=seed + 100, **{**setup.get("lane", {}), "pattern": "prbs7"})
        result["prbs7"] = await loop.check_prbs7(checker, PRBS7_WORDS)
    record(name, **result)


def model_figures(corner, codes, lane):
    """The model's pulse at the trained codes against what the loops found."""
    import reference
    band, code, phase = codes["gm"], codes["ap"], codes["phase"]
    taps = reference.effective_taps(corner, band, code, phase, pattern=lane.get("pattern", "prbs15"),
                                    precursor_mv=lane.get("precursor_mv", 0.0))
    # no h(-1) null at the trained codes is a failed check, not a crash of the training run
    try:
        distance = round(reference.null_distance(corner, band, code, phase), 3)
    except ValueError:
        distance = None
    return {
        "null_distance": distance,
        "h": {str(k): round(value, 2) for k, value in sorted(taps.items())},
        "trained": {"0": round(corner.dlev_mv(codes["dlev"]), 2),
                    **{str(k): round(codes[f"tap{k}"] * corner.tap_lsb_mv[k - 1], 2) for k in (1, 2, 3)}},
        "lsb": {"0": corner.dlev_lsb_mv, **{str(k): corner.tap_lsb_mv[k - 1] for k in (1, 2, 3)}},
    }


def make_case(name):
    async def case(dut):
        await train_case(dut, name)
    case.__name__ = name
    case.__qualname__ = name
    case.__doc__ = f"training case {name}"
    return cocotb.test()(case)


for _name in CASES:
    globals()[_name] = make_case(_name)


@cocotb.test()
async def harness(dut):
    """Normal training on the corner in LOGIC_CORNER, for benches/logic/train.py."""
    await train_case(dut, "normal", seed=int(os.environ.get("LOGIC_SEED", "1")))
