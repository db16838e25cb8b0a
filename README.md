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
| en | in | 1 runs, 0 powers down, taken through two clk edges. Hold en low while VDDA ramps (doc/datasheet.rst, Modes) |
| test, da, db | in | test mode and the two stimulus bits from the test logic, changed only on clk_dig and ignored while test_ok is low |
| test_pwr | in | 1 powers the test logic's rail vdd_test, 0 switches it off |
| rst_n | in | the chip's reset for the test logic, active low |
| dout | out | bitstream, 1 for positive full scale, valid from 20 ns after phase 1 starts to the next phase 1, low while en is low |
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

The full datasheet, with its curves, is doc/datasheet.rst. Run R is `bash .ci/run` on a
clean clone of commit c048989 under `env -i` with only PATH, an empty HOME and CI=true,
which ran the tests and `signoff run` on signoff/integrator1.toml and
signoff/modulator.toml whole. integrator1 ended SIGNOFF PASS (DRC, LVS, int1_settle and
its planted fault), all 35 rows of the modulator passed and its three planted faults were caught, and
the last line was `SIGNOFF PASS modulator`.
integrator1 is simulated from its extraction in every bench that instantiates it, the
model's characterisation included, and every other block from its schematic (xschem
leaf cells with the PDK's junction areas, SPICE levels above them, estimated wire loads
between the blocks). Run U is `bash .ci/run` on a clean clone of commit 2832897 under `env -i` with only PATH, an
empty HOME and CI=true. It exited 0 with SIGNOFF PASS integrator1 and SIGNOFF OPEN
modulator, whose one failing row, d3t_sndr_delta, is listed in signoff/pending, and took
601 CPU-minutes (35,895 s user, 172 s system) and 2 h 1 min of wall time. Run V is the
same on commit 93ef176, whose DC decks loosen their own tolerances (CPU time), with the
same verdicts and the same open row. Run T is `signoff sim signoff/integrator1.toml int1_settle --corner
CORNER` and `signoff sim signoff/modulator.toml int1_settle --schematic --corner CORNER`,
once for each corner, on the tree of commit 709981d, whose int1_settle deck limits the
time step to 0.5 ns. Run H is `signoff sim signoff/modulator.toml ota1_loop
ota1_cm --schematic --corner tt,ss_cold,ss_hot,ff_hot --samples 0` on commit 73aada0.
Run H's two benches do not simulate clkgen, and neither integrator1 nor ota1 has
changed since.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Run |
|---|---|---|---|---|---|---|---|
| dc_conversion, vin -0.5 / 0 / +0.5 (% FS) | ≤ 1 | 0.240 / 0.048 / 0.048 | 0.096 / 0.000 / 0.000 | 0.048 / 0.048 / 0.000 | 0.144 / 0.048 / 0.096 | extracted integrator1, rest schematic | V |
| dc_conversion_mismatch, 6 samples at vin 0 (% FS) | ≤ 1 | 0.096 to 0.385 |  |  |  | extracted integrator1, rest schematic | V |
| d3t_conversion, step +0.5 to -0.5 FS, tap 15 (% FS) | ≤ 1 | 0.144 |  |  |  | extracted integrator1, rest schematic | V |
| sndr_peak, analog sine at 1 kHz, model (dB) | ≥ 72 (stretch ≥ 78) | 82.5 | 82.9 | 83.1 | 82.9 | model, parameters from the extracted integrator1 | R |
| d3t_sndr_delta, -40 to -6 dBFS, committed test program, model (dB), missed (pending) | ≤ 2 | 2.97 | 2.55 | 2.18 | 2.36 | model, parameters from the extracted integrator1 | U, V |
| model_agreement, largest over vin -0.5 / 0 / +0.5 (% FS) | ≤ 0.5 | 0.288 | 0.096 | 0.048 | 0.048 | model against extracted integrator1, rest schematic | V |
| int1_settle, extracted (ns) | ≤ 180 | 57.9 | 94.0 | 76.0 | 39.5 | extracted integrator1, rest schematic | T, U, V |
| int1_settle, schematic (ns) | ≤ 180 | 49.5 | 122.9 | 70.2 | 32.7 | schematic | T |
| ota1_gain, lower of p1 and p2, extracted (dB) | ≥ 60 | 67.6 | 65.7 | 67.1 | 66.0 | extracted integrator1, rest schematic | R |
| ota1_gain, schematic (dB) | ≥ 60 | 67.6 | 65.7 | 67.1 | 66.0 | schematic | H |
| ota1_pm, lower of p1 and p2, extracted (deg) | ≥ 55 | 84.3 | 92.4 | 89.9 | 82.1 | extracted integrator1, rest schematic | R |
| ota1_pm, schematic (deg) | ≥ 55 | 87.6 | 96.5 | 95.3 | 83.9 | schematic | H |
| ota1_cm_pm, extracted (deg) | ≥ 45 | 86.0 | 81.8 | 84.1 | 88.5 | extracted integrator1, rest schematic | R |
| ota1_cm_pm, schematic (deg) | ≥ 45 | 79.3 | 78.3 | 79.8 | 81.1 | schematic | H |
| ota2_pm (deg) | ≥ 45 | 85.6 | 90.5 | 87.6 | 84.6 | extracted integrator1, rest schematic | R |
| ota2_cm_pm (deg) | ≥ 45 | 75.0 | 69.9 | 73.2 | 77.4 | schematic (no integrator1 in the bench) | R |
| wake, enable to valid bitstream (us) | ≤ 10 (stretch ≤ 4) | 5.09 | 5.09 | 5.09 | 5.09 | extracted integrator1, rest schematic | R |
| bias_startup, 1 us / 100 us ramp (us) | ≤ 10 | 0.43 / 0.00 | 0.85 / 0.00 | 0.49 / 0.00 | 0.27 / 0.00 | schematic (no integrator1 in the bench) | R |
| idd_active (uA) | ≤ 400 at tt | 231.6 |  |  |  | extracted integrator1, rest schematic | R |
| idd_pd, test_pwr low (uA) | ≤ 2 at ff_hot |  |  |  | 1.02 | extracted integrator1, rest schematic | R |
| vg2_hold, 1 fC a cycle for 60 cycles (mV, own) | ≤ 25 at tt | 12.6 |  |  |  | extracted integrator1, rest schematic | R |
| d3t_sequence (cycles, own) | 0 at tt | 0 |  |  |  | extracted integrator1, rest schematic | R |
| reset_length (cycles, own) | 3 | 3 | 3 | 3 | 3 | extracted integrator1, rest schematic | R |
| phase_gap (ns, own) | ≥ 5 | 6.62 | 8.48 | 8.31 | 5.74 | extracted integrator1, rest schematic | R |
| phase_gap_max (ns, own) | ≤ 10 | 6.70 | 8.58 | 8.47 | 5.83 | extracted integrator1, rest schematic | R |
| delayed_fall (ns, own) | ≥ 3 | 3.64 | 4.59 | 4.57 | 3.20 | extracted integrator1, rest schematic | R |
| delayed_fall_max (ns, own) | ≤ 5 | 3.71 | 4.69 | 4.68 | 3.25 | extracted integrator1, rest schematic | R |
| test_rail_order (ns, own) | ≥ 0 | 5.2 | 6.5 | 7.5 | 4.3 | schematic (no integrator1 in the bench) | R |
| test_isolation (mV, own) | ≤ 100 | 1.45 | 1.32 | 1.91 | 1.54 | schematic (no integrator1 in the bench) | R |
| stimulus_isolation (mV, own) | ≤ 100 | 0.29 | 0.24 | 0.28 | 0.08 | schematic (no integrator1 in the bench) | R |
| isolation_crossover (nA, own) | -100 to 100 | -43.9 | -30.0 | -25.9 | -57.5 | schematic (no integrator1 in the bench) | R |
| sine_track, 2.5 kHz at -6 dBFS, 280 cycles, largest sinc² tracking error less the mean (% FS, own) | ≤ 0.2 at tt | 0.120 |  |  |  | extracted integrator1, rest schematic | R, V |
| subdcc_mismatch, 6 samples (%, own) | -0.9 to 0.9 | 0.030 to 0.084 |  |  |  | extracted integrator1, rest schematic | R |
| fit_agreement, sine fit against FFT on synthetic records (dB) | ≤ 0.5 | 0.172 |  |  |  | Python on synthetic records | R |
| logic_bench, failures | 0 | 0 |  |  |  | RTL in Icarus | R |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  |  | RTL in Icarus | R |
| flow_setup, worst setup slack (ns) | ≥ 0 | 484.03 |  |  |  | OpenROAD flow | R |
| flow_hold, worst hold slack (ns) | ≥ 0 | 0.106 |  |  |  | OpenROAD flow | R |
| flow_route, route violations | 0 | 0 |  |  |  | OpenROAD flow | R |

