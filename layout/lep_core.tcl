# lep_core: two mirrored V-to-I halves about the RS/RF array, input cells on top

source layout/paint.tcl

# Generator geometry. The finger pitch is L + 0.29, the guard ring is centred
# ring_offset beyond the finger ends and the gate contacts gate_offset beyond
# them. Resistor contacts sit 1 um past the body.
set ring_offset {nfet 0.965 pfet 1.01}
set gate_offset {nfet 0.16 pfet 0.205}
set res_pitch {0p35 0.83 1p41 1.89 2p85 3.33}
set parts {}

# a transistor piece centred at (x, y)
proc mos {name type w l nf x y} {
    global parts ring_offset gate_offset cell
    set device [device_cell $cell ${type}_g5v0d10v5 [dict create w $w l $l nf $nf viagb 100]]
    set bbox [place $device $x $y]
    set dx [expr {$l + 0.29}]
    dict set parts $name [dict create x $x y $y nf $nf dx $dx bbox $bbox \
        left [expr {$x - $nf * $dx / 2.0}] \
        gate [expr {$y + $w / 2.0 + [dict get $gate_offset $type] + 0.3}] \
        ring [expr {$y - $w / 2.0 - [dict get $ring_offset $type]}]]
}

proc part {name key} { global parts; return [dict get $parts $name $key] }
proc strip {name s} { expr {[part $name left] + $s * [part $name dx]} }
proc finger {name f} { expr {[part $name left] + ($f + 0.5) * [part $name dx]} }
proc level {name dy} { expr {[part $name y] + $dy} }

# gate contacts of every finger joined on metal2
proc gates {name} {
    set y [part $name gate]
    set last [expr {[part $name nf] - 1}]
    for {set f 0} {$f <= $last} {incr f} { stack [finger $name $f] $y 1 2 }
    wire metal2 0.6 [finger $name 0] $y [finger $name $last] $y
}

# contacts on the even (0) or odd (1) diffusion strips, dy above the centre
proc taps {name parity dy} {
    set y [level $name $dy]
    for {set s $parity} {$s <= [part $name nf]} {incr s 2} { stack [strip $name $s] $y 1 2 }
}

# guard ring contact with a strap along the piece
proc body {name} {
    set y [part $name ring]
    stack [part $name x] $y 1 2
    wire metal2 0.6 [strip $name 0] $y [strip $name [part $name nf]] $y
}

# Isolated p-well over deep n-well around NMOS pieces first .. last, 3.5 um
# beyond their guard rings. Returns the height of the n-well ring contact.
proc isolate {first last} {
    set x1 [lindex [part $first bbox] 0]
    set x2 [lindex [part $last bbox] 2]
    set ring [part $first ring]
    set top [expr {2 * [part $first y] - $ring}]
    set box [list [expr {$x1 - 3.5}] [expr {$ring - 4.0}] [expr {$x2 + 3.5}] [expr {$top + 4.0}]]
    box values {*}[lmap v $box {um $v}]
    sky130::mvdeep_nwell_draw
    lassign $box bx1 by1 bx2 by2
    puts [format "lep_core well %s: %.1f x %.1f um, %.0f um2" $first \
        [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] [expr {($bx2 - $bx1) * ($by2 - $by1)}]]
    set ny [expr {$ring - 4.03}]
    stack [part $first x] $ny 0 2
    wire metal2 0.6 [strip $first 0] $ny [strip $last [part $last nf]] $ny
    return $ny
}

# a row of nx resistor units centred at (x, y)
proc res {name type l nx x y} {
    global parts res_pitch cell
    set device [device_cell $cell res_high_po_$type [dict create l $l nx $nx]]
    place $device $x $y
    set pitch [dict get $res_pitch $type]
    dict set parts $name [dict create x $x pitch $pitch \
        first [expr {$x - ($nx - 1) * $pitch / 2.0}] \
        top [expr {$y + $l / 2.0 + 1.0}] bottom [expr {$y - $l / 2.0 - 1.0}]]
}

proc unit {name k} { expr {[part $name first] + $k * [part $name pitch]} }

