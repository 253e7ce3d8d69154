# capacitance-only extraction of the drawn core, flat, run in build/layout/extract
crashbackups stop
drc off
gds read ../mixer_core.gds
load mixer_core
flatten mixer_core_flat
load mixer_core_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o mixer_core_flat.spice
quit -noprompt
