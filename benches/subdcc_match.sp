first integrator sub-DCC A against sub-DCC B, charge for one reference step
.include ../netlist/integrator1.spice

.param tclk=976.5625n

* supply and references
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50
vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100

* summing nodes held at the virtual ground, with charge meters
* the meters integrate the holding sources' currents with the simulator's own integration
* formula, so that their charge agrees with the capacitors' charge at every time step
vsump vgp 0 0.5
vsumn vgn 0 0.5
fmeterp meterp 0 vsump 1
fmetern metern 0 vsumn 1
cmeterp meterp 0 1p
cmetern metern 0 1p
rmeterp meterp 0 1t
rmetern metern 0 1t

* phases with 8 ns gaps, delayed phases falling 4 ns late
vp1 p1_src 0 pulse(0 {vdd} 9n 1n 1n {tclk/2-10n} {tclk})
vp1b p1b_src 0 pulse({vdd} 0 9n 1n 1n {tclk/2-10n} {tclk})
vp1d p1d_src 0 pulse(0 {vdd} 9n 1n 1n {tclk/2-6n} {tclk})
vp2 p2_src 0 pulse(0 {vdd} {tclk/2+9n} 1n 1n {tclk/2-10n} {tclk})
vp2b p2b_src 0 pulse({vdd} 0 {tclk/2+9n} 1n 1n {tclk/2-10n} {tclk})
vp2d p2d_src 0 pulse(0 {vdd} {tclk/2+9n} 1n 1n {tclk/2-6n} {tclk})

* stimulus bits, changed in phase 2: da high in cycle 5 only, db in cycle 7 only, after
* four cycles in which the amplifier's common-mode loop settles from the operating point
.param cycle_a=5
.param cycle_b=7
vda da 0 pwl(0 0 {(cycle_a-0.4)*tclk} 0 {(cycle_a-0.4)*tclk+1n} 1 {(cycle_a+0.6)*tclk} 1 {(cycle_a+0.6)*tclk+1n} 0)
vdb db 0 pwl(0 0 {(cycle_b-0.4)*tclk} 0 {(cycle_b-0.4)*tclk+1n} 1 {(cycle_b+0.6)*tclk} 1 {(cycle_b+0.6)*tclk+1n} 0)

* switch drive as swdrv gives it in test mode with v low
bsa1 s_a1_src 0 v=v(p1d_src)*v(da)
bsa0 s_a0_src 0 v=v(p1d_src)*(1-v(da))
bsb1 s_b1_src 0 v=v(p1d_src)*v(db)
bsb0 s_b0_src 0 v=v(p1d_src)*(1-v(db))
bsa1b s_a1b_src 0 v={vdd}-v(s_a1_src)
bsa0b s_a0b_src 0 v={vdd}-v(s_a0_src)
bsb1b s_b1b_src 0 v={vdd}-v(s_b1_src)
bsb0b s_b0b_src 0 v={vdd}-v(s_b0_src)
bsd0b s_d0b_src 0 v={vdd}-v(p2d_src)
vhigh high_src 0 {vdd}

rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k
rsa1 s_a1_src s_a1 1k
rsa1b s_a1b_src s_a1b 1k
rsa0 s_a0_src s_a0 1k
rsa0b s_a0b_src s_a0b 1k
rsb1 s_b1_src s_b1 1k
rsb1b s_b1b_src s_b1b 1k
rsb0 s_b0_src s_b0 1k
rsb0b s_b0b_src s_b0b 1k
rsd1 0 s_d1 1k
rsd1b high_src s_d1b 1k
rsd0 p2d_src s_d0 1k
rsd0b s_d0b_src s_d0b 1k
rsin 0 s_in 1k
rsinb high_src s_inb 1k
rrst 0 rst 1k
rrstb high_src rstb 1k
ren high_src en 1k

* amplifier on, since its power-down switches tie the common-mode loop to the summing
* nodes; a resistor sets about the bias cell's 4.5 uA with no start-up to wait for
rib vdd ib 230k

