import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import check_words  # noqa: E402
import lane_loop  # noqa: E402
import plot_training  # noqa: E402
import run  # noqa: E402
from filpass.prbs import prbs7  # noqa: E402


def prbs7_words(count, seed=0b1010011):
    bits = prbs7(8 * count, seed=seed)
    return [int(sum(int(b) << i for i, b in enumerate(bits[8 * k:8 * k + 8]))) for k in range(count)]


def write_words(path, words):
    path.write_text("".join(f"{word}\n" for word in words))
    return path


# WORDS THROUGH THE RTL CHECKER
def test_clean_prbs7_words_have_no_errors(tmp_path):
    figures = check_words.run_checker(prbs7_words(60), tmp_path)
    assert figures["checker_locked"] == 1
    assert figures["checker_errors"] == 0
    # two clean words to lock, the rest compared
    assert 400 <= figures["checker_bits"] <= 480


@pytest.mark.parametrize("flips", [[(20, 0x01), (45, 0x80), (50, 0x10)], [(50, 0x10), (45, 0x80), (20, 0x01)],
                                   [(25, 0x42)]])
def test_flipped_bits_are_counted_once(tmp_path, flips):
    words = prbs7_words(60)
    expected = 0
    for index, mask in flips:
        words[index] ^= mask
        expected += bin(mask).count("1")
    figures = check_words.run_checker(words, tmp_path)
    assert figures["checker_errors"] == expected


def test_reversed_word_order_never_locks(tmp_path):
    figures = check_words.run_checker(prbs7_words(60)[::-1], tmp_path)
    assert figures["checker_locked"] == 0 and figures["checker_bits"] == 0


def test_bit_order_swapped_in_each_word_never_locks(tmp_path):
    words = [int(f"{word:08b}"[::-1], 2) for word in prbs7_words(60)]
    figures = check_words.run_checker(words, tmp_path)
    assert figures["checker_locked"] == 0 and figures["checker_bits"] == 0


