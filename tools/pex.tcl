# Magic's extraction of one drawn cell, flat, with capacitance to ground and between nets
# Run in build/pex/CELL with the cell's name in $cell

crashbackups stop
drc off
gds readonly true
gds read ../../layout/$cell.gds
load $cell
select top cell

extract no resistance
extract all

ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $cell.magic.spice
quit -noprompt
