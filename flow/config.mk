# ------------------------------------------------------------------------------
# config.mk  --  the kit's stock OpenROAD flow on the controller, sky130hd
# ------------------------------------------------------------------------------
# run.sh gives DCM_ROOT, the project's root.

export DESIGN_NAME     = dcm_controller
export DESIGN_NICKNAME = dcm_controller
export PLATFORM        = sky130hd

# The kit cells that the RTL places by hand are read from the Liberty view.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D DCM_SKY130_CELLS
export VERILOG_FILES      = $(DCM_ROOT)/rtl/dcm_clock_gate.sv $(DCM_ROOT)/rtl/dcm_word_select.sv \
                            $(DCM_ROOT)/rtl/dcm_late_select.sv $(DCM_ROOT)/rtl/dcm_controller.sv
export SDC_FILE           = $(DCM_ROOT)/rtl/dcm_controller.sdc

# Repair at both library corners that the rows judge.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1

# The tree has about twenty sinks, and the default sixteen-times buffers and
# dummy loads cost more power than the logic, so the smallest clock buffers
# that hold the slew are used, with no dummy load.
export CTS_ARGS = -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
                  -root_buf sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load -repair_clock_nets