The drawn integrator1 covers 49,621 um² (the sign-off's figure) and has zero DRC errors
in KLayout and Magic and an LVS match (run R). On its extraction the ota1 phase margin
is 2 to 5 degrees lower than on the schematic, and the common-mode loop crosses over at
12.2 MHz instead of 21.9 MHz at tt with more phase margin (runs N and H). The sub-DCC plates run on tracks
shared by both sides, with the top plates between vss shields, so the input switch lines
couple 0.18 to 0.20 fF into each top plate. At zero input the six mismatch samples of
run R read 0.096 to 0.385% FS with ota1's own offset at -2.93 to -0.72 mV at the summing
nodes. The power-down current at ff_hot rose from 0.92 uA in run G (commit 73aada0) to
1.02 uA in run N and stays there in run R. Between runs G and N, the only change to the
supply bench's circuit is clkgen's enable synchroniser, whose local phases toggle in
power-down.

Every row of the specification but d3t_sndr_delta is met at every corner in runs R and V, where the peak SNDR comes from the model. The D3T row, read on the committed test program, misses at -6 dBFS and stands in signoff/pending. On transistors the sine is converted in `make sine`
(Transistor sine, below). The stretch row for peak SNDR (78 dB) is met, and the stretch
row for wake-up (4 us) is missed, as the section on wake-up explains. signoff/pending
holds the project's open items: two findings on the test logic's rail and reset
(droop-clock-tree, test-ok-release), the CPU budget of `.ci/run` (ci-cpu-budget, see CPU
time), the long clkgen bench that has completed no run (clkgen-hold), the parts of the
mismatch and sine runs not yet made (mismatch-run, sine-corners) and the idle tone not
yet looked for (idle-tone).

Two test cases fail and stay in as listed misses (xfail), which pytest reports and
which do not fail CI:

| Test | Miss |
|---|---|
| tests/test_model.py, ideal loop against the published figure | an ideal second-order 1-bit loop reads 72.9 dB at -20 dBFS against 74.2 dB from the linear model (Schreier and Temes, chapter 3), because the 1-bit quantizer's gain is not the linear model's unity (doc/model.rst) |
| tests/test_encoder.py, sine at -6 dBFS and bin 2 | the encoder's best window leaves 4.2e-10 FS² in band against its 1e-10 FS² target. The model bench uses bin 1 only |

Each planted fault is a patch in tests/faults/ that signoff applies to a copy and that
must fail its row:

| Fault | Slip | Row that catches it |
|---|---|---|
| half_b_from_da | swdrv drives half B's stimulus switches from da instead of db | d3t_conversion |
| int1_unit_swapped | one sub-DCC unit's bottom plate drawn on the other side's net | LVS of integrator1 |
| cd2_drawn_15um | integrator2's Cd2 halves drawn 15 um square instead of 5 um (b2 = 0.9) | sndr_peak (model) |
| tap_off_by_one | each delay tap of the register reads one stage too far | logic_bench |

cd2_drawn_15um leaves every DC row met, and the model reads the larger b2 from the
netlist. In run N the patched copy read a peak SNDR of 71.1 dB at ss_hot, and three of the
four corners fell under 72 dB (74.8 dB at tt). No D3T tap kept y1 under 0.8 FS there.

![integrator1 layout](doc/integrator1_layout.png)

## Model, sine fit, test logic bench and flow

The behavioural model (doc/model.rst) takes every parameter from its own run's
characterisation of the blocks at its corner, with the extracted integrator1, in two
ngspice runs: both loops and ota1's noise in phase 2 (benches/model_ac.sp) and a
transient of both integrators and a second comparator (benches/model_tran.sp). The small-signal
decks, and ota1_loop and ota2_loop, close each amplifier's DC loop with a bench-only servo,
print the output difference at the operating point and give no figure where it is more
than 5 mV from zero, so that an input offset cannot rail a stage under mismatch. The model
has no default parameter and fails without the extracted integrator1. With SIGNOFF_VIN it follows
the transistor run at the same input and prints the agreement; without it, it prints
the peak SNDR of an analog sine at 1 kHz and the largest difference between D3T and
analog SNDR from -40 to -6 dBFS, on the committed D3T test program (doc/datasheet.rst).
Measured with `/usr/bin/time` outside signoff, on the header, netlists and .spiceinit
that run N wrote (HOME set to its spice folder), a run without SIGNOFF_VIN took 77.4,
79.8, 79.4 and 81.2 CPU-seconds (user and system) at tt, ss_cold, ss_hot and ff_hot, the
four run at once, and printed the same lines as run N. The characterisation alone, which
is what the model adds to each transistor run, took 23.6 CPU-seconds at tt, run alone.

The sine fit (doc/sinefit.rst) is the four-parameter fit of the IEEE standard for
digitizing waveform recorders after a windowed-sinc decimator, compared with an FFT
SNDR on synthetic records (row fit_agreement). The test logic's self-checking bench and
its reset test run in Icarus (doc/logic.rst, rows logic_bench and logic_reset), with a
planted fault (tap_off_by_one) that the bench catches. The logic goes through the stock
OpenROAD flow for sky130hd at slow and fast corners with a 5% derate (doc/flow.rst, rows
flow_setup, flow_hold and flow_route). At the fast corner its flow report in run N gives 18.3 uW
of switching and 0.028 uW of leakage power (33.8 uW of leakage at ff, 100 C).

## Transistor sine

The whole modulator converts a sine on transistors in `make sine` (benches/sine.toml,
benches/sine.sp and python/cicselftest/sinebench.py): a differential 1 kHz sine at
-4 dBFS through the DC deck's 100 ohm sources, with its sources, impedances, options and
tolerances, the extracted integrator1 and every other block from its schematic. The
record is 2048 cycles long and starts 70 cycles after the enable, so it holds two sine
periods, with HD2 and HD3 in band. Its SNDR is read by one Hann-windowed FFT over the
in-band bins that hold neither dc nor the sine (doc/sinefit.rst, Short records). The
model runs on the same input samples and record with the parameters of the same run's
characterisation, over eight noise seeds, and once without its noise sources, because
devices make no noise in an ngspice transient. Run S is `make sine` on commit c048989.

The run at tt had not finished when this was written (ss_cold and ss_hot were stopped
to free the machine), so no transistor sine SNDR stands here, and the peak SNDR row on
transistors and the model's agreement within 3 dB stand in signoff/pending as sine-tt
and sine-corners.

The CI row sine_track runs 280 cycles of a 2.5 kHz sine at -6 dBFS at tt and holds the
largest error of moving sinc² means of 128 cycles against the applied input, less their
mean, to 0.2% FS. On the same stimulus the plan's loop reads 0.108% FS, and a loop with
one more cycle of DAC delay or with a1 or b2 off by 25% reads 0.29% FS or more
(doc/sinefit.rst, Tracking error). In run R it read 0.120% FS, where the plan's loop on
the same input samples read 0.111% FS. That run took 165,989 time points (40,725
rejected) and 730,972 Newton iterations.

## Mismatch run

`make mismatch` runs the whole modulator on transistors at tt over 24 mismatch samples
at zero input and 8 at each of -0.5 and +0.5 FS, on seed 7349 (the Makefile's, not the
sign-off's), with the model bench's DC figures, ota1's offset, the reset count and any
rise of rst after the reset sequence in every sample. `python3 scripts/run_table.py
build/mismatch/spec/model transistor_dc_error_pct_fs dc_agreement_pct_fs ota1_offset_mv
reset_cycles rst_pulses` tabulates the run. Run M is `make mismatch JOBS=7` on commit
c048989. Its first 14 samples at zero input had finished when this table was written;
an earlier start of the same target read samples 1 to 6 to the same digits. The other
10 samples at zero input and the 16 at ±0.5 FS are not in it (signoff/pending,
mismatch-run).

| Sample (vin 0) | DC error (% FS) | Model agreement (% FS) | ota1 offset (mV) | Reset cycles | rst pulses after |
|---|---|---|---|---|---|
| 1 | 0.048 | 0.048 | 0.672 | 3 | 0 |
| 2 | 0.000 | 0.000 | 0.361 | 3 | 0 |
| 3 | 0.481 | 0.000 | -3.599 | 3 | 0 |
| 4 | 0.048 | 0.096 | -0.435 | 3 | 0 |
| 5 | 0.337 | 0.000 | -1.768 | 3 | 0 |
| 6 | 0.048 | 0.096 | 0.773 | 3 | 0 |
| 7 | 0.000 | 0.000 | 0.094 | 3 | 0 |
| 8 | 0.192 | 0.048 | -0.886 | 3 | 0 |
| 9 | 0.048 | 0.000 | 0.764 | 3 | 0 |
| 10 | 0.721 | 0.048 | -5.420 | 3 | 0 |
| 11 | 0.240 | 0.000 | -1.341 | 3 | 0 |
| 12 | 0.144 | 0.000 | 1.209 | 3 | 0 |
| 13 | 0.000 | 0.000 | 0.464 | 3 | 0 |
| 14 | 0.096 | 0.048 | -0.628 | 3 | 0 |

Each sample met the DC row (1% FS, at most 0.721% FS in sample 10, whose ota1 offset is
-5.42 mV) and the agreement (0.5% FS, at most 0.096% FS). Before the counter's
capacitors were added, sample 4 of the same seed raised rst for one cycle in cycle 9
(doc/failures.rst), and read 0.144% FS. With them it read 0.048% FS and rst stayed low.
Whether the capacitors' own mismatch moves the draw of the other devices was not
checked.

## Reset through long conversions

rst must stay low from the end of the reset sequence until en falls. Every transistor
run of the modulator (the model bench's DC runs, d3t_dc, the sine benches and the
wake-up bench) counts the rises of rst after the sequence (`rst_pulses`), and the model
and sine benches fail a run in which rst rose again. A stray reset came from the
simulator's step control, not from a path in the circuit (doc/failures.rst): every bench
that runs clkgen limits the time step to 10 ns, and each of the counter's six storage
nodes carries a 4.5 fF MIM capacitor. The long clkgen bench (`make hold`, 8192 cycles
after the sequence at the four corners and six mismatch samples) has completed no run,
because clkgen alone takes about 1.2 CPU-seconds a cycle, and stands in signoff/pending
as clkgen-hold.

## Test logic rail

The droop of vdd_test under the register's clock edges is measured by `make droop`,
which runs benches/testpwr_droop.sp at ss_cold and ff_hot with the 1024 kit flip-flops as
transistors (written by scripts/register_flops.py), every one toggling on each edge. One
corner takes about 16 CPU-minutes and 14 GB, so the bench is kept out of CI. Run D is
`signoff sim benches/testpwr.toml testpwr_droop --corner CORNER --samples 0` on the
schematic of testpwr and the kit flip-flops of commit 15d5b3e, whose testpwr is the one
committed.

| Figure | Limit (own row) | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| droop of vdd_test below VDDA (%) | ≤ 10 | 4.19 | 9.51 | D |
| droop (mV) | | 71.2 | 180.6 | D |
| register current while rotating (uA) | | 29.2 | 37.7 | D |
| charge of one clock edge (pC) | | 17.6 | 21.9 | D |

The ff_hot droop meets its limit with 0.5% of VDDA to spare. The bench clocks the
flip-flops from a bench source: the routed macro's clock tree (106 clkbuf_16 and 12
bufinv_16 on vdd_test, doc/flow.rst) draws about 21 pC a cycle more at the fast corner,
and its decap cells add about 65 pF. Neither is in the bench, which stands in
signoff/pending as droop-clock-tree.

testpwr_up raises test_pwr with rst_n high and the phases of a running conversion. At
every corner test_ok rises 4 to 8 ns after vdd_test reaches 90% of VDDA (run N), the isolated
test control and the stimulus switch gates stay within 2 mV of ground until then, and
swdrv's supply current moves by less than 60 nA while the rail charges (the rising
inputs couple charge back, so the change is negative). The header and bleeder draw
21 nA at ff_hot with test_pwr low, which row idd_pd includes.

