modulator dc conversion on transistors
.include modulator_sources.inc
.include ../netlist/modulator.spice

* differential input, 0.9 V common mode, 0.4 V a side at full scale
vinp inp_src 0 {0.9+0.4*vin}
rinp inp_src inp 100
vinn inn_src 0 {0.9-0.4*vin}
rinn inn_src inn 100

* normal mode: test inputs held low by the tester
rtest test 0 1k
rda da 0 1k
rdb db 0 1k

* test logic unpowered
vtestpwr test_pwr 0 0
rrstn rst_n 0 1k

xmod vdd 0 inp inn refp refn clk en test da db dout clk_dig
+ test_pwr rst_n vdd_test test_rst_n modulator

* en at 1 us, 6 wake-up cycles (the first valid bit follows the sixth clock edge at every
* corner), 16 settling cycles, 128 averaged
.csparam tstop={ten+151*tclk}
.csparam mean_from={ten+23*tclk}
.csparam mean_to={ten+151*tclk}
* reltol 2e-3 and the default chgtol: 41% fewer time points over the 18 DC runs than
* the sign-off options, and no transistor mean moved by more than 0.29% FS (README, CPU time)
.option reltol=2e-3 chgtol=1e-14
.control
set num_threads=1
save v(clk) v(dout) v(xmod.y1p) v(xmod.y1n) v(xmod.vg1p) v(xmod.vg1n) v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
wrdata dout.txt v(clk) v(dout)
wrdata phases.txt v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
wrdata summing.txt v(xmod.p2) v(xmod.vg1p) v(xmod.vg1n)

* first-integrator output over the averaged cycles, an analog figure beside the bit count
let y1_diff = v(xmod.y1p) - v(xmod.y1n)
meas tran y1_mean avg y1_diff from=$&mean_from to=$&mean_to
let y1_mean_mv = y1_mean*1e3
echo "y1_mean_mv = $&y1_mean_mv"
rusage all
.endc
.end
