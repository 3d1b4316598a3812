# Fine core extraction, capacitance only

crashbackups stop
drc off

# Flatten the drawn cell; the top cell's labels name the nets
gds read ../gds/fine_core.gds
load fine_core
select top cell
expand
flatten fine_core_flat
load fine_core_flat

# Extract every device finger and coupling capacitance
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o ../extracted/fine_core_fingers.spice
quit -noprompt
