"""nashrx error and noise model.

The channel as its blocks measure in circuit: the plate's Hall voltage, chopped at the clock,
through the preamplifier, the high-pass filter and the PGA (each a fitted transfer function),
the PGA's compression from its DC transfer at code 7, the square-wave demodulation with the
field's lead and the switches' measured times, and the AAF. ngspice has no periodic noise
analysis, so the channel's noise is an estimate: the front end's .noise at the clock's odd
harmonics, folded to baseband by the demodulator's square wave.
"""
import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23

# plate: 0.032 V/(mA T) at 2 mA, 700 Ohm; full scale 1.25 mT gives 80 uV
PLATE_SENS = 32.0              # V/(A T)
PLATE_I0 = 2e-3                # A
PLATE_R = 700.0                # Ohm
B_FS = 1.25e-3                 # T
V_FS_PLATE = PLATE_SENS * PLATE_I0 * B_FS

F_CLK = 2e6
T_CLK = 1 / F_CLK
FIELD_EDGE = 1e-9              # the bench field's edges
BAND = 40e3                    # the output band
BAND_LOW = 10.0
HARMONICS = 99                 # highest harmonic of the chopped signal
GRID = 4000                    # points a clock period


class ModelError(Exception):
    pass


# ---- data files (ngspice wrdata with vector names; a complex vector takes two columns)

def read_table(path, names):
    try:
        with open(path) as f:
            head = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as err:
        raise ModelError(f"{path}: {err.strerror}")
    if not head or len(rows) < 2:
        raise ModelError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path}: a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: ragged or non-finite data")
    table = {"x": data[:, 0]}
    col = 1
    while col < len(head):
        name = head[col]
        if col + 1 < len(head) and head[col + 1] == name:
            table[name] = data[:, col] + 1j * data[:, col + 1]
            col += 2
        else:
            table[name] = data[:, col]
            col += 1
    missing = [n for n in names if n not in table]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return table


# ---- block transfer functions

def lowpass2(s, w1, w2):
    return 1 / ((1 + s / w1) * (1 + s / w2))


def highpass(s, tau):
    return s * tau / (1 + s * tau)


def preamp_h(f, p):
    # a doublet near 0.5 MHz (the gain is a few tenths of a dB higher below it), three poles
    a0, wz, wp, w1, w2, w3 = p
    s = 2j * np.pi * f
    return a0 * (1 + s / wz) / (1 + s / wp) * lowpass2(s, w1, w2) / (1 + s / w3)


def hpf_h(f, p):
    k, tau = p
    return k * highpass(2j * np.pi * f, tau)


def pga_h(f, p):
    g, tau, w1, w2 = p
    s = 2j * np.pi * f
    return g * highpass(s, tau) * lowpass2(s, w1, w2)


def aaf_h(f, p):
    a0, f0, q, fp = p
    s = 1j * f / f0
    return a0 / (s * s + s / q + 1) / (1 + 1j * f / fp)


def fit(h, f, meas, guess, scale):
    """Least squares on log(model/measured): gain in nepers and phase in radians alike. The
    parameters after the first are fitted on a log scale, so that they stay positive."""
    def unpack(x):
        return [x[0] * scale[0]] + [np.exp(v) * sc for v, sc in zip(x[1:], scale[1:])]

    def resid(x):
        r = np.log(h(f, unpack(x)) / meas)
        return np.concatenate([r.real, np.angle(h(f, unpack(x)) / meas)])

    x0 = [guess[0] / scale[0]] + [np.log(g / sc) for g, sc in zip(guess[1:], scale[1:])]
    sol = least_squares(resid, x0, method="lm", max_nfev=4000)
    p = unpack(sol.x)
    err_db = np.max(np.abs(20 * np.log10(np.abs(h(f, p) / meas))))
    return p, err_db


def fit_preamp(f, h):
    a = np.abs(h[np.argmin(np.abs(f - F_CLK))]) * np.sign(h[0].real)
    guess = [a] + [2 * np.pi * fc for fc in (1e6, 1.2e6, 100e6, 200e6, 400e6)]
    return fit(preamp_h, f, h, guess, [1.0, 1e7, 1e7, 1e8, 1e8, 1e8])


def fit_hpf(f, h):
    return fit(hpf_h, f, h, [np.abs(h[-1]) * np.sign(h[-1].real), 0.3e-6], [1.0, 1e-6])


def fit_pga(f, h):
    a = np.abs(h[np.argmin(np.abs(f - F_CLK))]) * np.sign(h[np.argmin(np.abs(f - F_CLK))].real)
    return fit(pga_h, f, h, [a, 1.6e-6, 2 * np.pi * 50e6, 2 * np.pi * 300e6], [1.0, 1e-6, 1e8, 1e8])


