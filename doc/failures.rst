Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are schematic simulations.

Transmission gate open at mid-rail
----------------------------------

The first sw_tg used plain nfet_01v8 (1/0.15) and pfet_01v8 (2/0.15). At ss_cold and 1.7 V
both devices sit near threshold at 0.9 V, and the gate measured 385 kohm there, which
would leave the input and Cs2 sampling unsettled. The gate now uses nfet_01v8_lvt 1/0.15
and pfet_01v8_lvt 2/0.35 (the lvt PMOS has no model under L = 0.35), about 11 kohm at the
same point.

Output common mode at the rail after enable
-------------------------------------------

With the OTAs powered down the cmfb node floated, and when the phases started the output
common mode of both integrators sat at the rail. Power-down now pulls cmfb to the summing
nodes (held at vcmi by the reset) and the outputs low, so the switched-capacitor CMFB
starts from a known state and settles within the three reset cycles.

Finger width and model bins
---------------------------

ngspice picks the sky130 model bin from the total W but evaluates the finger width, so
devices drawn with nf > 1 and narrow fingers simulated 5 to 12% away from the same
device with nf = 1, and W = 6.4 nf = 8 L = 2 stopped ngspice with a model error. ota1 is
now drawn with fingers of 7 um or more (input pair nf = 16, tail nf = 16, folding sinks
nf = 4), and its schematic carries the same fingers, so schematic, layout and extraction
use one bin. The change moved ota1's loop gain at tt from 66.1 to 66.0 dB and its output
common mode from 0.893 to 0.915 V. ota2 and the CMFBs use nf = 1. The bias and
comparator still use narrow fingers and carry that offset.

Gain reading pulled down by the drawn summing nodes
---------------------------------------------------

ota1_loop first read the gain row from the loop gain, broken between the amplifier's
outputs and the Ci1 plates. On the extracted integrator1 it fell from 66.0 to 59.6 dB at
tt, while the amplifier's own gain at 1 kHz stayed at 67.6 dB. The layout couples each
summing node to its own output directly (2.6 fF from vgn to outn), and that path stays
closed around the break, so the reading no longer was the loop gain. The bench now takes
the gain row from the amplifier's own gain, output over summing nodes with the switched
capacitor load in place, and prints the loop gain beside it. The phase margin is still
read from the broken loop.

Bias current spread
-------------------

The beta multiplier holds gm rather than current, so ib1 runs from 7.5 uA at ss_cold to
17 uA at ff_hot against 10 uA at tt. The ota1 tail is therefore about 49 uA at ss_cold,
under the 60 uA of the slew budget. Settling still meets its row there (see the datasheet),
so the budget figure is recorded here and not changed.

Comparator decisions flipped by trapezoidal ringing
---------------------------------------------------

