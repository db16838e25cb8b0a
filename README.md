# cicselftestmodulator

cicselftestmodulator is a second-order switched-capacitor delta-sigma modulator on SKY130 for a
duty-cycled sensor hub. It converts a 4 kHz band at OSR 128 with a 1.024 MHz clock and a
1-bit quantizer, runs from one 1.8 V supply (1.7 to 1.9 V, -40 to 85 C), and has a
differential full scale of ±0.8 V set by the references refp = 1.3 V and refn = 0.5 V.
A digital test mode (D3T) lets a tester drive it with bitstreams alone. The input sampling
network is split into two 0.5 pF sub digital-to-charge converters per side. One is fed a
stored bitstream and the other the same bitstream delayed by a programmable tap, so that
the loop sees the FIR-filtered stimulus (d[n] + d[n-k])/2 instead of raw shaped noise.

```
          refp refn                          refp refn
             |  |                               |  |
 inp/inn --[sub-DCC A|B]--+--[ota1]--y1--[Cs2, Cd2]--+--[ota2]--y2--[StrongARM]--v--+-- dout
  da/db  --/  (D3T)       |   Ci1 5 pF                |   Ci2 1 pF                   |
             ^            +--- cmfb1                  +--- cmfb2                     |
             |                                                                      |
             +------------------- DAC (refp/refn by v, p2) ------------------------+
 clk --[clkgen: p1 p1d p2 p2d rst clk_dig]   en --[bias: beta multiplier]--ib1, ib2
 test_pwr --[testpwr: header, bleeder, rail detector]--vdd_test, test_ok
 clk_dig --[stimulus.sv on vdd_test: 1024-bit register, tap 0..15]--test, da, db
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | VDDA (1.7 to 1.9 V) and ground |
| inp, inn | in | analog input, 0.9 V common mode, ±0.4 V a side at full scale |
| refp, refn | in | references, 1.3 V and 0.5 V. refn is also the summing-node level vcmi |
| clk | in | 1.024 MHz clock, 50% duty, high in phase 1 |
| en | in | 1 runs, 0 powers down and resets both integrators |
| test, da, db | in | test mode and the two stimulus bits from the test logic, changed only on clk_dig and ignored while test_ok is low |
| test_pwr | in | 1 powers the test logic's rail vdd_test, 0 switches it off |
| rst_n | in | the chip's reset for the test logic, active low |
| dout | out | bitstream, 1 for positive full scale, valid from 20 ns after phase 1 starts to the next phase 1 |
| clk_dig | out | logic clock, rising at the start of phase 2, the inverted clk while en is low, and low while test_ok is low |
| vdd_test | out | switched supply of the test logic |
| test_rst_n | out | rst_n gated with test_ok, the test logic's asynchronous reset |

The test logic (`rtl/stimulus.sv`) has clk (clk_dig), rst_n (test_rst_n), shift_en, sdi,
test_en and tap[3:0] as inputs and test, da, db and sdo as outputs. In run mode its
1024-bit register rotates once a cycle, da is bit 0 and db is da delayed by tap cycles.
shift_en shifts sdi in, holds test low and enables sdo. The register is clocked only
while shift_en or test_en is registered high.

integrator1, the drawn core, brings out the output plates of Ci1 (fbp, fbn) and both
ends of the connection from cmfb1 to ota1 (cmfb_sc, cmfb_ota). The modulator joins each
pair, and the loop benches break the loops there.

## Test logic supply

The register's 1024 kit flip-flops leak several microamps at ff and 85 C, more than
the power-down limit, so the logic runs from vdd_test, which the testpwr cell switches
from VDDA.

| Part | Devices | Purpose |
|---|---|---|
| header | pfet_01v8_hvt, 4000/0.15 um in 800 fingers | about 1 ohm for the clock edge of the register, 21 nA off at ff_hot |
| bleeder | nfet_01v8, 1/1 um | holds vdd_test at vss while test_pwr is low, so the header always sees the full supply |
| decoupling | nfet_01v8 gates, 1600/2 um | 26 pF on vdd_test |
| rail detector | res_high_po dividers and a comparator | test_ok once vdd_test is above 90% of VDDA, latched until test_pwr falls |
| gates | transistor-level inverters, a NOR latch and a NAND on VDDA | header and bleeder drive, the test_ok latch and rst_n gated with test_ok |

test_ok, not test_pwr, opens the isolation in swdrv (test, da and db each meet a NAND
whose other input is test_ok), starts clk_dig and releases the logic's reset. The tester
raises test_pwr, waits for the register's reset to release, shifts the pattern in and
raises test_en.

## Results

Every figure below is from the schematic (xschem leaf cells with the PDK's junction areas,
SPICE levels above them, estimated wire loads), simulated by `signoff`. Nothing is drawn
or extracted yet. Run A is `bash .ci/run` on a clean clone of commit 0e3c8d9 with an
empty HOME, which ran `signoff run signoff/modulator.toml` whole. Run B is
`signoff sim signoff/modulator.toml supply --corner tt` and `--corner ff_hot` after the
supply deck was corrected (see doc/failures.rst), because run A read the power-down
current during start-up.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Run |
|---|---|---|---|---|---|---|
| dc_conversion, vin -0.5 / 0 / +0.5 (% FS) | ≤ 1 | 0.048 / 0 / 0.048 | 0 / 0 / 0.144 | 0 / 0 / 0 | 0 / 0 / 0 | A |
| dc_conversion_mismatch, 6 samples at vin 0 (% FS) | ≤ 1 | 0.048 to 0.337 | | | | A |
| d3t_conversion, +0.5 FS stimulus, tap 1 (% FS) | ≤ 1 | 0.865 | | | | A |
| int1_settle, u = +1 against v = -1 (ns) | ≤ 180 | 52.0 | 118.4 | 69.1 | 32.3 | A |
| ota1_gain, lower of p1 and p2 (dB) | ≥ 60 | 66.1 | 64.5 | 65.5 | 64.0 | A |
| ota1_pm, lower of p1 and p2 (deg) | ≥ 55 | 86.0 | 95.6 | 93.3 | 82.7 | A |
| ota1_cm_pm (deg) | ≥ 45 | 79.5 | 78.3 | 79.6 | 81.3 | A |
| ota2_pm (deg) | ≥ 45 | 85.6 | 90.5 | 87.6 | 84.6 | A |
| ota2_cm_pm (deg) | ≥ 45 | 75.1 | 69.9 | 73.2 | 77.5 | A |
| wake, enable to valid bitstream (us) | ≤ 10 (stretch ≤ 4) | 4.11 | 5.09 | 5.09 | 5.09 | A |
| bias_startup, 1 us / 100 us ramp (us) | ≤ 10 | 0.43 / 0 | 0.83 / 0 | 0.49 / 0 | 0.29 / 0 | A |
| idd_active (uA) | ≤ 400 at tt | 231.5 | | | 359.1 | B |
| idd_pd (uA) | ≤ 2 at ff_hot | 0.17 | | | 0.31 | B |
| vg2_hold, 1 fC a cycle for 60 cycles (mV, own row) | ≤ 25 at tt | 14.3 | | | | A |

The ff_hot transistor figures come from runs at ngspice's default reltol, at which the
clkgen flip-flops miscount the reset cycles in simulation (signoff/pending,
sim-reltol-ff_hot). In the first integrator the worst test-mode step moves y1 by 0.319 to 0.320 V
differential (0.400 FS by design) at every corner. ota1's loop gain crosses 0 dB with
beta x GBW of 37 MHz at ss_cold against the 10.6 MHz of the budget, and phase 1 gives the
lower phase margin at every corner (82.7 to 95.6 degrees against 102.8 to 109.6 in phase 2).

The D3T figure has little margin. An ideal loop fed the same stimulus spreads by up to
0.48% FS over start states for this window, and the rest of the 0.865% is not yet
explained.

Rows that stand open are listed, with their reasons, in `signoff/pending`. The model
rows (sndr_peak, d3t_sndr_delta, model_agreement), the sine-fit row, the logic bench,
the flow and the layout of integrator1 are not built yet. The stretch row for wake-up
(4 us) is missed at every corner, as the reset sequence of three cycles after a two-flop
synchroniser predicts.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, along with
xschem, ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Yosys and the sky130A
PDK under `$PDK_ROOT`. `signoff run signoff/modulator.toml` runs every bench at the
corners and holds each figure to the specification. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which is printed at the end of every test run.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, builds the D3T co-simulation and runs the DC conversion at tt |
| `make test` | what CI runs: build everything, the Python tests, then `signoff run` on each configuration in `signoff/` and the open items |
| `make timed` | the 20-cycle whole-modulator run at ss_cold |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner |

The test command is `make test`. `.ci/run` installs the Python packages (numpy, scipy,
pytest) and calls it.

## CPU time

A 20-cycle run of the whole modulator at ss_cold (`make timed`, one ngspice thread, Gear
integration, KLU) took 171 s of CPU and 200 s of wall time on this 8-core machine, with
five other simulations running beside it. A DC conversion run covers 157 cycles, about
21 minutes of CPU at that rate. `signoff run` makes 19 such runs (12 for dc_conversion,
6 mismatch samples and d3t_dc) beside the shorter benches, which projects to about 70
minutes on 8 cores. Run A took 63 minutes of wall time and 409 minutes of CPU, over
the 30 minutes that CI aims at.

## Layout of the tree

| Path | Content |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `netlist/` | integrator1, integrator2 and modulator as SPICE |
| `rtl/stimulus.sv` | stimulus register, delay tap and mode control |
| `python/cicselftest/` | stimulus encoder, DC mean and wake-up measurements |
| `benches/` | ngspice testbenches, one for each bench of the sign-off |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review table and design failures |
