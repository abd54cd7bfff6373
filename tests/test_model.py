import json
import os
import subprocess
import sys

import numpy as np
import pytest

from rawfile import write_complex_raw
from sitbias import blockruns, model
from sitbias.raw import RawFileError

FREQUENCY = np.logspace(0, 9, 181)
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SINGLE_POLE = os.path.join(ROOT, "tests", "cases", "model", "single_pole.json")


def single_pole(a0=1e4, p1=100.0, beta=0.125, **extra):
    return model.Loop(a0=a0, p1=p1, p2=1e15, beta=beta, ro=80.0, **extra)


# LOOP

def test_single_pole_bandwidth_is_a0_p1_beta():
    loop = single_pole()
    assert loop.bandwidth() == pytest.approx(100.0 * (1 + 0.125 * 1e4), rel=1e-6)
    assert loop.bandwidth() == pytest.approx(1e4 * 100.0 * 0.125, rel=1e-3)


def test_dc_gain_and_offset():
    loop = single_pole(offset=2e-3)
    assert loop.dc_gain == pytest.approx(1e4 / 1251, rel=1e-12)
    assert loop.output(0.25) == pytest.approx(1e4 / 1251 * 0.252, rel=1e-12)


def test_fit_recovers_two_poles():
    truth = model.Loop(a0=2e5, p1=30.0, p2=9e6, beta=0.125, ro=80.0)
    a0, p1, p2, crossover = model.fit_open_loop(FREQUENCY, truth.loop_gain(FREQUENCY), truth.beta)
    assert a0 == pytest.approx(2e5, rel=1e-5)
    assert p1 == pytest.approx(30.0, rel=2e-3)
    assert p2 == pytest.approx(9e6, rel=2e-3)
    assert abs(truth.loop_gain(crossover)) == pytest.approx(1.0, rel=1e-2)


def test_fit_refuses_a_loop_that_never_crosses():
    flat = np.full(FREQUENCY.size, 10.0 + 0j)
    with pytest.raises(ValueError):
        model.fit_open_loop(FREQUENCY, flat, 0.125)


def test_known_supply_transfer():
    hs = 0.5 * np.exp(1j * np.pi / 3)
    loop = single_pole(supply_frequency=np.array([1.0, 1e9]), supply_open=np.array([hs, hs]))
    for frequency in (10.0, 1e4, 1e6):
        expected = hs / (1 + 0.125 * 1e4 / (1 + 1j * frequency / 100.0))
        assert loop.supply_transfer(frequency) == pytest.approx(expected, rel=1e-6)


def test_output_impedance_at_dc_and_step():
    loop = single_pole()
    assert abs(loop.output_impedance(1e-3)) == pytest.approx(80.0 / 1251, rel=1e-6)
    time, out = model.current_step(loop, 1e-3, duration=200e-6)
    assert out[-1] == pytest.approx(-1e-3 * 80.0 / 1251, rel=1e-3)
    assert out[0] == pytest.approx(0.0, abs=1e-12)


# NOISE

def test_white_and_flicker_integrals():
    frequency = np.logspace(1, 6, 51)
    assert model.integrate_density(frequency, np.full(51, 1e-16)) == pytest.approx(1e-16 * (1e6 - 10), rel=1e-9)
    assert model.integrate_density(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * np.log(1e5), rel=1e-9)


def test_negative_level_shifter_noise_is_left_out():
    frequency = np.logspace(1, 6, 11)
    loop = single_pole()
    gain = np.abs(loop.closed_loop(frequency))
    devices = {"m.xdut.xcore.xota.xm_inp": np.full(11, 4e-16),
               "m.xdut.xcore.xlshift.xminvn": np.full(11, -1e-17)}
    density, dropped = model.output_noise(frequency, devices, gain, loop)
    assert density == pytest.approx(np.full(11, 4e-16), rel=1e-9)
    assert list(dropped) == ["m.xdut.xcore.xlshift.xminvn"]


def test_negative_noise_elsewhere_fails():
    frequency = np.logspace(1, 6, 11)
    loop = single_pole()
    devices = {"m.xdut.xcore.xota.xm_inp": np.full(11, -4e-16)}
    with pytest.raises(ValueError, match="xm_inp"):
        model.output_noise(frequency, devices, np.ones(11), loop)


