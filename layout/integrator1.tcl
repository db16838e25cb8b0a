cellname rename (UNNAMED) integrator1
load integrator1
file delete -force build/layout/integrator1.gds

set gap 2.6
set pitch 0.7
set devices {}
set caps {}
set pins {}
set columns {}
set cuts {}
array set cursor {A 0.0 B 0.0 top 0.0 bottom 0.0}

proc q {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# cuts go in last, because metal painted over a contact afterwards erases it
proc cut {layer x y hw {hh ""}} {
    global cuts
    if {$hh eq ""} { set hh $hw }
    lappend cuts [list $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]]
}

# metal overlaps of each via stretched one way for the directional rules
proc via1 {x y} {
    set x [q $x]
    set y [q $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    set x [q $x]
    set y [q $y]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    cut via2 $x $y 0.14
}

# metal4 onto a track
proc landing {x y} {
    set x [q $x]
    set y [q $y]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via2 $x $y
    cut via3 $x $y 0.16
}

# new cells start away from the placed ones, because magic refuses an equal cell on top of
# another
proc generate {args} {
    global cursor
    set x [q [expr {$cursor(A) + $cursor(B) + $cursor(top) + $cursor(bottom)}]]
    box ${x}um -500um ${x}um -500um
    magic::gencell {*}$args
    select cell [lindex $args 1]
    set b [box values]
    return [list [expr {([lindex $b 2] - [lindex $b 0]) * 0.0025}] \
                 [expr {([lindex $b 3] - [lindex $b 1]) * 0.0025}]]
}

array set model {
    n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
    p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt
}

# transistor, w per finger, guard ring as bulk
proc mos {name type w l nf d g s b} {
    global model row cursor gap devices
    lassign [generate sky130::$model($type) $name w $w l $l nf $nf guard 1 full_metal 1] hw hh
    lappend devices [list $name $row $cursor($row) $hw $hh $type $w $l $nf $d $g $s $b]
    set cursor($row) [expr {$cursor($row) + 2 * $hw + $gap}]
}

# dummy at the end of a matched group
proc dummy {name type w l net} {
    mos $name $type $w $l 1 $net $net $net $net
}

# MIM unit, "-" for a dummy on vss
proc cap {name w top bottom flip} {
    global caprow cursor caps
    lassign [generate sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w] hw hh
    lappend caps [list $name $caprow $cursor($caprow) $hw $hh $w $top $bottom $flip]
    set cursor($caprow) [expr {$cursor($caprow) + 2 * $hw + 2.0}]
}

# gate contact height
proc gate_y {type w} {
    return [q [expr {$w / 2.0 + ([string index $type 0] eq "p" ? 0.32 : 0.275)}]]
}

# row A, below the bus: ota1 pmos and power-down, then cmfb1 and the output reset
set row A
dummy ota_dl0 p 12 2 vdd
mos ota_m12a p 12 2 4 ota_loadp ota_vbp vdd vdd
mos ota_m13a p 12 2 4 ota_loadn ota_vbp vdd vdd
mos ota_m13b p 12 2 4 ota_loadn ota_vbp vdd vdd
mos ota_m12b p 12 2 4 ota_loadp ota_vbp vdd vdd
dummy ota_dl1 p 12 2 vdd
dummy ota_dc0 pl 7.5 1 vdd
mos ota_m10a pl 7.5 1 4 outp ota_vcp ota_loadp vdd
mos ota_m11a pl 7.5 1 4 outn ota_vcp ota_loadn vdd
mos ota_m11b pl 7.5 1 4 outn ota_vcp ota_loadn vdd
mos ota_m10b pl 7.5 1 4 outp ota_vcp ota_loadp vdd
dummy ota_dc1 pl 7.5 1 vdd
dummy ota_di0 pl 7.5 0.5 ota_tail
mos ota_m1a pl 7.5 0.5 8 ota_foldn vgn ota_tail ota_tail
mos ota_m2a pl 7.5 0.5 8 ota_foldp vgp ota_tail ota_tail
mos ota_m2b pl 7.5 0.5 8 ota_foldp vgp ota_tail ota_tail
mos ota_m1b pl 7.5 0.5 8 ota_foldn vgn ota_tail ota_tail
dummy ota_di1 pl 7.5 0.5 ota_tail
mos ota_m3 p 12.75 2 16 ota_tail ota_vbp vdd vdd
mos ota_m35 pl 7.5 0.5 1 ota_repfold vgn ota_reptail ota_reptail
mos ota_m36 pl 7.5 0.5 1 ota_repfold vgp ota_reptail ota_reptail
mos ota_m34 p 12.75 2 1 ota_reptail ota_vbp vdd vdd
mos ota_m21 p 12 2 1 ota_repload ota_vbp vdd vdd
mos ota_m22 pl 7.5 1 1 cmref ota_vcp ota_repload vdd
mos ota_m16 p 10 2 3 ota_vbp ota_vbp vdd vdd
mos ota_m17 p 6 2 1 ota_vcn ota_vbp vdd vdd
mos ota_m20 pl 1.4 4 1 ota_vcp ota_vcp vdd vdd
mos ota_m27 p 2 0.15 1 ota_enb en vdd vdd
mos ota_m32 p 1 0.5 1 ota_vbp en vdd vdd
mos ota_m33 p 1 0.5 1 ota_vcp en vdd vdd
mos ota_m26 n 1 0.15 1 ota_enb en vss vss
mos ota_m28 n 1 0.5 1 ib ota_enb vss vss
mos ota_m29 n 1 0.5 1 ota_vcn ota_enb vss vss
mos ota_m31 n 1 0.5 1 cmref ota_enb vss vss
mos cmfb_m7 nl 1 0.15 1 cmfb_rpp p1 outp vss
mos cmfb_m8 pl 2 0.35 1 cmfb_rpp p1b outp vdd
mos cmfb_m9 nl 1 0.15 1 cmfb_rpn p1 outp vss
mos cmfb_m10 pl 2 0.35 1 cmfb_rpn p1b outp vdd
mos cmfb_m1 pl 2 0.35 1 cmfb_rpp p2b refp vdd
mos cmfb_m2 n 1 0.15 1 cmfb_rpn p2 refn vss
mos cmfb_m15 nl 0.5 0.15 1 cmfb_ctl p1 cmfb_sc vss
mos cmfb_m16 pl 0.42 0.35 1 cmfb_ctl p1b cmfb_sc vdd
mos cmfb_m5 nl 0.5 0.15 1 cmfb_ctl p2 cmref vss
mos cmfb_m3 pl 2 0.35 1 cmfb_rnp p2b refp vdd
mos cmfb_m4 n 1 0.15 1 cmfb_rnn p2 refn vss
mos cmfb_m11 nl 1 0.15 1 cmfb_rnp p1 outn vss
mos cmfb_m12 pl 2 0.35 1 cmfb_rnp p1b outn vdd
mos cmfb_m13 nl 1 0.15 1 cmfb_rnn p1 outn vss
mos cmfb_m14 pl 2 0.35 1 cmfb_rnn p1b outn vdd
mos ro0_m1 nl 1 0.15 1 outp rst outn vss
mos ro0_m2 pl 2 0.35 1 outn rstb outp vdd
mos ro1_m1 nl 1 0.15 1 outp rst outn vss
mos ro1_m2 pl 2 0.35 1 outn rstb outp vdd

# row B, above the bus: p-side switches, ota1 nmos, n-side switches mirrored. Half B's
# switches run in reverse order, so that the top-plate switches of the two halves meet and
# no column of one half's bottom plate runs beside the other half's top plate
set row B
mos in_ap_m1 nl 1 0.15 1 inp s_in ba_p vss
mos in_ap_m2 pl 2 0.35 1 ba_p s_inb inp vdd
mos sp_ap_m1 p 2 0.15 1 ba_p s_a1b refp vdd
mos dp_ap_m1 p 2 0.15 1 ba_p s_d1b refp vdd
mos sn_ap_m1 n 1 0.15 1 refn s_a0 ba_p vss
mos dn_ap_m1 n 1 0.15 1 refn s_d0 ba_p vss
mos tc_ap_m1 n 1 0.15 1 ta_p p1 vcmi vss
mos ts_ap_m1 n 1 0.15 1 ta_p p2 vgp vss
mos ts_bp_m1 n 1 0.15 1 tb_p p2 vgp vss
mos tc_bp_m1 n 1 0.15 1 tb_p p1 vcmi vss
mos dn_bp_m1 n 1 0.15 1 refn s_d0 bb_p vss
mos sn_bp_m1 n 1 0.15 1 refn s_b0 bb_p vss
mos dp_bp_m1 p 2 0.15 1 bb_p s_d1b refp vdd
mos sp_bp_m1 p 2 0.15 1 bb_p s_b1b refp vdd
mos in_bp_m2 pl 2 0.35 1 bb_p s_inb inp vdd
mos in_bp_m1 nl 1 0.15 1 inp s_in bb_p vss
mos rs_p_m1 n 1 0.15 1 vgp rst vcmi vss
dummy ota_dn0 n 7.5 1 vss
mos ota_m8a n 7.5 1 2 outp ota_vcn ota_foldp vss
mos ota_m9a n 7.5 1 2 outn ota_vcn ota_foldn vss
mos ota_m9b n 7.5 1 2 outn ota_vcn ota_foldn vss
mos ota_m8b n 7.5 1 2 outp ota_vcn ota_foldp vss
dummy ota_dn1 n 7.5 1 vss
dummy ota_ds0 n 9.6 4 vss
mos ota_m4a n 9.6 4 2 ota_foldp ib vss vss
mos ota_m5a n 9.6 4 2 ota_foldn ib vss vss
mos ota_m5b n 9.6 4 2 ota_foldn ib vss vss
mos ota_m4b n 9.6 4 2 ota_foldp ib vss vss
dummy ota_ds1 n 9.6 4 vss
dummy ota_dm0 n 12.8 4 vss
mos ota_m6 n 12.8 4 1 ota_foldp cmfb_ota vss vss
mos ota_m7 n 12.8 4 1 ota_foldn cmfb_ota vss vss
dummy ota_dm1 n 12.8 4 vss
mos ota_m14 n 8 4 1 ib ib vss vss
mos ota_m15 n 8 4 1 ota_vbp ib vss vss
mos ota_m24 n 6 5 1 ota_repfold ib vss vss
mos ota_m25 n 3.5 8 1 ota_repfold cmref vss vss
mos ota_m23 n 3.75 1 1 cmref ota_vcn ota_repfold vss
mos ota_m19 n 1.6 4 1 ota_vcp ib vss vss
mos ota_m18 n 0.78 8 1 ota_vcn ota_vcn vss vss
mos ota_m30 n 0.42 0.5 1 cmfb_ota ota_enb vgn vss
mos ota_m37 n 0.42 0.5 1 cmfb_ota ota_enb vgp vss
mos ota_m38 n 0.42 0.5 1 outp ota_enb vss vss
mos ota_m39 n 0.42 0.5 1 outn ota_enb vss vss
mos rs_n_m1 n 1 0.15 1 vgn rst vcmi vss
mos in_bn_m1 nl 1 0.15 1 inn s_in bb_n vss
mos in_bn_m2 pl 2 0.35 1 bb_n s_inb inn vdd
mos sp_bn_m1 p 2 0.15 1 bb_n s_b0b refp vdd
mos dp_bn_m1 p 2 0.15 1 bb_n s_d0b refp vdd
mos sn_bn_m1 n 1 0.15 1 refn s_b1 bb_n vss
mos dn_bn_m1 n 1 0.15 1 refn s_d1 bb_n vss
mos tc_bn_m1 n 1 0.15 1 tb_n p1 vcmi vss
mos ts_bn_m1 n 1 0.15 1 tb_n p2 vgn vss
mos ts_an_m1 n 1 0.15 1 ta_n p2 vgn vss
mos tc_an_m1 n 1 0.15 1 ta_n p1 vcmi vss
mos dn_an_m1 n 1 0.15 1 refn s_d1 ba_n vss
mos sn_an_m1 n 1 0.15 1 refn s_a1 ba_n vss
mos dp_an_m1 p 2 0.15 1 ba_n s_d0b refp vdd
mos sp_an_m1 p 2 0.15 1 ba_n s_a0b refp vdd
mos in_an_m2 pl 2 0.35 1 ba_n s_inb inn vdd
mos in_an_m1 nl 1 0.15 1 inn s_in ba_n vss

# sub-DCCs over row B between Ci1 units, p side on the left and n side its mirror image.
# each 0.5 pF sub-DCC is two 11.12 um units, which together have the area plus perimeter
# of one 15.8 um unit. A unit's bottom-plate strip faces the next unit's top plate, so
# the strips turn to put each half's strips before two top plates: A's before both B
# units, B's joined between the B units
set caprow top
foreach i {8 9} { cap ci_p$i 15.8 vgp fbp 0 }
cap dum_p0 11.12 - - 0
cap cap_ap0 11.12 ta_p ba_p 0
cap cap_bp0 11.12 tb_p bb_p 0
cap cap_bp1 11.12 tb_p bb_p 1
cap cap_ap1 11.12 ta_p ba_p 1
cap dum_p1 11.12 - - 1
cap cmfb_c3 8.5 cmfb_ctl cmfb_rpp 0
cap cmfb_c4 8.5 cmfb_ctl cmfb_rpn 0
cap cmfb_c1 7 cmfb_sc outp 0
cap cmfb_c2 7 cmfb_sc outn 1
cap cmfb_c6 8.5 cmfb_ctl cmfb_rnn 1
cap cmfb_c5 8.5 cmfb_ctl cmfb_rnp 1
cap dum_n1 11.12 - - 0
cap cap_an1 11.12 ta_n ba_n 0
cap cap_bn1 11.12 tb_n bb_n 0
cap cap_bn0 11.12 tb_n bb_n 1
cap cap_an0 11.12 ta_n ba_n 1
cap dum_n0 11.12 - - 1
foreach i {9 8} { cap ci_n$i 15.8 vgn fbn 1 }

# the rest of Ci1 under row A, mirrored the same way
set caprow bottom
cap dum_p2 15.8 - - 0
foreach i {0 1 2 3 4 5 6 7} { cap ci_p$i 15.8 vgp fbp 0 }
foreach i {7 6 5 4 3 2 1 0} { cap ci_n$i 15.8 vgn fbn 1 }
cap dum_n2 15.8 - - 1

# rows centred on the widest
set width 0.0
foreach r {A B top bottom} { set width [expr {max($width, $cursor($r))}] }
foreach r {A B top bottom} { set shift($r) [q [expr {($width - $cursor($r)) / 2.0}]] }

# track spans. Each device row reaches its own bus of metal2 tracks on metal3 columns,
# so that columns from the two rows never meet, and a net on both buses is linked once.
proc widen {bus net a b} {
    global span
    if {$net eq "-"} { return }
    if {[info exists span($bus,$net)]} {
        lassign $span($bus,$net) a0 b0
        set a [expr {min($a, $a0)}]
        set b [expr {max($b, $b0)}]
    }
    set span($bus,$net) [list $a $b]
}
set rail_x -4.0
widen A vss $rail_x $rail_x
foreach dev $devices {
    lassign $dev name r x hw hh type w l nf d g s b
    set x [expr {$x + $shift($r)}]
    foreach net [list $d $g $s $b] { widen $r $net [expr {$x - 1.6}] [expr {$x + 2 * $hw + 0.8}] }
}
set capbus(bottom) A
set capbus(top) B
foreach c $caps {
    lassign $c name r x hw hh w t b
    set x [expr {$x + $shift($r)}]
    foreach net [list $t $b] { widen $capbus($r) $net $x [expr {$x + 2 * $hw}] }
}
set linked {}
foreach key [array names span A,*] {
    set net [string range $key 2 end]
    if {[info exists span(B,$net)]} {
        lappend linked $net
        lassign $span(A,$net) a0 b0
        lassign $span(B,$net) a1 b1
        set span(A,$net) [list [expr {min($a0, $a1)}] [expr {max($b0, $b1)}]]
        set span(B,$net) $span(A,$net)
    }
}

# left-edge packing onto tracks in bands: linked nets next to the other bus, then the
# capacitor nets, whose metal4 drops cross the rest of the bus and land where few
# columns pass. The summing nodes get tracks of their own with an empty track on each
# side, because a few femtofarads from vgp or vgn to an output or a switched plate
# already show in the loop gain and the first step. A band of slots gives nets fixed
# tracks, with an empty list for a spare track and the word shield for a vss track.
proc pack {bus bands} {
    global span track shields
    set ends {}
    foreach nets $bands {
        if {[lindex $nets 0] eq "slots"} {
            foreach slot [lrange $nets 1 end] {
                if {$slot eq "shield"} {
                    lappend shields($bus) [llength $ends]
                } else {
                    foreach net $slot { set track($bus,$net) [llength $ends] }
                }
                lappend ends 1e9
            }
            continue
        }
        set first [llength $ends]
        foreach net [lsort -command {apply {{m n} {
                upvar bus bus
                global span
                expr {[lindex $span($bus,$m) 0] < [lindex $span($bus,$n) 0] ? -1 : 1}
            }}} $nets] {
            lassign $span($bus,$net) a b
            if {$net in {vgp vgn}} {
                if {[lindex $ends end] != 1e9} { lappend ends 1e9 }
                set track($bus,$net) [llength $ends]
                lappend ends 1e9 1e9
                continue
            }
            set track($bus,$net) [llength $ends]
            for {set t $first} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 1.5 < $a} {
                    set track($bus,$net) $t
                    break
                }
            }
            if {$track($bus,$net) == [llength $ends]} { lappend ends $b } else { lset ends $track($bus,$net) $b }
        }
    }
    return [llength $ends]
}
foreach bus {A B} {
    set capnets($bus) {}
    set links($bus) {}
    set others($bus) {}
}
foreach c $caps {
    lassign $c name r x hw hh w t b
    foreach net [list $t $b] {
        if {$net ne "-" && [lsearch $capnets($capbus($r)) $net] < 0} { lappend capnets($capbus($r)) $net }
    }
}
foreach key [array names span] {
    lassign [split $key ,] bus net
    if {[lsearch $capnets($bus) $net] >= 0} { continue }
    if {[lsearch $linked $net] >= 0} { lappend links($bus) $net } else { lappend others($bus) $net }
}
set tracks(A) [pack A [list $others(A) $capnets(A) $links(A)]]

