# lep_core layout: device rows, a routing channel under each row, spines at the right

# transistors: name type W L nf drain gate source body
set mos_table {
    MPREF   pfet  240  3   6  pb    pb       pref1  vdda
    MNREF   nfet   80  8   4  nb    nb       nref1  vss
    M1P     nfet 1000 14  40  yp    sfp      xp     xp
    MIBP1   pfet  240  3   6  yp    pb       ibp1   vdda
    MIBP2   pfet  240  3   6  yp    pb       ibp2   vdda
    M2P     pfet  400  4  20  c2p   yp       s2p    vdda
    M2CP    pfet   40  1   2  xp    ibp_core c2p    vdda
    M3P     pfet 2400  4 120  c3p   yp       s3p    vdda
    M3CP    pfet  240  1  12  sump  ibp_core c3p    vdda
    M1N     nfet 1000 14  40  yn    sfn      xn     xn
    MIBN1   pfet  240  3   6  yn    pb       ibn1   vdda
    MIBN2   pfet  240  3   6  yn    pb       ibn2   vdda
    M2N     pfet  400  4  20  c2n   yn       s2n    vdda
    M2CN    pfet   40  1   2  xn    ibp_core c2n    vdda
    M3N     pfet 2400  4 120  c3n   yn       s3n    vdda
    M3CN    pfet  240  1  12  sumn  ibp_core c3n    vdda
    MTC     nfet  120  1   6  tap   ibn_core tail1  vss
    MT      nfet  120  2   6  tail1 nb       tail2  vss
    M1FP    nfet   40  4   2  yfp   outp     xfp    xfp
    MIBFP1  pfet  240  3   6  yfp   pb       ibfp1  vdda
    M2FP    pfet   80  8   4  c2fp  yfp      s2fp   vdda
    M2CFP   pfet   40  1   2  xfp   ibp_core c2fp   vdda
    M3FP    pfet  480  8  24  c3fp  yfp      s3fp   vdda
    M3CFP   pfet  240  1  12  sumn  ibp_core c3fp   vdda
    MTCFP1  nfet   40  1   2  xfp   ibn_core tailfp1a vss
    MTFP1   nfet   80  8   4  tailfp1a nb    tailfp1b vss
    MTCFP2  nfet   40  1   2  xfp   ibn_core tailfp2a vss
    MTFP2   nfet   80  8   4  tailfp2a nb    tailfp2b vss
    M1FN    nfet   40  4   2  yfn   outn     xfn    xfn
    MIBFN1  pfet  240  3   6  yfn   pb       ibfn1  vdda
    M2FN    pfet   80  8   4  c2fn  yfn      s2fn   vdda
    M2CFN   pfet   40  1   2  xfn   ibp_core c2fn   vdda
    M3FN    pfet  480  8  24  c3fn  yfn      s3fn   vdda
    M3CFN   pfet  240  1  12  sump  ibp_core c3fn   vdda
    MTCFN1  nfet   40  1   2  xfn   ibn_core tailfn1a vss
    MTFN1   nfet   80  8   4  tailfn1a nb    tailfn1b vss
    MTCFN2  nfet   40  1   2  xfn   ibn_core tailfn2a vss
    MTFN2   nfet   80  8   4  tailfn2a nb    tailfn2b vss
}

