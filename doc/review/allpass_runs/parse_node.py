import re, sys
for c in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    text = open(f"out/node_loop_{c}.log").read()
    rows = re.findall(r"kc = ([\d.]+).*?vcm = ([-\d.e+]+).*?gmcs = ([-\d.e+]+).*?vd = ([-\d.e+]+)", text, re.S)
    print(c, " ".join(f"kc {float(k):.2f}: {float(g)*float(v)/2:6.1f}" for k, vcm, g, v in rows), f"| vcm {float(rows[0][1]):.3f} gm_in {1e6*float(rows[0][2]):.0f} uS")

# kc window with 0 < g_net <= gm_in/40 at each corner, from 1/(gm*ro) linear in kc
print("window of kc (cross width / input width) for gm*ro >= 40 and never negative:")
for c in ["tt", "slow", "fast", "slow_cold", "fast_hot_low"]:
    text = open(f"out/node_loop_{c}.log").read()
    rows = re.findall(r"kc = ([\d.]+).*?vcm = ([-\d.e+]+).*?gmcs = ([-\d.e+]+).*?vd = ([-\d.e+]+)", text, re.S)
    kc = [float(r[0]) for r in rows]
    inv = [2 / (float(r[2]) * float(r[3])) for r in rows]
    fine = __import__("numpy").linspace(kc[0], kc[-1], 5001)
    val = __import__("numpy").interp(fine, kc, inv)
    ok = fine[(val > 0) & (val <= 1 / 40)]
    print(f"  {c:13s} kc {ok.min():.3f} .. {ok.max():.3f}")
