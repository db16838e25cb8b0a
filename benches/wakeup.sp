modulator wake-up from the enable edge
.include modulator_sources.inc
.include ../netlist/modulator.spice

vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100
rtest test 0 1k
rda da 0 1k
rdb db 0 1k

* test logic unpowered
vtestpwr test_pwr 0 0
rrstn rst_n 0 1k

xmod vdd 0 inp inn refp refn clk en test da db dout clk_dig
+ test_pwr rst_n vdd_test test_rst_n modulator

.csparam tstop={ten+26*tclk}
.control
set num_threads=1
save v(clk) v(xmod.y1p) v(xmod.y1n) v(xmod.vg1p) v(xmod.vg1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vg2p) v(xmod.vg2n) v(xmod.xbias.nres) v(xmod.rst) v(en) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
wrdata wake.txt v(clk) v(xmod.y1p) v(xmod.y1n) v(xmod.vg1p) v(xmod.vg1n) v(xmod.y2p) v(xmod.y2n) v(xmod.vg2p) v(xmod.vg2n) v(xmod.xbias.nres) v(xmod.rst)
wrdata phases.txt v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
.endc
.end
