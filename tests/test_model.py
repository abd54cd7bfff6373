import numpy as np
import pytest

from rawfile import write_complex_raw
from sitbias import blockruns, model
from sitbias.raw import RawFileError

FREQUENCY = np.logspace(0, 9, 181)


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


def test_device_totals_are_told_from_generators():
    names = ["frequency", "inoise_spectrum", "onoise.m.x1.m0", "onoise.m.x1.m0.id", "onoise.m.x1.m0.1overf",
             "onoise.r.x2.r0", "onoise.r.x2.r0.thermal", "onoise_spectrum"]
    waves = {name: np.ones(3) for name in names}
    assert sorted(model.device_densities(names, waves)) == ["m.x1.m0", "r.x2.r0"]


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
