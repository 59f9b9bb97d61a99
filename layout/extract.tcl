# Extraction of gustr_ref_amp for LVS and for simulation

set top gustr_ref_amp
cd [file join [pwd] build layout]
load $top
select top cell

# Flat netlist for LVS
extract path extract
file mkdir extract
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p extract -o $top.lvs.spice

# Capacitance only for simulation
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -p extract -o $top.pex.spice
quit -noprompt
