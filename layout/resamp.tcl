# Residue stage layout

# Devices
# Every transistor sits in the bottom (NMOS) or top (PMOS) row. A negative
# slot is left of the axis and a positive one right of it, counted outward,
# so a device and its mirror share a slot number of opposite sign. Right-hand
# devices are drawn mirrored. Pairs and tails that must match are split into
# parallel halves. Each row is an instance of the schematic with the same
# name, W, L and fingers, and make layout refuses any other, because netgen
# merges parallel devices and would pass a split of another size.
#   name  model  W  L  fingers  row  slot  drain gate source body
set devices {
    DN1    nfet_01v8_lvt  3     0.5   1 bottom   -3  VSS    VSS    VSS    VSS
    M1NPa  nfet_01v8_lvt  3     0.5   1 bottom   -2  O1P    G1P    TN     VSS
    M1NNa  nfet_01v8_lvt  3     0.5   1 bottom   -1  O1N    G1N    TN     VSS
    M1NNb  nfet_01v8_lvt  3     0.5   1 bottom    1  O1N    G1N    TN     VSS
    M1NPb  nfet_01v8_lvt  3     0.5   1 bottom    2  O1P    G1P    TN     VSS
    DN2    nfet_01v8_lvt  3     0.5   1 bottom    3  VSS    VSS    VSS    VSS
    MDTP   nfet_01v8_lvt  0.42  0.15  1 bottom   -4  TOPP   PD     VCM    VSS
    MDTN   nfet_01v8_lvt  0.42  0.15  1 bottom    4  TOPN   PD     VCM    VSS
    MKPN   nfet_01v8_lvt  1     0.5   1 bottom   -5  TN3P   G1N    VSS    VSS
    MKNP   nfet_01v8_lvt  1     0.5   1 bottom    5  TN3N   G1P    VSS    VSS
    MKPP   nfet_01v8_lvt  1     0.5   1 bottom   -6  TN3P   G1P    VSS    VSS
    MKNN   nfet_01v8_lvt  1     0.5   1 bottom    6  TN3N   G1N    VSS    VSS
    MZP    nfet_01v8_lvt  4     0.15  1 bottom   -7  G1P    AZ     O1P    VSS
    MZN    nfet_01v8_lvt  4     0.15  1 bottom    7  G1N    AZ     O1N    VSS
    MDGP   nfet_01v8_lvt  0.42  0.15  1 bottom   -8  G1P    PD     VCM    VSS
    MDGN   nfet_01v8_lvt  0.42  0.15  1 bottom    8  G1N    PD     VCM    VSS
    MZDP   nfet_01v8_lvt  2     0.15  1 bottom   -9  G1P    AZB    G1P    VSS
    MZDN   nfet_01v8_lvt  2     0.15  1 bottom    9  G1N    AZB    G1N    VSS
    M1SAa  nfet_01v8      6     0.15  1 bottom  -10  TN     AMP    VSS    VSS
    M1SZa  nfet_01v8      6     0.15  1 bottom  -10  TN     AZ     VSS    VSS
    M1SAb  nfet_01v8      6     0.15  1 bottom   10  TN     AMP    VSS    VSS
    M1SZb  nfet_01v8      6     0.15  1 bottom   10  TN     AZ     VSS    VSS
    M2NP   nfet_01v8_lvt  2.25  0.5   1 bottom  -11  BP     O1P    TN2    VSS
    M2NN   nfet_01v8_lvt  2.25  0.5   1 bottom   11  BN     O1N    TN2    VSS
    M2Fa   nfet_01v8      3     0.15  1 bottom  -12  TN2    AMPD   VSS    VSS
    M2Fb   nfet_01v8      3     0.15  1 bottom   12  TN2    AMPD   VSS    VSS
    M2SP   nfet_01v8      1     0.15  1 bottom  -13  BP     AMPD   RP     VSS
    M2SN   nfet_01v8      1     0.15  1 bottom   13  BN     AMPD   RN     VSS
    M2LP   nfet_01v8      1     0.15  1 bottom  -14  BP     AMPDB  VSS    VSS
    M2LN   nfet_01v8      1     0.15  1 bottom   14  BN     AMPDB  VSS    VSS
    M3NP   nfet_01v8_lvt  2.5   1     1 bottom  -15  VOUTP  BP     TN3P   VSS
    M3NN   nfet_01v8_lvt  2.5   1     1 bottom   15  VOUTN  BN     TN3N   VSS
    MHNP   nfet_01v8_lvt  4     0.15  1 bottom  -18  VOUTP  AMPDB  VCM    VSS
    MHNN   nfet_01v8_lvt  4     0.15  1 bottom   18  VOUTN  AMPDB  VCM    VSS
    MCZ    nfet_01v8_lvt  1     0.15  1 bottom  -19  CMX    AZ     VCM    VSS
    MCD    nfet_01v8_lvt  1     0.15  1 bottom   19  CMX    PD     VCM    VSS
    MI2    nfet_01v8      0.5   0.3   1 bottom  -20  AMPB   AMP    VSS    VSS
    MI6    nfet_01v8      1     0.15  1 bottom  -21  AMPD   AMPB   VSS    VSS
    MI8    nfet_01v8      2     0.3   1 bottom  -22  AMPDB  AMPD   VSS    VSS
    MI4    nfet_01v8      0.5   0.3   1 bottom   21  AZB    AZ     VSS    VSS

    DP1    pfet_01v8_lvt  8     0.35  2 top      -3  TP     TP     TP     TP
    M1PPa  pfet_01v8_lvt  8     0.35  2 top      -2  O1P    G1P    TP     TP
    M1PNa  pfet_01v8_lvt  8     0.35  2 top      -1  O1N    G1N    TP     TP
    M1PNb  pfet_01v8_lvt  8     0.35  2 top       1  O1N    G1N    TP     TP
    M1PPb  pfet_01v8_lvt  8     0.35  2 top       2  O1P    G1P    TP     TP
    DP2    pfet_01v8_lvt  8     0.35  2 top       3  TP     TP     TP     TP
    M1T1   pfet_01v8_lvt  8     0.35  2 top      -4  TP     O1P    VDD    VDD
    M1T2   pfet_01v8_lvt  8     0.35  2 top       4  TP     O1N    VDD    VDD
    MLPN   pfet_01v8_lvt  1     0.35  1 top      -5  TP3P   G1N    VDD    VDD
    MLNP   pfet_01v8_lvt  1     0.35  1 top       5  TP3N   G1P    VDD    VDD
    MLPP   pfet_01v8_lvt  1     0.35  1 top      -6  TP3P   G1P    VDD    VDD
    MLNN   pfet_01v8_lvt  1     0.35  1 top       6  TP3N   G1N    VDD    VDD
    M1Ca   pfet_01v8_lvt  2     0.35  1 top      -7  TP     CMX    VDD    VDD
    M1Cb   pfet_01v8_lvt  2     0.35  1 top       7  TP     CMX    VDD    VDD
    M2T1   pfet_01v8_lvt  3     0.35  1 top      -8  TP2    O1P    VDD    VDD
    M2T2   pfet_01v8_lvt  3     0.35  1 top       8  TP2    O1N    VDD    VDD
    MUOP   pfet_01v8      2     0.15  1 top      -9  O1P    AMP    PARKP  VDD
    MUZP   pfet_01v8      2     0.15  1 top      -9  PARKP  AZ     VDD    VDD
    MUON   pfet_01v8      2     0.15  1 top       9  O1N    AMP    PARKN  VDD
    MUZN   pfet_01v8      2     0.15  1 top       9  PARKN  AZ     VDD    VDD
    M2PP   pfet_01v8_lvt  6     0.35  1 top     -10  AP     O1P    TP2    TP2
    M2PN   pfet_01v8_lvt  6     0.35  1 top      10  AN     O1N    TP2    TP2
    M2KP   pfet_01v8      1     0.15  1 top     -11  AP     AMPD   VDD    VDD
    M2KN   pfet_01v8      1     0.15  1 top      11  AN     AMPD   VDD    VDD
    M3PP   pfet_01v8_lvt  8     0.5   2 top     -12  VOUTP  AP     TP3P   VDD
    M3PN   pfet_01v8_lvt  8     0.5   2 top      12  VOUTN  AN     TP3N   VDD
    M2QP   pfet_01v8      2     0.15  1 top     -13  BP     AMPDB  RP     VDD
    M2QN   pfet_01v8      2     0.15  1 top      13  BN     AMPDB  RN     VDD
    MHPP   pfet_01v8      4     0.15  1 top     -14  VOUTP  AMPD   VCM    VDD
    MHPN   pfet_01v8      4     0.15  1 top      14  VOUTN  AMPD   VCM    VDD
    MI1    pfet_01v8      1     0.15  1 top     -15  AMPB   AMP    VDD    VDD
    MI5    pfet_01v8      4     0.3   1 top     -16  AMPD   AMPB   VDD    VDD
    MI7    pfet_01v8      1     0.15  1 top     -17  AMPDB  AMPD   VDD    VDD
    MI3    pfet_01v8      1     0.15  1 top      16  AZB    AZ     VDD    VDD
}

