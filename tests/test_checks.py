import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import checks  # noqa: E402


def term(p=50.0, n=50.0, top=0, bottom=0):
    return {"term_ohm_p": p, "term_ohm_n": n, "term_pinned_top": top, "term_pinned_bottom": bottom}


# TERMINATION
def test_termination_inside_passes():
    assert checks.judge_termination(term(46.6, 53.4)) == [46.6, 53.4]


@pytest.mark.parametrize("sides", [(46.4, 50.0), (50.0, 46.4), (53.6, 50.0), (50.0, 53.6), (25.0, 25.0)])
def test_either_side_outside_fails(sides):
    with pytest.raises(checks.CheckError):
        checks.judge_termination(term(*sides))


@pytest.mark.parametrize("flags", [{"top": 1}, {"bottom": 1}])
def test_a_flag_fails_even_inside(flags):
    with pytest.raises(checks.CheckError, match="flagged"):
        checks.judge_termination(term(**flags))


@pytest.mark.parametrize("broken", [{"term_ohm_p": None}, {"term_ohm_n": float("nan")}, {"term_pinned_top": None}])
def test_missing_termination_figures_fail(broken):
    figures = term()
    figures.update(broken)
    with pytest.raises(checks.CheckError):
        checks.judge_termination(figures)


# ALLPASS RANGE
def first_order(f, pole_hz):
    s = 2j * np.pi * f
    wp = 2 * np.pi * pole_hz
    return (wp - s) / (wp + s)


def responses(low_pole, high_pole):
    f = np.logspace(np.log10(5e6), 10, 151)
    return {(4, 0): (f, first_order(f, high_pole)), (4, 31): (f, first_order(f, low_pole))}


def delay(pole_hz, f=50e6):
    wp, w = 2 * np.pi * pole_hz, 2 * np.pi * f
    return 2 * wp / (wp ** 2 + w ** 2)


def test_delay_ratio_of_a_known_pair():
    # a first-order allpass delays by 2 wp / (wp^2 + w^2), read at the bottom of the band
    assert checks.delay_ratio(responses(0.3e9, 0.6e9)) == pytest.approx(delay(0.3e9) / delay(0.6e9), rel=0.01)


def test_delay_ratio_is_code_31_over_code_0():
    assert checks.delay_ratio(responses(0.6e9, 0.3e9)) == pytest.approx(delay(0.6e9) / delay(0.3e9), rel=0.01)


def test_allpass_range_limit():
    assert checks.judge_allpass(1.71) == 1.71
    with pytest.raises(checks.CheckError, match="range too small"):
        checks.judge_allpass(1.69)
    with pytest.raises(checks.CheckError):
        checks.judge_allpass(float("nan"))


def test_missing_code_fails():
    data = responses(0.3e9, 0.6e9)
    del data[(4, 31)]
    with pytest.raises(checks.CheckError, match="missing"):
        checks.delay_ratio(data)


# HEADER
def test_header_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(checks.CheckError, match="PDK_ROOT"):
        checks.typical_header(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(checks.CheckError, match="missing"):
        checks.typical_header(tmp_path)