## Wake-up

The 4 us stretch row for wake-up is missed at every corner, and the reset sequence keeps
its three cycles. The two-stage enable synchroniser and three reset cycles put the first valid
bit at 5.09 us. The wakeup records of run N, read once a cycle as the wakeup bench reads
them, show why fewer reset cycles would not do:

| Read after the enable (us) | 1.18 | 2.16 | 3.14 | 4.11 |
|---|---|---|---|---|
| rst | high | high | high | high |
| largest common-mode error, tt (mV) | 455 | 565 | 149 | 39 |
| largest common-mode error, ss_cold (mV) | 455 | 601 | 165 | 41 |
| largest common-mode error, ss_hot (mV) | 504 | 248 | 65 | 19 |
| largest common-mode error, ff_hot (mV) | 401 | 216 | 55 | 14 |

The error is taken against the last read of the record, over both integrators' outputs
and summing nodes, and the bitstream counts as valid once every one stays within 50 mV.
After two reset cycles (the read at 3.14 us) every corner still holds 55 to 165 mV, so
the third cycle is needed, and the earliest read after it is 5.09 us.

## CPU time

A 20-cycle run of the whole modulator at tt (benches/timed_run.sp) is measured with
`scripts/cpu_cycle.sh ROOT N`, which runs N copies at once and reads the time points,
rejected points and Newton iterations from ngspice's `rusage all`. ngspice 45 on this
machine reports wall time in rusage, so the CPU time is user plus system time of each
`signoff sim` from time(1). Before is commit 2a6cbf7 (kit inv_16 phase drivers and kit
counter flip-flops, default tolerances, with its deck's `rusage totaltime` changed to
`rusage all`, every block from its schematic), after is commit 73aada0 (integrator1
extracted, the counter as latch pairs, chgtol 5e-15, the rest from the schematic). Both
were measured between 22:20 and 22:24 on the same day, after run G, with one other
simulation running on the machine.

