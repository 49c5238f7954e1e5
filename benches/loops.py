#!/usr/bin/env python3
"""nashrx loops bench: the phase margins of the three feedback loops, one deck each.

benches/loop_bias.sp (the plate bias's CM loop), loop_servo.sp (the PGA's output CM servo) and
loop_aaf.sp (the AAF buffers in their Sallen-Key) each break their loop without moving its
operating point and print its phase margin and unity-gain frequency.
"""
from ngrun import run

FIGURES = {
    "loop_bias": ["pm_bias_deg", "ugf_bias_mhz"],
    "loop_servo": ["pm_servo_deg", "ugf_servo_mhz"],
    "loop_aaf": ["pm_aaf_deg", "ugf_aaf_p_mhz", "ugf_aaf_n_mhz"],
}

for deck, names in FIGURES.items():
    figures = run(f"benches/{deck}.sp", deck, {}, names)
    for name in names:
        print(f"{name} = {figures[name]:.5g}")
