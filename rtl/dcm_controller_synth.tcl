# ------------------------------------------------------------------------------
# dcm_controller_synth.tcl  --  yosys synthesis to sky130_fd_sc_hd
# ------------------------------------------------------------------------------
yosys -import

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------
# The clock gates and word selects become the kit's cells, known from the
# Liberty view.
read_liberty -lib $liberty
read_slang -D DCM_SKY130_CELLS --top dcm_controller \
    rtl/dcm_clock_gate.sv rtl/dcm_word_select.sv rtl/dcm_late_select.sv rtl/dcm_controller.sv

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------
# Isolation and probe cells are kept out, as the stock flow does.
set dont_use {-dont_use *lpflow* -dont_use *_0 -dont_use *__dfxtp_1 -dont_use *__dfrtp_1 -dont_use *probe* -dont_use *__clkdly* -dont_use *__dlygate*}

synth -top dcm_controller -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use -script {+strash;&get,-n;&fraig,-x;&put;scorr;dc2;strash;&get,-n;&dch,-f;&nf,-D,4000;&put;buffer,-p;upsize,-D,4000;dnsize,-D,4000}
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# flops named after their outputs, so the SDC can reach the code registers
autoname

# ------------------------------------------------------------------------------
# Report and write
# ------------------------------------------------------------------------------
check -assert
tee -o [file rootname $netlist].stat stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
