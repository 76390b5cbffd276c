import random
import re
import subprocess
from pathlib import Path

import pytest

from filpass import termination
from filpass.termination import CalibrationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.2


def rtl_search(tmp_path, bits):
    """term_cal in Icarus, answering strobe k with bits[k]: the codes it strobes, its final code and flags."""
    image = tmp_path / "tb_term_cal.vvp"
    sources = [str(ROOT / "rtl" / "term_cal.sv"), str(CASES / "tb_term_cal.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "tb_term_cal", "-o", str(image), *sources], check=True)
    vector = "".join(str(bit) for bit in reversed(bits))
    run = subprocess.run(["vvp", "-n", str(image), f"+decisions={vector}"], check=True, capture_output=True,
                         text=True)
    found = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.MULTILINE))
    codes = [int(found[f"strobe_{index}"]) for index in range(int(found["strobes"]))]
    return codes, int(found["term"]), int(found["pinned_top"]), int(found["pinned_bottom"])


def python_search(bits):
    answers = iter(bits)
    result = termination.search(lambda code: [next(answers) for _ in range(termination.STROBES)])
    codes = [code for code, strobes in result["trials"] for _ in strobes]
    return codes, result["code"], int(result["pinned_top"]), int(result["pinned_bottom"])


def sequences():
    rng = random.Random(7)
    fixed = [[1] * 18, [0] * 18, [1, 0] * 9, [0, 1, 1] * 6, [1, 1, 0] * 6, [1, 0, 0] * 6]
    return fixed + [[rng.randint(0, 1) for _ in range(18)] for _ in range(6)]


@pytest.mark.parametrize("bits", sequences())
def test_search_transcription_matches_rtl(tmp_path, bits):
    assert python_search(bits) == rtl_search(tmp_path, bits)


def threshold_search(switch_code):
    """A replica above rext/10 below switch_code, as a falling resistance per code gives."""
    return termination.search(lambda code: [int(code < switch_code)] * 3)


def test_search_ends_on_the_last_code_above_the_reference():
    assert threshold_search(14)["code"] == 13
    assert threshold_search(1)["code"] == 0
    assert threshold_search(31)["code"] == 30


def test_search_flags_a_reference_outside_the_range():
    top = threshold_search(40)
    assert (top["code"], top["pinned_top"], top["pinned_bottom"]) == (16, True, False)
    bottom = threshold_search(0)
    assert (bottom["code"], bottom["pinned_top"], bottom["pinned_bottom"]) == (16, False, True)


def test_majority_needs_two_of_three():
    assert termination.decision((1, 0, 1)) and not termination.decision((0, 0, 1))
    with pytest.raises(CalibrationError):
        termination.decision((1, 1))
    with pytest.raises(CalibrationError):
        termination.decision((1, 2, 0))


def deck_output(switch_code, final=None, pinned=None, swap=None, level=None):
    """term_cal.sp lines for a replica that crosses rext/10 at switch_code."""
    result = threshold_search(switch_code)
    lines = []
    for step, (code, strobes) in zip(termination.STEPS, result["trials"]):
        if swap and step == swap:
            code ^= 1
        levels = [level if level is not None else SUPPLY * bit + 3e-6 for bit in strobes]
        lines.append(f"cal_step_{step} = {code} " + " ".join(f"{value:g}" for value in levels))
    flags = pinned or (int(result["pinned_top"]), int(result["pinned_bottom"]))
    lines.append(f"cal_pinned = {flags[0]} {flags[1]}")
    lines.append(f"cal_final = {result['code'] if final is None else final}")
    return "\n".join(lines)


def test_read_search_known_answer():
    assert termination.read_search(deck_output(14), SUPPLY)["code"] == 13
    assert termination.read_search(deck_output(6), SUPPLY)["code"] == 5


def test_read_search_out_of_range():
    result = termination.read_search(deck_output(40), SUPPLY)
    assert result["pinned_top"] and not result["pinned_bottom"] and result["code"] == 16


def test_read_search_rejects_a_deck_that_left_the_logic_order():
    with pytest.raises(CalibrationError, match="tried code"):
        termination.read_search(deck_output(14, swap=2), SUPPLY)
    with pytest.raises(CalibrationError, match="ended at code"):
        termination.read_search(deck_output(14, final=14), SUPPLY)
    with pytest.raises(CalibrationError, match="ended at code"):
        termination.read_search(deck_output(14, pinned=(1, 0)), SUPPLY)


