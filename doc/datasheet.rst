cicselftestmodulator
====================

cicselftestmodulator is a second-order switched-capacitor delta-sigma modulator IP on
SKY130 for a duty-cycled sensor hub. It converts a 4 kHz band at an oversampling ratio of
128 with a 1.024 MHz clock and a 1-bit quantizer, from one 1.8 V supply (1.7 to 1.9 V,
-40 to 85 C). The differential full scale is ±0.8 V, set by the references
refp = 1.3 V and refn = 0.5 V. A digital test mode (D3T) lets a production tester drive
the modulator with bitstreams alone: the input sampling network splits into two 0.5 pF
sub digital-to-charge converters (sub-DCCs) per side, one fed from a stored bitstream and
the other from the same bitstream delayed by a programmable tap, so that the loop sees
the FIR-filtered stimulus (d[n] + d[n-k])/2.

Block diagram
-------------

.. code-block:: text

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

The first integrator (ota1, cmfb1, the sub-DCCs with their D3T switches and Ci1) is
drawn (``layout/integrator1.tcl``); every other block is a schematic.

.. image:: integrator1_layout.png
   :alt: integrator1 layout

Ports
-----

============ ========= ==================================================================
Port         Direction Function
============ ========= ==================================================================
vdd, vss     supply    VDDA (1.7 to 1.9 V) and ground
inp, inn     in        analog input, 0.9 V common mode, ±0.4 V a side at full scale
refp, refn   in        references, 1.3 V and 0.5 V; refn is also the summing-node level
clk          in        1.024 MHz clock, 50% duty, high in phase 1
en           in        1 runs, 0 powers down, taken through two clk edges
test         in        test mode, from the test logic
da, db       in        the two stimulus bits, from the test logic
test_pwr     in        1 powers the test logic's rail vdd_test
rst_n        in        the chip's reset for the test logic, active low
dout         out       bitstream, 1 for positive full scale, low while en is low
clk_dig      out       logic clock, rising at the start of phase 2
vdd_test     out       switched supply of the test logic
test_rst_n   out       rst_n gated with test_ok, the test logic's asynchronous reset
============ ========= ==================================================================

The test logic (``rtl/stimulus.sv``) has clk (clk_dig), rst_n (test_rst_n), shift_en,
sdi, test_en and tap[3:0] as inputs and test, da, db and sdo as outputs.

Modes
-----

================ ===================================================== ==================
Mode             Inputs                                                Loop input
================ ===================================================== ==================
normal           en = 1, test = 0                                      inp - inn
D3T              en = 1, test = 1, tap 1 to 15                         (d[n] + d[n-tap])/2
raw bitstream    en = 1, test = 1, tap 0                               d[n]
power-down       en = 0, two clk edges                                 none, all phases low
test logic       test_pwr = 1, then shift_en to load, test_en to run  (register)
================ ===================================================== ==================

In power-down the bias, both amplifiers and the comparator are off and dout is low.
rst and the phase gates follow en through two clk edges. If clk stops sooner, a phase
can stay high and rst low through the power-down. The wake-up time holds when clk runs
for two cycles with en low before en rises.

Hold en low while VDDA ramps and raise it after clk has run with VDDA in range. With en
high during the ramp the reset sequence can be skipped, and the wake-up time is not met.

clk_dig follows the inverted clock while en is low and test_ok is high, so a tester
loads the 1024 bits in power-down. While test_ok is low clk_dig is held low, and test,
da and db are isolated in the switch drivers.

The tester raises test_pwr, waits for the register's reset to release (test_ok rises
once vdd_test is above 90% of VDDA), shifts the pattern in with shift_en high and
test_en low, and raises test_en. In run mode the register rotates once a cycle, da is
bit 0 and db is da delayed by tap cycles. shift_en and test_en must be low when test_ok
rises.

D3T test program
----------------

The test program is ``testprogram/d3t_sine.txt``, written by ``make program``
(``python/cicselftest/testprogram.py``) from the encoder and the plan's loop alone, so
every part and every corner sees the same bits. It holds four 1024-bit patterns of a
1 kHz sine (one period in the register) for every level from -40 to -6 dBFS in 2 dB
steps. Each line gives the level, the tap, the sine's phase and the pattern in hex, bit
0 first and four bits a digit, most significant first.

Each pattern is a window of the encoder's second-order loop (noise transfer
(1 - z^-1)^2), the best of its own batch of chains by in-band error. The tap is 3 at
every level. The generator takes the tap whose stimulus (d[n] + d[n-tap])/2 leaves the
least error between 0.01 and 0.2 of the clock, where out-of-band content costs the loop
most SNDR, among the taps that keep the plan's y1 within 0.8 FS.

Timing
------

====================================== ================= ================================
Event                                  Time              Reference
====================================== ================= ================================
phase 1                                clk high          p1 and p1d
gap between the phases                 5.74 to 8.58 ns   rows phase_gap, phase_gap_max
delayed phase fall after its phase     3.20 to 4.69 ns   rows delayed_fall, delayed_fall_max
enable synchroniser                    two rising edges  en taken at a rising edge
reset after the synchronised enable    three cycles      row reset_length
enable to the first valid bit          5.09 us           row wake
clk_dig rising                         start of phase 2  test, da and db change then
dout decided                           start of phase 1  held to the next decision
====================================== ================= ================================

