import os
import shutil
import subprocess
import sys

import pytest

from sitbias.oxide import main, oxide_voltage, read_show, worst_device

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "oxide")
TABLE = os.path.join(CASES, "show.txt")


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_each_terminal_counts():
    assert oxide_voltage(1.2, 1.2, 0.0) == pytest.approx(1.2)    # gate to source
    assert oxide_voltage(-0.5, 4.6, 0.0) == pytest.approx(5.1)   # gate to drain
    assert oxide_voltage(0.1, -0.3, -5.3) == pytest.approx(5.4)  # gate to body
    assert oxide_voltage(-4.9, -4.0, 0.0) == pytest.approx(4.9)


def test_table_of_two_blocks():
    devices = read_show(TABLE)
    assert len(devices) == 5
    assert devices[1] == ("m.xdut.xcore.xdiamond", -0.5, 4.6, 0.0)
    assert devices[4] == ("m.xdut.xcore.xlshift.x", -4.9, -4.0, 0.0)


def test_worst_in_both_orders():
    devices = read_show(TABLE)
    assert worst_device(devices) == ("m.xdut.xcore.xdiamond", pytest.approx(5.4))
    assert worst_device(devices[::-1]) == ("m.xdut.xcore.xdiamond", pytest.approx(5.4))
    assert worst_device(devices[:2] + devices[3:]) == ("m.xdut.xcore.xdiamond", pytest.approx(5.1))


def test_printed_figures(capsys):
    assert main([TABLE]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"oxide_max_v": pytest.approx(5.4), "oxide_devices": 5}


def test_from_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(TABLE, tmp_path / "oxide.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert figures(capsys.readouterr().out)["oxide_max_v"] == pytest.approx(5.4)


def garble(tmp_path, old, new):
    with open(TABLE) as stream:
        text = stream.read()
    assert old in text
    path = tmp_path / "oxide.txt"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new, reason", [
    ("-0.3\n", "\n", "one number for each device"),
    ("4.6", "4.6x", "one number for each device"),
    ("        vbs                     0                      0                   -5.3\n", "", "lacks vbs"),
    ("        vds           2.5e-05                     -4\n", "        vgs           2.5e-05                     -4\n",
     "given twice"),
    ("      model xdut.xcore.xota", "Error: singular matrix\n      model xdut.xcore.xota", "not part of a show table"),
])
def test_garbled_table_fails(tmp_path, capsys, old, new, reason):
    assert main([garble(tmp_path, old, new)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("oxide: ") and reason in error


def test_empty_and_missing_tables_fail(tmp_path, capsys):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    assert main([str(empty)]) == 1
    assert "no device" in capsys.readouterr().err
    assert main([str(tmp_path / "absent.txt")]) == 1
    assert "unreadable" in capsys.readouterr().err
    binary = tmp_path / "binary.txt"
    binary.write_bytes(bytes(range(256)))
    assert main([str(binary)]) == 1
    assert "unreadable" in capsys.readouterr().err


def test_no_table_and_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    done = subprocess.run([sys.executable, "-m", "sitbias.oxide"], capture_output=True, text=True,
                          cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert done.returncode == 2
    assert "SIGNOFF_DIR" in done.stderr and "Traceback" not in done.stderr


def test_named_table_from_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(TABLE, tmp_path / "oxide_agnd_low.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--name", "oxide_agnd_low"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"oxide_agnd_low_max_v": pytest.approx(5.4), "oxide_agnd_low_devices": 5}
    assert main([]) == 1
    assert "oxide.txt" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["", "Oxide", "oxide low", "2nd", "oxide-low"])
def test_bad_figure_name_is_refused(name, capsys):
    with pytest.raises(SystemExit) as stop:
        main([TABLE, "--name", name])
    assert stop.value.code == 2
    assert "figure name" in capsys.readouterr().err
