# -----------------------------------------------------------------------------
# makefile_layout_missing.mk    One simulating rule without the drawn pair
# -----------------------------------------------------------------------------

SIGNOFF := signoff
LAYOUT  := build/layout/slicer_pair.gds
MAGIC   := magic -dnull -noconsole -rcfile sky130A.magicrc

.PHONY: drawn undrawn

$(LAYOUT): layout/slicer_pair.tcl
	$(MAGIC) layout/slicer_pair.tcl < /dev/null > build/layout.log 2>&1

drawn: $(LAYOUT)
	$(SIGNOFF) sim signoff/lane.toml lane --corner tt

undrawn:
	$(SIGNOFF) sim signoff/lane.toml model --corner tt
