import numpy as np
import pytest

from filpass import loop


def exponential_steps(tau, delay, instants, time, levels):
    signal = np.full_like(time, levels[0])
    level = levels[0]
    for instant, target in zip(instants, levels[1:]):
        after = time >= instant + delay
        signal[after] = target + (level - target) * np.exp(-(time[after] - instant - delay) / tau)
        level = target
    return signal


def test_crossings_both_directions():
    time = np.linspace(0.5, 4.5, 401)
    signal = np.sin(2 * np.pi * time / 2)
    assert loop.crossings(time, signal, 0.0, +1) == pytest.approx([2.0, 4.0], abs=1e-3)
    assert loop.crossings(time, signal, 0.0, -1) == pytest.approx([1.0, 3.0], abs=1e-3)


def test_settle_time_of_known_exponential():
    time = np.linspace(0, 2e-9, 4001)
    signal = exponential_steps(50e-12, 100e-12, [0.2e-9], time, [0.18, -0.18])
    found = loop.settle_times(time, signal, [0.2e-9], [1.5e-9])
    assert found[0] == pytest.approx(100e-12 + 50e-12 * np.log(10), abs=2e-12)


def test_loop_time_picks_the_slowest_step_in_either_order():
    period = loop.PERIOD
    time = np.linspace(0, 8 * period, 40001)
    clock = np.sin(2 * np.pi * time / period + np.pi / 2)       # falls at period/4 + k period
    falls = loop.crossings(time, clock, 0.0, -1)
    delay = 200e-12
    for slow_first in (True, False):
        taus = [80e-12 if (index % 2 == 0) == slow_first else 40e-12 for index in range(falls.size)]
        signal = np.zeros_like(time)
        level = 0.18
        signal[:] = level
        for index, fall in enumerate(falls):
            target = -level
            after = time >= fall + delay + 100e-12
            signal[after] = target + (level - target) * np.exp(-(time[after] - fall - delay - 100e-12) / taus[index])
            level = target
        worst = loop.loop_time(time, clock, np.zeros_like(time), signal, delay)
        assert worst == pytest.approx(100e-12 + 80e-12 * np.log(10), abs=3e-12)


def test_flat_window_is_refused():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        loop.settle_times(time, np.zeros_like(time), [0.1e-9], [0.9e-9])


def test_garbled_arrays_are_refused():
    with pytest.raises(ValueError):
        loop.crossings(np.arange(3.0), np.arange(4.0), 0.5, 1)


def test_kick_after_the_next_instant_is_not_settling():
    time = np.linspace(0, 2e-9, 8001)
    signal = exponential_steps(50e-12, 100e-12, [0.2e-9], time, [0.18, -0.18])
    kick = (time > 0.2e-9 + loop.UI + 20e-12) & (time < 0.2e-9 + loop.UI + 60e-12)
    signal[kick] += 0.05
    settled = 100e-12 + 50e-12 * np.log(10)
    plain = loop.settle_times(time, signal, [0.2e-9], [1.38e-9])
    judged = loop.settle_times(time, signal, [0.2e-9], [1.38e-9], [0.2e-9 + loop.UI])
    assert plain[0] > loop.UI
    assert judged[0] == pytest.approx(settled, abs=2e-12)


def test_step_later_than_its_deadline_still_counts():
    time = np.linspace(0, 2e-9, 8001)
    signal = exponential_steps(200e-12, 300e-12, [0.2e-9], time, [0.18, -0.18])
    judged = loop.settle_times(time, signal, [0.2e-9], [1.95e-9], [0.2e-9 + loop.UI])
    assert judged[0] == pytest.approx(300e-12 + 200e-12 * np.log(10), abs=3e-12)
