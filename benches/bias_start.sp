Bias start-up from a supply ramp with en high

* supply ramp, en follows it through the source resistor
vsup vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
ren vdd en 1k

x1 en ib1 ib2 vdd 0 bias

* stand-ins for the ib input diodes of ota1 (ib1) and ota2 (ib2)
xload1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xload2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* bias current as v(nres) over R1 at tt (W 1.41, L 113). R1 moves by up to 17% over
* the corners, which matters to the level test but not to the 2% window
.csparam ramp_end={ramp_us*1u}
.csparam tstop={ramp_us*1u + 40u}
.csparam rnom=26.3k
.csparam ihalf=2.25u

.control
set num_threads=1
save v(x1.nres)
tran 10n $&tstop 0 20n

* the final value is taken 40 us after the ramp, so a figure of up to 20 us is
* held against the current at least 20 us later
let ibias = v(x1.nres)/rnom
let last = length(ibias) - 1
let ifinal = ibias[last]
let ifinal_ua = ifinal*1e6
echo "ifinal_ua = $&ifinal_ua"

* under half the 4.5 uA design current the core has fallen back to zero, so no figure
if ifinal < ihalf
  echo "bias_start: final current $&ifinal_ua uA is under half the design current, no start_us"
else
  let outside = (abs(ibias - ifinal) gt 0.02*ifinal) and (time ge ramp_end)
  let index = vector(length(time))
  let lastout = vecmax(outside*index)
  let start_us = 0
  if outside[lastout] > 0
    let start_us = (time[lastout + 1] - ramp_end)*1e6
  end
  echo "start_us = $&start_us"
end
.endc

.end
