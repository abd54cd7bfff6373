"""The model's command bench: block runs at one corner, the model, and the transistors' closed loop."""

import argparse
import json
import os
import re
import subprocess
import sys

import numpy as np

from sitbias import model, probe
from sitbias.inl import endpoint_deviation
from sitbias.raw import RawFileError, read_raw, read_all

DECKS = ("model_open", "model_closed")
RIPPLE = 0.2                                   # V peak to peak on vdd
RIPPLE_FREQUENCIES = {"10k": 1e4, "100k": 1e5, "1meg": 1e6}
NOISE_SEED = 1
NOISE_BAND = (10.0, 1e6)                       # Hz, where the model's G follows the transistors'
NGSPICE_ERROR = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*too many iterations)", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


# BLOCK RUNS

def run_decks(folder, header, netlist, root, loop):
    for deck in DECKS:
        with open(os.path.join(root, "benches", deck + ".sp")) as source:
            text = source.read()
        text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", root)
        text = text.replace("@LOOP@", loop)
        path = os.path.join(folder, deck + ".sp")
        with open(path, "w") as target:
            target.write(text)

        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=900)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, deck + ".log"), "w") as target:
            target.write(log)
        errors = [line for line in log.splitlines() if NGSPICE_ERROR.match(line)]
        if result.returncode != 0 or errors:
            raise SimulationError(f"{deck}: ngspice exit {result.returncode}; " + "; ".join(errors[:3]))


def printed(folder, deck, name):
    with open(os.path.join(folder, deck + ".log")) as log:
        for line in log:
            match = re.match(rf"^{name} = (\S+)$", line.strip())
            if match:
                return float(match.group(1))
    raise SimulationError(f"{deck}: {name} was not printed")


def build_loop(folder):
    """Model parameters from the broken loop and the operating point."""
    out = printed(folder, "model_open", "out_op_v")
    beta = printed(folder, "model_open", "fb_op_v") / out

    frequency, waves = read_raw(os.path.join(folder, "loop.raw"), ["v(out)", "v(sense)"])
    loop_gain = -waves["v(out)"] / waves["v(sense)"]
    a0, p1, p2, crossover = model.fit_open_loop(frequency, loop_gain, beta)

    supply_frequency, supply = read_raw(os.path.join(folder, "supply.raw"), ["v(out)", "v(vdd)"])
    _, impedance = read_raw(os.path.join(folder, "impedance.raw"), ["v(out)"])
    ro = float(np.abs(impedance["v(out)"][0]))

    closed_out = printed(folder, "model_closed", "closed_out_v")
    loop = model.Loop(a0=a0, p1=p1, p2=p2, beta=beta, ro=ro,
                      supply_frequency=supply_frequency,
                      supply_open=supply["v(out)"] / supply["v(vdd)"])
    loop.offset = closed_out / loop.dc_gain - 0.28125
    return loop, crossover


# SWEEPS INTO THE PROBE

def te_errors(loop, ramp_residual, noise_frequency, noise_density):
    """Te error (%) of a 10 ms sweep for each disturbance alone, and for all of them together."""
    time, intended = probe.ramp()
    vin = intended / 8
    errors = {}
    ripples = {}
    for label, frequency in RIPPLE_FREQUENCIES.items():
        transfer = loop.supply_transfer(frequency)
        ripple = 0.5 * RIPPLE * np.abs(transfer) * np.sin(2 * np.pi * frequency * time + np.angle(transfer))
        ripples[label] = ripple
        errors[f"ripple_{label}"] = probe.te_error_pct(intended, intended + ripple)

    nonlinearity = np.interp(vin, ramp_residual[0], ramp_residual[1])
    errors["nonlinearity"] = probe.te_error_pct(intended, intended + nonlinearity)

    rate = 1 / (time[1] - time[0])
    noise = probe.shaped_noise(noise_frequency, noise_density, rate, time.size, NOISE_SEED)
    errors["noise"] = probe.te_error_pct(intended, intended + noise)

    errors["gain_offset"] = probe.te_error_pct(intended, loop.output(vin))
    worst = max(ripples, key=lambda label: np.std(ripples[label]))
    errors["all"] = probe.te_error_pct(intended, loop.output(vin) + nonlinearity + noise + ripples[worst])
    return errors


def ramp_residual(folder):
    """Deviation of the transistors' DC ramp into the probe from its end-point line, against vin."""
    vin, waves = read_raw(os.path.join(folder, "ramp.raw"), ["v(out)"])
    inside, deviation = endpoint_deviation(vin, np.real(waves["v(out)"]))
    return (inside, deviation), float(np.max(np.abs(deviation)))


def band_noise(frequency, noise, density):
    """Noise power (V^2) in NOISE_BAND of the model's density and of ngspice's own total, onoise_spectrum."""
    if "onoise_spectrum" not in noise:
        raise ValueError("noise results carry no onoise_spectrum")
    ends = [np.flatnonzero(np.isclose(frequency, edge)) for edge in NOISE_BAND]
    if not all(end.size for end in ends):
        raise ValueError(f"the noise sweep does not hold {NOISE_BAND[0]:g} Hz and {NOISE_BAND[1]:g} Hz")
    band = slice(ends[0][0], ends[1][0] + 1)
    spectrum = np.asarray(noise["onoise_spectrum"], dtype=float)
    return (model.integrate_density(frequency[band], density[band]),
            model.integrate_density(frequency[band], spectrum[band]))


