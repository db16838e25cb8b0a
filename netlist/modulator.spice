* second-order switched-capacitor delta-sigma modulator with D3T test inputs
.include integrator1.spice
.include integrator2.spice

.subckt modulator vdd vss inp inn refp refn clk en test da db dout clk_dig
+ test_pwr rst_n vdd_test test_rst_n

xbias en ib1 ib2 vdd vss bias
xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clk_dig test_ok vdd vss clkgen
xdrv p1d p2d v vb da db test s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b
+ s_b0 s_b0b s_d1 s_d1b s_d0 s_d0b dout test_ok vdd vss swdrv
xpwr test_pwr rst_n vdd_test test_ok test_rst_n vdd vss testpwr

* refn doubles as vcmi
xint1 inp inn refp refn refn y1p y1n y1p y1n vg1p vg1n cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib1 en vdd vss integrator1
xint2 y1p y1n refp refn refn y2p y2n y2p y2n vg2p vg2n
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib2 en vdd vss integrator2
xcmp y2p y2n p1 en v vb vdd vss comparator

* estimated wire loads between the blocks and inside those not yet drawn
* summing nodes 15 fF, integrator outputs 40 fF, phase and switch lines 60 fF
cw_vg2p vg2p vss 15f
cw_vg2n vg2n vss 15f
cw_y1p y1p vss 40f
cw_y1n y1n vss 40f
cw_y2p y2p vss 40f
cw_y2n y2n vss 40f
cw_p1 p1 vss 60f
cw_p1b p1b vss 60f
cw_p1d p1d vss 60f
cw_p1db p1db vss 60f
cw_p2 p2 vss 60f
cw_p2b p2b vss 60f
cw_p2d p2d vss 60f
cw_p2db p2db vss 60f
cw_sin s_in vss 60f
cw_sinb s_inb vss 60f
cw_sd1 s_d1 vss 60f
cw_sd1b s_d1b vss 60f
cw_sd0 s_d0 vss 60f
cw_sd0b s_d0b vss 60f
cw_refp refp vss 100f
cw_refn refn vss 100f
cw_test_ok test_ok vss 60f
.ends modulator
