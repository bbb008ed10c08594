# ea layout: folded cascode error amplifier, PG out on the right edge

load ea
units microns
snap internal
drc off
box 0 0 0 0

# Drawing helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

proc square {layer half x y} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc mcon {x y} {
    square locali 0.17 $x $y
    square metal1 0.17 $x $y
    square mcon 0.15 $x $y
}

proc via1 {x y} {
    square metal1 0.16 $x $y
    square metal2 0.16 $x $y
    square via1 0.13 $x $y
}

proc via2 {x y} {
    square metal2 0.185 $x $y
    square metal3 0.185 $x $y
    square via2 0.14 $x $y
}

proc via3 {x y} {
    square metal3 0.2 $x $y
    square metal4 0.2 $x $y
    square via3 0.16 $x $y
}

# metal1 up to metal3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Devices
# A MOS is placed by the lower left corner of its abutment box, which is the centre line of
# its guard ring, so neighbours in a row share their ring. The generator draws the strips
# (l + 0.29) apart and the gate pads (w/2 + 0.275) off centre, or (w/2 + 0.32) on a pfet.
proc mos {name type x y w l nf args} {
    global dev
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf {*}$args
    select cell $name
    lassign [instance list abutment] llx lly
    move [um [expr {$x - $llx}]] [um [expr {$y - $lly}]]
    select clear
    set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.67}]
    if {[string match pfet* $type]} {
        set hy [expr {$w / 2.0 + 1.01}]
        set dev($name,pad) [expr {$w / 2.0 + 0.32}]
    } else {
        set hy [expr {$w / 2.0 + 0.965}]
        set dev($name,pad) [expr {$w / 2.0 + 0.275}]
    }
    set dev($name,cx) [expr {$x + $hx}]
    set dev($name,cy) [expr {$y + $hy}]
    set dev($name,hx) $hx
    set dev($name,hy) $hy
    set dev($name,w) $w
    set dev($name,l) $l
    set dev($name,nf) $nf
    return [expr {$x + 2 * $hx}]
}

proc strip_x {name k} {
    global dev
    return [expr {$dev($name,cx) + ($k - $dev($name,nf) / 2.0) * ($dev($name,l) + 0.29)}]
}

proc finger_x {name k} {
    return [expr {[strip_x $name $k] + ([strip_x $name 1] - [strip_x $name 0]) / 2.0}]
}

proc gate_y {name {side bottom}} {
    global dev
    if {$side eq "top"} {
        return [expr {$dev($name,cy) + $dev($name,pad)}]
    }
    return [expr {$dev($name,cy) - $dev($name,pad)}]
}

# Tracks
# Every channel between two rows holds metal2 tracks, one net to a level. Sources and drains
# rise to the channel above their row on metal3 and gates drop to the one below, and the two
# groups keep to separate halves of a channel, so their risers never meet.
proc channel {names base levels} {
    global track_y
    set y [expr {$base + 0.6}]
    foreach level $levels {
        foreach net $level {
            foreach name $names {
                set track_y($name/$net) $y
            }
        }
        set y [expr {$y + 0.7}]
    }
    return [expr {$y - 0.1}]
}

proc use_track {key x} {
    global track_x occupied
    lappend track_x($key) $x
    lappend occupied([string index $key 0]) $x
}

proc riser {x y key} {
    global track_y
    stack $x $y
    vwire metal3 $x $y $track_y($key)
    via2 $x $track_y($key)
    use_track $key $x
}

# sources and drains, one net per strip ("-" for none)
proc strips {name channel nets} {
    global dev
    set y [expr {$dev($name,cy) + max($dev($name,w) / 2.0 - 0.3, 0.0)}]
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            riser [strip_x $name $k] $y $channel/$net
        }
        incr k
    }
}

proc alternate {count even odd} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend nets [expr {$k % 2 == 0 ? $even : $odd}]
    }
    return $nets
}

# bottom gate pads joined, and a riser down from finger k
proc gate {name channel net {k 0}} {
    global dev
    set y [gate_y $name]
    set reach [expr {$dev($name,l) / 2.0 - 0.02}]
    if {$dev($name,nf) > 1} {
        hwire metal1 $y [expr {[finger_x $name 0] - $reach}] \
            [expr {[finger_x $name [expr {$dev($name,nf) - 1}]] + $reach}] 0.23
    }
    set x [finger_x $name $k]
    set via_y [expr {$y - 0.45}]
    vwire metal1 $x [expr {$via_y - 0.16}] [expr {$y + 0.115}] 0.32
    riser $x $via_y $channel/$net
}

