first integrator settling on the worst test-mode step
.include modulator_sources.inc
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

* test mode with both stimulus bits high (u = +1) against v = -1
vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100
vtest test_src 0 {vdd}
rtest test_src test 1k
vda da_src 0 {vdd}
rda da_src da 1k
vdb db_src 0 {vdd}
rdb db_src db 1k
rv v 0 1k
vvb vb_src 0 {vdd}
rvb vb_src vb 1k

xbias en ib1 ib2 vdd 0 bias
* test rail valid
vtestok test_ok 0 {vdd}

xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clk_dig test_ok vdd 0 clkgen
xdrv p1d p2d v vb da db test s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b
+ s_b0 s_b0b s_d1 s_d1b s_d0 s_d0b dout test_ok vdd 0 swdrv
xint1 inp inn refp refn refn y1p y1n y1p y1n vg1p vg1n cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib1 en vdd 0 integrator1
xint2 y1p y1n refp refn refn y2p y2n y2p y2n vg2p vg2n
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib2 en vdd 0 integrator2
xcmp y2p y2n p1 en vq vqb vdd 0 comparator

* wire loads as in the modulator, outside integrator1
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f

.csparam half={vdd/2}
.csparam tstop={ten+6*tclk}
.csparam t_enable={ten}
.control
set num_threads=1
save v(rst) v(p2) v(y1p) v(y1n)
* steps of at most 0.5 ns to resolve the 0.1% band
tran 0.5n $&tstop 0 0.5n

* first phase 2 after reset
meas tran trst when v(rst)=$&half fall=1 td=$&t_enable
meas tran tp2 when v(p2)=$&half rise=1 td=$&trst
meas tran tp2f when v(p2)=$&half fall=1 td=$&tp2
let tend = tp2f - 2e-9
let vd = v(y1p) - v(y1n)
let vc = (v(y1p) + v(y1n))/2
meas tran vstart find vd at=$&tp2
meas tran vfinal find vd at=$&tend
meas tran vcm find vc at=$&tend

* last time outside a 0.1% band around the end-of-phase value
let band = 1e-3*abs(vfinal - vstart)
let late = (abs(vd - vfinal) gt band) * time
meas tran tlast max late from=$&tp2 to=$&tend
let settle_ns = (tlast - tp2)*1e9
* no figure unless rst ran exactly three cycles of phase 2 after the enable
meas tran t_release when v(rst)=$&half fall=1 td=$&t_enable
meas tran t_third when v(p2)=$&half rise=3 td=$&t_enable
meas tran t_fourth when v(p2)=$&half rise=4 td=$&t_enable
if t_third < t_release and t_release < t_fourth
  let step_v = vfinal - vstart
  let step_fs = step_v/0.8
  echo "step_v = $&step_v"
  echo "step_fs = $&step_fs"
  echo "out_cm_v = $&vcm"
  echo "settle_ns = $&settle_ns"
else
  echo "reset count: rst did not fall after exactly three phase-2 cycles"
end
.endc
.end
