v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -1120 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -1080 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -1040 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -1000 0 0 {name=p5 lab=cmfb}
C {devices/opin.sym} -400 -960 0 0 {name=p6 lab=cmref}
C {devices/ipin.sym} -400 -920 0 0 {name=p7 lab=ib}
C {devices/ipin.sym} -400 -880 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -400 -840 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -800 0 0 {name=p10 lab=vss}
T {input pair and tail} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.5 W=120 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32 uA each, weak inversion for gm and large area for flicker, vsg 0.64 V at ss_cold} 40 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 230 0 0 {name=l1 lab=foldn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 170 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 200 0 0 {name=M2 L=0.5 W=120 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l5 lab=foldp}
C {devices/lab_pin.sym} 300 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 340 170 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 200 0 0 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 640 200 0 0 {name=M3 L=2 W=204 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {64 uA for test-mode slew, vsd 0.4 V at ss_cold} 680 160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 230 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 620 200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 660 170 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 200 0 0 {name=l12 lab=vdd}
T {folding sinks and nmos cascodes} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=4 W=38.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {48 uA, fixed 3/4 of the fold sink, long for flicker} 40 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l13 lab=foldp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M5 L=4 W=38.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 570 0 0 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 300 600 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 340 630 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 600 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M6 L=4 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 uA, cmfb quarter of the fold sink, small gate load on cmfb} 680 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 570 0 0 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l22 lab=cmfb}
C {devices/lab_pin.sym} 660 630 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 660 600 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M7 L=4 W=12.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l25 lab=foldn}
C {devices/lab_pin.sym} 940 600 0 0 {name=l26 lab=cmfb}
C {devices/lab_pin.sym} 980 630 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 600 0 0 {name=M8 L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 uA, L = 1 for gm ro} 1320 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M9 L=1 W=30 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l35 lab=foldn}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l36 lab=vss}
T {pmos cascode loads} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M10 L=1 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {32 uA, L = 1 for gm ro} 40 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l37 lab=outp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l38 lab=vcp}
C {devices/lab_pin.sym} 20 970 0 0 {name=l39 lab=loadp}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 1000 0 0 {name=M11 L=1 W=60 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1030 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l42 lab=vcp}
C {devices/lab_pin.sym} 340 970 0 0 {name=l43 lab=loadn}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1000 0 0 {name=M12 L=2 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {32 uA, wide so that 0.2 V vsd saturates it at ss_cold} 680 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1030 0 0 {name=l45 lab=loadp}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 660 970 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1000 0 0 {name=M13 L=2 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1030 0 0 {name=l49 lab=loadn}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l50 lab=vbp}
C {devices/lab_pin.sym} 980 970 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l52 lab=vdd}
T {bias from ib} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M14 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA ib diode} 40 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l53 lab=ib}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1400 0 0 {name=M15 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {10 uA into the vbp diode} 360 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 1400 0 0 {name=M16 L=2 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {10 uA vbp diode} 680 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1400 0 0 {name=M17 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 uA vcn branch} 1000 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l65 lab=vcn}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1400 0 0 {name=M18 L=8 W=0.78 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak diode, fold nodes near 0.3 V} 1320 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l69 lab=vcn}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M19 L=4 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 uA vcp branch} 1640 1360 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l73 lab=vcp}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l74 lab=ib}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=M20 L=4 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode, loads at vsd 0.2 to 0.3 V} 40 1560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l77 lab=vcp}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l78 lab=vcp}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l80 lab=vdd}
T {cmref replica of one half} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M34 L=2 W=12.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/16 of M3} 40 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l81 lab=reptail}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l82 lab=vbp}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 2000 0 0 {name=M35 L=0.5 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/16 of M1 + M2} 360 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 2030 0 0 {name=l85 lab=repfold}
C {devices/lab_pin.sym} 300 2000 0 0 {name=l86 lab=inp}
C {devices/lab_pin.sym} 340 1970 0 0 {name=l87 lab=reptail}
C {devices/lab_pin.sym} 340 2000 0 0 {name=l88 lab=reptail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 2000 0 0 {name=M36 L=0.5 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 2030 0 0 {name=l89 lab=repfold}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l90 lab=inn}
C {devices/lab_pin.sym} 660 1970 0 0 {name=l91 lab=reptail}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l92 lab=reptail}
C {sky130_fd_pr/pfet_01v8.sym} 960 2000 0 0 {name=M21 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {1/8 of M12} 1000 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 980 2030 0 0 {name=l93 lab=repload}
C {devices/lab_pin.sym} 940 2000 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 980 1970 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 2000 0 0 {name=M22 L=1 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {1/8 of M10} 1320 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1300 2030 0 0 {name=l97 lab=cmref}
C {devices/lab_pin.sym} 1260 2000 0 0 {name=l98 lab=vcp}
C {devices/lab_pin.sym} 1300 1970 0 0 {name=l99 lab=repload}
C {devices/lab_pin.sym} 1300 2000 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M23 L=1 W=3.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/8 of M8} 1640 1960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1970 0 0 {name=l101 lab=cmref}
C {devices/lab_pin.sym} 1580 2000 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 1620 2030 0 0 {name=l103 lab=repfold}
C {devices/lab_pin.sym} 1620 2000 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M24 L=5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/8 of M4 by W/L, sized so that it tracks M4 within 3% over corners} 40 2160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l105 lab=repfold}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l106 lab=ib}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 2200 0 0 {name=M25 L=8 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1/8 of M6 by W/L, trimmed for the output common mode within 15 mV of 0.9 V} 360 2160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 340 2170 0 0 {name=l109 lab=repfold}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l110 lab=cmref}
C {devices/lab_pin.sym} 340 2230 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l112 lab=vss}
T {power-down} 0 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l113 lab=enb}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 2600 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2630 0 0 {name=l117 lab=enb}
C {devices/lab_pin.sym} 300 2600 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 340 2570 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 340 2600 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2600 0 0 {name=M28 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long, so that they leak little while running} 680 2560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 660 2570 0 0 {name=l121 lab=ib}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l122 lab=enb}
C {devices/lab_pin.sym} 660 2630 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 660 2600 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2600 0 0 {name=M29 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 2570 0 0 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 940 2600 0 0 {name=l126 lab=enb}
C {devices/lab_pin.sym} 980 2630 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 980 2600 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 2600 0 0 {name=M31 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2570 0 0 {name=l129 lab=cmref}
C {devices/lab_pin.sym} 1260 2600 0 0 {name=l130 lab=enb}
C {devices/lab_pin.sym} 1300 2630 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1300 2600 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2600 0 0 {name=M32 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2630 0 0 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l134 lab=en}
C {devices/lab_pin.sym} 1620 2570 0 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1620 2600 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=M33 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l137 lab=vcp}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l138 lab=en}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l140 lab=vdd}
T {power-down preset of outputs and cmfb} 0 3000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M30 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cmfb takes the vcmi level of the summing nodes in reset and the outputs go low, which starts the output common mode within 0.15 V of 0.9 V when en rises} 40 3160 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l141 lab=cmfb}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l142 lab=enb}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l143 lab=inp}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 3200 0 0 {name=M37 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 3170 0 0 {name=l145 lab=cmfb}
C {devices/lab_pin.sym} 300 3200 0 0 {name=l146 lab=enb}
C {devices/lab_pin.sym} 340 3230 0 0 {name=l147 lab=inn}
C {devices/lab_pin.sym} 340 3200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 3200 0 0 {name=M38 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 3170 0 0 {name=l149 lab=outp}
C {devices/lab_pin.sym} 620 3200 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 660 3230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 660 3200 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 3200 0 0 {name=M39 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 3170 0 0 {name=l153 lab=outn}
C {devices/lab_pin.sym} 940 3200 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 980 3230 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l156 lab=vss}
