# lep_sf layout: follower pair in an ABBA row, matched current sources above it, switches at the left
source layout/paint.tcl

set top lep_sf

# generator geometry: finger pitch L + 0.29, guard ring centred 0.67 beyond the
# outer fingers and 1.01 (pfet) or 0.965 (nfet) beyond the finger ends, gate pads
# 0.32 (pfet) or 0.275 (nfet) beyond the finger ends, resistor contacts centred
# 1 um past the body
proc pitch {l} { return [expr {$l + 0.29}] }
proc ring_x {nf l} { return [expr {$nf * [pitch $l] / 2.0 + 0.67}] }
proc ring_y {type w} { return [expr {$w / 2.0 + ($type eq "pfet" ? 1.01 : 0.965)}] }
proc pad_y {type w} { return [expr {$w / 2.0 + ($type eq "pfet" ? 0.32 : 0.275)}] }

# diffusion strip k and gate finger k of a device centred at x
proc strip {x nf l k} { return [expr {$x + ($k - $nf / 2.0) * [pitch $l]}] }
proc finger {x nf l k} { return [expr {$x + ($k + 0.5 - $nf / 2.0) * [pitch $l]}] }

proc mos {type w l nf x y} {
    global top
    place [device_cell $top ${type}_g5v0d10v5 [dict create w $w l $l nf $nf]] $x $y
}

proc resistor {x y} {
    global top
    place [device_cell $top res_high_po_0p35 [dict create l 19.2 nx 1]] $x $y
}

# strips k0, k0+2, ... of a device contacted to a metal2 strap at height y
proc strap_strips {x nf l k0 y} {
    set xs {}
    for {set k $k0} {$k <= $nf} {incr k 2} {
        set sx [strip $x $nf $l $k]
        stack $sx $y 1 2
        lappend xs $sx
    }
    wire metal2 0.6 [expr {[lindex $xs 0] - 0.3}] $y [expr {[lindex $xs end] + 0.3}] $y
}

# metal1 across the gate pads from finger x_from to finger x_to
proc gate_strap {x_from x_to l y} {
    set half [expr {($l - 0.04) / 2.0}]
    rect metal1 [expr {$x_from - $half}] [expr {$y - 0.115}] [expr {$x_to + $half}] [expr {$y + 0.115}]
}

# a gate pad carried 1 um away from the fingers, then a stack up to layer hi
proc gate_tap {x y direction hi} {
    set end [expr {$y + $direction * 1.0}]
    wire metal1 0.23 $x $y $x $end
    stack $x $end 1 $hi
    return $end
}

drc off
cellname create $top
load $top
box values 0 0 0 0

# floorplan heights: vss rail, gn, follower row, gp, source row, resistor row, vdda rail
set y_vss 1.25
set y_gn 5.5
set y_f 42.0
set y_gp 78.5
set y_s 100.0
set y_r 135.5
set y_vdd 151.5
set x_right 176.0

# followers: MFP and MFN are 50 fingers of 64 um each, in four wells ABBA on
# sfp, sfn, sfn, sfp. Each well holds a 12- and a 13-finger piece, because the
# ring they share keeps every p-diffusion within 15 um of an n-tap (LU.3).
set f_w 64
set f_l 1
set halves {
    p {12 13} 37.5
    n {12 13} 76.5
    n {13 12} 115.5
    p {13 12} 154.5
}

# switch column and shunt column
set x_sw 6.0
set x_sh 12.5
set y_swp 78.5
set y_swn 32.0
set y_shp 86.0
set y_shn 20.0
set x_cal 2.5
set x_vcm 1.0
set x_sub 15.5

# supplies
wire metal2 2.5 0 $y_vss $x_right $y_vss
wire metal1 3.0 0 $y_vdd $x_right $y_vdd

