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
C {sky130_stdcells/inv_2.sym} 800 480 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {fast, to match the single inv_1 stage} 900 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 760 480 0 0 {name=l12 lab=s_in_n}
C {devices/lab_pin.sym} 840 480 0 0 {name=l13 lab=s_in_p}
C {sky130_stdcells/inv_4.sym} 1200 480 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {8 pmos switch gates, twice the nmos load} 1300 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1160 480 0 0 {name=l14 lab=s_in_p}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l15 lab=s_inb}
C {sky130_stdcells/nand3_1.sym} 400 600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 560 0 0 {name=l16 lab=p1d}
C {devices/lab_pin.sym} 340 600 0 0 {name=l17 lab=test_g}
C {devices/lab_pin.sym} 340 640 0 0 {name=l18 lab=da_g}
C {devices/lab_pin.sym} 460 600 0 0 {name=l19 lab=s_a1_n}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 600 0 0 {name=l20 lab=s_a1_n}
C {devices/lab_pin.sym} 840 600 0 0 {name=l21 lab=s_a1}
C {sky130_stdcells/inv_2.sym} 800 680 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 680 0 0 {name=l22 lab=s_a1_n}
C {devices/lab_pin.sym} 840 680 0 0 {name=l23 lab=s_a1_p}
C {sky130_stdcells/inv_4.sym} 1200 680 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 680 0 0 {name=l24 lab=s_a1_p}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l25 lab=s_a1b}
C {sky130_stdcells/nand3_1.sym} 400 800 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 760 0 0 {name=l26 lab=p1d}
C {devices/lab_pin.sym} 340 800 0 0 {name=l27 lab=test_g}
C {devices/lab_pin.sym} 340 840 0 0 {name=l28 lab=da_n}
C {devices/lab_pin.sym} 460 800 0 0 {name=l29 lab=s_a0_n}
C {sky130_stdcells/inv_1.sym} 800 800 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 800 0 0 {name=l30 lab=s_a0_n}
C {devices/lab_pin.sym} 840 800 0 0 {name=l31 lab=s_a0}
C {sky130_stdcells/inv_2.sym} 800 880 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 880 0 0 {name=l32 lab=s_a0_n}
C {devices/lab_pin.sym} 840 880 0 0 {name=l33 lab=s_a0_p}
C {sky130_stdcells/inv_4.sym} 1200 880 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 880 0 0 {name=l34 lab=s_a0_p}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l35 lab=s_a0b}
C {sky130_stdcells/nand3_1.sym} 400 1000 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 960 0 0 {name=l36 lab=p1d}
C {devices/lab_pin.sym} 340 1000 0 0 {name=l37 lab=test_g}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l38 lab=db_g}
C {devices/lab_pin.sym} 460 1000 0 0 {name=l39 lab=s_b1_n}
C {sky130_stdcells/inv_1.sym} 800 1000 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1000 0 0 {name=l40 lab=s_b1_n}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l41 lab=s_b1}
C {sky130_stdcells/inv_2.sym} 800 1080 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1080 0 0 {name=l42 lab=s_b1_n}
C {devices/lab_pin.sym} 840 1080 0 0 {name=l43 lab=s_b1_p}
C {sky130_stdcells/inv_4.sym} 1200 1080 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1080 0 0 {name=l44 lab=s_b1_p}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l45 lab=s_b1b}
C {sky130_stdcells/nand3_1.sym} 400 1200 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1160 0 0 {name=l46 lab=p1d}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l47 lab=test_g}
C {devices/lab_pin.sym} 340 1240 0 0 {name=l48 lab=db_n}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l49 lab=s_b0_n}
C {sky130_stdcells/inv_1.sym} 800 1200 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1200 0 0 {name=l50 lab=s_b0_n}
C {devices/lab_pin.sym} 840 1200 0 0 {name=l51 lab=s_b0}
C {sky130_stdcells/inv_2.sym} 800 1280 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1280 0 0 {name=l52 lab=s_b0_n}
C {devices/lab_pin.sym} 840 1280 0 0 {name=l53 lab=s_b0_p}
C {sky130_stdcells/inv_4.sym} 1200 1280 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1280 0 0 {name=l54 lab=s_b0_p}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l55 lab=s_b0b}
C {sky130_stdcells/nand2_1.sym} 400 1400 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1380 0 0 {name=l56 lab=p2d}
C {devices/lab_pin.sym} 340 1420 0 0 {name=l57 lab=v}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l58 lab=s_d1_n}
C {sky130_stdcells/inv_1.sym} 800 1400 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1400 0 0 {name=l59 lab=s_d1_n}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l60 lab=s_d1}
C {sky130_stdcells/inv_2.sym} 800 1480 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1480 0 0 {name=l61 lab=s_d1_n}
C {devices/lab_pin.sym} 840 1480 0 0 {name=l62 lab=s_d1_p}
C {sky130_stdcells/inv_4.sym} 1200 1480 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1480 0 0 {name=l63 lab=s_d1_p}
C {devices/lab_pin.sym} 1240 1480 0 0 {name=l64 lab=s_d1b}
C {sky130_stdcells/nand2_1.sym} 400 1600 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 340 1580 0 0 {name=l65 lab=p2d}
C {devices/lab_pin.sym} 340 1620 0 0 {name=l66 lab=vb}
C {devices/lab_pin.sym} 460 1600 0 0 {name=l67 lab=s_d0_n}
C {sky130_stdcells/inv_1.sym} 800 1600 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1600 0 0 {name=l68 lab=s_d0_n}
C {devices/lab_pin.sym} 840 1600 0 0 {name=l69 lab=s_d0}
C {sky130_stdcells/inv_2.sym} 800 1680 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 760 1680 0 0 {name=l70 lab=s_d0_n}
C {devices/lab_pin.sym} 840 1680 0 0 {name=l71 lab=s_d0_p}
C {sky130_stdcells/inv_4.sym} 1200 1680 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1680 0 0 {name=l72 lab=s_d0_p}
C {devices/lab_pin.sym} 1240 1680 0 0 {name=l73 lab=s_d0b}
T {bitstream pin} 340 1840 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 400 1900 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
T {1 pF pad, 1.5 ns fall} 500 1890 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 1900 0 0 {name=l74 lab=v}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l75 lab=dout}
