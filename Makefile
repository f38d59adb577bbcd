# ReadoutSizer: netlists, layouts and sign-off of the readout channel

PDK_ROOT ?= /opt/pdk
TCLSH    ?= tclsh
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF  ?= signoff
JOBS     ?= $(shell nproc)

CELLS    := csa_amp
NETLISTS := $(CELLS:%=cells/%.spice) benches/csa_open_loop.sp
LAYOUTS  := $(CELLS:%=build/gds/%.gds)

.PHONY: all tables tables-tt bench-tables netlists layout signoff test check pending clean

all: tables netlists layout signoff

# gm/ID tables: every corner of the specification, or tt alone for the tests
tables:
	$(TCLSH) bin/readoutsizer tables --jobs $(JOBS)

tables-tt:
	$(TCLSH) bin/readoutsizer tables --corners tt --jobs $(JOBS)

# A benchmark of the full set, apart from the tables in use
bench-tables:
	rm -rf build/bench-tables
	$(TCLSH) bin/readoutsizer tables --out build/bench-tables --jobs $(JOBS)

# Generated netlists and benches are committed, so a stale one shows in git diff
netlists: $(NETLISTS)

cells/%.spice: templates/%.spice sizes/%.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer netlist $*

benches/csa_open_loop.sp: templates/csa_open_loop.sp sizes/csa_amp.tcl sizer/sizes.tcl sizer/template.tcl bin/readoutsizer
	$(TCLSH) bin/readoutsizer fill templates/csa_open_loop.sp sizes/csa_amp.tcl $@

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl sizes/%.tcl sizer/sizes.tcl $(wildcard layout/draw.tcl)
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
	$(MAKE) --no-print-directory netlists layout || status=1; \
	if ! git diff --quiet -- $(NETLISTS); then \
	    echo "check: the committed netlists are stale, commit the regenerated ones:"; \
	    git diff --stat -- $(NETLISTS); status=1; \
	fi; \
	built=$$(date +%s); \
	$(MAKE) --no-print-directory tables-tt || status=1; \
	tabled=$$(date +%s); \
	$(SIGNOFF) run signoff/channel.toml || status=1; \
	signed=$$(date +%s); \
	$(MAKE) --no-print-directory pending; \
	mkdir -p build; \
	$(TCLSH) tests/run.tcl >build/tests.out 2>&1 || status=1; \
	tested=$$(date +%s); \
	echo "check: build $$((built - start)) s, tables $$((tabled - built)) s, signoff $$((signed - tabled)) s, tests $$((tested - signed)) s"; \
	cat build/tests.out; \
	exit $$status

clean:
	rm -rf build
