modulator sine conversion on transistors
.include modulator_sources.inc
.include ../netlist/modulator.spice

* amp (FS), periods (sine periods in the record), phase (rad at the start of the record),
* skip (cycles from the enable to the record) and record (cycles) come from the command
* that writes this deck, which adds them as .param lines
.param fsig={periods/(record*tclk)}
.param trec={tclk/4 + (ceil((ten - tclk/4)/tclk) + skip)*tclk}
.param phase_deg={(phase - 6.283185307179586*fsig*trec)*57.29577951308232}

* differential sine, 0.9 V common mode, 0.4 V a side at full scale
vinp inp_src 0 sin(0.9 {0.4*amp} {fsig} 0 0 {phase_deg})
rinp inp_src inp 100
vinn inn_src 0 sin(0.9 {-0.4*amp} {fsig} 0 0 {phase_deg})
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

.csparam tstop={ten+(skip+record+1)*tclk}
.csparam sine_hz={fsig}
.csparam sine_amplitude_fs={amp}
.csparam sine_phase_rad={phase}
.csparam record_start_s={trec}
.control
set num_threads=1
save v(clk) v(dout) v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
wrdata dout.txt v(clk) v(dout)
wrdata phases.txt v(en) v(xmod.rst) v(xmod.p1) v(xmod.p2) v(xmod.p1d) v(xmod.p2d)
echo "sine_hz = $&sine_hz"
echo "sine_amplitude_fs = $&sine_amplitude_fs"
echo "sine_phase_rad = $&sine_phase_rad"
echo "record_start_s = $&record_start_s"
rusage all
.endc
.end
