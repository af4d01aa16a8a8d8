# =============================================================================
# Makefile                          build the modulator netlists from source
# =============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)

# ----------------------------------------------------------------- targets
.PHONY: all netlists layout merged picture plots test typ speed offset-before clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol and only comments it out, so check the netlist
build/%.spice: cells/%.sch | build $(HOME)/.xschem
	$(XSCHEM) -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

build $(HOME)/.xschem:
	mkdir -p $@

layout: build/int1.gds

# The script reads the device sizes from the leaf netlists.
build/int1.gds: layout/int1.py spice/int1.spice $(NETLISTS) | build
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=$@ -r $<

merged: build/int1_merged.spice

# Magic writes every finger as its own device, so signoff simulates a copy
# with the parallel fingers merged. The extraction is made through
# signoff/int1.toml because the extracted key in signoff/sdm.toml makes
# signoff extract write the merged copy back instead of Magic's netlist.
build/int1_merged.spice: build/int1.gds sdm/merge_fingers.py
	signoff extract signoff/int1.toml int1
	python3 -m sdm.merge_fingers build/extracted/int1.spice $@

# The layout picture in doc/ is committed; this target makes it again.
picture: build/int1.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$< -rd out=doc/int1_layout.png -r layout/picture.py

# The plots read the runs of signoff/sdm.toml; PLOT_OPTIONS="--sim" reads signoff sim runs instead
plots:
	python3 plots/plots.py $(PLOT_OPTIONS)

test:
	python3 -m pytest -q tests

# 1050 whole-circuit cycles on int1's merged extraction, at 0.52 of the CPU a
# cycle of commit 0c6385f (make speed): 0.55 to 0.77 s here, 1.8 s on the
# machine where 0c6385f's cut took 3.5 s a cycle
typ: netlists merged
	@echo "tone_typ: 1050 whole-circuit cycles, about 10 to 14 minutes of CPU here, 32 on a slow machine"
	signoff sim signoff/sdm.toml tone_typ --corner typ_1p20V_27C

# CPU per whole-circuit cycle against the first transistor landing, and of
# int1's merged extraction against its schematic, each run alone
SPEED_BASE := 0c6385f
speed: netlists merged
	cd benches && python3 speed.py $(SPEED_BASE) 80

# 256-cycle offset at code 0 besides the in-situ offsets, 5 samples at each corner
offset-before: netlists merged
	@echo "trim with TRIM_BEFORE=1: 20 samples of about 600 whole-circuit cycles each"
	for corner in typ_1p20V_27C slow_1p08V_85C slow_1p08V_m40C fast_1p32V_m40C; do \
	  TRIM_BEFORE=1 signoff sim signoff/sdm.toml trim --corner $$corner || exit 1; \
	done

# Outside CI, with its results written to doc/crossings.md
.PHONY: crossings
crossings: netlists
	python3 benches/crossings.py

clean:
	rm -rf build
