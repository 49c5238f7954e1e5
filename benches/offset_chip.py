#!/usr/bin/env python3
"""The offset figure on the chip deck (benches/offset_chip.sp), both plate-offset signs.

d_cosim serves one analysis a process, so each sign is an ngspice run of its own; both share the
sample's draw (same header and seed). A design run that the core deck (benches/offset.sp) is
held to.
"""
from ngrun import run

pos = run("benches/offset_chip.sp", "offset_pos", {"vos_plate": "800u"}, ["vo_mv", "trdy_us"])
neg = run("benches/offset_chip.sp", "offset_neg", {"vos_plate": "-800u"}, ["vo_mv", "trdy_us"])
print(f"vos_pos_mv = {pos['vo_mv']:.5g}")
print(f"vos_neg_mv = {neg['vo_mv']:.5g}")
print(f"vos_diff_mv = {(pos['vo_mv'] - neg['vo_mv']) / 2:.5g}")
