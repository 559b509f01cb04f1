PLANT_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89
PLANT_OUT     := build/plant/signoff
PLANT_RUN     := $(PLANT_OUT)/spec/model

.PHONY: model plant-tables model-test

# the model bench at one corner, outside CI: block measurements, then the phase-domain model
model:
	signoff sim offline/zebel_offline.toml model --corner $(CORNER) --samples 0 --out build/model_$(CORNER)

# line tables of the model bench's scan, one corner at a time; each signoff run empties its folder
plant-tables:
	@mkdir -p build/plant
	@for corner in $(PLANT_CORNERS); do \
	    echo "line scan at $$corner"; \
	    ZEBEL_MODEL_STAGE=scan signoff sim offline/zebel_offline.toml model --corner $$corner --out $(PLANT_OUT) > build/plant/$$corner.log 2>&1; \
	    test -s $(PLANT_RUN)/$$corner/line.txt || { tail -n 20 build/plant/$$corner.log; exit 1; }; \
	    cp $(PLANT_RUN)/$$corner/line.txt tests/cases/plant_$$corner.txt; \
	done

model-test:
	python3 -m unittest discover -s tests/model -t tests/model
	@status=0; for test in tests/model/*_test.tcl; do tclsh $$test || status=1; done; exit $$status

unit-test: model-test