# resistor groups: name type L arrangement nodes; a series string lists every
# node from one end, a parallel group its two nets and the unit count
set res_table {
    RPREF   0p35 19.2 series   {vdda rpref_1 rpref_2 pref1}
    RPCAS   0p35 19.2 series   {pb rpcas_1 ibp_core}
    RNREF   0p35 19.2 series   {nref1 rnref_1 rnref_2 vss}
    RNCAS   0p35 19.2 series   {ibn_core rncas_1 nb}
    RIBP1   0p35 19.2 series   {vdda ribp1__1 ribp1__2 ibp1}
    RIBP2   0p35 19.2 series   {vdda ribp2__1 ribp2__2 ibp2}
    RIBN1   0p35 19.2 series   {vdda ribn1__1 ribn1__2 ibn1}
    RIBN2   0p35 19.2 series   {vdda ribn2__1 ribn2__2 ibn2}
    RIBFP1  0p35 19.2 series   {vdda ribfp1__1 ribfp1__2 ibfp1}
    RIBFN1  0p35 19.2 series   {vdda ribfn1__1 ribfn1__2 ibfn1}
    RT      0p35 19.2 parallel {tail2 vss 2}
    RTFP1   0p35 19.2 series   {tailfp1b rtfp1__1 rtfp1__2 vss}
    RTFP2   0p35 19.2 series   {tailfp2b rtfp2__1 rtfp2__2 vss}
    RTFN1   0p35 19.2 series   {tailfn1b rtfn1__1 rtfn1__2 vss}
    RTFN2   0p35 19.2 series   {tailfn2b rtfn2__1 rtfn2__2 vss}
    R2P     2p85 42.6 parallel {s2p vdda 1}
    R3P     2p85 42.6 parallel {s3p vdda 6}
    R2N     2p85 42.6 parallel {s2n vdda 1}
    R3N     2p85 42.6 parallel {s3n vdda 6}
    R2FP    1p41 86   parallel {s2fp vdda 1}
    R3FP    1p41 86   parallel {s3fp vdda 6}
    R2FN    1p41 86   parallel {s2fn vdda 1}
    R3FN    1p41 86   parallel {s3fn vdda 6}
}

# gain resistors: 5 k units of RS and RF
set unit_type 2p85
set unit_length 42.6
set rf_units 40

# MIM capacitors: name W L top bottom
set cap_table {
    CCP 84 84 yp vdda
    CCN 84 84 yn vdda
}

# rows from the top, input cell on the left and feedback cell on the right;
# a piece is NAME or NAME:fingers, and matched pairs alternate ABBA
set rows {
    {M1P:20 M1N:20 M1N:20 M1P:20 M1FP M1FN}
    {M3P:30 M3N:30 M3N:30 M3P:30 M3P:30 M3N:30 M3N:30 M3P:30
     M2FP:2 M2FN:2 M2FN:2 M2FP:2 M2CFP M2CFN M3CFP M3CFN MIBFP1 MIBFN1}
    {M2P:10 M2N:10 M2N:10 M2P:10 M2CP M2CN M3CP M3CN MIBP1 MIBN1 MIBN2 MIBP2 MPREF
     M3FP:12 M3FN:12 M3FN:12 M3FP:12}
    {MNREF MTC MT RPREF RPCAS RNREF RNCAS RT RIBP1 RIBN1 RIBN2 RIBP2 R2P R3P CCP RGAIN CCN R3N R2N
     MTCFP1 MTFP1 MTCFP2 MTFP2 RIBFP1 RTFP1 RTFP2 R2FP R3FP R3FN R2FN RTFN1 RTFN2 RIBFN1
     MTCFN1 MTFN1 MTCFN2 MTFN2}
}

set ports {sfp sfn outp outn sump sumn rfmid ibp_core ibn_core vdda vss}

# routing grid
set pitch 1.6
set gap 4.0
set well_gap 10.0
set track_width 0.6
set drop_width 0.4

# nets carrying bias or signal current get wider tracks, spines and drops
set wide_nets {vdda vss xp xn tap s3p s3n c3p c3n}
set wide_track 2.0
set wide_drop 1.0

# Generator geometry, measured from the cells it draws. The finger pitch is L
# plus finger_extra and a resistor unit's pitch is its w plus res_extra. Guard
# rings are centred ring_offset beyond the finger ends, gate contacts start
# gate_offset beyond them, and resistor contacts are centred 1 um past the body.
set finger_extra 0.29
set ring_offset {nfet 0.965 pfet 1.01}
set gate_offset {nfet 0.16 pfet 0.205}
set res_widths {0p35 0.35 1p41 1.41 2p85 2.85}
set res_extra 0.48

# painting helpers
proc um {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts from layer lo up to layer hi (0 li, 1 to 4 metal1 to metal4)
proc stack {x y lo hi} {
    set metals {locali metal1 metal2 metal3 metal4}
    set pads {0.4 0.6 0.6 0.7 0.7}
    set vias {mcon via1 via2 via3}
    set cuts {0.17 0.3 0.3 0.34}
    for {set k $lo} {$k <= $hi} {incr k} {
        square [lindex $metals $k] $x $y [lindex $pads $k]
        if {$k < $hi} { square [lindex $vias $k] $x $y [lindex $cuts $k] }
    }
}

# generated device cells, drawn once per parameter set
proc device_cell {generator params} {
    set name lep_core_[string map {. p} [join [concat $generator [dict values $params]] _]]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__${generator}_draw [dict merge [sky130::sky130_fd_pr__${generator}_defaults] $params]
        load lep_core
    }
    return $name
}