# well or substrate ring to the first strip
proc body_tie {name} {
    global dev
    set x [expr {$dev($name,cx) - $dev($name,hx)}]
    rect locali [expr {$x - 0.085}] [expr {$dev($name,cy) - 0.25}] \
        [expr {[strip_x $name 0] + 0.085}] [expr {$dev($name,cy) + 0.25}]
}

# Dummies have both strips and the gate on their own ring.
proc dummy {name {side bottom}} {
    global dev
    set cy $dev($name,cy)
    set left [expr {$dev($name,cx) - $dev($name,hx)}]
    set right [expr {$dev($name,cx) + $dev($name,hx)}]
    rect locali [expr {$left - 0.085}] [expr {$cy - 0.25}] [expr {[strip_x $name 0] + 0.085}] [expr {$cy + 0.25}]
    rect locali [expr {[strip_x $name 1] - 0.085}] [expr {$cy - 0.25}] [expr {$right + 0.085}] [expr {$cy + 0.25}]
    set x [finger_x $name 0]
    if {$side eq "top"} {
        set ring [expr {$cy + $dev($name,hy) + 0.085}]
    } else {
        set ring [expr {$cy - $dev($name,hy) - 0.085}]
    }
    vwire locali $x [gate_y $name $side] $ring
}

# Channels and rows

set width 196.0
set nvt nfet_05v0_nvt
set nfet nfet_g5v0d10v5
set pfet pfet_g5v0d10v5

set row1_y [channel 0 0 {OFF FASTB FAST FASTD X IFLAT}]
set ch1 [expr {$row1_y + 6.93}]
set ch1u [channel 1 $ch1 {VSS {STF SBF SAF BD} TAIL IFLAT FASTD VBP VBPC HOLD VBL X PG}]
set row2_y [channel 1u [expr {$ch1u - 0.6}] {VSS D1 VBP VBL IFLAT}]
set part_w 10
set part_h [expr {$part_w + 1.93}]
set row2_top [expr {$row2_y + 2 * $part_h + 0.69 + 5.2}]
set ch2u [channel 2 $row2_top {F1 F2 D1 PG VSS HOLD IFLAT VIN BU VBPC}]
set row3_y [channel 2u [expr {$ch2u - 0.6}] {VBP VBPC HOLD ON VBL F1 F2}]
set ch3 [expr {$row3_y + 14.02}]
set height [channel 3 $ch3 {F1 F2 D1 PG VBP A VBPC FASTD VBL BU X VIN}]

# Bias, tail and boost row
# MV NMOS rings keep 0.4 um apart, since a shared ring leaves the HVNTM of the two sides
# closer than 0.7 um. The rings are joined along the bottom and tied to VSS through MNOI.
set x 2.0
foreach {name w l nf} {
    MNOI 1 0.5 1  MNB 2 2 1  MNTS 1.5 2 1  MNTF_1 2 2 20  MNTF_2 2 2 20  MNSTF 5 0.5 8
    MNFD 1 0.5 1  MNBF 2 2 2  MNSBF 1 0.5 1  MNAF 2 2 2  MNSAF 1 0.5 1  MNOH 1 0.5 1
    MNLB 0.5 2 1  MNBX 0.5 2 1  MNBE 4 2 1  MNBD 1 2 1  MNBS 1 20 1
} {
    set x [expr {[mos $name $nfet $x $row1_y $w $l $nf] + 0.69}]
}
hwire locali $row1_y 2.0 [expr {$x - 0.69}] 0.17
body_tie MNOI

foreach {name nets gate_net} {
    MNOI {VSS IFLAT} OFF
    MNB {VSS IFLAT} IFLAT
    MNTS {VSS TAIL} IFLAT
    MNFD {VSS FASTD} FASTB
    MNBF {SBF VBP SBF} IFLAT
    MNSBF {SBF VSS} FAST
    MNAF {SAF VBPC SAF} IFLAT
    MNSAF {SAF VSS} FAST
    MNOH {VSS HOLD} OFF
    MNLB {VSS VBL} IFLAT
    MNBX {VSS X} IFLAT
    MNBE {VSS BD} IFLAT
    MNBD {BD PG} X
    MNBS {VSS VBP} IFLAT
} {
    strips $name 1 $nets
    gate $name 0 $gate_net
}
foreach name {MNTF_1 MNTF_2} {
    strips $name 1 [alternate 20 STF TAIL]
    gate $name 0 IFLAT
}
strips MNSTF 1 [alternate 8 VSS STF]
gate MNSTF 0 FASTD

