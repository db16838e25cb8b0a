Sine-fit SNDR
=============

The SNDR of a modulator bitstream is measured by controlled sine-wave fitting in the
time domain. The bitstream is decimated to a baseband record by a FIR low-pass, and a
four-parameter sine fit is made to that record. The SNDR is the power of the fitted
sine over the mean square of what the fit leaves. An FFT of the bitstream itself gives
a second SNDR, which is kept for comparison. The code is ``python/cicselftest/sinefit.py``.

The stimulus is controlled. The 1024-bit register holds a whole number of sine cycles,
so a record is a whole number of register periods and the number of sine periods in it
(``cycles``) is known. At 1.024 MHz one register period lasts 1 ms, and bin 1 of a
1024-bit period is 1 kHz.

Interface
---------

================================================== ===============================================
Function                                           Result
================================================== ===============================================
``decimate(bits, osr=128)``                        baseband record at 16 kHz
``fit_sine(record, cycles)``                       amplitude, phase, offset, frequency and residual
``sndr_fit_db(bits, cycles, osr=128)``             SNDR by the fit (dB)
``sndr_fft_db(bits, cycles, osr=128)``             SNDR by FFT (dB)
================================================== ===============================================

``bits`` are 0 and 1 (for -1 and +1 of full scale) or levels in full-scale units.
Both SNDR functions also take ``phase`` (rad, the sine at the first bit) and
``amplitude`` (FS). When they are given, the measured sine must match them, and
otherwise the function raises. Every input that cannot be measured raises as well.

=============================== ================================================================
Condition                       Limit
=============================== ================================================================
record length                   a whole number of 1024-bit periods, at least 64 at OSR 128
``cycles``                      a whole number from 3 to two bins under the band edge
fitted frequency                within 0.1 period over the record of the stated one
fitted sine                     stronger than the residual
phase                           within 0.1 rad of ``phase``
amplitude                       within 1% of ``amplitude``
=============================== ================================================================

A stimulus of the wrong polarity reads half a turn from its phase. A record with a
period dropped is no longer a whole number of periods, or its sine no longer makes the
stated number of periods, and a sine whole periods away from the stated frequency is
orthogonal to it and leaves no fitted sine.

Decimator
---------

The decimator is a single Kaiser-windowed sinc of 256 osr + 1 taps (32,769 at OSR 128,
32 register periods) with beta = 10. A single long windowed sinc is used because the
second-order noise rises as f^4, so the band edge must be sharp, and a cascaded sinc's
droop and alias bands would move the SNDR by several dB. The cutoff is raised to
4017 Hz so that the response is half power at 4 kHz. The transition is then nearly
power complementary about the band edge, the noise passed above 4 kHz makes up for the
noise lost below it, and the record holds the noise of the band as the FFT counts it.

==================== ==============
Frequency            Response
==================== ==============
1 kHz to 3.9 kHz     within 0.0001 dB
3942 Hz              -0.04 dB (99%)
4 kHz                -3.01 dB
4057 Hz              -20 dB (1%)
4.2 kHz and above    under -104 dB
4.5 kHz and above    under -112 dB
==================== ==============

The filter output is kept at four times the band (16 kHz, every 64th output at OSR 128),
so the band edge lies inside the record and nothing near it folds. Only outputs whose
window lies wholly in the bitstream are kept, so the record starts 16,384 bits in and
holds 32 register periods fewer than the bitstream. The fitted phase is referred back
to the first bit across that delay.

Fit
---

The fit follows IEEE Standard for Digitizing Waveform Recorders (IEEE Std 1057-1994),
section 4.1.3.3, the four-parameter (general use) least-squares fit. It starts with a
three-parameter fit at the stated frequency, then steps amplitude terms, offset and
frequency together until a step moves the phase by less than 1e-9 rad over the record,
for at most 20 iterations. The amplitude terms are fitted once more at the final
frequency. The offset takes out dc, so dc never counts as noise.

FFT
---

The FFT covers the whole bitstream with a Hann window. A coherent sine then falls in
exactly three bins, and the window's sidelobes fall faster (18 dB an octave) than the
second-order noise rises (12 dB an octave), so noise above the band does not leak into
it. The signal is the sum of bins ``cycles - 1`` to ``cycles + 1``. The noise is the sum
of bins 2 up to the band-edge bin, less the signal bins, with the band-edge bin at half
weight because half of it lies above 4 kHz. Bins 0 and 1 hold dc and are left out.

Bench
-----

The command bench ``sinefit`` runs ``python3 -m cicselftest.sinefit``. It writes the
records below into ``$SIGNOFF_DIR`` with ``python/cicselftest/sinerecords.py``, reads each
back, measures it by both methods with its phase and amplitude checked, and prints
``NAME_fit_db`` and ``NAME_fft_db``. It then prints ``fft_delta_db``, the largest
difference between the two over the records, which row fit_agreement holds to the
specification's 0.5 dB. Where a record states its SNDR, both methods must be within
0.3 dB of it. The bench exits with 1 when a record cannot be written, read or measured.
No circuit is simulated, so it runs at tt only.