def single_pole_response(frequency):
    """|G|^2 of single_pole() in closed form: G0 / (1 + jf / fc) with fc = p1 (1 + beta A0)."""
    return (1e4 / 1251) ** 2 / (1 + (frequency / 125100.0) ** 2)


def single_pole_integral(f1, f2):
    return (1e4 / 1251) ** 2 * 125100.0 * (np.arctan(f2 / 125100.0) - np.arctan(f1 / 125100.0))


def test_noise_through_a_flat_transistor_gain():
    frequency = np.logspace(1, 8, 701)
    loop = single_pole()
    devices = {"m.xdut.xcore.xota.xm_inp": np.full(701, 3e-16),
               "m.xdut.xcore.xota.xm_inn": np.full(701, 1e-16)}
    density, dropped = model.output_noise(frequency, devices, np.full(701, 7.9), loop)
    assert not dropped
    assert density == pytest.approx(4e-16 / 7.9**2 * single_pole_response(frequency), rel=1e-6)
    assert model.integrate_density(frequency, density) == pytest.approx(4e-16 / 7.9**2 * single_pole_integral(10.0, 1e8), rel=1e-4)


def test_noise_through_a_one_pole_transistor_gain():
    # The transistors' gain 6 / (1 + jf / 40 kHz) shapes an input density of 1e-17 V^2/Hz, so
    # the model's output must carry exactly 1e-17 |G|^2.
    frequency = np.logspace(1, 8, 701)
    transistor_gain = 6 / (1 + 1j * frequency / 4e4)
    density = model.referred_to_model(frequency, 1e-17 * np.abs(transistor_gain) ** 2, transistor_gain, single_pole())
    assert density == pytest.approx(1e-17 * single_pole_response(frequency), rel=1e-6)
    assert model.integrate_density(frequency, density) == pytest.approx(1e-17 * single_pole_integral(10.0, 1e8), rel=1e-4)


def test_device_totals_are_told_from_generators():
    # Names as ngspice 45 writes them for a MOSFET, a resistor in a subcircuit, a top-level
    # resistor and a diode.
    names = ["frequency", "inoise_spectrum",
             "onoise.m.x1.m0", "onoise.m.x1.m0.id", "onoise.m.x1.m0.1overf",
             "onoise_r.x2.rbody", "onoise_r.x2.rbody_thermal", "onoise_r.x2.rbody_1overf",
             "onoise_rdac", "onoise_rdac_thermal", "onoise_rdac_1overf",
             "onoise_d.x3.dwell", "onoise_d.x3.dwell_id", "onoise_d.x3.dwell_rs", "onoise_d.x3.dwell_1overf",
             "onoise_spectrum"]
    waves = {name: np.ones(3) for name in names}
    assert sorted(model.device_densities(names, waves)) == ["d.x3.dwell", "m.x1.m0", "r.x2.rbody", "rdac"]


def test_an_unknown_noise_vector_fails():
    names = ["frequency", "onoise.m.x1.m0", "onoise.m.x1.m0.id", "onoise.x4.m0", "onoise_spectrum"]
    waves = {name: np.ones(3) for name in names}
    with pytest.raises(ValueError, match=r"onoise\.x4\.m0"):
        model.device_densities(names, waves)


def test_a_total_that_is_also_a_generator_fails():
    # A top-level resistor named r would head every resistor inside a subcircuit.
    names = ["frequency", "onoise_r", "onoise_r_thermal", "onoise_r.x2.rbody", "onoise_r.x2.rbody_thermal"]
    waves = {name: np.ones(3) for name in names}
    with pytest.raises(ValueError, match=r"onoise_r\.x2\.rbody is both"):
        model.device_densities(names, waves)


def test_band_noise_against_ngspice_total():
    frequency = np.logspace(1, 8, 71)
    noise = {"frequency": frequency, "onoise_spectrum": np.full(71, 2e-16)}
    model_band, ngspice_band = blockruns.band_noise(frequency, noise, np.full(71, 1e-16))
    assert model_band == pytest.approx(1e-16 * (1e6 - 10), rel=1e-9)
    assert ngspice_band == pytest.approx(2e-16 * (1e6 - 10), rel=1e-9)


def test_band_noise_without_ngspice_total_fails():
    frequency = np.logspace(1, 8, 71)
    with pytest.raises(ValueError, match="onoise_spectrum"):
        blockruns.band_noise(frequency, {"frequency": frequency}, np.ones(71))


