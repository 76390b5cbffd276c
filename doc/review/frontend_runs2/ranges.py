"""Trained tap 1 and dLev of the landed lane (blocks bench logs at each corner), scaled as the plan scales the taps:
by the pad-to-slicer gain at 100 MHz (band-4 allpass gain times summer gain), to the plan's 1.25 and to the top of
its window (1.49). dLev's full scale is the landed one, which the plan keeps."""
import math
import re

LOGS = {"tt": "base_blocks/spec/blocks/tt", "slow": "base_blocks/spec/blocks/slow",
        "fast": "base_blocks/spec/blocks/fast", "slow_cold": "base_cross/spec/blocks/slow_cold",
        "fast_hot_low": "base_cross/spec/blocks/fast_hot_low"}
for corner, path in LOGS.items():
    text = open(f"/work/main/build/{path}/command.log").read()
    value = {k: float(v) for k, v in re.findall(r"^(\w+) = ([-0-9.e+]+)$", text, re.M)}
    gain = 10 ** (value["ap_gain_band4_db"] / 20) * value["summer_gain"]
    tap1 = value["code_tap1"] * value["tap1_fs_mv"] / 63
    dlev = value["code_dlev"] * value["dlev_lsb_mv"]
    print(f"{corner}: gain {gain:.3f}, tap1 {tap1:.1f} mV (fs {value['tap1_fs_mv']:.0f}), dLev {dlev:.0f} mV "
          f"(fs {value['dlev_fs_mv']:.0f}); at 1.25: tap1 {tap1 * 1.25 / gain:.0f} dLev {dlev * 1.25 / gain:.0f} "
          f"({dlev * 1.25 / gain / value['dlev_lsb_mv']:.0f} codes); at 1.49: tap1 {tap1 * 1.49 / gain:.0f} "
          f"dLev {dlev * 1.49 / gain:.0f} ({dlev * 1.49 / gain / value['dlev_lsb_mv']:.0f} codes); "
          f"tap1 fs against tt {value['tap1_fs_mv'] / 200.121:.3f}")
