# dac8 build and tests

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all tools test tcltest pytest hand signoff clean

GDS := build/gds/holdcap.gds build/gds/unitcell_msb.gds

all: tools $(GDS)

tools:
	@for tool in magic ngspice tclsh python3 signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "missing magicrc: $(MAGICRC)"; exit 1; }

$(GDS) &: design/dac8.tcl design/params.tcl $(wildcard tcl/suwik/*.tcl) $(wildcard leaf/*.mag) $(wildcard leaf/*.spice)
	@mkdir -p build/gds build/mag build/spice build/lef
	@rm -f $(GDS)
	$(MAGIC) design/dac8.tcl </dev/null
	@for file in $(GDS); do test -s $$file || { echo "missing $$file"; exit 1; }; done

clean:
	rm -rf build spec
