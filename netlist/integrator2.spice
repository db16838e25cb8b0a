* second integrator: ota2, cmfb2, Cs2 = 0.25 pF, Cd2 = 2 x 0.05 pF, Ci2 = 1 pF
.subckt integrator2 inp inn refp refn vcmi outp outn fbp fbn vgp vgn
+ p1 p1b p1d p1db p2 p2b p2d p2db s_d1 s_d1b s_d0 s_d0b rst rstb ib en vdd vss

* amplifier and common-mode loop
xota vgn vgp outp outn cmfb cmref ib en vdd vss ota2
xcmfb outp outn cmfb cmref refp refn p1 p1b p2 p2b vdd vss cmfb2

* Cs2, bottom plates joined across the sides in p2
xcs_p ts_p bs_p sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xcs_n ts_n bs_n sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xsi_p inp bs_p p1d p1db vdd vss sw_tg
xsi_n inn bs_n p1d p1db vdd vss sw_tg
xsj bs_p bs_n p2d p2db vdd vss sw_tg
xsc_p ts_p vcmi p1 vss sw_n
xsc_n ts_n vcmi p1 vss sw_n
xss_p ts_p vgp p2 vss sw_n
xss_n ts_n vgn p2 vss sw_n

* Cd2 halves, p side
* in p1 one half sits on refp and the other on refn, so the pair carries
* common-mode charge and pulls the summing node back to vcmi every cycle
xcdh_p td_p bdh_p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcdl_p td_p bdl_p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xhp_p refp bdh_p p1db vdd sw_p
xln_p refn bdl_p p1d vss sw_n
xhdp_p refp bdh_p s_d1b vdd sw_p
xhdn_p refn bdh_p s_d0 vss sw_n
xldp_p refp bdl_p s_d1b vdd sw_p
xldn_p refn bdl_p s_d0 vss sw_n
xdc_p td_p vcmi p1 vss sw_n
xds_p td_p vgp p2 vss sw_n

* Cd2 halves, n side
xcdh_n td_n bdh_n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xcdl_n td_n bdl_n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xhp_n refp bdh_n p1db vdd sw_p
xln_n refn bdl_n p1d vss sw_n
xhdp_n refp bdh_n s_d0b vdd sw_p
xhdn_n refn bdh_n s_d1 vss sw_n
xldp_n refp bdl_n s_d0b vdd sw_p
xldn_n refn bdl_n s_d1 vss sw_n
xdc_n td_n vcmi p1 vss sw_n
xds_n td_n vgn p2 vss sw_n

* Ci2, four 0.25 pF units per side
xci_p0 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_p1 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_p2 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_p3 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_n0 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_n1 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_n2 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1
xci_n3 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1

* reset: summing nodes to vcmi, outputs shorted
xrs_p vgp vcmi rst vss sw_n
xrs_n vgn vcmi rst vss sw_n
xro outp outn rst rstb vdd vss sw_tg
.ends integrator2
