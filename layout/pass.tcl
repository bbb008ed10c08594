# pass layout: five rows of the pass PMOS and the Miller capacitor (four MIMs) beside them

load pass
units microns
snap internal
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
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
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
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
# VIN bus on the left edge, then the PG feed, the five device rows, the second PG feed and
# the VOUT bus. The 2 x 2 MIM block sits right of the VOUT bus, with PG along the top.
set vin_left 0.0
set vin_right 5.0
set pg_left 6.5
set array_x 8.5
set array_y 1.0
set row_pitch 12.02
set rows 5
set fingers 100
set finger_pitch 0.79
set row_width [expr {$fingers * $finger_pitch + 1.34}]
set array_right [expr {$array_x + $row_width}]
set pg_right [expr {$array_right + 2.0}]
set vout_left [expr {$pg_right + 1.5}]
set vout_right [expr {$vout_left + 5.0}]
set array_top [expr {$array_y + $rows * $row_pitch}]
set bus_top [expr {$array_top + 0.9}]

# Pass rows
# Every row is one device of 100 fingers, rings abutted. Column 0 (at 0.67 um from the
# abutment edge) and every even column are sources, the odd columns drains.
proc column_x {k} {
    global array_x finger_pitch
    return [expr {$array_x + 0.67 + $k * $finger_pitch}]
}

for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$array_y + $row * $row_pitch}]
    set center($row) [expr {$y + $row_pitch / 2.0}]
    place MPP[expr {$row + 1}] pfet_g5v0d10v5 $array_x $y w 10 l 0.5 nf $fingers
}

set first [column_x 0]
set last [column_x $fingers]
for {set row 0} {$row < $rows} {incr row} {
    set yc $center($row)

    # n-well ring to the outer source columns in local interconnect
    rect locali [expr {$array_x - 0.085}] [expr {$yc - 4.0}] [expr {$first + 0.085}] [expr {$yc + 4.0}]
    rect locali [expr {$last - 0.085}] [expr {$yc - 4.0}] [expr {$array_right + 0.085}] [expr {$yc + 4.0}]

    # sources up to the upper band, drains to the lower band
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [column_x $k]
        if {$k % 2 == 0} {
            rect via1 [expr {$x - 0.13}] [expr {$yc + 0.6}] [expr {$x + 0.13}] [expr {$yc + 4.5}]
        } else {
            rect via1 [expr {$x - 0.13}] [expr {$yc - 4.5}] [expr {$x + 0.13}] [expr {$yc - 0.6}]
        }
    }
    rect metal2 [expr {$first - 0.3}] [expr {$yc + 0.45}] [expr {$last + 0.3}] [expr {$yc + 4.65}]
    rect metal2 [expr {[column_x 1] - 0.3}] [expr {$yc - 4.65}] [expr {[column_x 99] + 0.3}] [expr {$yc - 0.45}]
    rect via2 $first [expr {$yc + 0.65}] $last [expr {$yc + 4.45}]
    rect via2 [column_x 1] [expr {$yc - 4.45}] [column_x 99] [expr {$yc - 0.65}]
    rect metal3 $vin_left [expr {$yc + 0.45}] [expr {$last + 0.3}] [expr {$yc + 4.65}]
    rect metal3 [expr {[column_x 1] - 0.3}] [expr {$yc - 4.65}] $vout_right [expr {$yc - 0.45}]

    # gate strips over and under the fingers, each taken out to both PG feeds
    # The generator's gate pads start 5.205 um from the row centre.
    foreach side {1 -1} {
        set y1 [expr {$yc + $side * 5.205}]
        set y2 [expr {$yc + $side * 5.705}]
        rect metal1 [expr {$pg_left - 0.5}] [expr {min($y1, $y2)}] [expr {$pg_right + 0.5}] [expr {max($y1, $y2)}]
    }
}

# gate taps at both ends of every row
for {set row 0} {$row < $rows} {incr row} {
    foreach side {1 -1} {
        set y [expr {$center($row) + $side * 5.455}]
        via1 $pg_left $y
        via1 $pg_right $y
    }
}

# VIN and VOUT buses, metal 3 under metal 4
foreach {x1 x2} [list $vin_left $vin_right $vout_left $vout_right] {
    rect metal3 $x1 0 $x2 $bus_top
    rect metal4 $x1 0 $x2 $bus_top
    rect via3 [expr {$x1 + 0.3}] 0.3 [expr {$x2 - 0.3}] [expr {$bus_top - 0.3}]
}

# Miller capacitor
# Bottom plates (VOUT) sit on one metal 3 sheet joined to the VOUT bus. Top plates (PG) are
# joined in metal 4 across the row gap and up to the PG strap, which keeps them clear of the
# bottom plate strip that the generator draws in metal 4 along each unit's right side.
set cap_size 45.0
set cap_width 46.86
set cap_height 45.4
set plate_left 0.395
set plate_right 45.005
set plate_bottom 0.4
set plate_top 45.0
set cap_left [expr {$vout_right + 1.0 - $plate_left}]
set cap_step_x 47.5
set cap_step_y 47.0
set index 1
foreach j {0 1} {
    foreach i {0 1} {
        place CC$index cap_mim_m3_1 [expr {$cap_left + $i * $cap_step_x}] [expr {$j * $cap_step_y}] \
            w $cap_size l $cap_size wmax 0 lmax 0
        incr index
    }
}
set sheet_right [expr {$cap_left + $cap_step_x + $cap_width}]
set sheet_top [expr {$cap_step_y + $cap_height}]
rect metal3 $vout_right 0 $sheet_right $sheet_top

set strap_bottom [expr {$sheet_top + 0.5}]
set strap_top [expr {$strap_bottom + 3.0}]
foreach i {0 1} {
    set x1 [expr {$cap_left + $i * $cap_step_x + $plate_left}]
    set x2 [expr {$cap_left + $i * $cap_step_x + $plate_right}]
    rect metal4 $x1 $plate_top $x2 [expr {$cap_step_y + $plate_bottom}]
    rect metal4 $x1 [expr {$cap_step_y + $plate_top}] $x2 $strap_bottom
}

# PG feeds, joined over the array and taken up to the strap
set pg_join [expr {$array_top + 1.8}]
set strap_y [expr {($strap_bottom + $strap_top) / 2.0}]
rect metal2 [expr {$pg_left - 0.5}] [expr {$array_y + 0.2}] [expr {$pg_left + 0.5}] [expr {$pg_join + 0.4}]
rect metal2 [expr {$pg_right - 0.5}] [expr {$array_y + 0.2}] [expr {$pg_right + 0.5}] [expr {$strap_y + 0.35}]
rect metal2 [expr {$pg_left - 0.5}] [expr {$pg_join - 0.4}] [expr {$pg_right + 0.5}] [expr {$pg_join + 0.4}]
via2 $pg_right $strap_y
via3 $pg_right $strap_y
rect metal4 [expr {$pg_right - 0.5}] $strap_bottom $sheet_right $strap_top

# Ports
port_label VIN metal4 $vin_left [expr {$array_y + 10.0}] [expr {$vin_left + 1.0}] [expr {$array_top - 10.0}]
port_label VOUT metal4 $vout_left 0 $vout_right 1.0
port_label PG metal4 [expr {$pg_right + 5.0}] [expr {$strap_top - 1.0}] [expr {$pg_right + 15.0}] $strap_top

select top cell
puts "pass bbox [box values]"
save pass
gds write pass
quit -noprompt