The first whole-modulator runs at tt gave 7.8% FS of error at zero input, 3.5% at +0.5,
and one mismatch sample stuck at -1. The bitstream at zero input had runs of five and six
equal bits. The comparator decided against 46 to 80 mV of input in about one cycle in
five, while the same cell alone, fed through 10 kohm and 1 pF, decided every case
right. The run's own waveforms showed the cause: the simulator took 0.5 ns steps through
the latch's regeneration, and the trapezoidal rule rang from step to step (v at +0.09,
-0.04, +0.03 V) and flipped the latch. Every simulation now uses Gear integration
(`method=gear` in the configuration's spice options), after which a 30-cycle run at zero
input made no wrong decision. It runs about twice as long.

Stimulus register stepped twice a cycle in co-simulation
--------------------------------------------------------

The first d3t_dc run at tt gave a mean of 0.4726 against 0.5 (2.74% FS). The logic
outputs seen by the modulator ran da = 0 0 1 1 and db = 1, where the stored pattern is
1 0 1 1 1 1 1 0, while the same wrapper alone in Icarus gave the right sequence. The
adc_bridge that carries clk_dig into d_cosim had two thresholds (0.3 and 0.7 of vdd) and
passed an unknown state between them, and Icarus takes both 0 to x and x to 1 as rising
edges, so the register rotated twice a cycle. The bridge now has one threshold at half
the supply. A 20 us co-simulation with the bench's sources then gave the sequence that
Icarus gives alone.

Reset count wrong at the default charge tolerance
-------------------------------------------------

At ff_hot, with ngspice's default tolerances, rst fell after one or two reset cycles
instead of three. The waveforms at the counter's pins showed no glitch and no race on
its clock. In one run count1 went high 0.3 ns before its own clock edge, with the clock
low and steady. In another, count2 went high during the bench clock's rising ramp while
its clock was high and steady. Each time the state flipped within one time step of about
0.3 ns. The kit's flip-flop netlists carry no junction areas, so their internal nodes
hold a few femtocoulombs, below the default charge tolerance (chgtol = 1e-14 C), and the
time-step control never saw them move. Adding 1.5 fF to every internal node of the kit
flip-flops did not cure it, and neither did the leaner phase drivers.

A sweep on clkgen alone with its phase loads counted right at every corner with
chgtol = 2e-15 and miscounted at tt and ff_hot with 3e-15. Raising trtol from 7 to 14
broke the count again even at 5e-16. The tolerance of 1e-15 that was first chosen cost
56% more time points than the default.

The counter's three kit flip-flops and the one that released rst were then replaced by
three stages of latch pairs, each a latch open in phase 2 followed by one open in phase
1. The phases never overlap, so no stage can pass its input on within one edge, whatever
the time step. With the default tolerance the count was then three at every corner, but
at ff_hot the kit flip-flops of the enable synchroniser passed en through both stages on
one edge, and phase 2 started half a cycle early. With chgtol = 5e-15 the wakeup bench
reads three reset cycles and a first valid bit at 5.09 us at all four corners, and a
20-cycle run at tt takes 33,376 Newton iterations instead of 47,895 at 1e-15. Every bench
uses 5e-15, except the two DC decks, which later took the default (README, CPU time). int1_settle at ff_hot, which builds the modulator from its blocks in the
deck, still starts phase 2 half a cycle early at 5e-15, and also at 3e-15 and 2e-15,
with three reset cycles. At 1e-15 with the kit counter it did not.

The synchroniser's waveforms at ff_hot showed the same kind of flip. Built first as four
latches on local non-overlapping phases (sa while clk is high, sb while it is low), the
second latch was closed, its input switch off on both devices, and its state still
flipped in the one 0.3 ns step in which the bench clock crossed the clock buffer's
threshold, before sa or sb had moved. The third latch was still open, took the new
value, and run rose one edge early. There is no physical path for that charge, so the
cause is the step: the storage node held roughly 2 fF (estimated from the sizes of
the devices on it), and over 0.3 ns its capacitor
anchors it with only C/h = 7 uS against the latch's own gain, so the Newton iteration of
that step settled in the other state. The same deck ran right with chgtol = 1e-15, with
trtol = 1, with a 0.3 ns clock edge, and with 3 fF added to every storage node.

The same runs showed a second fault. At tt the operating point put the closed second
and fourth latches in the state for en high, so run was high at time zero and the
phases ran before the enable (the kit flip-flops had landed on the other state).

The synchroniser is now four latches on sa and sb (clkgen.sch). The first two forward
gates take en (a nand gate, and a nor with en_b), so en low clears them at once. The
third is a plain inverter: clearing it too would let run fall in the middle of phase 1
when en falls while the clock is high. run therefore still changes only just after a
rising edge. A clkgen deck that was not kept, with 150 fF on each phase, dropped en at
8.2 us (clock high) and 8.7 us (clock low) at tt. Every phase pulse was full width, and
run fell 0.3 ns after the next rising edge both times. The last two latches can still
power up in either state, and the first rising edge sets them, because the clock runs
in power-down. In that deck run was high at time zero and fell at the first edge.
int1_settle now reads rst's fall after the enable, not from time zero. Each storage
node carries a 1.5 x 1.5 um MIM capacitor, about 5 fF. In `signoff sim` (integrator1
extracted, every other block from its schematic), wakeup and int1_settle release rst at
5.13 to 5.14 us at all four corners with chgtol = 5e-15, and with three reset cycles.
int1_settle does the same with integrator1's schematic (`--schematic`). With the
default 1e-14 both benches did the same at all four corners. The 20-cycle timed run at tt took 2.54 CPU-s a cycle with
a variant whose third latch was also cleared by en, against 2.51 for commit 2b72dde,
measured at the same time. Row clkgen-sync is closed.

The benches that give sign-off figures from a whole-circuit run (model,
supply, int1_settle, vg2_hold) print no figure when rst does not fall after exactly
three phase-2 cycles.

Comparator output latch undefined in power-down
-----------------------------------------------

The first whole CI run with chgtol = 5e-15 (commit 89a4898) read 84.5 uA of power-down
current at ff_hot. With en low the StrongARM stays in reset and both inputs of its NOR
output latch are low, so the latch holds whatever the operating point left in it. The
operating point had put v and vb both at 0.895 V, and the switch drivers behind them
drew the current. At 1e-15 the transient had tipped the latch one way (0.95 uA). The
same run read 2.93% FS of DC error in mismatch sample 3, whose ota1 offset of -0.38 mV
accounts for 0.05%. Its bitstream held one 1111 run in the middle of the averaged
cycles, where the triangular weights are largest. The comparator now has an en input,
and en low pulls v low through a third input of the NOR latch, so dout is low in
power-down. Sample 3 then reads 0.096% FS at 5e-15 and 0.048% at 3e-15.

Phase drivers sized for ten times their load
--------------------------------------------

clkgen first drove p1, p1b, p2 and p2b with two inv_16 cells each and the delayed phases
with one, sized for an estimated 2 pF of switch gates. Counting the gates in the
integrator and comparator netlists gives about 150 fF with the wire estimate. The 14 inv_16
cells were 448 of clkgen's 682 transistors. Each phase line is now driven by a chain of
plain inverters ending in 2/0.15 NMOS and 4/0.15 PMOS, two stages for the true phases and
three for the complements, which cut clkgen to 234 transistors. With the lighter load the
non-overlap gap fell to 5.2 ns at ff_hot against the plan's 5 ns, so the capacitors of both
delay detectors were enlarged (7 to 7.4 um and 5 to 6 um squares). The wakeup bench now
prints the gaps and the delayed-phase falls at every corner, held by rows of the project's
own (5 to 10 ns and 3 to 5 ns).

Power-down window read during start-up
--------------------------------------

The first whole sign-off run gave 22.2 uA of power-down current at ff_hot and 7.4 uA at
tt. The supply deck set its enable time (.param ten=20u) before including the shared
bench sources, whose own ten=1u came later and won, so en rose at 1 us and the
power-down window, which ends at the enable, fell on the first microsecond of start-up.
The deck now sets ten after the include.

False operating points in the small-signal benches
--------------------------------------------------

With the sign-off option bypass=1, ngspice reported a converged operating point at
ss_cold that breaks the current law in the bias cell. In ota2_cm, XM1 of the bias cell
sourced 5.5 uA into node ng while the diode XM3 sank 0.4 nA, nres sat at 4.4 mV instead
of 85 mV and every ota2 current source was off, so the common-mode loop gain never
crossed 0 dB and row ota2_cm_pm printed no value. ota1_loop with fast devices on high
passives read 48.3 dB of gain on the same kind of point. bypass skips devices whose
terminal voltages have not moved between iterations, which a Newton solve that starts
from zero bias can take for convergence. The four small-signal benches (ota1_loop,
ota2_loop, ota1_cm, ota2_cm) now set bypass=0 in their own decks, and converge to the
running bias (nres 78.6 to 84.9 mV) at every corner and crossing. The transient benches
keep bypass=1, because each starts from a ramped supply and its figures agreed within
2.2 ns (int1_settle at ss_cold) with bypass=0.

Droop bench out of memory
-------------------------

The first testpwr droop runs at ss_cold and ff_hot were started together and the kernel
killed the ff_hot one at 13.4 GB. Every kit transistor instance carries its own copy of
its model card, so the 1024 flip-flops as transistors take about 14 GB in one ngspice.
`make droop` runs the two corners one after the other, and the bench stays out of CI.

Offset of the drawn first integrator
------------------------------------

With the extracted integrator1 in the model bench, the DC conversion at tt read a mean
of 0.4913, -0.0091 and -0.5101 FS for inputs of +0.5, 0 and -0.5 FS, a constant offset
of about -0.9% FS, where the schematic gives at most 0.05%. The mean moved by no more
than 0.1% when the averaging window started anywhere from 16 to 22 cycles after the
enable, and ota1's own offset at the summing nodes stayed under 0.1 mV, so the error was
charge that the drawn wiring added on one side only. d3t_dc, which runs the same block
with the input switches open, read 0.096% FS as on the schematic.

The extracted netlist showed 4.2 fF from s_in to the n-side top plate of half B against
0.2 fF on the p side. The left-edge packing of bus B had put that plate's track next to
the s_in track on the n side and far from it on the p side. The top plate floats from
the fall of p1 to the rise of p2, and s_in falls in that interval, so about 7.5 fC
stayed on one side each cycle, 7 mV at the input. The sub-DCC plates now have fixed
tracks shared by both sides, the top plates between two vss shield tracks. The coupling
from s_in is 0.18 to 0.20 fF on all four top plates, and the model bench, which now
runs the extracted integrator1, reads at most 0.096% FS at every corner (run G in the
README).

Sub-DCC halves unequal in the drawn block
-----------------------------------------

subdcc_match on the first drawn integrator1 gave half A 0.6 to 0.7% more capacitance
than half B on each side. A top plate's track ran beside its own bottom plate's track
over a length set by the positions of its units, longer for A, whose units sit at both
ends of A B B A. With the plate tracks apart, B came out 0.2 to 0.5% larger. Both top
plates of a side join vcmi in phase 1 and the summing node in phase 2, so a bottom plate
adds every coupling it has to either top plate to its half. The bottom plate nearer the
top-plate tracks shielded the other, and each unit's bottom-plate strip faces the next
unit's top plate, which gave B's bottom plate two such faces against one for A. The fix
puts vss shields between the bottom- and top-plate tracks and turns the strips so that
A's two strips face the B units and B's two strips are joined between them. Half B's
switches were also put in reverse order, so that no column of one half's bottom plate
runs beside the other half's top-plate switch. Without mismatch, subdcc_match at tt on
the layout of commit 89a4898, which 73aada0 keeps, gives half A 0.12% more than half B
on the p side and 0.02% on the n side.

Loop bench servo left on a renamed net
--------------------------------------

After integrator1's cmfb net was split into the ports cmfb_sc and cmfb_ota, ota1_loop
read 5.5 dB of gain with the outputs at 1.66 V. Its dc servo was still joined to
xint1.cmfb, a net that no longer existed, and ngspice made that name a new floating
node without a word. The servo now drives the top-level net cmfb1, and ota1_loop and
ota2_loop print no gain or margin unless both stages' output common modes lie within
0.1 V of 0.9 V. A copy of ota1_loop with integrator2's servo moved to a wrong name
printed no figure.

D3T readings of the model over their row with the first encoding
-----------------------------------------------------------------

The first model bench stored each level's best encoding (the least in-band stimulus
error) and picked the tap whose largest |SNDR(D3T) - SNDR(analog)| was least. At tt the
best tap read 3.1 dB against the 2 dB row, the worst level being -6 dBFS, and without
any noise in the model it still read 3.9 dB. Two causes showed in the records. The
three-level D3T input raises the loop's in-band quantization noise at the higher levels,
so D3T reads 2 to 4 dB under the analog sine there whatever the noise. The analog and
D3T lanes also drew independent noise, and the quantization of one phase of the sine
differs from another's by about 1 dB, so the largest of 18 differences picked up scatter.
The bench then gave a level's analog and D3T lanes the same noise and the same sine phase,
tried the four best taps whose y1 stays under 0.8 FS with the encoder's twelve best
windows at every level, and stored at each level the window whose D3T reading was closest
to the analog one (replaced, next entry). On the parameters of the tt corner this read 1.42 dB with six windows
and 1.42 dB with twelve, and at ss_cold 2.17 dB with six and 1.77 dB with twelve.

