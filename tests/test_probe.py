import os
import subprocess
import sys

import numpy as np
import pytest

from sitbias.probe import IIS, TE, VP, analyse, current, ramp, shaped_noise, te_error_pct
from sitbias.probe import main as probe_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VF = VP - TE * np.log(2)  # Ies exp((Vf - Vp)/Te) = Iis with Ies = 2 Iis
TIME, SWEEP = ramp()
STEP = SWEEP[1] - SWEEP[0]


def test_model_currents():
    assert current(1.5) == pytest.approx(2e-3 * np.exp(-6) - 1e-3, rel=1e-12)
    assert current(1.5) == pytest.approx(-0.995e-3, abs=1e-6)
    assert current(VF) == pytest.approx(0.0, abs=1e-15)
    assert current([3.0, 3.2, 5.0]) == pytest.approx([1e-3, 1e-3, 1e-3], rel=1e-12)


def test_ramp():
    assert TIME[-1] == pytest.approx(10e-3, rel=1e-12)
    assert TIME[1] - TIME[0] == pytest.approx(1 / 20e6, rel=1e-9)  # twenty samples a 1 MHz period
    assert (SWEEP[0], SWEEP[-1]) == pytest.approx((1.5, 3.0), rel=1e-12)


def test_ideal_sweep():
    fit = analyse(SWEEP, current(SWEEP))
    assert fit.te == pytest.approx(TE, rel=1e-6)
    assert fit.iis == pytest.approx(IIS, rel=1e-6)
    assert fit.vf == pytest.approx(VF, abs=1e-9)
    assert fit.vp == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("k", [0.98, 1.01])
def test_gain_error(k):
    # against the intended voltage the exponent's slope is k / Te
    fit = analyse(SWEEP, current(k * SWEEP))
    assert fit.te == pytest.approx(TE / k, rel=1e-6)
    assert fit.iis == pytest.approx(IIS, rel=1e-6)
    assert fit.vf == pytest.approx(VF / k, abs=1e-9)
    assert fit.vp == pytest.approx(min(VP / k, 3.0), abs=2 * STEP)
    assert te_error_pct(SWEEP, k * SWEEP) == pytest.approx((1 / k - 1) * 100, abs=1e-4)


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_offset(offset):
    fit = analyse(SWEEP, current(SWEEP + offset))
    assert fit.te == pytest.approx(TE, rel=1e-6)
    assert fit.vf == pytest.approx(VF - offset, abs=1e-9)
    assert te_error_pct(SWEEP, SWEEP + offset) == pytest.approx(0.0, abs=1e-4)


SPARSE = np.r_[1.5, np.linspace(2.9, 3.0, 10)]


