"""The Langmuir probe the driver sweeps, and the swept-probe analysis a user runs on the sweep.

Probe current, drawn from the driver's output (electron collection positive, as in PlasmaPy):

    I(V) = Ies exp((V - Vp) / Te) - Iis    for V < Vp
    I(V) = Ies - Iis                       for V >= Vp
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from sitbias.options import read_lines

IIS = 1e-3  # ion saturation current, A
IES = 2e-3  # electron saturation current, A
VP = 3.0  # plasma potential, V
TE = 0.25  # electron temperature, V

SWEEP_LOW = 1.5  # V
SWEEP_HIGH = 3.0  # V
SWEEP_TIME = 10e-3  # s
SAMPLE_RATE = 20e6  # S/s, twenty samples a period of a 1 MHz ripple

MIN_POINTS = 8


def current(voltage, iis=IIS, ies=IES, vp=VP, te=TE):
    """Probe current in A at the applied voltage in V."""
    v = np.asarray(voltage, dtype=float)
    return ies * np.exp(np.minimum(v - vp, 0.0) / te) - iis


def ramp(rate_hz=SAMPLE_RATE, duration=SWEEP_TIME, low=SWEEP_LOW, high=SWEEP_HIGH):
    """Time in s and intended probe voltage in V of one sweep, both ends included."""
    t = np.arange(round(rate_hz * duration) + 1) / rate_hz
    return t, low + (high - low) * t / duration


@dataclass(frozen=True)
class ProbeFit:
    te: float  # electron temperature, V
    iis: float  # ion saturation current, A, positive
    vf: float  # floating potential, V
    vp: float  # plasma potential, V


def _checked(voltage, current):
    v = np.asarray(voltage, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError(f"voltage {v.shape} and current {i.shape} must be 1-D of one length")
    if v.size < MIN_POINTS:
        raise ValueError(f"{v.size} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("voltage or current holds a non-finite value")
    if np.any(np.diff(v) <= 0):
        raise ValueError("voltage must rise strictly through the sweep")
    return v, i


def _knee(v, i):
    """Index of the plasma potential: the steepest point, where the exponential ends."""
    return int(np.argmax(np.gradient(i, v)))


def _crossing(v, i):
    """Floating potential: the first rise of the current through zero, interpolated."""
    rising = np.flatnonzero((i[:-1] < 0) & (i[1:] >= 0))
    if rising.size == 0:
        raise ValueError("the current does not cross zero")
    k = rising[0]
    return v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k])


def _exponential_fit(v, i, vp, vf):
    """(Ies, Te, Iis) of I = Ies exp((V - Vp)/Te) - Iis, fitted up to the knee."""
    if v.size < MIN_POINTS:
        raise ValueError(f"{v.size} points below the knee, at least {MIN_POINTS} needed")
    iis0 = max(-i[0], np.finfo(float).tiny)
    ies0 = i[-1] + iis0
    if ies0 <= iis0 or vp <= vf:
        raise ValueError("no rising exponential below the knee")
    te0 = (vp - vf) / np.log(ies0 / iis0)  # from I(Vf) = 0

    def model(x, ies, te, iis):
        return ies * np.exp((x - vp) / te) - iis

    try:
        (ies, te, iis), _ = curve_fit(model, v, i, p0=(ies0, te0, iis0), xtol=1e-12, ftol=1e-12)
    except RuntimeError as error:
        raise ValueError(f"the exponential fit below the knee failed: {error}") from error
    if te <= 0 or iis <= 0:
        raise ValueError(f"the exponential fit below the knee gave Te {te:.4g} V, Iis {iis:.4g} A")
    return ies, te, iis


def analyse(voltage, current):
    """Te, Iis, Vf and Vp of one swept-probe trace (intended voltage in V, measured current in A)."""
    v, i = _checked(voltage, current)
    knee = _knee(v, i)
    vp = v[knee]
    vf = _crossing(v[: knee + 1], i[: knee + 1])
    _, te_first, iis = _exponential_fit(v[: knee + 1], i[: knee + 1], vp, vf)
    window = (v >= vf - 2 * te_first) & (v <= vp - te_first / 2)
    if np.count_nonzero(window) < 2:
        low, high = vf - 2 * te_first, vp - te_first / 2
        raise ValueError(f"fewer than two points between {low:.4g} and {high:.4g} V")
    electron = i[window] + iis
    if np.any(electron <= 0):
        raise ValueError("the electron current I + Iis is not positive in the retarding region")
    slope, _ = np.polyfit(v[window], np.log(electron), 1)
    return ProbeFit(te=float(1 / slope), iis=float(iis), vf=float(vf), vp=float(vp))


def te_error_pct(intended, applied):
    """Error in % of the Te fitted against the intended voltage when the probe sees the applied one."""
    return (analyse(intended, current(applied)).te / TE - 1) * 100


def shaped_noise(frequency, density, rate, count, seed):
    """count Gaussian samples at rate S/s whose one-sided PSD is density (V^2/Hz) against frequency (Hz).

    The density is interpolated log-log, zero outside the table and at DC. The sequence is
    periodic over count samples (the shaping is circular).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("frequency must rise from above zero, and density must be positive")
    f = np.fft.rfftfreq(count, 1 / rate)
    inside = (f >= frequency[0]) & (f <= frequency[-1])
    psd = np.zeros_like(f)
    psd[inside] = np.exp(np.interp(np.log(f[inside]), np.log(frequency), np.log(density)))
    white = np.random.default_rng(seed).standard_normal(count)  # one-sided PSD 2 / rate
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(psd * rate / 2), n=count)


# COMMAND

def read_trace(path):
    """Voltage in V and current in A from a text file of two columns, commas or spaces between them."""
    lines = read_lines(path, ValueError)
    voltage, current = [], []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].replace(",", " ").split()
        if not text:
            continue
        try:
            values = [float(word) for word in text]
        except ValueError:
            values = []
        if len(values) != 2:
            raise ValueError(f"{path}: line {number} is not a voltage and a current: {line.strip()[:60]!r}")
        voltage.append(values[0])
        current.append(values[1])
    return voltage, current


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Fit Te, Iis, Vf and Vp to one swept-probe trace, with the probe current drawn from the driver "
                    "positive (electron collection).")
    parser.add_argument("trace", help="text file of two columns: intended probe voltage in V and probe current in A, "
                        "one sample a line, the voltage rising; # starts a comment")
    args = parser.parse_args(argv)

    try:
        fit = analyse(*read_trace(args.trace))
    except ValueError as error:
        print(f"probe: {error}", file=sys.stderr)
        return 1

    print(f"te_v = {fit.te:.6g}")
    print(f"iis_a = {fit.iis:.6g}")
    print(f"vf_v = {fit.vf:.6g}")
    print(f"vp_v = {fit.vp:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
