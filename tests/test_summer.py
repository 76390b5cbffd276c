import numpy as np
import pytest
from scipy.optimize import brentq

from filpass.summer import compression_point, crossing, read_wrdata, step_figures, tanh_limit

# tanh(u) / u = 0.95, solved independently of the code under test
TANH_5PCT = brentq(lambda u: np.tanh(u) / u - 0.95, 0.1, 1.0)


def single_pole(tau, t0=100e-12, amplitude=0.2, base=0.05, stop=1e-9, points=5001):
    t = np.linspace(0.0, stop, points)
    drive = np.where(t >= t0, 1.0, 0.0)
    response = base + amplitude * np.where(t >= t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    return t, drive, response


def tanh_sweep(scale_negative, scale_positive, amplitude=0.3, points=801):
    x = np.linspace(-0.4, 0.4, points)
    scale = np.where(x < 0, scale_negative, scale_positive)
    # equal slope at zero on both sides: y = amplitude * tanh(x / scale) * scale / scale_positive
    y = 0.01 + amplitude * np.tanh(x / scale) * scale / scale_positive
    return x, y


# STEP RESPONSE

def test_single_pole_time_constant():
    t, drive, response = single_pole(50e-12)
    figures = step_figures(t, drive, response, 0.0, 1e-9)
    assert figures["tau"] == pytest.approx(50e-12, rel=0.01)
    assert figures["settle90"] == pytest.approx(50e-12 * np.log(10), rel=0.01)
    assert figures["step"] == pytest.approx(0.2, rel=1e-3)


def test_falling_step_gives_the_same_time_constant():
    t, drive, response = single_pole(30e-12)
    figures = step_figures(t, -drive, -response, 0.0, 1e-9)
    assert figures["tau"] == pytest.approx(30e-12, rel=0.01)
    assert figures["step"] == pytest.approx(-0.2, rel=1e-3)


def test_settling_counts_from_the_drive_midpoint():
    t, drive, response = single_pole(40e-12, t0=200e-12)
    late = np.interp(t - 20e-12, t, drive)
    early = step_figures(t, drive, response, 0.0, 1e-9)["settle90"]
    assert step_figures(t, late, response, 0.0, 1e-9)["settle90"] == pytest.approx(early - 20e-12, rel=0.02)


def test_flat_response_fails():
    t, drive, _ = single_pole(50e-12)
    with pytest.raises(ValueError):
        step_figures(t, drive, np.zeros_like(t), 0.0, 1e-9)


def test_step_outside_window_fails():
    t, drive, response = single_pole(50e-12)
    with pytest.raises(ValueError):
        step_figures(t, drive, response, 0.5e-9, 0.51e-9)


def test_crossing_interpolates():
    assert crossing([0.0, 1.0, 2.0], [0.0, 1.0, 3.0], 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        crossing([0.0, 1.0], [0.0, 1.0], 2.0)


# COMPRESSION

def test_tanh_compression_point():
    x, y = tanh_sweep(0.2, 0.2)
    point = compression_point(x, y)
    assert point["worst"] == pytest.approx(0.2 * TANH_5PCT, rel=0.01)
    assert point["gain"] == pytest.approx(0.3 / 0.2, rel=1e-3)


@pytest.mark.parametrize("negative, positive", [(0.1, 0.25), (0.25, 0.1)])
def test_worst_side_is_picked_in_both_orders(negative, positive):
    x, y = tanh_sweep(negative, positive)
    point = compression_point(x, y)
    assert point["worst"] == pytest.approx(min(negative, positive) * TANH_5PCT, rel=0.01)
    assert point["negative"] == pytest.approx(negative * TANH_5PCT, rel=0.01)
    assert point["positive"] == pytest.approx(positive * TANH_5PCT, rel=0.01)


def test_inverting_gain_is_handled():
    x, y = tanh_sweep(0.2, 0.2)
    assert compression_point(x, -y)["worst"] == pytest.approx(0.2 * TANH_5PCT, rel=0.01)


def test_linear_sweep_fails():
    x = np.linspace(-0.2, 0.2, 101)
    with pytest.raises(ValueError):
        compression_point(x, 1.5 * x)


@pytest.mark.parametrize("x, y", [
    (np.linspace(0.0, 0.4, 50), np.linspace(0.0, 0.4, 50)),
    (np.linspace(-0.4, 0.4, 50)[::-1], np.tanh(np.linspace(-0.4, 0.4, 50))),
    (np.linspace(-0.4, 0.4, 50), np.full(50, np.nan)),
    (np.linspace(-0.4, 0.4, 50), np.zeros(49)),
])
def test_garbled_sweep_fails(x, y):
    with pytest.raises(ValueError):
        compression_point(x, y)


# WRDATA FILES

def test_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    t = np.linspace(0, 1e-9, 5)
    path.write_text("".join(f" {s:.8e} {2 * s:.8e}  {s:.8e} {-s:.8e}\n" for s in t))
    scale, (first, second) = read_wrdata(path, 2)
    assert np.allclose(scale, t)
    assert np.allclose(first, 2 * t)
    assert np.allclose(second, -t)


@pytest.mark.parametrize("text, vectors", [
    ("", 2),
    ("1 2 3 4\n1 2\n", 2),
    ("not numbers at all\n", 2),
    ("0 1 0 2\n1 1 1 2\n2 1 2 2\n", 3),
    ("0 1 5 2\n1 1 6 2\n2 1 7 2\n", 2),
    ("0 1 0 2\n1 nan 1 2\n2 1 2 2\n", 2),
])
def test_garbled_wrdata_fails(tmp_path, text, vectors):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path, vectors)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 2)


