# ReadoutSizer: netlists, layouts and sign-off of the readout channel

PDK_ROOT ?= /opt/pdk
TCLSH    ?= tclsh
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)

# Table lengths: the tool's defaults
TABLE_LENGTHS := 0.35,0.5,0.75,1,1.5,2,4

CELLS    := csa_amp csa_feedback shaper
SIZES    := sizes/csa_amp.tcl sizes/csa_feedback.tcl sizes/shaper_ota.tcl sizes/shaper.tcl
# benches of the amplifier alone, and of the amplifier with its feedback network
AMP_BENCHES      := benches/csa_open_loop.sp benches/csa_noise.sp
FEEDBACK_BENCHES := benches/csa_gain.sp benches/csa_startup.sp benches/csa_feedback_noise.sp benches/csa_feedback_cap.sp
# benches of the CSA with the shaper, or with its load
CHAIN_BENCHES    := benches/chain.sp benches/chain_pulse.sp benches/chain_startup.sp benches/loopgain.sp
BENCHES  := $(AMP_BENCHES) $(FEEDBACK_BENCHES) $(CHAIN_BENCHES)
NETLISTS := templates/shaper.spice $(CELLS:%=cells/%.spice) $(BENCHES)
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all tables tables-tt bench-tables sizes netlists layout signoff test check pending clean

all: tables sizes netlists layout signoff

# gm/ID tables: every corner of the specification, or tt alone for the tests
tables:
	$(TCLSH) bin/readoutsizer tables --lengths $(TABLE_LENGTHS) --jobs $(JOBS)

tables-tt:
	$(TCLSH) bin/readoutsizer tables --corners tt --lengths $(TABLE_LENGTHS) --jobs $(JOBS)

# A benchmark of the full set, apart from the tables in use
bench-tables:
	rm -rf build/bench-tables
	$(TCLSH) bin/readoutsizer tables --out build/bench-tables --jobs $(JOBS)

# Sizes, netlists and benches are generated and committed, so a stale one shows in git diff
sizes: $(SIZES)

sizes/csa_amp.tcl: specs/csa.tcl $(wildcard sizer/*.tcl) bin/readoutsizer
	$(TCLSH) bin/readoutsizer size specs/csa.tcl

sizes/csa_feedback.tcl: specs/csa_feedback.tcl $(wildcard sizer/*.tcl) bin/readoutsizer
	$(TCLSH) bin/readoutsizer size specs/csa_feedback.tcl

sizes/shaper_ota.tcl: specs/shaper_ota.tcl $(wildcard sizer/*.tcl) bin/readoutsizer
	$(TCLSH) bin/readoutsizer size specs/shaper_ota.tcl

sizes/shaper.tcl: specs/shaper.tcl $(wildcard sizer/*.tcl) bin/readoutsizer
	$(TCLSH) bin/readoutsizer size specs/shaper.tcl

# The shaper's template follows the resistor and capacitor counts of its sizes file
templates/shaper.spice: templates/shaper_template.tcl templates/fragments/shaper_ota.sp sizes/shaper.tcl sizer/sizes.tcl
	$(TCLSH) templates/shaper_template.tcl

netlists: $(NETLISTS)

cells/%.spice: templates/%.spice sizes/%.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer netlist $*

cells/shaper.spice: templates/shaper.spice sizes/shaper.tcl sizes/shaper_ota.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer fill templates/shaper.spice sizes/shaper.tcl sizes/shaper_ota.tcl $@

benches/%.sp: templates/%.sp $(wildcard templates/fragments/*.sp) sizes/csa_amp.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer fill templates/$*.sp sizes/csa_amp.tcl $@

$(FEEDBACK_BENCHES): benches/%.sp: templates/%.sp $(wildcard templates/fragments/*.sp) sizes/csa_amp.tcl sizes/csa_feedback.tcl \
                    sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer fill templates/$*.sp sizes/csa_amp.tcl sizes/csa_feedback.tcl $@

$(CHAIN_BENCHES): benches/%.sp: templates/%.sp $(wildcard templates/fragments/*.sp) sizes/csa_amp.tcl sizes/csa_feedback.tcl \
                 sizes/shaper.tcl sizes/shaper_ota.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer fill templates/$*.sp sizes/csa_amp.tcl sizes/csa_feedback.tcl sizes/shaper.tcl \
	  sizes/shaper_ota.tcl $@

layout: $(LAYOUTS)

build/gds/shaper.gds: sizes/shaper_ota.tcl

build/gds/%.gds: layout/%.tcl sizes/%.tcl templates/%.spice sizer/sizes.tcl $(wildcard layout/draw.tcl)
	@mkdir -p build/gds build/layout
	SIZES=sizes/$*.tcl GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.out 2>&1 \
	  || { tail -n 20 build/layout/$*.out; exit 1; }

signoff: netlists layout
	$(SIGNOFF) run signoff/channel.toml

test:
	$(TCLSH) tests/run.tcl

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*\(#\|$$\)' signoff/pending

# Everything CI runs. Sign-off and the tests both run even when one fails,
# and the test summary stays the last line.
check:
	@status=0; start=$$(date +%s); \
	$(MAKE) --no-print-directory tables-tt || status=1; \
	tabled=$$(date +%s); \
	$(MAKE) --no-print-directory sizes netlists layout || status=1; \
	if ! git diff --quiet -- $(SIZES) $(NETLISTS); then \
	    echo "check: the committed sizes or netlists are stale, commit the regenerated ones:"; \
	    git diff --stat -- $(SIZES) $(NETLISTS); status=1; \
	fi; \
	built=$$(date +%s); \
	$(SIGNOFF) run signoff/channel.toml || status=1; \
	signed=$$(date +%s); \
	$(MAKE) --no-print-directory pending; \
	mkdir -p build; \
	$(TCLSH) tests/run.tcl >build/tests.out 2>&1 || status=1; \
	tested=$$(date +%s); \
	echo "check: tables $$((tabled - start)) s, build $$((built - tabled)) s, signoff $$((signed - built)) s, tests $$((tested - signed)) s"; \
	cat build/tests.out; \
	exit $$status

clean:
	rm -rf build