D3T row met only by choosing patterns by their reading
------------------------------------------------------

The bench of the previous entry kept, at each level, the window whose D3T reading lay
closest to the analog reading of the same corner, which a tester cannot do. Read as a
fixed program (each level's first encoding, one tap for every level, one noise draw), the
same runs gave 1.8 to 4.1 dB at tap 3 and 2.6 to 4.0 dB at tap 15 over the four
corners. The bench now reads the committed program ``testprogram/d3t_sine.txt``, which
``python/cicselftest/testprogram.py`` writes from the encoder and the plan's loop alone,
and each level's reading is the mean over four patterns and eight noise draws.

Three programs were read by the bench's D3T code on the parameters that the model bench
printed (six significant digits) at each corner on the committed circuits. Each figure
is the largest difference over the 18 levels, in dB, and each was largest at -6 dBFS:

====================================================== ===== ======= ====== ====== ==========
Program                                                tt    ss_cold ss_hot ff_hot largest y1
====================================================== ===== ======= ====== ====== ==========
1. the encoder as it is (out-of-band gain 4), tap 3    2.63  2.45    2.37   2.82   0.789 FS
2. Butterworth poles, out-of-band gain 1.5, tap 3      2.59  2.66    2.35   3.10   0.777 FS
3. as 1, each batch's window with the least filtered   2.42  2.25    2.34   2.36   0.838 FS
   error below 0.2 of the clock
====================================================== ===== ======= ====== ====== ==========

Program 3 swings y1 past 0.8 FS at ss_cold and ss_hot, so it has no D3T figure there,
and program 1 is the one committed. At -8 dBFS and below every program stays within
1.9 dB (2.4 dB for program 2). An encoder closed around the filtered stimulus
(d[n] + d[n-3])/2 instead of d[n] was also run, on the plan's loop alone: at an
out-of-band gain of 4 it diverged at taps 1, 3 and 15, and at 1.5 it read 10.8 dB under
the analog sine at -6 dBFS.

The miss is the loop's. The plan's loop with kT/C noise alone loses 3.5 to 5.5 dB at
-6 dBFS at taps 2 to 5 for out-of-band gains of 1.5, 2 and 4, least at tap 3 (3.5 to
3.8 dB, 16 patterns and 4 draws). A 0.3 FS tone beside a -6 dBFS sine costs that loop
1 to 5 dB anywhere from 0.02 to 0.14 of the clock and nothing from 0.17 up, and the (1 + z^-3)/2 filter leaves about 0.01 FS²
of the encoder's second-order noise in that band. The D3T dissertation (Built-in
Self-Test Techniques for Sigma-Delta Analog-to-Digital Converters, abstract) reports
the same: its digital and analog SNDR agree within 1.9 dB except at its largest level.
The loop is chaotic, so the sixth digit of a parameter moves a level's mean by up to
about 0.3 dB: the model bench itself read program 1 at 2.97 dB at tt on the full
parameters. The row stands in signoff/pending with the committed program's figure.