def test_read_search_rejects_missing_garbled_and_undecided_output():
    text = deck_output(14)
    with pytest.raises(CalibrationError, match="incomplete"):
        termination.read_search("\n".join(line for line in text.splitlines() if "step_3" not in line), SUPPLY)
    with pytest.raises(CalibrationError, match="incomplete"):
        termination.read_search("", SUPPLY)
    with pytest.raises(CalibrationError, match="garbled"):
        termination.read_search(text.replace("cal_step_4 = ", "cal_step_4 = x"), SUPPLY)
    with pytest.raises(CalibrationError, match="garbled"):
        termination.read_search(text + "\ncal_step_5 = 16 1.2", SUPPLY)
    with pytest.raises(CalibrationError, match="no decision"):
        termination.read_search(deck_output(14, level=0.6), SUPPLY)
    with pytest.raises(CalibrationError, match="twice"):
        termination.read_search(text + "\n" + text.splitlines()[0], SUPPLY)


TRIM = "term_ohm_p = 50.7\nterm_ohm_n = 51.2\nterm_range_bottom_ohm = 56.6\nterm_range_top_ohm = 34.2\n"


def test_read_trim_known_answer():
    figures = termination.read_trim(TRIM)
    assert figures["term_ohm_p"] == pytest.approx(50.7) and figures["term_ohm_n"] == pytest.approx(51.2)
    assert figures["term_range_bottom_ohm"] == pytest.approx(56.6)


def test_read_trim_rejects_missing_garbled_and_impossible_figures():
    with pytest.raises(CalibrationError, match="missing"):
        termination.read_trim(TRIM.replace("term_ohm_n", "term_ohm_x"))
    with pytest.raises(CalibrationError, match="garbled"):
        termination.read_trim(TRIM.replace("51.2", "5l.2"))
    with pytest.raises(CalibrationError, match="out of range"):
        termination.read_trim(TRIM.replace("51.2", "-51.2"))
    with pytest.raises(CalibrationError, match="out of range"):
        termination.read_trim(TRIM.replace("50.7", "nan"))


def test_read_power_known_answer_and_failures():
    assert termination.read_power("term_replica_power_mw = 0.62\n") == pytest.approx(0.62)
    with pytest.raises(CalibrationError, match="figures missing from term_cal.sp"):
        termination.read_power("term_ohm_p = 50\n")
    with pytest.raises(CalibrationError, match="garbled"):
        termination.read_power("term_replica_power_mw = 0.6x\n")
    with pytest.raises(CalibrationError, match="out of range"):
        termination.read_power("term_replica_power_mw = -0.62\n")


def test_term_values_put_bit_0_first():
    from filpass.frontend import MeasurementError, term_values
    assert term_values(16)["TERM_BITS"] == "lo lo lo lo hi"
    six = term_values(6)
    assert six["TERM_BITS"] == "lo hi hi lo lo"
    assert (six["T0"], six["T1"], six["T2"], six["T4"]) == ("0", "{vdd}", "{vdd}", "0")
    with pytest.raises(MeasurementError):
        term_values(32)
    with pytest.raises(MeasurementError):
        term_values(-1)


def test_read_vtt_known_answer_and_failures():
    assert termination.read_vtt("term_vtt = 0.366\n", 1.2) == pytest.approx(0.366)
    with pytest.raises(CalibrationError, match="figures missing from term_vtt.sp"):
        termination.read_vtt("term_ohm_p = 50\n", 1.2)
    with pytest.raises(CalibrationError, match="garbled"):
        termination.read_vtt("term_vtt = 0.3.6\n", 1.2)
    for level in ("0.65", "-0.3", "nan"):
        with pytest.raises(CalibrationError, match="out of range"):
            termination.read_vtt(f"term_vtt = {level}\n", 1.2)