Results
-------

Each figure is the worst over the corners tt (27 C, 1.8 V), ss_cold (-40 C, 1.7 V),
ss_hot (85 C, 1.7 V) and ff_hot (85 C, 1.9 V), with resistors and capacitors high at ss
and low at ff, unless the row names one corner. Source says where it comes from:
extracted (integrator1 from its extraction, the rest from schematics), schematic, or
model (the behavioural model with parameters from the same run's characterisation of
the extracted integrator1). Run R is `.ci/run` on a clean clone of commit c048989, and
run T is int1_settle alone at each corner on commit 709981d, run U is `.ci/run` on a
clean clone of commit 2832897, and run V is `.ci/run` on a clean clone of commit 93ef176
(README).

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 14 20 8

   * - Row
     - Limit
     - Worst
     - At
     - Source
     - Run
   * - dc_conversion: DC conversion error, -0.5, 0, +0.5 FS
     - ≤ 1 % FS
     - 0.240
     - tt vin=-0.5
     - transistors, integrator1 extracted
     - V
   * - dc_conversion_mismatch: DC conversion error, 6 mismatch samples at 0 FS
     - ≤ 1 % FS
     - 0.385
     - tt vin=0.0 sample 5
     - transistors, integrator1 extracted
     - V
   * - d3t_conversion: D3T DC step, tap 15
     - ≤ 1 % FS
     - 0.144
     - tt
     - transistors, integrator1 extracted
     - V
   * - ota1_gain: ota1 DC gain
     - ≥ 60 dB
     - 65.7
     - ss_cold
     - transistors, integrator1 extracted
     - R
   * - ota1_pm: ota1 phase margin
     - ≥ 55 deg
     - 82.1
     - ff_hot
     - transistors, integrator1 extracted
     - R
   * - ota1_cm_pm: ota1 common-mode phase margin
     - ≥ 45 deg
     - 81.8
     - ss_cold
     - transistors, integrator1 extracted
     - R
   * - ota2_pm: ota2 phase margin
     - ≥ 45 deg
     - 84.6
     - ff_hot
     - transistors, integrator1 extracted
     - R
   * - ota2_cm_pm: ota2 common-mode phase margin
     - ≥ 45 deg
     - 69.9
     - ss_cold
     - schematic (no integrator1 in the bench)
     - R
   * - int1_settle: first integrator settling to 0.1%
     - ≤ 180 ns
     - 94.0
     - ss_cold
     - transistors, integrator1 extracted
     - T
   * - bias_startup: bias start-up, 1 us and 100 us ramps
     - ≤ 10 us
     - 0.85
     - ss_cold ramp_us=1
     - schematic (no integrator1 in the bench)
     - R
   * - wake: enable to valid bitstream
     - ≤ 10 us (stretch ≤ 4)
     - 5.09
     - every corner
     - transistors, integrator1 extracted
     - R
   * - idd_active: active supply current at tt
     - ≤ 400 uA
     - 231.6
     - tt
     - transistors, integrator1 extracted
     - R
   * - idd_pd: power-down current at ff_hot
     - ≤ 2 uA
     - 1.02
     - ff_hot
     - transistors, integrator1 extracted
     - R
   * - sndr_peak: peak SNDR, analog sine at 1 kHz
     - ≥ 72 dB (stretch ≥ 78)
     - 82.5
     - tt
     - model
     - R
   * - d3t_sndr_delta: D3T against analog SNDR, -40 to -6 dBFS, missed (pending)
     - ≤ 2 dB
     - 2.97
     - tt
     - model
     - U
   * - model_agreement: model against transistors, DC conversion
     - ≤ 0.5 % FS
     - 0.288
     - tt vin=-0.5
     - model and transistors
     - V
   * - sine_track: moving sinc² means against a 2.5 kHz sine, 280 cycles
     - ≤ 0.2 % FS
     - 0.120
     - tt
     - transistors, integrator1 extracted
     - R
   * - fit_agreement: sine fit against FFT SNDR, synthetic records
     - ≤ 0.5 dB
     - 0.172
     - tt
     - Python, synthetic records
     - R
   * - logic_bench: logic bench failures
     - 0
     - 0
     - tt
     - RTL, Icarus
     - R
   * - logic_reset: unknown outputs after reset
     - 0
     - 0
     - tt
     - RTL, Icarus
     - R
   * - flow_setup: setup slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 484.03
     - tt
     - OpenROAD flow
     - R
   * - flow_hold: hold slack, slow and fast corners, 5% derate
     - ≥ 0 ns
     - 0.106
     - tt
     - OpenROAD flow
     - R
   * - flow_route: route violations
     - 0
     - 0
     - tt
     - OpenROAD flow
     - R

The drawn integrator1 covers 49,621 um² with zero DRC errors in KLayout and Magic and an
LVS match. The stretch row for wake-up (4 us) is missed at every corner with 5.09 us,
because the common modes need the third reset cycle (README, Wake-up).

Curves
------

.. image:: sndr_vs_level.png
   :alt: SNDR against input level, analog sine and D3T, every corner

.. image:: spectrum.png
   :alt: bitstream spectrum of both modes at -6 dBFS

.. image:: dc_transfer.png
   :alt: DC transfer error, transistors against the model

The plots are generated by ``scripts/datasheet_plots.py`` from the model bench's folders
of run V.
