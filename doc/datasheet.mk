# ------------------------------------------------------------------------------
# datasheet.mk  --  the datasheet's plots and the runs they are drawn from
# ------------------------------------------------------------------------------
# scripts/plot_datasheet.py needs matplotlib, which CI does not install, so no
# test target runs this. Every input lands in DATASHEET_OUT, so the plots can
# be redrawn from kept data with DATASHEET_OUT=FOLDER. signoff sim exits 1 when
# a row is missed, which the plots show by themselves; any other status stops.

DATASHEET_OUT     ?= build/datasheet
DATASHEET_CORNERS := tt slow fast
DATASHEET_LOADS   := 1 2 3 4 5 6 7 8 9 10
DATASHEET_PYTHON  ?= $(or $(PYTHON),python3)
DATASHEET_SIGNOFF ?= $(or $(SIGNOFF),signoff)
DATASHEET_MODEL   := $(wildcard model/*.sv) model/run_model.py model/calibration.py \
                     $(wildcard rtl/*.sv) model/offset_statistics.txt

.PHONY: datasheet-plots datasheet-data datasheet-model datasheet-transistor

datasheet-plots: datasheet-data
	$(DATASHEET_PYTHON) scripts/plot_datasheet.py --runs $(DATASHEET_OUT) --out doc

datasheet-data: datasheet-model datasheet-transistor

datasheet-model: $(foreach corner,$(DATASHEET_CORNERS),$(DATASHEET_OUT)/model_sweep/$(corner).txt \
                     $(DATASHEET_OUT)/calibration/$(corner)/calibration.txt)

datasheet-transistor: $(DATASHEET_OUT)/regulate_tt.dat $(DATASHEET_OUT)/startup_tt.dat

# ------------------------------------------------------------------------------
# Model: ripple at 1 to 10 mA, and calibration over 1,000 offset draws
# ------------------------------------------------------------------------------
# Each load runs as records.py sweep runs its cases (the benches' clock and
# enable, 1.4 us, the last 400 ns), from 0.70 V with no delay shift and the
# nominal unit charge. The calibration is that of make model-records.

$(DATASHEET_OUT)/model_sweep/%.txt: model/params/%.txt $(DATASHEET_MODEL)
	@mkdir -p $(dir $@)
	@{ echo "# model/run_model.py --params $< --tstop-ns 1400 --window 1000 1400 --first-rise-ns 3.65 --en-ns 45.1," \
	        "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl model || echo ' with local changes')"; \
	   for load in $(DATASHEET_LOADS); do \
	       echo "load_ma = $$load"; \
	       $(DATASHEET_PYTHON) model/run_model.py --params $< --load-ma $$load --tstop-ns 1400 --window 1000 1400 \
	           --first-rise-ns 3.65 --en-ns 45.1 --work $(DATASHEET_OUT)/model_sweep/work_$* || exit 1; \
	   done; } > $@.partial
	mv $@.partial $@

$(DATASHEET_OUT)/calibration/%/calibration.txt: model/params/%.txt $(DATASHEET_MODEL)
	@mkdir -p $(dir $@)
	rm -f $@
	echo "model/calibration.py --params model/params/CORNER.txt --draws 1000 --seed 1, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl model || echo ' with local changes')" \
	    > $(DATASHEET_OUT)/calibration/calibration.run
	$(DATASHEET_PYTHON) model/calibration.py --params $< --statistics model/offset_statistics.txt \
	    --draws 1000 --seed 1 --work $(dir $@) > $(dir $@)summary.txt

# ------------------------------------------------------------------------------
# Transistors: the regulate and start-up benches at tt, extracted phase
# ------------------------------------------------------------------------------
# Each data file is copied out of the run folder, which the next run empties,
# with a note of the run that the plot's caption names. The copies are kept
# until removed (rm DATASHEET_OUT/*.dat reruns both). A post script that fails
# also exits 1, and leaves the data, which the plot script measures itself.

define datasheet_sim
	$(DATASHEET_SIGNOFF) sim signoff/regulator.toml $(1) --corner tt --out $(DATASHEET_OUT)/$(1)_tt \
	    > $(DATASHEET_OUT)/$(1)_tt.log 2>&1; status=$$?; \
	    if [ $$status -gt 1 ]; then tail -20 $(DATASHEET_OUT)/$(1)_tt.log; exit 1; fi
	echo "signoff sim signoff/regulator.toml $(1) --corner tt, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- rtl ip layout benches || echo ' with local changes')" \
	    > $(DATASHEET_OUT)/$(1)_tt.run
	cp $(DATASHEET_OUT)/$(1)_tt/spec/$(1)/tt/$(1).dat $(DATASHEET_OUT)/$(1)_tt.dat
endef

$(DATASHEET_OUT)/regulate_tt.dat: | all
	@mkdir -p $(DATASHEET_OUT)
	$(call datasheet_sim,regulate)

$(DATASHEET_OUT)/startup_tt.dat: | all
	@mkdir -p $(DATASHEET_OUT)
	$(call datasheet_sim,startup)
