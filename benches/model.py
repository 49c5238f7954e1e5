#!/usr/bin/env python3
"""nashrx model bench (a command bench of signoff): the error and noise model of model/nashrx.py,
its parameters from the blocks at this corner, against the transistor channel at code 4.

benches/model_ac.sp: the core at code 7 with the sequencer's outputs static, AC of each block,
the front end's .noise at the clock's odd harmonics and the DC transfers. benches/model_pga.sp:
the PGA at every code, loaded as in the core (its code 7 is held to the core's, pga7_core_db).
benches/model_demod.sp: the demodulator's switching times through the level shifters, and the
AAF's own noise. benches/model_tran.sp: the transistor channel at code 4, as the offset deck,
the field of either sign. Prints the model's gain per code, snr_db and sfdr_db at code 7, and
gain4_err_db, the model's code-4 gain less the transistors'.
"""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ngrun import fail, run

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import nashrx as model  # noqa: E402


SWITCHING = ["t_straight_off_ns", "t_cross_on_ns", "t_cross_off_ns", "t_straight_on_ns"]


def worst(values):
    return max(values)


def t_lead_s(path):
    """The harness's t_lead, in seconds."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as err:
        raise model.ModelError(f"{path}: {err.strerror}")
    hits = re.findall(r"^\.param\s+t_lead\s*=\s*([0-9.]+)n\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise model.ModelError(f"{path}: no single .param t_lead in ns")
    return float(hits[0]) * 1e-9


def transistor_gain_db(vo_pos, vo_neg):
    """Code-4 output for the full-scale field, half the difference of the two signs, over 80 uV."""
    v = (vo_pos - vo_neg) / 2
    if not v > 0:
        raise model.ModelError(f"transistor channel: {v:.3g} V for a positive field")
    return 20 * np.log10(v / model.V_FS_PLATE)


def build(folder, plate_i, t_lead, switching, temp_c):
    """The model from the decks' files in folder; returns it with its fit errors."""
    def path(name):
        return os.path.join(folder, name)

    errors = {}     # fit errors and the noise densities at 2 MHz, printed with the figures
    ac = model.read_table(path("model_ac"), ["plate", "pre", "hpf", "pga", "dem", "out"])
    hi = (ac["x"] >= 200e3) & (ac["x"] <= 100e6)
    f = ac["x"][hi]
    preamp, errors["fit_pre_db"] = model.fit_preamp(
        f, ac["pre"][hi] / (model.PLATE_SENS * plate_i))
    hpf, errors["fit_hpf_db"] = model.fit_hpf(f, ac["hpf"][hi] / ac["pre"][hi])
    low = ac["x"] <= 100e3
    aaf, errors["fit_aaf_db"] = model.fit_aaf(ac["x"][low], ac["out"][low] / ac["dem"][low])

    pgas = []
    pga_errs = []
    for code in range(8):
        block = model.read_table(path(f"model_pga_c{code}"), ["hpf", "pga"])
        band = block["x"] <= 100e6
        p, err = model.fit_pga(block["x"][band], block["pga"][band] / block["hpf"][band])
        pgas.append(p)
        pga_errs.append(err)
    errors["fit_pga_db"] = worst(pga_errs)
    # the block deck's code 7 against the core's, at the clock
    k = np.argmin(np.abs(f - model.F_CLK))
    core7 = np.abs(ac["pga"][hi][k] / ac["hpf"][hi][k])
    errors["pga7_core_db"] = 20 * np.log10(core7 / np.abs(model.pga_h(f[k:k + 1], pgas[7])[0]))

    n = model.read_table(path("model_noise"), ["total", "plate"])
    front = n["total"] - n["plate"]
    if np.any(front <= 0):
        raise model.ModelError("model_noise: the plate's share is not below the total")
    an = model.read_table(path("model_aafnoise"), ["aaf"])

    # compression: the preamp about its offset, the PGA's two stages at code 7
    names = ["field", "pre", "in1", "out1", "in2", "out2"]
    up = model.read_table(path("model_dc_up"), names)
    down = model.read_table(path("model_dc_down"), names)
    if up["x"][0] != 0 or down["x"][0] != 0:
        raise model.ModelError("model_dc: a half sweep that does not start at the operating point")
    dc = {name: np.concatenate([down[name][:0:-1], up[name]]) for name in ["x"] + names}
    mid = np.argmin(np.abs(dc["x"]))
    pre_c = model.Compression(dc["field"], dc["pre"], dc["field"][mid])
    st1 = model.Compression(dc["in1"], dc["out1"], dc["in1"][mid])
    st2 = model.Compression(dc["in2"], dc["out2"], dc["in2"][mid])

    def real_gain(h):
        return np.abs(h) * np.sign(h.real)

    f0 = np.array([model.F_CLK])
    after_pre = [real_gain(model.hpf_h(f0, hpf) * model.pga_h(f0, pgas[c]))[0] for c in range(8)]
    after_st1 = real_gain(model.pga_h(f0, pgas[7]))[0] / st1.gain
    # the preamp's curve at every code, at its gain to the PGA output; stage 2's at the codes of
    # g2 high (4 to 7); stage 1's at code 7, the only code whose degeneration it was taken at
    compression = [(pre_c, after_pre[c], (c,)) for c in range(8)]
    compression += [(st1, after_st1, (7,)), (st2, 1.0, (4, 5, 6, 7))]

    channel = model.Channel(plate_i, preamp, hpf, pgas, aaf, t_lead, switching, temp_c,
                            front_noise=(n["x"], front), aaf_noise=(an["x"], an["aaf"]),
                            compression=compression)
    # referred to the plate's sense terminals at the clock, code 7
    h = np.abs(channel.chain(n["x"][:1], 7)[0]) / (model.PLATE_SENS * plate_i)
    errors["vn_front_nv"] = 1e9 * np.sqrt(front[0]) / h
    errors["vn_plate_nv"] = 1e9 * np.sqrt(n["plate"][0]) / h
    return channel, errors


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    with ThreadPoolExecutor(2) as pool:
        tran = pool.submit(run, "benches/model_tran.sp", "model_tran", {},
                           ["vo_pos_v", "vo_neg_v", "vo_pos_early_v", "vo_neg_early_v"])
        ac = run("benches/model_ac.sp", "model_ac", {}, ["i_plate_ma"])
        run("benches/model_pga.sp", "model_pga", {}, ["model_pga_done"])
        dm = run("benches/model_demod.sp", "model_demod", {}, SWITCHING)
        tr = tran.result()
    try:
        switching = [dm[name] * 1e-9 for name in SWITCHING]
        channel, errors = build(folder, ac["i_plate_ma"] * 1e-3, t_lead_s("benches/harness.sp"),
                                switching, temp_c)
        gains = [channel.gain_db(code) for code in range(8)]
        snr = channel.snr_db(7)
        sfdr = channel.sfdr_db(7)
        gain4_tr = transistor_gain_db(tr["vo_pos_v"], tr["vo_neg_v"])
        drift = gain4_tr - transistor_gain_db(tr["vo_pos_early_v"], tr["vo_neg_early_v"])
        saved = channel.compression
        channel.compression = ()
        compression7 = channel.gain_db(7) - gains[7]
        channel.compression = saved
    except model.ModelError as err:
        fail(str(err))
    figures = {f"gain_c{code}_db": g for code, g in enumerate(gains)}
    figures.update(snr_db=snr, sfdr_db=sfdr, gain4_tr_db=gain4_tr,
                   gain4_err_db=gains[4] - gain4_tr, gain4_drift_db=drift,
                   compression7_db=compression7, i_plate_ma=ac["i_plate_ma"])
    figures.update({name: dm[name] for name in SWITCHING})
    figures.update(errors)
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        fail(f"no finite value for {', '.join(bad)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main()
