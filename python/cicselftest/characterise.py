"""Block parameters of the model from this run's own simulations at its corner.

Two ngspice runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST: both loops and
ota1's noise in phase 2 (benches/model_ac.sp), and a transient of the two
integrators with a second comparator on a ramp (benches/model_tran.sp). The
capacitor ratios and sizes are read from the netlists.
"""
import math
import re
from pathlib import Path

import numpy as np

from cicselftest.decks import BenchError, printed, simulate, write_deck
from cicselftest.dcmean import read_columns
from cicselftest.phases import crossings

ROOT = Path(__file__).resolve().parents[2]
AC_DECK = ROOT / "benches" / "model_ac.sp"
TRAN_DECK = ROOT / "benches" / "model_tran.sp"
INTEGRATOR2 = ROOT / "netlist" / "integrator2.spice"
PERIOD_S = 976.5625e-9
# the kit's cap_mim_m3_1 at its nominal corner, for the kT/C of the sampling capacitors
MIM_F_PER_UM2 = 2e-15
OSR = 128
BAND_HZ = 4e3
OUTPUT_DIFFERENCE_MV = 5.0


# capacitor ratios

def mim_areas(lines, subckt):
    """Area in um² of every cap_mim_m3_1 of one subcircuit, by its two nets."""
    areas, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or "sky130_fd_pr__cap_mim_m3_1" not in words:
            continue
        size = {}
        for word in words:
            match = re.fullmatch(r"([wlWL])=([0-9.eE+-]+)", word)
            if match:
                size[match.group(1).lower()] = float(match.group(2))
        if set(size) != {"w", "l"}:
            raise BenchError(f"capacitor without w and l: {line.strip()}")
        nets = tuple(sorted(words[1:3]))
        areas[nets] = areas.get(nets, 0.0) + size["w"] * size["l"]
    if not areas:
        raise BenchError(f"no capacitors of {subckt} found")
    return areas


def area(areas, *pairs):
    total = 0.0
    for pair in pairs:
        key = tuple(sorted(pair))
        if key not in areas:
            raise BenchError(f"no capacitor between {pair[0]} and {pair[1]}")
        total += areas[key]
    return total


def require_extracted(lines):
    """The model's parameters come from the drawn first integrator, which extraction flattens."""
    inside, found = False, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "integrator1"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and words[-1].lower() in ("ota1", "cmfb1"):
            raise BenchError("integrator1 in the netlist is the schematic, not the extraction")
    if not found:
        raise BenchError("the netlist holds no integrator1")


def capacitor_ratios(netlist):
    lines = Path(netlist).read_text().splitlines()
    require_extracted(lines)
    first = mim_areas(lines, "integrator1")
    sampling1 = area(first, ("ta_p", "ba_p"), ("tb_p", "bb_p"), ("ta_n", "ba_n"), ("tb_n", "bb_n"))
    integrating1 = area(first, ("vgp", "fbp"), ("vgn", "fbn"))
    second = mim_areas(INTEGRATOR2.read_text().splitlines(), "integrator2")
    sampling2 = area(second, ("ts_p", "bs_p"), ("ts_n", "bs_n"))
    dac2 = area(second, ("td_p", "bdh_p"), ("td_p", "bdl_p"), ("td_n", "bdh_n"), ("td_n", "bdl_n"))
    integrating2 = area(second, ("vgp", "fbp"), ("vgn", "fbn"))
    return {
        "a1": sampling1 / integrating1,
        "a2": sampling2 / integrating2,
        "b2": dac2 / integrating2,
        "cs1_f": 0.5 * sampling1 * MIM_F_PER_UM2,
        "cs2_f": 0.5 * sampling2 * MIM_F_PER_UM2,
    }


# loops and noise

