# ------------------------------------------------------------------------------
# extract_phase.tcl  --  merged capacitance extraction of the phase
# ------------------------------------------------------------------------------

set out [file normalize build/layout/extract]
file mkdir $out
cd $out

gds read ../dcm_phase.gds
load dcm_phase
select top cell
expand

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# Capacitance only. Parallel fingers of equal size merge into one device with
# m, so the netlist keeps about one device for each schematic instance.

extract path .
extract no resistance
extract do aliases
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o dcm_phase.spice

quit -noprompt
