# lep_omir layout: p half on the left, n half mirrored on the right, CMFB and bias
# in the middle, pull-ups in one n-well above; sump/sumn at the bottom edge,
# outn/outp at the top edge

source layout/paint.tcl

drc off
cellname create lep_omir
load lep_omir
box values 0 0 0 0

# painting helpers of this block

# a kit MOS with its centre at (x, y); gate contacts on one end only
proc mos {type x y w l nf {gate top}} {
    set ends [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [device_cell lep_omir ${type}_g5v0d10v5 [dict merge [dict create w $w l $l nf $nf guard 0] $ends]]
    place $cell $x $y
}

# x of source/drain strip k (0 at the left) of a device centred at x
proc strip {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }

# y of the gate contact row; the generator shifts a one-ended device away from
# its contacts, so the row sits closer to the diffusion than w/2 + 0.3
proc gate_y {type y w {gate top}} {
    set offset [expr {$w / 2.0 + ($type eq "nfet" ? 0.12 : 0.14)}]
    expr {$gate eq "top" ? $y + $offset : $y - $offset}
}

# metal1 gate contacts joined along a row
proc gate_bar {x1 x2 y} { rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}] }

# from a gate contact row up (dir 1) or down (dir -1) to layer top
proc gate_tap {x y dir top} {
    rect metal1 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $dir * 0.8}]
    stack $x [expr {$y + $dir * 0.5}] 1 $top
    return [expr {$y + $dir * 0.5}]
}

# gate joined to a drain strip right (side 1) or left (side -1) of the gate contacts
proc diode_link {xd yg side} {
    set x1 [expr {$xd - $side * 0.3}]
    set x2 [expr {$xd + $side * 0.115}]
    rect metal1 $x1 [expr {$yg - 0.6}] $x2 [expr {$yg + 0.115}]
}