def output_noise(record):
    """Density at 1 MHz (V/rtHz) and power from 100 Hz to 4 kHz (V²) of the noise record."""
    frequency, waves = read_columns(record, 1)
    density = waves[:, 0]
    if frequency[0] > 100.0 or frequency[-1] < 1e6 or np.any(density <= 0.0):
        raise BenchError(f"{record}: the noise spectrum does not cover 100 Hz to 1 MHz")
    band = (frequency >= 100.0) & (frequency <= BAND_HZ)
    inband = np.trapezoid(density[band] ** 2, frequency[band])
    return float(np.interp(6.0, np.log10(frequency), np.log10(density))), float(inband)


def loops(text, noise_record, ratios):
    values = {name: printed(text, name) for name in
              ("gain1", "loop1", "loop1_1mhz", "gain2", "loop2", "loop2_1mhz", "cm_y1_v", "cm_y2_v",
               "ota1_vout_diff_mv", "ota2_vout_diff_mv")}
    for stage in ("1", "2"):
        cm = values[f"cm_y{stage}_v"]
        if not 0.8 < cm < 1.0:
            raise BenchError(f"stage {stage} output common mode {cm} V is off 0.9 V")

        # an output that the deck's differential servo leaves off zero belongs to a stage
        # railed by its input offset, and so does the gain read there
        difference = values[f"ota{stage}_vout_diff_mv"]
        if not abs(difference) <= OUTPUT_DIFFERENCE_MV:
            raise BenchError(f"stage {stage} output difference {difference} mV is more than "
                             f"{OUTPUT_DIFFERENCE_MV} mV from zero at the operating point")
    density, inband = output_noise(noise_record)
    values["out_noise_1mhz"] = 10.0 ** density
    values["out_noise_inband_v2"] = inband
    beta1 = values["loop1"] / values["gain1"]
    beta2 = values["loop2"] / values["gain2"]
    gbw1 = values["loop1_1mhz"] * 1e6 / beta1
    gbw2 = values["loop2_1mhz"] * 1e6 / beta2

    # ota1's noise estimate at the summing nodes, where the closed loop leaves beta of the
    # output noise: the sampled white part folds from the loop's noise bandwidth into the
    # band, and the band's own part (flicker included) is taken from 100 Hz up. It is
    # referred to the input with a factor of one, because the charge that the parasitic
    # and gate capacitances move each cycle is first-order shaped out of the band.
    white = (values["out_noise_1mhz"] * beta1) ** 2
    folded = white * 0.5 * math.pi * beta1 * gbw1 / OSR
    direct = values["out_noise_inband_v2"] * beta1 ** 2
    return {
        "beta1": beta1, "gain1": values["gain1"], "gbw1_hz": gbw1,
        "beta2": beta2, "gain2": values["gain2"], "gbw2_hz": gbw2,
        "ota_noise_v2": folded + direct,
        "ota_noise_white_v2_hz": white,
    }


# transient

DRIFT_CYCLES = range(4, 10)
STEP_CYCLES = range(10, 16)
HALF_A_CYCLE = 16
HALF_B_CYCLE = 17
CYCLES = 18
RAMP_STEP_V = 4e-3


def at(time, wave, moments):
    return np.interp(moments, time, wave)


