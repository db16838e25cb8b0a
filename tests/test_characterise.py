import numpy as np
import pytest

from cicselftest import characterise
from cicselftest.decks import BenchError

PERIOD = characterise.PERIOD_S
A1 = 0.2


def write_netlist(path, integrating_units=20):
    lines = [".subckt integrator1 vgp vgn fbp fbn"]
    for side in ("p", "n"):
        for half in ("a", "b"):
            for unit in range(2):
                lines.append(f"xc_{half}{side}{unit} t{half}_{side} b{half}_{side} sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1")
        for unit in range(integrating_units):
            lines.append(f"X{side}{unit} vg{side} fb{side} sky130_fd_pr__cap_mim_m3_1 l=10 w=10")
        lines.append(f"C{side} vg{side} vss 1f")
    lines.append(".ends")
    path.write_text("\n".join(lines) + "\n")


def test_capacitor_ratios_from_areas(tmp_path):
    write_netlist(tmp_path / "cells.spice", integrating_units=10)
    ratios = characterise.capacitor_ratios(tmp_path / "cells.spice")
    assert ratios["a1"] == pytest.approx(0.4)
    assert ratios["cs1_f"] == pytest.approx(400 * 2e-15)
    assert ratios["a2"] == pytest.approx(0.25, rel=1e-3)
    assert ratios["b2"] == pytest.approx(0.1, rel=1e-3)


def test_capacitor_ratio_follows_the_integrating_capacitor(tmp_path):
    write_netlist(tmp_path / "cells.spice")
    assert characterise.capacitor_ratios(tmp_path / "cells.spice")["a1"] == pytest.approx(0.2)


def test_schematic_integrator_fails(tmp_path):
    write_netlist(tmp_path / "cells.spice")
    text = (tmp_path / "cells.spice").read_text().replace(".ends", "xota vgn vgp outp outn ota1\n.ends")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(BenchError, match="schematic"):
        characterise.capacitor_ratios(tmp_path / "cells.spice")


def test_netlist_without_integrator_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt ota2 a b\n.ends\n")
    with pytest.raises(BenchError, match="no integrator1"):
        characterise.capacitor_ratios(tmp_path / "cells.spice")


def test_missing_capacitor_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt integrator1 a b\n.ends\n")
    with pytest.raises(BenchError, match="no capacitors"):
        characterise.capacitor_ratios(tmp_path / "cells.spice")


def test_capacitor_without_size_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt integrator1 a b\nx1 ta_p ba_p sky130_fd_pr__cap_mim_m3_1 W=10\n.ends\n")
    with pytest.raises(BenchError, match="without w and l"):
        characterise.capacitor_ratios(tmp_path / "cells.spice")


def loop_text(**changes):
    values = {"gain1": 2400.0, "loop1": 720.0, "loop1_1mhz": 36.0, "gain2": 2800.0,
              "loop2": 1960.0, "loop2_1mhz": 25.0, "cm_y1_v": 0.9, "cm_y2_v": 0.9,
              "ota1_vout_diff_mv": 0.02, "ota2_vout_diff_mv": -0.1}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def write_noise(path, white=1e-7, corner_hz=1e3):
    frequency = np.logspace(2, 8, 61)
    density = white * np.sqrt(1.0 + corner_hz / frequency)
    with open(path, "w") as handle:
        for f, d in zip(frequency, density):
            handle.write(f" {f:.6e} {d:.6e}\n")


def test_loops_give_feedback_factor_and_bandwidth(tmp_path):
    write_noise(tmp_path / "noise.txt")
    values = characterise.loops(loop_text(), tmp_path / "noise.txt", {"a1": A1})
    assert values["beta1"] == pytest.approx(0.3)
    assert values["gbw1_hz"] == pytest.approx(120e6)
    assert values["beta2"] == pytest.approx(0.7)
    # white density times beta, folded from the loop's noise bandwidth
    white = (1e-7 * np.sqrt(1.001) * 0.3) ** 2
    assert values["ota_noise_white_v2_hz"] == pytest.approx(white, rel=1e-3)
    assert values["ota_noise_v2"] > white * 0.5 * np.pi * 0.3 * 120e6 / 128


