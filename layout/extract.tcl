# Extraction of one drawn cell

set cell $env(LAYOUT_CELL)
set out $env(LAYOUT_OUT)

# Read the .mag, which keeps the resistor type that a GDS read back loses
cd $out
load $cell
select top cell

# Extract devices, flat, then capacitance to substrate
puts "extract: $cell"
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice -o $cell.lvs.spice
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0.01
ext2spice -o $cell.pex.spice
puts "extract: wrote $cell.lvs.spice and $cell.pex.spice"
quit -noprompt
