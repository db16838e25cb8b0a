v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=test_pwr}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=vdd_test}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=test_ok}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=rst_n_test}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vss}
T {gate drives} 0 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=test_pwr}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l3 lab=pwr_n}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l5 lab=pwr_n}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l6 lab=test_pwr}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l8 lab=vss}
T {pwr_n turns the bleeder on and resets the ok latch} 90 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=pwr_n}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 lab=pwr_on}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l13 lab=pwr_on}
C {devices/lab_pin.sym} -20 250 0 0 {name=l14 lab=pwr_n}
C {devices/lab_pin.sym} 20 280 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l16 lab=vss}
T {pwr_on turns off the bleeder before the header turns on} 90 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=M5 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=pwr_on}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=hdr_g}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
T {turns the header off within a few ns} 90 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M6 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l21 lab=hdr_g}
C {devices/lab_pin.sym} -20 550 0 0 {name=l22 lab=pwr_on}
C {devices/lab_pin.sym} 20 580 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 550 0 1 {name=l24 lab=vss}
T {weak on purpose: the header gate falls slowly, so the rail charges softly and vdda sees no step} 90 540 0 0 0.2 0.2 {}
T {header and bleeder} 900 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -200 0 0 {name=M7 L=0.15 W=4000 nf=800 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=hdr_g}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l27 lab=vdd_test}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 lab=vdd}
T {about 1 ohm: the register's clock edge draws up to 70 mA for 0.5 ns, more than any decap here can supply} 990 -210 0 0 0.2 0.2 {}
T {hvt for its off current, about 6 pA/um at ff_hot} 990 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l29 lab=vdd_test}
C {devices/lab_pin.sym} 880 -50 0 0 {name=l30 lab=pwr_n}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l32 lab=vss}
T {bleeder: empties the rail in about 1 us and holds it at vss, so the header always sees the full supply} 990 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M9 L=2 W=1600 nf=320 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l34 lab=vdd_test}
C {devices/lab_pin.sym} 920 130 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 100 0 1 {name=l36 lab=vss}
T {decap, 26 pF} 990 90 0 0 0.2 0.2 {}
T {rail detector} 1800 -320 0 0 0.3 0.3 {}
T {compares vdd_test/2 with 0.45 vdda, so test_ok waits for 90% of vdda} 1800 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l37 lab=vdd_test}
C {devices/lab_pin.sym} 1800 -170 0 1 {name=l38 lab=div_a}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l39 lab=vss}
T {100 kohm} 1890 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -50 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=l40 lab=div_a}
C {devices/lab_pin.sym} 1800 -20 0 1 {name=l41 lab=low_a}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l43 lab=low_a}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l44 lab=det_en}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l46 lab=vss}
T {same switch in both dividers, so its few hundred ohms cancel in the ratio} 1890 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 250 0 0 {name=R3 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 220 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1800 280 0 1 {name=l48 lab=div_b}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=R4 W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l50 lab=div_b}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l51 lab=low_b}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l52 lab=vss}
T {0.45 of vdda} 1890 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l53 lab=low_b}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l54 lab=det_en}
C {devices/lab_pin.sym} 1820 580 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l57 lab=cmp}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l58 lab=div_a}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l59 lab=tail}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l60 lab=vss}
T {input pair, L 1 for a few mV of offset} 2490 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l61 lab=mir}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l62 lab=div_b}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l63 lab=tail}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -350 0 0 {name=M14 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -380 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2380 -350 0 0 {name=l66 lab=mir}
C {devices/lab_pin.sym} 2420 -320 0 1 {name=l67 lab=cmp}
C {devices/lab_pin.sym} 2420 -350 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 -200 0 0 {name=M15 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -230 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l70 lab=mir}
C {devices/lab_pin.sym} 2420 -170 0 1 {name=l71 lab=mir}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l72 lab=vdd}
T {mirror load} 2490 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M16 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l74 lab=det_en}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l76 lab=vss}
T {tail, a few uA, on only until test_ok rises} 2490 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l78 lab=det_en}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l79 lab=cmp}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l80 lab=vdd}
T {holds cmp high while the detector is off, so rail_good is low and no gate floats} 2490 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 550 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l82 lab=cmp}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l83 lab=rail_good}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l85 lab=rail_good}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l86 lab=cmp}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l88 lab=vss}
T {ok latch} 3200 -320 0 0 0.3 0.3 {}
T {test_ok is set once by rail_good and cleared only by pwr_n, so a droop of the rail on a clock edge never resets the logic} 3200 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -200 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -230 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3180 -200 0 0 {name=l90 lab=pwr_n}
C {devices/lab_pin.sym} 3220 -170 0 1 {name=l91 lab=q_s}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l92 lab=vdd}
T {q = nor(pwr_n, qb)} 3290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -50 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -80 0 1 {name=l93 lab=q_s}
C {devices/lab_pin.sym} 3180 -50 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 3220 -20 0 1 {name=l95 lab=q}
C {devices/lab_pin.sym} 3220 -50 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 1 {name=l97 lab=q}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l98 lab=pwr_n}
C {devices/lab_pin.sym} 3220 130 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 3220 100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 1 {name=l101 lab=q}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l102 lab=qb}
C {devices/lab_pin.sym} 3220 280 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 3220 250 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 400 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l106 lab=rail_good}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l107 lab=qb_s}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l108 lab=vdd}
T {qb = nor(rail_good, q)} 3290 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 550 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 520 0 1 {name=l109 lab=qb_s}
C {devices/lab_pin.sym} 3180 550 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 3220 580 0 1 {name=l111 lab=qb}
C {devices/lab_pin.sym} 3220 550 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 700 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 670 0 1 {name=l113 lab=qb}
C {devices/lab_pin.sym} 3180 700 0 0 {name=l114 lab=rail_good}
C {devices/lab_pin.sym} 3220 730 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3220 700 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 850 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 820 0 1 {name=l117 lab=qb}
C {devices/lab_pin.sym} 3180 850 0 0 {name=l118 lab=q}
C {devices/lab_pin.sym} 3220 880 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3220 850 0 1 {name=l120 lab=vss}
T {detector enable} 3900 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 -200 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l122 lab=pwr_n}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l123 lab=en_s}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l124 lab=vdd}
T {det_en = nor(pwr_n, q): the detector draws current only between test_pwr and test_ok} 3990 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3900 -50 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -80 0 1 {name=l125 lab=en_s}
C {devices/lab_pin.sym} 3880 -50 0 0 {name=l126 lab=q}
C {devices/lab_pin.sym} 3920 -20 0 1 {name=l127 lab=det_en}
C {devices/lab_pin.sym} 3920 -50 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 100 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 70 0 1 {name=l129 lab=det_en}
C {devices/lab_pin.sym} 3880 100 0 0 {name=l130 lab=pwr_n}
C {devices/lab_pin.sym} 3920 130 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 3920 100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 250 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 220 0 1 {name=l133 lab=det_en}
C {devices/lab_pin.sym} 3880 250 0 0 {name=l134 lab=q}
C {devices/lab_pin.sym} 3920 280 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 3920 250 0 1 {name=l136 lab=vss}
T {outputs} 4600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 -200 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l138 lab=q}
C {devices/lab_pin.sym} 4620 -170 0 1 {name=l139 lab=ok_b}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -50 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -80 0 1 {name=l141 lab=ok_b}
C {devices/lab_pin.sym} 4580 -50 0 0 {name=l142 lab=q}
C {devices/lab_pin.sym} 4620 -20 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 4620 -50 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 100 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l146 lab=ok_b}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l147 lab=test_ok}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l148 lab=vdd}
T {drives swdrv, clkgen, the isolation and the reset gate, about 100 fF} 4690 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 250 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 220 0 1 {name=l149 lab=test_ok}
C {devices/lab_pin.sym} 4580 250 0 0 {name=l150 lab=ok_b}
C {devices/lab_pin.sym} 4620 280 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 4620 250 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 400 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 370 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 4580 400 0 0 {name=l154 lab=rst_n}
C {devices/lab_pin.sym} 4620 430 0 1 {name=l155 lab=rst_x}
C {devices/lab_pin.sym} 4620 400 0 1 {name=l156 lab=vdd}
T {rst_x = nand(rst_n, test_ok)} 4690 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 550 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 520 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 4580 550 0 0 {name=l158 lab=test_ok}
C {devices/lab_pin.sym} 4620 580 0 1 {name=l159 lab=rst_x}
C {devices/lab_pin.sym} 4620 550 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4600 700 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 670 0 1 {name=l161 lab=rst_x}
C {devices/lab_pin.sym} 4580 700 0 0 {name=l162 lab=rst_n}
C {devices/lab_pin.sym} 4620 730 0 1 {name=l163 lab=rst_s}
C {devices/lab_pin.sym} 4620 700 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4600 850 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 820 0 1 {name=l165 lab=rst_s}
C {devices/lab_pin.sym} 4580 850 0 0 {name=l166 lab=test_ok}
C {devices/lab_pin.sym} 4620 880 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 4620 850 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 1000 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 970 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 4580 1000 0 0 {name=l170 lab=rst_x}
C {devices/lab_pin.sym} 4620 1030 0 1 {name=l171 lab=rst_n_test}
C {devices/lab_pin.sym} 4620 1000 0 1 {name=l172 lab=vdd}
T {reset of the control flops, a few gates} 4690 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1150 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 1120 0 1 {name=l173 lab=rst_n_test}
C {devices/lab_pin.sym} 4580 1150 0 0 {name=l174 lab=rst_x}
C {devices/lab_pin.sym} 4620 1180 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4620 1150 0 1 {name=l176 lab=vss}
