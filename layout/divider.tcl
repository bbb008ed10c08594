# divider: feedback divider of the regulator, with Cff, bleeder and discharge

load divider
units microns
snap internal
drc off

proc grid {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1,$x2)}]] [grid [expr {min($y1,$y2)}]] \
        [grid [expr {max($x1,$x2)}]] [grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc pad {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    pad metal1 $x $y 0.5
    pad metal2 $x $y 0.5
    pad via1 $x $y 0.3
}

proc via2 {x y} {
    pad metal2 $x $y 0.7
    pad metal3 $x $y 0.7
    pad via2 $x $y 0.4
}

proc via3 {x y} {
    pad metal3 $x $y 0.7
    pad metal4 $x $y 0.7
    pad via3 $x $y 0.4
}

# Place a generated device with the centre of its bounding box at (x, y), turned by 90
# degrees if asked. Every generator used here draws its device symmetric about that centre.
proc place {name device x y turn args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$turn} {
        rotate 90
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    move [grid [expr {$x - ($x1 + $x2) / 2.0}]] [grid [expr {$y - ($y1 + $y2) / 2.0}]]
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Floorplan
# The resistor array runs across the top of the cell with its strips lying horizontally,
# Cff takes the lower left and the bleeder and discharge devices sit to its right.
set pitch 1.17
set cx 56.66
set cy 52.75
set ring_bottom [expr {$cy + 53.4}]
set y0 [expr {$ring_bottom + 2.145}]
for {set r 0} {$r < 8} {incr r} {
    set row($r) [expr {$y0 + $r * $pitch}]
}
set ring_top [expr {$row(7) + 2.145}]
set fb_x 1.5
set vout_x 2.5
set vss_x 111.0

# Resistor array
# Rows from the bottom: dummy, RT1, RB1, RT2, RT3, RB2, RT5 and RT4, dummy. Strips of
# 200 um come out 199.84 um long between 2.16 um heads. RT4 keeps the right end of its row,
# so the row sticks out on the left by RT5's heads and the 0.8 um gap at TAP.
set head_out 102.08
set head_in 99.945
set rt5_left 3.9
set rt5_x [expr {$rt5_left + 6.88}]
set tap_x [expr {$rt5_left + 13.76 + 0.4}]
set right_end [expr {$rt5_left + 13.76 + 0.8 + 194.56}]
set rt4_x [expr {$right_end - 97.28}]
set xa [expr {$right_end - $head_out}]
set left_end [expr {$xa - $head_out}]
set ring_right [expr {$right_end + 3.6}]
place RUNITS res_high_po_0p69 $xa [expr {($row(0) + $row(5)) / 2.0}] 1 w 0.69 l 200 nx 6 guard 0
place RT4 res_high_po_0p69 $rt4_x $row(6) 1 w 0.69 l 190.4 guard 0
place RT5 res_high_po_0p69 $rt5_x $row(6) 1 w 0.69 l 9.6 guard 0
place RDUMMY res_high_po_0p69 $xa $row(7) 1 w 0.69 l 200 guard 0

# substrate ring on VSS, contacted to metal1 on three sides
foreach {x1 y1 x2 y2} [list 0 $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
        0 [expr {$ring_top - 0.6}] $ring_right $ring_top \
        0 $ring_bottom 0.6 $ring_top \
        [expr {$ring_right - 0.6}] $ring_bottom $ring_right $ring_top] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect locali $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0 $ring_bottom $ring_right [expr {$ring_bottom + 0.6}] \
        0 $ring_bottom 0.6 [expr {$ring_top - 0.6}] \
        [expr {$ring_right - 0.6}] $ring_bottom $ring_right [expr {$ring_top - 0.6}]] {
    rect metal1 $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.215}] [expr {$y1 + 0.215}] [expr {$x2 - 0.215}] [expr {$y2 - 0.215}]
}

# strip ends out to the ring or a metal2 column
proc left_stub {r x} {
    global row left_end
    hwire metal1 $row($r) $x [expr {$left_end + 1.0}]
}
proc right_stub {r x} {
    global row right_end
    hwire metal1 $row($r) [expr {$right_end - 1.0}] $x
}

# dummies, and the grounded end of RB2
foreach r {0 7} {
    left_stub $r 0.3
    right_stub $r [expr {$ring_right - 0.3}]
}
left_stub 5 0.3