def test_tanh_limit_of_a_known_summer():
    x = np.linspace(-0.25, 0.25, 201)
    assert tanh_limit(x, 0.6 * np.tanh(1.6 * x / 0.6) - 0.38) == pytest.approx(0.6, rel=0.01)
    assert tanh_limit(x, 0.3 * np.tanh(1.6 * x / 0.3)) == pytest.approx(0.3, rel=0.01)


# INPUT COMMON-MODE WINDOW

def write_window(folder, skip=None):
    from filpass import summer
    x = np.linspace(-0.25, 0.25, 201)
    for index, level in enumerate(summer.WINDOW_LEVELS):
        if level == skip:
            continue
        scale = 0.1 + 0.02 * index
        y = 1.5 * scale * np.tanh(x / scale)
        common = np.full_like(x, 0.6 + level / 10)
        rows = "".join(f"{a:.8e} {b:.8e} {a:.8e} {c:.8e} {a:.8e} {d:.8e}\n" for a, b, c, d in zip(x, x, y, common))
        (folder / f"summer_window_{round(100 * level):02d}.txt").write_text(rows)


def test_window_rows_follow_each_level(tmp_path, monkeypatch):
    from filpass import spice, summer
    monkeypatch.setattr(spice, "render", lambda *args, **kwargs: tmp_path / "deck.sp")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    write_window(tmp_path)
    rows = summer.measure_window(tmp_path, "header")
    assert [row["input_cm_v"] for row in rows] == list(summer.WINDOW_LEVELS)
    for index, row in enumerate(rows):
        scale = 0.1 + 0.02 * index
        assert row["gain"] == pytest.approx(1.5, rel=0.01)
        assert row["in_5pct_mv"] == pytest.approx(1e3 * scale * TANH_5PCT, rel=0.02)
        assert row["out_cm_v"] == pytest.approx(0.6 + row["input_cm_v"] / 10, abs=1e-6)


def test_window_with_a_missing_level_fails(tmp_path, monkeypatch):
    from filpass import spice, summer
    monkeypatch.setattr(spice, "render", lambda *args, **kwargs: tmp_path / "deck.sp")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "")
    write_window(tmp_path, skip=0.65)
    with pytest.raises(FileNotFoundError):
        summer.measure_window(tmp_path, "header")
