# ------------------------------------------------------------------------------
# flow.mk  --  stock OpenROAD flow of the controller
# ------------------------------------------------------------------------------

FLOW_WORK := build/flow
FLOW_ODB  := $(FLOW_WORK)/results/sky130hd/dcm_controller/base/6_final.odb

.PHONY: flow flow-report

flow: $(FLOW_ODB)

# The flow keeps its own time stamps, so a new run starts from an empty folder.
$(FLOW_ODB): $(RTL_SOURCES) rtl/dcm_controller.sdc flow/config.mk flow/run.sh
	rm -rf $(FLOW_WORK)
	bash flow/run.sh build

flow-report: $(FLOW_ODB)
	bash flow/run.sh report
