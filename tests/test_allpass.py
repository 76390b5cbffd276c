import re

import numpy as np
import pytest

from filpass import allpass

FREQ = 3.125e6 * 2.0 ** (np.arange(85) / 8)  # the deck's grid to 4 GHz, band edges at points 32 and 64
DECADE_FREQ = 5e6 * 10.0 ** (np.arange(83) / 25)  # the earlier grid, 746 and 832 MHz around the top edge


def ideal(scale=1.0, pole=480e6, f0=0.96e9, q=0.9, delay=0.0, gain=1.0):
    """D(-s)/D(s) with D(s) = (s + p)(s^2 + s w0/q + w0^2), poles multiplied by scale."""
    s = 2j * np.pi * FREQ
    p, w0 = 2 * np.pi * pole * scale, 2 * np.pi * f0 * scale

    def d(x):
        return (x + p) * (x * x + x * w0 / q + w0 * w0)

    return gain * d(-s) / d(s) * np.exp(-s * delay)


def sweep_of(scales, **kw):
    return {code: (FREQ, ideal(scale, **kw)) for code, scale in enumerate(scales)}


def write(path, sweep, band=4):
    lines = [" frequency band code hr hi"]
    for code, (f, h) in sweep.items():
        lines += [f"{x:.9e} {band} {code} {v.real:.12e} {v.imag:.12e}" for x, v in zip(f, h)]
    path.write_text("\n".join(lines) + "\n")


