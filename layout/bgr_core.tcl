# bgr_core layout: mirror stacks, pnp array and the matched resistor array

# short R3 strip, 76 um less the trim at code 8
set rrh_length 26.5

cellname rename (UNNAMED) bgr_core
load bgr_core
snap internal

# Drawing helpers

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# straight wire, centred on its end points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1,$x2) - $half}] [expr {min($y1,$y2) - $half}] \
        [expr {max($x1,$x2) + $half}] [expr {max($y1,$y2) + $half}]
}

proc contact {layer size x y} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { contact via1 0.32 $x $y }
proc via2 {x y} { contact via2 0.40 $x $y }
proc mcon {x y} { contact mcon 0.30 $x $y }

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

# device generator, then the instance moved so that its centre is at (x,y)
proc device {type name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    select cell $name
    if {[string match pfet* $type]} {
        rotate 90
        select cell $name
    }
    set b [box values]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 400.0}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 400.0}]
    move to [um [expr {[lindex $b 0] / 200.0 + $dx}]] [um [expr {[lindex $b 1] / 200.0 + $dy}]]
    select clear
}

# Resistor array

set pitch 1.17
set x0 3.0
set yc 70.5
set columns 63
set centre 31
set track 0.7
set wire_width 0.3

# One side of the long strips, outermost first; the other side is its mirror image.
set side {A B R A B A B R A B A B A R B A B A B R A B A B R A B}
for {set c 0} {$c < $columns} {incr c} {
    set kind($c) D
    set length($c) 114
}
for {set i 0} {$i < 27} {incr i} {
    set kind([expr {1 + $i}]) [lindex $side $i]
    set kind([expr {61 - $i}]) [lindex $side $i]
}
foreach c {28 34} { set length($c) 118 }
foreach c {29 33} { set kind($c) P; set length($c) 118 }
foreach c {30 32} { set length($c) $rrh_length }
set kind($centre) R
set length($centre) $rrh_length

proc column_x {c} {
    global x0 pitch
    return [expr {$x0 + $c * $pitch}]
}

set groups [list {0 27 114} {28 29 118} [list 30 32 $rrh_length] {33 34 118} {35 62 114}]
set index 0
foreach group $groups {
    lassign $group first last strip_length
    set nx [expr {$last - $first + 1}]
    device res_high_po_0p69 R$index [expr {([column_x $first] + [column_x $last]) / 2.0}] $yc \
        w 0.69 l $strip_length nx $nx guard 0
    incr index
}

# metal2 tracks above and below the strips
set top_base [expr {$yc + 61.85}]
set bottom_base [expr {$yc - 61.85}]
foreach {name k} {P 0 R 1 A 2 B 3 VSS 4 R3B 5} {
    set top($name) [expr {$top_base + $k * $track}]
}
foreach {name k} {R 0 A 1 B 2 VSS 3 VTAP 4 VA 5 VB 6 VREF 7 VC 8 E8 9} {
    set bottom($name) [expr {$bottom_base - $k * $track}]
}

# metal1 stub from a strip end to a track, with the via at the track
proc tap {c end y} {
    global yc length wire_width
    set x [column_x $c]
    set half [expr {$length($c) / 2.0 + 2.05}]
    if {$end eq "top"} {
        set pad [expr {$yc + $half - 0.3}]
    } else {
        set pad [expr {$yc - $half + 0.3}]
    }
    wire metal1 $wire_width $x $pad $x $y
    via1 $x $y
}

proc link {c1 c2 end y} {
    global wire_width
    tap $c1 $end $y
    tap $c2 $end $y
    wire metal2 $wire_width [column_x $c1] $y [column_x $c2] $y
}

# Each chain starts at its rightmost strip, whose bottom end is the top node, and its
# links alternate between the top and bottom tracks.
proc chain {name} {
    global kind columns
    set strips {}
    for {set c [expr {$columns - 1}]} {$c >= 0} {incr c -1} {
        if {$kind($c) eq $name} { lappend strips $c }
    }
    return $strips
}

proc wire_chain {strips track_name} {
    global top bottom
    for {set i 0} {$i < [llength $strips] - 1} {incr i} {
        if {$i % 2 == 0} {
            link [lindex $strips $i] [lindex $strips [expr {$i + 1}]] top $top($track_name)
        } else {
            link [lindex $strips $i] [lindex $strips [expr {$i + 1}]] bottom $bottom($track_name)
        }
    }
}