def test_band_noise_off_the_band_edges_fails():
    frequency = np.logspace(1.05, 8.05, 71)
    noise = {"frequency": frequency, "onoise_spectrum": np.ones(71)}
    with pytest.raises(ValueError, match="does not hold"):
        blockruns.band_noise(frequency, noise, np.ones(71))


# RAW FILES OF THE BLOCK RUNS

def write_block_runs(folder, loop_file=True):
    truth = model.Loop(a0=2e5, p1=30.0, p2=9e6, beta=0.125, ro=80.0)
    (folder / "model_open.log").write_text("out_op_v = 2.25\nfb_op_v = 0.28125\n")
    (folder / "model_closed.log").write_text("closed_out_v = 2.25\n")
    if loop_file:
        write_complex_raw(folder / "loop.raw", ["frequency", "v(out)", "v(sense)"],
                          [FREQUENCY + 0j, -truth.loop_gain(FREQUENCY), np.ones(FREQUENCY.size, dtype=complex)])
    write_complex_raw(folder / "supply.raw", ["frequency", "v(out)", "v(vdd)"],
                      [FREQUENCY + 0j, np.full(FREQUENCY.size, 0.01 + 0j), np.ones(FREQUENCY.size, dtype=complex)])
    write_complex_raw(folder / "impedance.raw", ["frequency", "v(out)"], [FREQUENCY + 0j, np.full(FREQUENCY.size, 80 + 0j)])


def test_block_runs_give_the_loop(tmp_path):
    write_block_runs(tmp_path)
    loop, crossover = blockruns.build_loop(str(tmp_path))
    assert loop.beta == pytest.approx(0.125)
    assert loop.ro == pytest.approx(80.0)
    assert loop.p2 == pytest.approx(9e6, rel=2e-3)
    assert abs(loop.supply_transfer(1.0)) == pytest.approx(0.01 / (1 + 0.125 * 2e5), rel=1e-3)


def test_missing_loop_raw_fails(tmp_path):
    write_block_runs(tmp_path, loop_file=False)
    with pytest.raises(RawFileError, match="no such raw file"):
        blockruns.build_loop(str(tmp_path))


def test_garbled_loop_raw_fails(tmp_path):
    write_block_runs(tmp_path)
    data = (tmp_path / "loop.raw").read_bytes()
    (tmp_path / "loop.raw").write_bytes(data[: len(data) - 1000])
    with pytest.raises(RawFileError):
        blockruns.build_loop(str(tmp_path))


def test_unprinted_operating_point_fails(tmp_path):
    write_block_runs(tmp_path)
    (tmp_path / "model_open.log").write_text("out_op_v = 2.25\n")
    with pytest.raises(blockruns.SimulationError, match="fb_op_v"):
        blockruns.build_loop(str(tmp_path))


# COMMAND LINE

def single_pole_file():
    with open(SINGLE_POLE) as source:
        return json.load(source)


def figures_printed(text):
    lines = [line.split(" = ") for line in text.splitlines()]
    assert all(len(line) == 2 for line in lines), text
    return {name: float(value) for name, value in lines}


def test_single_pole_figures(capsys):
    assert model.main([SINGLE_POLE]) == 0
    printed = figures_printed(capsys.readouterr().out)
    loop_10k = abs(1 + 1250 / (1 + 100j))
    loop_1meg = abs(1 + 1250 / (1 + 1e4j))
    expected = {
        "gain": 1e4 / 1251,
        "bw_khz": 100.0 * 1251 / 1e3,
        "zout_dc_ohm": 80.0 / 1251,
        "zout_1meg_ohm": 80.0 / abs(1 + 2j * np.pi * 1e6 * 80.0 * 5e-11) / loop_1meg,
        "psrr_10k_db": -20 * np.log10(0.1 / loop_10k),
        "psrr_1meg_db": 20 * np.log10(loop_1meg),
    }
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=1e-5), name


def test_saved_loop_reads_back(tmp_path, capsys):
    loop = model.load_loop(SINGLE_POLE)
    model.save_loop(loop, tmp_path / "loop.json")
    assert model.main([SINGLE_POLE]) == 0
    original = figures_printed(capsys.readouterr().out)
    assert model.main([str(tmp_path / "loop.json")]) == 0
    assert figures_printed(capsys.readouterr().out) == pytest.approx(original, rel=1e-9)