def with_nan(i):
    i = i.copy()
    i[SWEEP.size // 2] = np.nan
    return i


@pytest.mark.parametrize(
    "voltage, probe_current, message",
    [
        (SWEEP, with_nan(current(SWEEP)), "non-finite"),
        (SWEEP, current(SWEEP) + 2e-3, "does not cross zero"),
        (SWEEP, current(SWEEP) - 1.5e-3, "does not cross zero"),
        (SWEEP[:5], current(SWEEP[:5]), "at least"),
        (SWEEP[::-1], current(SWEEP[::-1]), "rise"),
        # one point at 1.5 V and ten from 2.9 V: the crossing interpolates to about 2.54 V,
        # so the window from Vf - 2 Te to Vp - Te/2 (2.04 to 2.75 V) holds no point
        (SPARSE, current(SPARSE), "points between"),
    ],
)
def test_analysis_refuses(voltage, probe_current, message):
    with pytest.raises(ValueError, match=message):
        analyse(voltage, probe_current)


def test_white_noise_rms():
    rate, count, corner = 20e6, 2**20, 1e6
    noise = shaped_noise([rate / count, corner], [1e-12, 1e-12], rate, count, seed=1)
    assert noise.size == count
    assert abs(noise.mean()) < 1e-12  # the DC bin is zero
    # about 52000 bins below the corner: the power's sampling spread is about 0.5 %
    assert noise.std() == pytest.approx(np.sqrt(1e-12 * (corner - rate / count)), rel=0.03)


def test_falling_density_is_interpolated_log_log():
    # 1e-12 V^2/Hz at 10 kHz falling as 1/f to 1e-14 at 1 MHz: S0 f0 ln(100) = 4.6e-8 V^2
    # (a linear interpolation would give about 5e-7 V^2)
    noise = shaped_noise([1e4, 1e6], [1e-12, 1e-14], 20e6, 2**20, seed=2)
    assert noise.std() == pytest.approx(np.sqrt(1e-12 * 1e4 * np.log(100)), rel=0.03)


def test_noise_is_seeded():
    first = shaped_noise([1e3, 1e6], [1e-12, 1e-12], 20e6, 4096, seed=7)
    assert np.array_equal(first, shaped_noise([1e3, 1e6], [1e-12, 1e-12], 20e6, 4096, seed=7))
    other = shaped_noise([1e3, 1e6], [1e-12, 1e-12], 20e6, 4096, seed=8)
    assert not np.allclose(first, other)


def test_against_plasmapy():
    # imported here so that a missing PlasmaPy fails this test instead of skipping it
    from plasmapy.analysis.swept_langmuir import find_floating_potential, find_ion_saturation_current

    # The same ideal curve at 1 MS/s (10001 points, 150 uV steps). PlasmaPy's current convention is
    # ours: negative ion saturation rising to positive electron saturation, so its isat line is -Iis.
    # It works in the units it is given; in amperes scipy's curve_fit, started at PlasmaPy's default
    # of 1 for every parameter, runs out of evaluations on this curve, so the current goes in mA.
    _, v = ramp(rate_hz=1e6)
    i = current(v)
    ours = analyse(v, i)

    # a exp(alpha V) + b over the whole sweep (below Vp) is our model exactly: curve_fit lands on
    # it, and what is left is our interpolated crossing, step^2 / (8 Te) = 11 nV
    vf_exp, _ = find_floating_potential(v, i * 1e3, min_points=np.inf)
    assert vf_exp == pytest.approx(ours.vf, abs=1e-7)

    # its default window with a straight line (its default exponential fit does not converge
    # here): a line fitted to Iis (exp((V - Vf)/Te) - 1) over a window of mean c and variance
    # h^2/3 crosses zero at c + (exp((Vf - c)/Te) - sinh(u)/u) h^2 / (3 Te (cosh u - sinh(u)/u)),
    # u = h/Te, 3.7 mV below Vf here; the sampling leaves O(step^2 / Te), about 10 nV
    vf_line, extras = find_floating_potential(v, i * 1e3, fit_type="linear")
    window = v[extras.fitted_indices]
    c, h = window.mean(), np.sqrt(3 * window.var())
    u = h / TE
    mean_exp = np.sinh(u) / u
    shift = (np.exp((ours.vf - c) / TE) - mean_exp) * h**2 / (3 * TE * (np.cosh(u) - mean_exp))
    assert vf_line == pytest.approx(c + shift, abs=1e-7)
    assert vf_line - ours.vf == pytest.approx(-3.73e-3, abs=0.01e-3)

    # default exp-plus-linear fit below Vf: exact for our curve (slope 0), so its line ends where
    # curve_fit stops, within xtol = 1.5e-8 relative of the parameters
    isat, extras = find_ion_saturation_current(v, i * 1e3)
    assert -isat(v[extras.fitted_indices]) * 1e-3 == pytest.approx(ours.iis, rel=1e-7)


# COMMAND

def trace_file(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    return str(path)


def ideal_trace(separator):
    _, v = ramp(rate_hz=1e5)
    return "# intended V, probe A\n" + "".join(f"{x:.9g}{separator}{y:.9g}\n" for x, y in zip(v, current(v)))


@pytest.mark.parametrize("separator", [",", " ", "\t"])
def test_command_fits_a_trace(tmp_path, capsys, separator):
    assert probe_main([trace_file(tmp_path, ideal_trace(separator))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"te_v", "iis_a", "vf_v", "vp_v"}
    assert float(printed["te_v"]) == pytest.approx(TE, rel=1e-5)
    assert float(printed["iis_a"]) == pytest.approx(IIS, rel=1e-5)
    assert float(printed["vf_v"]) == pytest.approx(VF, abs=1e-5)
    assert float(printed["vp_v"]) == pytest.approx(VP, abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    ("1.5, -1e-3\n1.6\n", "line 2 is not a voltage and a current"),
    ("1.5, -1e-3, 7\n", "line 1 is not a voltage and a current"),
    ("volts, amps\n1.5, -1e-3\n", "line 1 is not a voltage and a current"),
    (ideal_trace(",").replace("\n1.5", "\n1.5x", 1), "is not a voltage and a current"),
    ("\n".join(f"{1.5 + k * 0.1}, 1e-3" for k in range(16)), "does not cross zero"),
])
def test_command_refuses(tmp_path, capsys, text, message):
    assert probe_main([trace_file(tmp_path, text)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("probe: ") and message in captured.err


def test_command_refuses_missing_and_binary_files(tmp_path, capsys):
    assert probe_main([str(tmp_path / "absent.csv")]) == 1
    assert "unreadable" in capsys.readouterr().err
    binary = tmp_path / "binary.csv"
    binary.write_bytes(bytes(range(256)))
    assert probe_main([str(binary)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_command_without_a_trace_says_so():
    done = subprocess.run([sys.executable, "-m", "sitbias.probe"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == "" and "trace" in done.stderr and "Traceback" not in done.stderr