# follower row
set fg [pad_y pfet $f_w]
set fr [ring_y pfet $f_w]
set x_gate {}
foreach {side pieces xh} $halves {
    lassign $pieces nf1 nf2
    set x1 [expr {$xh - [ring_x $nf2 $f_l]}]
    set x2 [expr {$xh + [ring_x $nf1 $f_l]}]
    mos pfet $f_w $f_l $nf1 $x1 $y_f
    mos pfet $f_w $f_l $nf2 $x2 $y_f

    # source on even strips, drain on odd strips, each on one strap across the well
    foreach parity {0 1} y [list [expr {$y_f + 4}] [expr {$y_f - 4}]] {
        foreach xp [list $x1 $x2] nf $pieces {
            for {set k $parity} {$k <= $nf} {incr k 2} { stack [strip $xp $nf $f_l $k] $y 1 2 }
        }
        wire metal2 0.6 [expr {[strip $x1 $nf1 $f_l 0] - 0.3}] $y [expr {[strip $x2 $nf2 $f_l $nf2] + 0.3}] $y
    }
    wire metal2 0.6 $xh [expr {$y_f - 4}] $xh $y_vss

    # source up to its strap in the source row, tied to the well on the way
    set xs [expr {$xh + 4.0}]
    set y_out [expr {$side eq "p" ? $y_s - 10 : $y_s - 13}]
    stack $xs [expr {$y_f + 4}] 2 3
    stack $xs [expr {$y_f + $fr}] 0 3
    wire metal3 0.6 $xs [expr {$y_f + 4}] $xs $y_out
    stack $xs $y_out 2 3

    # gates: MFP from the top pads up to gp, MFN from the bottom pads down to gn
    set xg [finger $x2 $nf2 $f_l [expr {$nf2 / 2}]]
    lappend x_gate $xg
    set yg [expr {$side eq "p" ? $y_f + $fg : $y_f - $fg}]
    gate_strap [finger $x1 $nf1 $f_l 0] [finger $x2 $nf2 $f_l [expr {$nf2 - 1}]] $f_l $yg
    if {$side eq "p"} {
        set end [gate_tap $xg $yg 1 4]
        wire metal4 0.6 $xg $end $xg $y_gp
    } else {
        set end [gate_tap $xg $yg -1 3]
        wire metal3 0.6 $xg $end $xg $y_gn
    }
}
wire metal4 0.6 [expr {$x_sw + 0.395}] $y_gp [expr {[lindex $x_gate 3] + 0.3}] $y_gp
wire metal3 0.6 [expr {$x_sw + 0.395}] $y_gn [expr {[lindex $x_gate 2] + 0.3}] $y_gn

# source row, one n-well on vdda: cascodes at the ends, sources in common
# centroid about the reference, every finger 40 um
set s_w 40
set s_order {MCASP MCASN MSRCP MSRCN MSRCN MSRCP MREF MSRCP MSRCN MSRCN MSRCP MCASN MCASP}
set s_length {MCASP 2 MCASN 2 MSRCP 4 MSRCN 4 MREF 4}
set s_width 0.0
foreach name $s_order { set s_width [expr {$s_width + 2 * [ring_x 2 [dict get $s_length $name]]}] }
set s_left [expr {([lindex $halves 2] + [lindex $halves end] - $s_width) / 2.0}]
set units {}
set x $s_left
foreach name $s_order {
    set l [dict get $s_length $name]
    set half [ring_x 2 $l]
    set x [expr {$x + $half}]
    mos pfet $s_w $l 2 $x $y_s
    dict lappend units $name $x
    set x [expr {$x + $half}]
}
set sg [pad_y pfet $s_w]
set sr [ring_y pfet $s_w]

# gate straps: cascodes on ib_sf at each end, sources and reference on pb
set first [lindex [dict get $units MSRCP] 0]
set last [lindex [dict get $units MSRCP] end]
gate_strap [finger $first 2 4 0] [finger $last 2 4 1] 4 [expr {$y_s + $sg}]
foreach pair [list [list [lindex [dict get $units MCASP] 0] [lindex [dict get $units MCASN] 0]] \
        [list [lindex [dict get $units MCASN] 1] [lindex [dict get $units MCASP] 1]]] {
    lassign [lsort -real $pair] xa xb
    gate_strap [finger $xa 2 2 0] [finger $xb 2 2 1] 2 [expr {$y_s + $sg}]
}

# reference diode: drain strip up into the pb strap
set x_ref [dict get $units MREF]
rect metal1 [expr {$x_ref - 0.115}] [expr {$y_s + $s_w / 2.0}] [expr {$x_ref + 0.115}] [expr {$y_s + $sg}]

# sources and the reference: outer strips to a local strap, fed from the resistor above
foreach name {MSRCP MSRCN MREF} {
    foreach xu [dict get $units $name] {
        strap_strips $xu 2 4 0 [expr {$y_s + 12}]
    }
}

