ota1 common-mode loop with cmfb1, broken at cmfb, refresh capacitors in parallel (phase 1)
.include ../netlist/integrator1.spice
.param vinj=0 iinj=0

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

* ib2 load, standing for the ota2 bias diode
xib2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1

* integrator1 in normal mode, phase 1: the sub-DCCs sample the input with their top
* plates at vcmi, and Ci1 closes the loop
vlow low 0 0
xint1 inp inn refp refn refn y1p y1n y1p y1n vg1p vg1n cmfb_ota cmfb_sc p1 p1b p2 p2b
+ p1 p1b low hi low hi low hi low hi
+ low hi low hi rst rstb ib1 en vdd 0 integrator1

* stage 2 sampling capacitors on the outputs
xcs2p ts2p bs2p sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xcs2n ts2n bs2n sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xsi2p y1p bs2p p1 p1b vdd 0 sw_tg
xsi2n y1n bs2n p1 p1b vdd 0 sw_tg
xsc2p ts2p refn p1 0 sw_n
xsc2n ts2n refn p1 0 sw_n

* wire loads as in the modulator, outside integrator1
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f

* bench-only dc paths, open above 100 Hz: the summing nodes to vcmi through
* 10 MH, and a dc servo holding the floating cmfb node where the
* switched-capacitor cmfb settles
ldc1p vg1p refn 10meg
ldc1n vg1n refn 10meg
ecm cm 0 vol='v(xint1.cmref) + (v(y1p) + v(y1n) - v(refp) - v(refn))/2'
rcm cm cmfb_sc 1g

* the sign-off's bypass=1 lets the operating point settle on a point that breaks
* the current law in the bias cell at ss_cold and with fast devices on high passives
* (doc/crossings.rst); every small-signal bench solves its operating point without it
.option bypass=0

.control
set num_threads=1
save y1p y1n cmfb_ota cmfb_sc vt#branch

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