# the sub-DCC plates of both sides share tracks, so that each plate sees the same
# neighbours as its mirror image. A top plate floats while s_in falls and keeps any
# charge coupled from a nearby track as an input offset. The two top plates of a side act
# as one node, so a bottom plate's coupling to either adds to its half's capacitor, and
# the nearer bottom plate would shield the farther one. The top plates therefore sit
# between two vss shield tracks, away from the bottom plates and every other net.
set plates {ta_p tb_p ba_p bb_p ta_n tb_n ba_n bb_n}
set shields(B) {}
set plate_slots [list slots {} {ba_p ba_n} {bb_p bb_n} {} shield {} {ta_p ta_n} {} {tb_p tb_n} {} shield {}]
set capnets(B) [lmap net $capnets(B) { expr {$net in $plates ? [continue] : $net} }]
set tracks(B) [pack B [list $links(B) $plate_slots $capnets(B) $others(B)]]

# heights: row A centred on y = 0, then the two buses, row B and the capacitor rows
set top_a 0.0
set low_a 0.0
set top_b 0.0
set reach_b 0.0
foreach dev $devices {
    lassign $dev name r x hw hh type w
    set yg [gate_y $type $w]
    if {$r eq "A"} {
        set top_a [expr {max($top_a, $yg + 0.23)}]
        set low_a [expr {max($low_a, $hh)}]
    } else {
        set reach_b [expr {max($reach_b, $yg + 0.23)}]
        set top_b [expr {max($top_b, $hh)}]
    }
}
set bus_y(A) [q [expr {$top_a + 0.8}]]
set bus_y(B) [q [expr {$bus_y(A) + $tracks(A) * $pitch + 1.2}]]
proc track_y {bus net} {
    global bus_y track pitch
    return [q [expr {$bus_y($bus) + 0.5 + $track($bus,$net) * $pitch}]]
}
set row_b [q [expr {$bus_y(B) + $tracks(B) * $pitch + 0.8 + $reach_b}]]
set cap_top_y [q [expr {$row_b + $top_b + 2.0}]]
set cap_bottom_y [q [expr {-$low_a - 2.0}]]

