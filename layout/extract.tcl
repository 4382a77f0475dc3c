# Parasitic extraction of a built cell
crashbackups stop
drc off
gds read $::env(CINCH_GDS)
load $::env(CINCH_CELL)
select top cell

# Extract devices and every coupling capacitance
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(CINCH_CELL).pex.spice
quit -noprompt