def test_vtt_values_bracket_the_level():
    values = termination.vtt_values(0.241)
    assert values["VTT"] == "0.2410"
    assert (values["VTT_BELOW"], values["VTT_ABOVE"]) == ("0.2310", "0.2510")
    assert (values["VTT_LOW"], values["VTT_HIGH"]) == ("0.1910", "0.2910")


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 
.temp 27
.param vdd=1.2
"""


def test_sample_header_draws_mismatch_with_the_seed(tmp_path):
    header = tmp_path / "tt.header.spice"
    header.write_text(HEADER)
    text = termination.sample_header(header, tmp_path / "runs", 13).read_text()
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert text.count("mos_tt_mismatch") == 2 and "dio_tt_mismatch" not in text and "dio_tt" in text
    assert re.search(r"^\.option seed=13\s*$", text, re.M) and "seed=1 " not in text
    assert ".temp 27" in text and ".param vdd=1.2" in text


def test_sample_header_rejects_headers_it_can_not_move(tmp_path):
    header = tmp_path / "tt.header.spice"
    cases = [HEADER.replace(".option seed=1 \n", ""), HEADER.replace("res_typ\n", "res_typ_mismatch\n"),
             "\n".join(line for line in HEADER.splitlines() if "cornerCAP" not in line),
             HEADER + ".option seed=2\n"]
    for text in cases:
        header.write_text(text)
        with pytest.raises(CalibrationError):
            termination.sample_header(header, tmp_path, 13)
    header.write_text(HEADER)
    with pytest.raises(CalibrationError):
        termination.sample_header(header, tmp_path, 0)
    with pytest.raises(FileNotFoundError):
        termination.sample_header(tmp_path / "missing.spice", tmp_path, 13)


def sample(p, n, flags=(0, 0)):
    return {"term_ohm_p": p, "term_ohm_n": n, "term_pinned_top": flags[0], "term_pinned_bottom": flags[1]}


def test_spread_known_answer():
    found = {11: sample(49.0, 49.5), 12: sample(51.0, 52.5), 13: sample(53.0, 51.0)}
    figures = termination.spread(found)
    assert figures["term_ohm_p_mean"] == pytest.approx(51.0)
    assert figures["term_ohm_p_sigma"] == pytest.approx(2.0)
    assert figures["term_ohm_n_sigma"] == pytest.approx(1.5)
    assert (figures["term_ohm_n_min"], figures["term_ohm_n_max"]) == (49.5, 52.5)
    assert (figures["term_samples"], figures["term_samples_failed"], figures["term_samples_flagged"]) == (3, 0, 0)


def test_spread_counts_samples_outside_and_flagged_in_either_order():
    low_first = {11: sample(46.0, 47.0), 12: sample(50.0, 54.0), 13: sample(48.0, 48.0, flags=(0, 1))}
    high_first = dict(reversed(list(low_first.items())))
    for found in (low_first, high_first):
        figures = termination.spread(found)
        assert (figures["term_ohm_p_min"], figures["term_ohm_p_max"]) == (46.0, 50.0)
        assert (figures["term_ohm_n_min"], figures["term_ohm_n_max"]) == (47.0, 54.0)
        assert figures["term_samples_failed"] == 3 and figures["term_samples_flagged"] == 1
    assert termination.spread({1: sample(46.5, 53.5), 2: sample(53.5, 46.5)})["term_samples_failed"] == 0


def test_spread_rejects_missing_and_short_input():
    with pytest.raises(CalibrationError, match="two or more"):
        termination.spread({11: sample(50.0, 50.0)})
    with pytest.raises(CalibrationError, match="term_ohm_n"):
        termination.spread({11: sample(50.0, 50.0), 12: {"term_ohm_p": 50.0}})
    with pytest.raises(CalibrationError, match="not finite"):
        termination.spread({11: sample(50.0, 50.0), 12: sample(float("nan"), 50.0)})
    with pytest.raises(CalibrationError, match="flags"):
        termination.spread({11: sample(50.0, 50.0), 12: sample(50.0, 50.0, flags=(0, None))})


def test_seed_range_forms_and_failures():
    import argparse
    assert termination.seed_range("11-14") == [11, 12, 13, 14]
    assert termination.seed_range("3,7") == [3, 7]
    for text in ("", "0-3", "a-b", "5-2", "1,x"):
        with pytest.raises(argparse.ArgumentTypeError):
            termination.seed_range(text)
