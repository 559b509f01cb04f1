PLANT_CORNERS ?= tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
PLANT_SLOTS   ?= 1
PLANT_FREQUENCIES ?= 400 500 560

.PHONY: model plant-tables model-test

# the model bench at one corner: block measurements, then the phase-domain model
model:
	signoff sim signoff/zebel.toml model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

# Line tables of the model bench's scan, then the trim points on the lock bands that the new line
# table gives, one run folder for each corner's scan and for each corner and frequency of the trim
# points, so that make -j4 plant-tables keeps four ngspice processes busy
plant-tables: $(addprefix plant-table-,$(PLANT_CORNERS))

plant-table-%: plant-line-%
	@$(MAKE) --no-print-directory plant-trim-$*

plant-line-%:
	@mkdir -p build/plant
	@echo "line scan at $*"
	@ZEBEL_MODEL_STAGE=scan ZEBEL_MODEL_SLOTS=$(PLANT_SLOTS) signoff sim signoff/zebel.toml model \
	    --corner $* --samples 0 --out build/plant/$* > build/plant/$*.log 2>&1; \
	run=build/plant/$*/spec/model/$*; \
	grep -q '^dead_settings = ' $$run/command.log && test -s $$run/line.txt || { tail -n 20 build/plant/$*.log; exit 1; }; \
	cp $$run/line.txt tests/cases/plant_$*.txt; \
	grep '^dead' $$run/command.log

# the frequencies' tables of a corner joined under the first one's two comment lines
plant-trim-%: $(foreach freq,$(PLANT_FREQUENCIES),plant-points-%-$(freq))
	@tables="$(foreach freq,$(PLANT_FREQUENCIES),build/plant_trim/$*_$(freq)/spec/plant_trim/$*/trim.txt)"; \
	{ head -n 2 $${tables%% *}; for table in $$tables; do tail -n +3 $$table; done; } > tests/cases/plant_trim_$*.txt

plant-points-%:
	@mkdir -p build/plant_trim
	@corner=$(firstword $(subst -, ,$*)); freq=$(lastword $(subst -, ,$*)); out=build/plant_trim/$${corner}_$$freq; \
	echo "trim points at $$corner, $$freq MHz"; \
	ZEBEL_PLANT_LINE=$(CURDIR)/tests/cases/plant_$$corner.txt ZEBEL_PLANT_FREQUENCIES=$$freq \
	    signoff sim offline/zebel_offline.toml plant_trim --corner $$corner --samples 0 --out $$out > $$out.log 2>&1; \
	run=$$out/spec/plant_trim/$$corner; \
	grep -q '^bench_cpu_s = ' $$run/command.log && test -s $$run/trim.txt || { tail -n 20 $$out.log; exit 1; }; \
	grep -e ' MHz, band ' -e '^last two' -e '^bench_cpu_s' $$run/command.log

model-test:
	python3 -m unittest discover -s tests/model -t tests/model
	@status=0; for test in tests/model/*_test.tcl; do tclsh $$test || status=1; done; exit $$status

unit-test: model-test
