Behavioural model
=================

The model (``python/cicselftest/model.py``) runs the modulator one clock cycle at a
time in differential volts. At the start of phase 1 the comparator decides on y2, both
integrators sample in phase 1 and transfer in phase 2, and stage 2 integrates the y1 of
the cycle before. Many lanes (stimuli) run side by side in one call.

Equations
---------

With a = Cs/Ci, the feedback factor beta of phase 2 and the amplifier's DC gain A, the
charge balance at the summing node with y/A on it gives, for each stage,

.. code-block:: text

   y[n+1] = p y[n] + g a (x[n] - d[n])
   p = (1 + (1/beta - a)/A) / (1 + 1/(beta A))
   g = 1 / (1 + 1/(beta A))

where x is the sampled input and d the DAC level. Stage 1 takes
x = Vref (u + jitter) + Vos + Vinj + n1 and d = Vref v. Stage 2 takes a2 y1 + n2 against
b2 Vref v, with a2 + b2 in the pole. In D3T mode the sub-DCC halves replace u by
wA da + wB db, with wA / wB the halves' charge ratio.

The step that each stage makes in phase 2 settles as a slew-limited then linear
response. With tau = 1 / (2 pi beta GBW) and slew rate SR, a step under SR tau decays
by exp(-T/tau). A larger one slews for (|step| - SR tau)/SR and then decays from SR tau
over the time left, and one that cannot finish slewing reaches SR T.

The quantizer's threshold is its offset moved by half the hysteresis towards the last
decision. n1 holds the kT/C of both phases on both sides, 4kT/Cs1 a sample, and ota1's
in-band noise estimate spread over the Nyquist band. n2 is 4kT/Cs2. The jitter adds the
input's slope times a Gaussian time error. Lanes of one noise group draw the same noise,
so that an analog and a D3T stimulus compare without the scatter of independent noise.

The block parameters follow the behavioural model of "Practical Simulation Flow for
Evaluating Analog and Mixed-Signal Test Techniques" (section IV), with ota1's offset,
the charge injection and the sub-DCC half mismatch added.

Parameters
----------

The model has no default. ``Parameters.from_dict`` refuses a missing, unknown or
non-numeric parameter, and every one comes from the run's own characterisation at its
corner (``python/cicselftest/characterise.py``), in two ngspice runs through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

==================== ================================================================
Parameter            Source
==================== ================================================================
a1, a2, b2           MIM areas in the netlist (integrator1 from the extraction)
cs1_f, cs2_f         the same areas at the kit's nominal 2 fF/um², for kT/C
beta1, gain1         ``benches/model_ac.sp``: loop gain (voltage and current
                     injection combined) over the amplifier's own gain at 1 kHz
gbw1_hz              loop gain at 1 MHz over beta1
beta2, gain2, gbw2   the same for stage 2, in the same run
ota_noise_v2         ota1's output noise from ``.noise`` in the same run (estimate,
                     see below)
offset1_v            summing-node residue at the end of phase 2 in
                     ``benches/model_tran.sp``; in a run with SIGNOFF_VIN, the
                     transistor run's own reading
injection1_v         drift of y1 over six zero-input cycles with v alternating,
                     referred to the input, less offset1_v
slew1_v_s, slew2     fastest slope over 5 ns of each output in the worst steps
half_ratio           y1 step with sub-DCC A alone against B alone, same v
quantizer offset,    a second comparator on a ramp of 4 mV a cycle up and down;
hysteresis           a hysteresis under 4 mV reads as zero
settle_s             width of phase 2 in the same transient
reference_v          refp - refn in the same transient
temperature_k        SIGNOFF_TEMP
jitter_s             100 ps rms, the clock source's figure in the plan
==================== ================================================================

The model bench fails when integrator1 in its netlist is the schematic (an instance of
ota1 or cmfb1 inside it), and prints every parameter as ``param_NAME``.

ota1's noise is an estimate. ngspice's devices are silent in a transient, so the
sampled noise comes from ``.noise`` on the closed loop in phase 2 with the sparse
solver: the output density times beta is the summing-node density, its white part at
1 MHz is folded from the loop's noise bandwidth (pi/2 beta GBW) into the band over the
OSR, and the band's own part from 100 Hz to 4 kHz (flicker included) is added. It is
referred to the input with a factor of one, because the charge that the parasitic and
gate capacitances move each cycle is first-order shaped out of the band.

Figures
-------

Without SIGNOFF_VIN the bench runs 64 periods of the 1024-cycle register (65,536
cycles, the shortest record that the sine fit's decimator takes) after 1024 cycles of
warm-up, with the sine at bin 1 (1 kHz).

* sndr_peak_db is the largest SNDR by sine fit of an analog sine from -15 to 0 dBFS in
  1 dB steps.
* d3t_delta_db is the largest |SNDR(D3T) - SNDR(analog)| from -40 to -6 dBFS in 2 dB
  steps. The bench reads the committed test program ``testprogram/d3t_sine.txt`` (four
  patterns and one tap a level, datasheet) and searches nothing. Each pattern runs with
  eight fixed noise draws, and its analog sine, at the pattern's amplitude and phase,
  with the same draws. A level's reading in each mode is the mean of its 32 SNDRs. When
  y1 swings past 0.8 FS in D3T mode the bench prints no D3T figure, so signoff fails the
  row as not measured, and the analog figures still stand.

With SIGNOFF_VIN the transistor run of ``benches/modulator_dc.sp`` is followed by the
characterisation and the model at the same input. dc_agreement_pct_fs is the
difference of the two sinc² means.

The bench also writes ``sndr_curves.csv`` and the -6 dBFS bitstreams of both modes,
which ``scripts/datasheet_plots.py`` turns into the datasheet's curves.

Results
-------

In run N (`.ci/run` on commit f97ef90, README) the model read a peak SNDR of 82.5 to
83.3 dB over the four corners, at -6 to -4 dBFS. The D3T row misses at -6 dBFS on the
committed test program, with 2.18 to 2.97 dB over the corners in run U (README), and stands in signoff/pending (doc/failures.rst).
The DC agreement with the
transistors was 0 to 0.144% FS over the corners and inputs, and 0 to 0.048% FS over the
six mismatch samples, whose offsets of -2.1 to 3.0 mV the model takes from the transistor
runs. At tt the characterisation read beta1 = 0.296 (the large input pair loads the
summing node), ota1 gain 2402 and beta1 GBW = 36.9 MHz, a fastest stage-1 slope of
70 V/us, -0.48 mV of injection referred to the input, and 2.9e-11 V² of in-band ota1 noise
(estimate), against 1.3e-10 V² of kT/C at 27 C.

Tests
-----

``tests/test_model.py`` checks the DC loop, that halving ota1's gain doubles the DC
error with the same sign (the leaky integrator leaves about mean(y1)/A), that an
offset moves the mean by itself over the reference in both signs, the settling cases,
the sub-DCC weighting, and the parameter checks. The comparison with the linear model's
in-band noise of an ideal second-order loop at OSR 128 ("Understanding Delta-Sigma Data
Converters", Schreier and Temes, chapter 3), 74.2 dB at -20 dBFS, is a listed miss: the
ideal loop reads 72.9 dB, because a 1-bit quantizer's gain is not the linear model's
unity. ``tests/test_characterise.py`` checks each measurement on records with known
figures, in both orders where it picks the fastest slope, and with missing or garbled
inputs.
