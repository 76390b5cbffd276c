import numpy as np, sys
for c in ["tt","slow","fast","slow_cold","fast_hot_low"]:
    d = np.loadtxt(f"out/pbuf_{c}_dc.txt")
    x = d[:,0]; vout = d[:,1]; itot = d[:,3]; ip = d[:,5]; vsdp = d[:,7]; vdsat = d[:,9]; cmn = d[:,11]
    i0 = np.argmin(abs(x)); g0 = np.gradient(vout, x)[i0]
    # compression at the ends: actual / linear
    comp = vout[-1]/(g0*x[-1]); compm = vout[0]/(g0*x[0])
    # incremental gain at +-0.45 relative to centre
    ginc = np.gradient(vout, x)
    k = np.argmin(abs(x-0.45))
    # max deviation from best straight line over +-0.45
    p = np.polyfit(x, vout, 1); dev = np.max(abs(vout-np.polyval(p,x)))
    # min side current (p side at x=+0.45 is gate up -> least current)
    print(f"{c:13s} g0={g0:.3f} out(+-0.45)={vout[-1]*1e3:.0f}/{vout[0]*1e3:.0f} mV  large/small={comp:.3f}  ginc_end/g0={ginc[k]/g0:.3f}  fitdev={dev*1e3:.1f} mV  "
          f"Itot {itot[i0]*1e3:.3f}->{itot[-1]*1e3:.3f} mA  Ip min {ip.min()*1e6:.1f} uA max {ip.max()*1e6:.0f} uA  "
          f"min(Vsd-Vdsat)={np.min(vsdp-vdsat)*1e3:.0f} mV  cmn {cmn[i0]:.3f}->{cmn[-1]:.3f}")