# Bias resistors R_B in the bottom row, with a dummy outside each
#   name  W  L  row  slot  ends
set resistors {
    RBP  0.35  6    bottom  -16  RP    AP
    RBN  0.35  6    bottom   16  RN    AN
    RDP  0.35  6    bottom  -17  VSS   VSS
    RDN  0.35  6    bottom   17  VSS   VSS
}

# MIM array, P half left of the axis and mirrored; x and y give the lower
# left corner of the P unit, in um from the axis and the array's base, and
# edge the side along which its top plate is contacted
#   name  W  L  x  y  edge
set mims {
    CAZ  11  11  -11.9  12.4  left
    CF2  3.9 3.9  -4.8   6.4  top
    CF1  3.9 3.9 -10.1   6.4  top
    CS   5.5 5.5  -7.2   0    right
}

# Damping resistors across A and B: one bank of bars on each side above the
# top row, listed from the bottom for the P half, with the inner end first.
# Each chain runs from its output gate to the midpoint shared with the other
# half, and a dummy bar closes each end of the bank.
#   name  inner  outer
set bank_length 31.25
set bank {
    RWDAP  WA    WA
    RWA4P  WA    WA3P
    RWA3P  WA2P  WA3P
    RWA2P  WA2P  WA1P
    RWA1P  AP    WA1P
    RWB1P  BP    WB1P
    RWB2P  WB2P  WB1P
    RWB3P  WB2P  WB3P
    RWB4P  WB    WB3P
    RWDBP  WB    WB
}
set bank_nets {WA AP BP WB}
set bank_inner -19.6
set bank_pitch 1.4

# Mirrored net pairs, and the P halves of the pairs whose channel tracks are
# shielded from clocked nets
set pairs {G1P G1N O1P O1N TOPP TOPN VOUTP VOUTN AP AN BP BN RP RN TP3P TP3N TN3P TN3N PARKP PARKN}
set sensitive {G1P O1P TOPP AP BP}

set ports {TOPP TOPN VOUTP VOUTN AMP AZ PD VCM VDD VSS}
set out [lindex $argv end]

# Geometry, in um
set sd 0.29
set gap 0.8
set well_gap 3.6
set pitch 0.8
set track_w 0.34

# Paint one rectangle, in um on the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    if {$::dry} return
    set coords {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                   [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords [format %.3fum [expr {round($v / 0.005) * 0.005}]]
    }
    box {*}$coords
    paint $layer
}

