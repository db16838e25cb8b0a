stage-2 summing-node common mode under injected charge
.include modulator_sources.inc
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100
rtest test 0 1k
rda da 0 1k
rdb db 0 1k

* the modulator's blocks at the top level, so that the summing nodes can be reached
xbias en ib1 ib2 vdd 0 bias
* test rail off
vtestok test_ok 0 0

xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clk_dig test_ok vdd 0 clkgen
xdrv p1d p2d v vb da db test s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b
+ s_b0 s_b0b s_d1 s_d1b s_d0 s_d0b dout test_ok vdd 0 swdrv
xint1 inp inn refp refn refn y1p y1n y1p y1n vg1p vg1n cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib1 en vdd 0 integrator1
xint2 y1p y1n refp refn refn y2p y2n y2p y2n vg2p vg2n
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib2 en vdd 0 integrator2
xcmp y2p y2n p1 en v vb vdd 0 comparator
cw_vg2p vg2p 0 15f
cw_vg2n vg2n 0 15f
cw_y2p y2p 0 40f
cw_y2n y2n 0 40f

* 1 nA into each summing node is 1 fC of net switch injection a cycle
iinjp 0 vg2p 1n
iinjn 0 vg2n 1n

* 60 cycles after the reset ends; the node is read at the end of phase 2
.csparam half={vdd/2}
.csparam tstop={ten+66*tclk}
.csparam t_enable={ten}
.control
set num_threads=1
save v(clk) v(vg2p) v(vg2n) v(refn) v(rst) v(p2)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
let vcm = (v(vg2p) + v(vg2n))/2 - v(refn)
meas tran tlast when v(clk)=$&half rise=last
let tread = tlast - 15e-9
meas tran offset find vcm at=$&tread
let vg2_offset_mv = abs(offset)*1e3
* no figure unless rst ran exactly three cycles of phase 2 after the enable
meas tran t_release when v(rst)=$&half fall=1 td=$&t_enable
meas tran t_third when v(p2)=$&half rise=3 td=$&t_enable
meas tran t_fourth when v(p2)=$&half rise=4 td=$&t_enable
if t_third < t_release and t_release < t_fourth
  echo "vg2_offset_mv = $&vg2_offset_mv"
else
  echo "reset count: rst did not fall after exactly three phase-2 cycles"
end
.endc
.end
