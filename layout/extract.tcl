drc off
crashbackups stop

# core1, capacitance only, flat
gds read build/layout/core1.gds
load core1
select top cell
cd build/layout
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o core1_raw.spice

# a lone cap_cmim of the size of C1, for the plate-to-plate fringe inside the kit's own cell
cellname create lone
load lone
box values 0 0 0 0
getcell [magic::gencell_makecell sg13g2::cap_cmim w 8.11 l 8.11] child 0 0 parent 0 0
select top cell
flatten -nolabels cmim
load cmim
select top cell
extract all
ext2spice -o cmim_raw.spice

puts "extraction written"
quit -noprompt