# Map device coordinates (u across, v toward the channel) onto the cell
proc place_rect {dev layer u1 v1 u2 v2} {
    lassign $dev x0 width flip row
    if {$flip} {
        set x1 [expr {$x0 + $width - $u1}]
        set x2 [expr {$x0 + $width - $u2}]
    } else {
        set x1 [expr {$x0 + $u1}]
        set x2 [expr {$x0 + $u2}]
    }
    if {$row eq "bottom"} {
        rect $layer $x1 $v1 $x2 $v2
    } else {
        set top $::row_top
        rect $layer $x1 [expr {$top - $v1}] $x2 [expr {$top - $v2}]
    }
}

proc place_x {dev u} {
    lassign $dev x0 width flip
    expr {$flip ? $x0 + $width - $u : $x0 + $u}
}

proc place_y {row v} {
    expr {$row eq "bottom" ? $v : $::row_top - $v}
}

proc mos_width {nf l} {
    expr {($nf + 1) * $::sd + $nf * $l + 0.565}
}

proc res_width {l} {
    expr {4.32 + $l - 0.16 + 0.4}
}

# Draw a transistor; returns its terminals as {net x v_start}
proc mos {dev model w l nf drain gate source} {
    set sd $::sd
    set wf [expr {$w / $nf}]
    switch $model {
        nfet_01v8     {set diff ndiff; set cont ndiffc; set chan nfet}
        nfet_01v8_lvt {set diff ndiff; set cont ndiffc; set chan nfetlvt}
        pfet_01v8     {set diff pdiff; set cont pdiffc; set chan pfet}
        pfet_01v8_lvt {set diff pdiff; set cont pdiffc; set chan pfetlvt}
        pfet_01v8_hvt {set diff pdiff; set cont pdiffc; set chan pfethvt}
        default {error "no layout for $model"}
    }
    set terminals {}
    set gate_top [expr {$wf + 0.48}]

    # Source and drain strips, alternating
    for {set i 0} {$i <= $nf} {incr i} {
        set u [expr {$i * ($l + $sd)}]
        place_rect $dev $diff $u 0 [expr {$u + $sd}] $wf
        place_rect $dev $cont [expr {$u + 0.06}] 0.06 [expr {$u + 0.23}] [expr {$wf - 0.06}]
        place_rect $dev li [expr {$u + 0.06}] -0.02 [expr {$u + 0.23}] [expr {$wf + 0.02}]
        place_rect $dev mcon [expr {$u + 0.06}] 0.06 [expr {$u + 0.23}] [expr {$wf - 0.06}]
        place_rect $dev m1 [expr {$u + 0.015}] 0 [expr {$u + 0.275}] $gate_top
        set net [expr {$i % 2 ? $drain : $source}]
        lappend terminals [list $net [place_x $dev [expr {$u + 0.145}]] 0]
    }

    # Gate fingers joined by a poly bar beyond the channel edge
    for {set i 0} {$i < $nf} {incr i} {
        set u [expr {$sd + $i * ($l + $sd)}]
        place_rect $dev $chan $u 0 [expr {$u + $l}] $wf
        place_rect $dev poly $u -0.13 [expr {$u + $l}] 0
        place_rect $dev poly $u $wf [expr {$u + $l}] [expr {$wf + 0.15}]
    }
    set end [expr {($nf + 1) * $sd + $nf * $l}]
    place_rect $dev poly $sd [expr {$wf + 0.15}] [expr {$end + 0.565}] $gate_top

    # Gate contact past the last strip
    set gu [expr {$end + 0.40}]
    place_rect $dev pc [expr {$gu - 0.085}] [expr {$wf + 0.23}] [expr {$gu + 0.085}] [expr {$wf + 0.40}]
    place_rect $dev li [expr {$gu - 0.085}] [expr {$wf + 0.15}] [expr {$gu + 0.085}] $gate_top
    place_rect $dev mcon [expr {$gu - 0.085}] [expr {$wf + 0.23}] [expr {$gu + 0.085}] [expr {$wf + 0.40}]
    place_rect $dev m1 [expr {$gu - 0.13}] [expr {$wf + 0.15}] [expr {$gu + 0.13}] $gate_top
    lappend terminals [list $gate [place_x $dev $gu] [expr {$wf + 0.15}]]
    return $terminals
}

# Draw a res_high_po lying along the row; Magic reports its length as the
# drawn body plus 0.16 um, so the body is drawn 0.16 um short.
proc resistor {dev l end1 end2} {
    set body [expr {$l - 0.16}]
    set head 2.16
    set u1 0.2
    set u2 [expr {$u1 + $head + $body}]
    place_rect $dev xpc $u1 0 [expr {$u1 + $head}] 0.35
    place_rect $dev xhrpoly [expr {$u1 + $head}] 0 $u2 0.35
    place_rect $dev xpc $u2 0 [expr {$u2 + $head}] 0.35
    set terminals {}
    foreach u [list $u1 $u2] net [list $end1 $end2] {
        place_rect $dev mcon [expr {$u + 0.085}] 0.08 [expr {$u + $head - 0.085}] 0.27
        place_rect $dev m1 [expr {$u + 0.025}] 0.05 [expr {$u + $head - 0.025}] 0.30
        lappend terminals [list $net [place_x $dev [expr {$u + $head / 2}]] 0.05]
    }
    return $terminals
}

# Tap ring of four strips, with li over it
proc ring {tap cont x1 y1 x2 y2} {
    set w 0.34
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] \
                           $x1 [expr {$y2 - $w}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + $w}] $y2 \
                           [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
    }
    rect $cont [expr {$x1 + 0.6}] [expr {$y1 + 0.085}] [expr {$x2 - 0.6}] [expr {$y1 + 0.255}]
    rect $cont [expr {$x1 + 0.6}] [expr {$y2 - 0.255}] [expr {$x2 - 0.6}] [expr {$y2 - 0.085}]
    rect $cont [expr {$x1 + 0.085}] [expr {$y1 + 0.6}] [expr {$x1 + 0.255}] [expr {$y2 - 0.6}]
    rect $cont [expr {$x2 - 0.255}] [expr {$y1 + 0.6}] [expr {$x2 - 0.085}] [expr {$y2 - 0.6}]
}

