Design review
=============

The plan was reviewed before any circuit existed by reviewers who had only the
specification and the plan. A second reading of the plan added five cases (R1 to R5). Each
row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. Runs are named by their signoff bench and row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1/L1
     - high
     - Ci1 and Ci2 need 0.4 V of common mode that power-down cannot put there. Without a
       reset phase with the OTAs running, the summing nodes leak from 0.9 V to 0.5 V by
       0.81 a cycle and wake-up takes about 13 us.
     - clkgen holds rst for three cycles after the synchronised enable while the phases
       and the CMFB run, with the summing nodes on vcmi and the outputs shorted.
     - wakeup bench (row wake), which reads the output and summing-node common modes of
       both integrators and the bias at every corner.
   * - O2/L3
     - high
     - sdo taken straight from the register, which has no reset, is unknown after rst_n.
     - da, db, test and sdo are gated by control bits that rst_n clears asynchronously.
     - The logic reset test in Icarus (row logic_reset), with the register unknown at
       power-up, through every reset path (doc/logic.rst).
   * - O3/L4
     - medium
     - With clk_dig stopped in power-down the register can be loaded only with the
       modulator running, and d3t_dc would need about 1180 cycles.
     - clk_dig follows the inverted bench clock while en is low, and the d3t_dc wrapper
       loads the register as rst_n rises.
     - d3t_dc (row d3t_conversion) runs 157 cycles after the enable. The serial load and
       the read-back through sdo are in the logic bench (row logic_bench).
   * - O4
     - low
     - With a2 = 0.5 and b2 = 0.25 the second integrator swings 0.37 V a side and clips at
       ss_cold.
     - Stage 2 scaled to a2 = 0.25 and b2 = 0.1.
     - Sizes in integrator2. The model prints the largest y1 of every D3T tap and uses
       only taps under 0.8 FS (doc/model.rst).
   * - L2/B2
     - medium
     - The test mode swings y1 to 1.0 FS at -6 dBFS, and its worst step (u = +1 against
       v = -1) makes ota1 slew 0.55 V a side.
     - a1 = 0.2 (Ci1 = 5 pF), Ci2 = 1 pF, ota1 tail sized for the slew.
     - int1_settle (row int1_settle) steps u = +1 against v = -1 from reset and prints the
       step (0.4 FS expected) with the settling time, at every corner.
   * - L5
     - medium
     - A transient of the mirror gates during a fast ramp can pass the start-up measure
       while the beta multiplier falls back to zero current.
     - The figure is the time after which the current stays within 2% of its final value,
       and no figure is printed below half the design current.
     - bias_start (row bias_startup) at ramps of 1 us and 100 us and every corner.
   * - B1
     - high
     - A plain second-order encoding of a 1024-sample sine leaves 0.5e-9 to 6.5e-9 FS² in
       band, enough to miss the 2 dB row.
     - The encoder searches start state and sine phase for at most 1e-10 FS² in band.
     - tests/test_encoder.py prints the in-band error against 1e-10 FS². The model bench
       sweeps every tap and the encoder's candidates at every level (row d3t_sndr_delta).
   * - B3
     - medium
     - The CPU time of a 160-cycle transistor run was unsupported, and CI could run past
       its budget.
     - A 20-cycle run at ss_cold is timed before the budget is trusted.
     - The timed run in the README, and CI's wall time.
   * - B4
     - low
     - The noise budget took quantisation noise at half its simulated value and kT/C at
       room temperature.
     - Budget restated at -4 dBFS with 85 C kT/C, stretch margin 3 dB.
     - Rows sndr_peak and sndr_peak_stretch of the model bench at every corner.
   * - B5
     - medium
     - A CMFB preset made in power-down is off by up to 0.25 V, and small refresh
       capacitors need seven cycles, so wake-up reaches 10.8 us.
     - Refresh capacitors three times the sense capacitors, so a common-mode error falls
       about fourfold a cycle.
     - wakeup bench (row wake) at every corner.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or state
     - Covered by
   * - R1
     - medium
     - Joined bottom plates of Cs2 and Cd2 carry no common-mode charge, so nothing pulls
       the stage-2 summing nodes back to vcmi. One femtocoulomb of net injection a cycle
       walks them about 0.7 mV a cycle, through all of the headroom in long operation.
     - Fixed. Each Cd2 is two 0.05 pF halves, one on refp and one on refn in phase 1, so
       Cd2 carries common-mode charge in both phases and restores the node.
     - Row vg2_hold of the project (bench vg2_hold, limit 25 mV at tt), with 1 nA injected
       into each stage-2 summing node for 60 cycles. Without the restoring halves the
       node would walk about 43 mV in that time.
   * - R2
     - medium
     - ota1 gain and phase margin and the sndr_peak parameters are signed off on the
       schematic, while the specification asks for the extracted first integrator.
     - Fixed. signoff/modulator.toml simulates the extracted integrator1 in every bench
       that instantiates it, the model's characterisation included, and the model bench
       fails when integrator1 in its netlist is the schematic.
     - Rows ota1_gain, ota1_pm and int1_settle on the extraction, the integrator1
       configuration (DRC, LVS and int1_settle), and the model bench's rows.
   * - R3
     - high
     - clk_dig runs in power-down and clocks the 1024 register flip-flops, about 3.6 uA at
       1.9 V against the 2 uA limit.
     - The register sits behind a clock gate enabled only by the registered shift and test
       controls. The kit's Liberty gives sky130_fd_sc_hd__dfxtp_1 27.5 nW of leakage
       at ff 100 C 1.95 V, about 14 uA for 1024 flip-flops, so the register cannot share
       VDDA within 2 uA. The logic therefore runs from vdd_test, which the testpwr cell
       switches off in power-down.
     - Row idd_pd at ff_hot with test_pwr low and the testpwr cell in place.
   * - R4
     - medium
     - A free choice of sine bin can push the third harmonic out of the 4 kHz band and hide
       distortion from both SNDR rows.
     - The encoder's sine defaults to bin 1 (1 kHz), and the model uses bin 1 for both
       SNDR rows. Only the tap, the sine's phase and the encoder's start state are searched.
     - tests/test_encoder.py at bin 1, and rows sndr_peak and d3t_sndr_delta.
   * - R5
     - medium
     - Phase margin measured in phase 2 alone misses phase 1, where the feedback factor is
       0.94 and the load is the next stage's sampling capacitor.
     - ota1_loop and ota2_loop break the loop in both phase configurations and print the
       lower gain and phase margin.
     - Rows ota1_gain, ota1_pm and ota2_pm at every corner.

