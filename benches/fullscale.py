#!/usr/bin/env python3
"""nashrx fullscale bench (a command bench of signoff): benches/fullscale.sp run twice.

Run 1 releases pd 200 ns before a clock rising edge, run 2 300 ns later, in the clock's high
phase. The demodulation phase is the link's whatever the release (design review D1), so the two
agree in sign and within 0.5%: fs_phase_err_pct = 100 (run 2 - run 1) / run 1.

Lead sweep (design review D5): the chain ahead of the demodulator (plate, preamplifier,
high-pass filter, PGA) is linear and time-invariant, so moving the field's lead by d moves the
PGA output by d in time. The demodulated mean for the lead t_lead + d is the mean, over the last
10 whole clock periods of run 1, of the PGA output shifted by d times the demodulator's sign (+1
while ph is low, -1 while high). d runs over -60..+60 ns in 1 ns steps.
Prints fs_v (run 1), fs_phase_err_pct, tlead_best_ns (the lead of the largest output) and
lead_loss_db (what the bench's t_lead loses against it).
"""
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ngrun import fail, run

T_CLK = 500e-9
N_PER = 10


def lead_sweep(path, t_lead_ns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 1000:
        fail(f"{path} has no usable waveform")
    t, vpga, phv = data[:, 0], data[:, 1], data[:, 3]
    grid = np.arange(t[-1] - N_PER * T_CLK, t[-1], 0.1e-9)
    sign = np.where(np.interp(grid, t, phv) > 0.5 * phv.max(), -1.0, 1.0)
    shifts = np.arange(-60, 61)
    means = np.array([np.mean(np.interp(grid + d * 1e-9, t, vpga) * sign) for d in shifts])
    if means.max() <= 0:
        fail("no positive demodulated output at any lead")
    best = t_lead_ns + shifts[np.argmax(means)]
    loss = 20 * np.log10(means[shifts == 0][0] / means.max())
    return best, loss


# the two releases run at once: each is a 46 us transient, the longest of the sign-off run
with ThreadPoolExecutor(2) as pool:
    job1 = pool.submit(run, "benches/fullscale.sp", "release_a", {"t_rel": "2u"},
                       ["fs_v", "t_lead_ns", "trdy_us"])
    job2 = pool.submit(run, "benches/fullscale.sp", "release_b", {"t_rel": "2.3u"}, ["fs_v"])
    r1, r2 = job1.result(), job2.result()
best, loss = lead_sweep(os.path.join(os.environ["SIGNOFF_DIR"], "release_a.wave.txt"),
                        r1["t_lead_ns"])
print(f"fs_v = {r1['fs_v']:.5g}")
print(f"fs_phase_err_pct = {100 * (r2['fs_v'] - r1['fs_v']) / r1['fs_v']:.4g}")
print(f"tlead_best_ns = {best:.0f}")
print(f"lead_loss_db = {loss:.4f}")
print(f"trdy_us = {r1['trdy_us']:.5g}")