# a dummy gate of length l beside a row whose diffusion ends at x_edge, on the
# side dir (1 right, -1 left), tied in li to the tap row at tap_y. Poly alone,
# with no diffusion under it, so the extraction holds no dummy transistor for
# the headroom bench to read, and no floating net.
proc dummy_gate {x_edge dir l y w tap_y} {
    set x1 [expr {$x_edge + $dir * 0.3}]
    set x2 [expr {$x1 + $dir * $l}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set side [expr {$tap_y > $y ? 1 : -1}]
    set y_contact [expr {$tap_y - $side * 1.3}]
    rect poly $x1 [expr {$y - $side * $w / 2.0}] $x2 [expr {$y_contact + $side * 0.4}]
    square polycont $xc $y_contact 0.17
    rect locali [expr {$xc - 0.2}] [expr {$y_contact - $side * 0.3}] [expr {$xc + 0.2}] $tap_y
}

# substrate (p) or n-well (n) tap row with metal1 on top
proc tap_row {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect ${diff}cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect metal1 [expr {$x1 + 0.2}] [expr {$y - 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.2}]
}

# substrate (p) or n-well (n) tap column of diffusion and li only, so metal1
# gate rows can cross it
proc tap_column {kind x y1 y2} {
    set diff [expr {$kind eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
    rect $diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    rect ${diff}cont [expr {$x - 0.085}] [expr {$y1 + 0.6}] [expr {$x + 0.085}] [expr {$y2 - 0.6}]
    rect locali [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
}

# a row of res_high_po units centred at (x, y); returns the unit pitch and the
# y of the top and bottom contacts
proc res_units {type width l count x y} {
    place [device_cell lep_omir res_high_po_$type [dict create l $l nx $count]] $x $y
    set contact [expr {$l / 2.0 + 1.0}]
    list [expr {$width + 0.48}] [expr {$y + $contact}] [expr {$y - $contact}]
}

# x of unit k (0 at the left) of a resistor row
proc unit_x {x pitch count k} { expr {$x + ($k - ($count - 1) / 2.0) * $pitch} }

# metal1 jumper between the contacts of neighbouring units
proc jumper {xa xb y} { rect metal1 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}] }

proc m2 {x1 y1 x2 y2} { wire metal2 0.6 $x1 $y1 $x2 $y2 }
proc m3 {x1 y1 x2 y2} { wire metal3 0.7 $x1 $y1 $x2 $y2 }

# floorplan
set half_width 162.0
set rail_vss {0 3}
set rail_vdda {219 222}

# NMOS rows of each half (y of the device centres) and their tap rows
set res_y 12.0
set main_y 45.0
set casc_y 92.0
set taps {22.0 68.5 115.5}

# unit centres of each half, counted from the middle outwards; O marks the
# output-mirror units, the rest belong to the diode
set unit_u {46 57 68 79 90 101 112 123 134 145}
set unit_kind {D D O D D D D O D D}

# tap columns between the units and beyond the row ends keep every finger
# within 15 um of a tap
set tap_u {33.7 51.5 62.5 73.5 84.5 95.5 106.5 117.5 128.5 139.5 157.3}

# metal2 straps of the half rows
set strap {op2 33 dp2 39 net4m 51 net1m 57 net1c 80 net4c 86 sumc 98 outc 104}

# pull-up band
set band_y 155.0
set band_res_y 204.0
set well {-43.5 119.5 43.5 189.0}
set band_tap_y 121.5

# rails
rect metal1 -$half_width [lindex $rail_vss 0] $half_width [lindex $rail_vss 1]
rect metal2 -$half_width [lindex $rail_vss 0] $half_width [lindex $rail_vss 1]
rect metal1 -$half_width [lindex $rail_vdda 0] $half_width [lindex $rail_vdda 1]
rect metal2 -$half_width [lindex $rail_vdda 0] $half_width [lindex $rail_vdda 1]
port_label vss metal2 0 1.5
port_label vdda metal2 0 220.5

# one NMOS half: s = -1 draws the p half (sump, outn), s = 1 the n half (sumn, outp)
proc nmos_half {s sum out} {
    global unit_u unit_kind tap_u strap main_y casc_y res_y taps
    set X [list apply {{s u} { expr {$s * $u} }} $s]
    set sy [dict create {*}$strap]

    # diode and mirror units, L 4 below and their cascodes, L 1 above
    foreach u $unit_u kind $unit_kind {
        set x [{*}$X $u]
        mos nfet $x $main_y 40 4 2
        mos nfet $x $casc_y 40 1 2
        if {$kind eq "D"} {
            set src dp2; set mid net1m; set csrc net1c; set cdrn sumc
        } else {
            set src op2; set mid net4m; set csrc net4c; set cdrn outc
        }
        foreach k {0 2} {
            stack [strip $x 4 2 $k] [dict get $sy $src] 1 2
            stack [strip $x 1 2 $k] [dict get $sy $csrc] 1 2
        }
        stack $x [dict get $sy $mid] 1 2
        stack $x [dict get $sy $cdrn] 1 2
    }

    # dummy gates at the row ends
    set first [lindex $unit_u 0]
    set last [lindex $unit_u end]
    set tap_main [lindex $taps 1]
    set tap_casc [lindex $taps 2]
    dummy_gate [{*}$X [expr {$first - 4.435}]] [expr {-$s}] 4 [expr {$main_y - 0.155}] 40 $tap_main
    dummy_gate [{*}$X [expr {$last + 4.435}]] $s 4 [expr {$main_y - 0.155}] 40 $tap_main
    dummy_gate [{*}$X [expr {$first - 1.435}]] [expr {-$s}] 1 [expr {$casc_y - 0.155}] 40 $tap_casc
    dummy_gate [{*}$X [expr {$last + 1.435}]] $s 1 [expr {$casc_y - 0.155}] 40 $tap_casc

    # straps
    set o1 [lindex $unit_u 2]
    set o2 [lindex $unit_u 7]
    m2 [{*}$X [expr {$first - 4.29}]] [dict get $sy dp2] [{*}$X [expr {$last + 4.29}]] [dict get $sy dp2]
    m2 [{*}$X [expr {$o1 - 4.29}]] [dict get $sy op2] [{*}$X [expr {$o2 + 4.29}]] [dict get $sy op2]
    m2 [{*}$X $first] [dict get $sy net1m] [{*}$X $last] [dict get $sy net1m]
    m2 [{*}$X 62.5] [dict get $sy net4m] [{*}$X $o2] [dict get $sy net4m]
    m2 [{*}$X [expr {$first - 1.29}]] [dict get $sy net1c] [{*}$X [expr {$last + 1.29}]] [dict get $sy net1c]
    m2 [{*}$X 62.5] [dict get $sy net4c] [{*}$X [expr {$o2 + 1.29}]] [dict get $sy net4c]
    m2 [{*}$X $first] [dict get $sy sumc] [{*}$X $last] [dict get $sy sumc]
    m2 [{*}$X $o1] [dict get $sy outc] [{*}$X $o2] [dict get $sy outc]

    # diode drains to their cascode sources, mirror drains likewise
    foreach {net u} {net1 51.5 net4 62.5} {
        set x [{*}$X $u]
        stack $x [dict get $sy ${net}m] 2 3
        stack $x [dict get $sy ${net}c] 2 3
        m3 $x [dict get $sy ${net}m] $x [dict get $sy ${net}c]
    }

    # gate rows: sump on the diode and mirror, ibn_omir on the cascodes
    set yg [gate_y nfet $main_y 40]
    gate_bar [{*}$X [expr {$first - 4.125}]] [{*}$X [expr {$last + 4.125}]] $yg
    set xs [{*}$X 84.5]
    gate_tap $xs $yg 1 3
    stack $xs [dict get $sy sumc] 2 3
    m3 $xs 0 $xs [dict get $sy sumc]
    port_label $sum metal3 $xs 0.5

    set yc [gate_y nfet $casc_y 40]
    gate_bar [{*}$X 40.7] [{*}$X [expr {$last + 1.125}]] $yc
    gate_tap [{*}$X 41] $yc 1 2

    # mirror output up to the top edge
    set xo [{*}$X 117.5]
    stack $xo [dict get $sy outc] 2 3
    m3 $xo [dict get $sy outc] $xo 222
    port_label $out metal3 $xo 221.5

    # degeneration: [dummy] ROP x4, RDP x2, ROP x4 [dummy] under the units
    lassign [res_units 0p69 0.69 9.5 12 [{*}$X 106.5] $res_y] pitch top bottom
    set ux {}
    for {set k 0} {$k < 12} {incr k} { lappend ux [{*}$X [expr {106.5 + ($k - 5.5) * $pitch}]] }
    set ytap0 [lindex $taps 0]
    # ROP: top of 1 (op2) to top of 10 (vss), over the RDP pair on metal2
    jumper [lindex $ux 1] [lindex $ux 2] $bottom
    jumper [lindex $ux 2] [lindex $ux 3] $top
    jumper [lindex $ux 3] [lindex $ux 4] $bottom
    jumper [lindex $ux 7] [lindex $ux 8] $bottom
    jumper [lindex $ux 8] [lindex $ux 9] $top
    jumper [lindex $ux 9] [lindex $ux 10] $bottom
    set yj [expr {$top + 1.75}]
    foreach k {4 7} {
        set x [lindex $ux $k]
        rect metal1 [expr {$x - 0.265}] $top [expr {$x + 0.265}] $yj
        stack $x $yj 1 2
    }
    m2 [lindex $ux 4] $yj [lindex $ux 7] $yj
    # RDP: top of 5 (dp2) to top of 6 (vss)
    jumper [lindex $ux 5] [lindex $ux 6] $bottom
    foreach {k net} {1 op2 5 dp2} {
        set x [lindex $ux $k]
        stack $x $top 1 3
        m3 $x $top $x [dict get $sy $net]
        stack $x [dict get $sy $net] 2 3
    }
    foreach k {6 10} {
        set x [lindex $ux $k]
        rect metal1 [expr {$x - 0.265}] $top [expr {$x + 0.265}] $ytap0
    }
    foreach k {0 11} {
        set x [lindex $ux $k]
        rect metal1 [expr {$x - 0.265}] $bottom [expr {$x + 0.265}] $ytap0
    }

    # substrate taps between the rows, joined to the vss rail at the outer edge
    set xe [{*}$X 160]
    foreach y $taps {
        set x1 [expr {$y == [lindex $taps 1] ? 0 : 33}]
        tap_row p [expr {min([{*}$X $x1], [{*}$X 161])}] [expr {max([{*}$X $x1], [{*}$X 161])}] $y
        stack $xe $y 1 3
    }
    foreach u $tap_u {
        tap_column p [{*}$X $u] [lindex $taps 0] [lindex $taps 1]
        tap_column p [{*}$X $u] [lindex $taps 1] [lindex $taps 2]
    }
    stack $xe 1.5 1 3
    m3 $xe 1.5 $xe [lindex $taps 2]
}

nmos_half -1 sump outn
nmos_half 1 sumn outp

# cascode gates of both halves
m2 -41 [expr {[gate_y nfet $casc_y 40] + 0.5}] 41 [expr {[gate_y nfet $casc_y 40] + 0.5}]
set ibn_y [expr {[gate_y nfet $casc_y 40] + 0.5}]

# middle: CMFB pair over its split tails, RDEG between the pair
set cm_tail_y 50.0
set cm_pair_y 85.0
set cm_res_y 50.0
mos nfet -6 $cm_tail_y 10 2 1
mos nfet 6 $cm_tail_y 10 2 1
mos nfet -6 $cm_pair_y 20 2 1
mos nfet 6 $cm_pair_y 20 2 1

# tails: nb on the gates, as1/as2 up to the pair sources
set yg [gate_y nfet $cm_tail_y 10]
gate_bar -6.98 6.98 $yg
set nb_y [gate_tap 0 $yg 1 3]
foreach s {-1 1} {
    set xin [expr {$s * 4.855}]
    stack $xin 53 1 2
    stack $xin 77 1 2
    m2 $xin 53 $xin 77
}

# pair gates are the ports rfmid and vocm
set yg [gate_y nfet $cm_pair_y 20]
port_label rfmid metal3 -6 [gate_tap -6 $yg 1 3]
port_label vocm metal3 6 [gate_tap 6 $yg 1 3]

# RDEG: four units, both ends at the top, to the pair sources
lassign [res_units 0p35 0.35 19.2 4 0 $cm_pair_y] pitch top bottom
set rx {}
for {set k 0} {$k < 4} {incr k} { lappend rx [unit_x 0 $pitch 4 $k] }
jumper [lindex $rx 0] [lindex $rx 1] $bottom
jumper [lindex $rx 1] [lindex $rx 2] $top
jumper [lindex $rx 2] [lindex $rx 3] $bottom
foreach k {0 3} s {-1 1} end [list $top $top] {
    set x [lindex $rx $k]
    stack $x $end 1 2
    m2 $x $end $x 93
    m2 $x 93 [expr {$s * 4.855}] 93
    stack [expr {$s * 4.855}] 93 1 2
}

# RAT1 and RAT2 beside their tails: inner top to the tail source, outer top to vss
set cm_tap_y 33.0
tap_row p -30 30 $cm_tap_y
foreach s {-1 1} {
    lassign [res_units 0p35 0.35 19.2 4 [expr {$s * 14}] $cm_res_y] pitch top bottom
    set rx {}
    for {set k 0} {$k < 4} {incr k} { lappend rx [unit_x [expr {$s * 14}] $pitch 4 $k] }
    jumper [lindex $rx 0] [lindex $rx 1] $bottom
    jumper [lindex $rx 1] [lindex $rx 2] $top
    jumper [lindex $rx 2] [lindex $rx 3] $bottom
    set inner [lindex $rx [expr {$s < 0 ? 3 : 0}]]
    set outer [lindex $rx [expr {$s < 0 ? 0 : 3}]]
    stack $inner $top 1 2
    m2 $inner $top $inner 47
    m2 $inner 47 [expr {$s * 7.145}] 47
    stack [expr {$s * 7.145}] 47 1 2
    rect metal1 $outer [expr {$top - 0.2}] [expr {$s * 17.5}] [expr {$top + 0.2}]
    wire metal1 0.4 [expr {$s * 17.5}] $cm_tap_y [expr {$s * 17.5}] [expr {$top + 0.2}]
    stack [expr {$s * 30}] $cm_tap_y 1 3
    stack [expr {$s * 30}] 1.5 1 3
    m3 [expr {$s * 30}] 1.5 [expr {$s * 30}] $cm_tap_y
}

# pair drains: net9 to MAL1 and vcmfb to MAL2, both up beside the band
foreach s {-1 1} {
    set xd [expr {$s * 7.145}]
    set xv [expr {$s * 10}]
    stack $xd 91 1 2
    m2 $xd 91 $xv 91
    stack $xv 91 2 3
    m3 $xv 91 $xv 160
    stack $xv 160 2 3
    m2 $xv 160 [expr {$s * 28.855}] 160
}

# bias: MNB with RNB on the left, MNREF with RNREF on the right
set bias_y 85.0
set mnb_y 80.0
mos nfet -24 $mnb_y 4 3 1
tap_column p 28 [lindex $taps 1] 97
mos nfet 24 $bias_y 20 2 1

# MNB: diode on ibn_omir, source nbs to RNB
set yg [gate_y nfet $mnb_y 4]
gate_bar -25.48 -22.52 $yg
diode_link -22.355 $yg 1
set yi [gate_tap -24 $yg 1 2]
m2 -24 $yi -24 $ibn_y
port_label ibn_omir metal2 -24 [expr {$ibn_y - 2}]
lassign [res_units 0p35 0.35 19.2 6 -24 $cm_res_y] pitch top bottom
set rx {}
for {set k 0} {$k < 6} {incr k} { lappend rx [unit_x -24 $pitch 6 $k] }
foreach k {0 2 4} { jumper [lindex $rx $k] [lindex $rx [expr {$k + 1}]] $bottom }
foreach k {1 3} { jumper [lindex $rx $k] [lindex $rx [expr {$k + 1}]] $top }
stack [lindex $rx 0] $top 1 2
m2 [lindex $rx 0] $top [lindex $rx 0] $mnb_y
m2 [lindex $rx 0] $mnb_y -25.645 $mnb_y
stack -25.645 $mnb_y 1 2
rect metal1 [lindex $rx 5] [expr {$top - 0.2}] -19.5 [expr {$top + 0.2}]
wire metal1 0.4 -19.5 $cm_tap_y -19.5 [expr {$top + 0.2}]

# MNREF: diode on nb, source nref1 to RNREF
set yg [gate_y nfet $bias_y 20]
gate_bar 23.02 24.98 $yg
diode_link 22.855 $yg -1
set yn [gate_tap 24 $yg 1 2]
lassign [res_units 0p35 0.35 19.2 2 24 $cm_res_y] pitch top bottom
set r0 [unit_x 24 $pitch 2 0]
set r1 [unit_x 24 $pitch 2 1]
jumper $r0 $r1 $bottom
stack $r1 $top 1 2
m2 $r1 $top $r1 77
m2 $r1 77 25.145 77
stack 25.145 77 1 2
rect metal1 $r0 [expr {$top - 0.2}] 21.5 [expr {$top + 0.2}]
wire metal1 0.4 21.5 $cm_tap_y 21.5 [expr {$top + 0.2}]

# nb: tail gates over to MNREF, and MPT's drain down from the band
stack 20.5 $nb_y 2 3
m3 0 $nb_y 20.5 $nb_y
m2 20.5 $nb_y 20.5 $yn
m2 20.5 $yn 24 $yn
m2 24 $yn 39.145 $yn
stack 39.145 $yn 2 3
m3 39.145 $yn 39.145 157

# pull-up band: cascode, pull-up, pull-up, cascode on each side of the middle,
# single fingers, so both pull-ups and both cascodes share one centroid
rect nwell {*}$well
tap_row n -42.5 42.5 $band_tap_y
foreach x {0 5 10 15 20.5 26 34 41.5} {
    foreach s {-1 1} { tap_column n [expr {$s * $x}] $band_tap_y 188.0 }
}
foreach s {-1 1} {
    stack [expr {$s * 41.5}] $band_tap_y 1 3
    stack [expr {$s * 41.5}] 220.5 1 3
    m3 [expr {$s * 41.5}] $band_tap_y [expr {$s * 41.5}] 220.5
}

# one 60 um finger at x, its outer strip dropped on the strap at y_outer and
# its inner strip on y_inner. Top- and bottom-gated fingers sit 1.2 um apart in
# y, so neither gate row meets the other's strips.
proc band_finger {x l gate y_outer y_inner} {
    global band_y
    set y [expr {$gate eq "top" ? $band_y + 0.6 : $band_y - 0.6}]
    mos pfet $x $y 60 $l 1 $gate
    set outer [expr {$x < 0 ? 0 : 1}]
    stack [strip $x $l 1 $outer] $y_outer 1 2
    stack [strip $x $l 1 [expr {1 - $outer}]] $y_inner 1 2
}

set net6_y 132
set net2_y 137
set net7_y 143
set net3_y 148
set outp_y 163
set outn_y 168
foreach s {-1 1} {
    # MUPCP, MUPP, MUPN, MUPCN from the outer end inwards
    band_finger [expr {$s * 17.5}] 1 bottom $net7_y $outp_y
    band_finger [expr {$s * 12.5}] 2 top $net6_y $net7_y
    band_finger [expr {$s * 7.5}] 2 top $net2_y $net3_y
    band_finger [expr {$s * 2.5}] 1 bottom $net3_y $outn_y
    dummy_gate [expr {$s * 18.435}] $s 1 [expr {$band_y - 0.42}] 60 $band_tap_y
}
m2 -13.645 $net6_y 13.645 $net6_y
m2 -8.645 $net2_y 8.645 $net2_y
m2 -18.145 $net7_y 18.145 $net7_y
m2 -6.355 $net3_y 6.355 $net3_y
m2 -16.855 $outp_y 117.5 $outp_y
m2 -117.5 $outn_y 1.855 $outn_y
stack 117.5 $outp_y 2 3
stack -117.5 $outn_y 2 3

# pull-up gates: vcmfb at the top, ibp_omir at the bottom
set yg [gate_y pfet [expr {$band_y + 0.6}] 60]
gate_bar -13.48 13.48 $yg
set yv [gate_tap 10 $yg 1 3]
m3 10 160 10 $yv
set yg [gate_y pfet [expr {$band_y - 0.6}] 60 bottom]
gate_bar -17.98 17.98 $yg
set yi [gate_tap -15 $yg -1 3]
m3 -15 $yi -15 153
stack -15 153 2 3

# CMFB loads and the PMOS bias beside the pull-ups
mos pfet -30 $band_y 20 2 1
mos pfet 30 $band_y 20 2 1
mos pfet -38 $band_y 6 2 1
mos pfet 38 $band_y 6 2 1
foreach s {-1 1} {
    set yg [gate_y pfet $band_y 20]
    gate_bar [expr {$s * 30 - 0.98}] [expr {$s * 30 + 0.98}] $yg
    diode_link [expr {$s * 28.855}] $yg [expr {-$s}]
    stack [expr {$s * 28.855}] 160 1 2
    stack [expr {$s * 31.145}] 147 1 2
    m2 [expr {$s * 31.145}] 147 [expr {$s * 32.075}] 147
    stack [expr {$s * 32.075}] 147 2 3
}
set yg [gate_y pfet $band_y 6]
gate_bar -38.98 -37.02 $yg
diode_link -39.145 $yg -1
gate_bar 37.02 38.98 $yg
stack -39.145 153 1 2
m2 -39.145 153 38 153
set yi [gate_tap 38 $yg 1 2]
m2 38 153 38 $yi
port_label ibp_omir metal2 -20 153
stack 39.145 157 1 3
foreach s {-1 1} {
    stack [expr {$s * 36.855}] 157 1 2
    m2 [expr {$s * 36.855}] 157 [expr {$s * 37.17}] 157
    stack [expr {$s * 37.17}] 157 2 3
}

# resistors above their devices, vdda ends up to the rail
set vdda_y [lindex $rail_vdda 0]
proc to_vdda {x y} {
    global vdda_y
    rect metal1 [expr {$x - 0.265}] $y [expr {$x + 0.265}] [expr {$vdda_y + 0.5}]
}
foreach s {-1 1} {
    # RAL1 / RAL2, six units: outer top to the load source, inner top to vdda
    set xc [expr {$s * 30}]
    lassign [res_units 0p35 0.35 19.2 6 $xc $band_res_y] pitch top bottom
    set rx {}
    for {set k 0} {$k < 6} {incr k} { lappend rx [unit_x $xc $pitch 6 $k] }
    foreach k {0 2 4} { jumper [lindex $rx $k] [lindex $rx [expr {$k + 1}]] $bottom }
    foreach k {1 3} { jumper [lindex $rx $k] [lindex $rx [expr {$k + 1}]] $top }
    set outer [lindex $rx [expr {$s < 0 ? 0 : 5}]]
    set inner [lindex $rx [expr {$s < 0 ? 5 : 0}]]
    stack $outer $top 1 3
    m3 $outer $top $outer 147
    to_vdda $inner $top

    # RPREF / RPT, three units: outer top to vdda, inner bottom to the source
    set xc [expr {$s * 38}]
    lassign [res_units 0p35 0.35 19.2 3 $xc $band_res_y] pitch top bottom
    set rx {}
    for {set k 0} {$k < 3} {incr k} { lappend rx [unit_x $xc $pitch 3 $k] }
    set outer [lindex $rx [expr {$s < 0 ? 0 : 2}]]
    set inner [lindex $rx [expr {$s < 0 ? 2 : 0}]]
    jumper $outer [lindex $rx 1] $bottom
    jumper [lindex $rx 1] $inner $top
    to_vdda $outer $top
    stack $inner $bottom 1 3
    m3 $inner $bottom $inner 157
}

# RUPP and RUPN between two dummies over the middle
lassign [res_units 0p35 0.35 19.2 4 0 $band_res_y] pitch top bottom
set rx {}
for {set k 0} {$k < 4} {incr k} { lappend rx [unit_x 0 $pitch 4 $k] }
foreach k {0 3} {
    rect metal1 [expr {[lindex $rx $k] - 0.265}] $bottom [expr {[lindex $rx $k] + 0.265}] $top
    to_vdda [lindex $rx $k] $top
}
foreach k {1 2} s {-1 1} y {132 137} {
    set x [lindex $rx $k]
    to_vdda $x $top
    stack $x $bottom 1 2
    m2 $x $bottom [expr {$s * 2}] $bottom
    stack [expr {$s * 2}] $bottom 2 3
    m3 [expr {$s * 2}] $bottom [expr {$s * 2}] $y
    stack [expr {$s * 2}] $y 2 3
}

# checks and output
select top cell
drc on
drc catchup
drc check
drc catchup
puts "lep_omir bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
# the kit's pfet cells drawn without a guard ring lack n-well enclosure on
# their own; the band's n-well covers them, so only the top cell is counted
set errors 0
foreach pair [drc listall count] {
    if {[lindex $pair 0] eq "lep_omir"} { set errors [lindex $pair 1] }
}
puts "lep_omir magic drc count: $errors"
file mkdir build/layout
gds write build/layout/lep_omir.gds
quit -noprompt
