import re, sys
w = sys.argv[1]
for c in ["tt","slow","fast","slow_cold","fast_hot_low"]:
    deck = sys.argv[2] if len(sys.argv) > 2 else "nswitch"
    t = open(f"out/{deck}_{w}_{c}.log").read()
    blocks = re.split(r"\n(DATA|NULL) dv=", t)[1:]
    out = []
    for kind, body in zip(blocks[0::2], blocks[1::2]):
        dv = body.split("\n")[0]
        vals = dict((m.group(1), float(m.group(2).split(",")[0])) for m in re.finditer(r"^(\w+) += ([-+0-9.e,]+)", body, re.M))
        if kind == "DATA":
            out.append(f"dv {float(dv):+.3f}: vtt {vals['vttv']:.3f} Ron {vals['ron']:.0f} ohm Vov {vals['vov']:+.3f} loss800 {vals['h8']:.2f} dB Cpad {vals['cpad8']*1e15:.1f} fF")
        else:
            out.append(f"null dv {float(dv):+.3f}: iso 100M {vals['iso1']:.1f} 800M {vals['iso8']:.1f} 1.5G {vals['iso16']:.1f} dB")
    print(f"== {c} W={w}"); print("\n".join(out))
