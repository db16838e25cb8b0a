v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt: plain devices leave 385 kohm at 0.9 V at ss_cold 1.7 V} 40 -10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt pmos needs L 0.35; about 11 kohm at 0.9 V at ss_cold} 40 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=gb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 -60 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 -20 0 0 {name=p3 lab=g}
C {devices/ipin.sym} -200 20 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -200 60 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=vss}