# Lay out each row from the axis outward
proc layout_row {row items} {
    set result {}
    foreach side {-1 1} {
        set slots [lsort -integer -unique [lmap item $items {
            set slot [lindex $item 1]
            if {$slot * $side > 0} {expr {abs($slot)}} else {continue}
        }]]
        set edge [expr {$side * $::gap / 2}]
        set last_body ""
        foreach slot $slots {
            foreach item $items {
                lassign $item name s width body
                if {$s != $side * $slot} continue
                if {$last_body ne "" && $body ne $last_body} {
                    set edge [expr {$edge + $side * ($::well_gap - $::gap)}]
                }
                set x0 [expr {$side < 0 ? $edge - $width : $edge}]
                lappend result $name [list $x0 $width [expr {$side > 0}] $row]
                set edge [expr {$edge + $side * ($width + $::gap)}]
                set last_body $body
            }
        }
    }
    return $result
}

# Draw every device of a row; returns their terminals as {net x v}
proc draw_row {row} {
    set terminals {}
    foreach {name model w l nf r slot d g s b} $::devices {
        if {$r ne $row} continue
        lappend terminals {*}[mos $::placed($name) $model $w $l $nf $d $g $s]
    }
    foreach {name w l r slot e1 e2} $::resistors {
        if {$r ne $row} continue
        lappend terminals {*}[resistor $::placed($name) $l $e1 $e2]
    }
    return $terminals
}

# Group the top row into wells, one for each run of devices with one body
proc wells {} {
    set items {}
    foreach {name model w l nf r slot d g s b} $::devices {
        if {$r ne "top"} continue
        lassign $::placed($name) x0 width
        lappend items [list $x0 [expr {$x0 + $width}] $b]
    }
    set wells {}
    set current {}
    foreach item [lsort -real -index 0 $items] {
        lassign $item x1 x2 body
        if {$current ne "" && ($body ne [lindex $current 0] || $x1 - [lindex $current 2] > $::gap + 0.01)} {
            lappend wells $current
            set current {}
        }
        if {$current eq ""} {
            set current [list $body $x1 $x2]
        } else {
            lset current 2 $x2
        }
    }
    lappend wells $current
    return $wells
}

# Start the cell
drc off
units internal
snap internal
cellname create resamp
load resamp

# Plan in a pass that paints nothing, because the top row's height depends on
# the channels below it
set dry 1
set row_top 0

# Place the rows from the axis outward
foreach row {bottom top} {
    set items {}
    foreach {name model w l nf r slot d g s b} $devices {
        if {$r eq $row} {lappend items [list $name $slot [mos_width $nf $l] $b]}
    }
    foreach {name w l r slot e1 e2} $resistors {
        if {$r eq $row} {lappend items [list $name $slot [res_width $l] VSS]}
    }
    array set placed [layout_row $row $items]
}

# Measure the rows
set height(bottom) 0.35
set height(top) 0
foreach {name model w l nf r slot d g s b} $devices {
    set height($r) [expr {max($height($r), $w / $nf + 0.48)}]
}
foreach row {bottom top} {
    set left($row) 1e9
    set right($row) -1e9
}
foreach name [array names placed] {
    lassign $placed($name) x0 width flip row
    set left($row) [expr {min($left($row), $x0)}]
    set right($row) [expr {max($right($row), $x0 + $width)}]
}

# Collect terminals, with the taps of the NMOS ring and of each well
set terminals(bottom) [draw_row bottom]
set terminals(top) [draw_row top]
set ring_in 0.4
set ring_out [expr {$ring_in + 0.34}]
set nring [list [expr {$left(bottom) - $ring_out}] [expr {-0.13 - $ring_out}] \
               [expr {$right(bottom) + $ring_out}] [expr {$height(bottom) + $ring_out}]]
foreach x [list [expr {[lindex $nring 0] + 0.17}] [expr {[lindex $nring 2] - 0.17}]] {
    lappend terminals(bottom) [list VSS $x [expr {$height(bottom) + $ring_in}]]
}
set wells [wells]
foreach well $wells {
    lassign $well body x1 x2
    set x [expr {$x1 + $x2 < 0 ? $x1 - $ring_out + 0.17 : $x2 + $ring_out - 0.17}]
    lappend terminals(top) [list $body $x [expr {$height(top) + $ring_in}]]
}

# MIM straps, as {net x}: P half, N half and the shared CMFB node
set straps {}
foreach {net x} {G1 -13.55 TOP -11.85 VOUT -9.65 DUMMY -17.05} {
    foreach side {-1 1} suffix {P N} {
        set name [expr {$net eq "DUMMY" ? "VSS" : "$net$suffix"}]
        lappend straps [list $name [expr {$side * -$x}]]
    }
}
lappend straps {CMX 0}

# Channels: nets of the bottom row run below, those of the top row above
foreach row {bottom top} {
    set nets($row) [lsort -unique [lmap t $terminals($row) {lindex $t 0}]]
}
set m3_used [lmap s $straps {lindex $s 1}]
set xs(bottom) {}
set xs(top) {}
foreach t $terminals(bottom) {lassign $t net x; dict lappend xs(bottom) $net $x}
foreach t $terminals(top) {lassign $t net x; dict lappend xs(top) $net $x}

# Find a free metal 3 column near x, kept clear of the sensitive columns
proc free_x {x} {
    set x [expr {round($x * 20) / 20.0}]
    for {set step 0} {$step < 800} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.1}] [expr {$x - $step * 0.1}]] {
            set clear 1
            foreach used $::m3_used {
                if {abs($candidate - $used) < 0.9} {set clear 0; break}
            }
            foreach used $::m3_sensitive {
                if {abs($candidate - $used) < 3.0} {set clear 0; break}
            }
            if {$clear} {return $candidate}
        }
    }
    error "no free metal 3 column near $x"
}

