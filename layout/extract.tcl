# capacitance-only extraction of one drawn block, flat, run in
# build/layout/extract/BLOCK with the block's name in the environment
crashbackups stop
drc off
set block $env(BLOCK)
gds read ../../$block.gds
load $block
flatten ${block}_flat
load ${block}_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${block}_flat.spice
quit -noprompt
