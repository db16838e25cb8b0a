modulator dc conversion in D3T mode with the stimulus logic in Icarus
.include modulator_sources.inc
.include ../netlist/modulator.spice

* analog input idle at the common mode
vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100

* test rail raised while the bench clock is high, so that clk_dig, which starts with
* test_ok, makes no edge before the logic's reset
vtestpwr testpwr_src 0 pwl(0 0 {tclk/4+10n} 0 {tclk/4+12n} {vdd})
rtestpwr testpwr_src test_pwr 1k

xmod vdd 0 inp inn refp refn clk en test da db dout clk_dig
+ test_pwr rst_n vdd_test test_rst_n modulator

* logic controls: reset from 560 to 700 ns, run mode, tap 15
* reset as a pulse after test_ok, which reaches the logic through the modulator's AND:
* d_cosim sets its inputs at time zero without an event, so a reset held low from the
* start never reached the mode flops, and their unknown state rotated the register once
* on the first clock edge
vrst rstn_src 0 pwl(0 {vdd} 560n {vdd} 562n 0 700n 0 702n {vdd})
rrstn rstn_src rst_n 1k
vtesten testen_src 0 {vdd}
vlow low_src 0 0
vtap tap_src 0 {vdd}

abridge_in [clk_dig test_rst_n low_src low_src testen_src tap_src tap_src tap_src tap_src]
+ [clk_d rstn_d shift_d sdi_d testen_d tap3_d tap2_d tap1_d tap0_d] to_logic
* one threshold: between two, the bridge passes an unknown state, and Icarus takes both
* 0 to x and x to 1 as rising edges, which stepped the register twice a cycle
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

astimulus [clk_d rstn_d shift_d sdi_d testen_d tap3_d tap2_d tap1_d tap0_d]
+ [test_d da_d db_d sdo_d] stimulus_logic
.model stimulus_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/d3t/d3t_dc.vvp"]

* logic outputs as cell drivers: 1 ns edges behind 1 kohm
abridge_out [test_d da_d db_d sdo_d] [test_drv da_drv db_drv sdo_drv] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
rtestdrv test_drv test 1k
rdadrv da_drv da 1k
rdbdrv db_drv db 1k
csdo sdo_drv 0 10f

.csparam tstop={ten+157*tclk}
* the tolerances of benches/modulator_dc.sp, where they cut the time points by 41%; here
* the time points were not counted, and the error moved from 0.096 to 0.144% FS (README, CPU time)
.option reltol=2e-3 chgtol=1e-14
.control
set num_threads=1
save v(clk) v(dout) v(da) v(db) v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
* the xspice bridges would otherwise drop trtol to 1 for the whole circuit
set xtrtol=7
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
wrdata d3t.txt v(clk) v(dout) v(da) v(db)
wrdata phases.txt v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
.endc
.end
