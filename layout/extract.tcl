# Capacitance-only extraction of the core, flat, for the merged netlist that the benches simulate.
# Run by the Makefile in build/layout after qvco_core.tcl has written qvco_core.gds.

drc off
gds readonly true
gds read qvco_core.gds
load qvco_core
flatten qvco_core_flat
load qvco_core_flat
select top cell
extract style ngspice()
extract do capacitance
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o qvco_core_flat.spice
quit -noprompt