# Input quad
# MN1 (A) and MN2 (B) are two parts of five fingers each, AB over BA, with a shorted
# dummy at both ends of both rows. The nvt rings keep 0.4 um apart (HVNTM spacing) and are
# joined in local interconnect. The upper row has its gates on top and the lower row at the
# bottom; drains and tail run on metal2 straps over the strips.
set quad_x 5.0
set quad_y [expr {$row2_y + 2.6}]
set upper_y [expr {$quad_y + $part_h + 0.69}]
set upper {DU1 MN1_1 MN2_1 DU2}
set lower {DL1 MN2_2 MN1_2 DL2}
set x $quad_x
for {set i 0} {$i < 4} {incr i} {
    set nf [expr {($i == 0 || $i == 3) ? 1 : 5}]
    mos [lindex $upper $i] $nvt $x $upper_y $part_w 1 $nf
    set x [mos [lindex $lower $i] $nvt $x $quad_y $part_w 1 $nf]
    set x [expr {$x + 0.69}]
}
set quad_right [expr {$x - 0.69}]
set quad_top [expr {$upper_y + $part_h}]
foreach name {DU1 DU2} { dummy $name top }
foreach name {DL1 DL2} { dummy $name bottom }

# rings joined across the gaps and between the rows
foreach row [list $upper $lower] {
    for {set i 0} {$i < 3} {incr i} {
        set a [lindex $row $i]
        set b [lindex $row [expr {$i + 1}]]
        rect locali [expr {$dev($a,cx) + $dev($a,hx) - 0.085}] [expr {$dev($a,cy) - 0.25}] \
            [expr {$dev($b,cx) - $dev($b,hx) + 0.085}] [expr {$dev($a,cy) + 0.25}]
    }
}
foreach a $lower b $upper {
    vwire locali [expr {$dev($a,cx) - $dev($a,hx)}] [expr {$dev($a,cy) + $dev($a,hy) - 0.085}] \
        [expr {$dev($b,cy) - $dev($b,hy) + 0.085}] 0.17
}

# straps: TAIL above the middle of each row, F1 in the middle, F2 below
set f1_x [expr {$quad_right + 2.7}]
set f2_x [expr {$quad_right + 3.5}]
set tail_x [expr {$quad_right + 4.3}]
foreach row [list $upper $lower] {
    set cy $dev([lindex $row 1],cy)
    set strap(TAIL) [expr {$cy + 1.5}]
    set strap(F1) $cy
    set strap(F2) [expr {$cy - 1.5}]
    foreach name [lrange $row 1 2] {
        set drain [expr {[string match MN1* $name] ? "F1" : "F2"}]
        foreach k {0 1 2 3 4 5} {
            set net [expr {$k % 2 == 0 ? "TAIL" : $drain}]
            via1 [strip_x $name $k] $strap($net)
        }
    }
    set first [strip_x [lindex $row 1] 0]
    foreach {net x} [list TAIL $tail_x F1 $f1_x F2 $f2_x] {
        hwire metal2 $strap($net) [expr {$first - 0.16}] [expr {$x + 0.185}]
        via2 $x $strap($net)
    }
    set row_strap($row) [array get strap]
}
array set lower_strap $row_strap($lower)
array set upper_strap $row_strap($upper)
vwire metal3 $f1_x $lower_strap(F1) $track_y(2/F1)
via2 $f1_x $track_y(2/F1)
use_track 2/F1 $f1_x
vwire metal3 $f2_x $lower_strap(F2) $track_y(2/F2)
via2 $f2_x $track_y(2/F2)
use_track 2/F2 $f2_x
vwire metal3 $tail_x $upper_strap(TAIL) $track_y(1/TAIL)
via2 $tail_x $track_y(1/TAIL)
use_track 1/TAIL $tail_x

