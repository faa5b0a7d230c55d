# dac8 build and tests

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all tools test tcltest handtest pytest hand signoff clean

GDS := build/gds/holdcap.gds build/gds/decap.gds build/gds/unitcell_msb.gds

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

# tests, then the whole sign-off on what was just built
test: all tcltest handtest pytest hand signoff

tcltest:
	tests/run_tcltest.sh

handtest:
	tclsh tests/hand.test

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

hand:
	tclsh hand/hand.tcl

signoff: all
	@status=0; signoff run signoff/dac8.toml || status=$$?; \
	echo "signoff: open items in signoff/pending"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build spec