# Mirror of a net, and a pair of free metal 3 columns mirrored about the axis
proc mirror {net} {
    set index [lsearch -exact $::pairs $net]
    if {$index < 0} {return $net}
    lindex $::pairs [expr {$index ^ 1}]
}
proc free_pair {x {quiet 0}} {
    set x [expr {round($x * 20) / 20.0}]
    for {set step 0} {$step < 400} {incr step} {
        foreach candidate [list [expr {$x + $step * 0.1}] [expr {$x - $step * 0.1}]] {
            set clear 1
            foreach used $::m3_used {
                if {abs($candidate - $used) < 0.9 || abs(-$candidate - $used) < 0.9} {set clear 0; break}
            }
            foreach used [expr {$quiet ? {} : $::m3_sensitive}] {
                if {abs($candidate - $used) < 3.0 || abs(-$candidate - $used) < 3.0} {set clear 0; break}
            }
            if {$clear && abs($candidate) > 0.5} {return $candidate}
        }
    }
    error "no free pair of metal 3 columns near $x"
}

set m3_sensitive [lmap s $straps {
    if {[mirror [lindex $s 0]] eq [lindex $s 0]} continue
    lindex $s 1
}]

# Take the VOUT straps over in metal 4 to above the output devices, away
# from TOP, because their coupling adds to Cf and so moves the gain
set list [lmap t [concat $terminals(bottom) $terminals(top)] {
    if {[lindex $t 0] ne "VOUTP"} continue
    lindex $t 1
}]
set mean [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$list]] / [llength $list]}]
set to [free_pair $mean]
lappend m3_used $to [expr {-$to}]
set jogs {}
foreach net {VOUTP VOUTN} sign {1 -1} {
    set index [lsearch -index 0 $straps $net]
    lappend jogs [list [lindex $straps $index 1] [expr {$sign * $to}]]
    lset straps $index 1 [expr {$sign * $to}]
}

# Land each strap in the top channel when its net runs there
set landings {}
foreach s $straps {
    lassign $s net x
    set row [expr {$net in $nets(top) ? "top" : "bottom"}]
    dict lappend xs($row) $net $x
    lappend landings [list $net $x $row]
}

# Take each end of the damping chains down to the top channel in metal 3,
# at mirrored columns near the inner ends of the bars
set bank_width [res_width $bank_length]
set bank_head [expr {$bank_inner - 1.28}]
set bank_columns {}
foreach net $bank_nets {
    set x [free_pair $bank_head 1]
    lappend m3_used $x [expr {-$x}]
    set other [expr {$net in {WA WB} ? $net : [mirror $net]}]
    lappend bank_columns [list $net $x] [list $other [expr {-$x}]]
    foreach name [list $net $other] {
        if {$name ni $nets(top)} {lappend nets(top) $name}
    }
    dict lappend xs(top) $net $x
    dict lappend xs(top) $other [expr {-$x}]
}

# Bridge each net that runs in both channels with a vertical in metal 3,
# mirrored pairs at mirrored columns
set bridges {}
set order [concat [lmap net $nets(bottom) {expr {[mirror $net] ne $net ? $net : [continue]}}] \
               [lmap net $nets(bottom) {expr {[mirror $net] eq $net ? $net : [continue]}}]]
foreach net $order {
    if {$net ni $nets(top) || [lsearch -index 0 $bridges $net] >= 0} continue
    set below [dict get $xs(bottom) $net]
    set above [dict get $xs(top) $net]
    set lo [expr {max([tcl::mathfunc::min {*}$below], [tcl::mathfunc::min {*}$above])}]
    set hi [expr {min([tcl::mathfunc::max {*}$below], [tcl::mathfunc::max {*}$above])}]
    set x [expr {$lo < $hi ? ($lo + $hi) / 2 : [lindex $below 0]}]
    set other [mirror $net]
    if {$other ne $net} {
        set x [free_pair $x]
        lappend bridges [list $net $x] [list $other [expr {-$x}]]
        lappend m3_used $x [expr {-$x}]
        lappend m3_sensitive $x [expr {-$x}]
        foreach row {bottom top} {
            dict lappend xs($row) $net $x
            dict lappend xs($row) $other [expr {-$x}]
        }
    } else {
        # keep a clocked net's single bridge out at the end of its tracks
        set x [free_x [expr {$lo < $hi ? $lo + 1.0 : $x}]]
        lappend bridges [list $net $x]
        lappend m3_used $x
        foreach row {bottom top} {dict lappend xs($row) $net $x}
    }
}