=============== ===================================== ======== ===== =======
Record          Content                               Level    Sine  Periods
=============== ===================================== ======== ===== =======
noise_60db      sine, offset 0.01 FS, Gaussian noise  -6 dBFS  1 kHz 512
noise_85db      sine, offset -0.02 FS, Gaussian noise -3 dBFS  3 kHz 512
register_6dbfs  encoder register pattern, repeated    -6 dBFS  1 kHz 64
register_20dbfs encoder register pattern, repeated    -20 dBFS 1 kHz 64
register_40dbfs encoder register pattern, repeated    -40 dBFS 1 kHz 64
loop_6dbfs      encoder loop run free, input noise    -6 dBFS  1 kHz 512
loop_20dbfs     encoder loop run free, input noise    -20 dBFS 1 kHz 512
loop_40dbfs     encoder loop run free, input noise    -40 dBFS 1 kHz 512
=============== ===================================== ======== ===== =======

The Gaussian noise is scaled to exactly 60 and 85 dB SNDR in band, taken as its power
in bins 1 to the band edge of a plain DFT over the whole record, with half of the edge
bin. The register patterns are ``encoder.encode_sine`` at its default seed and search.
The loop records run the encoder's second-order loop over the whole record, with white
noise at its input of 2.4e-10 FS² in band, which is the design's kT/C noise at 85 C
(1.54e-10 V²) over the 0.8 V full scale. Every seed is fixed.

The figures are from ``PYTHONPATH=python python3 -m cicselftest.sinefit --dir
build/sinefit``, which printed the same figures as
``signoff sim CONFIG sinefit --corner tt`` on a configuration with the bench added.

================= ============ ============ ==========
Record            Fit (dB)     FFT (dB)     Difference
================= ============ ============ ==========
noise_60db        59.991       60.035       0.044
noise_85db        85.032       85.203       0.171
register_6dbfs    96.015       96.014       0.001
register_20dbfs   90.281       90.282       0.001
register_40dbfs   68.469       68.469       0.000
loop_6dbfs        82.831       82.860       0.029
loop_20dbfs       69.978       70.000       0.022
loop_40dbfs       49.970       50.134       0.164
================= ============ ============ ==========

``fft_delta_db`` was 0.172 dB. The bench took 9.5 s of user and 1.3 s of system CPU
time under ``signoff sim``, measured with ``/usr/bin/time`` on the shared machine, and
12.8 s and 1.5 s in an earlier run of the same records.

Agreement on one record
-----------------------

On the periodic register patterns the two methods agree within 0.001 dB. On noise they
differ by up to a few tenths of a dB, because the Hann window weights the middle of the
bitstream while the fit weights every baseband sample alike, and the loop's noise is
not stationary over tens of milliseconds. ``scripts/sinefit_spread.py`` measures 24
free-running loop records at -3 to -60 dBFS and random phases. At 512 periods with the
input noise above, the difference was 0.148 dB rms and 0.428 dB at most, and 0.065 dB at
most when the fit's residual was weighted as the window weights the bitstream. Without
input noise it was 0.049 dB rms and 0.119 dB at most. At 128 periods the records without
input noise reached 0.574 dB. The bench's loop records are therefore 512 periods long,
and a single model record can differ from its FFT by about 0.4 dB.

Short records
-------------

A transistor run of the whole modulator costs about 2.4 CPU-seconds a cycle, so its
sine records are 2048 cycles long, far under the 32 register periods that the decimator
needs. ``short_measurement(bits, cycles)`` measures such a record by one Hann-windowed
FFT, as ``sndr_fft_db`` does, and also gives HD2 and HD3 from the harmonics' centre bins
against the sine's. The record holds a whole number of sine periods, and the third
harmonic must lie in band (at 2048 cycles, bins 2 to 8 hold the band, so ``cycles`` is 2).
The noise is summed over the in-band bins that hold neither dc nor the sine, and it is
not scaled up for the bins left out, because the loop's noise rises as f^4: below bin 4
of 2048 the plan's loop holds 1.4% of its in-band noise, and 17% with the design's kT/C
noise at 85 C. Scaling by the count of bins read 2.7 dB under the long-record fit on the
plan's loop. Without it, the mean over 32 records of 2048 cycles at -4 dBFS and 1 kHz
read 83.23 dB against 83.28 dB by the fit on one long record. A single record scatters by
about 3.3 dB (one standard deviation), so the model is read over eight noise seeds on
the transistor record's input.

Tracking error
--------------

A DC mean cannot show a loop with one more cycle of delay or a wrong coefficient, since
such a loop still returns its DC input. ``dcmean.tracking_errors`` takes moving sinc²
means of 128 cycles of the bitstream and of the applied input, the input delayed by the
loop's own delay, and gives their differences. With the quantizer as a gain, the signal
transfer of the loop has a group delay at dc of b2 / (a1 a2) = 2 cycles whatever the
gain, which the plan's loop shows in simulation (2.0000 cycles, and 3.0001 with
b2 = 0.15). The input of each cycle is taken at the fall of p1d in the transistor
record, and dout is the decision at the start of phase 1 of the same cycle. The largest
error is taken after the record's mean error, which the DC rows judge, is taken out:
the charge injection alone moves the mean by about 0.06% FS at tt.

The row sine_track of the sign-off runs a 2.5 kHz sine at -6 dBFS with its peak in the
middle of a 280-cycle record that starts 70 cycles after the enable, so that the slope
changes sign across the record and a delay fault is not taken out with the mean. Its
limit of 0.2% FS comes from these readings of the same stimulus, in % FS:

=================================== ================ ================ ==================
Loop                                plan, no noise   plan, 100 draws  model at tt, 40 seeds
                                                     of kT/C noise
=================================== ================ ================ ==================
as designed                         0.108            0.083 to 0.139   0.081 to 0.143
one more cycle of DAC delay         5.48
a1 or b2 off by 25%                 0.329 or more    0.304 or more    0.291 or more
=================================== ================ ================ ==================
