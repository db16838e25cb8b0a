test logic rail droop under the clock edges of the 1024-bit register
* build/testpwr/register.spice comes from scripts/register_flops.py
.include ../build/testpwr/register.spice

.param tclk=976.5625n
.param tclock=1u

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vtp tp_src 0 pwl(0 0 0.2u 0 {0.2u+2n} {vdd})
rtp tp_src test_pwr 1k
vrst rst_src 0 {vdd}
rrst rst_src rst_n 1k

xpwr test_pwr rst_n vdd_test test_ok rst_n_test vdd 0 testpwr
cok test_ok 0 100f
crst rst_n_test 0 20f

* clk_dig as clkgen gives it, started once the rail is up
vclk clk_src 0 pulse(0 {vdd} {tclock} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk_dig 200
xreg clk_dig vdd_test 0 register

.csparam half={vdd/2}
.csparam t_from={tclock-10n}
.csparam t_to={tclock+3*tclk-10n}
.csparam t_q0={tclock-20n}
.csparam t_q1={tclock+tclk/2}
.csparam t_q2={tclock+1.5*tclk}
.csparam t_q3={tclock+2.5*tclk}
.csparam t_edge_to={tclock+50n}
.csparam t_quiet={tclock-110n}
.control
set num_threads=1
save v(vdd) v(vdd_test) v(test_ok) i(vsup) v(xreg.q0) v(xreg.q511) v(xreg.q1023)

* keep the step limit: without it a 32-flop run took 267 s of cpu instead of 17 s
tran 0.1n $&t_to 0 5n

* every sampled flip-flop must toggle on each of the three rising edges
let toggles = 0
foreach node xreg.q0 xreg.q511 xreg.q1023
  unlet qs0 qs1 qs2 qs3
  meas tran qs0 find v($node) at=$&t_q0
  meas tran qs1 find v($node) at=$&t_q1
  meas tran qs2 find v($node) at=$&t_q2
  meas tran qs3 find v($node) at=$&t_q3
  let toggles = toggles + (abs(qs1 - qs0) gt $&half) + (abs(qs2 - qs1) gt $&half) + (abs(qs3 - qs2) gt $&half)
end
meas tran ok_at_clock find v(test_ok) at=$&t_from

let drop = v(vdd) - v(vdd_test)
meas tran drop_max max drop from=$&t_from to=$&t_to
meas tran vdda find v(vdd) at=$&t_from
meas tran i_cycles avg i(vsup) from=$&t_from to=$&t_to
meas tran q_edge integ i(vsup) from=$&t_from to=$&t_edge_to
meas tran i_quiet avg i(vsup) from=$&t_quiet to=$&t_from

echo "toggles_seen = $&toggles"
if toggles eq 9 and ok_at_clock > $&half
  let droop_pct = 100*drop_max/vdda
  let droop_mv = 1000*drop_max
  let register_ua = -1e6*i_cycles
  let edge_pc = -1e12*(q_edge - i_quiet*60e-9)
  echo "droop_pct = $&droop_pct"
  echo "droop_mv = $&droop_mv"
  echo "register_ua = $&register_ua"
  echo "edge_pc = $&edge_pc"
else
  echo "testpwr_droop: test_ok was low at the first clock edge, or a sampled flip-flop missed a toggle"
end
rusage
.endc
.end