# units from .. to in series, turning at the top first
proc series {name from to} {
    for {set k $from} {$k < $to} {incr k} {
        set y [part $name [expr {($k - $from) % 2 ? "bottom" : "top"}]]
        rect metal1 [unit $name $k] [expr {$y - 0.2}] [unit $name [expr {$k + 1}]] [expr {$y + 0.2}]
    }
}

# a small metal pad in the top cell carrying a port label
proc pin {name layer x y} {
    square $layer $x $y 0.7
    port_label $name $layer $x $y
}


drc off

# rows: tails, feedback cell, input follower, input copies, bias mirrors
set yT 22.0
set yF 71.0
set yM 141.0
set yI 224.0
set yB 239.5

# symmetry axis; the halves end at xa - 64 below the array and xa - 13 above it
set xa 376.0
set low [expr {$xa - 64.0}]
set high [expr {$xa - 13.0}]

# ---------------------------------------------------------------------------
# left half (p side); x = 0 is the outer edge, the right half is its mirror
set cell lep_core_half
cellname create $cell
load $cell
box values 0 0 0 0

# Input follower M1P: sixteen single fingers of 62.5 um, each in its own
# guard ring, because no point of a wider piece would lie within 15 um of a
# p-tap (latch-up rule LU.2.1). One isolated well holds them all.
for {set k 0} {$k < 16} {incr k} {
    mos M1P$k nfet 62.5 14 1 [expr {9.79 + 17.58 * $k}] $yM
    gates M1P$k
    body M1P$k
    taps M1P$k 1 12
    taps M1P$k 0 -12
}
set ny [isolate M1P0 M1P15]
set mg [part M1P0 gate]
set mr [part M1P0 ring]
wire metal2 0.6 [finger M1P0 0] $mg [finger M1P15 0] $mg
wire metal2 0.6 [strip M1P0 1] [level M1P0 12] [strip M1P15 1] [level M1P0 12]
wire metal2 0.6 [strip M1P0 0] [level M1P0 -12] 301.0 [level M1P0 -12]
wire metal2 0.6 [strip M1P0 0] $mr [strip M1P15 1] $mr
wire metal2 0.6 [strip M1P15 1] $mr [strip M1P15 1] [level M1P0 -12]
wire metal2 0.6 -1.0 $ny [strip M1P0 0] $ny
stack -1.0 $ny 2 3

# CCP above the follower, its left edge on the vdda strip; its bottom plate
# also comes up on metal4 at its right edge, so the top plate leaves upwards
set mim [device_cell $cell cap_mim_m3_1 {w 42 l 42}]
place $mim 24.0 $yM
wire metal4 0.8 30.0 159.0 30.0 186.0
wire metal4 0.8 30.0 186.0 92.2 186.0
stack 91.8 186.0 3 4
rect metal3 -1.0 [expr {$yM - 1.0}] 3.6 [expr {$yM + 1.0}]

# Input copies: M2P in the centre of six equal M3P pieces, dummies at the
# row ends. A piece has at most six fingers, so every p-diffusion lies within
# 15 um of an n-tap (LU.3).
foreach {name nf x} {
    DIa 2 35.185   M3Pa 6 58.635  M3Pb 6 90.665  M3Pc 6 122.695 M2P 6 154.725
    M3Pd 6 186.755 M3Pe 6 218.785 M3Pf 6 250.815 DIb 2 274.265
} {
    mos $name pfet 66.665 4 $nf $x $yI
    gates $name
    body $name
}
foreach p {M3Pa M3Pb M3Pc M3Pd M3Pe M3Pf} { taps $p 1 15; taps $p 0 -15 }
taps M2P 1 10
taps M2P 0 -20
mos M3CP pfet 40 1 6 288.715 $yI
mos M2CP pfet 40 1 1 299.52 $yI
foreach p {M3CP M2CP} { gates $p; body $p }
taps M3CP 0 15
taps M3CP 1 -5
taps M2CP 0 10
taps M2CP 1 -10

# yp: copy gates, follower drains, mirror drains, CCP
set gy [part M3Pa gate]
wire metal2 0.6 [finger M3Pa 0] $gy 266.83 $gy
wire metal2 0.6 266.83 $gy 266.83 [level M3CP 23.5]
wire metal3 0.8 91.8 $gy 91.8 [level M1P0 12]
stack 91.8 $gy 2 3
stack 91.8 [level M1P0 12] 2 3

