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
LAYOUT  := build/layout/slicer_pair.gds

# Every block bench, run at all three corners by make corners
BLOCK_BENCHES := div2 mux2 latch mux2_final serializer tx_slice tap_decoder \
                 rx_term pad_esd vref_ladder vref_tapmux sr_latch dff \
                 demux_timing replica clock_rx deskew_stage deskew_jump channel clock_shift

# Block benches that the block budgets' configuration defines and judges; the
# others are defined in the lane configuration
BUDGET_BENCHES := vref_tapmux clock_rx vref_ladder channel clock_shift tap_decoder \
                  mux2_final tx_slice pad_esd deskew_jump replica
config_of = $(if $(filter $(1),$(BUDGET_BENCHES)),$(BLOCKS),$(CONFIG))

.PHONY: all build layout unit signoff test lane logic model params corners \
        crossed lane-crossed lane-crossed-ss-cold lane-crossed-ff-hot plots clean \
        $(SIGNOFFS)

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
# that the script writes last is the test of a whole run. Every target that
# simulates the pair depends on the GDS itself, so it is drawn once and never
# redrawn under a running bench; make layout draws it again on purpose.
$(LAYOUT): layout/slicer_pair.tcl
	@mkdir -p build
	$(TIME) $(MAGIC) layout/slicer_pair.tcl < /dev/null > build/layout.log 2>&1 || \
	    { tail -20 build/layout.log; exit 1; }
	@test -s $@ || \
	    { tail -20 build/layout.log; echo "layout: no GDS written"; exit 1; }

layout:
	@rm -f $(LAYOUT)
	@$(MAKE) --no-print-directory $(LAYOUT)

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

unit:
	$(TIME) $(PYTHON) -m pytest -q tests

# Every configuration is run, all three at once with the cores that this
# process may use shared among them, and any that fails fails. Each one's
# output is printed whole when it ends. The block budgets' configuration
# judges every block bench that CI runs.
JOBS    ?= $(shell nproc)
SIGNOFFS := signoff-slicer_pair signoff-blocks signoff-lane

signoff: $(LAYOUT)
	$(MAKE) --no-print-directory -k -j3 --output-sync=target $(SIGNOFFS)

$(SIGNOFFS): signoff-%: $(LAYOUT)
	$(TIME) $(SIGNOFF) run signoff/$*.toml -j $(JOBS)

test: build $(LAYOUT) unit
	$(MAKE) signoff

# -----------------------------------------------------------------------------
# Single benches while designing
# -----------------------------------------------------------------------------

lane: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

model: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) model --corner tt

logic: $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) logic

# The logic bench's parameter files, from the block runs of each corner
params: $(LAYOUT)
	$(SIGNOFF) sim scripts/params.toml params --corner tt,ss,ff --out build/params

# -----------------------------------------------------------------------------
# Sweeps too long for CI, recorded in doc/corners.md and doc/crossed_corners.md
# -----------------------------------------------------------------------------

# signoff sim exits non-zero where a bench misses a row of its configuration,
# as mux2_final, tx_slice and driver do, so make -k corners runs the whole sweep
corners: $(foreach bench,$(BLOCK_BENCHES) driver,$(addprefix corner-$(bench).,tt ss ff)) \
         corner-slicer.tt corner-slicer.ss corner-slicer.ff

# The slicer once without its mismatch samples; this rule's shorter stem wins
corner-slicer.%: $(LAYOUT)
	$(TIME) $(SIGNOFF) sim $(CONFIG) slicer --corner $* --samples 0 --out build/corners/slicer.$*

corner-%: $(LAYOUT)
	$(TIME) $(SIGNOFF) sim $(call config_of,$(word 1,$(subst ., ,$*))) \
	    $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --out build/corners/$*

crossed: $(LAYOUT)
	$(TIME) $(SIGNOFF) run $(CROSSED) -j 3 --out build/crossed

# The whole lane on the logic's codes at the two crossings of supply and
# temperature, recorded in doc/crossed_corners.md
lane-crossed: $(LAYOUT)
	$(MAKE) -j2 lane-crossed-ss-cold lane-crossed-ff-hot

lane-crossed-ss-cold: $(LAYOUT)
	$(TIME) $(SIGNOFF) sim $(CONFIG) lane --corner ss --at temp=-40 --at vdd=1.71 \
	    --out build/lane-crossed/ss-cold

lane-crossed-ff-hot: $(LAYOUT)
	$(TIME) $(SIGNOFF) sim $(CONFIG) lane --corner ff --at temp=125 --at vdd=1.71 \
	    --out build/lane-crossed/ff-hot

# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------

plots: $(LAYOUT)
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) layout/plot_layout.py $(LAYOUT) doc/img/slicer_pair_layout.png

clean:
	rm -rf build spec