Model characterisation stalled at ss_hot
----------------------------------------

The first characterisation read the sub-DCC charges with benches/subdcc_match.sp. At
ss_hot that deck was still in its transient after six minutes of CPU, where it takes
about 13 s at tt, and it was stopped. Its cause was not looked for. The model's own
transient now runs one cycle with sub-DCC A alone and one with B alone against the same
v, and the halves' ratio comes from the two steps of y1, in which the offset and the
injection cancel. subdcc_match itself runs only at tt, for its own row.

A looser time-step tolerance moves the DC figure
------------------------------------------------

To win back CPU time, the DC run of the model bench at tt and +0.5 FS was rerun with
trtol = 10 in place of the default 7 (``signoff sim`` with the option changed, on the
tree of commit c9fba61). It took 24% fewer Newton iterations and read a DC conversion
error of 5.625% FS against the 1% limit, where the committed options and a reltol 1e-5
reference read 0% and 0.096%. The cause is the coarser steps that the looser local
truncation error allows, and which node's charge goes wrong first was not traced. The
committed options keep the default trtol (README, CPU time).

Model bench run by hand reads other parameters
----------------------------------------------

``python3 -m cicselftest.modelbench`` run by hand on the header and netlists that a
``signoff run`` wrote, with HOME pointing elsewhere, printed a beta1 of 0.292 instead of
0.296 at tt and stopped at ss_cold with a negative u0 in a kit pfet. ngspice had not read
the .spiceinit that signoff writes into its spice folder, whose ``ngbehavior=hsa`` the
kit's model cards need. With HOME set to that folder the four corners printed the same
lines as the signoff run. The README gives the command with HOME set.

