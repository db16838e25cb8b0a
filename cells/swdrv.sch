v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -360 0 0 {name=p1 lab=p1d}
C {devices/ipin.sym} -400 -320 0 0 {name=p2 lab=p2d}
C {devices/ipin.sym} -400 -280 0 0 {name=p3 lab=v}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=vb}
C {devices/ipin.sym} -400 -200 0 0 {name=p5 lab=da}
C {devices/ipin.sym} -400 -160 0 0 {name=p6 lab=db}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=test}
C {devices/opin.sym} -400 -80 0 0 {name=p8 lab=s_in}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=s_inb}
C {devices/opin.sym} -400 0 0 0 {name=p10 lab=s_a1}
C {devices/opin.sym} -400 40 0 0 {name=p11 lab=s_a1b}
C {devices/opin.sym} -400 80 0 0 {name=p12 lab=s_a0}
C {devices/opin.sym} -400 120 0 0 {name=p13 lab=s_a0b}
C {devices/opin.sym} -400 160 0 0 {name=p14 lab=s_b1}
C {devices/opin.sym} -400 200 0 0 {name=p15 lab=s_b1b}
C {devices/opin.sym} -400 240 0 0 {name=p16 lab=s_b0}
C {devices/opin.sym} -400 280 0 0 {name=p17 lab=s_b0b}
C {devices/opin.sym} -400 320 0 0 {name=p18 lab=s_d1}
C {devices/opin.sym} -400 360 0 0 {name=p19 lab=s_d1b}
C {devices/opin.sym} -400 400 0 0 {name=p20 lab=s_d0}
C {devices/opin.sym} -400 440 0 0 {name=p21 lab=s_d0b}
C {devices/opin.sym} -400 480 0 0 {name=p22 lab=dout}
C {devices/ipin.sym} -400 500 0 0 {name=p25 lab=test_ok}
C {devices/iopin.sym} -400 520 0 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -400 560 0 0 {name=p24 lab=vss}
T {isolation} -40 -160 0 0 0.3 0.3 {}
T {test, da and db float while the test rail is off, and each meets a nand whose series nmos test_ok holds off} -40 -130 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=test}
C {devices/lab_pin.sym} -60 20 0 0 {name=l1a lab=test_ok}
C {devices/lab_pin.sym} 60 0 0 0 {name=l2 lab=normal}
C {sky130_stdcells/inv_1.sym} 200 0 0 0 {name=x1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 0 0 0 {name=l2a lab=normal}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2b lab=test_g}
C {sky130_stdcells/nand2_1.sym} 0 100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 80 0 0 {name=l3 lab=da}
C {devices/lab_pin.sym} -60 120 0 0 {name=l3a lab=test_ok}
C {devices/lab_pin.sym} 60 100 0 0 {name=l4 lab=da_n}
C {sky130_stdcells/inv_1.sym} 200 100 0 0 {name=x2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 100 0 0 {name=l4a lab=da_n}
C {devices/lab_pin.sym} 240 100 0 0 {name=l4b lab=da_g}
C {sky130_stdcells/nand2_1.sym} 0 200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 180 0 0 {name=l5 lab=db}
C {devices/lab_pin.sym} -60 220 0 0 {name=l5a lab=test_ok}
C {devices/lab_pin.sym} 60 200 0 0 {name=l6 lab=db_n}
C {sky130_stdcells/inv_1.sym} 200 200 0 0 {name=x3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 200 0 0 {name=l6a lab=db_n}
C {devices/lab_pin.sym} 240 200 0 0 {name=l6b lab=db_g}
T {phase gating} 340 260 0 0 0.3 0.3 {}
T {each nand is held high by its phase input, so v, da, db and test may move outside that phase} 340 290 0 0 0.2 0.2 {}
T {the true output takes one slow stage and the complement two fast ones, so both cross together} 340 320 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 380 0 0 {name=l7 lab=p1d}
C {devices/lab_pin.sym} 340 420 0 0 {name=l8 lab=normal}
C {devices/lab_pin.sym} 460 400 0 0 {name=l9 lab=s_in_n}
C {sky130_stdcells/inv_1.sym} 800 400 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {8 nmos switch gates, 0.25 ns edges} 900 390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 400 0 0 {name=l10 lab=s_in_n}
C {devices/lab_pin.sym} 840 400 0 0 {name=l11 lab=s_in}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 420 0 0 {name=x6p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 420 0 0 {name=lx6pg lab=s_in_n}
C {devices/lab_pin.sym} 3020 390 0 0 {name=lx6ps lab=vdd}
C {devices/lab_pin.sym} 3020 420 0 0 {name=lx6pb lab=vdd}
C {devices/lab_pin.sym} 3020 450 0 0 {name=lx6pd lab=s_in_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 540 0 0 {name=x6n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 540 0 0 {name=lx6ng lab=s_in_n}
C {devices/lab_pin.sym} 3020 510 0 0 {name=lx6nd lab=s_in_p}
C {devices/lab_pin.sym} 3020 540 0 0 {name=lx6nb lab=vss}
C {devices/lab_pin.sym} 3020 570 0 0 {name=lx6ns lab=vss}
T {complement drivers as single fingered devices, where the kit's inv_2 and inv_4 carry two and four of each} 3000 340 0 0 0.2 0.2 {}
T {inv_2 sized, fast, to match the single inv_1 stage} 3060 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 420 0 0 {name=x7p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 420 0 0 {name=lx7pg lab=s_in_p}
C {devices/lab_pin.sym} 3420 390 0 0 {name=lx7ps lab=vdd}
C {devices/lab_pin.sym} 3420 420 0 0 {name=lx7pb lab=vdd}
C {devices/lab_pin.sym} 3420 450 0 0 {name=lx7pd lab=s_inb}
C {sky130_fd_pr/nfet_01v8.sym} 3400 540 0 0 {name=x7n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 540 0 0 {name=lx7ng lab=s_in_p}
C {devices/lab_pin.sym} 3420 510 0 0 {name=lx7nd lab=s_inb}
C {devices/lab_pin.sym} 3420 540 0 0 {name=lx7nb lab=vss}
C {devices/lab_pin.sym} 3420 570 0 0 {name=lx7ns lab=vss}
T {inv_4 sized, 8 pmos switch gates, twice the nmos load} 3460 410 0 0 0.2 0.2 {}
C {sky130_stdcells/nand3_1.sym} 400 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 560 0 0 {name=l16 lab=p1d}
C {devices/lab_pin.sym} 340 600 0 0 {name=l17 lab=test_g}
C {devices/lab_pin.sym} 340 640 0 0 {name=l18 lab=da_g}
C {devices/lab_pin.sym} 460 600 0 0 {name=l19 lab=s_a1_n}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l20 lab=s_a1_n}
C {devices/lab_pin.sym} 840 600 0 0 {name=l21 lab=s_a1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 620 0 0 {name=x10p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 620 0 0 {name=lx10pg lab=s_a1_n}
C {devices/lab_pin.sym} 3020 590 0 0 {name=lx10ps lab=vdd}
C {devices/lab_pin.sym} 3020 620 0 0 {name=lx10pb lab=vdd}
C {devices/lab_pin.sym} 3020 650 0 0 {name=lx10pd lab=s_a1_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 740 0 0 {name=x10n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 740 0 0 {name=lx10ng lab=s_a1_n}
C {devices/lab_pin.sym} 3020 710 0 0 {name=lx10nd lab=s_a1_p}
C {devices/lab_pin.sym} 3020 740 0 0 {name=lx10nb lab=vss}
C {devices/lab_pin.sym} 3020 770 0 0 {name=lx10ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 620 0 0 {name=x11p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 620 0 0 {name=lx11pg lab=s_a1_p}
C {devices/lab_pin.sym} 3420 590 0 0 {name=lx11ps lab=vdd}
C {devices/lab_pin.sym} 3420 620 0 0 {name=lx11pb lab=vdd}
C {devices/lab_pin.sym} 3420 650 0 0 {name=lx11pd lab=s_a1b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 740 0 0 {name=x11n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 740 0 0 {name=lx11ng lab=s_a1_p}
C {devices/lab_pin.sym} 3420 710 0 0 {name=lx11nd lab=s_a1b}
C {devices/lab_pin.sym} 3420 740 0 0 {name=lx11nb lab=vss}
C {devices/lab_pin.sym} 3420 770 0 0 {name=lx11ns lab=vss}
C {sky130_stdcells/nand3_1.sym} 400 800 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 760 0 0 {name=l26 lab=p1d}
C {devices/lab_pin.sym} 340 800 0 0 {name=l27 lab=test_g}
C {devices/lab_pin.sym} 340 840 0 0 {name=l28 lab=da_n}
C {devices/lab_pin.sym} 460 800 0 0 {name=l29 lab=s_a0_n}
C {sky130_stdcells/inv_1.sym} 800 800 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 800 0 0 {name=l30 lab=s_a0_n}
C {devices/lab_pin.sym} 840 800 0 0 {name=l31 lab=s_a0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 820 0 0 {name=x14p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 820 0 0 {name=lx14pg lab=s_a0_n}
C {devices/lab_pin.sym} 3020 790 0 0 {name=lx14ps lab=vdd}
C {devices/lab_pin.sym} 3020 820 0 0 {name=lx14pb lab=vdd}
C {devices/lab_pin.sym} 3020 850 0 0 {name=lx14pd lab=s_a0_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 940 0 0 {name=x14n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 940 0 0 {name=lx14ng lab=s_a0_n}
C {devices/lab_pin.sym} 3020 910 0 0 {name=lx14nd lab=s_a0_p}
C {devices/lab_pin.sym} 3020 940 0 0 {name=lx14nb lab=vss}
C {devices/lab_pin.sym} 3020 970 0 0 {name=lx14ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 820 0 0 {name=x15p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 820 0 0 {name=lx15pg lab=s_a0_p}
C {devices/lab_pin.sym} 3420 790 0 0 {name=lx15ps lab=vdd}
C {devices/lab_pin.sym} 3420 820 0 0 {name=lx15pb lab=vdd}
C {devices/lab_pin.sym} 3420 850 0 0 {name=lx15pd lab=s_a0b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 940 0 0 {name=x15n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 940 0 0 {name=lx15ng lab=s_a0_p}
C {devices/lab_pin.sym} 3420 910 0 0 {name=lx15nd lab=s_a0b}
C {devices/lab_pin.sym} 3420 940 0 0 {name=lx15nb lab=vss}
C {devices/lab_pin.sym} 3420 970 0 0 {name=lx15ns lab=vss}
C {sky130_stdcells/nand3_1.sym} 400 1000 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 960 0 0 {name=l36 lab=p1d}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l37 lab=test_g}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l38 lab=db_g}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l39 lab=s_b1_n}
C {sky130_stdcells/inv_1.sym} 800 1000 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1000 0 0 {name=l40 lab=s_b1_n}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l41 lab=s_b1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1020 0 0 {name=x18p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 1020 0 0 {name=lx18pg lab=s_b1_n}
C {devices/lab_pin.sym} 3020 990 0 0 {name=lx18ps lab=vdd}
C {devices/lab_pin.sym} 3020 1020 0 0 {name=lx18pb lab=vdd}
C {devices/lab_pin.sym} 3020 1050 0 0 {name=lx18pd lab=s_b1_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1140 0 0 {name=x18n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1140 0 0 {name=lx18ng lab=s_b1_n}
C {devices/lab_pin.sym} 3020 1110 0 0 {name=lx18nd lab=s_b1_p}
C {devices/lab_pin.sym} 3020 1140 0 0 {name=lx18nb lab=vss}
C {devices/lab_pin.sym} 3020 1170 0 0 {name=lx18ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1020 0 0 {name=x19p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 1020 0 0 {name=lx19pg lab=s_b1_p}
C {devices/lab_pin.sym} 3420 990 0 0 {name=lx19ps lab=vdd}
C {devices/lab_pin.sym} 3420 1020 0 0 {name=lx19pb lab=vdd}
C {devices/lab_pin.sym} 3420 1050 0 0 {name=lx19pd lab=s_b1b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1140 0 0 {name=x19n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1140 0 0 {name=lx19ng lab=s_b1_p}
C {devices/lab_pin.sym} 3420 1110 0 0 {name=lx19nd lab=s_b1b}
C {devices/lab_pin.sym} 3420 1140 0 0 {name=lx19nb lab=vss}
C {devices/lab_pin.sym} 3420 1170 0 0 {name=lx19ns lab=vss}
C {sky130_stdcells/nand3_1.sym} 400 1200 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1160 0 0 {name=l46 lab=p1d}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l47 lab=test_g}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l48 lab=db_n}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l49 lab=s_b0_n}
C {sky130_stdcells/inv_1.sym} 800 1200 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1200 0 0 {name=l50 lab=s_b0_n}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l51 lab=s_b0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1220 0 0 {name=x22p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 1220 0 0 {name=lx22pg lab=s_b0_n}
C {devices/lab_pin.sym} 3020 1190 0 0 {name=lx22ps lab=vdd}
C {devices/lab_pin.sym} 3020 1220 0 0 {name=lx22pb lab=vdd}
C {devices/lab_pin.sym} 3020 1250 0 0 {name=lx22pd lab=s_b0_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1340 0 0 {name=x22n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1340 0 0 {name=lx22ng lab=s_b0_n}
C {devices/lab_pin.sym} 3020 1310 0 0 {name=lx22nd lab=s_b0_p}
C {devices/lab_pin.sym} 3020 1340 0 0 {name=lx22nb lab=vss}
C {devices/lab_pin.sym} 3020 1370 0 0 {name=lx22ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1220 0 0 {name=x23p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 1220 0 0 {name=lx23pg lab=s_b0_p}
C {devices/lab_pin.sym} 3420 1190 0 0 {name=lx23ps lab=vdd}
C {devices/lab_pin.sym} 3420 1220 0 0 {name=lx23pb lab=vdd}
C {devices/lab_pin.sym} 3420 1250 0 0 {name=lx23pd lab=s_b0b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1340 0 0 {name=x23n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1340 0 0 {name=lx23ng lab=s_b0_p}
C {devices/lab_pin.sym} 3420 1310 0 0 {name=lx23nd lab=s_b0b}
C {devices/lab_pin.sym} 3420 1340 0 0 {name=lx23nb lab=vss}
C {devices/lab_pin.sym} 3420 1370 0 0 {name=lx23ns lab=vss}
C {sky130_stdcells/nand2_1.sym} 400 1400 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1380 0 0 {name=l56 lab=p2d}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l57 lab=v}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l58 lab=s_d1_n}
C {sky130_stdcells/inv_1.sym} 800 1400 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1400 0 0 {name=l59 lab=s_d1_n}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l60 lab=s_d1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1420 0 0 {name=x26p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 1420 0 0 {name=lx26pg lab=s_d1_n}
C {devices/lab_pin.sym} 3020 1390 0 0 {name=lx26ps lab=vdd}
C {devices/lab_pin.sym} 3020 1420 0 0 {name=lx26pb lab=vdd}
C {devices/lab_pin.sym} 3020 1450 0 0 {name=lx26pd lab=s_d1_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1540 0 0 {name=x26n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1540 0 0 {name=lx26ng lab=s_d1_n}
C {devices/lab_pin.sym} 3020 1510 0 0 {name=lx26nd lab=s_d1_p}
C {devices/lab_pin.sym} 3020 1540 0 0 {name=lx26nb lab=vss}
C {devices/lab_pin.sym} 3020 1570 0 0 {name=lx26ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1420 0 0 {name=x27p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 1420 0 0 {name=lx27pg lab=s_d1_p}
C {devices/lab_pin.sym} 3420 1390 0 0 {name=lx27ps lab=vdd}
C {devices/lab_pin.sym} 3420 1420 0 0 {name=lx27pb lab=vdd}
C {devices/lab_pin.sym} 3420 1450 0 0 {name=lx27pd lab=s_d1b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1540 0 0 {name=x27n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1540 0 0 {name=lx27ng lab=s_d1_p}
C {devices/lab_pin.sym} 3420 1510 0 0 {name=lx27nd lab=s_d1b}
C {devices/lab_pin.sym} 3420 1540 0 0 {name=lx27nb lab=vss}
C {devices/lab_pin.sym} 3420 1570 0 0 {name=lx27ns lab=vss}
C {sky130_stdcells/nand2_1.sym} 400 1600 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1580 0 0 {name=l65 lab=p2d}
C {devices/lab_pin.sym} 340 1620 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l67 lab=s_d0_n}
C {sky130_stdcells/inv_1.sym} 800 1600 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1600 0 0 {name=l68 lab=s_d0_n}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l69 lab=s_d0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 1620 0 0 {name=x30p L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2980 1620 0 0 {name=lx30pg lab=s_d0_n}
C {devices/lab_pin.sym} 3020 1590 0 0 {name=lx30ps lab=vdd}
C {devices/lab_pin.sym} 3020 1620 0 0 {name=lx30pb lab=vdd}
C {devices/lab_pin.sym} 3020 1650 0 0 {name=lx30pd lab=s_d0_p}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1740 0 0 {name=x30n L=0.15 W=1.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2980 1740 0 0 {name=lx30ng lab=s_d0_n}
C {devices/lab_pin.sym} 3020 1710 0 0 {name=lx30nd lab=s_d0_p}
C {devices/lab_pin.sym} 3020 1740 0 0 {name=lx30nb lab=vss}
C {devices/lab_pin.sym} 3020 1770 0 0 {name=lx30ns lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1620 0 0 {name=x31p L=0.15 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3380 1620 0 0 {name=lx31pg lab=s_d0_p}
C {devices/lab_pin.sym} 3420 1590 0 0 {name=lx31ps lab=vdd}
C {devices/lab_pin.sym} 3420 1620 0 0 {name=lx31pb lab=vdd}
C {devices/lab_pin.sym} 3420 1650 0 0 {name=lx31pd lab=s_d0b}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1740 0 0 {name=x31n L=0.15 W=2.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 1740 0 0 {name=lx31ng lab=s_d0_p}
C {devices/lab_pin.sym} 3420 1710 0 0 {name=lx31nd lab=s_d0b}
C {devices/lab_pin.sym} 3420 1740 0 0 {name=lx31nb lab=vss}
C {devices/lab_pin.sym} 3420 1770 0 0 {name=lx31ns lab=vss}
T {bitstream pin} 340 1840 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 400 1900 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {1 pF pad, 1.5 ns fall} 500 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1900 0 0 {name=l74 lab=v}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l75 lab=dout}
