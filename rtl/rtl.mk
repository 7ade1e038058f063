# ------------------------------------------------------------------------------
# rtl.mk  --  controller build, tests and synthesis
# ------------------------------------------------------------------------------

RTL_ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT      ?= /opt/pdk
RTL_BUILD     := $(RTL_ROOT)/build/rtl
RTL_SOURCES   := $(RTL_ROOT)/rtl/dcm_clock_gate.sv $(RTL_ROOT)/rtl/dcm_word_select.sv \
                 $(RTL_ROOT)/rtl/dcm_late_select.sv \
                 $(RTL_ROOT)/rtl/dcm_controller.sv
RTL_COSIM     := $(RTL_ROOT)/rtl/dcm_controller_cosim.sv
RTL_VVP       := $(RTL_BUILD)/dcm_controller.vvp
RTL_MODEL     := $(RTL_BUILD)/dcm_controller.model
RTL_NETLIST   := $(RTL_BUILD)/dcm_controller.synth.v
RTL_LIBERTY   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
IVERILOG      ?= iverilog
YOSYS         ?= yosys
PYTHON        ?= python3

.PHONY: rtl synth controller-test controller-test-gate controller-power

# ------------------------------------------------------------------------------
# d_cosim image
# ------------------------------------------------------------------------------
# ngspice lowers the case of sim_args, so the build refuses a path with capitals.
# Decks include the generated model card by a path relative to themselves.

rtl: $(RTL_VVP) $(RTL_MODEL)

$(RTL_VVP): $(RTL_SOURCES) $(RTL_COSIM)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s dcm_controller_cosim -o $@ $^

$(RTL_MODEL): $(RTL_VVP)
	@case "$(RTL_VVP)" in *[A-Z]*) echo "rtl.mk: $(RTL_VVP) has capitals, which d_cosim cannot open" >&2; exit 1;; esac
	@printf '%s\n' \
	  '* dcm_controller.model  --  d_cosim model card of the controller' \
	  '.model dcm_controller d_cosim simulation="ivlng"' \
	  '+ sim_args=["$(RTL_VVP)"] delay=1e-12' > $@

# ------------------------------------------------------------------------------
# Icarus tests
# ------------------------------------------------------------------------------

controller-test:
	$(RTL_ROOT)/tests/controller/run.sh

controller-test-gate: $(RTL_NETLIST)
	$(RTL_ROOT)/tests/controller/run.sh --gate

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

synth: $(RTL_NETLIST)

$(RTL_NETLIST): $(RTL_SOURCES) $(RTL_ROOT)/rtl/dcm_controller_synth.tcl
	@mkdir -p $(RTL_BUILD)
	cd $(RTL_ROOT) && TMPDIR=/tmp LIBERTY=$(RTL_LIBERTY) NETLIST=$@ \
	  $(YOSYS) -q -l $(RTL_BUILD)/synth.log -c rtl/dcm_controller_synth.tcl
	@awk '/ cells$$/ { print "synth cells = " $$1; exit }' $(RTL_BUILD)/dcm_controller.synth.stat

# ------------------------------------------------------------------------------
# Power of the plant's activity at tt
# ------------------------------------------------------------------------------
# 200 ns after settling, at 10 mA and with no load (codes near 0), on the
# synthesized netlist and on the routed one with its parasitics (make flow).

controller-power: $(RTL_NETLIST)
	@mkdir -p $(RTL_BUILD)/power
	$(IVERILOG) -g2012 -s plant_test -o $(RTL_BUILD)/power/plant_test.vvp $(RTL_SOURCES) \
	  $(RTL_ROOT)/tests/controller/dcm_plant.sv $(RTL_ROOT)/tests/controller/plant_test.sv
	@for load in 10 0; do \
	  cd $(RTL_BUILD)/power && vvp -n plant_test.vvp +corner=tt +load=$$load \
	    +vcd=plant_tt_$${load}ma.vcd > plant_tt_$${load}ma.log || exit 1; \
	  printf 'tt %2s mA  synthesized  ' $$load; \
	  $(PYTHON) $(RTL_ROOT)/scripts/controller_power.py plant_tt_$${load}ma.vcd \
	    --start 1400 --stop 1600 --corner tt --netlist $(RTL_NETLIST) || exit 1; \
	  printf 'tt %2s mA  routed       ' $$load; \
	  $(PYTHON) $(RTL_ROOT)/scripts/controller_power.py plant_tt_$${load}ma.vcd \
	    --start 1400 --stop 1600 --corner tt || exit 1; \
	done
