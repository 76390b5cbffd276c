"""Poles of the plan's ladder at band 4, tt, code 0 from its state equations and its table values, and the
same at code 31 (every node's capacitance times 2.30)."""
import numpy as np

c1, c2, c3 = 396e-15, 252e-15, 126e-15
g12, g21, g23, g32, gd = 2.50e-3, 1.22e-3, 1.22e-3, 2.50e-3, 1.75e-3
for scale, label in ((1.0, "code 0"), (2.30, "code 31")):
    a, b, c = c1 * scale, c2 * scale, c3 * scale
    den = [a * b * c, gd * a * b, c * g12 * g21 + a * g23 * g32, gd * g12 * g21]
    roots = np.roots(den)
    real = [r for r in roots if abs(r.imag) < 1]
    pair = [r for r in roots if r.imag > 1]
    w0 = abs(pair[0])
    q = w0 / (-2 * pair[0].real)
    print(f"{label}: real pole {abs(real[0].real)/2/np.pi/1e6:.0f} MHz, pair {w0/2/np.pi/1e6:.0f} MHz, Q {q:.2f}")

# node swings against the pad input u, code 0 and code 31, up to 1.6 GHz
gin = 1.22e-3
for scale, label in ((1.0, "code 0"), (2.30, "code 31")):
    a, b, c = c1 * scale, c2 * scale, c3 * scale
    peaks = np.zeros(3)
    for f in np.linspace(1e6, 1.6e9, 3200):
        s = 2j * np.pi * f
        m = np.array([[s * a, g12 * 1.0 * 0 + 0, 0], [0, 0, 0], [0, 0, 0]], dtype=complex)
        # unknowns x1, x2, x3
        m = np.array([[s * a, g12, 0], [-g21, s * b, g23], [0, -g32, s * c + gd]], dtype=complex)
        rhs = np.array([0, 0, gin], dtype=complex)
        x = np.linalg.solve(m, rhs)
        peaks = np.maximum(peaks, np.abs(x))
    print(f"{label}: largest |x1|, |x2|, |x3| against u up to 1.6 GHz: {peaks[0]:.2f}, {peaks[1]:.2f}, {peaks[2]:.2f}")