def test_doubled_noise_density_quadruples_the_estimate(tmp_path):
    write_noise(tmp_path / "one.txt", white=1e-7)
    write_noise(tmp_path / "two.txt", white=2e-7)
    one = characterise.loops(loop_text(), tmp_path / "one.txt", {"a1": A1})["ota_noise_v2"]
    two = characterise.loops(loop_text(), tmp_path / "two.txt", {"a1": A1})["ota_noise_v2"]
    assert two == pytest.approx(4.0 * one)


def test_loop_off_its_common_mode_fails(tmp_path):
    write_noise(tmp_path / "noise.txt")
    with pytest.raises(BenchError, match="common mode"):
        characterise.loops(loop_text(cm_y2_v=0.3), tmp_path / "noise.txt", {"a1": A1})


@pytest.mark.parametrize("stage, difference", [(1, 5.2), (2, -5.2), (1, 1100.0), (2, float("nan"))])
def test_railed_stage_fails(tmp_path, stage, difference):
    write_noise(tmp_path / "noise.txt")
    text = loop_text(**{f"ota{stage}_vout_diff_mv": difference})
    with pytest.raises(BenchError, match=f"stage {stage} output difference"):
        characterise.loops(text, tmp_path / "noise.txt", {"a1": A1})


def test_output_difference_within_the_limit_passes(tmp_path):
    write_noise(tmp_path / "noise.txt")
    text = loop_text(ota1_vout_diff_mv=-4.9, ota2_vout_diff_mv=4.9)
    values = characterise.loops(text, tmp_path / "noise.txt", {"a1": A1})
    assert values["gain1"] == pytest.approx(2400.0)
    assert values["gain2"] == pytest.approx(2800.0)


def test_missing_output_difference_fails(tmp_path):
    write_noise(tmp_path / "noise.txt")
    text = loop_text().replace("ota2_vout_diff_mv = -0.1\n", "")
    with pytest.raises(BenchError, match="ota2_vout_diff_mv"):
        characterise.loops(text, tmp_path / "noise.txt", {"a1": A1})


def test_missing_loop_figure_fails(tmp_path):
    write_noise(tmp_path / "noise.txt")
    text = loop_text().replace("loop2_1mhz = 25.0\n", "")
    with pytest.raises(BenchError, match="loop2_1mhz"):
        characterise.loops(text, tmp_path / "noise.txt", {"a1": A1})


def test_short_noise_spectrum_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" 1.0e3 1e-7\n 1.0e4 1e-7\n")
    with pytest.raises(BenchError, match="does not cover"):
        characterise.loops(loop_text(), tmp_path / "noise.txt", {"a1": A1})


def write_transient(path, offset=1e-3, error=1.5e-3, slew1=(30e6, 40e6), slew2=20e6,
                    rising=3e-3, falling=-5e-3, mismatch=0.01, cycles=18):
    """A record with known figures: summing-node offset, input-referred drift error,
    the fastest step slopes of both stages, the comparator's two thresholds and the
    sub-DCC halves' charge mismatch."""
    time = np.arange(0.0, cycles * PERIOD + 20e-9, 0.5e-9)
    cycle = np.floor(time / PERIOD).astype(int)
    inside = time - cycle * PERIOD
    p2 = np.where((inside > PERIOD / 2 + 10e-9) & (inside < PERIOD - 1e-9), 1.8, 0.0)

    # y1 steps at each p2 start: +-0.16 V in the drift cycles plus the error's share,
    # then 0.32 V steps at the stage's slew rate
    y1 = np.zeros_like(time)
    for k in range(cycles):
        start = k * PERIOD + PERIOD / 2 + 10e-9
        if 4 <= k < 10:
            step = (0.16 if k % 2 == 0 else -0.16) + A1 * error
            y1 += np.where(time >= start, step, 0.0)
        elif 10 <= k < 16:
            rate = slew1[0] if k < 13 else slew1[1]
            step = 0.32 if k % 2 == 0 else -0.32
            y1 += np.sign(step) * np.clip((time - start) * rate, 0.0, abs(step))
        elif k in (16, 17):
            step = 0.16 * (1.0 + (mismatch if k == 16 else -mismatch)) + A1 * error
            y1 += np.where(time >= start, step, 0.0)
    y2 = np.zeros_like(time)
    for k in range(10, min(cycles, 16)):
        start = k * PERIOD + PERIOD / 2 + 10e-9
        y2 += (1 if k % 2 == 0 else -1) * np.clip((time - start) * slew2, 0.0, 0.2)

    ramp = np.interp(time, [0, 7 * PERIOD, 8 * PERIOD, 15 * PERIOD], [-14e-3, 14e-3, 14e-3, -14e-3])
    vq = np.zeros_like(time)
    decided = False
    for k in range(cycles):
        now = np.interp(k * PERIOD + 10e-9, time, ramp)
        decided = now > (falling if decided else rising)
        vq[cycle == k] = 1.8 if decided else 0.0

    columns = [p2, 0.9 + y1 / 2, 0.9 - y1 / 2, np.full_like(time, 0.5 + offset / 2),
               np.full_like(time, 0.5 - offset / 2), 0.9 + y2 / 2, 0.9 - y2 / 2, vq,
               0.9 + ramp / 2, 0.9 - ramp / 2, np.full_like(time, 1.3), np.full_like(time, 0.5)]
    with open(path, "w") as handle:
        for row in range(len(time)):
            handle.write("".join(f" {time[row]:.9e} {column[row]:.9e}" for column in columns) + "\n")