| Circuit | Transistors | Time points | Rejected | Newton iterations |
|---|---|---|---|---|
| before | clkgen 682, swdrv 150 | 7914 | 2486 | 36955 |
| after | clkgen 230, swdrv 106, testpwr 45 | 7150 | 1918 | 32993 |

| Run | Before, CPU s a cycle | After, CPU s a cycle |
|---|---|---|
| alone | 4.42 | 2.29 |
| one of eight | 4.43 (4.12 to 4.64) | 2.53 (2.46 to 2.63) |

Earlier the same machine ran one circuit at 3.64 and at 7.45 s a cycle three hours
apart, so only measurements taken together compare. The counter's kit flip-flops needed
chgtol = 1e-15 C to count right, which cost 56% more time points (doc/failures.rst).
With the counter and the enable synchroniser built from latches on non-overlapping
phases, chgtol = 5e-15 keeps the reset count and the synchronisation right at every
corner.

The tolerance was compared with a run at reltol = 1e-5 and chgtol = 1e-15 of the model
bench at tt and +0.5 FS on commit 73aada0 (`signoff sim` with those options). Its sinc²
mean is 0.50096, against 0.49952 in run G, so both are within 0.1% FS of the input and
within 0.15% FS of each other. The bitstreams differ in 35 of the 150 bits, from the
first cycles after the enable on, because the loop follows another path after the first
decision that differs. The reference run took 2,151 CPU-seconds and 1,518,022 Newton
iterations, against 251,490 for the same run in run G. The same comparison on commit
c9fba61, whose clkgen has the latch synchroniser, read a sinc² mean of 0.500962 at
reltol = 1e-5 and chgtol = 1e-15 against 0.500000 with the committed options, so both
are within 0.1% FS of the input and of each other, and the bitstreams differ in 50 of
148 bits from the third bit on. That reference run took 3,165 CPU-seconds and 1,533,018
Newton iterations, against 282,873.