def test_ideal_allpass_is_flat_with_unity_gain():
    result = allpass.summarize(sweep_of([1.0, 0.9]))
    assert result["ap_flatness_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["ap_gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert result["ap_tuning_ratio"] == pytest.approx(1 / 0.9, rel=1e-4)


def test_delay_of_ideal_allpass_at_band_bottom():
    # p = 480 MHz, w0 = 0.96 GHz, Q = 0.9: 1031.6 ps at DC, 1026.2 ps at 50 MHz, 2022.1 ps at half the poles
    result = allpass.summarize(sweep_of([1.0, 0.5]))
    assert result["table"][0]["delay_ps"] == pytest.approx(1026.2, rel=2e-3)
    assert result["table"][1]["delay_ps"] == pytest.approx(2022.1, rel=2e-3)


def test_delay_ignores_coupling_high_pass():
    sweep = sweep_of([1.0, 0.5])
    for code, (f, h) in sweep.items():
        s = 2j * np.pi * f
        coupling = (s / (s + 2 * np.pi * 100e3)) ** 3
        sweep[code] = (f, h * coupling)
    result = allpass.summarize(sweep)
    assert result["table"][0]["delay_ps"] == pytest.approx(1026.2, rel=2e-2)
    assert result["ap_fit_rms_rad"] < 0.05


def test_delay_needs_points_above_band_bottom():
    with pytest.raises(allpass.MeasurementError):
        allpass.group_delay(np.array([1e6, 2e6, 3e6]), np.array([1, 1, 1], dtype=complex))


def test_fitted_poles_and_nominal_code():
    result = allpass.summarize(sweep_of([1.3, 1.0, 0.8]))
    row = result["table"][1]
    assert row["pole_mhz"] == pytest.approx(480, rel=1e-4)
    assert row["f0_mhz"] == pytest.approx(960, rel=1e-4)
    assert row["q"] == pytest.approx(0.9, rel=1e-4)
    assert result["ap_nominal_code"] == 1


def test_factor_two_gives_ratio_two_through_fixed_delay():
    scales = 2.0 ** (-np.arange(16) / 15)
    result = allpass.summarize(sweep_of(scales, delay=150e-12))
    assert result["ap_tuning_ratio"] == pytest.approx(2.0, rel=1e-4)
    assert result["ap_fixed_delay_ps"] == pytest.approx(150, rel=1e-3)
    assert result["ap_step_pct"] == pytest.approx(100 * (2 ** (1 / 15) - 1), rel=1e-3)


@pytest.mark.parametrize("scales", [[1.0, 0.98, 0.94, 0.93], [0.93, 0.94, 0.98, 1.0]])
def test_worst_step_found_in_either_order(scales):
    result = allpass.summarize(sweep_of(scales))
    assert result["ap_step_pct"] == pytest.approx(100 * (0.98 / 0.94 - 1), rel=1e-3)


def test_known_ripple_and_gain():
    sweep = sweep_of([1.0, 0.9])
    f, h = sweep[0]
    # 2 dB peak-to-peak cosine ripple in log frequency across 50..800 MHz, centred at -1 dB
    ripple_db = -1 + np.cos(2 * np.pi * np.log2(f / 50e6) / 4)
    sweep[0] = (f, h * 10 ** (ripple_db / 20))
    result = allpass.summarize(sweep)
    assert result["table"][0]["flatness_db"] == pytest.approx(1.0, abs=0.01)
    assert result["ap_flatness_db"] == pytest.approx(1.0, abs=0.01)
    assert result["ap_gain_db"] == pytest.approx(-1.0, abs=0.01)


def test_worst_flatness_and_gain_picked_in_either_order():
    low = sweep_of([1.0], gain=10 ** (-0.5 / 20))[0]
    high = sweep_of([0.9], gain=10 ** (0.3 / 20))[0]
    for pair in ({0: low, 1: high}, {0: high, 1: low}):
        assert allpass.summarize(pair)["ap_gain_db"] == pytest.approx(-0.5, abs=1e-6)


def test_file_round_trip(tmp_path):
    path = tmp_path / "allpass_bands_ac.dat"
    write(path, sweep_of([1.0, 0.8]))
    bands = allpass.read_bands(path)
    assert list(bands) == [4]
    result = allpass.summarize(bands[4])
    assert result["ap_tuning_ratio"] == pytest.approx(1.25, rel=1e-4)


def test_missing_file_raises(tmp_path):
    with pytest.raises(allpass.MeasurementError):
        allpass.read_bands(tmp_path / "absent.dat")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "allpass_bands_ac.dat"
    path.write_text(" frequency band code hr hi\n1e6 4 0 0.5\n")
    with pytest.raises(allpass.MeasurementError):
        allpass.read_bands(path)
    path.write_text("1e6 4 0 nan 0\n")
    with pytest.raises(allpass.MeasurementError):
        allpass.read_bands(path)
    path.write_text("\n")
    with pytest.raises(allpass.MeasurementError):
        allpass.read_bands(path)


def test_single_code_or_short_sweep_raises():
    with pytest.raises(allpass.MeasurementError):
        allpass.summarize(sweep_of([1.0]))
    short = {code: (f[f < 500e6], h[f < 500e6]) for code, (f, h) in sweep_of([1.0, 0.9]).items()}
    with pytest.raises(allpass.MeasurementError):
        allpass.summarize(short)


def test_droop_between_746_and_800_mhz_counts():
    sweep = sweep_of([1.0, 0.9])
    f, h = sweep[1]
    droop_db = np.where(f > 746e6, -3.0 * (f - 746e6) / 54e6, 0.0)
    sweep[1] = (f, h * 10 ** (droop_db / 20))
    result = allpass.summarize(sweep)
    assert result["table"][1]["flatness_db"] == pytest.approx(1.5, abs=1e-6)
    assert result["table"][0]["flatness_db"] == pytest.approx(0.0, abs=1e-9)


def test_edge_points_within_rounding_count():
    grid = FREQ * (1 + 3e-13)
    sweep = {code: (grid, h) for code, (f, h) in sweep_of([1.0, 0.9]).items()}
    droop = 10 ** (-np.where(grid > 780e6, 2.0, 0.0) / 20)
    sweep[0] = (grid, sweep[0][1] * droop)
    assert allpass.summarize(sweep)["ap_flatness_db"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("edge", [50e6, 800e6])
def test_sweep_without_a_band_edge_raises(edge):
    grid = FREQ[np.abs(FREQ / edge - 1) > 1e-3]
    sweep = {code: (grid, h[np.abs(FREQ / edge - 1) > 1e-3]) for code, (f, h) in sweep_of([1.0, 0.9]).items()}
    with pytest.raises(allpass.MeasurementError, match=re.escape(f"no point at {edge:g} Hz")):
        allpass.summarize(sweep)


def test_decade_grid_that_only_brackets_the_band_raises():
    s = 2j * np.pi * DECADE_FREQ
    sweep = {code: (DECADE_FREQ, (1 - s / 1e9) / (1 + s / 1e9)) for code in (0, 1)}
    with pytest.raises(allpass.MeasurementError, match=re.escape("no point at 8e+08 Hz")):
        allpass.summarize(sweep)


def test_response_that_is_no_allpass_raises():
    s = 2j * np.pi * FREQ
    lowpass = 1 / (1 + s / (2 * np.pi * 300e6)) ** 3
    with pytest.raises(allpass.MeasurementError):
        allpass.summarize({0: (FREQ, lowpass), 1: (FREQ, lowpass)})


def test_inverted_output_raises():
    sweep = sweep_of([1.0, 0.9])
    sweep[1] = (sweep[1][0], -sweep[1][1])
    with pytest.raises(allpass.MeasurementError):
        allpass.summarize(sweep)


def test_band_outside_range_raises():
    with pytest.raises(allpass.MeasurementError):
        allpass.band_bits(8)


def test_linearity_known_answer():
    printed = dict(ap_small_in=0.04, ap_small_out=0.04, ap_large_in=0.4, ap_large_out=0.2, ap_large_thd=3.0)
    result = allpass.linearity_figures(printed)
    assert result["ap_compression_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["ap_large_gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert result["ap_thd_pct"] == 3.0


def test_linearity_missing_or_bad_amplitude_raises():
    with pytest.raises(allpass.MeasurementError):
        allpass.linearity_figures(dict(ap_small_in=0.04, ap_small_out=0.04, ap_large_in=0.4))
    with pytest.raises(allpass.MeasurementError):
        allpass.linearity_figures(dict(ap_small_in=0.04, ap_small_out=0.0, ap_large_in=0.4, ap_large_out=0.2,
                                       ap_large_thd=1.0))


# COMPRESSION LIMIT

def test_sine_tanh_limit_recovers_known_limit():
    import numpy as np
    limit, amplitude = 0.3, 0.4
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gain = 2 * np.mean(limit * np.tanh(amplitude * np.sin(phase) / limit) * np.sin(phase)) / amplitude
    found = allpass.sine_tanh_limit(amplitude, 20 * np.log10(gain))
    assert found == pytest.approx(limit, rel=1e-3)
    assert allpass.sine_tanh_limit(amplitude, 20 * np.log10(gain) / 2) > 1.5 * limit


@pytest.mark.parametrize("amplitude, compression", [(0.4, 0.5), (0.4, float("nan")), (-0.4, -2.0), (0.4, -80.0)])
def test_sine_tanh_limit_garbled_raises(amplitude, compression):
    with pytest.raises(allpass.MeasurementError):
        allpass.sine_tanh_limit(amplitude, compression)


def test_model_limit_compressed_expanded_and_bad():
    import numpy as np
    limit, amplitude = 0.3, 0.4
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    gain = 2 * np.mean(limit * np.tanh(amplitude * np.sin(phase) / limit) * np.sin(phase)) / amplitude
    assert allpass.model_limit_mv(amplitude, 20 * np.log10(gain)) == pytest.approx(300.0, rel=1e-3)
    assert allpass.model_limit_mv(amplitude, 0.3) == 0.0
    assert allpass.model_limit_mv(amplitude, 0.0) == 0.0
    for compression in (0.6, float("nan"), float("inf")):
        with pytest.raises(allpass.MeasurementError):
            allpass.model_limit_mv(amplitude, compression)


def operating_point(**changes):
    printed = {"ap_vdd": 1.2}
    for band in range(8):
        printed.update({f"ap_idd_ma_band{band}": 4.0 + band, f"ap_vtt_band{band}": 0.45 + 0.01 * band,
                        f"ap_out_cm_band{band}": 0.63, f"ap_node_cm_min_band{band}": 0.44 + 0.01 * band,
                        f"ap_node_cm_max_band{band}": 0.46 + 0.01 * band, f"ap_pmos_headroom_band{band}": 0.3})
    printed.update(changes)
    return printed


def test_operating_figures_take_band_four_power_and_extremes():
    result = allpass.operating_figures(operating_point(ap_pmos_headroom_band2=0.12, ap_out_cm_band6=0.70))
    assert result["ap_power_mw"] == pytest.approx(9.6)
    assert result["ap_power_band0_mw"] == pytest.approx(4.8)
    assert result["ap_vtt_v"] == pytest.approx(0.49)
    assert result["ap_vtt_min_v"] == pytest.approx(0.45)
    assert result["ap_node_cm_max_v"] == pytest.approx(0.53)
    assert result["ap_out_cm_max_v"] == pytest.approx(0.70)
    assert result["ap_pmos_headroom_v"] == pytest.approx(0.12)


def test_operating_figures_worst_headroom_in_either_order():
    low_first = allpass.operating_figures(operating_point(ap_pmos_headroom_band0=0.05, ap_pmos_headroom_band7=0.2))
    low_last = allpass.operating_figures(operating_point(ap_pmos_headroom_band0=0.2, ap_pmos_headroom_band7=0.05))
    assert low_first["ap_pmos_headroom_v"] == low_last["ap_pmos_headroom_v"] == pytest.approx(0.05)


def test_operating_figures_need_every_band():
    printed = operating_point()
    del printed["ap_pmos_headroom_band5"]
    with pytest.raises(allpass.MeasurementError):
        allpass.operating_figures(printed)