@pytest.mark.parametrize("text", ["12\nabc\n", "12\n256\n", "", "\n\n", "-1\n"])
def test_garbled_words_file_fails(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        check_words.read_words(path)


def test_missing_words_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_words.main([str(tmp_path / "none.txt"), "--dir", str(tmp_path)])


def test_words_command_prints_figures(tmp_path, capsys):
    check_words.main([str(write_words(tmp_path / "w.txt", prbs7_words(40))), "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    assert "checker_errors = 0" in out and "checker_bits = " in out


# BUSES OF THE COCOTB LOOP
def test_codes_bus_decodes_each_field():
    value = 0
    for name, width in reversed(lane_loop.FIELDS):
        value = (value << width) | {"t": 21, "ap": 3, "gm": 6, "tap1": 40, "dlev": 63, "phase": 17,
                                    "short_ap": 1}.get(name, 0)
    codes = lane_loop.decode_codes(value)
    assert codes["t"] == 21 and codes["ap"] == 3 and codes["gm"] == 6 and codes["tap1"] == 40
    assert codes["dlev"] == 63 and codes["phase"] == 17 and codes["short_ap"] == 1 and codes["short"] == 0
    assert lane_loop.CODE_BITS == 57


def test_status_bus_decodes_and_names_flags():
    status = lane_loop.decode_status((1 << 12) | (10 << 8) | (5 << 4) | 0b1000)
    assert status == {"flags": 8, "fail_step": 5, "step": 10, "done": 1}
    assert lane_loop.flag_names(0b0101) == ["term_top", "ap_end"]
    assert lane_loop.flag_names(0b0010) == ["term_bottom"]


# OUTCOME CHECKS
def normal_result(**changes):
    result = {"codes": {"t": 15, "ap": 24, "gm": 4, "tap1": 47, "tap2": 30, "tap3": 24, "dlev": 35, "ofse": 30,
                        "ofso": 33, "phase": 9, "short": 0, "short_ap": 0},
              "step": "done", "status": "none", "flags": [], "train_us": 60.0, "sim_us": 60.0,
              "steps": [{"time_us": 0.05, "step": "settle"}, {"time_us": 2.0, "step": "termination"},
                        {"time_us": 3.0, "step": "offset_summer"}, {"time_us": 60.0, "step": "done"}],
              "prbs7": {"locked": True, "errors": 0, "bits": 9000},
              "model": {"null_distance": 0.55,
                        "h": {"-2": -0.9, "-1": 2.0, "0": 220.3, "1": 132.7, "2": 56.9, "3": 30.1},
                        "trained": {"0": 224.0, "1": 135.4, "2": 57.4, "3": 30.4},
                        "lsb": {"0": 6.4, "1": 2.88, "2": 1.91, "3": 1.27}},
              "wraps": {"ap": 0, "tap1": 0, "tap2": 0, "tap3": 0, "dlev": 0},
              "trace": [{"time_us": 0.25, "ap": 16}]}
    result.update(changes)
    return result


def with_model(result, **changes):
    model = json.loads(json.dumps(result["model"]))
    for key, value in changes.items():
        if key in model:
            model[key] = value
        else:
            group, name = key.split("_", 1)
            model[group][name] = value
    result["model"] = model
    return result


def failed(case, result):
    return [name for name, ok in run.checks_for(case, result) if not ok]


def test_normal_case_passes_and_each_fault_fails():
    assert failed("normal", normal_result()) == []
    assert failed("normal", normal_result(train_us=100.5)) == ["within 100 us"]
    assert failed("normal", normal_result(flags=["ap_end"])) == ["flags []"]
    assert failed("normal", normal_result(prbs7={"locked": True, "errors": 2, "bits": 9000})) == \
        ["PRBS7 error-free"]
    assert "PRBS7 checker locked" in failed("normal", normal_result(prbs7={}))
    assert failed("normal", normal_result(wraps={"ap": 1, "tap1": 0})) == ["no code wrapped"]
    assert failed("normal", normal_result(wraps={})) == ["no code wrapped"]
    result = normal_result()
    del result["wraps"]
    assert failed("normal", result) == ["no code wrapped"]


def test_normal_case_needs_the_allpass_inside():
    result = normal_result()
    result["codes"].update(gm=1)
    assert failed("normal", result) == []
    for code in (0, 31):
        result["codes"].update(gm=4, ap=code)
        assert failed("normal", result) == ["allpass inside 1..30"]
    result["codes"].update(ap=1)
    assert failed("normal", with_model(result, **{"h_-2": 3.5})) == ["h(-2) within 3.0 mV of zero"]


def test_trained_codes_are_held_against_the_model():
    assert failed("normal", with_model(normal_result(), null_distance=2.5)) == \
        ["phase within 2 codes of the h(-1) null"]
    assert failed("normal", with_model(normal_result(), null_distance=None)) == \
        ["phase within 2 codes of the h(-1) null"]
    # three LSB of tap1 is 8.64 mV, either side
    assert failed("normal", with_model(normal_result(), trained_1=132.7 + 8.5)) == []
    assert failed("normal", with_model(normal_result(), trained_1=132.7 + 8.8)) == ["tap1 within 3 LSB of h1"]
    assert failed("normal", with_model(normal_result(), trained_1=132.7 - 8.8)) == ["tap1 within 3 LSB of h1"]
    # a tap at half its value, or a dLev one sign off
    assert failed("normal", with_model(normal_result(), trained_3=15.0)) == ["tap3 within 3 LSB of h3"]
    assert failed("normal", with_model(normal_result(), trained_0=-224.0)) == ["dLev within 2 LSB of h0"]
    result = normal_result()
    del result["model"]
    assert len(failed("normal", result)) == 6


def test_precursor_cases():
    result = normal_result()
    result["codes"].update(ap=14, gm=2)
    assert failed("precursor", result) == []
    result["codes"].update(ap=30, gm=4)
    assert failed("precursor", result) == ["gm band stepped down"]
    result["codes"].update(ap=31, gm=2)
    assert failed("precursor", result) == ["allpass inside 1..30"]
    result["codes"].update(ap=14)
    assert failed("precursor", with_model(result, **{"h_-2": 2.9})) == []
    assert failed("precursor", with_model(result, **{"h_-2": -3.5})) == ["h(-2) within 3.0 mV of zero"]
    high = normal_result(flags=["ap_end"])
    high["codes"].update(ap=31, gm=0)
    assert failed("precursor_high", high) == []
    high["codes"].update(ap=30)
    assert failed("precursor_high", high) == ["allpass at 31"]
    high["codes"].update(ap=31, gm=1)
    assert failed("precursor_high", high) == ["gm band stepped down to 0"]
    plus = normal_result(flags=["ap_end"])
    plus["codes"].update(ap=1, gm=7)
    assert failed("precursor_plus", plus) == []
    plus["codes"].update(ap=2)
    assert failed("precursor_plus", plus) == ["allpass at code 1 or below"]
    plus["codes"].update(ap=0, gm=6)
    assert failed("precursor_plus", plus) == ["gm band stepped up to 7"]
    assert failed("precursor_plus", normal_result(flags=[], codes={**plus["codes"], "gm": 7})) == \
        ["flags ['ap_end']"]


def test_prbs7_training_allows_only_the_allpass_flag():
    assert failed("prbs7", normal_result()) == []
    assert failed("prbs7", normal_result(flags=[])) == []
    assert failed("prbs7", normal_result(flags=["ap_end", "no_signal"])) == ["flags ['ap_end']"]


def test_termination_cases_need_their_own_flag():
    result = normal_result(status="termination", flags=["term_top"])
    result["codes"]["t"] = 16
    assert failed("rext_low", result) == []
    assert failed("rext_high", result) == ["flags ['term_bottom']"]


def test_step_times_from_entries():
    times = run.step_times(normal_result())
    assert times["settle"] == pytest.approx(1.95)
    assert times["termination"] == pytest.approx(1.0)
    assert times["offset_summer"] == pytest.approx(57.0)


def test_trace_without_points_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text(json.dumps({"train_us": 50, "trace": []}))
    with pytest.raises(ValueError):
        plot_training.load_trace(path)
    path.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        plot_training.load_trace(path)


def test_harness_exit_follows_status_not_flags():
    import train
    record = normal_result()
    assert train.trained(train.result_file(record))
    assert not train.trained(train.result_file(normal_result(status="adapt")))
    assert not train.trained(train.result_file(normal_result(step="halt", status="acquire")))
    shorted = normal_result()
    shorted["codes"] = {**shorted["codes"], "short_ap": 1}
    assert not train.trained(train.result_file(shorted))
    assert train.result_file(record)["model"]["null_distance"] == 0.55