set chain_a [chain A]
set chain_b [chain B]
set chain_r [chain R]
set chain_p [chain P]
wire_chain $chain_a A
wire_chain $chain_b B
wire_chain $chain_r R
wire_chain $chain_p P

# dummies and the grounded ends of R1
for {set c 0} {$c < $columns} {incr c} {
    if {$kind($c) eq "D"} {
        tap $c top $top(VSS)
        tap $c bottom $bottom(VSS)
    }
}
tap [lindex $chain_a end] bottom $bottom(VSS)
tap [lindex $chain_b end] bottom $bottom(VSS)

# substrate ring, VSS
set ring_left [expr {$x0 - 2.2}]
set ring_right [expr {[column_x [expr {$columns - 1}]] + 2.2}]
set ring_bottom [expr {$bottom(E8) - 1.1}]
set ring_top [expr {$top(R3B) + 1.1}]
foreach {x1 y1 x2 y2} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
        $ring_left [expr {$ring_top - 0.6}] $ring_right $ring_top \
        $ring_left $ring_bottom [expr {$ring_left + 0.6}] $ring_top \
        [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect locali $x1 $y1 $x2 $y2
}
set ring_left_mid [expr {$ring_left + 0.3}]
set ring_right_mid [expr {$ring_right - 0.3}]
foreach y [list $top(VSS) $bottom(VSS)] {
    wire metal2 $wire_width $ring_left_mid $y $ring_right_mid $y
    foreach x [list $ring_left_mid $ring_right_mid] {
        mcon $x $y
        via1 $x $y
    }
}

# exits to the right of the array
proc exit_track {c end name x_end} {
    global bottom top wire_width
    if {$end eq "bottom"} { set y $bottom($name) } else { set y $top($name) }
    tap $c $end $y
    wire metal2 $wire_width [column_x $c] $y $x_end $y
}

set channel [expr {$ring_right + 0.5}]
exit_track [lindex $chain_r end] top R3B $channel
# tap after the eighth strip of R1 on VA
exit_track [lindex $chain_a 7] bottom VTAP $channel
pin R3B metal2 [expr {$channel - 0.3}] [expr {$top(R3B) - 0.15}] $channel [expr {$top(R3B) + 0.15}]
pin VTAP metal2 [expr {$channel - 0.3}] [expr {$bottom(VTAP) - 0.15}] $channel [expr {$bottom(VTAP) + 0.15}]

# Mirror block

# Every PMOS is turned by 90 degrees, so its channel runs vertically. Local (u, v) on the
# generated device maps to (x - v, y + u) in the cell; the devices are symmetric in u and v.
proc local_rect {layer x y u1 v1 u2 v2} {
    rect $layer [expr {$x - $v1}] [expr {$y + $u1}] [expr {$x - $v2}] [expr {$y + $u2}]
}

set column_pitch 10.97
set block_left [expr {$ring_right + 9.0}]
for {set i 0} {$i < 8} {incr i} {
    set column_x($i) [expr {$block_left + 5.485 + $i * $column_pitch}]
}
set lower_y [expr {$ring_top - 21.435}]
set upper_y [expr {$lower_y - 42.87 - 7.0}]
set cascode_y [expr {$upper_y - 21.435 - 3.5 - 2.29}]

# Columns 1 to 6; the upper row swaps VA and VB for a common centroid.
set lower_legs {IFLAT IBLEED VA VREF VB IBIAS}
set upper_legs {IFLAT IBLEED VB VREF VA IBIAS}
set cascode_legs $lower_legs
set gap_bottom [expr {$upper_y + 21.435}]
set output_top [expr {$cascode_y - 2.29}]
foreach leg $lower_legs k {0 1 2 3 4 5} {
    set gap_track($leg) [expr {$gap_bottom + 1.0 + $k * 0.8}]
    set output_track($leg) [expr {$output_top - 1.0 - $k * 0.7}]
}

set riser_x [expr {$ring_right + 1.3}]
foreach name {VA VB VREF VC IFLAT IBLEED IBIAS} {
    set riser($name) $riser_x
    set riser_x [expr {$riser_x + 1.0}]
}

for {set i 0} {$i < 8} {incr i} {
    set x $column_x($i)
    device pfet_g5v0d10v5 ML$i $x $lower_y w 8 l 20 nf 2
    device pfet_g5v0d10v5 MU$i $x $upper_y w 8 l 20 nf 2
    device pfet_g5v0d10v5 MC$i $x $cascode_y w 8 l 2 nf 1
}

# generated geometry: sources at u = +-20.29 (cascode +-1.145), gate contacts at
# v = +-4.32 and the n-well ring at v = +-5.01
set source 20.29
set cascode_source 1.145
set vin_y [expr {$upper_y + 15.0}]