# c3p, c2p, s3p, s2p and the source resistors, R2P in the centre of R3P
res R3P 2p85 42.6 7 13.5 $yI
wire metal2 0.6 [strip M3Pa 1] [level M3Pa 15] [strip M3CP 6] [level M3Pa 15]
wire metal2 0.6 [strip M2P 1] [level M2P 10] [strip M2CP 0] [level M2P 10]
wire metal2 0.6 [unit R3P 0] [level M3Pa -15] [strip M3Pf 6] [level M3Pa -15]
wire metal2 0.6 13.5 [level M2P -20] [strip M2P 6] [level M2P -20]
foreach k {0 1 2 3 4 5 6} { stack [unit R3P $k] [part R3P top] 1 2; stack [unit R3P $k] [part R3P bottom] 1 2 }
wire metal2 0.6 -1.0 [part R3P top] [unit R3P 6] [part R3P top]
stack -1.0 [part R3P top] 2 3
set rb [part R3P bottom]
wire metal2 0.6 [unit R3P 0] $rb [unit R3P 2] $rb
wire metal2 0.6 [unit R3P 4] $rb [unit R3P 6] $rb
stack [unit R3P 2] $rb 2 3
stack [unit R3P 4] $rb 2 3
wire metal3 0.8 [unit R3P 2] $rb [unit R3P 4] $rb
wire metal2 0.6 [unit R3P 0] $rb [unit R3P 0] [level M3Pa -15]
wire metal2 0.6 13.5 $rb 13.5 [level M2P -20]

# dummies: gate, diffusion and ring on vdda
foreach {d dy} {DIa 20 DIb -25} {
    taps $d 0 $dy
    taps $d 1 $dy
    set x [part $d x]
    wire metal2 0.6 [strip $d 0] [level $d $dy] [strip $d 2] [level $d $dy]
    wire metal3 0.8 $x [part $d gate] $x [part $d ring]
    foreach y [list [part $d gate] [level $d $dy] [part $d ring]] { stack $x $y 2 3 }
}

# sump leaves at the top edge
wire metal2 0.6 [strip M3CP 1] [level M3CP -5] [strip M3CP 5] [level M3CP -5]
wire metal3 0.8 [strip M3CP 3] [level M3CP -5] [strip M3CP 3] 271.0
stack [strip M3CP 3] [level M3CP -5] 2 3

# xp from the shunt cascode down to the follower sources
wire metal3 0.8 [strip M2CP 1] [level M2CP -10] [strip M2CP 1] [level M1P0 -12]
stack [strip M2CP 1] [level M2CP -10] 2 3
stack [strip M2CP 1] [level M1P0 -12] 2 3

# bias mirrors MIBP1 and MIBP2, degeneration below them
mos MIBP1 pfet 40 3 6 316.325 $yB
mos MIBP2 pfet 40 3 6 342.355 $yB
foreach p {MIBP1 MIBP2} { gates $p; body $p; taps $p 1 8; taps $p 0 -8 }
res RIBP1 0p35 19.2 3 316.325 201.0
res RIBP2 0p35 19.2 3 342.355 201.0
foreach r {RIBP1 RIBP2} {
    series $r 0 2
    stack [unit $r 0] [part $r bottom] 1 2
    stack [unit $r 2] [part $r top] 1 3
    wire metal3 0.8 [unit $r 2] [part $r top] [unit $r 2] [level MIBP1 -8]
    stack [unit $r 2] [level MIBP1 -8] 2 3
}
wire metal2 0.6 266.83 [level MIBP1 8] [strip MIBP2 5] [level MIBP1 8]
wire metal2 0.6 [strip MIBP1 0] [level MIBP1 -8] [strip MIBP1 6] [level MIBP1 -8]
wire metal2 0.6 [strip MIBP2 0] [level MIBP2 -8] [strip MIBP2 6] [level MIBP2 -8]

# pb along the mirror gates, down to the feedback mirror
set pby [part MIBP1 gate]
wire metal2 0.6 292.2 $pby $high $pby
stack 292.2 $pby 2 3

# ibp_core along the cascode gates, down to the feedback cascodes
set cy [part M3CP gate]
wire metal2 0.6 266.16 $cy $high $cy
stack 266.16 $cy 2 3