# Channel tracks
# Every channel is mirror-symmetric where it matters: a sensitive pair shares
# one track when its halves do not meet, or takes two, and each sensitive
# track lies between two shields of the channel's supply. Clocked nets then
# couple equally into both halves, which would otherwise inject an offset
# onto G1 and TOP. Other nets are packed left edge first.
proc overlaps {intervals others} {
    foreach a $intervals {
        lassign $a x1 x2
        foreach b $others {
            lassign $b y1 y2
            if {$x1 < $y2 + 0.6 && $y1 < $x2 + 0.6} {return 1}
        }
    }
    return 0
}
set wires(bottom) {}
set wires(top) {}
set main(bottom) {}
set main(top) {}
foreach row {bottom top} {
    set shield [expr {$row eq "bottom" ? "VSS" : "VDD"}]
    set extent {}
    dict for {net list} $xs($row) {
        dict set extent $net [list [expr {[tcl::mathfunc::min {*}$list] - 0.3}] \
                                   [expr {[tcl::mathfunc::max {*}$list] + 0.3}]]
    }

    # Sensitive pairs, each on one track or two
    set block {}
    set done {}
    foreach net $sensitive {
        if {![dict exists $extent $net] || $net in $done} continue
        set other [mirror $net]
        lappend done $net $other
        set mine [dict get $extent $net]
        set theirs [dict get $extent $other]
        if {[overlaps [list $mine] [list $theirs]]} {
            lappend block [list [list $net {*}$mine]] [list [list $other {*}$theirs]]
        } else {
            lappend block [list [list $net {*}$mine] [list $other {*}$theirs]]
        }
    }
    set low 1e9
    set high -1e9
    foreach track $block {
        foreach wire $track {
            lassign $wire net x1 x2
            set low [expr {min($low, $x1)}]
            set high [expr {max($high, $x2)}]
        }
    }
    # A pair split over one track is its own mirror image, so such pairs may
    # lie side by side; the pairs on two tracks each need shields of their own
    set tracks {}
    if {[llength $block]} {
        set wall [list [list $shield $low $high shield]]
        lappend tracks $wall
        foreach track $block {
            if {[llength $track] == 1} {lappend tracks $track $wall}
        }
        foreach track $block {
            if {[llength $track] == 2} {lappend tracks $track}
        }
        if {[llength [lindex $tracks end]] == 2} {lappend tracks $wall}
    }
    set shields [list $low $high]

    # Other nets, nearest the row when they have the most stubs
    set others {}
    dict for {net interval} $extent {
        if {$net in $done} continue
        lappend others [list $net {*}$interval]
    }
    set packed {}
    foreach wire [lsort -real -index 1 $others] {
        set placed_on -1
        for {set i 0} {$i < [llength $packed]} {incr i} {
            set taken [lmap w [lindex $packed $i] {lrange $w 1 2}]
            if {![overlaps [list [lrange $wire 1 2]] $taken]} {set placed_on $i; break}
        }
        if {$placed_on < 0} {
            lappend packed [list $wire]
        } else {
            lset packed $placed_on [concat [lindex $packed $placed_on] [list $wire]]
        }
    }
    set weights {}
    foreach track $packed {
        set weight 0
        foreach wire $track {
            set net [lindex $wire 0]
            foreach t $terminals($row) {
                if {[lindex $t 0] eq $net} {incr weight}
            }
        }
        lappend weights $weight
    }
    foreach index [lsort -integer -decreasing -indices $weights] {
        lappend tracks [lindex $packed $index]
    }

    # Count tracks outward from the row
    if {$row eq "top"} {set tracks [lreverse $tracks]}
    set count($row) [llength $tracks]
    set index 0
    foreach track $tracks {
        foreach wire $track {
            lassign $wire net x1 x2 kind
            lappend wires($row) [list $net $index $x1 $x2]
            if {$kind ne "shield"} {dict set main($row) $net $index}
        }
        incr index
    }
    set shield_span($row) $shields
}

# Tie the shields to their supply track at two mirrored columns
set shield_ties {}
foreach row {bottom top} {
    lassign $shield_span($row) low high
    if {$low > $high} continue
    set x [free_pair [expr {-($high - $low) / 4}] 1]
    if {$x < $low + 0.5 || -$x > $high - 0.5} {error "no room to tie the $row shields"}
    lappend m3_used $x [expr {-$x}]
    lappend shield_ties [list $row $x] [list $row [expr {-$x}]]
}

# Vertical plan
set channel(bottom) [expr {[lindex $nring 3] + 0.6}]
set channel(top) [expr {$channel(bottom) + $count(bottom) * $pitch + 1.0}]
set channel_end [expr {$channel(top) + ($count(top) - 1) * $pitch + $track_w}]
set row_top [expr {$channel_end + 0.6 + $ring_out + $height(top)}]
set mim_base [expr {$row_top + $ring_out + 0.18 + 6.5}]
proc track_y {row net} {
    expr {$::channel($row) + [dict get $::main($row) $net] * $::pitch}
}
if {[info exists env(RESAMP_DEBUG)]} {
    foreach name [lsort [array names placed]] {puts "place $name $placed($name)"}
}
puts "resamp: [llength $terminals(bottom)] bottom and [llength $terminals(top)] top terminals,\
      $count(bottom) + $count(top) tracks, [llength $bridges] bridges"

# Draw the devices
set dry 0
draw_row bottom
draw_row top

# Ring of substrate taps around the NMOS row, with the VSS rail below
ring psd psc {*}$nring
lassign $nring x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y1 + 0.34}]
rect mcon [expr {$x1 + 0.6}] [expr {$y1 + 0.085}] [expr {$x2 - 0.6}] [expr {$y1 + 0.255}]
foreach x [list [expr {$x1 + 0.17}] [expr {$x2 - 0.17}]] {
    set y [expr {$y2 - 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Wells of the top row, each with its own tap ring
foreach well $wells {
    lassign $well body x1 x2
    set ring_box [list [expr {$x1 - $ring_out}] [expr {$row_top - $height(top) - $ring_out}] \
                      [expr {$x2 + $ring_out}] [expr {$row_top + 0.13 + $ring_out}]]
    lassign $ring_box a b c d
    rect nwell [expr {$a - 0.18}] [expr {$b - 0.18}] [expr {$c + 0.18}] [expr {$d + 0.18}]
    ring nsd nsc {*}$ring_box
    set x [expr {$x1 + $x2 < 0 ? $a + 0.17 : $c - 0.17}]
    set y [expr {$b + 0.17}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Stubs from every terminal to its track, in metal 1, kept narrow between
# the pads at their ends to keep their coupling down
foreach row {bottom top} {
    foreach t $terminals($row) {
        lassign $t net x v
        set ty [track_y $row $net]
        set y0 [place_y $row $v]
        set y1 [expr {$row eq "bottom" ? $y0 + 0.4 : $y0 - 0.4}]
        rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
        rect m1 [expr {$x - 0.07}] $y0 [expr {$x + 0.07}] [expr {$ty + $track_w / 2}]
        rect m1 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] [expr {$ty + $track_w}]
        rect via1 [expr {$x - 0.13}] [expr {$ty + 0.04}] [expr {$x + 0.13}] [expr {$ty + 0.30}]
    }
}

# Tracks in metal 2
foreach row {bottom top} {
    foreach wire $wires($row) {
        lassign $wire net index x1 x2
        set ty [expr {$channel($row) + $index * $pitch}]
        rect m2 $x1 $ty $x2 [expr {$ty + $track_w}]
    }
}

# Bridges between the channels in metal 3
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y + 0.03}] [expr {$x + 0.14}] [expr {$y + 0.31}]
}
foreach b $bridges {
    lassign $b net x
    set y1 [track_y bottom $net]
    set y2 [track_y top $net]
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.02}] [expr {$x + 0.2}] [expr {$y2 + $track_w + 0.02}]
    via2 $x $y1
    via2 $x $y2
}

