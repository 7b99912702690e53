# Magic extraction of a volinv block

set gds $env(VOLINV_PEX_GDS)
set cell $env(VOLINV_PEX_CELL)
set out $env(VOLINV_PEX_OUT)

crashbackups stop
drc off
locking disable

# read the layout
gds readonly true
gds read $gds
if {[cellname list exists $cell] eq 0} {
    puts "EXTRACT ERROR: $gds holds no cell $cell"
    quit -noprompt
}
load $cell

# Flatten the PCells into one cell, since Magic forms devices only from layers within one cell.
# Keep only the top cell's labels, because the PCells label their marker layers too.
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
select top cell
puts "EXTRACT UNIT [cif scale out]"

# extract coupling capacitance, no resistance
extract do local
extract no resistance
extract do capacitance
extract do coupling
extract all

# write the netlist
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o $out

puts "EXTRACT DONE $out"
quit -noprompt
