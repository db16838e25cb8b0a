* first integrator: ota1, cmfb1, two 0.5 pF sub-DCCs per side, Ci1 = 5 pF
.subckt integrator1 inp inn refp refn vcmi outp outn fbp fbn vgp vgn cmfb_ota cmfb_sc
+ p1 p1b p2 p2b s_in s_inb s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b
+ s_d1 s_d1b s_d0 s_d0b rst rstb ib en vdd vss

* amplifier and common-mode loop, open between cmfb_sc and cmfb_ota, which the level
* above joins, so that the loop bench can break it
xota vgn vgp outp outn cmfb_ota cmref ib en vdd vss ota1
xcmfb outp outn cmfb_sc cmref refp refn p1 p1b p2 p2b vdd vss cmfb1

* sub-DCC A, p side
* two 11.12 um units, 0.5 pF with the perimeter of one 15.8 um unit; top plate (c0) faces the summing node
xcap_ap0 ta_p ba_p sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xcap_ap1 ta_p ba_p sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xin_ap inp ba_p s_in s_inb vdd vss sw_tg
xsp_ap refp ba_p s_a1b vdd sw_p
xsn_ap refn ba_p s_a0 vss sw_n
xdp_ap refp ba_p s_d1b vdd sw_p
xdn_ap refn ba_p s_d0 vss sw_n
xtc_ap ta_p vcmi p1 vss sw_n
xts_ap ta_p vgp p2 vss sw_n

* sub-DCC B, p side
xcap_bp0 tb_p bb_p sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xcap_bp1 tb_p bb_p sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xin_bp inp bb_p s_in s_inb vdd vss sw_tg
xsp_bp refp bb_p s_b1b vdd sw_p
xsn_bp refn bb_p s_b0 vss sw_n
xdp_bp refp bb_p s_d1b vdd sw_p
xdn_bp refn bb_p s_d0 vss sw_n
xtc_bp tb_p vcmi p1 vss sw_n
xts_bp tb_p vgp p2 vss sw_n

* sub-DCC A, n side
* the stimulus and the DAC pick the opposite reference for the same bit
xcap_an0 ta_n ba_n sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xcap_an1 ta_n ba_n sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xin_an inn ba_n s_in s_inb vdd vss sw_tg
xsp_an refp ba_n s_a0b vdd sw_p
xsn_an refn ba_n s_a1 vss sw_n
xdp_an refp ba_n s_d0b vdd sw_p
xdn_an refn ba_n s_d1 vss sw_n
xtc_an ta_n vcmi p1 vss sw_n
xts_an ta_n vgn p2 vss sw_n

* sub-DCC B, n side
xcap_bn0 tb_n bb_n sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xcap_bn1 tb_n bb_n sky130_fd_pr__cap_mim_m3_1 W=11.12 L=11.12 MF=1
xin_bn inn bb_n s_in s_inb vdd vss sw_tg
xsp_bn refp bb_n s_b0b vdd sw_p
xsn_bn refn bb_n s_b1 vss sw_n
xdp_bn refp bb_n s_d0b vdd sw_p
xdn_bn refn bb_n s_d1 vss sw_n
xtc_bn tb_n vcmi p1 vss sw_n
xts_bn tb_n vgn p2 vss sw_n

* Ci1, ten units per side so that it ratios with the sub-DCC units
xci_p0 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p1 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p2 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p3 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p4 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p5 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p6 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p7 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p8 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_p9 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n0 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n1 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n2 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n3 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n4 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n5 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n6 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n7 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n8 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
xci_n9 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1

* reset: summing nodes to vcmi, outputs shorted
xrs_p vgp vcmi rst vss sw_n
xrs_n vgn vcmi rst vss sw_n
xro0 outp outn rst rstb vdd vss sw_tg
xro1 outp outn rst rstb vdd vss sw_tg
.ends integrator1