def fit_aaf(f, h):
    return fit(aaf_h, f, h, [np.abs(h[0]) * np.sign(h[0].real), 40e3, 0.7, 200e3],
               [1.0, 1e4, 1.0, 1e5])


# ---- static compression

class Compression:
    """The DC transfer of a stage, y = f(x) about its operating point x0, as a map from the
    linear output to the actual one: n(v) = f(x0 + v/g) - f(x0), g the slope at x0. The fit
    takes the sweep only as far out from x0 as the slope stays above half its value there, so
    that a clipped end does not bend it."""

    def __init__(self, x, y, x0, degree=7):
        order = np.argsort(x)
        x, y = x[order], y[order]
        if len(x) < degree + 2 or np.any(np.diff(x) <= 0):
            raise ModelError("DC transfer: too few or repeated points")
        slope = np.gradient(y, x)
        at = np.argmin(np.abs(x - x0))
        steep = np.abs(slope) >= 0.5 * np.abs(slope[at])
        lo = at
        while lo > 0 and steep[lo - 1]:
            lo -= 1
        hi = at
        while hi < len(x) - 1 and steep[hi + 1]:
            hi += 1
        x, y = x[lo:hi + 1], y[lo:hi + 1]
        if len(x) < degree + 2:
            raise ModelError("DC transfer: too few points before it clips")
        self.poly = np.polynomial.Polynomial.fit(x, y, degree)
        self.x0 = x0
        self.gain = self.poly.deriv()(x0)
        if self.gain == 0:
            raise ModelError("DC transfer: no gain at the operating point")
        self.span = (x[0], x[-1])

    def __call__(self, v):
        x = self.x0 + v / self.gain
        if np.min(x) < self.span[0] or np.max(x) > self.span[1]:
            raise ModelError("signal beyond the DC sweep")
        return self.poly(x) - self.poly(self.x0)


# ---- square waves

def interval_coeffs(k, start, stop):
    """Fourier coefficients of the wave that is 1 on [start, stop) and 0 elsewhere in a clock
    period."""
    k = np.asarray(k, dtype=float)
    w = 2 * np.pi * F_CLK
    with np.errstate(divide="ignore", invalid="ignore"):
        c = (np.exp(-1j * k * w * start) - np.exp(-1j * k * w * stop)) / (1j * k * w * T_CLK)
    return np.where(k == 0, (stop - start) / T_CLK, c)


def square_coeffs(k, start, stop):
    """Fourier coefficients of the wave that is -1 on [start, stop) and +1 elsewhere."""
    k = np.asarray(k, dtype=float)
    return np.where(k == 0, 1.0, 0.0) - 2 * interval_coeffs(k, start, stop)


def in_interval(t, start, stop):
    return np.mod(t - start, T_CLK) < np.mod(stop - start, T_CLK)


