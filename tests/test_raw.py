import numpy as np
import pytest

from rawfile import write_complex_raw, write_raw
from sitbias.raw import RawFileError, read_raw


def test_reads_written_columns(tmp_path):
    path = tmp_path / "ramp.raw"
    sweep = np.linspace(0.0, 1.0, 11)
    write_raw(path, ["v(v-sweep)", "v(out)"], [sweep, 3 * sweep - 1])
    axis, waves = read_raw(str(path), ["v(out)"])
    assert np.allclose(axis, sweep)
    assert np.allclose(waves["v(out)"], 3 * sweep - 1)


def test_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.raw"
    frequency = np.logspace(0, 6, 7).astype(complex)
    response = 8 / (1 + 1j * frequency.real / 1e5)
    write_complex_raw(path, ["frequency", "v(out)"], [frequency, response])
    axis, waves = read_raw(str(path), ["v(out)"])
    assert np.isrealobj(axis) and np.allclose(axis, frequency.real)
    assert np.allclose(waves["v(out)"], response)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(str(tmp_path / "absent.raw"), ["v(out)"])


def test_missing_trace_fails(tmp_path):
    path = tmp_path / "ramp.raw"
    write_raw(path, ["v(v-sweep)", "v(out)"], [[0.0, 1.0], [0.0, 1.0]])
    with pytest.raises(RawFileError, match="no trace v\\(fb\\)"):
        read_raw(str(path), ["v(fb)"])


def test_text_garbage_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_text("this is no raw file\nat all\n")
    with pytest.raises(RawFileError):
        read_raw(str(path), ["v(out)"])


def test_truncated_binary_fails(tmp_path):
    path = tmp_path / "truncated.raw"
    sweep = np.linspace(0.0, 1.0, 101)
    write_raw(path, ["v(v-sweep)", "v(out)"], [sweep, sweep])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 800])
    with pytest.raises(RawFileError):
        read_raw(str(path), ["v(out)"])


def test_header_without_traces_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("Title: x\nFlags: real\nNo. Variables: 0\nNo. Points: 3\nVariables:\nBinary:\n")
    with pytest.raises(RawFileError, match="0 traces"):
        read_raw(str(path), ["v(out)"])
