#!/usr/bin/env python3
"""nashrx offset bench (a command bench of signoff): benches/offset.sp at both plate-offset signs.

Prints vos_pos_mv (plate offset +800 uV), vos_neg_mv (-800 uV) and vos_diff_mv = (pos - neg)/2,
the part that only clock-synchronous modulation of the plate current or the preamplifier gain
can make (design review D9). Both runs share the sample's mismatch draw (same header and seed).
"""
from ngrun import run

pos = run("benches/offset.sp", "offset_pos", {"vos_plate": "800u"}, ["vo_mv", "trdy_us"])
neg = run("benches/offset.sp", "offset_neg", {"vos_plate": "-800u"}, ["vo_mv", "trdy_us"])
print(f"vos_pos_mv = {pos['vo_mv']:.5g}")
print(f"vos_neg_mv = {neg['vo_mv']:.5g}")
print(f"vos_diff_mv = {(pos['vo_mv'] - neg['vo_mv']) / 2:.5g}")
print(f"trdy_us = {pos['trdy_us']:.5g}")
print(f"reruns = {pos['reruns'] + neg['reruns']}")