for {set i 0} {$i < 8} {incr i} {
    set x $column_x($i)

    # n-well rings on VIN, the cascode ring through the upper one
    foreach side {-1 1} {
        via1 $x [expr {$lower_y + $side * $source}]
        local_rect locali $x $lower_y [expr {$side * 20.205}] -0.5 [expr {$side * 21.045}] 0.5
    }
    mcon [expr {$x + 5.01}] $vin_y
    via1 [expr {$x + 5.01}] $vin_y
    rect locali [expr {$x + 4.86}] [expr {$cascode_y + 1.73}] [expr {$x + 5.16}] [expr {$upper_y - 20.875}]

    if {$i == 0 || $i == 7} {
        # dummies: gate, drain and source shorted in metal1, source to the well ring
        foreach y [list $lower_y $upper_y] {
            local_rect metal1 $x $y -20.405 3.9 -20.1 4.435
            local_rect metal1 $x $y -0.165 3.9 0.165 4.435
            local_rect metal1 $x $y 20.1 3.9 20.405 4.435
        }
        local_rect locali $x $upper_y -21.045 -0.5 -20.205 0.5
        local_rect metal1 $x $cascode_y -1.26 3.9 -0.95 4.435
        local_rect metal1 $x $cascode_y 0.95 3.9 1.26 4.435
        local_rect locali $x $cascode_y -1.9 -0.5 -1.06 0.5
        continue
    }

    # gates of both fingers joined over the drain, then the gate straps
    local_rect metal1 $x $lower_y -0.165 4.205 0.165 4.435
    local_rect metal1 $x $upper_y -0.165 4.205 0.165 4.435
    via1 [expr {$x - 4.32}] [expr {$lower_y + 10.0}]
    via1 [expr {$x - 4.32}] [expr {$upper_y + 10.0}]
    via1 [expr {$x - 4.32}] $cascode_y

    # lower drain down the gap to the upper sources
    set leg [lindex $lower_legs [expr {$i - 1}]]
    set from [expr {$x - 2.5}]
    set to [expr {$column_x([expr {[lsearch $upper_legs $leg] + 1}]) - 0.5}]
    set y $gap_track($leg)
    stack $from $lower_y
    wire metal3 0.4 $from $lower_y $from $y
    via2 $from $y
    wire metal2 0.3 $from $y $to $y
    via2 $to $y

    # upper sources and drain, down to the cascode source
    set x_source [expr {$x - 0.5}]
    set leg [lindex $upper_legs [expr {$i - 1}]]
    stack $x_source [expr {$upper_y + $source}]
    stack $x_source [expr {$upper_y - $source}]
    wire metal3 0.4 $x_source [expr {$upper_y - $source}] $x_source $gap_track($leg)
    set x_drain [expr {$x + 2.5}]
    stack $x_drain $upper_y
    stack $x_drain [expr {$cascode_y + $cascode_source}]
    wire metal3 0.4 $x_drain $upper_y $x_drain [expr {$cascode_y + $cascode_source}]

    # cascode drain down to its output track
    set leg [lindex $cascode_legs [expr {$i - 1}]]
    set y $output_track($leg)
    stack $from [expr {$cascode_y - $cascode_source}]
    wire metal3 0.4 $from [expr {$cascode_y - $cascode_source}] $from $y
    via2 $from $y
    wire metal2 0.3 $riser($leg) $y $from $y
    via2 $riser($leg) $y
}

# straps along the rows
set row_left [expr {$column_x(0) - 5.0}]
set row_right [expr {$column_x(7) + 5.0}]
foreach y [list [expr {$lower_y + $source}] [expr {$lower_y - $source}] $vin_y] {
    wire metal2 0.3 $row_left $y $row_right $y
}
foreach y [list [expr {$lower_y + 10.0}] [expr {$upper_y + 10.0}]] {
    wire metal2 0.3 $column_x(0) $y [expr {$column_x(6) - 4.32}] $y
    via2 $column_x(0) $y
}
wire metal3 0.4 $column_x(0) [expr {$upper_y + 10.0}] $column_x(0) $ring_top
foreach i {0 7} {
    set x [expr {$column_x($i) + 2.5}]
    foreach y [list [expr {$lower_y + $source}] [expr {$lower_y - $source}] $vin_y] {
        via2 $x $y
    }
    wire metal3 0.4 $x $vin_y $x [expr {$lower_y + $source}]
}
wire metal2 0.3 $riser(VC) $cascode_y [expr {$column_x(6) - 4.32}] $cascode_y
via2 $riser(VC) $cascode_y

