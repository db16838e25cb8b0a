model characterisation: both integrators' loop gains in phase 2 and ota1's noise
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

* .noise needs the sparse solver, which the header's klu replaces
.option sparse

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50
ven en_src 0 {vdd}
ren en_src en 1k
vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100

* phase and switch gates held at dc in phase 2
vph1 ph1 0 0
vph1b ph1b 0 {vdd}
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
rp1 ph1 p1 1k
rp1d ph1 p1d 1k
rsin ph1 s_in 1k
rp1b ph1b p1b 1k
rp1db ph1b p1db 1k
rsinb ph1b s_inb 1k
rp2 ph2 p2 1k
rp2d ph2 p2d 1k
rsd1 ph2 s_d1 1k
rp2b ph2b p2b 1k
rp2db ph2b p2db 1k
rsd1b ph2b s_d1b 1k

* normal mode, v = +1, no reset
rsa1 0 s_a1 1k
rsa0 0 s_a0 1k
rsb1 0 s_b1 1k
rsb0 0 s_b0 1k
rsd0 0 s_d0 1k
rrst 0 rst 1k
rsa1b vdd s_a1b 1k
rsa0b vdd s_a0b 1k
rsb1b vdd s_b1b 1k
rsb0b vdd s_b0b 1k
rsd0b vdd s_d0b 1k
rrstb vdd rstb 1k

* both loops broken at their Ci output plates; in phase 2 stage 2 does not sample y1,
* so the two loops are independent
* voltage and current injection, combined as ota1_loop combines them
.param vinj=1 iinj=0
vt1p fb1p y1p dc 0 ac {vinj}
vt1n fb1n y1n dc 0 ac {vinj} 180
it1p 0 fb1p dc 0 ac {iinj}
it1n 0 fb1n dc 0 ac {iinj} 180
vt2p fb2p y2p dc 0 ac {vinj}
vt2n fb2n y2n dc 0 ac {vinj} 180
it2p 0 fb2p dc 0 ac {iinj}
it2n 0 fb2n dc 0 ac {iinj} 180

xbias en ib1 ib2 vdd 0 bias
xint1 inp inn refp refn refn y1p y1n fb1p fb1n vg1p vg1n cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib1 en vdd 0 integrator1
xint2 y1p y1n refp refn refn y2p y2n fb2p fb2n vg2p vg2n
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib2 en vdd 0 integrator2
xcmp y2p y2n p1 en vq vqb vdd 0 comparator

* wire loads as in the modulator, outside integrator1
cw_vg2p vg2p 0 15f
cw_vg2n vg2n 0 15f
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
cw_y2p y2p 0 40f
cw_y2n y2n 0 40f

* bench-only dc paths and differential servos as in ota1_loop, open above 100 Hz
gsv1 0 sv1 cur='1e-5*v(y1p,y1n) - 1e-7*v(sv1)'
csv1 sv1 0 1
gdc1p 0 dc1p cur='5e-8*(v(refn) + max(-0.05, min(0.05, v(sv1)/2)) - v(dc1p))'
gdc1n 0 dc1n cur='5e-8*(v(refn) - max(-0.05, min(0.05, v(sv1)/2)) - v(dc1n))'
ldc1p vg1p dc1p 10meg
ldc1n vg1n dc1n 10meg
gsv2 0 sv2 cur='1e-5*v(y2p,y2n) - 1e-7*v(sv2)'
csv2 sv2 0 1
gdc2p 0 dc2p cur='5e-8*(v(refn) + max(-0.05, min(0.05, v(sv2)/2)) - v(dc2p))'
gdc2n 0 dc2n cur='5e-8*(v(refn) - max(-0.05, min(0.05, v(sv2)/2)) - v(dc2n))'
ldc2p vg2p dc2p 10meg
ldc2n vg2n dc2n 10meg
ecm1 cm1 0 vol='v(xint1.cmref) + (v(y1p) + v(y1n) - v(refp) - v(refn))/2'
rcm1 cm1 cmfb1 1g
ecm2 cm2 0 vol='v(xint2.cmref) + (v(y2p) + v(y2n) - v(refp) - v(refn))/2'
rcm2 cm2 xint2.cmfb 1g
.option bypass=0

.control
set num_threads=1
op
let cm_y1 = (v(y1p) + v(y1n))/2
let cm_y2 = (v(y2p) + v(y2n))/2
let diff1_mv = (v(y1p) - v(y1n))*1e3
let diff2_mv = (v(y2p) - v(y2n))*1e3
let servo1_mv = (v(vg1p) - v(vg1n))*1e3
let servo2_mv = (v(vg2p) - v(vg2n))*1e3
echo "cm_y1_v = $&cm_y1"
echo "cm_y2_v = $&cm_y2"
echo "ota1_vout_diff_mv = $&diff1_mv"
echo "ota2_vout_diff_mv = $&diff2_mv"
echo "ota1_servo_mv = $&servo1_mv"
echo "ota2_servo_mv = $&servo2_mv"

* loop gain, amplifier gain and feedback factor of each stage
ac dec 20 100 1g
let tv1 = -(v(y1p) - v(y1n))/(v(fb1p) - v(fb1n))
let tv2 = -(v(y2p) - v(y2n))/(v(fb2p) - v(fb2n))
let a1m = mag((v(y1p) - v(y1n))/(v(vg1p) - v(vg1n)))
let a2m = mag((v(y2p) - v(y2n))/(v(vg2p) - v(vg2n)))
set vplot = $curplot
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 100 1g
let d1 = i(vt1p) - i(vt1n)
let d2 = i(vt2p) - i(vt2n)
let ti1 = d1/(2 - d1)
let ti2 = d2/(2 - d2)
let tv1 = {$vplot}.tv1
let tv2 = {$vplot}.tv2
let t1m = mag((tv1*ti1 - 1)/(tv1 + ti1 + 2))
let t2m = mag((tv2*ti2 - 1)/(tv2 + ti2 + 2))
let a1m = {$vplot}.a1m
let a2m = {$vplot}.a2m
meas ac gain1 find a1m at=1e3
meas ac loop1 find t1m at=1e3
meas ac loop1_1m find t1m at=1e6
meas ac gain2 find a2m at=1e3
meas ac loop2 find t2m at=1e3
meas ac loop2_1m find t2m at=1e6
echo "gain1 = $&gain1"
echo "loop1 = $&loop1"
echo "loop1_1mhz = $&loop1_1m"
echo "gain2 = $&gain2"
echo "loop2 = $&loop2"
echo "loop2_1mhz = $&loop2_1m"

* ota1's noise with both loops closed, at the stage 1 output
alterparam iinj = 0
reset
noise v(y1p,y1n) vt1p dec 10 100 100meg
setplot previous
wrdata model_noise.txt onoise_spectrum
.endc
.end
