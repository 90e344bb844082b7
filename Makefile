# -----------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of mamori-link
# -----------------------------------------------------------------------------

CONFIG  := signoff/lane.toml
PYTHON  := python3
SIGNOFF := signoff

# Block benches at tt, and the decks of the design-review findings
BLOCK_BENCHES := div2 mux2 latch mux2_final serializer tx_slice tap_decoder \
                 rx_term pad_esd vref_ladder vref_tapmux sr_latch dff \
                 clock_rx deskew_stage channel clock_shift
SLOW_BENCHES  := demux_timing

.PHONY: all build unit blocks signoff test lane plots clean

all: test

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------

# Generated netlists are committed; rebuilding them must give the same files
build:
	@for generator in scripts/gen_*.py; do \
	    [ -e "$$generator" ] || continue; \
	    echo "build: $$generator"; \
	    $(PYTHON) "$$generator" || exit 1; \
	done
	@git diff --exit-code --stat -- spice || \
	    { echo "build: generated netlists differ from the committed ones"; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

blocks: $(addprefix bench-,$(BLOCK_BENCHES)) $(addprefix slow-,$(SLOW_BENCHES))

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner tt

slow-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner ss

signoff:
	$(SIGNOFF) run $(CONFIG)

# Block benches run four at a time, one ngspice thread each
test: build unit
	$(MAKE) -j4 blocks
	$(MAKE) signoff

# -----------------------------------------------------------------------------
# Lane at typical
# -----------------------------------------------------------------------------

lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

plots:
	$(PYTHON) scripts/plot_channel.py

clean:
	rm -rf build spec