`.ci/run` on a clean clone of commit f97ef90 with an empty HOME (run N) took 168.5
CPU-minutes (10,018 s user and 92 s system) and 32 min 13 s of wall time on this 8-core
machine, measured with `/usr/bin/time`, within the budget of 200 CPU-minutes. Nothing
else ran on the machine. Run O, the same on commit c9fba61 (the same circuits and
benches, the logic benches' harness moved to an include file), took 255.7 CPU-minutes
(15,220 s user and 121 s system) and 47 min 18 s, over the budget, with nothing else
running. Its figures are the same as run N's to the last digit (spec/values.csv). The
machine itself ran slower: the transistor DC run at tt and +0.5 FS took 282,819 Newton
iterations in both runs and in a third run at 06:37 the same day, and ngspice's analysis
time for it was 350 s in run N, 600 s in run O and 466 s in the third run. Run P, the
same on commit 7e5a33a (run O's tree with this section and signoff/pending updated),
took 180.1 CPU-minutes (10,714 s user and 94 s system) and 32 min 30 s with nothing else
running, ended SIGNOFF PASS for both configurations on its last line, and gave the same
figures again (411 s for that DC run). Run G (commit 73aada0, before the model, the sine fit, the
logic bench and the flow) took 154 CPU-minutes. The 18 transistor DC runs of the model
bench take most of it; the model's characterisation (about 24 CPU-seconds in each of
the 22 model runs), the flow (about 3 CPU-minutes), the other new benches and the two
new faults add the rest.

Run R (commit c048989, the step limit of 10 ns in every bench that runs clkgen, the
counter's capacitors and the sine_track row) took 275.7 CPU-minutes (16,416 s user and
124 s system) and 69 min 52 s of wall time, measured with `/usr/bin/time`, with
`make sine` and `make mismatch` running two to five simulations beside it for most of
the run. Run U took 601 CPU-minutes and run V 456 (27,228 s user and 159 s system, 1 h
38 min of wall time), each with nothing else started on the machine. Both are over the
budget of 100 CPU-minutes, which stands in signoff/pending as ci-cpu-budget. Since CPU
time varies with the host and its load, the whole-modulator runs' counts, which do not,
are these:

| Run | Runs | Newton iterations | Time points | Rejected |
|---|---|---|---|---|
| R and U, model bench DC runs (4 corners by 3 inputs, 6 mismatch samples) | 18 | 5,502,332 | 1,276,694 | 313,306 |
| R and U, of which tt at +0.5 FS | 1 | 314,203 | 70,994 | 17,320 |
| V, model bench DC runs | 18 | 3,381,508 | 755,639 | 166,436 |
| V, of which tt at +0.5 FS | 1 | 189,043 | 41,708 | 9,260 |
| R, U and V, sine_track (350 cycles at tt) | 1 | 730,972 | 165,989 | 40,725 |

In run V the 18 DC runs took 840 to 1,093 s of wall time each and sine_track 2,324 s, eight runs at
once. The tt +0.5 FS run on the sign-off options took 282,873 Newton iterations and
60,374 time points with the 50 ns limit (table below), so the 10 ns limit costs 11% more
iterations and 18% more time points there, as on the 1300-cycle runs of
doc/failures.rst.

int1_settle limits its time step to 0.5 ns and stops six cycles after the enable. In run
T it took 161 to 173 CPU-seconds a corner on the extraction and 106 to 111 on the
schematic, four run at once, so its eight runs in `.ci/run` (both configurations, on the
extraction) take about 22 CPU-minutes.

The tolerances cannot buy the budget back. The same DC run, run four at once with
`signoff sim ... model --corner tt --samples 0 --at vin=0.5 -j 1` and other options, read:

| Options beside method=gear klu bypass=1 | Newton iterations | Time points | Rejected | CPU s | Error (% FS) |
|---|---|---|---|---|---|
| chgtol=5e-15 (committed) | 282,873 | 60,374 | 17,340 | 499 | 0 |
| default chgtol (1e-14) | 256,656 | 50,683 | 14,336 | 466 | 0 |
| default chgtol, trtol=10 | 215,321 | 40,634 | 11,999 | 359 | 5.625 |

The default chgtol saves about 7% of the CPU time and changes one wake-up bit of the
bitstream, and trtol = 10 moves the DC figure far past its 1% FS limit. In the 20-cycle
timed run at tt, itl4 = 30 and 100 left the iterations unchanged (34,169), trtol = 8
saved 8% of them, and dropping the 50 ns step limit cost 10% more. Three copies of the
same work run together took 55 to 72 CPU-seconds. The budget on a slow machine is
listed in signoff/pending as ci-cpu-budget.

The DC decks of the model bench (benches/modulator_dc.sp) and of d3t_dc set reltol =
2e-3 and ngspice's default chgtol (1e-14 C) on an option line of their own, and every
other bench keeps the sign-off options. Their figures are sinc² means of 128 bits on
transistors (integrator1 extracted, the rest from schematics). Between runs U and V the
transistor means moved by up to 0.29% FS, in both directions: the largest error at tt
rose from 0.048 to 0.240% FS and the one at ss_cold fell from 0.240 to 0.096% FS. An
earlier looser bound, trtol = 10 on commit c9fba61, moved the DC figure to 5.625% FS
(doc/failures.rst, A looser time-step tolerance moves the DC figure). No such shift
appeared in the 18 DC runs and the d3t_dc run of runs W and V, but the cause of that
earlier shift was never traced.
Run W is `signoff sim signoff/modulator.toml model -j 6` and `signoff sim
signoff/modulator.toml d3t_dc --corner tt` on the tree of commit bd3b90e with those option lines added, seven runs at
once, against run U on the sign-off options and the same circuits:

| Figure | Run U | Run W |
|---|---|---|
| Newton iterations, 18 DC runs | 5,502,332 | 3,381,508 |
| Time points, 18 DC runs (rejected) | 1,276,694 (313,306) | 755,639 (166,436) |
| dc_conversion, largest of 12 runs (% FS) | 0.240 (ss_cold, 0) | 0.240 (tt, -0.5 FS) |
| dc_conversion_mismatch, 6 samples (% FS) | 0.096 to 0.385 | 0.096 to 0.385 |
| model_agreement, largest of 12 runs (% FS) | 0.240 (ss_cold, 0) | 0.288 (tt, -0.5 FS) |
| d3t_conversion (% FS) | 0.096 | 0.144 |
| Reset cycles, rst pulses after the sequence | 3, none | 3, none |

In run W the whole model bench took 15,352 CPU-seconds (15,297 s user and 55 s system),
and the DC run at tt and +0.5 FS on the sign-off options took 917 s of analysis alone
the same day. On this machine one DC run therefore costs 11 to 16 CPU-minutes, and the
18 that the specification's DC rows need (three inputs at four corners and six mismatch
samples) exceed the budget by themselves.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, along with
xschem, ngspice (with d_cosim and Icarus's libvvp), Icarus Verilog, Yosys, Magic, KLayout,
the stock OpenROAD flow (ORFS) under `$FLOW_HOME` (default /opt/orfs/flow) with
OpenROAD, and the sky130A PDK under `$PDK_ROOT`. The datasheet's plots need matplotlib,
which CI does not use. `signoff run signoff/modulator.toml` runs every
bench at the corners and holds each figure to the specification, and
`signoff run signoff/integrator1.toml` checks the drawn integrator1 (DRC in KLayout and
Magic, LVS, int1_settle on its extraction). Only the last line `SIGNOFF PASS` means
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which every test run prints before the sign-off, so that the
sign-off's verdict is its last line.

## Use

| Command | What it does |
|---|---|
| `make` | netlists every xschem cell, draws integrator1, builds the D3T co-simulation and runs the DC conversion at tt |
| `make test` | what CI runs: build everything, the Python tests, then `signoff run` on each configuration in `signoff/` and the open items |
| `make timed` | the 20-cycle whole-modulator run at ss_cold |
| `make droop` | the test rail droop at ss_cold and ff_hot, outside CI |
| `make crossings` | each block's shortest bench at the corner crossings of doc/crossings.rst, outside CI |
| `make sine` | the whole modulator converting a 1 kHz sine at -4 dBFS on transistors at tt, ss_cold and ss_hot, 2048-cycle record, with the model on the same record, outside CI (`SINE_RECORD=N` for a short trial) |
| `make mismatch` | the whole modulator on transistors at tt over 24 mismatch samples at zero input and 8 at each of -0.5 and +0.5 FS, seed 7349, with the model's agreement, outside CI |
| `make hold` | clkgen with its loads held running for 8192 cycles after the reset sequence at the four corners and six mismatch samples, counting rst pulses, outside CI |
| `make picture` | doc/integrator1_layout.png from the drawn GDS |
| `python3 scripts/datasheet_plots.py build/signoff/modulator/spec/model --run NAME` | the datasheet's curves from a `signoff run` |
| `flow/run.sh` | the test logic through the OpenROAD flow, as the flow bench runs it |
| `scripts/cpu_cycle.sh ROOT N` | CPU a cycle of N concurrent whole-modulator runs |
| `signoff sim signoff/modulator.toml BENCH --corner tt` | one bench at one corner |

The test command is `make test`. `.ci/run` checks the tools and `$FLOW_HOME`, installs
the Python packages (numpy, scipy, pytest) and calls it.

## Layout of the tree

| Path | Content |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `netlist/` | integrator1, integrator2 and modulator as SPICE |
| `layout/integrator1.tcl` | the drawn first integrator, a Magic script |
| `rtl/stimulus.sv` | stimulus register, delay tap and mode control |
| `testprogram/d3t_sine.txt` | the D3T test program, written by `make program` (`python/cicselftest/testprogram.py`) |
| `python/cicselftest/` | stimulus encoder, D3T test program generator, DC mean, phase and wake-up measurements, the behavioural model, its characterisation and bench, the sine fit, the logic bench and the flow report |
| `flow/` | the test logic's OpenROAD flow script and its configuration |
| `benches/` | ngspice testbenches, and the configurations of the runs kept out of CI |
| `scripts/` | netlist check, register generator, layout picture, CPU measurement, datasheet plots |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `doc/` | datasheet, model, sine fit, logic bench and flow notes, design review table, design failures, corner crossings, plots |
