import os
from pathlib import Path

import pytest

from filpass import spice
from filpass.frontend import CIN_NAMES, TERM_NAMES, MeasurementError, measure_frontend, pick

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
STANDIN_FF = 30.0   # input of the fixture's allpass


def header(folder):
    path = folder / "header.spice"
    path.write_text(f".lib {PDK / 'cornerCAP.lib'} cap_typ\n.temp 27\n.param vdd=1.2\n")
    return path


def side_netlist(side, pad, cap_ff, fixed, unit, head, tail):
    """One side of an ideal termination: fixed leg, binary legs of unit/2^k, bit-4 leg split at leg<side>4."""
    lines = [f"cside{side} {pad} vss {cap_ff}f", f"rfix{side} {pad} vtt {fixed}"]
    for k in range(4):
        lines += [f"rleg{side}{k} {pad} mid{side}{k} {unit / 2**k}", f"s{side}{k} mid{side}{k} vtt t{k} vss ideal"]
    lines += [f"rhead{side} {pad} leg{side}4 {head}", f"rtail{side} leg{side}4 mid{side}4 {tail}",
              f"s{side}4 mid{side}4 vtt t4 vss ideal"]
    return lines


def fixture(folder, pad_ff, p, n, broken=False):
    """Leaf netlist of plain elements with a known answer, in place of circuits/."""
    lines = [".subckt pad_esd pad vdd vss", f"cpad pad vss {pad_ff}f", ".ends pad_esd"]
    # first in the cells, so the circuits/ allpass_core that follows is ignored as a redefinition; vtt is
    # held at AC so that unequal sides do not move it
    lines += [".subckt allpass_core inp inn outp outn vtt ap0 ap1 ap2 ap3 ap4 gm0 gm1 gm2 short_ap vdd vss",
              f"cinp inp vss {STANDIN_FF}f", f"cinn inn vss {STANDIN_FF}f",
              "rup vdd vtt 2k", "rdown vtt vss 1k", "cvtt vtt vss 1u", "routp outp vss 1k", "routn outn vss 1k",
              ".ends allpass_core"]
    if not broken:
        lines += [".subckt termination inp inn vtt t0 t1 t2 t3 t4 vdd vss",
                  ".model ideal sw vt=0.6 vh=0.05 ron=1e-6 roff=1e15"]
        lines += side_netlist("p", "inp", **p) + side_netlist("n", "inn", **n)
        lines += [".ends termination"]
    path = folder / "fixture.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def resistance(code, fixed, unit, head, tail, **_):
    conductance = 1 / fixed + sum(((code >> k) & 1) * 2**k / unit for k in range(4))
    conductance += ((code >> 4) & 1) / (head + tail)
    return 1 / conductance


def expected(side):
    values = [resistance(code, **side) for code in range(32)]
    step = max(abs(values[k + 1] / values[k] - 1) for k in range(31)) * 100
    share = 100 * side["tail"] / (side["head"] + side["tail"])
    return values, step, share


SIDE_A = dict(cap_ff=10.0, fixed=60.0, unit=4000.0, head=100.0, tail=150.0)
SIDE_B = dict(cap_ff=40.0, fixed=70.0, unit=3000.0, head=150.0, tail=50.0)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frontend_known")
    netlist = fixture(folder, 100.0, SIDE_A, SIDE_A)
    return measure_frontend(folder, header(folder), netlist)


# KNOWN ANSWERS

def test_capacitance_of_a_plain_capacitor(known):
    assert known["c_in_p_ff"] == pytest.approx(100.0 + 10.0 + STANDIN_FF, rel=0.01)
    assert known["c_in_n_ff"] == pytest.approx(100.0 + 10.0 + STANDIN_FF, rel=0.01)
    assert known["c_in_ff"] == pytest.approx(140.0, rel=0.01)


def test_resistance_of_known_resistors(known):
    values, step, share = expected(SIDE_A)
    assert known["term_code16_ohm"] == pytest.approx(values[16], rel=1e-3)
    assert known["term_max_ohm"] == pytest.approx(values[0], rel=1e-3)
    assert known["term_min_ohm"] == pytest.approx(values[31], rel=1e-3)
    assert known["term_step_pct"] == pytest.approx(step, rel=1e-3)
    assert known["term_switch_share_pct"] == pytest.approx(share, rel=1e-3)


def test_plain_elements_draw_no_power(known):
    assert known["pad_power_mw"] == pytest.approx(0.0, abs=1e-9)


# WORST OF THE TWO SIDES

@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_side_is_picked_in_either_order(tmp_path, order):
    p, n = (SIDE_A, SIDE_B) if order == "ab" else (SIDE_B, SIDE_A)
    figures = measure_frontend(tmp_path, header(tmp_path), fixture(tmp_path, 100.0, p, n))

    assert figures["c_in_p_ff"] == pytest.approx(100.0 + p["cap_ff"] + STANDIN_FF, rel=0.01)
    assert figures["c_in_n_ff"] == pytest.approx(100.0 + n["cap_ff"] + STANDIN_FF, rel=0.01)
    assert figures["c_in_ff"] == pytest.approx(100.0 + 40.0 + STANDIN_FF, rel=0.01)

    (values_a, step_a, share_a), (values_b, step_b, share_b) = expected(SIDE_A), expected(SIDE_B)
    farther = max(values_a[16], values_b[16], key=lambda value: abs(value - 50))
    assert figures["term_code16_ohm"] == pytest.approx(farther, rel=1e-3)
    assert figures["term_min_ohm"] == pytest.approx(min(values_a + values_b), rel=1e-3)
    assert figures["term_max_ohm"] == pytest.approx(max(values_a + values_b), rel=1e-3)
    assert figures["term_step_pct"] == pytest.approx(max(step_a, step_b), rel=1e-3)
    assert figures["term_switch_share_pct"] == pytest.approx(max(share_a, share_b), rel=1e-3)


# BAD INPUT

GOOD_CIN = "c_in_ff = 170\nc_in_p_ff = 140\nc_in_n_ff = 170\npad_power_mw = 1e-7\n"


def test_complete_output_is_read():
    assert pick(GOOD_CIN, CIN_NAMES)["c_in_n_ff"] == 170.0


@pytest.mark.parametrize("text", [
    "",
    GOOD_CIN.replace("c_in_n_ff = 170", "c_in_n_ff = nan"),
    GOOD_CIN.replace("c_in_n_ff = 170", "c_in_n_ff = 1.7e+0x2"),
    GOOD_CIN.replace("c_in_p_ff = 140", "c_in_p_ff = -140"),
    GOOD_CIN.splitlines()[0],
    "Error: no such vector c_in_ff\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(MeasurementError):
        pick(text, CIN_NAMES)


def test_missing_termination_figures_raise():
    with pytest.raises(MeasurementError):
        pick("term_code16_ohm = 50\nterm_min_ohm = 42\n", TERM_NAMES)


def test_missing_cell_fails_the_run(tmp_path):
    netlist = fixture(tmp_path, 100.0, SIDE_A, SIDE_A, broken=True)
    with pytest.raises(spice.SimulationError):
        measure_frontend(tmp_path, header(tmp_path), netlist)


def test_pad_common_mode_is_read_and_checked():
    from filpass.frontend import pad_vtt
    assert pad_vtt("pad_power_mw = 0\npad_vtt = 0.366\n") == pytest.approx(0.366)
    for text in ("pad_power_mw = 0\n", "pad_vtt = 1.3\n", "pad_vtt = -0.1\n", "pad_vtt = 0.3x\n"):
        with pytest.raises(MeasurementError):
            pad_vtt(text)
