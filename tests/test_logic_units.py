import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def simulate(tmp_path, bench, top, modules, *plusargs):
    image = tmp_path / f"{top}.vvp"
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in modules] + [str(CASES / bench)]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *sources], check=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], check=True, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    assert figures, run.stdout
    return {name: int(value) for name, value in figures.items()}


def test_lms_counters_saturate_at_their_own_range(tmp_path):
    figures = simulate(tmp_path, "tb_lms_engine.sv", "tb_lms_engine", ["lms_engine"])
    assert figures["steps_to_first"] == 8
    assert figures["top_ap"] == 31 and figures["top_tap"] == 63
    assert figures["frozen_moves"] == 0
    assert figures["bottom_ap"] == 0 and figures["end_tap"] == 0
    assert figures["wraps"] == 0


def test_circular_code_wraps_both_ways_and_slow_code_keeps_its_gap(tmp_path):
    figures = simulate(tmp_path, "tb_lms_engine.sv", "tb_lms_engine", ["lms_engine"])
    # 101 steps up from 0 pass 63 once (to 37), and 100 steps down from there pass 0 once
    assert figures["phase_up_wraps"] == 1 and figures["phase_down_wraps"] == 1
    # one step in 65 cycles at most, so 6 up and 6 down over the 808 cycles that move it
    assert 64 <= figures["slow_gap"] <= 66
    assert 10 <= figures["slow_steps"] <= 14


@pytest.mark.parametrize("target, code", [(20, 19), (5, 4), (12, 11)])
def test_termination_search_finds_the_switch_point(tmp_path, target, code):
    figures = simulate(tmp_path, "tb_term_cal.sv", "tb_term_cal", ["term_cal"], f"+target={target}")
    assert figures["term"] == code
    assert figures["pinned_top"] == 0 and figures["pinned_bottom"] == 0
    assert figures["time_ns"] < 2000


@pytest.mark.parametrize("target, top, bottom", [(40, 1, 0), (-1, 0, 1)])
def test_termination_out_of_range_flags_and_nominal_code(tmp_path, target, top, bottom):
    figures = simulate(tmp_path, "tb_term_cal.sv", "tb_term_cal", ["term_cal"], f"+target={target}")
    assert (figures["pinned_top"], figures["pinned_bottom"]) == (top, bottom)
    assert figures["term"] == 16