# pnp array

set pnp_x [expr {$block_left + 2.0}]
set pnp_y 11.0
set pnp_step 6.44
set names {Q2A Q2B Q2C Q2H Q1 Q2D Q2G Q2F Q2E}
for {set j 0} {$j < 3} {incr j} {
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {$pnp_x + $i * $pnp_step}]
        set y [expr {$pnp_y + $j * $pnp_step}]
        device pnp_05v5_W3p40L3p40 [lindex $names [expr {3 * $j + $i}]] [expr {$x + 3.35}] [expr {$y + 3.35}]
        # base ring to collector ring
        rect locali [expr {$x + 0.3}] [expr {$y + 3.0}] [expr {$x + 1.15}] [expr {$y + 3.7}]
        if {$i != 1 || $j != 1} {
            via1 [expr {$x + 3.35}] [expr {$y + 3.35}]
        }
    }
}
set emitter_left [expr {$pnp_x + 3.35}]
set emitter_right [expr {$pnp_x + 3.35 + 2 * $pnp_step}]
set emitter_bottom [expr {$pnp_y + 3.35}]
set emitter_top [expr {$pnp_y + 3.35 + 2 * $pnp_step}]
wire metal2 0.4 $emitter_left $emitter_bottom $emitter_right $emitter_bottom
wire metal2 0.4 $emitter_left $emitter_top $emitter_right $emitter_top
wire metal2 0.4 $emitter_left $emitter_bottom $emitter_left $emitter_top
wire metal2 0.4 $emitter_right $emitter_bottom $emitter_right $emitter_top
set q1_x [expr {$pnp_x + 3.35 + $pnp_step}]
set q1_y [expr {$pnp_y + 3.35 + $pnp_step}]
stack $q1_x $q1_y
wire metal3 0.4 $q1_x $q1_y $q1_x $output_track(VA)
via2 $q1_x $output_track(VA)

# collector ring to the array substrate ring
set vss_y $emitter_top
wire metal1 0.3 $ring_right_mid $vss_y [expr {$pnp_x + 0.34}] $vss_y
mcon $ring_right_mid $vss_y
mcon [expr {$pnp_x + 0.34}] $vss_y

# Array exits to the risers and the pnp array

exit_track [lindex $chain_a 0] bottom VA $riser(VA)
exit_track [lindex $chain_b 0] bottom VB $riser(VB)
exit_track [lindex $chain_p 0] bottom VB $riser(VB)
exit_track [lindex $chain_r 0] bottom VREF $riser(VREF)
exit_track $centre bottom VC $riser(VC)
exit_track [lindex $chain_p 1] bottom E8 $emitter_left
wire metal2 0.3 $emitter_left $bottom(E8) $emitter_left $emitter_bottom
foreach leg {VA VB VREF VC} {
    set y_top [expr {$leg eq "VC" ? $cascode_y : $output_track($leg)}]
    via2 $riser($leg) $bottom($leg)
    wire metal3 0.4 $riser($leg) $bottom($leg) $riser($leg) $y_top
}
foreach leg {IFLAT IBLEED IBIAS} {
    wire metal3 0.4 $riser($leg) $output_track($leg) $riser($leg) $ring_top
}

# Ports

foreach leg {IFLAT IBLEED IBIAS} {
    pin $leg metal3 [expr {$riser($leg) - 0.2}] [expr {$ring_top - 0.4}] [expr {$riser($leg) + 0.2}] $ring_top
}
foreach leg {VA VB VREF} {
    pin $leg metal3 [expr {$riser($leg) - 0.2}] [expr {$bottom($leg) - 0.2}] [expr {$riser($leg) + 0.2}] [expr {$bottom($leg) + 0.2}]
}
set y [expr {$lower_y + $source}]
pin VIN metal2 [expr {$row_right - 0.3}] [expr {$y - 0.15}] $row_right [expr {$y + 0.15}]
pin VG metal3 [expr {$column_x(0) - 0.2}] [expr {$ring_top - 0.4}] [expr {$column_x(0) + 0.2}] $ring_top
set x [expr {$ring_right - 1.5}]
mcon $x [expr {$ring_bottom + 0.3}]
pin VSS metal1 [expr {$x - 0.5}] [expr {$ring_bottom + 0.15}] [expr {$x + 0.5}] [expr {$ring_bottom + 0.45}]

save bgr_core
gds write bgr_core
quit -noprompt
