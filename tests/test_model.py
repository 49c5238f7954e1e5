#!/usr/bin/env python3
# model/nashrx.py and benches/model.py against hand-worked answers, and their refusal of bad input
import importlib.util
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import nashrx as model  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

T = model.T_CLK
NONE = 1e15            # a pole or corner that is not there
TAU = 5e-9             # the one pole of the test channel


def channel(t_lead=0.0, t_cross=0.0, t_straight=T / 2, gain=10.0, compression=(), gap=0.0):
    # plate 2 mA, preamp 100 with one pole at TAU, PGA gain, AAF 1: 80 uV x 100 x gain for a
    # square field that the demodulator meets at its edges
    preamp = [100.0, 1.0, 1.0, 1 / TAU, NONE, NONE]
    hpf = [1.0, 1.0]
    pga = [[gain, 1.0, NONE, NONE]] * 8
    aaf = [1.0, 1e9, 0.7, 1e12]
    switching = (t_cross - gap, t_cross, t_straight - gap, t_straight)
    return model.Channel(2e-3, preamp, hpf, pga, aaf, t_lead, switching, 27.0,
                         compression=compression)


def mean_one_pole(delay):
    # a +-1 square wave through one pole TAU, demodulated by a square wave delay late:
    # y = 1 - A exp(-t/TAU) each half period, A = 2 / (1 + exp(-T/(2 TAU)))
    a = 2 / (1 + math.exp(-T / (2 * TAU)))
    whole = 1 - (4 * TAU / T) * math.tanh(T / (4 * TAU))
    return whole - (4 / T) * (delay - a * TAU * (1 - math.exp(-delay / TAU)))


def expect_error(call):
    try:
        call()
    except model.ModelError:
        return True
    return False


def check_gain():
    model.FIELD_EDGE = 0.0
    got = channel().gain_db(4)
    want = 20 * math.log10(1000 * mean_one_pole(0.0))
    return abs(got - want) < 0.002, f"{got:.4f} dB, want {want:.4f}"


def check_lead():
    # the demodulator 10 ns late; 10 ns early reads 0.06 dB lower still, a sign slip 0.4 dB
    model.FIELD_EDGE = 0.0
    got = channel(t_cross=10e-9, t_straight=T / 2 + 10e-9).gain_db(4)
    want = 20 * math.log10(1000 * mean_one_pole(10e-9))
    early = channel(t_cross=-10e-9, t_straight=T / 2 - 10e-9).gain_db(4)
    return abs(got - want) < 0.002 and early < want - 0.3, f"{got:.4f} dB, want {want:.4f}; early {early:.4f}"


def check_field_lead():
    # a field 10 ns early is the demodulator 10 ns late
    model.FIELD_EDGE = 0.0
    got = channel(t_lead=10e-9).gain_db(4)
    want = 20 * math.log10(1000 * mean_one_pole(10e-9))
    return abs(got - want) < 0.002, f"{got:.4f} dB, want {want:.4f}"


def check_gap():
    # the break-before-make gap, 4 ns after each field edge: the output holds the value at the
    # opening, 1 - A exp(-T/(2 TAU)) of the half period before, then follows -y. The held value
    # sits on the kink at the field's edge, where 99 harmonics read 0.014 dB off; tracking
    # through the gap instead of holding reads 0.19 dB low
    model.FIELD_EDGE = 0.0
    g = 4e-9
    a = 2 / (1 + math.exp(-T / (2 * TAU)))
    want = (2 / T) * (g * (1 - a * math.exp(-T / (2 * TAU))) + (T / 2 - g)
                      - a * TAU * (math.exp(-g / TAU) - math.exp(-T / (2 * TAU))))
    got = channel(t_cross=g, t_straight=T / 2 + g, gap=g).gain_db(4)
    want = 20 * math.log10(1000 * want)
    return abs(got - want) < 0.03, f"{got:.4f} dB, want {want:.4f}"


