# LOAD AND FLATTEN
drc off
gds read ../layout/coral_core.gds
load coral_core
select top cell
flatten coral_core_flat
load coral_core_flat
select top cell

# CAPACITANCE
extract do local
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o coral_core_c.spice

# WIRE RESISTANCE
# The full network is written and merged afterwards to the tolerance set in the Makefile.
# Magic's own simplifier leaves every net that a device drives untouched, joins parallel
# contacts as if they were in series, and moves the substrate capacitors from vss to node 0.
extresist threshold 0
extresist simplify off
extresist all
ext2spice extresist on
ext2spice -o coral_core_r.spice
quit -noprompt
