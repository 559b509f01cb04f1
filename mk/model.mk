PLANT_CORNERS ?= tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
PLANT_SLOTS   ?= 1

.PHONY: model plant-tables model-test

# the model bench at one corner, outside CI: block measurements, then the phase-domain model
model:
	signoff sim offline/zebel_offline.toml model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

# line tables of the model bench's scan, each corner in a run folder of its own so that
# make -j3 plant-tables runs the corners side by side, one ngspice process each
plant-tables: $(addprefix plant-table-,$(PLANT_CORNERS))

plant-table-%:
	@mkdir -p build/plant
	@echo "line scan at $*"
	@ZEBEL_MODEL_STAGE=scan ZEBEL_MODEL_SLOTS=$(PLANT_SLOTS) signoff sim offline/zebel_offline.toml model \
	    --corner $* --samples 0 --out build/plant/$* > build/plant/$*.log 2>&1; \
	run=build/plant/$*/spec/model/$*; \
	grep -q '^dead_settings = ' $$run/command.log && test -s $$run/line.txt || { tail -n 20 build/plant/$*.log; exit 1; }; \
	cp $$run/line.txt tests/cases/plant_$*.txt; \
	grep '^dead' $$run/command.log

model-test:
	python3 -m unittest discover -s tests/model -t tests/model
	@status=0; for test in tests/model/*_test.tcl; do tclsh $$test || status=1; done; exit $$status

unit-test: model-test