# left end: VOUT, FB and the RT2-RT3 joint
left_stub 1 $vout_x
via1 $vout_x $row(1)
left_stub 2 $fb_x
via1 $fb_x $row(2)
hwire metal1 $row(6) $fb_x [expr {$rt5_left + 1.0}]
via1 $fb_x $row(6)
rect metal1 [expr {$xa - 102.05}] [expr {$row(3) - 0.295}] [expr {$xa - $head_in}] [expr {$row(4) + 0.295}]

# right end: T1, T3 and B1
set t_x [expr {$right_end + 1.0}]
set b1_x [expr {$right_end + 2.0}]
foreach r {1 3 4 6} {
    right_stub $r $t_x
    via1 $t_x $row($r)
}
vwire metal2 $t_x $row(1) $row(3)
vwire metal2 $t_x $row(4) $row(6)
foreach r {2 5} {
    right_stub $r $b1_x
    via1 $b1_x $row($r)
}
vwire metal2 $b1_x $row(2) $row(5)

# TAP between RT5 and RT4, out through the top of the ring
hwire metal1 $row(6) [expr {$tap_x - 2.2}] [expr {$tap_x + 2.2}] 0.59
via1 $tap_x $row(6)
vwire metal2 $tap_x $row(6) $ring_top

# Cff
# Four 50 um units in one generator array, whose plates are joined down each column. Both
# plates come out in metal4 at the top and bottom edges: the top plates' stubs are raised to
# a bar above the array and the bottom plates' strips lowered to a bar below it. Every via
# stack keeps 1.2 um from the bottom plates (capm.2b).
set top_bar [expr {$cy + 52.35}]
set bottom_bar [expr {$cy - 52.35}]
place CFF cap_mim_m3_1 $cx $cy 0 w 50 l 50 nx 2 ny 2 wmax 0 lmax 0
foreach x {-27.26 25.8} {
    vwire metal4 [expr {$cx + $x}] [expr {$cy + 51.5}] [expr {$top_bar + 0.4}] 0.52
}
foreach x {-0.86 52.2} {
    vwire metal4 [expr {$cx + $x}] [expr {$bottom_bar - 0.4}] [expr {$cy - 51.5}] 0.52
}
hwire metal4 $top_bar [expr {$fb_x - 0.35}] [expr {$cx + 26.06}] 0.8
hwire metal4 $bottom_bar [expr {$fb_x - 0.35}] [expr {$vss_x + 0.35}] 0.8

# VOUT column down to the bus, FB column down past the plates
vwire metal2 $vout_x $top_bar $row(1)
vwire metal2 $fb_x $bottom_bar $row(6)

# top plates to VOUT, bottom plates to FB
via2 $vout_x $top_bar
via3 $vout_x $top_bar
via2 $fb_x $bottom_bar
via3 $fb_x $bottom_bar

# Bleeder and discharge devices
# The nfets sit in one row under the VOUT bus, with MNOD and RDIS hanging below it. Gate
# contacts are on top only, so the sources drop straight to the bottom side of their guard
# rings. The offsets used below are where the generator draws these sizes.
set ym 100.0
set xm 134.5
set xb [expr {$xm + 27.225}]
set xob [expr {$xb + 6.17}]
set xod [expr {$xob + 4.42}]
set xr [expr {$xod + 4.79}]
set yr [expr {$ym - 14.0}]
set y_low [expr {$yr - 13.5}]
set nfet nfet_g5v0d10v5
place MNL $nfet $xm $ym 0 w 2 l 4 nf 10 botc 0 viagb 100
place MNB $nfet $xb $ym 0 w 2 l 4 nf 1 botc 0 viagb 100
place MNOB $nfet $xob $ym 0 w 1 l 0.5 nf 1 botc 0 viagb 100
place MNOD $nfet $xod [expr {$ym - 4.5}] 0 w 10 l 0.5 nf 1 botc 0 viagb 100
place RDIS res_high_po_0p69 $xr $yr 0 w 0.69 l 20 nx 2 viagb 100

# source and drain columns of MNL, sources at even columns
proc mnl_column {j} {
    global xm
    return [expr {$xm - 21.45 + 4.29 * $j}]
}

