import numpy as np
import pytest

from cicselftest import dcmean

PERIOD = 976.5625e-9


def write_record(path, bits, start=1e-6, vdd=1.8, points=40):
    """Clock high in the first half of each cycle, dout changing 20 ns after the rising edge."""
    rows = []
    cycles = len(bits)
    first = start + 0.3 * PERIOD
    time = np.linspace(0, first + (cycles + 1) * PERIOD, (cycles + 2) * points)
    phase = ((time - first) % PERIOD) / PERIOD
    clock = np.where((time >= first) & (phase < 0.5), vdd, 0.0)
    index = np.floor((time - first - 20e-9) / PERIOD).astype(int)
    dout = np.zeros_like(time)
    valid = (index >= 0) & (index < cycles)
    dout[valid] = np.where(np.asarray(bits)[index[valid]] > 0, vdd, 0.0)
    for t, c, d in zip(time, clock, dout):
        rows.append(f" {t:.9e} {c:.6e} {t:.9e} {d:.6e}")
    path.write_text("\n".join(rows) + "\n")


def second_order(level, count):
    first = second = 0.0
    bits = []
    for _ in range(count):
        bit = 1.0 if second >= 0 else -1.0
        bits.append(bit)
        second += first - 2 * bit
        first += level - bit
    return bits


def test_known_mean(tmp_path):
    bits = second_order(0.5, 156)
    record = tmp_path / "dout.txt"
    write_record(record, bits)
    time, clock, dout = dcmean.read_record(record)
    read = dcmean.bitstream(time, clock, dout, 1e-6, 156)
    assert list(read) == bits
    assert dcmean.sinc2_mean(read, 28, 128) == pytest.approx(0.5, abs=0.002)


def test_factor_two_and_sign_are_caught(tmp_path):
    record = tmp_path / "dout.txt"
    write_record(record, second_order(0.25, 156))
    assert dcmean.main(["--record", str(record), "--expect", "0.25"]) == 0
    time, clock, dout = dcmean.read_record(record)
    mean = dcmean.sinc2_mean(dcmean.bitstream(time, clock, dout, 1e-6, 156), 28, 128)
    assert abs(mean - 0.5) * 100 > 1
    assert abs(mean + 0.25) * 100 > 1


def test_error_figure_printed(tmp_path, capsys):
    record = tmp_path / "dout.txt"
    write_record(record, second_order(-0.5, 156))
    assert dcmean.main(["--record", str(record), "--expect", "0.5"]) == 0
    out = capsys.readouterr().out
    error = float(out.split("error_pct_fs = ")[1].split()[0])
    assert error == pytest.approx(100, abs=1)


def test_weights_are_symmetric_triangle():
    weights = dcmean.triangular_weights(128)
    assert weights.sum() == pytest.approx(1)
    assert weights[0] == weights[-1] and weights[63] == weights[64] == weights.max()


def test_short_record_fails(tmp_path, capsys):
    record = tmp_path / "dout.txt"
    write_record(record, second_order(0.0, 100))
    assert dcmean.main(["--record", str(record), "--expect", "0"]) == 1
    assert "cycles" in capsys.readouterr().err


def test_missing_and_garbled_input_fail(tmp_path, capsys, monkeypatch):
    assert dcmean.main(["--record", str(tmp_path / "none.txt"), "--expect", "0"]) == 1
    garbled = tmp_path / "dout.txt"
    garbled.write_text("0 0 0 0\n1e-9 nope 1e-9 0\n")
    assert dcmean.main(["--record", str(garbled), "--expect", "0"]) == 1
    record = tmp_path / "valid.txt"
    write_record(record, second_order(0.0, 156))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert dcmean.main(["--record", str(record)]) == 1
    assert "dcmean:" in capsys.readouterr().err
