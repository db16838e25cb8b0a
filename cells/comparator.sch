v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -80 0 0 {name=p8 lab=en}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=v}
C {devices/opin.sym} -400 -200 0 0 {name=p5 lab=vb}
C {devices/iopin.sym} -400 -160 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {strongarm latch} -40 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M1 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {3 um2 of gate, 20 fF while evaluating} 40 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 370 0 0 {name=l1 lab=xn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M2 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M1} 440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 370 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 430 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, off in reset, so no static current} 240 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 570 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 600 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 220 630 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 600 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch, 1 ns decision for 1 mV} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l15 lab=xn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {matched to M4} 440 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 lab=outp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 lab=xp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 30 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=outp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {matched to M6} 440 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 30 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=outn}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
T {reset while clk is low} 760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets in a few ns} 840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M8} 840 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 820 170 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inner nodes too, so no charge is left from the last decision} 840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 430 0 0 {name=l37 lab=xn}
C {devices/lab_pin.sym} 780 400 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 820 370 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 820 400 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M10} 840 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 630 0 0 {name=l41 lab=xp}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 820 570 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l44 lab=vdd}
T {skewed inverters} 1160 -120 0 0 0.3 0.3 {}
T {their load is the same in both held states, so the held decision cannot bias the next one} 1160 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pull-up, low threshold} 1240 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l45 lab=set}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=outn}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {the common-mode dip of a slow decision stays above the threshold} 1240 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l50 lab=outn}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M12} 1240 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l53 lab=reset}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M13} 1240 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l57 lab=reset}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l60 lab=vss}
T {nor sr latch} 1760 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pull-up, 1 um each} 1840 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l61 lab=vpull}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l62 lab=reset}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l63 lab=enpull}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M16} 1840 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l65 lab=v}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l67 lab=vpull}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the switch driver inputs} 1840 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l69 lab=v}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l70 lab=reset}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M18} 1840 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l73 lab=v}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l74 lab=vb}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M16} 2440 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l77 lab=vbpull}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l78 lab=set}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as M16} 2440 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l81 lab=vb}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l82 lab=v}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l83 lab=vbpull}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M18} 2440 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 370 0 0 {name=l85 lab=vb}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l86 lab=set}
C {devices/lab_pin.sym} 2420 430 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M18} 2440 590 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l89 lab=vb}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l90 lab=v}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l92 lab=vss}
T {power-down state} 2760 780 0 0 0.3 0.3 {}
T {the latch holds no defined state with both inputs low, so en low forces v low} 2760 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {in series with M16 and M17} 2840 890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 870 0 0 {name=le1 lab=vdd}
C {devices/lab_pin.sym} 2780 900 0 0 {name=le2 lab=enb}
C {devices/lab_pin.sym} 2820 930 0 0 {name=le3 lab=enpull}
C {devices/lab_pin.sym} 2820 900 0 0 {name=le4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1100 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as M18} 2840 1090 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2820 1070 0 0 {name=le5 lab=v}
C {devices/lab_pin.sym} 2780 1100 0 0 {name=le6 lab=enb}
C {devices/lab_pin.sym} 2820 1130 0 0 {name=le7 lab=vss}
C {devices/lab_pin.sym} 2820 1100 0 0 {name=le8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1270 0 0 {name=le9 lab=vdd}
C {devices/lab_pin.sym} 2780 1300 0 0 {name=le10 lab=en}
C {devices/lab_pin.sym} 2820 1330 0 0 {name=le11 lab=enb}
C {devices/lab_pin.sym} 2820 1300 0 0 {name=le12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1470 0 0 {name=le13 lab=enb}
C {devices/lab_pin.sym} 2780 1500 0 0 {name=le14 lab=en}
C {devices/lab_pin.sym} 2820 1530 0 0 {name=le15 lab=vss}
C {devices/lab_pin.sym} 2820 1500 0 0 {name=le16 lab=vss}
T {minimum, en is static} 2840 1290 0 0 0.2 0.2 {}
