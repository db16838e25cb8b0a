import numpy as np
import pytest

from cicselftest import wakeup

PERIOD = 976.5625e-9
START = 1e-6


def write_record(path, settle_us, bias_final=0.5, mode_step=0.3, cycles=26, node=None, reset_us=4.0):
    time = np.arange(0, START + cycles * PERIOD, 5e-9)
    clock = np.where(((time - 0.25 * PERIOD) % PERIOD) < 0.5 * PERIOD, 1.8, 0.0)
    settle = START + settle_us * 1e-6
    ramp = np.clip((time - START) / (settle - START), 0, 1)
    columns = [clock]
    for index in range(8):
        level = 0.9 if index in (0, 1, 4, 5) else 0.5
        wave = level + mode_step * (1 - ramp)
        if node is not None and index != node:
            wave = np.full_like(time, level)
        columns.append(wave)
    columns.append(bias_final * ramp)
    columns.append(np.where(time < START + reset_us * 1e-6, 1.8, 0.0))
    with open(path, "w") as handle:
        for row in zip(time, *columns):
            handle.write(" ".join(f"{row[0]:.9e} {value:.6e}" for value in row[1:]) + "\n")


def figure(capsys):
    return float(capsys.readouterr().out.split("valid_us = ")[1].split()[0])


def test_known_settling(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=7.0)
    assert wakeup.main(["--record", str(record)]) == 0
    assert figure(capsys) == pytest.approx(7.0, abs=PERIOD * 1e6 + 0.1)


def test_factor_two_is_caught(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=14.0)
    assert wakeup.main(["--record", str(record)]) == 0
    assert figure(capsys) > 12


@pytest.mark.parametrize("node", [0, 3, 6])
def test_one_node_alone_sets_the_figure(tmp_path, capsys, node):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=9.0, node=node)
    assert wakeup.main(["--record", str(record)]) == 0
    assert figure(capsys) > 7


def test_dead_bias_fails(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=5.0, bias_final=0.0)
    assert wakeup.main(["--record", str(record)]) == 1
    assert "never started" in capsys.readouterr().err


def test_unsettled_record_fails(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=30.0)
    assert wakeup.main(["--record", str(record)]) == 1


def test_missing_and_garbled_record_fail(tmp_path):
    assert wakeup.main(["--record", str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "wake.txt"
    garbled.write_text("0 1 0 1\n")
    assert wakeup.main(["--record", str(garbled)]) == 1


def test_reset_release_bounds_the_figure(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=2.0, reset_us=5.5)
    assert wakeup.main(["--record", str(record)]) == 0
    assert figure(capsys) == pytest.approx(5.5, abs=PERIOD * 1e6 + 0.1)


def test_reset_never_released_fails(tmp_path, capsys):
    record = tmp_path / "wake.txt"
    write_record(record, settle_us=2.0, reset_us=40.0)
    assert wakeup.main(["--record", str(record)]) == 1
    assert "rst" in capsys.readouterr().err