* Ci held at a fixed voltage on both plates, so that the open-loop outputs move no charge
* into the meters
vfb fb 0 0.9
xint1 inp inn refp refn refn y1p y1n fb fb vgp vgn cmfb1 cmfb1 p1 p1b p2 p2b
+ s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib en vdd 0 integrator1

.csparam period={tclk}
.csparam first={cycle_a-2}
.csparam tstop={(cycle_b+1.75)*tclk+20n}
.control
set num_threads=1
save v(meterp) v(metern) v(refp) v(refn)
tran 1n $&tstop

* meter readings mid phase 2, cycles 3 to 8
* read in phase 2, where every plate sits as in any other cycle, so that the bottom plates'
* coupling to the summing nodes cancels within the cycle; a reading that meas cannot take
* stays at 1e30
let reading_p = vector(6)
let reading_n = vector(6)
let missing = 0
let k = 0
while k < 6
  let t_read = (k + $&first + 0.75)*$&period
  let meter_p = 1e30
  let meter_n = 1e30
  meas tran meter_p find v(meterp) at=$&t_read
  meas tran meter_n find v(metern) at=$&t_read
  if meter_p > 1e29 or meter_n > 1e29
    let missing = missing + 1
  end
  let reading_p[k] = meter_p
  let reading_n[k] = meter_n
  let k = k + 1
end
let vref_wave = v(refp) - v(refn)
let vref = 1e30
meas tran vref find vref_wave at=$&t_read
if vref > 1e29
  let missing = missing + 1
end

* charge per cycle, cycles 4 to 8: idle, A, idle, B, idle
let q_p = (reading_p[1,5] - reading_p[0,4])*1e-12
let q_n = (reading_n[1,5] - reading_n[0,4])*1e-12

* each step less the mean of the idle cycles around it
* the n side takes refn for a high bit, so its charge has the opposite sign
let subdcc_ap_ff = 1e15*(q_p[1] - (q_p[0] + q_p[2])/2)/vref
let subdcc_bp_ff = 1e15*(q_p[3] - (q_p[2] + q_p[4])/2)/vref
let subdcc_an_ff = -1e15*(q_n[1] - (q_n[0] + q_n[2])/2)/vref
let subdcc_bn_ff = -1e15*(q_n[3] - (q_n[2] + q_n[4])/2)/vref
let subdcc_a_ff = (subdcc_ap_ff + subdcc_an_ff)/2
let subdcc_b_ff = (subdcc_bp_ff + subdcc_bn_ff)/2
let subdcc_mismatch_p_pct = 200*(subdcc_ap_ff - subdcc_bp_ff)/(subdcc_ap_ff + subdcc_bp_ff)
let subdcc_mismatch_n_pct = 200*(subdcc_an_ff - subdcc_bn_ff)/(subdcc_an_ff + subdcc_bn_ff)
let subdcc_mismatch_pct = 200*(subdcc_a_ff - subdcc_b_ff)/(subdcc_a_ff + subdcc_b_ff)

* idle cycles against each other
let idle_p = q_p[4] - q_p[0]
let idle_n = q_n[4] - q_n[0]
let idle_drift_ff = 1e15*(abs(idle_p) + abs(idle_n))/vref

* idle cycles 5 fF apart, 1% of a half, mean the background is not periodic
if missing > 0
  echo "subdcc_match: $&missing meter readings missing"
else
  if idle_drift_ff > 5
    echo "subdcc_match: idle cycles differ by $&idle_drift_ff fF"
  else
    echo "idle_drift_ff = $&idle_drift_ff"
    echo "subdcc_ap_ff = $&subdcc_ap_ff"
    echo "subdcc_bp_ff = $&subdcc_bp_ff"
    echo "subdcc_an_ff = $&subdcc_an_ff"
    echo "subdcc_bn_ff = $&subdcc_bn_ff"
    echo "subdcc_a_ff = $&subdcc_a_ff"
    echo "subdcc_b_ff = $&subdcc_b_ff"
    echo "subdcc_mismatch_p_pct = $&subdcc_mismatch_p_pct"
    echo "subdcc_mismatch_n_pct = $&subdcc_mismatch_n_pct"
    echo "subdcc_mismatch_pct = $&subdcc_mismatch_pct"
  end
end
.endc
.end
