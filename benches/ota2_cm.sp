ota2 common-mode loop with cmfb2, broken at cmfb, refresh capacitors in parallel (phase 1)
.param vinj=0 iinj=0

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50
ven en_src 0 {vdd}
ren en_src en 1k

* stage 1 outputs, through 1 kohm
vy1p y1p_src 0 0.9
ry1p y1p_src y1p 1k
vy1n y1n_src 0 0.9
ry1n y1n_src y1n 1k

* phase 1 held at dc, no reset
vhi hi 0 {vdd}
rp1 hi p1 1k
rp1b 0 p1b 1k
rp2 0 p2 1k
rp2b hi p2b 1k
rrst 0 rst 1k
rrstb hi rstb 1k

* probe between the cmfb output and the ota cmfb input
vt cmfb_ota cmfb_sc dc 0 ac {vinj}
it 0 cmfb_ota dc 0 ac {iinj}

xbias en ib1 ib2 vdd 0 bias
xota vg2n vg2p y2p y2n cmfb_ota cmref ib2 en vdd 0 ota2
xcmfb y2p y2n cmfb_sc cmref refp refn p1 p1b p2 p2b vdd 0 cmfb2
xcmp y2p y2n p1 en vq vqb vdd 0 comparator

* ib1 load, standing for the ota1 bias diode
xib1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1

* integrator2 in phase 1, written out here with its switch cells because the
* integrator netlist gives no access to cmfb. Cs2 samples the stage 1 output,
* the Cd2 halves sit on the references, both top plates are at vcmi, and Ci2
* closes the loop.
xcs2p ts2p bs2p sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xcs2n ts2n bs2n sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xsi2p y1p bs2p p1 p1b vdd 0 sw_tg
xsi2n y1n bs2n p1 p1b vdd 0 sw_tg
xsc2p ts2p refn p1 0 sw_n
xsc2n ts2n refn p1 0 sw_n
xss2p ts2p vg2p p2 0 sw_n
xss2n ts2n vg2n p2 0 sw_n
xcdhp tdp bdhp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcdlp tdp bdlp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcdhn tdn bdhn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcdln tdn bdln sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xhpp refp bdhp p1b vdd sw_p
xlnp refn bdlp p1 0 sw_n
xhpn refp bdhn p1b vdd sw_p
xlnn refn bdln p1 0 sw_n
xdcp tdp refn p1 0 sw_n
xdcn tdn refn p1 0 sw_n
xdsp tdp vg2p p2 0 sw_n
xdsn tdn vg2n p2 0 sw_n
xci2p vg2p y2p sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xci2n vg2n y2n sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xrs2p vg2p refn rst 0 sw_n
xrs2n vg2n refn rst 0 sw_n
xro2 y2p y2n rst rstb vdd 0 sw_tg

* wire loads as in the modulator
cw_vg2p vg2p 0 15f
cw_vg2n vg2n 0 15f
cw_y2p y2p 0 40f
cw_y2n y2n 0 40f

* bench-only dc paths, open above 100 Hz: the summing nodes to vcmi through
* 10 MH, and a dc servo holding the floating cmfb node where the
* switched-capacitor cmfb settles
ldc2p vg2p refn 10meg
ldc2n vg2n refn 10meg
ecm cm 0 vol='v(cmref) + (v(y2p) + v(y2n) - v(refp) - v(refn))/2'
rcm cm cmfb_sc 1g

* the sign-off's bypass=1 lets the operating point settle on a point that breaks
* the current law in the bias cell at ss_cold and with fast devices on high passives
* (doc/crossings.rst); every small-signal bench solves its operating point without it
.option bypass=0

.control
set num_threads=1
save y2p y2n cmfb_ota cmfb_sc vt#branch

* voltage injection
alterparam vinj = 1
alterparam iinj = 0
reset
ac dec 20 10 1g
let tv = -v(cmfb_sc)/v(cmfb_ota)
set vplot = $curplot

* current injection
alterparam vinj = 0
alterparam iinj = 1
reset
ac dec 20 10 1g
let ti = i(vt)/(1 - i(vt))
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = cph(t)*180/pi

* crossover, phase referred to 1 kHz where the loop is well inside its band
let fu = -1
meas ac fu when tdb=0 fall=1
if fu > 0
  meas ac ph1k find tph at=1e3
  meas ac phu find tph at=fu
  let pm_deg = 180 + phu - 360*floor((ph1k + 180)/360)
  let ugf_mhz = fu/1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
else
  echo "common-mode loop gain never falls through 0 dB"
end
.endc
.end