# Shield ties in metal 3
foreach tie $shield_ties {
    lassign $tie row x
    set shield [expr {$row eq "bottom" ? "VSS" : "VDD"}]
    set ys [lmap w $wires($row) {
        if {[lindex $w 0] ne $shield} continue
        expr {$channel($row) + [lindex $w 1] * $pitch}
    }]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.02}] [expr {$x + 0.2}] [expr {$y2 + $track_w + 0.02}]
    foreach y $ys {via2 $x $y}
}

# MIM units: bottom plate in metal 3, top plate contacted through metal 4,
# over the whole unit or along one edge only. Magic counts metal 4 over a unit
# as coupling to the bottom plate, though the top plate lies between them, so
# a signal unit takes a contact strip 0.5 um wide.
proc mim {x y w l {edge all}} {
    set x1 [expr {$x + 0.2}]
    set y1 [expr {$y + 0.2}]
    set x2 [expr {$x + $w - 0.2}]
    set y2 [expr {$y + $l - 0.2}]
    switch $edge {
        top   {set y1 [expr {$y2 - 0.5}]}
        left  {set x2 [expr {$x1 + 0.5}]}
        right {set x1 [expr {$x2 - 0.5}]}
    }
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc $x1 $y1 $x2 $y2
    rect m4 [expr {$x1 - 0.005}] [expr {$y1 - 0.005}] [expr {$x2 + 0.005}] [expr {$y2 + 0.005}]
}
proc mirrored {layer side x1 y1 x2 y2} {
    set y1 [expr {$::mim_base + $y1}]
    set y2 [expr {$::mim_base + $y2}]
    rect $layer [expr {$side * $x1}] $y1 [expr {$side * $x2}] $y2
}

# MIM array
# A MIM unit must clear every metal 3 but its own bottom plate by 1.34 um
# (capm.11), which sets the gaps between plates and straps below.
foreach side {-1 1} {
    foreach {name w l x y edge} $mims {
        set xm [expr {$side < 0 ? $x : -$x - $w}]
        if {$side > 0 && $edge ne "top"} {
            set edge [expr {$edge eq "left" ? "right" : "left"}]
        }
        mim $xm [expr {$mim_base + $y}] $w $l $edge
    }

    # Shared bottom plate of Cf and the CMFB unit (VOUT)
    mirrored m3 $side -10.3 -0.2 -0.7 10.5

    # Bottom plate of C_AZ (TOP), reaching down for the Cf top plates
    mirrored m3 $side -12.1 11.7 -0.7 23.6
    mirrored m4 $side -8.4 10.0 -7.9 12.15
    mirrored m4 $side -3.1 10.0 -2.6 12.15
    mirrored m4 $side -8.4 11.6 -2.6 12.15
    foreach x {-8.31 -5.66 -3.01} {
        mirrored via3 $side $x 11.75 [expr {$x + 0.32}] 12.07
    }

    # Top plate of C_AZ (G1) out to its strap
    mirrored m4 $side -13.85 16.5 -11.5 17.5
    mirrored m3 $side -13.8 -6.0 -13.3 17.6
    mirrored via3 $side -13.71 16.6 -13.39 16.92

    # Straps of TOP and VOUT
    mirrored m3 $side -12.1 -6.0 -11.6 11.8
    mirrored m3 $side -9.9 -6.0 -9.4 0.0

    # Dummy units: a strip up each side, one along the top, two along the bottom
    mim [expr {$side * 16.7 - ($side > 0 ? 1.5 : 0)}] [expr {$mim_base - 3.9}] 1.5 27.9
    mirrored m3 $side -17.5 -4.1 -15.0 24.2
    mirrored m4 $side -17.45 10.2 -16.4 10.8
    mirrored via3 $side -17.36 10.34 -17.04 10.66
    mirrored m4 $side -16.4 23.7 -15.6 26.1
    set x [expr {$side < 0 ? -7.9 : 1.7}]
    mim $x [expr {$mim_base - 3.9}] 6.2 1.5
    mirrored m3 $side -8.1 -4.6 -1.5 -2.2
    mirrored m4 $side -5.0 -4.55 -4.5 -3.5
    mirrored via3 $side -4.91 -4.5 -4.59 -4.18
    mirrored m4 $side -16.5 -3.7 0.0 -2.6
}
mim -16.7 [expr {$mim_base + 25.7}] 33.4 1.5
mirrored m3 1 -17.5 25.5 17.5 28.1
mirrored m4 1 -0.3 26.6 0.3 28.0
mirrored via3 1 -0.16 27.6 0.16 27.92

# CMFB top plates joined across the axis, down to the CMX strap
mirrored m4 1 -2.0 2.0 2.0 3.5
mirrored m3 1 -0.25 -6.0 0.25 3.4
mirrored via3 1 -0.16 2.6 0.16 2.92

