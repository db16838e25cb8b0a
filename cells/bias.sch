v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=ib1}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=ib2}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
T {beta multiplier} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1 L=4 W=9 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=ng}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {9 unit fingers (W 1, L 4) at 0.5 uA each, vsg 0.84 V at ss_cold} 90 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -50 0 0 {name=M2 L=4 W=9 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 lab=pg}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l7 lab=pg}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=vdd}
T {lvt, since pfet_01v8 needs 1.2 V of vsg at 0.5 uA a finger} 90 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=ng}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=ng}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {unit device of the multiplier} 90 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4 L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 lab=pg}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 lab=nres}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=vss}
T {four units of M3, K = 4} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R1 W=1.41 L=113 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 lab=nres}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=vss}
T {26.3 kohm at tt, sets the 4.5 uA core} 90 390 0 0 0.2 0.2 {}
T {outputs} 700 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=M5 L=4 W=20 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l21 lab=pg}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l22 lab=ib1}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l23 lab=vdd}
T {20 unit fingers, 10 uA to ota1} 790 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -50 0 0 {name=M6 L=4 W=10 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 680 -50 0 0 {name=l25 lab=pg}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l26 lab=ib2}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l27 lab=vdd}
T {10 unit fingers, 5 uA to ota2} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l28 lab=ib1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 720 130 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 720 100 0 1 {name=l31 lab=vss}
T {holds the ota1 bias off in power-down} 790 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 220 0 1 {name=l32 lab=ib2}
C {devices/lab_pin.sym} 680 250 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 720 280 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 720 250 0 1 {name=l35 lab=vss}
T {holds the ota2 bias off in power-down} 790 240 0 0 0.2 0.2 {}
T {power-down} 1400 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l38 lab=enb}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l39 lab=vdd}
T {enable inverter} 1490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -80 0 1 {name=l40 lab=enb}
C {devices/lab_pin.sym} 1380 -50 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1420 -20 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l43 lab=vss}
T {enable inverter} 1490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l47 lab=vdd}
T {pulls the mirror gates to vdd} 1490 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 0 1 {name=l48 lab=ng}
C {devices/lab_pin.sym} 1380 250 0 0 {name=l49 lab=enb}
C {devices/lab_pin.sym} 1420 280 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1420 250 0 1 {name=l51 lab=vss}
T {pulls the multiplier gates to vss} 1490 240 0 0 0.2 0.2 {}
T {start-up} 2100 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l53 lab=enb}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l54 lab=nsu}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l55 lab=vdd}
T {cuts the sense pull-up in power-down} 2190 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -50 0 0 {name=M14 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l56 lab=nsu}
C {devices/lab_pin.sym} 2080 -50 0 0 {name=l57 lab=ng}
C {devices/lab_pin.sym} 2120 -20 0 1 {name=l58 lab=ns}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l59 lab=vdd}
T {weak pull-up, 20 nA once ng is up} 2190 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M15 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l60 lab=ns}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l61 lab=ng}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l63 lab=vss}
T {trips late so the core has latched on} 2190 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 250 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l64 lab=ns}
C {devices/lab_pin.sym} 2080 250 0 0 {name=l65 lab=enb}
C {devices/lab_pin.sym} 2120 280 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l67 lab=vss}
T {holds the injector off in power-down} 2190 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l68 lab=pg}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l69 lab=ns}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l70 lab=ng}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l71 lab=vss}
T {injects from pg into ng while ns is high} 2190 390 0 0 0.2 0.2 {}
