"""Tap-1 loop time: from the odd slicer's sampling instant to 90 % settling of the even summer output."""

from pathlib import Path

import numpy as np

from filpass import spice, stimulus

UI = 625e-12
PERIOD = 2 * UI
DECK = Path(__file__).resolve().parent.parent / "benches" / "decks" / "tap1_loop.sp"
CYCLES = 8
PHASE = 0.5e-9


def crossings(time, signal, level, direction):
    """Times where signal crosses level upward (+1) or downward (-1), by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two or more points")
    above = signal > level
    if direction > 0:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_times(time, signal, starts, stops, deadlines=None):
    """For each window, the time after its start at which signal has gone 90 % of its way to the window's end level.

    With deadlines, crossings after a window's deadline are ignored when one came before it, so a disturbance after
    the next sampling instant (the other slicer's kickback) does not count as slow settling.
    """
    result = []
    if deadlines is None:
        deadlines = stops
    for start, stop, deadline in zip(starts, stops, deadlines):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 4:
            raise ValueError("window holds too few points")
        initial = float(np.interp(start, time, signal))
        final = float(np.interp(stop, time, signal))
        if abs(final - initial) < 1e-3:
            raise ValueError("no step in the window")
        target = initial + 0.9 * (final - initial)
        direction = 1 if final > initial else -1
        found = crossings(time[inside], signal[inside], target, direction)
        if found.size == 0:
            raise ValueError("the step never reaches 90 %")
        in_time = found[found <= deadline]
        result.append((in_time[-1] if in_time.size else found[0]) - start)
    return np.array(result)


def loop_time(time, clkp, clkn, diff, clock_delay):
    """Worst tap-1 loop time: odd sampling instant (clk800 falling crossing plus clock delay) to 90 % of the
    even summer step that the odd decision causes, judged up to the even sampling instant one UI later."""
    falls = crossings(time, np.asarray(clkp) - np.asarray(clkn), 0.0, -1)
    instants = falls + clock_delay
    starts = instants[1:-1]
    stops = starts + PERIOD * 0.95
    keep = stops < time[-1]
    return float(np.max(settle_times(time, diff, starts[keep], stops[keep], starts[keep] + UI)))


def measure_tap1_loop(run_folder, header, netlist=None, clock_delay_ps=0.0):
    folder = Path(run_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stop = PHASE + (CYCLES + 1) * PERIOD
    vcm, swing = 0.6, 0.02
    pattern = np.arange(CYCLES + 2) % 2
    # odd summer input changes half a clock away from the odd sampling instant, which moves with the clock delay
    start = PHASE + clock_delay_ps * 1e-12
    times, values = stimulus.nrz_points(pattern, vcm - swing / 2, vcm + swing / 2, ui=PERIOD, t0=start, idle=vcm)
    times_n, values_n = stimulus.nrz_points(1 - pattern, vcm - swing / 2, vcm + swing / 2, ui=PERIOD, t0=start,
                                            idle=vcm)
    odd_input = "\n".join([f"vop srcp 0 {stimulus.pwl_text(times, values)}",
                           f"von srcn 0 {stimulus.pwl_text(times_n, values_n)}"])
    clock = stimulus.clock_lines("clk", "clk800p", "clk800n", phase_s=PHASE, stop=stop)
    deck = spice.render(DECK, folder, header, netlist,
                        values={"CLOCK": clock, "ODD_INPUT": odd_input, "STOP": f"{stop:.4e}"})
    spice.run(deck, folder)
    with open(folder / "tap1_loop.dat") as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    diff = wave["v(sum_ep)"] - wave["v(sum_en)"]
    loop = loop_time(wave["time"], wave["v(clk800p)"], wave["v(clk800n)"], diff, clock_delay_ps * 1e-12)
    return {"tap1_loop_ps": loop * 1e12, "tap1_step_mv": 1e3 * float(np.ptp(diff[wave["time"] > PHASE + 2e-9]))}