# VSS: sources to the bottom of each ring, rings to a rail and up to the array ring
for {set j 0} {$j <= 10} {incr j 2} {
    vwire metal1 [mnl_column $j] [expr {$ym - 1.8}] [expr {$ym - 1.1}] 0.23
}
vwire metal1 [expr {$xb - 2.145}] [expr {$ym - 1.8}] [expr {$ym - 1.1}] 0.23
vwire metal1 [expr {$xob - 0.395}] [expr {$ym - 1.3}] [expr {$ym - 0.6}] 0.23
vwire metal1 [expr {$xod - 0.395}] [expr {$ym - 10.3}] [expr {$ym - 9.6}] 0.23
hwire metal1 [expr {$ym - 1.81}] $vss_x [expr {$xob + 0.3}] 0.23
vwire metal1 $xob [expr {$ym - 1.9}] [expr {$ym - 1.3}] 0.6
vwire metal1 $xod $y_low [expr {$ym - 10.3}] 0.5
vwire metal1 $xr $y_low [expr {$yr - 12.6}] 0.5
hwire metal1 $y_low $vss_x [expr {$xr + 0.25}] 0.5
vwire metal1 $vss_x $bottom_bar [expr {$ring_bottom + 0.3}] 0.5

# VOUT bus from the array to MNL's drains and RDIS1
hwire metal2 $top_bar $vout_x [expr {$xr - 0.335}]
for {set j 1} {$j <= 9} {incr j 2} {
    via1 [mnl_column $j] [expr {$ym - 0.155}]
}
hwire metal2 [expr {$ym - 0.155}] [mnl_column 1] [mnl_column 9]
vwire metal2 $xm [expr {$ym - 0.155}] $top_bar
vwire metal1 [expr {$xr - 0.585}] [expr {$yr + 11.0}] $top_bar 0.3
via1 [expr {$xr - 0.585}] $top_bar

# IFLAT: gates of MNL and MNB, MNB's drain, MNOB's drain
set iflat_y [expr {$ym + 1.12}]
hwire metal1 $iflat_y [expr {$xm - 21.285}] [expr {$xb + 2.26}] 0.23
rect metal1 [expr {$xb + 2.03}] [expr {$ym + 0.785}] [expr {$xb + 2.26}] [expr {$ym + 1.235}]
via1 [expr {$xb + 2.145}] [expr {$ym - 0.155}]
via1 [expr {$xob + 0.395}] [expr {$ym - 0.155}]
hwire metal2 [expr {$ym - 0.155}] [expr {$xb + 2.145}] [expr {$xob + 0.395}]

# OFF: gates of MNOB and MNOD
set off_y [expr {$ym + 0.62}]
hwire metal1 $off_y [expr {$xob - 0.23}] [expr {$xod + 0.23}] 0.23

# DIS: MNOD's drain to RDIS2, and the RDIS1-RDIS2 joint at the bottom
via1 [expr {$xod + 0.395}] [expr {$ym - 3.0}]
via1 [expr {$xr + 0.585}] [expr {$yr + 11.0}]
hwire metal2 [expr {$ym - 3.0}] [expr {$xod + 0.395}] [expr {$xr + 0.585}]
rect metal1 [expr {$xr - 0.88}] [expr {$yr - 12.05}] [expr {$xr + 0.88}] [expr {$yr - 9.945}]

# Ports
port_label VOUT metal2 [expr {$vout_x - 0.15}] [expr {$row(0) - 0.5}] [expr {$vout_x + 0.15}] $row(0)
port_label FB metal2 [expr {$fb_x - 0.15}] [expr {$cy + 30.0}] [expr {$fb_x + 0.15}] [expr {$cy + 31.0}]
port_label VSS metal1 20.0 $ring_bottom 21.0 [expr {$ring_bottom + 0.6}]
port_label TAP metal2 [expr {$tap_x - 0.15}] [expr {$ring_top - 0.5}] [expr {$tap_x + 0.15}] $ring_top
port_label IFLAT metal1 [expr {$xm + 23.0}] [expr {$iflat_y - 0.115}] [expr {$xm + 24.0}] [expr {$iflat_y + 0.115}]
port_label OFF metal1 [expr {$xob + 1.5}] [expr {$off_y - 0.115}] [expr {$xob + 2.5}] [expr {$off_y + 0.115}]

select top cell
puts "divider bbox [box values]"
save divider
gds write divider
quit -noprompt
