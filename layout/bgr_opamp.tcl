# bgr_opamp: two-stage Miller op-amp of the bandgap core, drawn with the kit's device generator

load bgr_opamp
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# Place a generated device with the lower left corner of its abutment box at (x, y).
proc place {name device x y flip args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    if {$flip} {sideways}
    lassign [instance list abutment] llx lly
    move [expr {$x - $llx}]um [expr {$y - $lly}]um
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# Floorplan
# The input quad sits in the middle, the loads and MP6 in one n-well row above it, and the
# bias devices below. RZ and MN7 fill the right column, and CC covers the quad and loads.
set qx 3.5
set qy 13.0
set pitch 22.32
set row2 [expr {$qy + 12.06}]
set row1 [expr {$row2 + 24.12}]
set py 63.6
set prow [expr {$py + 10.835}]
set qxr [expr {$qx + 3 * $pitch + 21.63}]

# Left edges, centres and source/drain columns of the quad parts and the loads. Neighbours
# keep their own guard rings 0.4 um apart, because a shared 0.29 um ring leaves the HVNTM
# of the two sides closer than 0.7 um. The offsets of columns and gate strips used below
# are where the generator draws them for these sizes.
for {set i 0} {$i < 4} {incr i} {
    set px($i) [expr {$qx + $i * $pitch}]
    set cx($i) [expr {$px($i) + 10.815}]
    set left($i) [expr {$cx($i) - 10.145}]
    set right($i) [expr {$cx($i) + 10.145}]
}
for {set i 1} {$i < 4} {incr i} {
    set mid($i) [expr {($cx([expr {$i - 1}]) + $cx($i)) / 2.0}]
}

# Input quad
# MN1 (A) and MN2 (B) are four parts each, ABBA over BAAB. The upper row has its gate contact
# on top and the lower row at the bottom, which leaves the middle free for the tail and drain
# straps. Columns are chosen so that neighbouring parts face each other with the same net.
set nvt {nfet_05v0_nvt}
set quad_params {w 22.5 l 20 nf 1}
set upper {MN1_1 MN2_1 MN2_2 MN1_2}
set lower {MN2_3 MN1_3 MN1_4 MN2_4}
for {set i 0} {$i < 4} {incr i} {
    place [lindex $upper $i] $nvt $px($i) [expr {$row1 - 12.06}] 0 {*}$quad_params botc 0
    place [lindex $lower $i] $nvt $px($i) $qy 0 {*}$quad_params topc 0
}

set up_bot [expr {$row1 - 11.405}]
set up_top [expr {$row1 + 11.095}]
set lo_bot [expr {$row2 - 11.095}]
set lo_top [expr {$row2 + 11.405}]
set up_gate [expr {$row1 + 11.37}]
set lo_gate [expr {$row2 - 11.37}]

# tail straps over both rows, joined in metal 2
foreach i {1 3} {
    rect metal1 [expr {$right([expr {$i - 1}]) - 0.115}] $lo_bot [expr {$left($i) + 0.115}] $up_top
    via1 $mid($i) $row2
}
hwire metal2 $row2 $mid(1) $mid(3)

# X: lower middle columns strapped, brought up between the upper middle columns
set xline 52.0
set dline 44.0
rect metal1 [expr {$right(1) - 0.115}] $lo_bot [expr {$left(2) + 0.115}] $lo_top
vwire metal1 $mid(2) $lo_top [expr {$xline + 0.25}]
via1 $mid(2) $xline
via1 $left(0) $xline
via1 $right(3) $xline
set xvert [expr {$qxr + 1.6}]
hwire metal2 $xline [expr {$left(0) - 0.25}] [expr {$xvert + 0.25}]
via1 $xvert $xline

# D: upper middle columns, and the lower outer columns through the row gap
set gap [expr {($lo_top + $up_bot) / 2.0}]
set dleft [expr {$qx - 0.8}]
set dright [expr {$qxr + 0.8}]
via1 $right(1) $dline
via1 $left(2) $dline
vwire metal1 $left(0) [expr {$lo_top - 0.1}] [expr {$gap + 0.15}] 0.23
hwire metal1 $gap [expr {$dleft - 0.15}] [expr {$left(0) + 0.115}]
vwire metal1 $right(3) [expr {$lo_top - 0.1}] [expr {$gap + 0.15}] 0.23
hwire metal1 $gap [expr {$right(3) - 0.115}] [expr {$dright + 0.15}]
vwire metal1 $dright [expr {$gap - 0.15}] [expr {$dline + 0.25}]
via1 $dright $dline
via1 $dleft $dline
hwire metal2 $dline [expr {$dleft - 0.25}] [expr {$dright + 0.25}]

# gates: INP and INN lines above and below the quad, joined down the sides
set inp_top 62.0
set inn_top 63.0
set inn_bot 12.2
set inp_bot 11.2
set inp_side [expr {$qx - 2.0}]
set inn_side [expr {$qxr + 2.6}]
hwire metal1 $up_gate [expr {$cx(1) - 9.98}] [expr {$cx(2) + 9.98}] 0.23
hwire metal1 $lo_gate [expr {$cx(1) - 9.98}] [expr {$cx(2) + 9.98}] 0.23
foreach i {0 3} {
    vwire metal1 $cx($i) [expr {$up_gate - 0.1}] [expr {$inp_top + 0.25}]
    via1 $cx($i) $inp_top
    vwire metal1 $cx($i) [expr {$inn_bot - 0.25}] [expr {$lo_gate + 0.1}]
    via1 $cx($i) $inn_bot
}
vwire metal1 $mid(2) [expr {$up_gate - 0.1}] [expr {$inn_top + 0.25}]
via1 $mid(2) $inn_top
vwire metal1 $mid(2) [expr {$inp_bot - 0.15}] [expr {$lo_gate + 0.1}]
hwire metal2 $inp_top [expr {$inp_side - 0.15}] [expr {$cx(3) + 0.25}]
hwire metal1 $inp_bot [expr {$inp_side - 0.25}] [expr {$mid(2) + 0.15}]
via1 $inp_side $inp_bot
vwire metal2 $inp_side [expr {$inp_bot - 0.25}] [expr {$inp_top + 0.15}]
hwire metal2 $inn_top [expr {$mid(2) - 0.25}] [expr {$inn_side + 0.25}]
hwire metal2 $inn_bot [expr {$cx(0) - 0.25}] [expr {$inn_side + 0.25}]
via1 $inn_side $inn_top
via1 $inn_side $inn_bot
vwire metal1 $inn_side [expr {$inn_bot - 0.25}] [expr {$inn_top + 0.25}]

# quad rings strapped in local interconnect, then to VSS on the lower left side
for {set i 1} {$i < 4} {incr i} {
    rect locali [expr {$px($i) - 0.775}] $qy [expr {$px($i) + 0.085}] [expr {$qy + 48.24}]
}
rect viali [expr {$qx - 0.085}] [expr {$qy + 3.0}] [expr {$qx + 0.085}] [expr {$qy + 21.0}]
rect metal1 [expr {$qx - 0.2}] [expr {$qy + 3.0}] [expr {$qx + 0.2}] [expr {$qy + 21.0}]
hwire metal1 $row2 0.35 [expr {$qx + 0.2}]
vwire metal1 0.5 0 [expr {$row2 + 0.15}]

# Loads and second stage
# Both load stacks sit in one row in the same orientation, sources on the left, with all
# gates on one strip below them. MP6 sits past a short gap that carries X.
set pfet {pfet_g5v0d10v5}
set loads {MP3A MP3B MP4A MP4B}
for {set i 0} {$i < 4} {incr i} {
    place [lindex $loads $i] $pfet $px($i) $py 0 w 20 l 20 nf 1 topc 0 viagt 100
}
set mp6x [expr {$qxr + 2.18}]
set mp6 [expr {$mp6x + 4.96}]
place MP6 $pfet $mp6x $py 0 w 20 l 4 nf 2 topc 0 viagt 100
rect nwell [expr {$qxr - 0.5}] [expr {$py - 0.475}] [expr {$mp6x + 0.5}] [expr {$py + 22.145}]

set p_bot [expr {$prow - 9.82}]
set p_top [expr {$prow + 10.18}]
set p_gate [expr {$prow - 10.14}]
set p_ring [expr {$py + 21.67}]
set vin_y [expr {$p_ring + 0.25}]

# D3 and D4 straps, and the diode connection of MP3B
foreach i {1 3} {
    rect metal1 [expr {$right([expr {$i - 1}]) - 0.115}] $p_bot [expr {$left($i) + 0.115}] $p_top
}
hwire metal1 $p_gate [expr {$dleft - 0.15}] [expr {$cx(3) + 9.98}] 0.23
vwire metal1 $dleft [expr {$gap - 0.15}] [expr {$p_gate + 0.115}]
vwire metal1 $right(1) [expr {$p_gate - 0.1}] [expr {$p_bot + 0.2}] 0.23

# sources to the VIN rail
foreach x [list $left(0) $left(2) [expr {$mp6 - 4.29}] [expr {$mp6 + 4.29}]] {
    vwire metal1 $x [expr {$p_top - 0.2}] $vin_y 0.23
}
hwire metal1 $vin_y [expr {$qx - 0.4}] [expr {$mp6x + 10.3}] 0.8

# X to MP4B drain, MP6 gate and RZ
vwire metal1 $xvert [expr {$xline - 0.25}] [expr {$prow + 0.15}]
hwire metal1 $prow [expr {$right(3) - 0.115}] [expr {$xvert + 0.15}]
hwire metal1 $p_gate [expr {$xvert - 0.15}] [expr {$mp6 + 4.125}] 0.23

# Bias
set nfet {nfet_g5v0d10v5}
set by 0.6
set mnt [expr {$mid(3) + 4.145}]
set mnb [expr {$mnt - 10.32}]
place MNB $nfet [expr {$mnb - 4.815}] $by 0 w 8 l 8 nf 1 botc 0 viagb 100
place MNT $nfet [expr {$mnt - 4.815}] $by 0 w 8 l 8 nf 1 botc 0 viagb 100
set mn7x [expr {$qxr + 3.78}]
set mn7 [expr {$mn7x + 4.815}]
place MN7 $nfet $mn7x $by 0 w 12 l 8 nf 1 botc 0 viagb 100

set b_bot [expr {$by + 4.81 - 4.155}]
set b_top [expr {$by + 4.81 + 3.845}]
set b_gate [expr {$by + 4.81 + 4.12}]
set n7_gate [expr {$by + 6.81 + 4.12 + 2.0}]

# VSS rail under the bias row, sources down to it
hwire metal1 0.45 0.35 [expr {$mn7x + 9.63}] 0.9
foreach x [list [expr {$mnb - 4.145}] [expr {$mnt + 4.145}] [expr {$mn7 - 4.145}]] {
    vwire metal1 $x 0.6 [expr {$b_bot + 0.2}] 0.23
}

# IBIAS: MNB diode, gate strip out to MN7
rect metal1 [expr {$mnb + 3.9}] [expr {$b_gate - 0.115}] [expr {$mnb + 4.26}] [expr {$b_gate + 0.115}]
vwire metal1 [expr {$mnb + 4.145}] [expr {$b_top - 0.1}] [expr {$b_gate + 0.115}] 0.23
set ibias_x [expr {$mn7x - 0.6}]
hwire metal1 $b_gate [expr {$mnb - 3.98}] [expr {$ibias_x + 0.15}] 0.23
vwire metal1 $ibias_x [expr {$b_gate - 0.115}] [expr {$n7_gate + 0.115}]
hwire metal1 $n7_gate [expr {$ibias_x - 0.15}] [expr {$mn7 - 3.98}] 0.23

# TAIL down to MNT
set tail_x $mid(3)
vwire metal1 $tail_x [expr {$inp_bot - 0.55}] [expr {$lo_bot + 0.2}]
via1 $tail_x [expr {$inp_bot - 0.3}]
via1 $tail_x 7.0
vwire metal2 $tail_x 7.0 [expr {$inp_bot - 0.3}]

# RZ: eight strips of 37.5 um in series, X at the left top end, XZ at the right top end
set rzx [expr {$qxr + 3.6}]
set rzy 15.0
set rz [expr {$rzx + 5.005}]
set rzc [expr {$rzy + 21.395}]
place RZ res_high_po_0p69 $rzx $rzy 0 w 0.69 l 37.5 nx 8
set rz_top [expr {$rzc + 19.75}]
set rz_bot [expr {$rzc - 19.75}]
for {set i 0} {$i < 7} {incr i} {
    set x1 [expr {$rz - 4.095 + 1.17 * $i - 0.295}]
    set x2 [expr {$x1 + 1.17 + 0.59}]
    if {$i % 2 == 0} {set y $rz_bot} else {set y $rz_top}
    rect metal1 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
}
set x_pad [expr {$rz - 4.095}]
set xz_pad [expr {$rz + 4.095}]
via1 $xvert 56.1
hwire metal2 56.1 [expr {$xvert - 0.25}] [expr {$x_pad + 0.25}]
via1 $x_pad 56.1

# RZ ring tied to the MN7 ring
rect locali [expr {$mn7 - 0.5}] [expr {$by + 13.5}] [expr {$mn7 + 0.5}] [expr {$rzy + 0.1}]

# CC over the quad and the loads
# The cell is flipped to put its bottom plate strip on the left, clear of the XZ tap.
set ccx 17.5
set ccy $qy
place CC cap_mim_m3_1 $ccx $ccy 1 w 72 l 72 wmax 0 lmax 0
set cc_right [expr {$ccx + 72.4}]

# XZ: RZ end up to the top plate
set xz_y 58.4
via1 $xz_pad 56.1
vwire metal2 $xz_pad 56.1 $xz_y
via2 $xz_pad $xz_y
hwire metal3 $xz_y [expr {$xz_pad - 1.2}] $xz_pad 0.7
via3 [expr {$xz_pad - 1.2}] $xz_y
hwire metal4 $xz_y [expr {$cc_right - 2.0}] [expr {$xz_pad - 1.2}] 0.7

# OUT: MP6 drain, bottom plate and MN7 drain
set out_y 80.0
set out_x [expr {$mn7x + 10.35}]
via1 $mp6 $out_y
hwire metal2 $out_y [expr {$mp6 - 1.9}] [expr {$out_x + 0.15}]
via2 [expr {$mp6 - 1.6}] $out_y
hwire metal3 $out_y [expr {$cc_right - 2.0}] [expr {$mp6 - 1.6}] 0.7
vwire metal2 $out_x 7.25 [expr {$out_y + 0.15}]
via1 [expr {$mn7 + 4.145}] 7.4
hwire metal2 7.4 [expr {$mn7 + 4.145}] [expr {$out_x + 0.15}]

# Ports
port_label VIN metal1 10 [expr {$vin_y - 0.3}] 11 [expr {$vin_y + 0.3}]
port_label VSS metal1 10 0.1 11 0.8
port_label INP metal2 [expr {$inp_side - 0.1}] 30 [expr {$inp_side + 0.1}] 31
port_label INN metal1 [expr {$inn_side - 0.1}] 30 [expr {$inn_side + 0.1}] 31
port_label OUT metal2 [expr {$out_x - 0.1}] 30 [expr {$out_x + 0.1}] 31
port_label IBIAS metal1 [expr {$ibias_x - 0.1}] [expr {$b_gate + 1.0}] [expr {$ibias_x + 0.1}] [expr {$b_gate + 2.0}]

select top cell
save bgr_opamp
gds write bgr_opamp
quit -noprompt
