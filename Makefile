# dac8 build and tests

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all tools test tcltest handtest pytest crosstest hand order crosscheck signoff clean

GDS := build/gds/holdcap.gds build/gds/decap.gds build/gds/unitcell_msb.gds \
  build/gds/tile_msb.gds build/gds/tile_msb_dummy.gds build/gds/msb.gds

all: tools $(GDS)

tools:
	@for tool in magic ngspice tclsh python3 signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -f $(MAGICRC) || { echo "missing magicrc: $(MAGICRC)"; exit 1; }

$(GDS) &: design/dac8.tcl design/params.tcl $(wildcard tcl/suwik/*.tcl) $(wildcard leaf/*.mag) $(wildcard leaf/*.spice)
	@mkdir -p build/gds build/mag build/spice build/lef
	@rm -f $(GDS)
	@rm -rf build/mag build/spice
	$(MAGIC) design/dac8.tcl </dev/null
	@for file in $(GDS); do test -s $$file || { echo "missing $$file"; exit 1; }; done

# tests, then the whole sign-off on what was just built
test: all tcltest handtest pytest crosstest hand order crosscheck signoff

tcltest:
	tests/run_tcltest.sh

handtest:
	tclsh tests/hand.test

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

crosstest:
	tclsh tests/crosscheck.test

hand:
	tclsh hand/hand.tcl

# switching order of the built MSB array against the hand analysis's bound
order: all
	python3 scripts/order_check.py build/gds/msb.gds --cell msb --rows 4 --cols 4 \
	  --hand hand/report.txt

# calcycle against matched at tt with no mismatch, and droop against the hand
# figures; the droop run goes beside the other two, one ngspice run each
CROSS := build/crosscheck
crosscheck: all
	@rm -rf $(CROSS) && mkdir -p $(CROSS)
	@status=0; \
	signoff sim signoff/dac8.toml droop --schematic --corner ff --at temp=125 \
	  --out $(CROSS)/droop >$(CROSS)/droop.txt 2>&1 & droop=$$!; \
	signoff sim signoff/dac8.toml calcycle matched --schematic --corner tt --samples 0 \
	  --out $(CROSS)/tt -j 1 >$(CROSS)/tt.txt 2>&1 || status=1; \
	wait $$droop || status=1; \
	cat $(CROSS)/tt.txt $(CROSS)/droop.txt; \
	tclsh scripts/crosscheck.tcl calcycle $(CROSS)/tt/spec/calcycle/tt/run.log \
	  $(CROSS)/tt/spec/matched/tt/run.log || status=1; \
	tclsh scripts/crosscheck.tcl droop $(CROSS)/droop/spec/droop/ff_temp_125.0/run.log \
	  hand/report.txt || status=1; \
	exit $$status

signoff: all
	@status=0; signoff run signoff/dac8.toml || status=$$?; \
	echo "signoff: open items in signoff/pending"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build spec
