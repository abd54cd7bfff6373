"""Small-signal model of the sitbias loop with the probe on its output."""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import signal

CLOAD = 50e-12


# LOOP

@dataclass
class Loop:
    a0: float                      # open-loop DC gain, V/V
    p1: float                      # dominant pole, Hz
    p2: float                      # non-dominant pole, Hz
    beta: float                    # divider, v(fb)/v(out)
    ro: float                      # open-loop output resistance, ohm
    offset: float = 0.0            # input-referred, V
    cload: float = CLOAD
    supply_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e9]))
    supply_open: np.ndarray = field(default_factory=lambda: np.zeros(2, dtype=complex))  # Hs(f), out/vdd with the loop open

    def open_loop(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float)
        return self.a0 / ((1 + s / self.p1) * (1 + s / self.p2))

    def loop_gain(self, frequency):
        return self.beta * self.open_loop(frequency)

    def closed_loop(self, frequency):
        return self.open_loop(frequency) / (1 + self.loop_gain(frequency))

    def supply_path(self, frequency):
        """Hs(f), interpolated in magnitude and phase on a log frequency axis."""
        frequency = np.asarray(frequency, dtype=float)
        axis = np.log(self.supply_frequency)
        magnitude = np.interp(np.log(frequency), axis, np.log(np.abs(self.supply_open)))
        phase = np.interp(np.log(frequency), axis, np.unwrap(np.angle(self.supply_open)))
        return np.exp(magnitude + 1j * phase)

    def supply_transfer(self, frequency):
        return self.supply_path(frequency) / (1 + self.loop_gain(frequency))

    def output_impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        open_impedance = self.ro / (1 + s * self.ro * self.cload)
        return open_impedance / (1 + self.loop_gain(frequency))

    @property
    def dc_gain(self):
        return self.a0 / (1 + self.beta * self.a0)

    def bandwidth(self):
        """Closed-loop -3 dB frequency, found by bisection on a log axis."""
        target = self.dc_gain / np.sqrt(2)
        low, high = 1e-3 * self.p1, 1e3 * self.p2 * (1 + self.beta * self.a0)
        if abs(self.closed_loop(high)) >= target:
            raise ValueError("closed loop does not fall 3 dB below its DC gain")
        for _ in range(200):
            middle = np.sqrt(low * high)
            if abs(self.closed_loop(middle)) >= target:
                low = middle
            else:
                high = middle
        return float(np.sqrt(low * high))

    def output(self, vin):
        """Closed-loop DC output for a DAC voltage, with the offset at the input."""
        return self.dc_gain * (np.asarray(vin) + self.offset)


# PARAMETERS FROM THE BROKEN LOOP

def fit_open_loop(frequency, loop_gain, beta):
    """A0, p1 and p2 of a two-pole A(s) from a loop gain beta A(jf) measured through the break.

    A0 is read at the lowest frequency and p1 where A falls 3 dB below it. p2 is the single pole that
    gives the measured phase at the loop's crossover, so the model's closed loop meets the
    transistors' where it matters for the bandwidth.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.size < 10 or not np.all(np.isfinite(loop_gain)):
        raise ValueError("loop gain is short or non-finite")
    gain = np.abs(loop_gain) / beta

    # The lowest point already sits a little down the dominant pole, so A0 and p1 are
    # refined together.
    a0 = gain[0]
    for _ in range(4):
        p1 = falling_through(frequency, gain, a0 / np.sqrt(2), "open-loop gain never falls 3 dB")
        a0 = gain[0] * np.hypot(1, frequency[0] / p1)

    crossover = falling_through(frequency, np.abs(loop_gain), 1.0, "loop gain never crosses unity")
    phase = np.interp(np.log(crossover), np.log(frequency), np.unwrap(np.angle(loop_gain)))
    excess = -phase - np.arctan(crossover / p1)
    if not 0 < excess < np.pi / 2:
        raise ValueError(f"phase at crossover ({np.degrees(phase):.1f} deg) fits no second pole")
    p2 = crossover / np.tan(excess)
    return float(a0), float(p1), float(p2), float(crossover)


def falling_through(frequency, magnitude, level, failure):
    """Frequency where magnitude first falls below level, interpolated on log axes."""
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"{failure} inside the sweep")
    index = below[0]
    f1, f2 = np.log(frequency[index - 1]), np.log(frequency[index])
    m1, m2 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    return float(np.exp(f1 + (np.log(level) - m1) * (f2 - f1) / (m2 - m1)))


def bandwidth_of(frequency, response):
    """-3 dB frequency of a measured closed-loop response against its lowest-frequency gain."""
    magnitude = np.abs(np.asarray(response))
    return falling_through(np.asarray(frequency, dtype=float), magnitude, magnitude[0] / np.sqrt(2),
                           "response never falls 3 dB")


# NOISE

SPECTRA = ("inoise_spectrum", "onoise_spectrum")


def integrate_density(frequency, density):
    """Integral of a one-sided density over frequency, exact for power-law segments."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("density is negative or non-finite")
    total = 0.0
    for f1, f2, s1, s2 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s1 == 0 or s2 == 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return float(total)