class Channel:
    """t_lead: the field's lead on the clock edge. switching: the demodulator's times after the
    clock edge, (straight off, crossed on, crossed off, straight on); in each gap between an
    opening and the next closing its output holds the last value."""

    def __init__(self, plate_i, preamp, hpf, pga, aaf, t_lead, switching, temp_c,
                 front_noise=None, aaf_noise=None, compression=()):
        self.plate_i = plate_i
        self.preamp, self.hpf, self.pga, self.aaf = preamp, hpf, pga, aaf
        self.t_lead = t_lead
        s_off, x_on, x_off, s_on = switching
        if not s_off <= x_on <= x_off <= s_on <= s_off + T_CLK:
            raise ModelError("demodulator: switching times out of order")
        self.switching = switching
        self.temp_k = temp_c + 273.15
        self.front_noise = front_noise      # (f, V^2/Hz at the PGA output, plate's share excluded)
        self.aaf_noise = aaf_noise          # (f, V^2/Hz at the output)
        self.compression = compression      # [(Compression, gain from its stage to the PGA output, codes)]

    def chain(self, f, code):
        """Field (T) to the PGA output (V)."""
        return (PLATE_SENS * self.plate_i * preamp_h(f, self.preamp) * hpf_h(f, self.hpf)
                * pga_h(f, self.pga[code]))

    def field_coeffs(self, k):
        # -1 while the clock is high, t_lead early; the edges' ramps as a sinc
        start = -self.t_lead + FIELD_EDGE / 2
        return square_coeffs(k, start, start + T_CLK / 2) * np.sinc(k * F_CLK * FIELD_EDGE)

    def harmonics(self, code, field=B_FS):
        """The PGA output's harmonics Y_k, k = 1..HARMONICS."""
        k = np.arange(1, HARMONICS + 1)
        return k, field * self.field_coeffs(k) * self.chain(k * F_CLK, code)

    def pga_wave(self, code, field=B_FS):
        t = np.arange(GRID) * T_CLK / GRID
        k, yk = self.harmonics(code, field)
        y = 2 * np.real(np.exp(2j * np.pi * F_CLK * np.outer(t, k)) @ yk)
        return t, y

    def compress(self, y, code):
        for stage, gain, codes in self.compression:
            if code in codes:
                y = gain * stage(y / gain)
        return y

    def demod_coeffs(self, k):
        # +1 while straight, -1 while crossed, 0 in the gaps
        s_off, x_on, x_off, s_on = self.switching
        return interval_coeffs(k, s_on - T_CLK, s_off) - interval_coeffs(k, x_on, x_off)

    def demod_wave(self, t):
        s_off, x_on, x_off, s_on = self.switching
        return (in_interval(t, s_on - T_CLK, s_off).astype(float)
                - in_interval(t, x_on, x_off).astype(float))

    def demodulate(self, code, scale=1.0, wave=None):
        """Mean of the demodulator's output: the PGA output times +-1, and in each gap the value
        held at its opening. The linear part exactly, from the harmonics; what compression
        changes on the time grid."""
        s_off, x_on, x_off, s_on = self.switching
        k, yk = self.harmonics(code)

        def at(t):
            return 2 * np.real(np.sum(yk * np.exp(2j * np.pi * k * F_CLK * t)))

        def held(y_off_s, y_off_x):
            return ((x_on - s_off) * y_off_s - (s_on - x_off) * y_off_x) / T_CLK

        linear = 2 * np.real(np.sum(yk * np.conj(self.demod_coeffs(k))))
        linear += held(at(s_off), at(x_off))
        t, y = wave if wave is not None else self.pga_wave(code)
        y = scale * y
        change = np.mean(self.demod_wave(t) * (self.compress(y, code) - y))
        ends = scale * np.array([at(s_off), at(x_off)])
        change += held(*(self.compress(ends, code) - ends))
        return scale * linear + change

    def output(self, code, field=B_FS):
        return self.aaf[0] * self.demodulate(code, field / B_FS)

    def gain_db(self, code):
        """Output for the full-scale field over the plate's nominal 80 uV."""
        v = self.output(code)
        if v <= 0:
            raise ModelError(f"code {code}: output {v:.3g} V for a positive field")
        return 20 * np.log10(v / V_FS_PLATE)

    def folded_noise(self, code):
        """Baseband noise density at the demodulator's output (V^2/Hz): the PGA output's noise
        at each odd harmonic k, times 2 |c_k|^2 of the demodulating wave. Beyond the last
        harmonic in .noise the front end's noise follows the chain's response."""
        f_n, s_front = self.front_noise
        k = np.arange(1, HARMONICS + 1, 2)
        f = k * F_CLK
        chain = np.abs(self.chain(f, code) / (PLATE_SENS * self.plate_i)) ** 2
        plate = 4 * BOLTZMANN * self.temp_k * PLATE_R * chain
        last = f_n[-1]
        front = np.where(f <= last * 1.0001, np.interp(f, f_n, s_front),
                         s_front[-1] * chain / chain[np.argmin(np.abs(f - last))])
        # the gaps counted half to each phase
        s_off, x_on, x_off, s_on = self.switching
        m = square_coeffs(k, (s_off + x_on) / 2, (x_off + s_on) / 2)
        return np.sum(2 * np.abs(m) ** 2 * (plate + front))

    def snr_db(self, code=7):
        f = np.geomspace(BAND_LOW, BAND, 400)
        aaf = np.abs(aaf_h(f, self.aaf)) ** 2
        f_a, s_aaf = self.aaf_noise
        noise = np.trapezoid(self.folded_noise(code) * aaf
                             + np.exp(np.interp(np.log(f), np.log(f_a), np.log(s_aaf))), f)
        amplitude = self.output(code)
        return 10 * np.log10(amplitude ** 2 / 2 / noise)

    def sfdr_db(self, code=7, f_sine=5e3, points=64):
        """A full-scale sine of the field: the baseband output at each sample is the
        demodulated mean of the compressed chopped signal, then the AAF at each harmonic."""
        u = np.sin(2 * np.pi * np.arange(points) / points)
        wave = self.pga_wave(code)
        out = np.array([self.demodulate(code, v, wave) for v in u])
        spec = np.abs(np.fft.rfft(out))[1:points // 2]
        h = np.arange(1, points // 2)
        return sfdr_from_spectrum(spec * np.abs(aaf_h(h * f_sine, self.aaf)))


def sfdr_from_spectrum(spec):
    """The fundamental, spec[0], over the largest of the harmonics after it."""
    return 20 * np.log10(spec[0] / max(np.max(spec[1:]), spec[0] * 1e-12))
