# -----------------------------------------------------------------------------
# Makefile    Build, test and sign-off targets of mamori-link
# -----------------------------------------------------------------------------

CONFIG  := signoff/lane.toml
PAIR    := signoff/slicer_pair.toml
BLOCKS  := signoff/blocks.toml
CROSSED := corners/crossed.toml
PYTHON  := python3
SIGNOFF := signoff
PDK_ROOT ?= /opt/pdk
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TIME     = /usr/bin/time -f "%e s wall, %U s user, %S s system: $@"

# Block benches kept in CI, each guarding something that no row of the
# specification guards; the corner of each follows the dot
CI_BENCHES    := vref_tapmux.ss clock_rx.ss vref_ladder.ss \
                 channel.tt clock_shift.ss tap_decoder.tt mux2_final.ff \
                 tx_slice.ss pad_esd.ss deskew_jump.ss

# Every block bench, run at all three corners by make corners
BLOCK_BENCHES := div2 mux2 latch mux2_final serializer tx_slice tap_decoder \
                 rx_term pad_esd vref_ladder vref_tapmux sr_latch dff \
                 demux_timing clock_rx deskew_stage deskew_jump channel clock_shift

.PHONY: all build layout unit blocks signoff test lane logic model params corners \
        crossed lane-crossed plots clean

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

# The drawn slicer pair; Magic carries on past a script error, so the GDS
# that the script writes last is the test of a whole run
layout:
	@rm -rf build/layout
	@mkdir -p build
	$(TIME) $(MAGIC) layout/slicer_pair.tcl < /dev/null > build/layout.log 2>&1 || \
	    { tail -20 build/layout.log; exit 1; }
	@test -s build/layout/slicer_pair.gds || \
	    { tail -20 build/layout.log; echo "layout: no GDS written"; exit 1; }

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

unit:
	$(TIME) $(PYTHON) -m pytest -q tests

blocks: $(addprefix ci-,$(CI_BENCHES))

ci-%:
	$(TIME) $(SIGNOFF) sim $(CONFIG) $(word 1,$(subst ., ,$*)) \
	    --corner $(word 2,$(subst ., ,$*)) --out build/blocks/$*

# Every configuration is run, the pair's first, and any that fails fails
signoff:
	@status=0; \
	for config in $(PAIR) $(BLOCKS) $(CONFIG); do \
	    $(TIME) $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# Block benches run four at a time, one ngspice thread each
test: build layout unit
	$(MAKE) -j4 blocks
	$(MAKE) signoff

# -----------------------------------------------------------------------------
# Single benches while designing
# -----------------------------------------------------------------------------

lane: layout
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

model: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

logic:
	$(SIGNOFF) sim $(CONFIG) logic

# The logic bench's parameter files, from the block runs of each corner
params: layout
	$(SIGNOFF) sim scripts/params.toml params --corner tt,ss,ff --out build/params

# -----------------------------------------------------------------------------
# Sweeps too long for CI, recorded in doc/corners.md and doc/crossed_corners.md
# -----------------------------------------------------------------------------

corners: $(foreach bench,$(BLOCK_BENCHES) driver,$(addprefix corner-$(bench).,tt ss ff)) \
         corner-slicer.tt corner-slicer.ss corner-slicer.ff

# The slicer once without its mismatch samples; this rule's shorter stem wins
corner-slicer.%: layout
	$(TIME) $(SIGNOFF) sim $(CONFIG) slicer --corner $* --samples 0 --out build/corners/slicer.$*

corner-%: layout
	$(TIME) $(SIGNOFF) sim $(CONFIG) $(word 1,$(subst ., ,$*)) \
	    --corner $(word 2,$(subst ., ,$*)) --out build/corners/$*

crossed: layout
	$(TIME) $(SIGNOFF) run $(CROSSED) -j 3 --out build/crossed

# The whole lane on the logic's codes at the two crossings of supply and
# temperature, recorded in doc/crossed_corners.md
lane-crossed:
	$(MAKE) -j2 lane-crossed-ss-cold lane-crossed-ff-hot

lane-crossed-ss-cold: layout
	$(TIME) $(SIGNOFF) sim $(CONFIG) lane --corner ss --at temp=-40 --at vdd=1.71 \
	    --out build/lane-crossed/ss-cold

lane-crossed-ff-hot: layout
	$(TIME) $(SIGNOFF) sim $(CONFIG) lane --corner ff --at temp=125 --at vdd=1.71 \
	    --out build/lane-crossed/ff-hot

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

plots: layout
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) layout/plot_layout.py build/layout/slicer_pair.gds doc/img/slicer_pair_layout.png

clean:
	rm -rf build spec
