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
C {devices/ipin.sym} -400 140 0 0 {name=p16 lab=test_ok}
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
T {p1 to p1d fall, 3.2 to 4.7 ns over the corners} 40 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l20 lab=p1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l21 lab=p1_rc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=C1 model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
T {110 fF} 240 590 0 0 0.2 0.2 {}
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
T {adds to the gap after p1d falls, gap 5.7 to 8.4 ns} 40 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 870 0 0 {name=l33 lab=p1d}
C {devices/lab_pin.sym} 0 930 0 0 {name=l34 lab=p1d_rc}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {72 fF} 240 890 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C3 model=cap_mim_m3_1 W=7.4 L=7.4 MF=1 spiceprefix=X}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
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
C {sky130_stdcells/nand2b_1.sym} 800 1200 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 1180 0 0 {name=l99 lab=start2}
C {devices/lab_pin.sym} 740 1220 0 0 {name=l100 lab=p2_gone}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l101 lab=p2d_int}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M_p1_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lb1 lab=start1}
C {devices/lab_pin.sym} 1220 570 0 0 {name=lb2 lab=vdd}
C {devices/lab_pin.sym} 1220 600 0 0 {name=lb3 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 0 {name=lb4 lab=p1_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M_p1_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 700 0 0 {name=lb5 lab=start1}
C {devices/lab_pin.sym} 1220 670 0 0 {name=lb6 lab=p1_s1}
C {devices/lab_pin.sym} 1220 700 0 0 {name=lb7 lab=vss}
C {devices/lab_pin.sym} 1220 730 0 0 {name=lb8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=M_p1_2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2/0.15 and 4/0.15, about 150 fF of switch gates and wire in under 1 ns} 1540 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1480 600 0 0 {name=lb9 lab=p1_s1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=lb10 lab=vdd}
C {devices/lab_pin.sym} 1520 600 0 0 {name=lb11 lab=vdd}
C {devices/lab_pin.sym} 1520 630 0 0 {name=lb12 lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M_p1_2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 700 0 0 {name=lb13 lab=p1_s1}
C {devices/lab_pin.sym} 1520 670 0 0 {name=lb14 lab=p1}
C {devices/lab_pin.sym} 1520 700 0 0 {name=lb15 lab=vss}
C {devices/lab_pin.sym} 1520 730 0 0 {name=lb16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M_p1b_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=lb17 lab=start1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=lb18 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=lb19 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 0 {name=lb20 lab=p1b_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M_p1b_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 900 0 0 {name=lb21 lab=start1}
C {devices/lab_pin.sym} 1220 870 0 0 {name=lb22 lab=p1b_s1}
C {devices/lab_pin.sym} 1220 900 0 0 {name=lb23 lab=vss}
C {devices/lab_pin.sym} 1220 930 0 0 {name=lb24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M_p1b_2p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 800 0 0 {name=lb25 lab=p1b_s1}
C {devices/lab_pin.sym} 1520 770 0 0 {name=lb26 lab=vdd}
C {devices/lab_pin.sym} 1520 800 0 0 {name=lb27 lab=vdd}
C {devices/lab_pin.sym} 1520 830 0 0 {name=lb28 lab=p1b_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M_p1b_2n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 900 0 0 {name=lb29 lab=p1b_s1}
C {devices/lab_pin.sym} 1520 870 0 0 {name=lb30 lab=p1b_s2}
C {devices/lab_pin.sym} 1520 900 0 0 {name=lb31 lab=vss}
C {devices/lab_pin.sym} 1520 930 0 0 {name=lb32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M_p1b_3p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=lb33 lab=p1b_s2}
C {devices/lab_pin.sym} 1820 770 0 0 {name=lb34 lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 0 {name=lb35 lab=vdd}
C {devices/lab_pin.sym} 1820 830 0 0 {name=lb36 lab=p1b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M_p1b_3n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 900 0 0 {name=lb37 lab=p1b_s2}
C {devices/lab_pin.sym} 1820 870 0 0 {name=lb38 lab=p1b}
C {devices/lab_pin.sym} 1820 900 0 0 {name=lb39 lab=vss}
C {devices/lab_pin.sym} 1820 930 0 0 {name=lb40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M_p1d_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=lb41 lab=p1d_int}
C {devices/lab_pin.sym} 1220 970 0 0 {name=lb42 lab=vdd}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=lb43 lab=vdd}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=lb44 lab=p1d_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M_p1d_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=lb45 lab=p1d_int}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=lb46 lab=p1d_s1}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=lb47 lab=vss}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=lb48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M_p1d_2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=lb49 lab=p1d_s1}
C {devices/lab_pin.sym} 1520 970 0 0 {name=lb50 lab=vdd}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=lb51 lab=vdd}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=lb52 lab=p1d}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M_p1d_2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=lb53 lab=p1d_s1}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=lb54 lab=p1d}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=lb55 lab=vss}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=lb56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M_p1db_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lb57 lab=p1d_int}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=lb58 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=lb59 lab=vdd}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=lb60 lab=p1db_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M_p1db_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=lb61 lab=p1d_int}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=lb62 lab=p1db_s1}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=lb63 lab=vss}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=lb64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=M_p1db_2p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=lb65 lab=p1db_s1}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=lb66 lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=lb67 lab=vdd}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=lb68 lab=p1db_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M_p1db_2n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=lb69 lab=p1db_s1}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=lb70 lab=p1db_s2}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=lb71 lab=vss}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=lb72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=M_p1db_3p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lb73 lab=p1db_s2}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=lb74 lab=vdd}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=lb75 lab=vdd}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=lb76 lab=p1db}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=M_p1db_3n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=lb77 lab=p1db_s2}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=lb78 lab=p1db}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=lb79 lab=vss}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=lb80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M_p2_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=lb81 lab=start2}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=lb82 lab=vdd}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=lb83 lab=vdd}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=lb84 lab=p2_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M_p2_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lb85 lab=start2}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=lb86 lab=p2_s1}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=lb87 lab=vss}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=lb88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=M_p2_2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=lb89 lab=p2_s1}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=lb90 lab=vdd}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=lb91 lab=vdd}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=lb92 lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M_p2_2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=lb93 lab=p2_s1}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=lb94 lab=p2}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=lb95 lab=vss}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=lb96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M_p2b_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=lb97 lab=start2}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=lb98 lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=lb99 lab=vdd}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=lb100 lab=p2b_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=M_p2b_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1700 0 0 {name=lb101 lab=start2}
C {devices/lab_pin.sym} 1220 1670 0 0 {name=lb102 lab=p2b_s1}
C {devices/lab_pin.sym} 1220 1700 0 0 {name=lb103 lab=vss}
C {devices/lab_pin.sym} 1220 1730 0 0 {name=lb104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=M_p2b_2p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=lb105 lab=p2b_s1}
C {devices/lab_pin.sym} 1520 1570 0 0 {name=lb106 lab=vdd}
C {devices/lab_pin.sym} 1520 1600 0 0 {name=lb107 lab=vdd}
C {devices/lab_pin.sym} 1520 1630 0 0 {name=lb108 lab=p2b_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1700 0 0 {name=M_p2b_2n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=lb109 lab=p2b_s1}
C {devices/lab_pin.sym} 1520 1670 0 0 {name=lb110 lab=p2b_s2}
C {devices/lab_pin.sym} 1520 1700 0 0 {name=lb111 lab=vss}
C {devices/lab_pin.sym} 1520 1730 0 0 {name=lb112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1600 0 0 {name=M_p2b_3p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=lb113 lab=p2b_s2}
C {devices/lab_pin.sym} 1820 1570 0 0 {name=lb114 lab=vdd}
C {devices/lab_pin.sym} 1820 1600 0 0 {name=lb115 lab=vdd}
C {devices/lab_pin.sym} 1820 1630 0 0 {name=lb116 lab=p2b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=M_p2b_3n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=lb117 lab=p2b_s2}
C {devices/lab_pin.sym} 1820 1670 0 0 {name=lb118 lab=p2b}
C {devices/lab_pin.sym} 1820 1700 0 0 {name=lb119 lab=vss}
C {devices/lab_pin.sym} 1820 1730 0 0 {name=lb120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M_p2d_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=lb121 lab=p2d_int}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=lb122 lab=vdd}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=lb123 lab=vdd}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=lb124 lab=p2d_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1900 0 0 {name=M_p2d_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=lb125 lab=p2d_int}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=lb126 lab=p2d_s1}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=lb127 lab=vss}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=lb128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=M_p2d_2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1800 0 0 {name=lb129 lab=p2d_s1}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=lb130 lab=vdd}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=lb131 lab=vdd}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=lb132 lab=p2d}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1900 0 0 {name=M_p2d_2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=lb133 lab=p2d_s1}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=lb134 lab=p2d}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=lb135 lab=vss}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=lb136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M_p2db_1p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=lb137 lab=p2d_int}
C {devices/lab_pin.sym} 1220 1970 0 0 {name=lb138 lab=vdd}
C {devices/lab_pin.sym} 1220 2000 0 0 {name=lb139 lab=vdd}
C {devices/lab_pin.sym} 1220 2030 0 0 {name=lb140 lab=p2db_s1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=M_p2db_1n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=lb141 lab=p2d_int}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=lb142 lab=p2db_s1}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=lb143 lab=vss}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=lb144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2000 0 0 {name=M_p2db_2p L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=lb145 lab=p2db_s1}
C {devices/lab_pin.sym} 1520 1970 0 0 {name=lb146 lab=vdd}
C {devices/lab_pin.sym} 1520 2000 0 0 {name=lb147 lab=vdd}
C {devices/lab_pin.sym} 1520 2030 0 0 {name=lb148 lab=p2db_s2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=M_p2db_2n L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 2100 0 0 {name=lb149 lab=p2db_s1}
C {devices/lab_pin.sym} 1520 2070 0 0 {name=lb150 lab=p2db_s2}
C {devices/lab_pin.sym} 1520 2100 0 0 {name=lb151 lab=vss}
C {devices/lab_pin.sym} 1520 2130 0 0 {name=lb152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2000 0 0 {name=M_p2db_3p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=lb153 lab=p2db_s2}
C {devices/lab_pin.sym} 1820 1970 0 0 {name=lb154 lab=vdd}
C {devices/lab_pin.sym} 1820 2000 0 0 {name=lb155 lab=vdd}
C {devices/lab_pin.sym} 1820 2030 0 0 {name=lb156 lab=p2db}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=M_p2db_3n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2100 0 0 {name=lb157 lab=p2db_s2}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=lb158 lab=p2db}
C {devices/lab_pin.sym} 1820 2100 0 0 {name=lb159 lab=vss}
C {devices/lab_pin.sym} 1820 2130 0 0 {name=lb160 lab=vss}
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
C {sky130_stdcells/and2_2.sym} 2800 600 0 0 {name=xdig2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {held low until the test rail is valid; 50 fF clock gate input} 2900 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2740 580 0 0 {name=l151 lab=clk_dig_int}
C {devices/lab_pin.sym} 2740 620 0 0 {name=l153 lab=test_ok}
C {devices/lab_pin.sym} 2860 600 0 0 {name=l152 lab=clk_dig}
