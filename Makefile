# dac8 build and tests

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all tools test tcltest handtest pytest crosstest itertest dummytest hand order dummies crosscheck iterations signoff clean

GDS := build/gds/holdcap.gds build/gds/decap.gds build/gds/unitcell_msb.gds \
  build/gds/unitcell_msb_dummy.gds build/gds/tile_msb.gds build/gds/tile_msb_dummy.gds \
  build/gds/msb.gds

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

# tests, then the whole sign-off on what was just built, then the checks
# that read the sign-off's own runs
#
# Each of the last three steps runs even when one before it fails, so that
# the sign-off's verdict and open items are always printed and every check
# reads the runs of this sign-off.
test: all tcltest handtest pytest crosstest itertest dummytest hand order dummies
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory iterations || status=1; \
	$(MAKE) --no-print-directory crosscheck || status=1; \
	exit $$status

tcltest:
	tests/run_tcltest.sh

handtest:
	tclsh tests/hand.test

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

crosstest:
	tclsh tests/crosscheck.test

itertest:
	tclsh tests/iter_check.test

dummytest: all
	tclsh tests/dummy_check.test

hand:
	tclsh hand/hand.tcl

# switching order of the built MSB array against the hand analysis's bound
order: all
	python3 scripts/order_check.py build/gds/msb.gds --cell msb --rows 4 --cols 4 \
	  --hand hand/report.txt

# devices of the dummy leaf against its schematic, because the sign-off's LVS
# drops a device whose terminals are all on one net
dummies: all
	tclsh scripts/dummy_check.tcl unitcell_msb_dummy

# Newton iterations of every matched run of the last sign-off
SPEC := build/signoff/dac8/spec
iterations:
	tclsh scripts/iter_check.tcl -pending signoff/pending -runs $(SPEC)/matched

# calcycle against matched at tt with no mismatch, and droop against the hand
# figures, on the calcycle and droop runs of the last sign-off
#
# The sign-off runs matched only with mismatch, so the run at tt without
# it is made here.
CROSS := build/crosscheck
crosscheck: all
	@rm -rf $(CROSS)
	@status=0; \
	if signoff sim signoff/dac8.toml matched --schematic --corner tt --samples 0 \
	    --out $(CROSS) -j 1; then \
	  tclsh scripts/crosscheck.tcl calcycle $(SPEC)/calcycle/tt/run.log \
	    $(CROSS)/spec/matched/tt/run.log || status=1; \
	else \
	  echo "FAIL  crosscheck calcycle: the matched run at tt failed, see $(CROSS)"; status=1; \
	fi; \
	tclsh scripts/crosscheck.tcl droop $(SPEC)/droop/ff_temp_125/run.log \
	  hand/report.txt || status=1; \
	exit $$status

signoff: all
	@status=0; signoff run signoff/dac8.toml || status=$$?; \
	echo "signoff: open items in signoff/pending"; \
	grep -v '^#' signoff/pending | grep -v '^$$'; \
	exit $$status

clean:
	rm -rf build spec
