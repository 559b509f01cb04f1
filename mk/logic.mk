LOGIC_DIR     := build/logic
LOGIC_PKG     := rtl/zebel_pkg.sv
LOGIC_SV      := $(LOGIC_PKG) $(filter-out $(LOGIC_PKG),$(sort $(wildcard rtl/*.sv)))
LOGIC_WRAPPER := rtl/zebel_cosim.v
LOGIC_LIB     := $(LOGIC_DIR)/zebel_cosim.so

.PHONY: logic-build logic-test

logic-build: $(LOGIC_LIB)

# vlnggen names the library after the first .v file and writes into the
# working directory, so it runs in build/logic on absolute source paths.
# It exits 0 on a failed build, hence the test for the library.
$(LOGIC_LIB): $(LOGIC_SV) $(LOGIC_WRAPPER)
	mkdir -p $(LOGIC_DIR)
	rm -rf $(LOGIC_DIR)/zebel_cosim_obj_dir $@
	cd $(LOGIC_DIR) && ngspice vlnggen -- --top-module zebel_cosim $(abspath $^) > vlnggen.log 2>&1
	@test -f $@ || { tail -n 30 $(LOGIC_DIR)/vlnggen.log; echo "vlnggen did not build $@"; exit 1; }

logic-test: $(LOGIC_LIB)
	python3 tests/logic/run.py
