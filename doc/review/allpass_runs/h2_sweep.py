# h(-1)-nulled phase and h(-2) against the real pole of an ideal third-order allpass (fc/fr 2.0, Q 0.9)
import sys
import numpy as np
sys.path.insert(0, ".")
from model import corner as cm, pulse

base = cm.nominal()
f = np.asarray(base.freq_ap)
ui = base.ui


def ideal(fr, ratio=2.0, q=0.9):
    s = 2j * np.pi * f
    wr, wc = 2 * np.pi * fr, 2 * np.pi * fr * ratio
    return (1 - s / wr) / (1 + s / wr) * (s**2 - s * wc / q + wc**2) / (s**2 + s * wc / q + wc**2)


ratio = float(sys.argv[1]) if len(sys.argv) > 1 else 2.0
for fr in [0.2e9, 0.25e9, 0.27e9, 0.3e9, 0.33e9, 0.4e9, 0.45e9, 0.5e9, 0.55e9, 0.6e9, 0.7e9, 0.8e9]:
    base.allpass[(0, 0)] = ideal(fr, ratio)
    base.__dict__.pop("_pulses", None)
    t, p = pulse.pulse(base, 0, 0)
    peak = t[np.argmax(p)]
    # h(-1) = 0 nearest the peak, searched over the UI before it
    grid = np.arange(peak - 0.6 * ui, peak + 0.6 * ui, 1e-12)
    h1 = np.interp(grid - ui, t, p)
    idx = np.where(np.diff(np.sign(h1)) != 0)[0]
    t0 = grid[idx[np.argmin(abs(grid[idx] - peak))]] if idx.size else np.nan
    h2 = np.interp(t0 - 2 * ui, t, p)
    h0 = np.interp(t0, t, p)
    print(f"fr {fr/1e9:.2f} GHz  t0-peak {1e12*(t0-peak):6.1f} ps  h0 {1e3*h0:6.1f} mV  h(-2) {1e3*h2:6.2f} mV")
