# Adaptor P0 merged extraction

# Merge the parallel unit devices of each copy into one device, so that a simulation of the
# drawn adaptor costs about as much as one of its schematic.
load adaptor_parallel
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o adaptor_parallel_magic.spice
quit -noprompt
