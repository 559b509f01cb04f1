.PHONY: line-sweep

# the line bench with every fine code in every band, outside CI; about three times the bench's CPU
line-sweep:
	mkdir -p build && set -o pipefail && ZEBEL_LINE_CODES=all signoff sim signoff/zebel.toml line --corner $(CORNER) \
	    --samples 0 --out build/line_sweep_$(CORNER) 2>&1 | tee build/line_sweep_$(CORNER).log
