# bgr_startup layout: injection resistor array, sense leg, comparator and DONE capacitor

load bgr_startup
snap internal
box 0 0 0 0

# Drawing helpers

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer half x y} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOS placed by the lower left corner of its well or hvi outline. The generator puts the
# source/drain strips at the ends of the gate and a gate contact strip above and below it.
proc mos {name type left bottom w l args} {
    global device
    if {[string match pfet* $type]} {
        set margin 0.475
        set height [expr {$w + 2.02}]
        set gap 0.205
    } else {
        set margin 0.33
        set height [expr {$w + 1.93}]
        set gap 0.16
    }
    set x [expr {$left + $margin}]
    set y [expr {$bottom + $margin}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 {*}$args
    set device($name,x) [expr {$x + ($l + 1.63) / 2.0}]
    set device($name,y) [expr {$y + $height / 2.0}]
    set device($name,l) $l
    set device($name,w) $w
    set device($name,gap) $gap
}

proc center_x {name} {global device; return $device($name,x)}
proc center_y {name} {global device; return $device($name,y)}
proc left_sd {name} {global device; return [expr {$device($name,x) - $device($name,l) / 2.0 - 0.145}]}
proc right_sd {name} {global device; return [expr {$device($name,x) + $device($name,l) / 2.0 + 0.145}]}
proc gate_top {name} {
    global device
    return [expr {$device($name,y) + $device($name,w) / 2.0 + $device($name,gap) + 0.115}]
}
proc gate_bottom {name} {
    global device
    return [expr {$device($name,y) - $device($name,w) / 2.0 - $device($name,gap) - 0.115}]
}

# met1 from a source/drain strip sideways to x
proc stub {strip y x} {
    if {$x < $strip} {
        rect metal1 $x [expr {$y - 0.15}] [expr {$strip + 0.115}] [expr {$y + 0.15}]
    } else {
        rect metal1 [expr {$strip - 0.115}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    }
}

proc vertical {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Resistor array
# 66 strips of 62.5 um: a dummy, RKA1..RKA4 (32 strips), RKB1..RKB4 (32 strips), a dummy.
# The ring gets contacts on its sides only, because the generator's bottom row collides
# with the side rows at the corners (mcon.2).
set strip 62.5
set strips 66
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 RK w 0.35 l $strip nx $strips \
    viagl 100 viagr 100
set array_width [expr {($strips - 1) * 0.83 + 1.48}]
set array_middle [expr {($strip + 5.29) / 2.0}]
set head_top [expr {$array_middle + $strip / 2.0 + 2.05}]
proc strip_x {s} {return [expr {0.74 + 0.83 * $s}]}

# series joints at alternate ends
set joint_top [expr {$array_middle + $strip / 2.0 + 0.9}]
set joint_bottom [expr {$array_middle - $strip / 2.0 - 1.2}]
foreach {first last} {1 32 33 64} {
    for {set s $first} {$s < $last} {incr s} {
        if {($s - $first) % 2 == 0} {set y $joint_bottom} else {set y $joint_top}
        rect metal1 [expr {[strip_x $s] - 0.125}] $y [expr {[strip_x [expr {$s + 1}]] + 0.125}] [expr {$y + 0.3}]
    }
}

# dummies to the ring
foreach y [list $joint_top $joint_bottom] {
    rect metal1 -0.115 $y [expr {[strip_x 0] + 0.125}] [expr {$y + 0.3}]
    rect metal1 [expr {[strip_x 65] - 0.125}] $y [expr {$array_width + 0.115}] [expr {$y + 0.3}]
}

# Devices
set column 58.5
set channel 57.05
set cell_right [expr {$column + 25.0}]
set ka0_y 68.45
set kb0_y 69.05
set rail_y 69.5
set cell_top 70.1

# switches and mirror load in one n-well
mos MPKA pfet_g5v0d10v5 $column 63.78 1 1 viagt 100
mos MPKB pfet_g5v0d10v5 [expr {$column + 3.58}] 63.78 1 1 viagt 100
mos MP1 pfet_g5v0d10v5 [expr {$column + 7.16}] 63.53 1.5 4 viagt 100
mos MP2 pfet_g5v0d10v5 [expr {$column + 13.74}] 63.53 1.5 4 viagt 100

# sense leg
mos MPS1 pfet_g5v0d10v5 $column 56.03 1.5 20 viagl 100
mos MPS2 pfet_g5v0d10v5 $column 51.56 1.5 20

# sense diode, then the comparator pair side by side in the same orientation
mos MND nfet_g5v0d10v5 $column 43.41 1 10 viagl 100
mos MN2 nfet_05v0_nvt [expr {$column + 12.29}] 41.91 4 4
mos MN1 nfet_05v0_nvt [expr {$column + 18.58}] 41.91 4 4

# tail and DONE leaker
mos MNT nfet_g5v0d10v5 $column 36.81 1 20 viagl 100
mos MNL nfet_05v0_nvt $column 31.71 1 20 viagl 100

# DONE capacitor, top plate (met4) on DONE and bottom plate (met3) on VSS
set cap_x [expr {$column + 1.0}]
set cap_y 18.0
box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CD w 10 l 10

# VIN
rect metal1 [expr {$channel - 0.3}] $rail_y [expr {$column + 24.5}] [expr {$rail_y + 0.6}]
vertical metal1 $channel [expr {[center_y MPS1] - 0.15}] [expr {$rail_y + 0.6}] 0.3
stub [left_sd MPS1] [center_y MPS1] [expr {$channel - 0.3}]
stub [right_sd MPKA] [center_y MPKA] [expr {[left_sd MPKB] + 0.115}]
stub [right_sd MP1] [center_y MP1] [expr {[left_sd MP2] + 0.115}]
foreach x [list [expr {$column + 3.58}] [expr {$column + 13.74}]] {
    vertical metal1 $x [expr {[center_y MP1] - 0.15}] [expr {$rail_y + 0.3}] 0.6
}

# VSS
vertical metal1 $channel 0 [expr {[center_y MND] + 0.15}] 0.3
foreach name {MND MNT MNL} {
    stub [left_sd $name] [center_y $name] [expr {$channel - 0.3}]
}
rect metal1 [expr {[left_sd MNL] - 0.115}] [expr {[center_y MNL] + 0.3}] \
    [expr {[left_sd MNL] + 0.4}] [expr {[gate_top MNL] + 0.115}]
rect metal1 [expr {$array_width - 0.115}] 10.0 [expr {$channel + 0.3}] 10.4
rect metal3 [expr {$channel - 0.45}] 22.0 [expr {$cap_x + 0.2}] 22.6
vertical metal2 $channel 21.2 22.5 0.2
via2 $channel 22.25
via1 $channel 21.45

# SN1
set x [expr {$column + 23.4}]
stub [right_sd MPS1] [center_y MPS1] $x
stub [right_sd MPS2] [center_y MPS2] $x
rect metal1 [expr {$x - 0.3}] [expr {[center_y MPS2] - 0.15}] $x [expr {[center_y MPS1] + 0.15}]

# SN, with the diode's gate strip filled over to its drain
set sn_y 49.65
set x [expr {$column - 0.6}]
stub [left_sd MPS2] [center_y MPS2] $x
rect metal1 $x $sn_y [expr {$x + 0.3}] [expr {[center_y MPS2] + 0.15}]
rect metal1 $x $sn_y [expr {[right_sd MND] + 0.115}] [expr {$sn_y + 0.3}]
rect metal1 [expr {[center_x MND] + 4.8}] [expr {[center_y MND] + 0.2}] \
    [expr {[right_sd MND] + 0.115}] [expr {$sn_y + 0.3}]
vertical metal1 [center_x MND] [expr {[gate_top MNT] - 0.115}] [expr {[gate_bottom MND] + 0.115}]

# TAIL
set y [expr {[center_y MN2] - 1.2}]
via1 [left_sd MN2] $y
via1 [left_sd MN1] $y
via1 [right_sd MNT] [center_y MNT]
rect metal2 [expr {[left_sd MN2] - 0.16}] [expr {$y - 0.16}] [expr {[right_sd MNT] + 0.16}] [expr {$y + 0.16}]
vertical metal2 [right_sd MNT] [center_y MNT] [expr {$y + 0.16}] 0.16

# NL, with MP1's gate tied to its drain
rect metal1 [expr {[left_sd MP1] - 0.115}] [expr {[gate_bottom MP1] - 0.115}] \
    [expr {[left_sd MP1] + 0.4}] [expr {[center_y MP1] - 0.5}]
rect metal1 [expr {[center_x MP1] + 1.8}] [expr {[gate_bottom MP1] - 0.115}] \
    [expr {[center_x MP2] - 1.8}] [expr {[gate_bottom MP1] + 0.115}]
via1 [right_sd MN2] [gate_bottom MP2]
via1 [right_sd MN2] [expr {[center_y MN2] + 1.0}]
vertical metal2 [right_sd MN2] [expr {[center_y MN2] + 1.0}] [gate_bottom MP2] 0.16

# DONE, collected on a met2 spine over MN1's drain
set done_y 62.3
set spine [right_sd MN1]
foreach name {MPKA MPKB} {
    vertical metal1 [center_x $name] $done_y [expr {[gate_bottom $name] + 0.115}]
}
rect metal1 [expr {[center_x MPKA] - 0.15}] $done_y [expr {$spine + 0.16}] [expr {$done_y + 0.3}]
set x [expr {[right_sd MP2] + 0.8}]
stub [right_sd MP2] [center_y MP2] $x
rect metal1 [expr {$x - 0.3}] $done_y $x [expr {[center_y MP2] + 0.15}]
stub [right_sd MNL] [center_y MNL] [expr {$spine + 0.16}]
via1 $spine [expr {$done_y + 0.15}]
via1 $spine [center_y MN1]
via1 $spine [center_y MNL]
rect metal4 [expr {$cap_x + 4.5}] 15.8 [expr {$cap_x + 5.5}] [expr {$cap_y + 0.6}]
via3 [expr {$cap_x + 5.0}] 16.3
rect metal3 [expr {$cap_x + 4.8}] 16.1 [expr {$cap_x + 6.2}] 16.5
via2 [expr {$cap_x + 6.0}] 16.3
rect metal2 [expr {$cap_x + 6.0}] 16.115 [expr {$spine + 0.16}] 16.485

# KA0 and KB0 above the array
foreach {s y name side} [list 32 $ka0_y MPKA left 64 $kb0_y MPKB right] {
    set x [${side}_sd $name]
    rect metal1 [expr {[strip_x $s] - 0.125}] [expr {$head_top - 0.2}] [expr {[strip_x $s] + 0.125}] $y
    via1 [strip_x $s] $y
    rect metal2 [strip_x $s] [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    vertical metal2 $x [center_y $name] [expr {$y + 0.16}] 0.16
    via1 $x [center_y $name]
}

# VG, MPS1 and MPS2 gates joined between the two devices
set vg_y 61.0
vertical metal1 [center_x MPS1] [expr {[gate_top MPS2] - 0.115}] [expr {[gate_bottom MPS1] + 0.115}]
via1 [center_x MPS1] [gate_top MPS1]
vertical metal2 [center_x MPS1] [gate_top MPS1] $vg_y 0.16
via2 [center_x MPS1] $vg_y

# VREF and VTAP
set vref_x [expr {[center_x MN2] - 0.4}]
set vref_y 50.45
set vtap_y 51.35
via1 $vref_x [gate_top MN2]
vertical metal2 $vref_x [gate_top MN2] $vref_y 0.16
via2 $vref_x $vref_y
via1 [center_x MN1] [gate_top MN1]
vertical metal2 [center_x MN1] [gate_top MN1] $vtap_y 0.16
via2 [center_x MN1] $vtap_y

# Ports
pin VIN metal1 [expr {$column + 22.0}] $rail_y [expr {$column + 24.5}] [expr {$rail_y + 0.6}]
pin VSS metal1 [expr {$channel - 0.3}] 0 [expr {$channel + 0.3}] 2.0
pin VA metal1 [expr {[strip_x 1] - 0.125}] [expr {$head_top - 0.2}] [expr {[strip_x 1] + 0.125}] $cell_top
pin IBIAS metal1 [expr {[strip_x 33] - 0.125}] [expr {$head_top - 0.2}] [expr {[strip_x 33] + 0.125}] $cell_top
pin VG metal3 [center_x MPS1] [expr {$vg_y - 0.165}] $cell_right [expr {$vg_y + 0.165}]
pin VREF metal3 $vref_x [expr {$vref_y - 0.165}] $cell_right [expr {$vref_y + 0.165}]
pin VTAP metal3 [center_x MN1] [expr {$vtap_y - 0.165}] $cell_right [expr {$vtap_y + 0.165}]
pin DONE metal2 [expr {$spine - 0.16}] 16.115 [expr {$spine + 0.16}] [expr {$done_y + 0.31}]

select top cell
puts "bgr_startup bbox [box values]"
save bgr_startup
gds write bgr_startup
quit -noprompt