# vdda in the input rows
set vy [part M3Pa ring]
wire metal2 0.6 -1.0 $vy 303.31 $vy
stack -1.0 $vy 2 3
wire metal2 0.6 [strip M3CP 0] [part M3CP ring] 303.31 [part M3CP ring]
wire metal2 0.6 303.31 $vy 303.31 [part MIBP1 ring]
wire metal2 0.6 303.31 [part MIBP1 ring] $high [part MIBP1 ring]
wire metal2 0.6 303.31 [part RIBP1 bottom] [unit RIBP2 0] [part RIBP1 bottom]

# ---------------------------------------------------------------------------
# feedback cell: M2FP in the centre of six equal M3FP pieces, dummies at the
# row ends, then the follower well, the cascodes and the mirror
foreach {name nf x} {
    DFa 1 24.99    M3FPa 2 43.715  M3FPb 2 66.585  M3FPc 2 89.455 M2FP 2 112.325
    M3FPd 2 135.195 M3FPe 2 158.065 M3FPf 2 180.935 DFb 1 199.66
} {
    mos $name pfet 40 8 $nf $x $yF
    gates $name
    body $name
}
foreach p {M3FPa M3FPb M3FPc M3FPd M3FPe M3FPf} { taps $p 1 12; taps $p 0 -12 }
taps M2FP 1 6
taps M2FP 0 -6
foreach {d dy} {DFa 16 DFb -16} {
    taps $d 0 $dy
    taps $d 1 $dy
    set x [part $d x]
    wire metal2 0.6 [strip $d 0] [level $d $dy] [strip $d 1] [level $d $dy]
    wire metal3 0.8 $x [part $d gate] $x [part $d ring]
    foreach y [list [part $d gate] [level $d $dy] [part $d ring]] { stack $x $y 2 3 }
}
mos M1FP nfet 20 4 2 225.75 $yF
mos M2CFP pfet 40 1 1 248.34 $yF
mos M3CFP pfet 40 1 6 259.145 $yF
mos MIBFP1 pfet 40 3 6 279.175 $yF
foreach p {M1FP M2CFP M3CFP MIBFP1} { gates $p; body $p }
taps M3CFP 0 12
taps M3CFP 1 -6
taps M2CFP 0 6
taps M2CFP 1 0
taps M1FP 0 0
taps M1FP 1 -6
taps MIBFP1 1 16
taps MIBFP1 0 -14
set nyf [isolate M1FP M1FP]

# yfp: copy gates, follower drain, mirror drain
set fy [part M3FPa gate]
wire metal2 0.6 [finger M3FPa 0] $fy 192.37 $fy
wire metal2 0.6 192.37 [level MIBFP1 16] [strip MIBFP1 5] [level MIBFP1 16]
wire metal2 0.6 192.37 [level MIBFP1 16] 192.37 $fy
wire metal2 0.6 192.37 [level M1FP -6] [strip M1FP 1] [level M1FP -6]
wire metal3 0.8 192.37 [level M1FP -6] 192.37 [level MIBFP1 16]
stack 192.37 [level M1FP -6] 2 3
stack 192.37 [level MIBFP1 16] 2 3

# c3fp, c2fp, s3fp, s2fp
wire metal2 0.6 [strip M3FPa 1] [level M3FPa 12] [strip M3CFP 6] [level M3FPa 12]
wire metal2 0.6 [strip M2FP 1] [level M2FP 6] [strip M2CFP 0] [level M2FP 6]
wire metal2 0.6 2.83 [level M3FPa -12] [strip M3FPf 2] [level M3FPa -12]
wire metal2 0.6 8.5 [level M2FP -6] [strip M2FP 2] [level M2FP -6]