# a device, its strips onto metal2 bars and its terminals onto metal3 columns
proc wire {dev} {
    global shift row_b pins
    lassign $dev name r x hw hh type w l nf d g s b
    set x [expr {$x + $shift($r)}]
    set cy [expr {$r eq "A" ? 0.0 : $row_b}]
    set dir [expr {$r eq "A" ? 1 : -1}]
    select cell $name
    move to [q $x]um [q [expr {$cy - $hh}]]um

    set cx [q [expr {$x + $hw}]]
    set rx [expr {$hw - 0.265}]
    set p [expr {($nf > 1 && $l < 0.185 ? 0.185 : $l) + 0.29}]
    set yg [gate_y $type $w]
    if {$w >= 1.0} {
        set yd [q [expr {$w / 4.0}]]
        set ys [expr {-$yd}]
        set yb $ys
    } else {
        set yd 0.0
        set ys 0.0
        set yb -0.6
    }

    # drains on the even strips, sources on the odd ones
    set x0 [expr {$cx - $nf * $p / 2.0}]
    set xd [expr {$cx - $rx - 0.75}]
    set xs [expr {$cx + $rx + 0.75}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$x0 + $i * $p}]
        if {$i % 2 == 0} {
            via1 $xi [expr {$cy + $yd}]
            set xdmax $xi
        } else {
            via1 $xi [expr {$cy + $ys}]
            if {![info exists xsmin]} { set xsmin $xi }
        }
    }
    rect m2 $xd [expr {$cy + $yd - 0.16}] $xdmax [expr {$cy + $yd + 0.16}]
    rect m2 $xsmin [expr {$cy + $ys - 0.16}] $xs [expr {$cy + $ys + 0.16}]
    lappend pins [list $d $xd [expr {$cy + $yd}] $r]
    lappend pins [list $s $xs [expr {$cy + $ys}] $r]

    # gate contacts joined along top and bottom, the side facing the bus taken out
    set half [expr {max($l - 0.04, 0.4) / 2.0}]
    foreach y [list $yg -$yg] {
        rect m1 [expr {$x0 + $p / 2.0 - $half}] [expr {$cy + $y - 0.115}] \
            [expr {$x0 + ($nf - 0.5) * $p + $half}] [expr {$cy + $y + 0.115}]
    }
    set xg [expr {$x0 + (int($nf / 2) + 0.5) * $p}]
    set yv [expr {$cy + $dir * ($yg + 0.045)}]
    via1 $xg $yv
    lappend pins [list $g $xg $yv $r]

    # guard ring on its left side
    set xr [expr {$cx - $rx}]
    set xb [expr {$cx - $rx - 1.55}]
    set y [expr {$cy + $yb}]
    rect m1 [expr {$xr - 0.115}] [expr {$y - 0.31}] [expr {$xr + 0.115}] [expr {$y + 0.31}]
    cut mcon $xr $y 0.085 0.25
    via1 $xr $y
    rect m2 $xb [expr {$y - 0.16}] $xr [expr {$y + 0.16}]
    lappend pins [list $b $xb $y $r]
}