# sources of each side joined below the local straps, MSRCP on metal2 and MSRCN on metal3
set y_net3 [expr {$y_s + 8}]
set y_net5 [expr {$y_s + 5}]
set xs [dict get $units MSRCP]
foreach xu $xs {
    wire metal2 0.6 [expr {$xu + 1.5}] [expr {$y_s + 12}] [expr {$xu + 1.5}] $y_net3
}
wire metal2 0.6 [expr {[lindex $xs 0] + 1.2}] $y_net3 [expr {[lindex $xs end] + 1.8}] $y_net3
set xs [dict get $units MSRCN]
foreach xu $xs {
    stack [expr {$xu + 1.5}] [expr {$y_s + 12}] 2 3
    stack [expr {$xu + 1.5}] $y_net5 2 3
    wire metal3 0.6 [expr {$xu + 1.5}] [expr {$y_s + 12}] [expr {$xu + 1.5}] $y_net5
}
wire metal3 0.6 [expr {[lindex $xs 0] + 1.2}] $y_net5 [expr {[lindex $xs end] + 1.8}] $y_net5

# drains of the sources onto the cascode sources, cascode drains onto sfp and sfn
set y_net4 [expr {$y_s - 3}]
set y_net6 [expr {$y_s - 6}]
set y_sfp [expr {$y_s - 10}]
set y_sfn [expr {$y_s - 13}]
foreach {source cascode y} [list MSRCP MCASP $y_net4 MSRCN MCASN $y_net6] {
    set xs {}
    foreach xu [dict get $units $source] {
        stack $xu $y 1 2
        lappend xs $xu
    }
    foreach xu [dict get $units $cascode] {
        foreach k {0 2} {
            set sx [strip $xu 2 2 $k]
            stack $sx $y 1 2
            lappend xs $sx
        }
    }
    wire metal2 0.6 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $y [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y
}
foreach {cascode y port} [list MCASP $y_sfp sfp MCASN $y_sfn sfn] {
    set xs [dict get $units $cascode]
    foreach xu $xs { stack $xu $y 1 2 }
    wire metal2 0.6 [lindex $halves 2] $y $x_right $y
    port_label $port metal2 [expr {$x_right - 0.3}] $y
}

# n-well ties to vdda between source units
foreach k {0 2 4 6 8} {
    set xb [expr {$first + ($k - 0.5) * 2 * [ring_x 2 4]}]
    stack $xb [expr {$y_s + $sr}] 0 1
    wire metal1 0.6 $xb [expr {$y_s + $sr}] $xb $y_vdd
}

# resistor row: one unit above each source unit, a shorted dummy at each end
set r_contact 10.6
set r_pitch [expr {2 * [ring_x 2 4]}]
foreach name {MSRCP MSRCN MREF} {
    foreach xu [dict get $units $name] {
        resistor $xu $y_r
        stack $xu [expr {$y_r - $r_contact}] 1 2
        wire metal2 0.6 $xu [expr {$y_r - $r_contact}] $xu [expr {$y_s + 12}]
        wire metal1 0.25 $xu [expr {$y_r + $r_contact}] $xu $y_vdd
    }
}
foreach xd [list [expr {$first - $r_pitch}] [expr {$last + $r_pitch}]] {
    resistor $xd $y_r
    wire metal1 0.25 $xd [expr {$y_r - $r_contact}] $xd $y_vdd
}

# RCAS1 as two series units past the right dummy, both ends at the bottom;
# LVS merges them into the schematic's single 38.4 um resistor
set x_rc1 [expr {$last + 2 * $r_pitch - 3.0}]
set x_rc2 [expr {$x_rc1 + 5.0}]
resistor $x_rc1 $y_r
resistor $x_rc2 $y_r
wire metal1 0.5 $x_rc1 [expr {$y_r + $r_contact}] $x_rc2 [expr {$y_r + $r_contact}]

# ib_sf: cascode gates and the bottom of RCAS1
set y_ib [expr {$y_r - $r_contact}]
set x_ib {}
foreach xu [list [lindex [dict get $units MCASP] 0] [lindex [dict get $units MCASP] 1]] {
    set xg [finger $xu 2 2 0]
    set end [gate_tap $xg [expr {$y_s + $sg}] 1 3]
    wire metal3 0.6 $xg $end $xg $y_ib
    lappend x_ib $xg
}
stack $x_rc1 $y_ib 1 3
wire metal3 0.6 [expr {[lindex $x_ib 0] - 0.3}] $y_ib $x_rc1 $y_ib
port_label ib_sf metal3 [lindex $x_ib 0] $y_ib

# pb: reference gate strap to the top of RCAS1
set y_pb [expr {$y_ib + 2.6}]
set xg [finger $x_ref 2 4 0]
set end [gate_tap $xg [expr {$y_s + $sg}] 1 4]
wire metal4 0.6 $xg $end $xg $y_pb
wire metal4 0.6 $xg $y_pb $x_rc2 $y_pb
stack $x_rc2 $y_ib 1 4
wire metal4 0.6 $x_rc2 $y_ib $x_rc2 $y_pb

# series switches in their own wells on the follower gates
set sw_ring [ring_x 1 0.5]
set sw_pad [pad_y pfet 40]
foreach {side y_dev y_in y_tie in cal_dir} [list \
        p $y_swp 70.0 $y_swp inp -1 \
        n $y_swn $y_swn 14.5 inn 1] {
    mos pfet 40 0.5 1 $x_sw $y_dev
    set x_in [strip $x_sw 1 0.5 0]
    set x_gate [strip $x_sw 1 0.5 1]
    stack $x_in $y_in 1 2
    wire metal2 0.6 0 $y_in $x_in $y_in
    port_label $in metal2 0.3 $y_in

    # gate node and well, then to its line
    stack [expr {$x_sw + $sw_ring}] $y_tie 0 1
    rect metal1 $x_gate [expr {$y_tie - 0.3}] [expr {$x_sw + $sw_ring}] [expr {$y_tie + 0.3}]
    if {$side eq "p"} {
        stack $x_gate $y_tie 1 4
    } else {
        stack $x_gate $y_tie 1 3
        wire metal3 0.6 $x_gate $y_tie $x_gate $y_gn
    }

    set end [gate_tap $x_sw [expr {$y_dev + $cal_dir * $sw_pad}] $cal_dir 4]
    wire metal4 0.6 $x_cal $end $x_sw $end
}

# shunts to vcm while cal_hv is high, substrate rings on vss
set sh_ring [ring_x 1 0.5]
set sh_pad [pad_y nfet 2]
foreach {side y_dev} [list p $y_shp n $y_shn] {
    mos nfet 2 0.5 1 $x_sh $y_dev
    set x_vcm_strip [strip $x_sh 1 0.5 0]
    set x_gate [strip $x_sh 1 0.5 1]
    stack $x_vcm_strip $y_dev 1 2
    wire metal2 0.6 $x_vcm $y_dev $x_vcm_strip $y_dev
    stack $x_vcm $y_dev 2 3
    if {$side eq "p"} {
        stack $x_gate $y_dev 1 4
        wire metal4 0.6 $x_gate $y_dev $x_gate $y_gp
    } else {
        stack $x_gate $y_dev 1 3
        wire metal3 0.6 $x_gate $y_dev $x_gate $y_gn
    }
    set end [gate_tap $x_sh [expr {$y_dev + $sh_pad}] 1 4]
    wire metal4 0.6 $x_cal $end $x_sh $end

    set y_tie [expr {$y_dev - 1.5}]
    stack [expr {$x_sh + $sh_ring}] $y_tie 0 1
    rect metal1 [expr {$x_sh + $sh_ring}] [expr {$y_tie - 0.3}] $x_sub [expr {$y_tie + 0.3}]
    stack $x_sub $y_tie 1 2
}
wire metal2 0.6 $x_sub [expr {$y_shp - 1.5}] $x_sub $y_vss
wire metal3 0.6 $x_vcm $y_shn $x_vcm $y_shp
set y_cal_low [expr {$y_shn + $sh_pad + 1.0}]
set y_cal_high [expr {$y_shp + $sh_pad + 1.0}]
wire metal4 0.6 $x_cal $y_cal_low $x_cal $y_cal_high
port_label vcm metal3 $x_vcm [expr {($y_shn + $y_shp) / 2.0}]
port_label cal_hv metal4 $x_cal [expr {($y_cal_low + $y_cal_high) / 2.0}]

port_label vdda metal1 1.0 $y_vdd
port_label vss metal2 1.0 $y_vss

# checks and output
select top cell
drc on
drc catchup
drc check
drc catchup
puts "$top bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
puts "$top magic drc count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