def test_no_supply_path_prints_no_rejection(tmp_path, capsys):
    given = single_pole_file()
    for name in ("supply_frequency", "supply_open_db", "supply_open_deg"):
        del given[name]
    (tmp_path / "loop.json").write_text(json.dumps(given))
    assert model.main([str(tmp_path / "loop.json")]) == 0
    assert list(figures_printed(capsys.readouterr().out)) == ["gain", "bw_khz", "zout_dc_ohm", "zout_1meg_ohm"]


def changed(name, value):
    given = single_pole_file()
    given[name] = value
    return json.dumps(given)


def without(name):
    given = single_pole_file()
    del given[name]
    return json.dumps(given)


BAD_FILES = {
    "not_json": ("a0 = 1e4\n", "not JSON"),
    "array": ("[1e4, 100.0, 1e15, 0.125, 80.0]", "not a JSON object"),
    "empty": ("", "not JSON"),
    **{f"no_{name}": (without(name), f"parameter {name} is missing") for name in ("a0", "p1", "p2", "beta", "ro")},
    "nan": (changed("p1", float("nan")), "p1 is NaN, not a finite number"),
    "infinity": (changed("a0", float("inf")), "a0 is Infinity, not a finite number"),
    "overflow": (changed("ro", 1e308).replace("1e+308", "1e999"), "ro is Infinity, not a finite number"),
    "huge_integer": (changed("p2", 10**400), "p2 is 100000000000000000000000..., not a finite number"),
    "string": (changed("beta", "0.125"), 'beta is "0.125", not a finite number'),
    "boolean": (changed("beta", True), "beta is true, not a finite number"),
    "null": (changed("ro", None), "ro is null, not a finite number"),
    "list": (changed("a0", [1e4]), "a0 is [10000.0], not a finite number"),
    "zero_pole": (changed("p1", 0.0), "p1 must be positive"),
    "negative_beta": (changed("beta", -0.125), "beta must be positive"),
    "unknown": (changed("a_0", 1e4), "unknown parameter 'a_0'"),
    "short_supply": (changed("supply_open_db", [-100.0, 0.0]), "must be lists of the same length"),
    "falling_supply": (changed("supply_frequency", [1e9, 1e5, 1.0]), "rising positive frequencies"),
    "text_in_supply": (changed("supply_open_deg", [90.0, "90", 90.0]), 'supply_open_deg is "90", not a finite number'),
    "half_supply": (without("supply_open_db"), "must be lists of the same length"),
    "supply_underflow": (changed("supply_open_db", [-9000.0, 0.0, 0.0]), "supply_open_db is too low"),
}


def refused(capsys, argv):
    status = model.main(argv)
    captured = capsys.readouterr()
    assert status != 0
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("model: "), captured.err
    return captured.err


@pytest.mark.parametrize("case", BAD_FILES)
def test_bad_parameter_file_is_refused(tmp_path, capsys, case):
    text, reason = BAD_FILES[case]
    path = tmp_path / "loop.json"
    path.write_text(text)
    assert reason in refused(capsys, [str(path)])
    assert path.read_text() == text
    assert os.listdir(tmp_path) == ["loop.json"]


def test_binary_file_is_refused(tmp_path, capsys):
    path = tmp_path / "loop.json"
    path.write_bytes(bytes(range(256)))
    assert "not JSON" in refused(capsys, [str(path)])


def test_missing_file_is_refused(tmp_path, capsys):
    assert "No such file" in refused(capsys, [str(tmp_path / "absent.json")])


def test_curve_file_of_the_model_bench_is_refused(capsys):
    assert "a0 is missing" in refused(capsys, [os.path.join(ROOT, "tests", "cases", "model_example.json")])


def test_no_argument_is_refused():
    done = subprocess.run([sys.executable, "-m", "sitbias.model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and done.stderr.startswith("model: "), done.stderr


def test_help(capsys):
    with pytest.raises(SystemExit) as stop:
        model.main(["--help"])
    assert stop.value.code == 0
    assert "supply_open_db" in capsys.readouterr().out


def test_block_runs_name_themselves_without_a_run_folder(monkeypatch):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "sitbias.blockruns"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("blockruns: ") and "SIGNOFF_DIR" in done.stderr, done.stderr


def test_block_runs_help():
    done = subprocess.run([sys.executable, "-m", "sitbias.blockruns", "--help"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0
    assert "SIGNOFF_NETLIST" in done.stdout