def magnitude_on(axis, frequency, response):
    """|response| carried onto another frequency axis, interpolated log-log."""
    return np.exp(np.interp(np.log(axis), np.log(frequency), np.log(np.abs(response))))


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__ + " Run by signoff as the model testbench, which sets "
                                     "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST.")
    parser.add_argument("--loop", default="benches/loop.spice",
                        help="the product's loop level for the testbenches, from the project's root")
    args = parser.parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"blockruns: {missing} is not set", file=sys.stderr)
        return 2
    root = os.getcwd()
    loop_file = os.path.join(root, args.loop)
    if not os.path.isfile(loop_file):
        print(f"blockruns: no loop level at {args.loop}", file=sys.stderr)
        return 2

    try:
        run_decks(folder, header, netlist, root, loop_file)
        loop, crossover = build_loop(folder)

        frequency, closed = read_raw(os.path.join(folder, "closed.raw"), ["v(out)"])
        transistor_bw = model.bandwidth_of(frequency, closed["v(out)"])
        model_bw = loop.bandwidth()

        names, noise = read_all(os.path.join(folder, "noise.raw"), finite=False)
        noise_frequency = noise[names[0]]
        devices = model.device_densities(names, noise)
        transistor_gain = magnitude_on(noise_frequency, frequency, closed["v(out)"])
        density, dropped = model.output_noise(noise_frequency, devices, transistor_gain, loop)
        noise_model_band, noise_ngspice_band = band_noise(noise_frequency, noise, density)

        residual, inl = ramp_residual(folder)
        errors = te_errors(loop, residual, noise_frequency, density)
    except (SimulationError, RawFileError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"blockruns: {error}", file=sys.stderr)
        return 1

    # NOISE CONTRIBUTIONS
    # Integrated from each kept device's density, so a left-out switch takes no share.
    shares = {}
    for device, density_of in devices.items():
        if device not in dropped:
            at_output = model.referred_to_model(noise_frequency, density_of, transistor_gain, loop)
            shares[device] = model.integrate_density(noise_frequency, at_output)
    total = sum(shares.values())
    print("model noise contributions at the output, 10 Hz to 100 MHz:")
    for device in sorted(shares, key=shares.get, reverse=True)[:12]:
        print(f"  {device}: {np.sqrt(shares[device]) * 1e6:.2f} uV rms, {100 * shares[device] / total:.1f}% of the power")
    for device, integral in dropped.items():
        print(f"  {device}: left out, the kit gives it negative noise (signed integral {integral:.3g} V^2)")

    figures = {
        "bw_err_pct": 100 * abs(model_bw / transistor_bw - 1),
        "bw_model_khz": model_bw / 1e3,
        "bw_transistor_khz": transistor_bw / 1e3,
        "a0_db": 20 * np.log10(loop.a0),
        "p1_hz": loop.p1,
        "p2_mhz": loop.p2 / 1e6,
        "crossover_khz": crossover / 1e3,
        "beta": loop.beta,
        "ro_ohm": loop.ro,
        "gain": loop.dc_gain,
        "offset_mv": loop.offset * 1e3,
        "psrr_10k_db": -20 * np.log10(np.abs(loop.supply_transfer(1e4))),
        "psrr_100k_db": -20 * np.log10(np.abs(loop.supply_transfer(1e5))),
        "psrr_1meg_db": -20 * np.log10(np.abs(loop.supply_transfer(1e6))),
        "zout_1meg_ohm": float(np.abs(loop.output_impedance(1e6))),
        "noise_uv": np.sqrt(model.integrate_density(noise_frequency, density)) * 1e6,
        "noise_band_uv": np.sqrt(noise_model_band) * 1e6,
        "noise_ngspice_band_uv": np.sqrt(noise_ngspice_band) * 1e6,
        "noise_band_err_pct": 100 * (noise_model_band / noise_ngspice_band - 1),
        "inl_mv": inl * 1e3,
    }
    figures.update({f"te_err_{label}_pct": value for label, value in errors.items()})
    ripple_errors = [errors[f"ripple_{label}"] for label in RIPPLE_FREQUENCIES]
    figures["te_err_ripple_worst_pct"] = max(ripple_errors, key=abs)
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"blockruns: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")

    write_curves(folder, loop, frequency, closed["v(out)"], noise_frequency, density, errors)
    model.save_loop(loop, os.path.join(folder, "loop.json"))
    return 0


def write_curves(folder, loop, frequency, closed, noise_frequency, density, errors):
    """model.json, the curves that the datasheet's plots read."""
    axis = np.logspace(1, 8, 141)
    transistor = magnitude_on(axis, frequency, closed)
    step_time, step_out = model.current_step(loop, 1e-3)
    curves = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "frequency_hz": axis.tolist(),
        "closed_loop_db": (20 * np.log10(np.abs(loop.closed_loop(axis)))).tolist(),
        "transistor_db": (20 * np.log10(transistor)).tolist(),
        "supply_db": (20 * np.log10(np.abs(loop.supply_transfer(axis)))).tolist(),
        "zout_ohm": np.abs(loop.output_impedance(axis)).tolist(),
        "noise_v_per_rthz": np.sqrt(np.interp(np.log(axis), np.log(noise_frequency), density)).tolist(),
        "step_time_s": step_time.tolist(),
        "step_out_mv": (step_out * 1e3).tolist(),
        "te_errors_pct": errors,
    }
    with open(os.path.join(folder, "model.json"), "w") as target:
        json.dump(curves, target)


if __name__ == "__main__":
    sys.exit(main())