# R3FP and R2FP: seven units beside both rows, R2FP in the centre
res R3FP 1p41 86 7 8.5 47.5
foreach k {0 1 2 3 4 5 6} { stack [unit R3FP $k] [part R3FP top] 1 2; stack [unit R3FP $k] [part R3FP bottom] 1 2 }
set rt [part R3FP top]
wire metal2 0.6 [unit R3FP 0] $rt [unit R3FP 2] $rt
wire metal2 0.6 [unit R3FP 4] $rt [unit R3FP 6] $rt
stack [unit R3FP 2] $rt 2 3
stack [unit R3FP 4] $rt 2 3
wire metal3 0.8 [unit R3FP 2] $rt [unit R3FP 4] $rt
wire metal2 0.6 [unit R3FP 0] $rt [unit R3FP 0] [level M3FPa -12]
wire metal2 0.6 [unit R3FP 3] $rt [unit R3FP 3] [level M2FP -6]
wire metal2 0.6 -1.0 [part R3FP bottom] [unit R3FP 6] [part R3FP bottom]
stack -1.0 [part R3FP bottom] 2 3

# xfp: shunt cascode drain, follower source and body, out to RF
wire metal2 0.6 [strip M1FP 0] $yF 308.1 $yF
wire metal2 0.6 232.25 [part M1FP ring] 232.25 $yF
wire metal2 0.6 [strip M1FP 2] [part M1FP ring] 232.25 [part M1FP ring]
wire metal3 0.8 307.7 $yF 307.7 118.7
stack 307.7 $yF 2 3

# outp enters at the bottom edge
wire metal3 0.8 225.75 [part M1FP gate] 225.75 -3.0
stack 225.75 [part M1FP gate] 2 3

# the feedback copy cascode drives the other half's summing node
wire metal2 0.6 [strip M3CFP 1] [level M3CFP -6] $low [level M3CFP -6]

# feedback mirror degeneration
res RIBFP1 0p35 19.2 3 296.03 $yF
series RIBFP1 0 2
stack [unit RIBFP1 0] [part RIBFP1 bottom] 1 2
wire metal2 0.6 [strip MIBFP1 0] [level MIBFP1 -14] [unit RIBFP1 0] [level MIBFP1 -14]
wire metal2 0.6 [unit RIBFP1 0] [level MIBFP1 -14] [unit RIBFP1 0] [part RIBFP1 bottom]
stack [unit RIBFP1 2] [part RIBFP1 top] 1 3
wire metal3 0.8 [unit RIBFP1 2] [part RIBFP1 top] [unit RIBFP1 2] [part MIBFP1 ring]
stack [unit RIBFP1 2] [part MIBFP1 ring] 2 3

# pb and ibp_core come down from the input rows
wire metal2 0.6 [finger MIBFP1 5] [part MIBFP1 gate] 292.2 [part MIBFP1 gate]
wire metal3 0.8 292.2 [part MIBFP1 gate] 292.2 $pby
stack 292.2 [part MIBFP1 gate] 2 3
wire metal2 0.6 266.16 [part M3CFP gate] [finger M2CFP 0] [part M3CFP gate]
wire metal3 0.8 266.16 [part M3CFP gate] 266.16 $cy
stack 266.16 [part M3CFP gate] 2 3

# vdda in the feedback row and up the outer edge
set vf [part M3FPa ring]
wire metal2 0.6 -1.0 $vf [unit RIBFP1 2] $vf
stack -1.0 $vf 2 3
wire metal2 0.6 218.5 $vf 218.5 $nyf
wire metal2 0.6 218.5 $nyf [strip M1FP 0] $nyf
wire metal3 0.8 -1.0 [part R3FP bottom] -1.0 [part R3P top]

# ---------------------------------------------------------------------------
# feedback tails: MTFP1 and MTFP2 as ABBA, their cascodes, degeneration strings
res RTFP1 0p35 19.2 3 120.0 $yT
foreach {name x} {MTFP1a 131.1 MTFP2a 145.7 MTFP2b 160.3 MTFP1b 174.9} {
    mos $name nfet 40 8 1 $x $yT
}
res RTFP2 0p35 19.2 3 186.0 $yT
mos MTCFP1 nfet 40 1 1 193.7 $yT
mos MTCFP2 nfet 40 1 1 201.3 $yT
foreach p {MTFP1a MTFP2a MTFP2b MTFP1b MTCFP1 MTCFP2} { gates $p; body $p }
foreach p {MTFP1a MTFP1b} { taps $p 1 12; taps $p 0 -6 }
foreach p {MTFP2a MTFP2b} { taps $p 1 6; taps $p 0 -12 }
taps MTCFP1 0 12
taps MTCFP1 1 0
taps MTCFP2 0 6
taps MTCFP2 1 0