def check_order():
    # switching times out of order must not pass
    model.FIELD_EDGE = 0.0
    return expect_error(lambda: channel(t_cross=0.0, t_straight=T / 2, gap=-2e-9)), "no error"


def check_swapped_edges():
    # crossed and straight times swapped: the output turns negative, which must not pass
    model.FIELD_EDGE = 0.0
    return expect_error(lambda: channel(t_cross=T / 2, t_straight=T).gain_db(4)), "no error"


def check_noise_fold():
    # white noise at the PGA output, an ideal square wave: the same density at baseband, less
    # the harmonics above the 99th (8 / pi^2 x sum of 1/k^2 over odd k > 99: 0.00405)
    model.FIELD_EDGE = 0.0
    ch = channel()
    ch.preamp = [100.0, 1.0, 1.0, NONE, NONE, NONE]
    f = np.arange(1, 16, 2) * model.F_CLK
    front = 1e-12
    ch.front_noise = (f, np.full(len(f), front))
    plate = 4 * model.BOLTZMANN * 300.15 * 700 * 1000.0 ** 2
    got = ch.folded_noise(4)
    want = (plate + front) * (1 - 0.00405)
    return abs(got / want - 1) < 2e-4, f"{got:.5g}, want {want:.5g}"


def check_snr():
    # flat AAF: noise over 10 Hz to 40 kHz; the sine's amplitude is the full-scale output
    model.FIELD_EDGE = 0.0
    ch = channel()
    ch.preamp = [100.0, 1.0, 1.0, NONE, NONE, NONE]
    f = np.arange(1, 16, 2) * model.F_CLK
    ch.front_noise = (f, np.full(len(f), 1e-12))
    ch.aaf_noise = (np.array([10.0, 40e3]), np.array([1e-30, 1e-30]))
    amplitude = 0.08 * (1 - 0.00405)
    noise = ch.folded_noise(7) * (40e3 - 10)
    want = 10 * math.log10(amplitude ** 2 / 2 / noise)
    got = ch.snr_db(7)
    return abs(got - want) < 0.01, f"{got:.3f} dB, want {want:.3f}"


def check_compression():
    # tanh about 0: the map is tanh itself; about 0.5, slope 1 - tanh(0.5)^2
    x = np.linspace(-1, 1, 161)
    c = model.Compression(x, np.tanh(x), 0.0)
    ok = abs(c(0.5) - math.tanh(0.5)) < 1e-3
    c2 = model.Compression(x, np.tanh(x), 0.5)
    g = 1 - math.tanh(0.5) ** 2
    ok2 = abs(c2(0.1) - (math.tanh(0.5 + 0.1 / g) - math.tanh(0.5))) < 1e-3
    beyond = expect_error(lambda: c(3.0))
    return ok and ok2 and beyond, f"{c(0.5):.5f}, {c2(0.1):.5f}"


def check_clipped():
    # v - v^3/30 clipped at +-1.2 (x about 1.25) and swept to +-2: the clipped ends are left out
    x = np.linspace(-2, 2, 161)
    c = model.Compression(x, np.clip(x - x ** 3 / 30, -1.2, 1.2), 0.0)
    want = 0.5 - 0.5 ** 3 / 30
    beyond = expect_error(lambda: c(1.5))
    return abs(c(0.5) - want) < 1e-4 and c.span[1] < 1.3 and beyond, f"{c(0.5):.6f}, want {want:.6f}; span {c.span}"


def check_sfdr():
    # a cubic at the PGA output, v - v^3/30: HD3 of a sine of peak Y is (Y^3/120) against
    # Y - Y^3/40 for a square chopped signal; the one-pole chopped signal is near enough
    model.FIELD_EDGE = 0.0
    x = np.linspace(-1.5, 1.5, 121)
    cubic = model.Compression(x, x - x ** 3 / 30, 0.0)
    ch = channel(gain=100.0, compression=[(cubic, 1.0, (7,))])
    y = 0.8
    want = 20 * math.log10((y - y ** 3 / 40) / (y ** 3 / 120))
    got = ch.sfdr_db(7)
    return abs(got - want) < 1.0, f"{got:.2f} dB, want {want:.2f}"


