import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from cicselftest import decks, modelbench

sys.path.insert(0, str(Path(__file__).parent))
import test_characterise  # noqa: E402
import test_dcmean  # noqa: E402
import test_phases  # noqa: E402


PERIOD = 976.5625e-9


def write_summing(path, offset, cycles=157):
    """Phase 2 high in the second half of each cycle; the summing nodes differ by
    `offset` late in phase 2 and by 50 mV everywhere else."""
    time = np.arange(0, 1e-6 + cycles * PERIOD, 1e-9)
    phase = ((time - 0.25 * PERIOD) % PERIOD) / PERIOD
    p2 = np.where((phase > 0.51) & (phase < 0.99), 1.8, 0.0)
    late = (phase > 0.9) & (phase < 0.99)
    difference = np.where(late, offset, 0.05)
    with open(path, "w") as handle:
        for t, a, b in zip(time, p2, 0.5 + difference / 2):
            handle.write(f" {t:.9e} {a:.6e} {t:.9e} {b:.6e} {t:.9e} {1.0 - b:.6e}\n")


def fake_simulator(tmp_path, level, reset_cycles=3, printed="y1_mean_mv = 12.5", status=0, offset=2e-3,
                   characterised=True, stray=()):
    """An ngspice stand-in that writes the records a real run of each deck would write."""
    records = tmp_path / "records"
    records.mkdir()
    test_dcmean.write_record(records / "dout.txt", test_dcmean.second_order(level, 157))
    test_phases.write_record(records / "phases.txt", reset_cycles=reset_cycles, stray=stray)
    write_summing(records / "summing.txt", offset)
    test_characterise.write_noise(records / "model_noise.txt")
    test_characterise.write_transient(records / "model_tran.txt")
    loops = test_characterise.loop_text() if characterised else "gain1 = 2400\n"
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(
        "#!/bin/sh\n"
        'case "$2" in\n'
        f"modulator_dc.sp) cp {records}/dout.txt {records}/phases.txt {records}/summing.txt .\n"
        f"  echo '{printed}'; exit {status} ;;\n"
        f"model_ac.sp) cp {records}/model_noise.txt .; printf '{loops}' ;;\n"
        f"model_tran.sp) cp {records}/model_tran.txt . ;;\n"
        "*) exit 3 ;;\n"
        "esac\n"
    )
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script.parent


@pytest.fixture
def bench(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "header.spice").write_text("* empty\n")
    test_characterise.write_netlist(tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def use(monkeypatch, folder):
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_input_gives_small_error(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 0
    values = figures(capsys)
    assert values["transistor_dc_error_pct_fs"] < 0.3
    assert values["y1_mean_mv"] == 12.5
    assert values["ota1_offset_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("offset", [8e-3, -8e-3])
def test_model_takes_the_transistor_runs_offset(bench, monkeypatch, capsys, offset):
    use(monkeypatch, fake_simulator(bench, 0.5, offset=offset))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 0
    values = figures(capsys)
    assert values["param_offset1_v"] == pytest.approx(offset, rel=0.01)
    # the record's other errors are under 1 mV, so the offset over 0.8 V dominates
    assert values["model_mean_fs"] - 0.5 == pytest.approx(offset / 0.8, abs=0.004)
    assert values["dc_agreement_pct_fs"] == pytest.approx(
        abs(values["model_mean_fs"] - values["transistor_mean_fs"]) * 100, abs=1e-3)


def test_every_parameter_is_printed(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 0
    values = figures(capsys)
    for name in modelbench.Parameters.names():
        assert f"param_{name}" in values


def test_failed_characterisation_fails(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5, characterised=False))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1
    assert "loop1" in capsys.readouterr().err


def test_without_temperature_the_bench_fails(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert modelbench.main() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err


def test_offset_sign_is_kept(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5, offset=-3e-3))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 0
    assert figures(capsys)["ota1_offset_mv"] == pytest.approx(-3.0, abs=0.05)


@pytest.mark.parametrize("vin", ["-0.5", "0.25"])
def test_wrong_sign_or_half_input_is_caught(bench, monkeypatch, capsys, vin):
    use(monkeypatch, fake_simulator(bench, 0.5))
    monkeypatch.setenv("SIGNOFF_VIN", vin)
    assert modelbench.main() == 0
    assert figures(capsys)["transistor_dc_error_pct_fs"] > 20


@pytest.mark.parametrize("cycles", [2, 4])
def test_miscounted_reset_fails(bench, monkeypatch, capsys, cycles):
    use(monkeypatch, fake_simulator(bench, 0.5, reset_cycles=cycles))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1
    assert "rst stayed high" in capsys.readouterr().err


def test_stray_reset_fails_after_printing(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5, stray=[(4, 2)]))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1
    captured = capsys.readouterr()
    assert "rst rose 1 times" in captured.err
    assert "rst_pulses = 1" in captured.out
    assert "transistor_dc_error_pct_fs" in captured.out


def test_reset_figures_printed(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 0
    values = figures(capsys)
    assert values["reset_cycles"] == 3
    assert values["rst_pulses"] == 0


def test_simulator_failure_fails(bench, monkeypatch):
    use(monkeypatch, fake_simulator(bench, 0.5, status=1))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1


def test_simulator_error_line_fails(bench, monkeypatch):
    use(monkeypatch, fake_simulator(bench, 0.5, printed="Error: no such vector"))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1


def test_missing_analog_figure_fails(bench, monkeypatch):
    use(monkeypatch, fake_simulator(bench, 0.5, printed="y1_mean_mv = "))
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1


def test_without_input_a_failed_characterisation_fails(bench, monkeypatch, capsys):
    use(monkeypatch, fake_simulator(bench, 0.5, characterised=False))
    monkeypatch.delenv("SIGNOFF_VIN", raising=False)
    assert modelbench.main() == 1


def test_outside_signoff_the_bench_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_VIN", "0.5")
    assert modelbench.main() == 1


def test_includes_are_read_relative_to_their_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "sub" / "outer.spice").write_text(".include inner.spice\nr2 b c 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include sub/outer.spice\n.end\n")
    assert decks.inline(tmp_path / "deck.sp") == ["title", "r1 a b 1k", "r2 b c 1k", ".end"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.spice\n")
    with pytest.raises(decks.BenchError):
        decks.inline(tmp_path / "deck.sp")


def test_cells_from_signoff_replace_the_deck_copies():
    lines = [".subckt integrator1 a b", "r1 a b 1k", ".ends integrator1", ".subckt modulator a", "x1 a a integrator1", ".ends"]
    assert decks.without(lines, {"integrator1"}) == [".subckt modulator a", "x1 a a integrator1", ".ends"]
    assert decks.subcircuits(lines) == {"integrator1", "modulator"}
