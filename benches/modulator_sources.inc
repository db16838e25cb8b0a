* bench supply, references, clock and enable for the whole modulator
.param tclk=976.5625n
.param ten=1u

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 0.5
vrefp refp_src 0 1.3
rrefp refp_src refp 50
vrefn refn_src 0 0.5
rrefn refn_src refn 50

* clock high in phase 1, first rising edge a quarter period in
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
ren en_src en 1k

* pad and logic loads
cdout dout 0 1p
cclkdig clk_dig 0 50f