Review of the plan changes after the first cut
----------------------------------------------

The test logic's switched supply and the DC conversion inside the model bench were read
by one reviewer with the specification and the changed plan. The findings of the first
cut's own runs are listed with them (F1 to F4).

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix or state
     - Covered by
   * - C1
     - high
     - A +0.5 FS stored stream gives both halves of the sinc² window the same bit count,
       so neither a wrong register sequence nor half B's stimulus switches driven from da
       moves the d3t_dc figure.
     - The stored pattern steps from +0.5 to -0.5 FS at the centre of the window with tap
       15, so the mean is about 0.10 FS with the delay and 0 without. The expected value is
       the applied stimulus (da + db)/2 over the same window, two cycles earlier.
     - d3t_dc (row d3t_conversion, and row d3t_sequence of the project, which counts the
       cycles where da leaves the stored pattern or db is not da delayed by 15). The
       planted fault half_b_from_da fails row d3t_conversion.
   * - C2
     - medium
     - A loop with 60 dB of gain returns a DC input within about 0.02% FS whatever its
       parameters, so a model with default or another corner's parameters still agrees.
     - The model takes no default parameter. Every one comes from the run's own
       characterisation at its corner, ota1's offset from the transistor run itself, and
       the bench fails without the extracted integrator1.
     - Row model_agreement at every corner and input, and tests/test_model.py (a missing
       or garbled parameter fails).
   * - C3
     - medium
     - No run loaded vdd_test with the register, so a header of a few kilohms would pass
       every bench.
     - testpwr's header is 4000/0.15 um of pfet_01v8_hvt (about 1 ohm) with 26 pF of
       decoupling on vdd_test, sized for the clock-edge charge of the 1024 flip-flops.
     - The testpwr droop bench at ss_cold and ff_hot (`make droop`, outside CI, result in
       the README), and row idd_pd at ff_hot with test_pwr low.
   * - C4
     - medium
     - With isolation and clk_dig following test_pwr at once, randomly powered control
       flip-flops can select test mode on the first clk_dig edge, and swdrv draws
       crossover current from mid-level inputs while the rail charges.
     - test_ok from a rail detector opens the isolation, starts clk_dig and releases the
       logic's reset, and swdrv gates test, da and db with it.
     - testpwr_up at every corner (rows test_rail_order, test_isolation,
       stimulus_isolation and isolation_crossover of the project), and the logic reset
       test (row logic_reset). The first clk_dig edge and the reset release both follow
       test_ok, which stands in signoff/pending as test-ok-release.
   * - C5
     - low
     - Three 9-minute waves of transistor runs leave no room for the model's own
       characterisation or the layout checks within the CI aim.
     - The whole CI gets a budget of 200 CPU-minutes, and the cost of a whole-modulator
       cycle falls to about a third.
     - CPU time recorded in the README from a clean clone.
   * - F1
     - medium
     - The committed clkgen held twelve inv_16 phase drivers while the failure notes and
       the recorded gaps described one inv_4 each.
     - clkgen now drives each phase line through plain inverters sized for the counted
       load, and the gaps are measured from that circuit.
     - wakeup bench (rows phase_gap, phase_gap_max, delayed_fall, delayed_fall_max of the
       project) at every corner.
   * - F2
     - low
     - The non-overlap gap at ff_hot was 4.93 ns against the plan's 5 ns.
     - Both delay detectors' capacitors were enlarged.
     - Row phase_gap at every corner.
   * - F3
     - high
     - At ff_hot and ngspice's default tolerances clkgen's reset counter flipped state
       between clock edges, so rst fell after one cycle and every ff_hot figure of the
       first cut came from a run whose reset sequence was not the design's.
     - The counter is built from latch pairs on the non-overlapping phases, and every bench
       but the two DC decks uses chgtol = 5e-15 C (doc/failures.rst, README). The enable synchroniser is four
       latches on local non-overlapping phases, the first two cleared by en low,
       with a MIM capacitor on each storage node, after the kit flip-flops passed en
       through in one edge.
       Benches that give sign-off figures from whole-circuit runs print nothing when the
       reset count is not three.
     - Row reset_length of the project at every corner, and the guards in model, supply,
       int1_settle, vg2_hold and d3t_dc.
   * - F4
     - medium
     - d3t_dc compared only the output's mean with the stored file's mean (case C1).
     - As C1.
     - As C1.
   * - F5
     - medium
     - With the sign-off option bypass=1 the small-signal benches settled on an operating
       point that breaks the current law in the bias cell at ss_cold, so ota2_cm printed
       no phase margin there.
     - The four small-signal benches solve their operating point with bypass=0
       (doc/failures.rst).
     - Rows ota1_gain, ota1_pm, ota1_cm_pm, ota2_pm and ota2_cm_pm at every corner, and
       the crossings (doc/crossings.rst).
   * - F6
     - medium
     - ota1_cm wrote integrator1 out from its leaf cells, because the integrator had no
       port on the common-mode loop, so row ota1_cm_pm could not see the drawn block.
     - integrator1 brings out both ends of the cmfb1 to ota1 connection (cmfb_sc and
       cmfb_ota), which the modulator joins, as it does with the Ci1 output plates.
     - Row ota1_cm_pm on the extracted integrator1 at every corner.
   * - F7
     - low
     - In the drawn integrator1 the wiring of half A of each side's sub-DCC carried about
       4 fF more than that of half B, because in A B B A the A nets reach the outer units,
       so the halves of one side differed by 0.6 to 0.7%.
     - The plate tracks are fixed, shared by both sides and shielded from the top plates,
       and the bottom-plate strips are turned so that each half faces two top plates
       (doc/failures.rst).
     - subdcc_match (row subdcc_mismatch of the project over six samples, and its per-side
       figures).
   * - F8
     - high
     - With the extracted integrator1 the DC conversion at tt was off by -0.87, -0.91 and
       -1.01% FS at +0.5, 0 and -0.5 FS, a constant offset of about 7 mV at the input,
       because s_in coupled 4.2 fF into one top plate and 0.2 fF into its mirror image.
     - The top plates have shielded tracks of their own, and the model bench runs the
       extracted integrator1.
     - Rows dc_conversion and dc_conversion_mismatch on the extraction.

