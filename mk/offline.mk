CROSSINGS_CONFIG  := offline/zebel_offline.toml
CROSSINGS_CORNERS := ss_n40C_1v71 ff_125C_1v71 tt_025C_1v80_passives_low tt_025C_1v80_passives_high
CROSSINGS_BENCHES := line cell split dcc dcc_sense monitor bias dac bbpd sampler tap_mux pi pi_taps
CROSSINGS_DIR     := build/crossings

.PHONY: crossings duty enable-cycle

# each bench runs its corners in turn, because a bench's runs share one folder; a failed run is
# recorded and the others go on
crossings: $(CROSSINGS_BENCHES:%=$(CROSSINGS_DIR)/%.log)
	@grep -h -E "^row |^[a-z_]+ [a-z0-9_]+: |rror|exited non-zero" $^ | sort | uniq

$(CROSSINGS_DIR)/%.log: FORCE
	@mkdir -p $(CROSSINGS_DIR)
	@rm -f $@
	@for corner in $(CROSSINGS_CORNERS); do \
	    signoff sim $(CROSSINGS_CONFIG) $* --corner $$corner >> $@ 2>&1 || echo "signoff sim of $* exited non-zero at $$corner (a missed row or a failed run)" >> $@; \
	done

FORCE:

# the duty bench at one corner, its three input duty cycles in turn
duty:
	signoff sim $(CROSSINGS_CONFIG) duty --corner $(CORNER) --out build/duty_$(CORNER)

# the loop bench with the enable cycle, at the typical corner
enable-cycle: logic-build
	ZEBEL_ENABLE_CYCLE=1 signoff sim $(CROSSINGS_CONFIG) loop --corner tt_025C_1v80 --out build/enable_cycle
