"""Pad-side series switch (NMOS 3u, L 0.13u, gate at vdd) into the gin and gff gates, at the plan's vtt."""
import runner

# vtt from output_stage.py (replica diode at the gm*R rule), and the plan's stated ends
VTT = {"tt": 0.472, "slow": 0.357, "fast": 0.587, "slow_cold": 0.372, "fast_hot_low": 0.472}
STEPS = [-0.183, -0.1, 0.0, 0.1, 0.183]


def deck(corner, vtt):
    deck_text = open("series_switch.sp").read().replace("HEADER", f"{runner.HEAD}/{corner}.spice")
    deck_text = deck_text.replace("VTT", f"{vtt}")
    body = []
    for step in STEPS:
        body += [f"alter vpad dc = {vtt + step:.4f}", "op",
                 "let ron = 1/@n.xsw.nsg13_lv_nmos[gds]", "set r = \"$&ron\"",
                 "ac lin 1 800meg 800meg", "let loss = db(v(g)/v(pad))",
                 f"echo \"RESULT v {step:+.3f} ron_ohm $r loss800_db $&loss\""]
    start = deck_text.index("foreach")
    end = deck_text.index("quit")
    return deck_text[:start] + "\n".join(body) + "\n" + deck_text[end:]


decks = [(f"series_switch_{c}", deck(c, v)) for c, v in VTT.items()]
decks += [("series_switch_slow_cold_vtt030", deck("slow_cold", 0.30)), ("series_switch_fast_vtt050", deck("fast", 0.50))]
for name, lines in runner.run(decks).items():
    print(name)
    for line in lines:
        print("  ", line)