Review of the transistor sine and the long mismatch draws
---------------------------------------------------------

A transistor run of a sine at -4 dBFS over 4096 cycles and two mismatch draws of six
samples at tt, both outside CI and on other seeds than the sign-off's, were read against
the plan.

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E14
     - high
     - model_ac, ota1_loop and ota2_loop biased the amplifiers open-loop at DC, so an
       offset times the gain railed the outputs (y1p 1.485 V and y1n 0.339 V in one
       sample), and the characterised gain1 read 34 to 2397 over eleven samples.
     - Each deck closes both stages' DC loop with a bench-only differential servo,
       prints the output difference at the operating point and gives no figure where it
       is more than 5 mV from zero (doc/failures.rst).
     - Rows ota1_gain, ota1_pm and ota2_pm, and the model's characterisation in every
       model run, the mismatch run of ``make mismatch`` included.
   * - E15
     - high
     - One mismatch sample of each of two fresh draws at zero input missed the 1% limit
       (1.346% and 1.442% FS), with its bitstream in runs of alternating bits, y1 swinging
       ±0.53 V and its sinc² mean wandering by 1.8% FS with a period of about 300 cycles,
       and one sample counted 4 reset cycles instead of 3.
     - The stray resets of E16 are removed by the 10 ns step limit and capacitors on the
       counter's storage nodes. The samples are run
       again in a longer draw of their own, with the reset count and rst's later rises
       printed for every sample and a run with either off failing.
     - ``make mismatch`` (24 samples at zero input and 8 at each of ±0.5 FS, seed 7349,
       README), and row dc_conversion_mismatch in CI.
   * - E16
     - high
     - A -4 dBFS sine over 4096 cycles on transistors read 22.9 dB SNDR at tt and 32.7 dB
       at ss_hot against 78 to 86 dB from the model, because rst rose again during the
       conversion (first in cycle 935 at tt), which no DC run of about 150 cycles sees.
     - The cause was numerical: the first step of a clock edge after a 40 ns step settled
       a held synchroniser latch in its other state, and a counter latch flipped by less
       charge than the charge tolerance. A 10 ns step limit in every bench that runs clkgen
       and 4.5 fF on each counter storage node remove both (doc/failures.rst). A transistor sine bench, its SNDR
       on short records, its model on the same record, and a short sine in CI judged by
       moving sinc² means against the applied input.
     - ``make sine`` (tt, ss_cold, ss_hot, README), row sine_track in CI, the rst count of
       every model and sine run; the long clkgen bench (``make hold``) has completed no run
       and stands in signoff/pending as clkgen-hold.
   * - E17
     - low
     - int1_settle read over a tenth low with 10 ns steps, and the datasheet omitted the
       two clk edges of en at power-up and power-down.
     - 0.5 ns steps, and the en and clk sequence in the Modes text.
     - Row int1_settle (run T).
   * - E18
     - high
     - The D3T row was met only by keeping each corner's patterns whose D3T reading lay
       closest to the analog one.
     - A committed test program with fixed noise draws. It misses at -6 dBFS.
     - Row d3t_sndr_delta (doc/failures.rst).
