"""The datasheet's plots, from the run folders of a sign-off run: plots.py [BUILD] [OUTDIR]"""
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]
TEMP = {"typ": 27, "slow_hot": 105, "slow_cold": -40, "fast_hot": 105, "fast_cold": -40}
ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))


def fail(msg):
    sys.exit(f"plots.py: {msg}")


def need(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing: run the sign-off first")
    return path


def figure(name, outdir, xlabel, ylabel, title, legend=True):
    plt.xlabel(xlabel)
    plt.ylabel(ylabel)
    plt.title(title)
    if legend:
        plt.legend(fontsize=8)
    plt.grid(alpha=0.3, which="both")
    path = os.path.join(outdir, name)
    plt.tight_layout()
    plt.savefig(path, dpi=80)
    plt.close()
    print(f"plots.py: wrote {path}")


def figures(path):
    """The "name = number" lines of a bench's log."""
    out = {}
    with open(need(path)) as f:
        for line in f:
            m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", line)
            if m:
                out[m.group(1)] = float(m.group(2))
    return out


def model_folder(build, corner):
    return os.path.join(build, "signoff/nashrx/spec/model", corner)


def channel(build, corner):
    """The model built from the model bench's files of a corner, as the bench built it."""
    import model as bench   # benches/model.py
    folder = model_folder(build, corner)
    fig = figures(os.path.join(folder, "command.log"))
    try:
        switching = [fig[name] * 1e-9 for name in bench.SWITCHING]
        ch, _ = bench.build(folder, fig["i_plate_ma"] * 1e-3,
                            bench.t_lead_s(os.path.join(ROOT, "benches/harness.sp")),
                            switching, TEMP[corner])
    except KeyError as err:
        fail(f"{folder}/command.log has no figure {err}")
    except bench.model.ModelError as err:
        fail(str(err))
    return ch, bench.model, fig


def gain(build, outdir):
    plt.figure(figsize=(6, 3.2))
    for corner in CORNERS:
        fig = figures(os.path.join(model_folder(build, corner), "command.log"))
        try:
            g = [fig[f"gain_c{c}_db"] for c in range(8)]
        except KeyError as err:
            fail(f"the model bench at {corner} printed no {err}")
        plt.plot(range(8), g, marker="o", ms=3, label=corner)
    figure("datasheet_gain.png", outdir, "code", "channel gain (dB), plate sense to output",
           "gain per code (model)")


def transfer(build, outdir):
    ch, m, _ = channel(build, "typ")
    fields = np.linspace(-1.0, 1.0, 21) * m.B_FS
    try:
        out = np.array([ch.output(7, b) for b in fields])
    except m.ModelError as err:
        fail(f"transfer at typ: {err}")
    line = out[-1] * fields / fields[-1]
    plt.figure(figsize=(6, 3.2))
    plt.plot(fields * 1e3, out, marker="o", ms=3, label="output")
    plt.plot(fields * 1e3, 1e3 * (out - line), ls="--", label="its deviation from the line through full scale, mV")
    figure("datasheet_transfer.png", outdir, "field at the plate (mT), up to full scale",
           "outp - outn (V)", "output against field, code 7, typ (model)")


def noise(build, outdir):
    ch, m, fig = channel(build, "slow_hot")
    n = m.read_table(os.path.join(model_folder(build, "slow_hot"), "model_noise"), ["total", "plate"])
    h = np.abs(ch.chain(n["x"], 7)) / (m.PLATE_SENS * fig["i_plate_ma"] * 1e-3)
    plt.figure(figsize=(6, 3.2))
    plt.semilogx(n["x"], 1e9 * np.sqrt(n["total"] - n["plate"]) / h, marker="o", label="front end")
    plt.semilogx(n["x"], 1e9 * np.sqrt(n["plate"]) / h, marker="s", label="plate (700 Ohm)")
    plt.ylim(bottom=0)
    figure("datasheet_noise.png", outdir, "frequency (Hz): the clock's odd harmonics",
           "nV/rtHz at the plate's sense terminals", "noise density, slow_hot, code 7 (.noise)")


def wake(build, outdir):
    data = np.loadtxt(need(os.path.join(build, "signoff/nashrx/spec/wake/typ/wake.wave.txt")))
    t, vd, rdy = data[:, 0], data[:, 1], data[:, 3]
    plt.figure(figsize=(6, 3.2))
    plt.plot(t * 1e6, vd, label="outp - outn (V)")
    plt.plot(t * 1e6, rdy, label="rdy (V)")
    plt.axvline(2.0, color="grey", lw=0.8, ls=":")
    figure("datasheet_wake.png", outdir, "time (us); pd released at 2 us", "V",
           "wake from power-down, typ, full scale, code 7")


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build"
    outdir = sys.argv[2] if len(sys.argv) > 2 else "doc"
    gain(build, outdir)
    transfer(build, outdir)
    noise(build, outdir)
    wake(build, outdir)


if __name__ == "__main__":
    main()
