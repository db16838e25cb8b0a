v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=en}
C {devices/opin.sym} -400 -280 0 0 {name=p3 lab=p1}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=p1d}
C {devices/opin.sym} -400 -160 0 0 {name=p6 lab=p1db}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=p2}
C {devices/opin.sym} -400 -80 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=p2d}
C {devices/opin.sym} -400 0 0 0 {name=p10 lab=p2db}
C {devices/opin.sym} -400 40 0 0 {name=p11 lab=rst}
C {devices/opin.sym} -400 80 0 0 {name=p12 lab=rstb}
C {devices/opin.sym} -400 120 0 0 {name=p13 lab=clk_dig}
C {devices/iopin.sym} -400 160 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p15 lab=vss}
T {clock buffers} -40 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_2.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 40 0 0 0 {name=l2 lab=clk_n}
C {sky130_stdcells/inv_2.sym} 0 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 lab=clk_n}
C {devices/lab_pin.sym} 40 100 0 0 {name=l4 lab=clk_p}
T {enable synchroniser} 360 -120 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 400 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 -10 0 0 {name=l5 lab=clk_p}
C {devices/lab_pin.sym} 310 10 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 490 -10 0 0 {name=l7 lab=en_meta}
C {sky130_stdcells/dfxbp_1.sym} 400 100 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 90 0 0 {name=l8 lab=clk_p}
C {devices/lab_pin.sym} 310 110 0 0 {name=l9 lab=en_meta}
C {devices/lab_pin.sym} 490 90 0 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 490 110 0 0 {name=l11 lab=idle}
T {phase start} 760 -120 0 0 0.3 0.3 {}
T {a phase starts only after the other delayed phase has been low for the gap delay} 760 -90 0 0 0.2 0.2 {}
T {run changes just after the rising clock edge, while start1 is still held low by p2d_low or is already high, so no phase is cut short} 760 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_2.sym} 800 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {drives both output chains} 920 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l12 lab=clk_p}
C {devices/lab_pin.sym} 740 0 0 0 {name=l13 lab=run}
C {devices/lab_pin.sym} 740 40 0 0 {name=l14 lab=p2d_low}
C {devices/lab_pin.sym} 860 0 0 0 {name=l15 lab=start1}
C {sky130_stdcells/and3_2.sym} 800 150 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 110 0 0 {name=l16 lab=clk_n}
C {devices/lab_pin.sym} 740 150 0 0 {name=l17 lab=run}
C {devices/lab_pin.sym} 740 190 0 0 {name=l18 lab=p1d_low}
C {devices/lab_pin.sym} 860 150 0 0 {name=l19 lab=start2}
T {delay detectors} -40 480 0 0 0.3 0.3 {}
T {each rc node falls to a threshold near the nmos threshold voltage, whose shift with supply and temperature partly cancels the resistor and capacitor corners} -40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {p1 to p1d fall, 3.3 to 4.8 ns over the corners} 40 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l20 lab=p1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l21 lab=p1_rc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {100 fF} 240 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 570 0 0 {name=l23 lab=p1_rc}
C {devices/lab_pin.sym} 200 630 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up, limits the crossover current} 440 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 630 0 0 {name=l25 lab=p1_gone}
C {devices/lab_pin.sym} 380 600 0 0 {name=l26 lab=p1_rc}
C {devices/lab_pin.sym} 420 570 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {strong pull-down puts the threshold near the nmos threshold} 440 790 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 770 0 0 {name=l29 lab=p1_gone}
C {devices/lab_pin.sym} 380 800 0 0 {name=l30 lab=p1_rc}
C {devices/lab_pin.sym} 420 830 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 800 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {adds to the gap after p1d falls, gap 5.7 to 8.7 ns} 40 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 0 0 {name=l33 lab=p1d}
C {devices/lab_pin.sym} 0 930 0 0 {name=l34 lab=p1d_rc}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {50 fF} 240 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 870 0 0 {name=l36 lab=p1d_rc}
C {devices/lab_pin.sym} 200 930 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 440 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 930 0 0 {name=l38 lab=p1d_low}
C {devices/lab_pin.sym} 380 900 0 0 {name=l39 lab=p1d_rc}
C {devices/lab_pin.sym} 420 870 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M4 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 440 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l42 lab=p1d_low}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l43 lab=p1d_rc}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R3 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
T {as R1} 40 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l46 lab=p2}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l47 lab=p2_rc}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {as C1} 240 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l49 lab=p2_rc}
C {devices/lab_pin.sym} 200 1230 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 440 1190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l51 lab=p2_gone}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l52 lab=p2_rc}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M6 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 440 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l55 lab=p2_gone}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l56 lab=p2_rc}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R4 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {as R2} 40 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l59 lab=p2d}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l60 lab=p2d_rc}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {as C2} 240 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 1470 0 0 {name=l62 lab=p2d_rc}
C {devices/lab_pin.sym} 200 1530 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M1} 440 1490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l64 lab=p2d_low}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l65 lab=p2d_rc}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M2} 440 1690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1670 0 0 {name=l68 lab=p2d_low}
C {devices/lab_pin.sym} 380 1700 0 0 {name=l69 lab=p2d_rc}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 420 1700 0 0 {name=l71 lab=vss}
T {output buffers} 1160 480 0 0 0.3 0.3 {}
T {the delayed phase rises with start and falls once the phase itself has been low for the delay} 1160 510 0 0 0.2 0.2 {}
T {complements lag by one small stage} 1160 540 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2b_1.sym} 800 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 580 0 0 {name=l72 lab=start1}
C {devices/lab_pin.sym} 740 620 0 0 {name=l73 lab=p1_gone}
C {devices/lab_pin.sym} 860 600 0 0 {name=l74 lab=p1d_int}
C {sky130_stdcells/inv_4.sym} 1200 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {fanout 7 into the output pair} 1300 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 600 0 0 {name=l75 lab=start1}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l76 lab=p1_pre}
C {sky130_stdcells/inv_16.sym} 1600 600 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {two in parallel, 2 pF in 1.7 ns at ss_cold} 1700 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l77 lab=p1_pre}
C {devices/lab_pin.sym} 1640 600 0 0 {name=l78 lab=p1}
C {sky130_stdcells/inv_16.sym} 1600 640 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 640 0 0 {name=l79 lab=p1_pre}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l80 lab=p1}
C {sky130_stdcells/inv_2.sym} 1200 680 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 680 0 0 {name=l81 lab=start1}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l82 lab=p1b_pre1}
C {sky130_stdcells/inv_4.sym} 1600 680 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 680 0 0 {name=l83 lab=p1b_pre1}
C {devices/lab_pin.sym} 1640 680 0 0 {name=l84 lab=p1b_pre}
C {sky130_stdcells/inv_16.sym} 2000 680 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 680 0 0 {name=l85 lab=p1b_pre}
C {devices/lab_pin.sym} 2040 680 0 0 {name=l86 lab=p1b}
C {sky130_stdcells/inv_16.sym} 2000 720 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 720 0 0 {name=l87 lab=p1b_pre}
C {devices/lab_pin.sym} 2040 720 0 0 {name=l88 lab=p1b}
C {sky130_stdcells/inv_2.sym} 1200 760 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 760 0 0 {name=l89 lab=p1d_int}
C {devices/lab_pin.sym} 1240 760 0 0 {name=l90 lab=p1d_pre}
C {sky130_stdcells/inv_16.sym} 1600 760 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {1 pF in 1.7 ns at ss_cold} 1700 750 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1560 760 0 0 {name=l91 lab=p1d_pre}
C {devices/lab_pin.sym} 1640 760 0 0 {name=l92 lab=p1d}
C {sky130_stdcells/inv_1.sym} 1200 840 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 840 0 0 {name=l93 lab=p1d_int}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l94 lab=p1db_pre1}
C {sky130_stdcells/inv_4.sym} 1600 840 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 840 0 0 {name=l95 lab=p1db_pre1}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l96 lab=p1db_pre}
C {sky130_stdcells/inv_16.sym} 2000 840 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 840 0 0 {name=l97 lab=p1db_pre}
C {devices/lab_pin.sym} 2040 840 0 0 {name=l98 lab=p1db}
C {sky130_stdcells/nand2b_1.sym} 800 1200 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 1180 0 0 {name=l99 lab=start2}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l100 lab=p2_gone}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l101 lab=p2d_int}
C {sky130_stdcells/inv_4.sym} 1200 1200 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l102 lab=start2}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l103 lab=p2_pre}
C {sky130_stdcells/inv_16.sym} 1600 1200 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l104 lab=p2_pre}
C {devices/lab_pin.sym} 1640 1200 0 0 {name=l105 lab=p2}
C {sky130_stdcells/inv_16.sym} 1600 1240 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1240 0 0 {name=l106 lab=p2_pre}
C {devices/lab_pin.sym} 1640 1240 0 0 {name=l107 lab=p2}
C {sky130_stdcells/inv_2.sym} 1200 1280 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1280 0 0 {name=l108 lab=start2}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l109 lab=p2b_pre1}
C {sky130_stdcells/inv_4.sym} 1600 1280 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1280 0 0 {name=l110 lab=p2b_pre1}
C {devices/lab_pin.sym} 1640 1280 0 0 {name=l111 lab=p2b_pre}
C {sky130_stdcells/inv_16.sym} 2000 1280 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 1280 0 0 {name=l112 lab=p2b_pre}
C {devices/lab_pin.sym} 2040 1280 0 0 {name=l113 lab=p2b}
C {sky130_stdcells/inv_16.sym} 2000 1320 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 1320 0 0 {name=l114 lab=p2b_pre}
C {devices/lab_pin.sym} 2040 1320 0 0 {name=l115 lab=p2b}
C {sky130_stdcells/inv_2.sym} 1200 1360 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1360 0 0 {name=l116 lab=p2d_int}
C {devices/lab_pin.sym} 1240 1360 0 0 {name=l117 lab=p2d_pre}
C {sky130_stdcells/inv_16.sym} 1600 1360 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1360 0 0 {name=l118 lab=p2d_pre}
C {devices/lab_pin.sym} 1640 1360 0 0 {name=l119 lab=p2d}
C {sky130_stdcells/inv_1.sym} 1200 1440 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l120 lab=p2d_int}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l121 lab=p2db_pre1}
C {sky130_stdcells/inv_4.sym} 1600 1440 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1560 1440 0 0 {name=l122 lab=p2db_pre1}
C {devices/lab_pin.sym} 1640 1440 0 0 {name=l123 lab=p2db_pre}
C {sky130_stdcells/inv_16.sym} 2000 1440 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 1440 0 0 {name=l124 lab=p2db_pre}
C {devices/lab_pin.sym} 2040 1440 0 0 {name=l125 lab=p2db}
T {reset count} 2360 -120 0 0 0.3 0.3 {}
T {three whole cycles of phases run before rst falls at the start of phase 1} 2360 -90 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2400 0 0 0 {name=x50 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 -20 0 0 {name=l126 lab=start2}
C {devices/lab_pin.sym} 2310 0 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2310 20 0 0 {name=l128 lab=run}
C {devices/lab_pin.sym} 2490 -20 0 0 {name=l129 lab=count1}
C {sky130_stdcells/dfrtp_1.sym} 2400 100 0 0 {name=x51 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 80 0 0 {name=l130 lab=start2}
C {devices/lab_pin.sym} 2310 100 0 0 {name=l131 lab=count1}
C {devices/lab_pin.sym} 2310 120 0 0 {name=l132 lab=run}
C {devices/lab_pin.sym} 2490 80 0 0 {name=l133 lab=count2}
C {sky130_stdcells/dfrtp_1.sym} 2400 200 0 0 {name=x52 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 180 0 0 {name=l134 lab=start2}
C {devices/lab_pin.sym} 2310 200 0 0 {name=l135 lab=count2}
C {devices/lab_pin.sym} 2310 220 0 0 {name=l136 lab=run}
C {devices/lab_pin.sym} 2490 180 0 0 {name=l137 lab=count3}
C {sky130_stdcells/dfrbp_1.sym} 2400 300 0 0 {name=x53 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 280 0 0 {name=l138 lab=start1}
C {devices/lab_pin.sym} 2310 300 0 0 {name=l139 lab=count3}
C {devices/lab_pin.sym} 2310 320 0 0 {name=l140 lab=run}
C {devices/lab_pin.sym} 2490 280 0 0 {name=l141 lab=rstb_int}
C {devices/lab_pin.sym} 2490 300 0 0 {name=l142 lab=rst_int}
C {sky130_stdcells/buf_2.sym} 2800 300 0 0 {name=x54 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {reset switches of both integrators} 2900 290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 300 0 0 {name=l143 lab=rst_int}
C {devices/lab_pin.sym} 2840 300 0 0 {name=l144 lab=rst}
C {sky130_stdcells/buf_2.sym} 2800 400 0 0 {name=x55 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2760 400 0 0 {name=l145 lab=rstb_int}
C {devices/lab_pin.sym} 2840 400 0 0 {name=l146 lab=rstb}
T {logic clock} 2360 540 0 0 0.3 0.3 {}
T {the inverted bench clock while idle, phase 2 while running} 2360 570 0 0 0.2 0.2 {}
C {sky130_stdcells/a21o_1.sym} 2400 600 0 0 {name=xdig1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2320 560 0 0 {name=l147 lab=clk_n}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l148 lab=idle}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l149 lab=start2}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l150 lab=clk_dig_int}
C {sky130_stdcells/buf_2.sym} 2800 600 0 0 {name=xdig2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {50 fF clock gate input} 2900 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2760 600 0 0 {name=l151 lab=clk_dig_int}
C {devices/lab_pin.sym} 2840 600 0 0 {name=l152 lab=clk_dig}