def device_densities(names, waves):
    """Each device's output noise density (V^2/Hz), from ngspice's per-generator vectors.

    A device's total heads its generators: onoise.m.X with onoise.m.X.id and onoise.m.X.1overf for
    a MOSFET, onoise_r.X with onoise_r.X_thermal and onoise_r.X_1overf for a resistor, onoise_d.X
    with onoise_d.X_id for a diode. Any other vector than the sweep and the two spectra voids the run.
    """
    vectors = [name for name in names[1:] if name not in SPECTRA]
    unknown = [name for name in vectors if not name.startswith(("onoise.", "onoise_"))]
    if unknown:
        raise ValueError(f"unknown noise vector {unknown[0]}")
    present = set(vectors)
    heads = {}
    for name in vectors:
        heads[name] = [name[:cut] for cut in range(len(name)) if name[cut] in "._" and name[:cut] in present]
    totals = {head for found in heads.values() for head in found}
    for name in vectors:
        if name not in totals and not heads[name]:
            raise ValueError(f"noise vector {name} is neither a device's total nor one of its generators")
        if name in totals and heads[name]:
            raise ValueError(f"noise vector {name} is both a device's total and a generator of {heads[name][0]}")
    if not totals:
        raise ValueError("noise results carry no per-device contributions")
    return {name[len("onoise") + 1:]: np.real(np.asarray(waves[name], dtype=float)) for name in sorted(totals)}


def output_noise(frequency, devices, transistor_gain, loop, may_drop=("xlshift.", "xlshift_rng.", "xhigh.")):
    """Model output noise density: the input-referred density times |G|^2.

    The kit gives a fully-on nfet_g5v0d10v5 negative (or undefined) thermal noise. Such a
    device is left out and returned with its signed integral, but only inside the blocks named
    in may_drop: the level shifters' switches, and the high stage, which the model runs park
    and cut from ncs while its range logic holds fully-on switches. Anywhere else it voids the run.
    """
    kept = np.zeros_like(np.asarray(frequency, dtype=float))
    dropped = {}
    for device, density in devices.items():
        if np.all(np.isfinite(density)) and np.all(density >= 0):
            kept += density
        elif any(block in device for block in may_drop):
            dropped[device] = float(np.trapezoid(np.nan_to_num(density), frequency))
        else:
            raise ValueError(f"{device}: negative or non-finite noise density")
    return referred_to_model(frequency, kept, transistor_gain, loop), dropped


def referred_to_model(frequency, density, transistor_gain, loop):
    """A density at the transistors' output, referred to their input and carried out through |G|^2."""
    return density / np.abs(transistor_gain) ** 2 * np.abs(loop.closed_loop(frequency)) ** 2


# PROBE-CURRENT STEP

def current_step(loop, current, duration=5e-6, points=501):
    """Output deviation after the probe starts drawing a current step, from Zo(s) / (1 + beta A(s))."""
    w1, w2 = 2 * np.pi * loop.p1, 2 * np.pi * loop.p2
    poles = np.array([1 / (w1 * w2), 1 / w1 + 1 / w2, 1.0])
    numerator = loop.ro * poles
    closed = poles + np.array([0.0, 0.0, loop.beta * loop.a0])
    denominator = np.polymul([loop.ro * loop.cload, 1.0], closed)
    time = np.linspace(0, duration, points)
    time, response = signal.step(signal.lti(numerator, denominator), T=time)
    return time, -current * response