def transient(record, a1):
    time, waves = read_columns(record, 12)
    p2, y1p, y1n, g1p, g1n, y2p, y2n, vq, qp, qn, refp, refn = waves.T
    if time[-1] < CYCLES * PERIOD_S - 2e-9:
        raise BenchError(f"the transient record ends at {time[-1]:.3g} s")
    high = 0.5 * (p2.max() + p2.min())
    rises = crossings(time, p2, high, rising=True)
    falls = crossings(time, p2, high, rising=False)
    if len(rises) < CYCLES or len(falls) < CYCLES:
        raise BenchError(f"{len(rises)} rises and {len(falls)} falls of p2, {CYCLES} needed")
    settle = float(np.median(falls[:CYCLES] - rises[:CYCLES]))
    ends = falls[:CYCLES] - 5e-9
    y1 = at(time, y1p - y1n, ends)
    summing = at(time, g1p - g1n, ends)

    # zero input with v alternating: two cycles move y1 by 2 a1 of the input-referred error
    offset = float(np.mean(summing[DRIFT_CYCLES.start:DRIFT_CYCLES.stop]))
    pairs = y1[DRIFT_CYCLES.start + 1:DRIFT_CYCLES.stop:2]
    error = float(np.mean(np.diff(pairs))) / (2.0 * a1)

    # half A alone, then half B alone, against the same v: the steps differ by twice the
    # difference of their charges, whatever the offset and the injection
    step_a = y1[HALF_A_CYCLE] - y1[HALF_A_CYCLE - 1]
    step_b = y1[HALF_B_CYCLE] - y1[HALF_B_CYCLE - 1]
    if step_a <= 0.0 or step_b <= 0.0:
        raise BenchError(f"the sub-DCC steps {step_a:.4g} V and {step_b:.4g} V are not both positive")
    mismatch = (step_a - step_b) / (step_a + step_b)

    # fastest slope of each stage output over 5 ns in the phases 2 of the worst steps,
    # from 1 ns into the phase, which passes over the switches' kicks at its edges
    slopes = []
    for output in (y1p - y1n, y2p - y2n):
        fastest = 0.0
        for cycle in STEP_CYCLES:
            grid = np.arange(rises[cycle] + 1e-9, falls[cycle] - 1e-9, 0.25e-9)
            wave = np.interp(grid, time, output)
            fastest = max(fastest, float(np.max(np.abs(wave[20:] - wave[:-20])) / 5e-9))
        slopes.append(fastest)

    # comparator thresholds on the ramp up (cycles 0 to 7) and down (8 to 15); a
    # hysteresis under the ramp's 4 mV step reads as zero
    starts = np.arange(16) * PERIOD_S
    decided = at(time, vq, starts + PERIOD_S / 4) > 0.5 * (vq.max() + vq.min())
    ramp = at(time, qp - qn, starts + 10e-9)
    up = [k for k in range(1, 8) if decided[k] and not decided[k - 1]]
    down = [k for k in range(9, 16) if not decided[k] and decided[k - 1]]
    if len(up) != 1 or len(down) != 1 or decided[0] or not decided[8]:
        raise BenchError(f"the comparator ramp gave decisions {decided.astype(int).tolist()}")
    rising = 0.5 * (ramp[up[0] - 1] + ramp[up[0]])
    falling = 0.5 * (ramp[down[0] - 1] + ramp[down[0]])
    return {
        "settle_s": settle,
        "offset1_v": offset,
        "injection1_v": error - offset,
        "slew1_v_s": slopes[0],
        "slew2_v_s": slopes[1],
        "quantizer_offset_v": 0.5 * (rising + falling),
        "hysteresis_v": rising - falling if rising - falling >= RAMP_STEP_V else 0.0,
        "reference_v": float(np.mean(at(time, refp - refn, ends))),
        "half_ratio": (1.0 + mismatch) / (1.0 - mismatch),
    }


def run(directory, header, netlist, temperature_c, jitter_s):
    """Every model parameter, and the figures behind them, from this run's simulations."""
    ratios = capacitor_ratios(netlist)
    ac = loops(simulate(write_deck(directory, header, netlist, AC_DECK)),
               Path(directory) / "model_noise.txt", ratios)
    simulate(write_deck(directory, header, netlist, TRAN_DECK))
    steps = transient(Path(directory) / "model_tran.txt", ratios["a1"])

    parameters = {
        "clock_hz": 1.0 / PERIOD_S,
        "jitter_s": jitter_s,
        "temperature_k": temperature_c + 273.15,
        "a1": ratios["a1"],
        "a2": ratios["a2"],
        "b2": ratios["b2"],
        "cs1_f": ratios["cs1_f"],
        "cs2_f": ratios["cs2_f"],
        **{name: value for name, value in ac.items() if name != "ota_noise_white_v2_hz"},
        **steps,
    }
    return parameters, {"ota_noise_white_v2_hz": ac["ota_noise_white_v2_hz"]}