def check_worst_spur():
    # the largest spur, in either order
    a = model.sfdr_from_spectrum(np.array([1.0, 0.01, 0.001]))
    b = model.sfdr_from_spectrum(np.array([1.0, 0.001, 0.01]))
    return abs(a - 40) < 1e-9 and abs(b - 40) < 1e-9, f"{a}, {b}"


def check_fit():
    # one PGA code: gain 50, link 1.6 us, poles 30 and 200 MHz, recovered from its response
    f = np.geomspace(200e3, 100e6, 40)
    p = [50.0, 1.6e-6, 2 * np.pi * 30e6, 2 * np.pi * 200e6]
    got, err = model.fit_pga(f, model.pga_h(f, p))
    ok = abs(got[0] / 50 - 1) < 1e-4 and abs(got[2] / p[2] - 1) < 1e-3 and err < 1e-3
    neg, _ = model.fit_pga(f, -model.pga_h(f, p))
    return ok and neg[0] < 0, f"{got[0]:.4f}, {got[2] / 2 / np.pi / 1e6:.3f} MHz; inverted {neg[0]:.3f}"


def check_worst_fit():
    # the worst code's fit error, in either order
    a = bench.worst([0.01, 0.4, 0.02])
    b = bench.worst([0.4, 0.01, 0.02])
    c = bench.worst([0.02, 0.01, 0.4])
    return a == b == c == 0.4, f"{a} {b} {c}"


def check_table():
    t = model.read_table(os.path.join(CASES, "model_table.txt"), ["pre", "hpf", "gain"])
    ok = (t["pre"][1] == 4 - 1j and t["hpf"][0] == 0.5 - 0.5j and t["gain"][1] == 6.0
          and t["x"][1] == 2e6)
    return ok, str(t)


def check_bad_tables():
    path = os.path.join(CASES, "model_table.txt")
    bad = [lambda: model.read_table(os.path.join(CASES, "model_table_garbled.txt"), ["pre"]),
           lambda: model.read_table(os.path.join(CASES, "model_table_ragged.txt"), ["pre"]),
           lambda: model.read_table(os.path.join(CASES, "no_such_table.txt"), ["pre"]),
           lambda: model.read_table(path, ["pre", "dem"])]
    refused = [expect_error(call) for call in bad]
    return all(refused), str(refused)


def check_bench_gain():
    # (0.33 + 0.31) / 2 = 0.32 V over 80 uV: 4000, 72.0412 dB; the signs swapped must fail
    got = bench.transistor_gain_db(0.33, -0.31)
    swapped = expect_error(lambda: bench.transistor_gain_db(-0.31, 0.33))
    return abs(got - 72.0412) < 1e-4 and swapped, f"{got:.4f}"


def check_lead_file():
    got = bench.t_lead_s(os.path.join(CASES, "harness_lead.sp"))
    bad = expect_error(lambda: bench.t_lead_s(os.path.join(CASES, "harness_no_lead.sp")))
    missing = expect_error(lambda: bench.t_lead_s(os.path.join(CASES, "no_such_harness.sp")))
    return abs(got - 12e-9) < 1e-18 and bad and missing, f"{got}"


def main():
    failures = 0
    edge = model.FIELD_EDGE
    for name, check in list(globals().items()):
        if not name.startswith("check_"):
            continue
        try:
            ok, detail = check()
        except Exception as err:
            ok, detail = False, f"{type(err).__name__}: {err}"
        model.FIELD_EDGE = edge
        failures += not ok
        print(("ok   " if ok else "FAIL ") + name[6:] + ("" if ok else f": {detail}"))
    print(f"test_model: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
