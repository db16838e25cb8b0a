Corner crossings
================

The sign-off corners move process, supply, temperature and passives together. The
crossings pull them apart where the specification's ranges (1.7 to 1.9 V, -40 to 85 C)
allow it, and each block's shortest bench is run once at every crossing. The
configuration is ``benches/crossings.toml``. It is kept out of ``signoff/`` so that CI
does not run it, and it uses the sign-off's decks, limits and ``[spice]`` options.

Corners
-------

========== ======= ====== ======= ============= ==============================================
Corner     Process Supply Temp    Res and cap   Reason
========== ======= ====== ======= ============= ==============================================
ss_cold    ss      1.7 V  -40 C   high          slow and cold, the same as the sign-off corner
ff_hot_1v7 ff      1.7 V  85 C    low           fast and hot at the low supply
ss_lowrc   ss      1.7 V  -40 C   low           slow devices against low passives
ff_highrc  ff      1.7 V  -40 C   high          fast devices against high passives
========== ======= ====== ======= ============= ==============================================

The supply and temperature of the two passive crossings were taken from a sweep of the
small-signal benches and int1_settle at -40, 27 and 85 C and at 1.7 and 1.9 V. For
ss_lowrc, -40 C and 1.7 V gave the slowest settling (70.0 ns against 34.2 ns at 85 C
and 1.9 V) and the lowest ota1, ota1 common-mode and ota2 common-mode phase margins.
The ota1 gain was 1.8 dB lower at 85 C. For ff_highrc, -40 C gave the slowest settling
(125.5 ns at 1.7 V and 120.5 ns at 1.9 V, against 64.9 ns at 27 C and 1.9 V). The
sweep ran on an earlier integrator1 netlist and at ff_highrc did not reach int1_settle
at 27 C and 1.7 V or at 85 C.

Running
-------

``make crossings`` builds the netlists and then runs
``signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`` for every bench
and crossing, one at a time. Each log is kept in ``build/crossings/BENCH.CORNER.log``.
A run that prints no row or exits non-zero is reported and the remaining runs go on,
and the target then fails.

Results
-------

The table is from ``make crossings`` on commit fb60098, with no change to ``cells/``,
``netlist/`` or ``benches/`` in the working tree. Every figure is from the schematic.
The whole target took 844 s of user CPU time and 11 s of system time (13 min 52 s of
wall time) on the shared 8-core machine.

================================== ========= ========== ========== ========== ==========
Row (unit)                         Limit     ss_cold    ff_hot_1v7 ss_lowrc   ff_highrc
================================== ========= ========== ========== ========== ==========
ota1_gain (dB)                     >= 60     65.7       65.6       67.7       48.3 missed
ota1_pm (deg)                      >= 55     96.4       87.2       86.6       78.5
ota1_cm_pm (deg)                   >= 45     78.0       81.0       76.6       76.3
ota2_pm (deg)                      >= 45     68.7       85.2       89.8       86.1
ota2_cm_pm (deg)                   >= 45     no value   76.6       69.9       73.0
int1_settle (ns)                   <= 180    122.7      34.8       71.6       123.2
bias_startup, 1 us ramp (us)       <= 10     0.91       0.37       0.75       0.61
bias_startup, 100 us ramp (us)     <= 10     0          0          0          0
wake (us)                          <= 10     5.09       5.09       5.09       5.09
reset_length (cycles)              3         3          3          3          3
phase_gap (ns)                     >= 5      8.32       5.53       5.77       7.83
phase_gap_max (ns)                 <= 10     8.41       5.59       5.83       7.89
delayed_fall (ns)                  >= 3      4.62       3.11       3.13       4.46
delayed_fall_max (ns)              <= 5      4.66       3.15       3.16       4.49
================================== ========= ========== ========== ========== ==========

Every figure without a note is met. The bias current 40 us after the ramp was 3.23,
6.07, 4.00 and 2.99 uA at the four crossings. The delayed fall at ff_hot_1v7 and
ss_lowrc has 0.11 to 0.13 ns of margin above its 3 ns limit.

False operating points
----------------------

The miss at ff_highrc and the missing value at ss_cold are not circuit failures. They
come from the DC operating point of the small-signal benches, which ngspice solves with
the sign-off option ``bypass=1``. At these corners the solver reports convergence on a
point that breaks Kirchhoff's current law in the bias generator. At ss_cold in ota2_cm,
for example, XM1 of the bias cell sources 5.5 uA into node ng while the diode XM3
sinks 0.4 nA, nres sits at 4.4 mV instead of 85 mV, and every ota2 current source is
off (tail 0.9 pA). The common-mode loop gain then never crosses 0 dB. In ota1_loop at
ff_highrc the same state leaves the output common mode at 0.76 V and the phase-2 loop
gain at 40.6 dB with a 0.46 MHz crossover. In ota2_loop at ss_cold it reads a phase-1
crossover of 0.11 MHz, and the 68.7 degrees in the table is measured on that point.

The same decks with ``.option bypass=0`` after the header converge to the running
bias (nres 78.6 to 84.9 mV) at every sign-off corner and every crossing, and give
the figures below. They are copies outside the tree, run with ``signoff sim`` on the
same commit, and are not part of ``make crossings``.

================== ======= ========== ======== =========
Row (unit)         ss_cold ff_hot_1v7 ss_lowrc ff_highrc
================== ======= ========== ======== =========
ota1_gain (dB)     65.7    65.6       67.7     65.7
ota1_pm (deg)      96.4    87.2       86.5     85.5
ota1_cm_pm (deg)   78.0    80.9       76.6     76.3
ota2_pm (deg)      90.5    85.2       89.8     86.1
ota2_cm_pm (deg)   69.9    76.6       69.9     73.0
================== ======= ========== ======== =========

int1_settle at ss_cold gave 122.3 ns with ``bypass=0`` against 124.5 ns with the
sign-off options on the previous integrator1 netlist, so the transient benches are not
affected in the same way.
