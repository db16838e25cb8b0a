modulator supply current, power-down and active
.include modulator_sources.inc
.include ../netlist/modulator.spice

* enable at 20 us, after the shared sources so that this value is the one used
.param ten=20u

vinp inp_src 0 0.9
rinp inp_src inp 100
vinn inn_src 0 0.9
rinn inn_src inn 100
rtest test 0 1k
rda da 0 1k
rdb db 0 1k

* test logic unpowered
vtestpwr test_pwr 0 0
rrstn rst_n 0 1k

xmod vdd 0 inp inn refp refn clk en test da db dout clk_dig
+ test_pwr rst_n vdd_test test_rst_n modulator

* power-down over the ten cycles before the enable, clock running;
* active over 16 cycles, 14 us after the enable
.csparam pd_from={ten-10*tclk}
.csparam pd_to={ten-0.1u}
.csparam act_from={ten+14u}
.csparam act_to={ten+14u+16*tclk}
.csparam tstop={ten+14.2u+16*tclk}
.csparam half={vdd/2}
.csparam t_enable={ten}
.control
set num_threads=1
save i(vsup) v(en) v(xmod.rst) v(xmod.p2)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
meas tran pd_avg avg i(vsup) from=$&pd_from to=$&pd_to
meas tran act_avg avg i(vsup) from=$&act_from to=$&act_to

* no figure unless the power-down window opens 5 us after start-up or later, en
* really is low, then high, over the two windows, and rst ran exactly three
* phase-2 cycles after the enable
meas tran en_pd max v(en) from=$&pd_from to=$&pd_to
meas tran en_act min v(en) from=$&act_from to=$&act_to
meas tran t_release when v(xmod.rst)=$&half fall=1 td=$&t_enable
meas tran t_third when v(xmod.p2)=$&half rise=3 td=$&t_enable
meas tran t_fourth when v(xmod.p2)=$&half rise=4 td=$&t_enable
if $&pd_from > 5e-6 and en_pd < $&half and en_act > $&half and t_third < t_release and t_release < t_fourth
  let pd_ua = -pd_avg*1e6
  let active_ua = -act_avg*1e6
  echo "pd_ua = $&pd_ua"
  echo "active_ua = $&active_ua"
else
  echo "supply: the power-down window opens before 5 us, en is not low, then high, over the windows, or the reset count is wrong"
end
.endc
.end