# gates: the near line is FB and the far one REF, above the upper row and below the lower
set fb_x [expr {$quad_x - 3.2}]
set ref_x [expr {$quad_x - 4.0}]
foreach {row side near far} [list $upper top [expr {$quad_top + 0.55}] [expr {$quad_top + 1.25}] \
        $lower bottom [expr {$quad_y - 0.55}] [expr {$quad_y - 1.25}]] {
    foreach name [lrange $row 1 2] {
        set y [gate_y $name $side]
        hwire metal1 $y [expr {[finger_x $name 0] - 0.48}] [expr {[finger_x $name 4] + 0.48}] 0.23
        set line [expr {[string match MN1* $name] ? $near : $far}]
        set x $dev($name,cx)
        if {$line > $y} {
            vwire metal1 $x [expr {$y - 0.115}] [expr {$line + 0.16}] 0.32
        } else {
            vwire metal1 $x [expr {$line - 0.16}] [expr {$y + 0.115}] 0.32
        }
        via1 $x $line
    }
    set last [lindex $row 2]
    hwire metal2 $near [expr {$fb_x - 0.185}] [expr {$dev($last,cx) + 0.16}]
    hwire metal2 $far [expr {$ref_x - 0.185}] [expr {$dev($last,cx) + 0.16}]
    via2 $fb_x $near
    via2 $ref_x $far
    set line_y($side) [list $near $far]
}
vwire metal3 $fb_x [lindex $line_y(bottom) 0] [lindex $line_y(top) 0]
vwire metal3 $ref_x [lindex $line_y(bottom) 1] [lindex $line_y(top) 1]
hwire metal2 [lindex $line_y(top) 1] 0 $ref_x
hwire metal2 [lindex $line_y(bottom) 0] 0 $fb_x

# Guard ring
# A substrate ring on VSS closes round the quad, and an n-well bar on VIN stands between it
# and the right edge, where PG leaves for the pass device.
set guard_left [expr {$quad_x - 2.0}]
set guard_right [expr {$quad_right + 2.0}]
set guard_bottom [expr {$quad_y - 2.6}]
set guard_top [expr {$quad_top + 2.6}]
foreach {x1 y1 x2 y2} [list $guard_left $guard_bottom $guard_right [expr {$guard_bottom + 0.6}] \
        $guard_left [expr {$guard_top - 0.6}] $guard_right $guard_top \
        $guard_left $guard_bottom [expr {$guard_left + 0.6}] $guard_top \
        [expr {$guard_right - 0.6}] $guard_bottom $guard_right $guard_top] {
    rect mvpsd $x1 $y1 $x2 $y2
    rect mvpsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect locali $x1 $y1 $x2 $y2
}
foreach name {DU1 DL1} {
    rect locali [expr {$guard_left + 0.3}] [expr {$dev($name,cy) - 0.25}] \
        [expr {$dev($name,cx) - $dev($name,hx)}] [expr {$dev($name,cy) + 0.25}]
}
foreach name {DU2 DL2} {
    rect locali [expr {$dev($name,cx) + $dev($name,hx)}] [expr {$dev($name,cy) - 0.25}] \
        [expr {$guard_right - 0.3}] [expr {$dev($name,cy) + 0.25}]
}

set bar_x [expr {$tail_x + 3.0}]
rect nwell [expr {$bar_x - 1.3}] $guard_bottom [expr {$bar_x + 1.3}] $guard_top
rect mvnsd [expr {$bar_x - 0.3}] [expr {$guard_bottom + 1.0}] [expr {$bar_x + 0.3}] [expr {$guard_top - 1.0}]
rect mvnsc [expr {$bar_x - 0.15}] [expr {$guard_bottom + 1.15}] [expr {$bar_x + 0.15}] [expr {$guard_top - 1.15}]
rect locali [expr {$bar_x - 0.3}] [expr {$guard_bottom + 1.0}] [expr {$bar_x + 0.3}] [expr {$guard_top - 1.0}]
mcon $bar_x [expr {$guard_top - 1.4}]
riser $bar_x [expr {$guard_top - 1.4}] 2/VIN

