"""Input capacitance of the planned input network at every corner (input_cap.sp)."""
import runner

VTT = {"tt": 0.472, "slow": 0.357, "fast": 0.587, "slow_cold": 0.372, "fast_hot_low": 0.472}
decks = []
for corner, vtt in VTT.items():
    text = open("input_cap.sp").read().replace("HEADER", f"{runner.HEAD}/{corner}.spice").replace("VTT", f"{vtt}")
    decks.append((f"input_cap_{corner}", text))
for name, lines in runner.run(decks).items():
    print(name, *lines)
