clkgen held running for 8192 cycles after the reset sequence
.include modulator_sources.inc

xclk clk en p1 p1b p1d p1db p2 p2b p2d p2db rst rstb clk_dig test_ok vdd 0 clkgen
xdrv p1d p2d v vb da db test s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b
+ s_b0 s_b0b s_d1 s_d1b s_d0 s_d0b dout test_ok vdd 0 swdrv
xcmp cmpp cmpn p1 en v vb vdd 0 comparator

* normal mode, test logic unpowered
vtestok test_ok 0 0
rtest test 0 1k
rda da 0 1k
rdb db 0 1k

* comparator input reversing every third cycle, so the dac lines switch
vcmpp cmpp_src 0 pulse(0.85 0.95 0 20n 20n {1.5*tclk-20n} {3*tclk})
rcmpp cmpp_src cmpp 10k
vcmpn cmpn_src 0 pulse(0.95 0.85 0 20n 20n {1.5*tclk-20n} {3*tclk})
rcmpn cmpn_src cmpn 10k

* switch gates of both integrators and both cmfbs, channels on the 0.5 V reference
vref ref_src 0 0.5
rref ref_src ref 50
xp1_0 ref ref p1 0 sw_n
xp1_1 ref ref p1 0 sw_n
xp1_2 ref ref p1 0 sw_n
xp1_3 ref ref p1 0 sw_n
xp1_4 ref ref p1 0 sw_n
xp1_5 ref ref p1 0 sw_n
xp1_6 ref ref p1 0 sw_n
xp1_7 ref ref p1 0 sw_n
xp1_8 ref ref p1 0 sw_n
xp1_9 ref ref p1 0 sw_n
xp1_10 ref ref p1 0 sw_n
xp1_11 ref ref p1 0 sw_n
xp1b_0 ref ref p1b vdd sw_p
xp1b_1 ref ref p1b vdd sw_p
xp1b_2 ref ref p1b vdd sw_p
xp1b_3 ref ref p1b vdd sw_p
xp1b_4 ref ref p1b vdd sw_p
xp1b_5 ref ref p1b vdd sw_p
xp1b_6 ref ref p1b vdd sw_p
xp1b_7 ref ref p1b vdd sw_p
xp1b_8 ref ref p1b vdd sw_p
xp1b_9 ref ref p1b vdd sw_p
xp2_0 ref ref p2 0 sw_n
xp2_1 ref ref p2 0 sw_n
xp2_2 ref ref p2 0 sw_n
xp2_3 ref ref p2 0 sw_n
xp2_4 ref ref p2 0 sw_n
xp2_5 ref ref p2 0 sw_n
xp2_6 ref ref p2 0 sw_n
xp2_7 ref ref p2 0 sw_n
xp2_8 ref ref p2 0 sw_n
xp2_9 ref ref p2 0 sw_n
xp2_10 ref ref p2 0 sw_n
xp2_11 ref ref p2 0 sw_n
xp2_12 ref ref p2 0 sw_n
xp2_13 ref ref p2 0 sw_n
xp2b_0 ref ref p2b vdd sw_p
xp2b_1 ref ref p2b vdd sw_p
xp2b_2 ref ref p2b vdd sw_p
xp2b_3 ref ref p2b vdd sw_p
xp1d_0 ref ref p1d 0 sw_n
xp1d_1 ref ref p1d 0 sw_n
xp1d_2 ref ref p1d 0 sw_n
xp1d_3 ref ref p1d 0 sw_n
xp1d_4 ref ref p1d 0 sw_n
xp1db_0 ref ref p1db vdd sw_p
xp1db_1 ref ref p1db vdd sw_p
xp2d_0 ref ref p2d 0 sw_n
xp2d_1 ref ref p2d 0 sw_n
xp2db_0 ref ref p2db vdd sw_p
xp2db_1 ref ref p2db vdd sw_p
xrst_0 ref ref rst 0 sw_n
xrst_1 ref ref rst 0 sw_n
xrst_2 ref ref rst 0 sw_n
xrst_3 ref ref rst 0 sw_n
xrst_4 ref ref rst 0 sw_n
xrst_5 ref ref rst 0 sw_n
xrst_6 ref ref rst 0 sw_n
xrst_7 ref ref rst 0 sw_n
xrst_8 ref ref rst 0 sw_n
xrstb_0 ref ref rstb vdd sw_p
xrstb_1 ref ref rstb vdd sw_p

* wire loads as in the modulator
cw_p1 p1 0 60f
cw_p1b p1b 0 60f
cw_p1d p1d 0 60f
cw_p1db p1db 0 60f
cw_p2 p2 0 60f
cw_p2b p2b 0 60f
cw_p2d p2d 0 60f
cw_p2db p2db 0 60f
cw_sin s_in 0 60f
cw_sinb s_inb 0 60f
cw_sd1 s_d1 0 60f
cw_sd1b s_d1b 0 60f
cw_sd0 s_d0 0 60f
cw_sd0b s_d0b 0 60f
cw_test_ok test_ok 0 60f

* 8192 cycles after the release, which follows the 6th clock edge at every corner
.csparam tstop={ten+8200*tclk}
.control
set num_threads=1
save v(en) v(rst) v(p2)
* steps of at most 10 ns, because the first step of a clock edge after a longer one
* could settle a held latch of clkgen in its other state (doc/failures.rst)
tran 10n $&tstop 0 10n
wrdata hold.txt v(en) v(rst) v(p2)
rusage all
.endc
.end