# Hold capacitor over the quad
# CH lies on metal3 and metal4 over the quad, whose wiring stays on metal2 and below. The
# bottom plate (VSS) comes down through the guard ring to VSS, the top plate goes up to HOLD.
set cap_x [expr {($quad_x + $quad_right) / 2.0}]
set cap_y [expr {($quad_y + $quad_top) / 2.0}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CH w 16 l 16
select cell CH
set b [box values]
move [um [expr {$cap_x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]] \
    [um [expr {$cap_y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]]
select clear
set ring_y [expr {$guard_bottom + 0.3}]
vwire metal3 $cap_x $track_y(1u/VSS) [expr {$cap_y - 7.0}] 0.6
mcon $cap_x $ring_y
stack $cap_x $ring_y
via2 $cap_x $track_y(1u/VSS)
use_track 1u/VSS $cap_x
vwire metal4 $cap_x [expr {$cap_y + 6.0}] $track_y(2/HOLD) 0.6
via3 $cap_x $track_y(2/HOLD)
via2 $cap_x $track_y(2/HOLD)
square metal3 0.25 $cap_x $track_y(2/HOLD)
use_track 2/HOLD $cap_x

# Mirror and hold devices
# MN7 and MN8 are split ABBA with a dummy at each end. MNH has a ring of its own, since it
# is an nvt device; its gate is VSS and is tied to that ring.
set x [expr {$bar_x + 3.5}]
mos MNH $nvt $x [expr {$row2_y + 1.0}] 10 1 1
vwire locali [finger_x MNH 0] [gate_y MNH] [expr {$dev(MNH,cy) - $dev(MNH,hy) - 0.085}]
strips MNH 2 {IFLAT HOLD}
gate MNH 1u VSS
set x [expr {$x + 2.63 + 2.0}]
set mirror {DM1 MN7_1 MN8_1 MN8_2 MN7_2 DM2}
set mirror_x $x
foreach name $mirror {
    set x [expr {[mos $name $nfet $x [expr {$row2_y + 1.0}] 4 4 1] + 0.69}]
}
hwire locali [expr {$row2_y + 1.0}] $mirror_x [expr {$x - 0.69}] 0.17
foreach name {DM1 DM2} { dummy $name }
body_tie MN7_1
foreach name {MN7_1 MN8_1 MN8_2 MN7_2} {
    strips $name 2 [list VSS [expr {[string match MN7* $name] ? "D1" : "PG"}]]
    gate $name 1u D1
}

# MPBL and MPH lie on their side, one above the other, in one n-well. After the turn
# the strips run along the device and the gate pads sit at the ends.
proc lying {name x y w} {
    global dev pfet
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$pfet $name w $w l 2 nf 1 topc 1 botc 1
    select cell $name
    rotate 90
    select cell $name
    lassign [instance list abutment] llx lly
    move [um [expr {$x - $llx}]] [um [expr {$y - $lly}]]
    select clear
    set dev($name,cx) [expr {$x + $w / 2.0 + 1.01}]
    set dev($name,cy) [expr {$y + 1.815}]
    set dev($name,w) $w
    # upper strip to the ring on top
    vwire locali $dev($name,cx) [expr {$dev($name,cy) + 1.145}] [expr {$dev($name,cy) + 1.9}]
}
set lying_x [expr {$x + 3.0}]
lying MPBL $lying_x [expr {$row2_y + 1.0}] 64
lying MPH $lying_x [expr {$row2_y + 5.32}] 48

proc lying_strip {name dx side net} {
    global dev
    set x [expr {$dev($name,cx) - $dev($name,w) / 2.0 + $dx}]
    riser $x [expr {$dev($name,cy) + $side * 1.145}] 2/$net
}
lying_strip MPBL 3.0 1 VIN
lying_strip MPBL 4.0 -1 BU
lying_strip MPH 6.0 1 VIN
lying_strip MPH 7.0 -1 HOLD

set x [expr {$lying_x + 66.02 + 3.0}]
mos MNAS $nfet $x [expr {$row2_y + 1.0}] 0.9 20 1
body_tie MNAS
strips MNAS 2 {VSS VBPC}
gate MNAS 1u IFLAT

# gates from the pad at the left end of MPBL and the right end of MPH
foreach {name side net} {MPBL -1 VBL MPH 1 VBP} {
    set x [expr {$dev($name,cx) + $side * ($dev($name,w) / 2.0 + 0.32)}]
    set y [expr {$dev($name,cy)}]
    stack $x $y
    set key 1u/$net
    vwire metal3 $x $track_y($key) $y
    via2 $x $track_y($key)
    use_track $key $x
}

# Folding sources, cascodes and the PMOS bias row
# MP3 and MP4 are one 28 finger device whose drains alternate F1 and F2 every two fingers,
# with a dummy at each end. Every PMOS shares one n-well ring, tied to VIN through MP34.
set x 2.0
# Only the first device draws contacts on its left ring side, since the rings of
# neighbours of unequal height overlap with their contacts out of step.
set x [mos DP1 $pfet 2.0 $row3_y 6 2 1]
foreach {name w l nf} {
    MP34 6 2 28  DP2 6 2 1  MP5 8 1 4  MP6 8 1 4  MPBU 4 1 1  MPU 4 0.5 1  MPOG 10 0.5 1
    MPBS 0.42 2 1  MPB 6 2 1  MPA1 12 2 1  MPA2 1 2 1  MPFD 0.5 2 1  MPLB 1 2 1
} {
    set x [mos $name $pfet $x $row3_y $w $l $nf glc 0]
}
foreach name {DP1 DP2} { dummy $name }
body_tie MP34

set nets {}
for {set k 0} {$k <= 28} {incr k} {
    if {$k % 2 == 0} {
        lappend nets VIN
    } elseif {($k / 2) % 2 == 0} {
        lappend nets F1
    } else {
        lappend nets F2
    }
}
strips MP34 3 $nets
gate MP34 2u VBP
foreach {name nets gate_net} {
    MP5 {F1 D1 F1 D1 F1} VBPC
    MP6 {F2 PG F2 PG F2} VBPC
    MPBU {BU PG} F1
    MPU {VIN PG} HOLD
    MPOG {VIN PG} ON
    MPBS {VIN X} F2
    MPB {VIN VBP} VBP
    MPA1 {VIN A} VBP
    MPA2 {A VBPC} VBPC
    MPFD {VIN FASTD} VBP
    MPLB {VIN VBL} VBL
} {
    strips $name 3 $nets
    gate $name 2u $gate_net
}

# Trunks
# Nets that meet in more than one channel are joined by metal4 trunks. Each x is placed where
# its vias clear every riser in the channels that it lands in, 0.8 um or more from any other.
set trunks {}
proc trunk {net x keys} {
    global track_y occupied trunks
    foreach key $keys {
        foreach other [concat $occupied([string index $key 0]) $trunks] {
            if {abs($x - $other) < 0.799} {
                error "trunk $net at $x lands within 0.8 um of a riser or trunk at $other"
            }
        }
    }
    lappend trunks $x
    set ys {}
    foreach key $keys {
        lappend ys $track_y($key)
        via2 $x $track_y($key)
        via3 $x $track_y($key)
        square metal3 0.25 $x $track_y($key)
        use_track $key $x
    }
    vwire metal4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

trunk IFLAT 51.6 {0/IFLAT 1/IFLAT 1u/IFLAT 2/IFLAT}
trunk VSS 70.1 {1/VSS 1u/VSS 2/VSS}
trunk FASTD 116.95 {0/FASTD 1/FASTD 3/FASTD}
trunk X 150.05 {0/X 1/X 3/X}
trunk VBP 120 {1/VBP 1u/VBP 2u/VBP 3/VBP}
trunk VBPC 126.35 {1/VBPC 2/VBPC 2u/VBPC 3/VBPC}
trunk HOLD 131.2 {1/HOLD 2/HOLD 2u/HOLD}
trunk VBL 160.75 {1/VBL 1u/VBL 2u/VBL 3/VBL}
trunk PG 170 {1/PG 2/PG 3/PG}
trunk D1 121.8 {1u/D1 2/D1 3/D1}
trunk F1 60 {2/F1 2u/F1 3/F1}
trunk F2 62.1 {2/F2 2u/F2 3/F2}
trunk VIN 117.8 {2/VIN 3/VIN}
trunk BU 118.6 {2/BU 3/BU}

# Ports on the left edge, and PG out on the right edge
foreach key {0/IFLAT 0/FAST 0/FASTB 0/OFF 1/VSS 2u/ON 3/VIN} {
    lappend track_x($key) 0.0
}
lappend track_x(3/PG) $width

foreach key [array names track_x] {
    set xs $track_x($key)
    hwire metal2 $track_y($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.185}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
}

foreach {name key} {IFLAT 0/IFLAT FAST 0/FAST FASTB 0/FASTB OFF 0/OFF VSS 1/VSS ON 2u/ON VIN 3/VIN} {
    pin $name metal2 0 [expr {$track_y($key) - 0.15}] 1.0 [expr {$track_y($key) + 0.15}]
}
pin PG metal2 [expr {$width - 1.0}] [expr {$track_y(3/PG) - 0.15}] $width [expr {$track_y(3/PG) + 0.15}]
pin REF metal2 0 [expr {[lindex $line_y(top) 1] - 0.15}] 1.0 [expr {[lindex $line_y(top) 1] + 0.15}]
pin FB metal2 0 [expr {[lindex $line_y(bottom) 0] - 0.15}] 1.0 [expr {[lindex $line_y(bottom) 0] + 0.15}]

select top cell
puts "ea bbox [box values] height $height"
save ea
gds write ea
quit -noprompt
