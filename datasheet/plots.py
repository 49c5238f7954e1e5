"""The datasheet's plots, from the run folders of a sign-off run: plots.py [BUILD] [OUTDIR]"""
import os
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_hot", "fast_cold"]


def fail(msg):
    sys.exit(f"plots.py: {msg}")


def need(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing: run the sign-off first")
    return path


def figure(name, outdir):
    path = os.path.join(outdir, name)
    plt.tight_layout()
    plt.savefig(path, dpi=80)
    plt.close()
    print(f"plots.py: wrote {path}")


def wake(build, outdir):
    data = np.loadtxt(need(os.path.join(build, "signoff/nashrx/spec/wake/typ/wake.wave.txt")))
    t, vd, rdy = data[:, 0], data[:, 1], data[:, 3]
    plt.figure(figsize=(6, 3.2))
    plt.plot(t * 1e6, vd, label="outp - outn (V)")
    plt.plot(t * 1e6, rdy, label="rdy (V)")
    plt.axvline(2.0, color="grey", lw=0.8, ls=":")
    plt.xlabel("time (us); pd released at 2 us")
    plt.ylabel("V")
    plt.title("wake from power-down, typ, full scale, code 7")
    plt.legend(loc="lower right")
    plt.grid(alpha=0.3)
    figure("datasheet_wake.png", outdir)


def main():
    build = sys.argv[1] if len(sys.argv) > 1 else "build"
    outdir = sys.argv[2] if len(sys.argv) > 2 else "doc"
    wake(build, outdir)


if __name__ == "__main__":
    main()
