# ==============================================================================
# layout.mk  drawn leaf cells from the Magic scripts
# ==============================================================================

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_TCL := $(sort $(wildcard layout/*.tcl))
LAYOUT_GDS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(LAYOUT_TCL))

.PHONY: layout
all: layout
layout: $(LAYOUT_GDS)

# each script draws its cell in the current folder and writes CELL.gds
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) \
	    </dev/null >$*.log 2>&1
	@test -s $@ || { echo "layout: $< wrote no $@ (see $(@D)/$*.log)" >&2; exit 1; }