Characterisation railed by an input offset
------------------------------------------

model_ac.sp, ota1_loop.sp and ota2_loop.sp held the summing nodes at vcmi through
inductors and left each amplifier's loop open at DC, so an input offset of a few
millivolts times the DC gain railed the outputs. Over six mismatch samples of a draw
that is not the sign-off's (seed 11, tt) the stage-1 outputs sat 1.03 to 1.21 V apart,
the gain read 32 to 47 dB for ota1 and 20 to 34 dB for ota2 against 67.6 and 66 dB, and
the model's characterisation gave gain1 from 42 to 212 (2402 without mismatch). The
model then ran with those gains. Each deck now closes the DC loop of both stages with a
bench-only differential servo, a noiseless integrator of the output difference that
moves the far ends of the summing-node inductors apart by up to 100 mV and has no
effect above a few hertz. Each deck prints the output difference at the operating point
and gives no gain or margin where it is more than 5 mV from zero. On the same six
samples ota1 then reads 67.5 to 67.7 dB and ota2 66.9 to 67.4 dB, and gain1 2368 to 2417.
The nominal figures at tt moved by less than 0.01 dB and 0.01 degree.

rst raised again in long conversions
------------------------------------

A transistor run of the whole modulator with a sine at its input raised rst again after
about a thousand cycles and shorted both integrators in mid-conversion. Run on the
committed design at tt for 1300 cycles (differential sine at -4 dBFS, 5 periods in 4096
cycles, from cycle 70, the DC deck's sources and options, steps of at most 50 ns), rst
rose again in cycles 1006, 1068 and 1156 after the enable, for 4, 1 and 4 cycles. The
saved nodes of clkgen showed the same event each time. In the first step of a rising
edge of the bench clock (0.63 to 0.67 ns), which followed a step of 40 to 43 ns, the
held second latch of the enable synchroniser (sync2_h, with its 4.5 fF capacitor) moved
from 0 to between 1.05 and 1.28 V, while its input switch was off and both its input
(sync1_n) and its feedback (sync2_b) were at 0 V. No physical path can move that
charge, so the state was the other solution of the step's equations, which a latch
always has when the step is long against its regeneration. run fell, the phases
stopped and the counter cleared, and at the next rising edge run returned and the
counter ran its three cycles again. A restart of this kind inside the reset sequence
adds cycles to it, which would explain the mismatch sample that counted 4 reset cycles.
That sample's seed is not known, and the case was not reproduced.

The same 1300-cycle run was repeated with one change at a time:

=================================================== ============ =========== =========== ==========
Change                                              rst pulses   CPU (s)     Time points Iterations
=================================================== ============ =========== =========== ==========
none (chgtol 5e-15, steps of at most 50 ns)         3            2,494       534,461     2,497,508
4.5 fF capacitors on the six counter storage nodes  1            2,559       536,216     2,510,185
chgtol 1e-15                                        4            3,551       826,606     3,340,601
bypass=0                                            1            3,788       537,610     2,521,991
steps of at most 10 ns                              0            2,840       630,686     2,758,095
=================================================== ============ =========== =========== ==========

The CPU time is user and system time from ``/usr/bin/time``, with six to eight other
simulations on the machine. The capacitors on the counter did not help there, because
the flip is in the synchroniser, whose storage nodes already carry them. A tighter
charge tolerance did not help either, nor did device evaluation at every step
(bypass=0). A reltol 1e-5 rerun was not made: at about seven times the cost it would
take about five CPU-hours for 1300 cycles. Every bench that runs clkgen now limits the
time step to 10 ns, at about 14% more CPU time and 18% more time points.

With the step limit alone, mismatch sample 4 of the draw of ``make mismatch`` (seed
7349) raised rst for one cycle in cycle 9 at zero input. Rerun for 14 cycles with the
counter's nodes saved, it showed the second counter stage's phase-2 latch (hold2), held
by its feedback switch in the gap after phase 2, fall from 1.8 to 0.23 V in one step of
0.25 ns with its input at 1.8 V. The counter's storage nodes hold about 2 fF of gate and
junction capacitance, so that fall moves about 3 fC, under the charge tolerance of 5 fC,
and the step control never saw it. The same 14 cycles with 4.5 fF on each of the six
counter storage nodes raised no stray rst. The counter's storage nodes now carry a
1.5 x 1.5 um MIM capacitor each, as the synchroniser's do, and both measures stand: the
capacitors make a counter flip visible to the step control, and the step limit keeps
the first step of a clock edge from following a step of 40 ns.

Sign-off past the CI time limit
-------------------------------

CI stopped the sign-off of commit bd3b90e after 7200 s, in its planted faults. In run U
the 18 DC runs of the model bench had taken about 400 of the 601 CPU-minutes. Their
number and length are fixed by the specification's DC rows, so the DC decks of the model
bench and of d3t_dc now set reltol = 2e-3 and the default chgtol on an option line of
their own, which cut those 18 runs' time points by 41% (README, CPU time). The same
options in the configuration's own line, which the characterisation shares, made the
comparator ramp give non-monotonic decisions at tt, so the characterisation and every
other bench keep the sign-off options. Run V then took 456 CPU-minutes, still over the
budget of 100 (signoff/pending, ci-cpu-budget).