wire metal2 0.6 [strip MTFP1a 1] [level MTFP1a 12] [strip MTCFP1 0] [level MTFP1a 12]
wire metal2 0.6 [strip MTFP2a 1] [level MTFP2a 6] [strip MTCFP2 0] [level MTFP2a 6]
wire metal2 0.6 [strip MTCFP1 1] $yT 241.5 $yT
wire metal3 0.8 241.5 $yT 241.5 $yF
stack 241.5 $yT 2 3
stack 241.5 $yF 2 3

foreach r {RTFP1 RTFP2} {
    series $r 0 2
    stack [unit $r 0] [part $r bottom] 1 2
    stack [unit $r 2] [part $r top] 1 3
    wire metal3 0.8 [unit $r 2] [part $r top] [unit $r 2] [part MTFP1a ring]
    stack [unit $r 2] [part MTFP1a ring] 2 3
}
wire metal2 0.6 [unit RTFP1 0] [level MTFP1a -6] [strip MTFP1b 0] [level MTFP1a -6]
wire metal2 0.6 [unit RTFP1 0] [part RTFP1 bottom] [unit RTFP1 0] [level MTFP1a -6]
wire metal2 0.6 [strip MTFP2a 0] [level MTFP2a -12] [unit RTFP2 0] [level MTFP2a -12]
wire metal2 0.6 [unit RTFP2 0] [level MTFP2a -12] [unit RTFP2 0] [part RTFP2 bottom]

# vss, nb and ibn_core out to the middle
set tr [part MTFP1a ring]
set tg [part MTFP1a gate]
wire metal2 0.6 [unit RTFP1 2] $tr $low $tr
wire metal2 0.6 [finger MTFP1a 0] $tg 183.0 $tg
wire metal2 0.6 183.0 $tg 183.0 47.0
wire metal2 0.6 183.0 47.0 $low 47.0
wire metal2 0.6 [finger MTCFP1 0] $tg $low $tg

# dummy resistor of the array to vss
wire metal3 0.8 302.0 $tr 302.0 118.7
stack 302.0 $tr 2 3
stack 302.0 118.7 2 3
wire metal2 0.6 302.0 118.7 [expr {$xa - 71.6}] 118.7

# ---------------------------------------------------------------------------
# top cell: both halves, the RS/RF array, tail and references
set cell lep_core
cellname create $cell
load $cell
box values 0 0 0 0
getcell lep_core_half child 0 0 parent 0um 0um
box values 0 0 0 0
getcell lep_core_half h child 0 0 parent [um [expr {2 * $xa}]] 0um

# RS/RF array: dummy, RF1 to RF20, RS1, RS2, RF21 to RF40, dummy
res RG 2p85 42.6 44 $xa $yM
series RG 1 20
series RG 23 42
set at [part RG top]
set ab [part RG bottom]
rect metal1 [unit RG 21] [expr {$ab - 0.2}] [unit RG 22] [expr {$ab + 0.2}]
foreach k {0 43} {
    rect metal1 [expr {[unit RG $k] - 0.3}] $ab [expr {[unit RG $k] + 0.3}] $at
    stack [unit RG $k] $ab 1 2
}
foreach k {1 42} { stack [unit RG $k] $ab 1 3 }

# xp and xn reach RS at its outer ends
foreach k {21 22} s {-1 1} {
    stack [unit RG $k] $at 1 2
    wire metal2 0.6 [unit RG $k] [level M1P0 -12] [unit RG $k] $at
    wire metal2 0.6 [expr {$xa + $s * 76.0}] [level M1P0 -12] [unit RG $k] [level M1P0 -12]
}

# rfmid taps at the centre
stack [unit RG 20] $ab 1 3
stack [unit RG 23] $ab 1 3
wire metal3 0.8 [unit RG 20] $ab [unit RG 23] $ab
pin rfmid metal3 $xa $ab

