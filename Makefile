# =============================================================================
# Makefile                          build the modulator netlists from source
# =============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'

CELLS    := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)

# ----------------------------------------------------------------- targets
.PHONY: all netlists test typ clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on a missing symbol and only comments it out, so check the netlist
build/%.spice: cells/%.sch | build $(HOME)/.xschem
	$(XSCHEM) -o build $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; exit 1; }

build $(HOME)/.xschem:
	mkdir -p $@

test:
	python3 -m pytest -q tests

typ: netlists
	signoff sim signoff/sdm.toml tone_typ --corner typ_1p20V_27C

clean:
	rm -rf build
