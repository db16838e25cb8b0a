v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=outn}
C {devices/opin.sym} -400 -1080 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -400 -1040 0 0 {name=p4 lab=cmref}
C {devices/ipin.sym} -400 -1000 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -400 -960 0 0 {name=p6 lab=refn}
C {devices/ipin.sym} -400 -920 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -400 -880 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} -400 -840 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -400 -800 0 0 {name=p10 lab=p2b}
C {devices/iopin.sym} -400 -760 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -720 0 0 {name=p12 lab=vss}
T {sense capacitors, top plates on cmfb} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {0.1 pF per side} 40 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 170 0 0 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 320 230 0 0 {name=l4 lab=outn}
T {refresh capacitors, half on refp and half on refn in p2} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C3 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
T {0.15 pF, 0.3 pF per side, so that a common-mode error falls by 4 every cycle} 40 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l5 lab=ctl}
C {devices/lab_pin.sym} 0 630 0 0 {name=l6 lab=rpp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=C4 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l7 lab=ctl}
C {devices/lab_pin.sym} 320 630 0 0 {name=l8 lab=rpn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 600 0 0 {name=C5 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 0 0 {name=l9 lab=ctl}
C {devices/lab_pin.sym} 640 630 0 0 {name=l10 lab=rnp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C6 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 0 0 {name=l11 lab=ctl}
C {devices/lab_pin.sym} 960 630 0 0 {name=l12 lab=rnn}
T {p2 sampling of refp, refn and cmref} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, 3.5 kohm to refp at ss_cold} 40 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l13 lab=rpp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l14 lab=p2b}
C {devices/lab_pin.sym} 20 970 0 0 {name=l15 lab=refp}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1000 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 970 0 0 {name=l17 lab=rpn}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l18 lab=p2}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l19 lab=refn}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1000 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l21 lab=rnp}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l22 lab=p2b}
C {devices/lab_pin.sym} 660 970 0 0 {name=l23 lab=refp}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 1000 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 970 0 0 {name=l25 lab=rnn}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l26 lab=p2}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l27 lab=refn}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {single small nmos, both sides sit near 0.75 V and its charge injection stays under 1 mV} 40 1160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l29 lab=ctl}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l30 lab=p2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l31 lab=cmref}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l32 lab=vss}
T {p1 sharing with the sense capacitors} 0 1400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt pair, 10 kohm at 0.9 V and ss_cold where a plain pair is 400 kohm} 40 1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l33 lab=rpp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1600 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1630 0 0 {name=l37 lab=rpp}
C {devices/lab_pin.sym} 300 1600 0 0 {name=l38 lab=p1b}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l41 lab=rpn}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l42 lab=p1}
C {devices/lab_pin.sym} 660 1630 0 0 {name=l43 lab=outp}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1600 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1630 0 0 {name=l45 lab=rpn}
C {devices/lab_pin.sym} 940 1600 0 0 {name=l46 lab=p1b}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l47 lab=outp}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 1600 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 1570 0 0 {name=l49 lab=rnp}
C {devices/lab_pin.sym} 1260 1600 0 0 {name=l50 lab=p1}
C {devices/lab_pin.sym} 1300 1630 0 0 {name=l51 lab=outn}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=M12 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l53 lab=rnp}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l54 lab=p1b}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1800 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l57 lab=rnn}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l58 lab=p1}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1800 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1830 0 0 {name=l61 lab=rnn}
C {devices/lab_pin.sym} 300 1800 0 0 {name=l62 lab=p1b}
C {devices/lab_pin.sym} 340 1770 0 0 {name=l63 lab=outn}
C {devices/lab_pin.sym} 340 1800 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 1800 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {small pair, passes the start-up level near vdd and injects little charge into cmfb} 680 1760 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l65 lab=ctl}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l66 lab=p1}
C {devices/lab_pin.sym} 660 1830 0 0 {name=l67 lab=cmfb}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1800 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 1830 0 0 {name=l69 lab=ctl}
C {devices/lab_pin.sym} 940 1800 0 0 {name=l70 lab=p1b}
C {devices/lab_pin.sym} 980 1770 0 0 {name=l71 lab=cmfb}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l72 lab=vdd}