def test_transient_figures(tmp_path):
    write_transient(tmp_path / "tran.txt")
    values = characterise.transient(tmp_path / "tran.txt", A1)
    assert values["offset1_v"] == pytest.approx(1e-3, rel=1e-6)
    assert values["injection1_v"] == pytest.approx(0.5e-3, rel=1e-3)
    assert values["slew1_v_s"] == pytest.approx(40e6, rel=0.02)
    assert values["slew2_v_s"] == pytest.approx(20e6, rel=0.02)
    assert values["quantizer_offset_v"] == pytest.approx(0.0, abs=1e-9)
    assert values["hysteresis_v"] == pytest.approx(8e-3, abs=0.1e-3)
    assert values["reference_v"] == pytest.approx(0.8)
    assert values["settle_s"] == pytest.approx(PERIOD / 2 - 11e-9, abs=1e-9)
    assert values["half_ratio"] == pytest.approx(1.01 / 0.99, rel=1e-3)


def test_half_mismatch_keeps_its_sign(tmp_path):
    write_transient(tmp_path / "tran.txt", mismatch=-0.02)
    assert characterise.transient(tmp_path / "tran.txt", A1)["half_ratio"] == pytest.approx(0.98 / 1.02, rel=1e-3)


def test_fastest_step_is_found_in_either_order(tmp_path):
    write_transient(tmp_path / "tran.txt", slew1=(40e6, 30e6))
    assert characterise.transient(tmp_path / "tran.txt", A1)["slew1_v_s"] == pytest.approx(40e6, rel=0.02)


def test_negative_error_and_offset_keep_their_signs(tmp_path):
    write_transient(tmp_path / "tran.txt", offset=-2e-3, error=-1e-3)
    values = characterise.transient(tmp_path / "tran.txt", A1)
    assert values["offset1_v"] == pytest.approx(-2e-3, rel=1e-6)
    assert values["injection1_v"] == pytest.approx(1e-3, rel=1e-3)


def test_comparator_threshold_offset(tmp_path):
    write_transient(tmp_path / "tran.txt", rising=7e-3, falling=-1e-3)
    values = characterise.transient(tmp_path / "tran.txt", A1)
    assert values["quantizer_offset_v"] == pytest.approx(4e-3, abs=0.1e-3)
    assert values["hysteresis_v"] == pytest.approx(8e-3, abs=0.1e-3)


def test_comparator_that_never_flips_fails(tmp_path):
    write_transient(tmp_path / "tran.txt", rising=30e-3, falling=-30e-3)
    with pytest.raises(BenchError, match="comparator ramp"):
        characterise.transient(tmp_path / "tran.txt", A1)


def test_short_transient_fails(tmp_path):
    write_transient(tmp_path / "tran.txt", cycles=16)
    with pytest.raises(BenchError):
        characterise.transient(tmp_path / "tran.txt", A1)