foreach dev $devices { wire $dev }

# device columns
foreach pin $pins {
    lassign $pin net px py bus
    set px [q $px]
    set py [q $py]
    set ty [track_y $bus $net]
    rect m3 [expr {$px - 0.17}] $py [expr {$px + 0.17}] $ty
    via2 $px $py
    via2 $px $ty
    lappend columns [list m3 $px [expr {min($py, $ty) - 0.17}] [expr {max($py, $ty) + 0.17}] 0.17]
}

# room for a piece of metal
proc clear {layer x hw y1 y2} {
    global columns
    foreach c $columns {
        lassign $c m cx c1 c2 chw
        if {$m ne $layer} { continue }
        if {abs($cx - $x) < $hw + $chw + 0.35 && $c2 + 0.35 > $y1 && $c1 - 0.35 < $y2} { return 0 }
    }
    return 1
}

# free x nearest x0 for a metal4 drop from y1 to its landing at ty, or a metal3 link
proc find {x0 a b y1 ty {layer m4} {y2 ""}} {
    for {set k 0} {$k < 2000} {incr k} {
        set xc [expr {$x0 + ($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.1}]
        if {$xc < $a || $xc > $b} { continue }
        if {$k > 0 && abs($xc - $x0) < 0.6} { continue }
        if {$layer eq "m3"} {
            if {[clear m3 $xc 0.17 [expr {$ty - 0.17}] [expr {$y2 + 0.17}]]} { return [q $xc] }
            continue
        }
        if {[clear m3 $xc 0.25 [expr {$ty - 0.25}] [expr {$ty + 0.25}]] &&
            [clear m4 $xc 0.25 [expr {min($y1, $ty) - 0.25}] [expr {max($y1, $ty) + 0.25}]] &&
            [clear m4 [expr {($x0 + $xc) / 2.0}] [expr {abs($x0 - $xc) / 2.0 + 0.25}] \
                [expr {$y1 - 0.25}] [expr {$y1 + 0.25}]]} {
            return [q $xc]
        }
    }
    error "no place near $x0 ($a to $b) for a $layer piece to $ty"
}

proc drop {bus net x y1 ty} {
    global columns pins
    rect m4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $ty
    landing $x $ty
    lappend columns [list m4 $x [expr {min($y1, $ty) - 0.25}] [expr {max($y1, $ty) + 0.25}] 0.25]
    lappend columns [list m3 $x [expr {$ty - 0.25}] [expr {$ty + 0.25}] 0.25]
    lappend pins [list $net $x $ty $bus]
}

# capacitor drops over the devices, clear of the vss rail at the left end
set strips {}
set rails {}
lappend columns [list m4 $rail_x -1000.0 1000.0 0.4]
foreach c $caps {
    lassign $c name r x hw hh w t b flip
    set x [expr {$x + $shift($r)}]
    set up [expr {$r eq "top"}]
    set y [expr {$up ? $cap_top_y : $cap_bottom_y - 2 * $hh}]
    select cell $name
    if {$flip} { sideways }
    move to [q $x]um [q $y]um
    set cx [expr {$x + $hw}]
    set cy [expr {$y + $hh}]
    set s [expr {$flip ? -1 : 1}]
    set side [expr {$up ? -1 : 1}]
    set t1 [expr {$cx + $s * (-$w / 2.0 - 0.535)}]
    set t2 [expr {$cx + $s * ($w / 2.0 - 0.925)}]
    set strip [expr {$cx + $s * ($w / 2.0 + 0.67)}]
    set edge [expr {$cy + $side * ($w / 2.0 - 0.195 - 0.6)}]
    set strip_end [expr {$cy + $side * ($w / 2.0 + 0.14 - 0.3)}]
    set jog [expr {$cy + $side * ($hh + 1.0)}]

    if {$t eq "-"} {
        rect m4 [expr {$cx + $s * ($w / 2.0 - 1.2)}] [expr {$cy - 1.0}] $strip [expr {$cy + 1.0}]
        lappend rails [list [expr {($t1 + $t2) / 2.0}] [expr {$cy - $side * ($w / 2.0 - 0.8)}] $up]
        continue
    }

    set bus $capbus($r)
    set ty [track_y $bus $t]
    set xt [find [expr {($t1 + $t2) / 2.0}] [expr {min($t1, $t2) + 0.6}] [expr {max($t1, $t2) - 0.6}] $edge $ty]
    drop $bus $t $xt $edge $ty

    # bottom plate from its side strip, past the top drop
    set ty [track_y $bus $b]
    if {$flip} {
        set xb [find $strip [expr {$x - 8.0}] [expr {$xt - 1.0}] $jog $ty]
    } else {
        set xb [find $strip [expr {$xt + 1.0}] [expr {$x + 2 * $hw + 8.0}] $jog $ty]
    }
    rect m4 [expr {$strip - 0.24}] $strip_end [expr {$strip + 0.24}] [expr {$jog + $side * 0.25}]
    foreach other $strips {
        lassign $other net xo
        if {$net eq $b && abs($xo - $strip) < 1.5} {
            rect m4 [expr {min($xo, $strip) - 0.24}] $strip_end [expr {max($xo, $strip) + 0.24}] \
                [expr {$jog + $side * 0.25}]
        }
    }
    lappend strips [list $b $strip]
    lappend columns [list m4 $strip [expr {min($strip_end, $jog)}] [expr {max($strip_end, $jog)}] 0.24]
    rect m4 [expr {min($strip - 0.24, $xb - 0.25)}] [expr {$jog - 0.25}] \
        [expr {max($strip + 0.24, $xb + 0.25)}] [expr {$jog + 0.25}]
    lappend columns [list m4 [expr {($strip + $xb) / 2.0}] [expr {$jog - 0.25}] [expr {$jog + 0.25}] \
        [expr {abs($strip - $xb) / 2.0 + 0.25}]]
    drop $bus $b $xb $jog $ty
}

# vss rails for the dummies
set rail_top $cap_top_y
set rail_bottom $cap_bottom_y
foreach c $caps {
    lassign $c name r x hw hh
    if {$r eq "top"} { set rail_top [expr {max($rail_top, $cap_top_y + 2 * $hh + 1.5)}] }
    if {$r eq "bottom"} { set rail_bottom [expr {min($rail_bottom, $cap_bottom_y - 2 * $hh - 1.5)}] }
}
set right $rail_x
foreach rail $rails {
    lassign $rail rx ry up
    set ry2 [expr {$up ? $rail_top : $rail_bottom}]
    rect m4 [expr {$rx - 0.4}] $ry [expr {$rx + 0.4}] $ry2
    set right [expr {max($right, $rx + 0.4)}]
}
foreach ry [list $rail_top $rail_bottom] {
    rect m4 $rail_x [expr {$ry - 0.4}] $right [expr {$ry + 0.4}]
}
rect m4 [expr {$rail_x - 0.4}] [expr {$rail_bottom - 0.4}] [expr {$rail_x + 0.4}] [expr {$rail_top + 0.4}]
landing $rail_x [track_y A vss]
lappend pins [list vss $rail_x [track_y A vss] A]

# links between the two tracks of a net
foreach net $linked {
    set ya [track_y A $net]
    set yb [track_y B $net]
    lassign $span(A,$net) a b
    set x [find [expr {($a + $b) / 2.0}] [expr {$a + 0.5}] [expr {$b - 0.5}] $ya $ya m3 $yb]
    rect m3 [expr {$x - 0.17}] $ya [expr {$x + 0.17}] $yb
    via2 $x $ya
    via2 $x $yb
    lappend columns [list m3 $x [expr {$ya - 0.17}] [expr {$yb + 0.17}] 0.17]
    lappend pins [list $net $x $ya A]
    lappend pins [list $net $x $yb B]
}

# shield tracks over the width of the plate tracks, each tied down to the vss track
set shield_a 1e9
set shield_b -1e9
foreach net $plates {
    lassign $span(B,$net) a b
    set shield_a [expr {min($shield_a, $a)}]
    set shield_b [expr {max($shield_b, $b)}]
}
foreach index $shields(B) {
    set ys [q [expr {$bus_y(B) + 0.5 + $index * $pitch}]]
    set yv [track_y B vss]
    rect m2 [expr {$shield_a - 0.3}] [expr {$ys - 0.185}] [expr {$shield_b + 0.3}] [expr {$ys + 0.185}]
    set x [find $shield_a $shield_a $shield_b $yv $yv m3 $ys]
    rect m3 [expr {$x - 0.17}] $yv [expr {$x + 0.17}] $ys
    via2 $x $yv
    via2 $x $ys
    lappend columns [list m3 $x [expr {$yv - 0.17}] [expr {$ys + 0.17}] 0.17]
}

# tracks from the first to the last pin on each
foreach pin $pins {
    lassign $pin net px py bus
    set key $bus,$net
    if {![info exists reach($key)]} { set reach($key) [list $px $px] }
    lassign $reach($key) a b
    set reach($key) [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
}
foreach key [array names reach] {
    lassign $reach($key) a b
    lassign [split $key ,] bus net
    set ty [track_y $bus $net]
    rect m2 [expr {$a - 0.3}] [expr {$ty - 0.185}] [expr {$b + 0.3}] [expr {$ty + 0.185}]
}

foreach c $cuts { rect {*}$c }

# ports in the order of the subcircuit
set order 0
foreach port {inp inn refp refn vcmi outp outn fbp fbn vgp vgn cmfb_ota cmfb_sc p1 p1b p2 p2b s_in s_inb
        s_a1 s_a1b s_a0 s_a0b s_b1 s_b1b s_b0 s_b0b s_d1 s_d1b s_d0 s_d0b rst rstb ib en vdd vss} {
    set bus [expr {[info exists reach(A,$port)] ? "A" : "B"}]
    lassign $reach($bus,$port) a
    set ty [track_y $bus $port]
    box [q [expr {$a - 0.3}]]um [q [expr {$ty - 0.185}]]um [q [expr {$a + 0.1}]]um [q [expr {$ty + 0.185}]]um
    label $port FreeSans 0.2 0 0 0 c metal2
    port make [incr order]
}

file mkdir build/layout
gds write build/layout/integrator1.gds
puts "integrator1: $tracks(A) + $tracks(B) tracks, [format %.1f $width] um wide"
quit -noprompt