# tail: MTC and MT under the RS tap
set yt 91.3
mos MTC nfet 40 1 3 [expr {$xa - 6.0}] $yt
mos MT nfet 40 2 3 [expr {$xa + 6.0}] $yt
foreach p {MTC MT} { gates $p; body $p }
taps MTC 1 12
taps MTC 0 0
taps MT 1 0
taps MT 0 -12
wire metal2 0.6 [strip MTC 1] [level MTC 12] $xa [level MTC 12]
wire metal2 0.6 $xa [level MTC 12] $xa $ab
stack $xa $ab 1 2
wire metal2 0.6 [strip MTC 0] $yt [strip MT 3] $yt
wire metal2 0.6 [strip MTC 0] [part MTC ring] [strip MT 3] [part MT ring]
wire metal3 0.8 [expr {$xa + 8.0}] [part MT ring] [expr {$xa + 8.0}] $tr
stack [expr {$xa + 8.0}] [part MT ring] 2 3
stack [expr {$xa + 8.0}] $tr 2 3

# RT, two units in parallel from the tail to vss
res RT 0p35 19.2 2 [expr {$xa + 14.0}] $yT
set rx [unit RT 1]
rect metal1 [unit RT 0] [expr {[part RT top] - 0.2}] $rx [expr {[part RT top] + 0.2}]
rect metal1 [unit RT 0] [expr {[part RT bottom] - 0.2}] $rx [expr {[part RT bottom] + 0.2}]
wire metal2 0.6 [strip MT 0] [level MT -12] $rx [level MT -12]
stack $rx [part RT top] 1 3
wire metal3 0.8 $rx [part RT top] $rx [level MT -12]
stack $rx [level MT -12] 2 3
stack [unit RT 0] [part RT bottom] 1 2
wire metal2 0.6 [unit RT 0] [part RT bottom] [unit RT 0] $tr

# nb reference: MNREF with RNREF to vss and RNCAS from ibn_core
mos MNREF nfet 20 8 4 [expr {$xa - 36.0}] $yT
gates MNREF
body MNREF
taps MNREF 1 5
taps MNREF 0 -5
wire metal2 0.6 [strip MNREF 0] [level MNREF 5] [strip MNREF 3] [level MNREF 5]
wire metal2 0.6 [strip MNREF 0] [level MNREF 5] [strip MNREF 0] [part MNREF gate]
wire metal2 0.6 [finger MNREF 0] [part MNREF gate] [strip MNREF 0] [part MNREF gate]
set nx [expr {$xa - 41.0}]
wire metal3 0.8 $nx [part MNREF gate] $nx 47.0
stack $nx [part MNREF gate] 2 3
stack $nx 47.0 2 3
wire metal2 0.6 [part MNREF x] [part MNREF ring] [part MNREF x] $tr

res RNREF 0p35 19.2 3 [expr {$xa - 14.0}] $yT
series RNREF 0 2
stack [unit RNREF 0] [part RNREF bottom] 1 2
wire metal2 0.6 [strip MNREF 0] [level MNREF -5] [unit RNREF 0] [level MNREF -5]
wire metal2 0.6 [unit RNREF 0] [level MNREF -5] [unit RNREF 0] [part RNREF bottom]
stack [unit RNREF 2] [part RNREF top] 1 3
wire metal3 0.8 [unit RNREF 2] [part RNREF top] [unit RNREF 2] $tr
stack [unit RNREF 2] $tr 2 3

res RNCAS 0p35 19.2 2 [expr {$xa - 8.0}] $yT
series RNCAS 0 1
set ix [expr {$xa - 10.5}]
set bx [expr {$xa - 5.0}]
set rnb [part RNCAS bottom]
stack [unit RNCAS 0] $rnb 1 2
stack [unit RNCAS 1] $rnb 1 2
wire metal2 0.6 $ix $rnb [unit RNCAS 0] $rnb
wire metal2 0.6 [unit RNCAS 1] $rnb $bx $rnb
wire metal3 0.8 $ix $rnb $ix [part MTC gate]
stack $ix $rnb 2 3
stack $ix $tg 2 3
stack $ix [part MTC gate] 2 3
wire metal2 0.6 $ix [part MTC gate] [finger MTC 0] [part MTC gate]
wire metal3 0.8 $bx $rnb $bx 47.0
stack $bx $rnb 2 3
stack $bx 47.0 2 3
set gx [expr {$xa + 12.0}]
wire metal3 0.8 $gx 47.0 $gx [part MT gate]
stack $gx 47.0 2 3
stack $gx [part MT gate] 2 3
wire metal2 0.6 [finger MT 2] [part MT gate] $gx [part MT gate]

