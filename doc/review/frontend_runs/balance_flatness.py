"""Flatness (half the peak-to-peak from 50 to 800 MHz) of the output gff*(1 - k*(1 + A)) when the balance k
differs from 1, for the plan's pole set at band 4 code 0 (real 828 MHz, pair 1441 MHz with Q 1.04)."""
import numpy as np

f = np.linspace(50e6, 800e6, 2000)
s = 2j * np.pi * f
wr, wp, q = 2 * np.pi * 828e6, 2 * np.pi * 1441e6, 1.04
den = (s / wr + 1) * ((s / wp) ** 2 + s / (wp * q) + 1)
allpass = np.conj(den) / den
for k in (0.767, 0.930, 0.956, 1.0, 1.052, 1.096):
    mag = 20 * np.log10(np.abs(1 - k * (1 + allpass)))
    print(f"balance {k:.3f}: flatness {(mag.max() - mag.min()) / 2:.2f} dB")
