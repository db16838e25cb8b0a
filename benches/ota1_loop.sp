ota1 gain and loop gain in integrator1, broken at the Ci1 output plates in both phases
.include ../netlist/integrator1.spice
.include ../netlist/integrator2.spice

.param ph2=1 vinj=0 iinj=0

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

* phase and switch gates held at dc, ph2 = 1 for phase 2 and 0 for phase 1
vph1 ph1 0 {(1-ph2)*vdd}
vph1b ph1b 0 {ph2*vdd}
vph2 ph2 0 {ph2*vdd}
vph2b ph2b 0 {(1-ph2)*vdd}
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

* probes between the stage 1 outputs and the Ci1 plates
vtp fb1p y1p dc 0 ac {vinj}
vtn fb1n y1n dc 0 ac {vinj} 180
itp 0 fb1p dc 0 ac {iinj}
itn 0 fb1n dc 0 ac {iinj} 180

xbias en ib1 ib2 vdd 0 bias
xint1 inp inn refp refn refn y1p y1n fb1p fb1n vg1p vg1n cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib1 en vdd 0 integrator1
xint2 y1p y1n refp refn refn y2p y2n y2p y2n vg2p vg2n
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib2 en vdd 0 integrator2
xcmp y2p y2n p1 en vq vqb vdd 0 comparator

* wire loads as in the modulator, outside integrator1
cw_vg2p vg2p 0 15f
cw_vg2n vg2n 0 15f
cw_y1p y1p 0 40f
cw_y1n y1n 0 40f
cw_y2p y2p 0 40f
cw_y2n y2n 0 40f

* bench-only dc paths, open above 100 Hz. The summing nodes go to vcmi through
* 10 MH, because a resistor of a gigohm lets gate and junction leakage move them.
* A dc servo holds each floating cmfb node where the switched-capacitor cmfb
* settles. It reaches the cmref nets and integrator2's cmfb net inside the
* integrators by their flattened names, so it must follow any rename there.
* A differential servo closes each stage's dc loop, so that an input offset cannot
* rail its outputs. It integrates the output difference into 1 F with a 0.1 uS
* leak, a dc gain of 100 that crosses over near 4 mHz, and moves the far ends of the
* inductors apart about vcmi by at most 100 mV. A larger offset rails the outputs,
* and the bench then prints no figure. The 20 Mohm in series with each inductor
* damps its resonance with the summing node's Miller capacitance, below 1 Hz.
* Both are g sources, which make no noise.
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

* the sign-off's bypass=1 lets the operating point settle on a point that breaks
* the current law in the bias cell at ss_cold and with fast devices on high passives
* (doc/crossings.rst); every small-signal bench solves its operating point without it
.option bypass=0

.control
set num_threads=1
save y1p y1n fb1p fb1n vg1p vg1n vtp#branch vtn#branch y2p y2n vg2p vg2n
set ok = 1

foreach cfg 2 1
  if $cfg = 2
    alterparam ph2 = 1
  else
    alterparam ph2 = 0
  end
  alterparam vinj = 1
  alterparam iinj = 0
  reset

  * operating point. Both common-mode servos must hold their outputs near 0.9 V; a
  * servo on a net name that the integrator no longer has floats, and the loop then
  * opens on a wrong bias point. An output difference that the differential servos
  * leave means an offset beyond their reach, and a gain read there belongs to a
  * railed stage.
  op
  let cm_y1 = (v(y1p) + v(y1n))/2
  let cm_y2 = (v(y2p) + v(y2n))/2
  let diff1_mv = (v(y1p) - v(y1n))*1e3
  let diff2_mv = (v(y2p) - v(y2n))*1e3
  let servo1_mv = (v(vg1p) - v(vg1n))*1e3
  let servo2_mv = (v(vg2p) - v(vg2n))*1e3
  if $cfg = 2
    echo "out_cm_v = $&cm_y1"
  end
  echo "ota1_vout_diff_p{$cfg}_mv = $&diff1_mv"
  echo "ota2_vout_diff_p{$cfg}_mv = $&diff2_mv"
  echo "ota1_servo_p{$cfg}_mv = $&servo1_mv"
  echo "ota2_servo_p{$cfg}_mv = $&servo2_mv"
  if cm_y1 < 0.8 or cm_y1 > 1.0 or cm_y2 < 0.8 or cm_y2 > 1.0
    echo "output common modes $&cm_y1 V and $&cm_y2 V are off 0.9 V in phase $cfg: a dc servo is not on its net"
    set ok = 0
  end
  set held = 0
  if abs(diff1_mv) <= 5 and abs(diff2_mv) <= 5
    set held = 1
  end
  if $held = 0
    echo "output differences $&diff1_mv mV and $&diff2_mv mV are more than 5 mV from zero in phase $cfg: an offset rails a stage"
    set ok = 0
  end

  if $ok = 1
    * voltage injection
    ac dec 20 10 1g
    let tv = -(v(y1p) - v(y1n))/(v(fb1p) - v(fb1n))
    let adb = db((v(y1p) - v(y1n))/(v(vg1p) - v(vg1n)))
    set vplot = $curplot

    * current injection
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 20 10 1g
    let idiff = i(vtp) - i(vtn)
    let ti = idiff/(2 - idiff)
    let tv = {$vplot}.tv
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(t)
    let tph = cph(t)*180/pi

    * low-frequency gain, crossover and phase referred to 1 kHz. beta x gbw is
    * read at 1 MHz, where the loop gain falls at 20 dB per decade. The gain row
    * takes the amplifier's own gain, output over summing nodes, because a drawn
    * integrator couples each summing node to its output directly, and that path
    * stays closed around the break and pulls the loop-gain reading down.
    let adb = {$vplot}.adb
    let gain = -1
    let loop = -1
    let fu = -1
    let t1m = -100
    meas ac gain max adb from=100 to=2e3
    meas ac loop max tdb from=100 to=2e3
    meas ac fu when tdb=0 fall=1
    meas ac t1m find tdb at=1e6
    if fu > 0
      meas ac ph1k find tph at=1e3
      meas ac phu find tph at=fu
      let pm = 180 + phu - 360*floor((ph1k + 180)/360)
      let fu_mhz = fu/1e6
      let bgbw_mhz = 10^(t1m/20)
      echo "dc_gain_p{$cfg}_db = $&gain"
      echo "loop_gain_p{$cfg}_db = $&loop"
      echo "pm_p{$cfg}_deg = $&pm"
      echo "ugf_p{$cfg}_mhz = $&fu_mhz"
      echo "beta_gbw_p{$cfg}_mhz = $&bgbw_mhz"
      set gain_p{$cfg} = "$&gain"
      set pm_p{$cfg} = "$&pm"
    else
      echo "loop gain of phase $cfg never falls through 0 dB"
      set ok = 0
    end
  end
end

* the lower figure of the two phases
if $ok = 1
  let gain_p1 = $gain_p1
  let gain_p2 = $gain_p2
  let pm_p1 = $pm_p1
  let pm_p2 = $pm_p2
  let dc_gain_db = gain_p1
  if gain_p2 < gain_p1
    let dc_gain_db = gain_p2
  end
  let pm_deg = pm_p1
  if pm_p2 < pm_p1
    let pm_deg = pm_p2
  end
  echo "dc_gain_db = $&dc_gain_db"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
