test logic rail power-up and power-down with rst_n high and the phases running

.param tclk=976.5625n
.param ton={2*tclk+40n}
.param toff={4*tclk+40n}

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vtp tp_src 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {toff} {vdd} {toff+2n} 0)
rtp tp_src test_pwr 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k

* phases as in a running conversion, v held at 1
vp1 p1_src 0 pulse(0 {vdd} 10n 1n 1n {tclk/2-22n} {tclk})
rp1 p1_src p1d 100
vp2 p2_src 0 pulse(0 {vdd} {tclk/2+5n} 1n 1n {tclk/2-17n} {tclk})
rp2 p2_src p2d 100
vv v_src 0 {vdd}
rv v_src v 1k
vvb vb_src 0 0
rvb vb_src vb 1k

* ammeters on the two cells
vmpwr vdd vdd_pwr 0
vmdrv vdd vdd_drv 0

xpwr test_pwr rst_n vdd_test test_ok rst_n_test vdd_pwr 0 testpwr
xdrv p1d p2d v vb da db test s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b dout test_ok vdd_drv 0 swdrv
cok test_ok 0 50f
crst rst_n_test 0 20f
cdout dout 0 1p

* unpowered logic: test follows the rail as a flip-flop that powers up high would,
* da and db sit at the switching point of their own kit inverters
xtest 0 0 0 vdd_test vdd_test test sky130_fd_sc_hd__inv_1
xda da 0 0 vdd_test vdd_test da sky130_fd_sc_hd__inv_1
xdb db 0 0 vdd_test vdd_test db sky130_fd_sc_hd__inv_1

* both ramp windows lie in phase 1, where no phase edge moves swdrv; the reference
* windows sit at the same place one and three cycles earlier
.csparam half={vdd/2}
.csparam valid={0.9*vdd}
.csparam t_on={ton}
.csparam t_off={toff}
.csparam t_pd_from={tclk}
.csparam t_pd_to={2*tclk}
.csparam t_ref={ton-tclk}
.csparam t_end_dn={toff+400n}
.csparam t_ref_dn={toff-3*tclk+20n}
.csparam t_ref_dn_end={toff-3*tclk+400n}
.csparam tstop={6*tclk}
.csparam period={tclk}
.control
set num_threads=1
save v(vdd) v(vdd_test) v(test_ok) v(test_pwr) v(rst_n_test) v(test) v(da) v(db)
+ v(xdrv.test_g) v(xdrv.da_n) v(xdrv.db_n) v(s_a1) v(s_a0) v(s_b1) v(s_b0) i(vmpwr) i(vmdrv)
* keep the step at 0.5 ns: with 5 ns steps the detector and its latch were integrated
* through in one step at ff_hot, and test_ok rose 0.05 ns before the rail was valid
tran 0.1n $&tstop 0 0.5n

* power-down current of testpwr, rail held at vss by the bleeder
meas tran pd_avg avg i(vmpwr) from=$&t_pd_from to=$&t_pd_to

* power-up: the rail must be valid before test_ok
meas tran t_valid when v(vdd_test)=$&valid rise=1 td=$&t_on
meas tran t_ok when v(test_ok)=$&half rise=1 td=$&t_on
meas tran t_rst when v(rst_n_test)=$&half rise=1 td=$&t_on
meas tran vdda find v(vdd) at=$&t_on
meas tran rail_at_ok find v(vdd_test) at=$&t_ok
meas tran inrush max i(vmpwr) from=$&t_on to=$&t_ok

* gated inputs and stimulus lines until test_ok, and the cell current
let window_end = t_ok - 2e-9
let window_ref_end = window_end - $&period
meas tran test_max max v(xdrv.test_g) from=0 to=$&window_end
meas tran an_min min v(xdrv.da_n) from=0 to=$&window_end
meas tran bn_min min v(xdrv.db_n) from=0 to=$&window_end
let stim_a = (v(s_a1) gt v(s_a0))*v(s_a1) + (v(s_a1) le v(s_a0))*v(s_a0)
let stim_b = (v(s_b1) gt v(s_b0))*v(s_b1) + (v(s_b1) le v(s_b0))*v(s_b0)
let stim = (stim_a gt stim_b)*stim_a + (stim_a le stim_b)*stim_b
meas tran stim_max max stim from=0 to=$&window_end
meas tran test_raw max v(test) from=$&t_on to=$&window_end
meas tran da_at_ok find v(da) at=$&window_end
meas tran drv_peak max i(vmdrv) from=$&t_on to=$&window_end
meas tran drv_ramp avg i(vmdrv) from=$&t_on to=$&window_end
meas tran drv_ref avg i(vmdrv) from=$&t_ref to=$&window_ref_end

* power-down: test_ok must fall at once, and the rail discharges with the inputs gated
meas tran t_ok_off when v(test_ok)=$&half fall=1 td=$&t_off
meas tran t_tp_off when v(test_pwr)=$&half fall=1 td=$&t_off
let dn_from = t_ok_off + 20e-9
meas tran drv_dn avg i(vmdrv) from=$&dn_from to=$&t_end_dn
meas tran drv_dn_ref avg i(vmdrv) from=$&t_ref_dn to=$&t_ref_dn_end
meas tran stim_dn max stim from=$&dn_from to=$&t_end_dn
meas tran rail_end find v(vdd_test) at=$&tstop

let pd_na = 1e9*pd_avg
let t_ok_us = 1e6*(t_ok - $&t_on)
let ok_after_valid_ns = 1e9*(t_ok - t_valid)
let rail_at_ok_pct = 100*rail_at_ok/vdda
let rst_after_valid_ns = 1e9*(t_rst - t_valid)
let inrush_ma = 1e3*inrush
let test_max_mv = 1e3*test_max
let stim_max_mv = 1e3*stim_max
let gated_data_min_v = (an_min lt bn_min)*an_min + (an_min ge bn_min)*bn_min
let swdrv_peak_na = 1e9*drv_peak
let swdrv_ramp_na = 1e9*drv_ramp
let swdrv_excess_na = 1e9*(drv_ramp - drv_ref)
let ok_fall_ns = 1e9*(t_ok_off - t_tp_off)
let swdrv_down_excess_na = 1e9*(drv_dn - drv_dn_ref)
let stim_down_max_mv = 1e3*stim_dn
let rail_end_mv = 1e3*rail_end
echo "logic model: test reaches $&test_raw V, da sits at $&da_at_ok V before test_ok"
echo "pd_na = $&pd_na"
echo "t_ok_us = $&t_ok_us"
echo "ok_after_valid_ns = $&ok_after_valid_ns"
echo "rail_at_ok_pct = $&rail_at_ok_pct"
echo "rst_after_valid_ns = $&rst_after_valid_ns"
echo "inrush_ma = $&inrush_ma"
echo "test_max_mv = $&test_max_mv"
echo "stim_max_mv = $&stim_max_mv"
echo "gated_data_min_v = $&gated_data_min_v"
echo "swdrv_peak_na = $&swdrv_peak_na"
echo "swdrv_ramp_na = $&swdrv_ramp_na"
echo "swdrv_excess_na = $&swdrv_excess_na"
echo "ok_fall_ns = $&ok_fall_ns"
echo "swdrv_down_excess_na = $&swdrv_down_excess_na"
echo "stim_down_max_mv = $&stim_down_max_mv"
echo "rail_end_mv = $&rail_end_mv"
rusage
.endc
.end