# bias and supply lines across the middle
foreach y [list $tr $tg 47.0] {
    wire metal2 0.6 $low $y [expr {2 * $xa - $low}] $y
}
wire metal2 0.6 $high $cy [expr {2 * $xa - $high}] $cy
wire metal2 0.6 $high [part MIBP1 ring] [expr {2 * $xa - $high}] [part MIBP1 ring]

# pb reference: MPREF with RPREF from vdda and RPCAS to ibp_core
mos MPREF pfet 40 3 6 $xa $yB
gates MPREF
body MPREF
taps MPREF 1 8
taps MPREF 0 -8
wire metal2 0.6 [strip MPREF 1] [level MPREF 8] [strip MPREF 5] [level MPREF 8]
wire metal2 0.6 [strip MPREF 0] [level MPREF -8] [strip MPREF 6] [level MPREF -8]
wire metal2 0.6 $xa [level MPREF 8] $xa [part MPREF gate]
wire metal2 0.6 $high $pby [expr {2 * $xa - $high}] $pby

res RPREF 0p35 19.2 3 [expr {$xa - 4.0}] 201.0
series RPREF 0 2
stack [unit RPREF 0] [part RPREF bottom] 1 3
wire metal3 0.8 [unit RPREF 0] [part RPREF bottom] [unit RPREF 0] [level MPREF -8]
stack [unit RPREF 0] [level MPREF -8] 2 3
stack [unit RPREF 2] [part RPREF top] 1 2
wire metal2 0.6 [unit RPREF 2] [part RPREF top] [unit RPREF 2] [part MPREF ring]

res RPCAS 0p35 19.2 2 [expr {$xa + 4.0}] 201.0
series RPCAS 0 1
set rpb [part RPCAS bottom]
set px [expr {$xa + 2.0}]
set qx [expr {$xa + 6.0}]
stack [unit RPCAS 0] $rpb 1 2
stack [unit RPCAS 1] $rpb 1 2
wire metal2 0.6 $px $rpb [unit RPCAS 0] $rpb
wire metal2 0.6 [unit RPCAS 1] $rpb $qx $rpb
wire metal3 0.8 $px $rpb $px [level MPREF 8]
stack $px $rpb 2 3
stack $px [level MPREF 8] 2 3
wire metal3 0.8 $qx $rpb $qx $cy
stack $qx $rpb 2 3
stack $qx $cy 2 3

# summing nodes cross over the middle to the opposite half's top edge
set sy [level M3CFP -6]
set sx [strip M3CP 3]
set lx [expr {$xa - 3.0}]
set rx [expr {$xa + 3.0}]
wire metal2 0.6 $low $sy $lx $sy
wire metal2 0.6 $rx $sy [expr {2 * $xa - $low}] $sy
stack $lx $sy 2 4
stack $rx $sy 2 4
wire metal4 0.8 $lx $sy $lx 268.0
wire metal4 0.8 $rx $sy $rx 271.0
stack $lx 268.0 3 4
wire metal3 0.8 $lx 268.0 [expr {2 * $xa - $sx}] 268.0
stack $sx 271.0 3 4
wire metal4 0.8 $sx 271.0 $rx 271.0

# ports
pin sump metal3 $sx 270.5
pin sumn metal3 [expr {2 * $xa - $sx}] 268.0
pin outp metal3 225.75 -2.5
pin outn metal3 [expr {2 * $xa - 225.75}] -2.5
pin sfp metal2 [finger M1P0 0] $mg
pin sfn metal2 [expr {2 * $xa - [finger M1P0 0]}] $mg
pin ibp_core metal2 $xa $cy
pin ibn_core metal2 $xa $tg
pin vdda metal2 $xa [part MIBP1 ring]
pin vss metal2 $xa $tr

# checks and output
select top cell
drc on
drc catchup
drc check
drc catchup
set bbox [lmap v [box values] {expr {$v / 200.0}}]
puts "lep_core bbox (um): $bbox"
puts [format "lep_core area: %.0f um2" [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}]]
puts "lep_core magic drc count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/lep_core.gds
quit -noprompt