# Straps from the array down to their tracks
foreach landing $landings {
    lassign $landing net x row
    set ty [track_y $row $net]
    set top [expr {[string match VOUT* $net] ? $mim_base - 5.0 : $mim_base - 4.0}]
    rect m3 [expr {$x - 0.25}] [expr {$ty - 0.02}] [expr {$x + 0.25}] $top
    via2 $x $ty
}
foreach jog $jogs {
    lassign $jog from to
    set y [expr {$mim_base - 5.5}]
    rect m4 [expr {min($from, $to) - 0.25}] $y [expr {max($from, $to) + 0.25}] [expr {$y + 0.5}]
    foreach x [list $from $to] {
        rect via3 [expr {$x - 0.16}] [expr {$y + 0.09}] [expr {$x + 0.16}] [expr {$y + 0.41}]
    }
}

# Damping resistor banks
proc bar {x0 y l side} {
    set body [expr {$l - 0.16}]
    set u1 0.2
    set u2 [expr {$u1 + 2.16 + $body}]
    set heads {}
    foreach {layer a b} [list xpc $u1 [expr {$u1 + 2.16}] xhrpoly [expr {$u1 + 2.16}] $u2 \
                             xpc $u2 [expr {$u2 + 2.16}]] {
        rect $layer [expr {$side * ($x0 + $a)}] $y [expr {$side * ($x0 + $b)}] [expr {$y + 0.35}]
    }
    foreach u [list $u1 $u2] {
        rect mcon [expr {$side * ($x0 + $u + 0.085)}] [expr {$y + 0.08}] \
            [expr {$side * ($x0 + $u + 2.075)}] [expr {$y + 0.27}]
        rect m1 [expr {$side * ($x0 + $u + 0.025)}] [expr {$y + 0.05}] \
            [expr {$side * ($x0 + $u + 2.135)}] [expr {$y + 0.30}]
        lappend heads [expr {$side * ($x0 + $u + 1.08)}]
    }
    return $heads
}
set bank_base [expr {$mim_base - 3.0}]
set bank_x0 [expr {$bank_inner - $bank_width}]
foreach side {1 -1} {
    set index 0
    set previous {}
    foreach {name inner outer} $bank {
        set y [expr {$bank_base + $index * $bank_pitch}]
        lassign [bar $bank_x0 $y $bank_length $side] x_outer x_inner
        set ends [list $outer $x_outer $inner $x_inner]

        # Join an end to the same net on the bar below
        if {[llength $previous]} {
            lassign $previous y_below below
            foreach {net x} $ends {net_below x_below} $below {
                if {$net ne $net_below} continue
                rect m1 [expr {$x - 0.13}] [expr {$y_below + 0.05}] [expr {$x + 0.13}] [expr {$y + 0.30}]
            }
        }

        # Short a dummy on its open side
        if {$outer eq $inner} {
            set strip [expr {$index == 0 ? $y - 0.55 : $y + 0.64}]
            rect m1 [expr {min($x_outer, $x_inner) - 0.13}] $strip [expr {max($x_outer, $x_inner) + 0.13}] [expr {$strip + 0.26}]
            foreach x [list $x_outer $x_inner] {
                rect m1 [expr {$x - 0.13}] [expr {min($strip, $y + 0.05)}] [expr {$x + 0.13}] [expr {max($strip + 0.26, $y + 0.30)}]
            }
        }
        set previous [list $y $ends]
        incr index
    }
}

# Chain ends down to their tracks
foreach side {1 -1} {
    foreach net $bank_nets {
        set index [expr {[lsearch -exact [lmap {name inner outer} $bank {set inner}] $net]}]
        set y [expr {$bank_base + $index * $bank_pitch}]
        set x_head [expr {$side * ($bank_inner - 1.28)}]
        set name [expr {$side < 0 && $net ni {WA WB} ? [mirror $net] : $net}]
        set x [lindex [lsearch -inline -index 0 -all $bank_columns $name] [expr {$net in {WA WB} && $side < 0 ? 1 : 0}] 1]
        set ty [track_y top $name]
        rect m1 [expr {$x_head - 0.13}] $y [expr {$x_head + 0.13}] [expr {$y + 0.34}]
        rect via1 [expr {$x_head - 0.13}] [expr {$y + 0.04}] [expr {$x_head + 0.13}] [expr {$y + 0.30}]
        rect m2 [expr {min($x, $x_head) - 0.2}] $y [expr {max($x, $x_head) + 0.2}] [expr {$y + 0.34}]
        via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {$ty - 0.02}] [expr {$x + 0.2}] [expr {$y + 0.36}]
        via2 $x $ty
    }
}

# Net names on their main tracks, the ports among them numbered
foreach row {bottom top} {
    dict for {net index} $main($row) {
        if {$row eq "top" && [dict exists $main(bottom) $net]} continue
        set ty [track_y $row $net]
        set x1 [lindex [lsearch -inline -index 0 [lmap w $wires($row) {
            if {[lindex $w 1] != $index} continue
            set w
        }] $net] 2]
        box [format %.3fum [expr {$x1 + 0.05}]] [format %.3fum [expr {$ty + 0.05}]] \
            [format %.3fum [expr {$x1 + 0.29}]] [format %.3fum [expr {$ty + 0.29}]]
        label $net c metal2
        if {$net in $ports} {
            port make [expr {[lsearch -exact $ports $net] + 1}]
        }
    }
}

# Write the cell and the list of its devices, which make layout compares
# with the schematic
file mkdir [file dirname $out]
set listing [open [file rootname $out].devices w]
foreach {name model w l nf r slot d g s b} $devices {
    puts $listing "$name $model $w $l $nf"
}
foreach {name w l r slot e1 e2} $resistors {
    puts $listing "$name res_high_po $w $l 1"
}
foreach {name w l x y edge} $mims {
    foreach side {P N} {puts $listing "$name$side cap_mim_m3_1 $w $l 1"}
}
foreach {name inner outer} $bank {
    foreach suffix {P N} {
        puts $listing "[string range $name 0 end-1]$suffix res_high_po 0.35 $bank_length 1"
    }
}
close $listing
gds write $out
save [file rootname $out]
puts "resamp: wrote $out"
quit -noprompt