# place a cell with its origin at (x, y); returns its bounding box in um
proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# terminals of the current row: net, drop x, strap y, strap layer
proc terminal {net x y layer} {
    global row_terms
    lappend row_terms [list $net $x $y $layer]
}

proc net_width {net kind} {
    global wide_nets wide_track wide_drop track_width drop_width
    set wide [expr {[lsearch $wide_nets $net] >= 0}]
    if {$kind eq "drop"} { return [expr {$wide ? $wide_drop : $drop_width}] }
    return [expr {$wide ? $wide_track : $track_width}]
}

# metal3 to metal4 where a track meets a spine, with as many cuts as fit
proc junction {x y size} {
    square metal3 $x $y $size
    square metal4 $x $y $size
    square via3 $x $y [expr {$size - 0.3}]
}

proc strap {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.3}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.3}] [expr {$y + $h}]
}

# a transistor piece centred at x below ytop; returns its half width and depth
proc mos_piece {name fingers x ytop} {
    global mos_size pitch finger_extra ring_offset gate_offset
    lassign [dict get $mos_size $name] type total l nf drain gate source body
    set w [expr {double($total) / $nf}]
    set isolated [expr {$type eq "nfet" && $body ne "vss"}]
    set cell [device_cell ${type}_g5v0d10v5 [dict create w $w l $l nf $fingers viagb 100]]
    set ring_y [expr {$w / 2.0 + [dict get $ring_offset $type]}]
    set margin [expr {$isolated ? 5.0 : 1.0}]
    set y [expr {$ytop - $ring_y - $margin}]
    set bbox [place $cell $x $y]
    set dx [expr {$l + $finger_extra}]
    set span [expr {$fingers * $dx / 2.0}]

    # strap order: gate, drain, source, body, then the deep n-well ring
    set nets [list $gate $drain $source $body]
    if {$isolated} { lappend nets vdda }
    set count [llength $nets]
    set half [expr {max([lindex $bbox 2] - $x, ($count + 1) * $pitch / 2.0)}]
    set drops {}
    for {set k 0} {$k < $count} {incr k} {
        lappend drops [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
    }
    set x1 [expr {min($x - $span, [lindex $drops 0])}]
    set x2 [expr {max($x + $span, [lindex $drops end])}]

    # gate pads joined on metal2 above the fingers
    set gate_y [expr {$y + $w / 2.0 + [dict get $gate_offset $type] + 0.3}]
    for {set f 0} {$f < $fingers} {incr f} {
        stack [expr {$x - $span + ($f + 0.5) * $dx}] $gate_y 1 2
    }
    strap metal2 $gate_y $x1 $x2 0.6
    terminal $gate [lindex $drops 0] $gate_y 2

    # sources on even diffusion strips, drains on odd ones
    foreach net [list $drain $source] offset {2.0 -2.0} parity {1 0} k {1 2} {
        set sy [expr {$y + $offset}]
        for {set s $parity} {$s <= $fingers} {incr s 2} {
            stack [expr {$x - $span + $s * $dx}] $sy 1 2
        }
        strap metal2 $sy $x1 $x2 0.6
        terminal $net [lindex $drops $k] $sy 2
    }

    set by [expr {$y - $ring_y}]
    stack $x $by 1 2
    strap metal2 $by $x1 $x2 0.6
    terminal $body [lindex $drops 3] $by 2

    if {$isolated} {
        set inner [expr {$margin - 1.5}]
        box values [um [expr {[lindex $bbox 0] - $inner}]] [um [expr {$by - $inner - 0.5}]] \
            [um [expr {[lindex $bbox 2] + $inner}]] [um [expr {$y + $ring_y + $inner + 0.5}]]
        sky130::mvdeep_nwell_draw
        set ny [expr {$by - $inner - 0.5 - 0.03}]
        stack $x $ny 0 2
        strap metal2 $ny $x1 $x2 0.6
        terminal vdda [lindex $drops 4] $ny 2
        set half [expr {$half + $inner + 2.0}]
    }
    return [list $half [expr {$ytop - ($isolated ? $ny - 2.0 : $by - 1.0)}]]
}

# a row of count units centred on x; returns its pitch, bbox, contact rows and first unit
proc res_row {type l count x ytop} {
    global res_widths res_extra
    set unit_pitch [expr {[dict get $res_widths $type] + $res_extra}]
    set cell [device_cell res_high_po_$type [dict create l $l nx $count]]
    set pad [expr {$l / 2.0 + 1.0}]
    set y [expr {$ytop - $pad - 2.5}]
    set bbox [place $cell $x $y]
    set first [expr {$x - ($count - 1) * $unit_pitch / 2.0}]
    return [list $unit_pitch $bbox [expr {$y + $pad}] [expr {$y - $pad}] $first]
}

# a resistor group of units side by side; returns its half width and depth
proc res_group {type l arrangement nodes x ytop} {
    if {$arrangement eq "series"} {
        set count [expr {[llength $nodes] - 1}]
    } else {
        set count [lindex $nodes 2]
    }
    lassign [res_row $type $l $count $x $ytop] unit_pitch bbox top bottom first
    set last [expr {$x + ($count - 1) * $unit_pitch / 2.0}]

    # series units turn at the top after odd units and at the bottom after even ones
    if {$arrangement eq "series"} {
        for {set k 1} {$k < $count} {incr k} {
            set jy [expr {$k % 2 ? $top : $bottom}]
            set xa [expr {$first + ($k - 1) * $unit_pitch}]
            rect metal1 $xa [expr {$jy - 0.2}] [expr {$xa + $unit_pitch}] [expr {$jy + 0.2}]
        }
        set end_y [expr {$count % 2 ? $top : $bottom}]
        set start [lindex $nodes 0]
        set end [lindex $nodes end]
    } else {
        foreach jy [list $top $bottom] {
            rect metal1 $first [expr {$jy - 0.2}] $last [expr {$jy + 0.2}]
        }
        set end_y $top
        lassign $nodes end start
    }
    foreach net [list $start $end] px [list $first $last] py [list $bottom $end_y] \
            drop [list [expr {$first - 0.8}] [expr {$last + 0.8}]] {
        stack $px $py 1 2
        strap metal2 $py $px $drop 0.6
        terminal $net $drop $py 2
    }
    set half [expr {max([lindex $bbox 2] - $x, $last + 1.6 - $x)}]
    return [list $half [expr {$ytop - [lindex $bbox 1] + 1.0}]]
}

# the RS and RF units in one row: dummy, RF1 to RF20, RS1, RS2, RF21 to RF40, dummy
proc gain_array {x ytop} {
    global unit_type unit_length rf_units
    set count [expr {$rf_units + 4}]
    lassign [res_row $unit_type $unit_length $count $x $ytop] unit_pitch bbox top bottom first
    set half_rf [expr {$rf_units / 2}]
    set rs1 [expr {$half_rf + 1}]

    # unit index of RF k
    set index {}
    for {set k 1} {$k <= $rf_units} {incr k} {
        dict set index $k [expr {$k <= $half_rf ? $k : $k + 2}]
    }
    for {set k 1} {$k < $rf_units} {incr k} {
        if {$k == $half_rf} continue
        set jy [expr {$k % 2 ? $top : $bottom}]
        set xa [expr {$first + [dict get $index $k] * $unit_pitch}]
        rect metal1 $xa [expr {$jy - 0.2}] [expr {$xa + $unit_pitch}] [expr {$jy + 0.2}]
    }
    set xs [expr {$first + $rs1 * $unit_pitch}]
    rect metal1 $xs [expr {$top - 0.2}] [expr {$xs + $unit_pitch}] [expr {$top + 0.2}]

    # dummies shorted end to end and tied to vss, so no net floats at dc
    foreach d [list 0 [expr {$count - 1}]] {
        set xd [expr {$first + $d * $unit_pitch}]
        rect metal1 [expr {$xd - 0.3}] $bottom [expr {$xd + 0.3}] $top
        stack $xd $bottom 1 2
        terminal vss $xd $bottom 2
    }

    foreach {net unit} [list xfp [dict get $index 1] rfmid [dict get $index $half_rf] \
            xp $rs1 xn [expr {$rs1 + 1}] rfmid [dict get $index [expr {$half_rf + 1}]] \
            xfn [dict get $index $rf_units]] {
        set px [expr {$first + $unit * $unit_pitch}]
        stack $px $bottom 1 2
        terminal $net $px $bottom 2
    }
    set px [expr {$xs + $unit_pitch / 2.0}]
    stack $px $top 1 2
    terminal tap $px $top 2
    return [list [expr {[lindex $bbox 2] - $x}] [expr {$ytop - [lindex $bbox 1] + 1.0}]]
}

# a MIM capacitor with both plates brought out below it
proc mim {w l top_net bottom_net x ytop} {
    set cell [device_cell cap_mim_m3_1 [dict create w $w l $l]]
    set y [expr {$ytop - $l / 2.0 - 2.0}]
    set bbox [place $cell $x $y]
    set edge [lindex $bbox 1]
    set exit [expr {$edge - 2.0}]
    set tx [expr {$x - $w / 4.0}]
    rect metal4 [expr {$tx - 0.5}] $exit [expr {$tx + 0.5}] [expr {$edge + 2.0}]
    stack $tx $exit 3 4
    terminal $top_net $tx $exit 3
    set bx [expr {$x + $w / 4.0}]
    rect metal3 [expr {$bx - 0.5}] [expr {$exit - 0.5}] [expr {$bx + 0.5}] [expr {$edge + 1.0}]
    terminal $bottom_net $bx $exit 3
    return [list [expr {[lindex $bbox 2] - $x}] [expr {$ytop - $exit + 1.0}]]
}

# draw
drc off
cellname create lep_core
load lep_core
box values 0 0 0 0

set mos_size {}
foreach {name type total l nf drain gate source body} $mos_table {
    dict set mos_size $name [list $type $total $l $nf $drain $gate $source $body]
}
set res_size {}
foreach {name type l arrangement nodes} $res_table {
    dict set res_size $name [list $type $l $arrangement $nodes]
}
set cap_size {}
foreach {name w l top bottom} $cap_table {
    dict set cap_size $name [list $w $l $top $bottom]
}

# every transistor must be placed in full
set placed {}
foreach row $rows {
    foreach piece $row {
        lassign [split $piece :] name fingers
        if {[dict exists $mos_size $name]} {
            dict incr placed $name [expr {$fingers eq "" ? [lindex [dict get $mos_size $name] 3] : $fingers}]
        }
    }
}
dict for {name size} $mos_size {
    if {![dict exists $placed $name] || [dict get $placed $name] != [lindex $size 3]} {
        error "$name: fingers placed differ from nf [lindex $size 3]"
    }
}

set ytop 0.0
set channels {}
set right 0.0
foreach row $rows {
    set row_terms {}
    set x 0.0
    set depth 0.0
    set last_isolated 0
    foreach piece $row {
        lassign [split $piece :] name fingers
        set isolated 0
        if {[dict exists $mos_size $name]} {
            lassign [dict get $mos_size $name] type total l nf drain gate source body
            if {$fingers eq ""} { set fingers $nf }
            set isolated [expr {$type eq "nfet" && $body ne "vss"}]
            set width [expr {$fingers * ($l + $finger_extra) / 2.0 + 3.0 + ($isolated ? 6.0 : 0.0)}]
        } elseif {$name eq "RGAIN"} {
            set width [expr {($rf_units + 4) * ([dict get $res_widths $unit_type] + $res_extra) / 2.0 + 1.0}]
        } elseif {[dict exists $res_size $name]} {
            lassign [dict get $res_size $name] type l arrangement nodes
            set count [expr {$arrangement eq "series" ? [llength $nodes] - 1 : [lindex $nodes 2]}]
            set width [expr {$count * ([dict get $res_widths $type] + $res_extra) / 2.0 + 2.0}]
        } else {
            set width [expr {[lindex [dict get $cap_size $name] 0] / 2.0 + 2.0}]
        }
        set space [expr {($isolated || $last_isolated) ? $well_gap : $gap}]
        set cx [expr {$x + ($x > 0 ? $space : 0) + $width}]
        if {[dict exists $mos_size $name]} {
            lassign [mos_piece $name $fingers $cx $ytop] half height
        } elseif {$name eq "RGAIN"} {
            lassign [gain_array $cx $ytop] half height
        } elseif {[dict exists $res_size $name]} {
            lassign [res_group $type $l $arrangement $nodes $cx $ytop] half height
        } else {
            lassign [dict get $cap_size $name] w l top bottom
            lassign [mim $w $l $top $bottom $cx $ytop] half height
        }
        set x [expr {$cx + $half}]
        set depth [expr {max($depth, $height)}]
        set last_isolated $isolated
    }
    set right [expr {max($right, $x)}]

    # one track per net below the row
    set nets {}
    foreach t $row_terms { if {[lsearch $nets [lindex $t 0]] < 0} { lappend nets [lindex $t 0] } }
    set channel_top [expr {$ytop - $depth - 2.0}]
    set tracks {}
    set y $channel_top
    foreach net $nets {
        set slot [expr {[net_width $net track] + $pitch - $track_width}]
        dict set tracks $net [expr {$y - $slot / 2.0}]
        set y [expr {$y - $slot}]
    }
    lappend channels [list $tracks $row_terms]
    set ytop [expr {$y - 6.0}]
}

# drops and tracks, then one spine per net used in more than one channel
set span_nets {}
foreach channel $channels {
    foreach net [dict keys [lindex $channel 0]] { dict incr span_nets $net }
}
set spine_x {}
set x [expr {$right + 6.0}]
foreach net [dict keys $span_nets] {
    if {[dict get $span_nets $net] > 1} {
        set slot [expr {[net_width $net track] + $pitch - $track_width}]
        dict set spine_x $net [expr {$x + $slot / 2.0}]
        set x [expr {$x + $slot}]
    }
}

set spine_ends {}
foreach channel $channels {
    lassign $channel tracks terms
    set ends {}
    foreach t $terms {
        lassign $t net x y layer
        set ty [dict get $tracks $net]
        set half [expr {[net_width $net drop] / 2.0}]
        stack $x $y $layer 3
        rect metal3 [expr {$x - $half}] $ty [expr {$x + $half}] $y
        junction $x $ty [expr {max(0.7, 2.0 * $half)}]
        dict lappend ends $net $x
    }
    dict for {net xs} $ends {
        set ty [dict get $tracks $net]
        if {[dict exists $spine_x $net]} {
            set sx [dict get $spine_x $net]
            lappend xs $sx
            junction $sx $ty [expr {max(0.7, [net_width $net track])}]
            dict lappend spine_ends $net $ty
        }
        set xs [lsort -real $xs]
        strap metal4 $ty [lindex $xs 0] [lindex $xs end] [net_width $net track]
    }
}
dict for {net ys} $spine_ends {
    set sx [dict get $spine_x $net]
    set ys [lsort -real $ys]
    set half [expr {[net_width $net track] / 2.0}]
    rect metal3 [expr {$sx - $half}] [lindex $ys 0] [expr {$sx + $half}] [lindex $ys end]
}

# port labels on the first track of each port
foreach port $ports {
    foreach channel $channels {
        set tracks [lindex $channel 0]
        if {[dict exists $tracks $port]} {
            set ty [dict get $tracks $port]
            set xs {}
            foreach t [lindex $channel 1] { if {[lindex $t 0] eq $port} { lappend xs [lindex $t 1] } }
            set lx [lindex [lsort -real $xs] 0]
            box values [um $lx] [um [expr {$ty - 0.2}]] [um [expr {$lx + 0.2}]] [um [expr {$ty + 0.2}]]
            label $port c metal4
            port make
            break
        }
    }
}

# checks and output
select top cell
drc on
drc catchup
drc check
drc catchup
puts "lep_core bbox (um): [lmap v [box values] {expr {$v / 200.0}}]"
puts "lep_core magic drc count: [drc listall count total]"
file mkdir build/layout
gds write build/layout/lep_core.gds
quit -noprompt