# MAIN

PARAMETERS = ("a0", "p1", "p2", "beta", "ro")
OPTIONAL = ("offset", "cload")
SUPPLY = ("supply_frequency", "supply_open_db", "supply_open_deg")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"model: {message}\n")


def number(path, name, value):
    # Convert integers first, and only those a float can hold.
    if isinstance(value, int) and not isinstance(value, bool) and abs(value) < 1e300:
        value = float(value)
    if not isinstance(value, float) or not math.isfinite(value):
        shown = json.dumps(value)
        raise ValueError(f"{path}: {name} is {shown if len(shown) < 30 else shown[:24] + '...'}, not a finite number")
    return value


def load_loop(path):
    """A Loop from a JSON object of its parameters in SI units, with an optional supply path in dB and degrees."""
    try:
        with open(path, encoding="utf-8") as source:
            given = json.load(source)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}")
    except (ValueError, RecursionError) as error:
        raise ValueError(f"{path}: not JSON ({error})")
    if not isinstance(given, dict):
        raise ValueError(f"{path}: not a JSON object of the loop's parameters")
    for name in PARAMETERS:
        if name not in given:
            raise ValueError(f"{path}: parameter {name} is missing")
    for name in given:
        if name not in PARAMETERS + OPTIONAL + SUPPLY:
            raise ValueError(f"{path}: unknown parameter {name!r}")

    values = {name: number(path, name, given[name]) for name in PARAMETERS + OPTIONAL if name in given}
    for name in PARAMETERS + ("cload",):
        if name in values and values[name] <= 0:
            raise ValueError(f"{path}: {name} must be positive")

    if any(name in given for name in SUPPLY):
        curves = [given.get(name) for name in SUPPLY]
        if not all(isinstance(curve, list) and len(curve) == len(curves[0]) for curve in curves):
            raise ValueError(f"{path}: {', '.join(SUPPLY)} must be lists of the same length")
        frequency, db, degrees = ([number(path, name, value) for value in curve] for name, curve in zip(SUPPLY, curves))
        if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
            raise ValueError(f"{path}: supply_frequency must hold two or more rising positive frequencies")
        values["supply_frequency"] = np.array(frequency)
        values["supply_open"] = 10 ** (np.array(db) / 20) * np.exp(1j * np.radians(degrees))
        if not np.all(values["supply_open"]):
            raise ValueError(f"{path}: supply_open_db is too low to hold as a float")
    return Loop(**values)


def save_loop(loop, path):
    """The inverse of load_loop."""
    given = {name: float(getattr(loop, name)) for name in PARAMETERS + OPTIONAL}
    given["supply_frequency"] = np.asarray(loop.supply_frequency, dtype=float).tolist()
    given["supply_open_db"] = (20 * np.log10(np.abs(loop.supply_open))).tolist()
    given["supply_open_deg"] = np.degrees(np.unwrap(np.angle(loop.supply_open))).tolist()
    with open(path, "w") as target:
        json.dump(given, target, indent=1)


def figures(loop):
    """The closed loop's main figures, named as the model bench names its own."""
    values = {
        "gain": loop.dc_gain,
        "bw_khz": loop.bandwidth() / 1e3,
        "zout_dc_ohm": abs(loop.output_impedance(0.0)),
        "zout_1meg_ohm": abs(loop.output_impedance(1e6)),
    }
    if np.any(loop.supply_open):
        values["psrr_10k_db"] = -20 * np.log10(np.abs(loop.supply_transfer(1e4)))
        values["psrr_1meg_db"] = -20 * np.log10(np.abs(loop.supply_transfer(1e6)))
    for name, value in values.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    return {name: float(value) for name, value in values.items()}


def main(argv=None):
    parser = Parser(description=__doc__)
    parser.add_argument("parameters", help="JSON object of the loop's parameters in SI units: a0, p1, p2, beta, ro, "
                        "and optionally offset, cload, and the supply path with the loop open (out/vdd) as "
                        "supply_frequency, supply_open_db and supply_open_deg. Without a supply path no rejection "
                        "is printed.")
    args = parser.parse_args(argv)

    # Overflow in extreme parameters shows up as a figure that is not finite, so numpy's warnings are muted.
    try:
        with np.errstate(all="ignore"):
            results = figures(load_loop(args.parameters))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
