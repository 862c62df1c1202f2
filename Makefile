# madder-downmix: build, simulate and check.
#   make layout  draw madder and madder_iq in Magic (build/layout/), print Magic's DRC counts
#   make sim     the layout and the model, then the mix bench at the typical corner on the extraction
#   make test    the tcltest suite of the Tcl measurement code
#   make model   compile the behavioural model (build/model/madder.osdi)
#   make check   the layout, the model, the tests, then `signoff run` on each configuration in signoff/
#   make table   the README's and the datasheet's tables of results, from the last `signoff run` of
#                signoff/madder.toml and of signoff/madder_iq.toml
#   make card    fit the model to the extracted mixer at tt and write model/madder_tt.spice
#   make sweeps  long sweeps on the model at tt (build/model/*.csv)
#   make ifresp  the transistors' gain against IF at tt (build/ifresp)
#   make plots   the datasheet's plots (doc/plots/*.png)
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= mix
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
VALUES := build/signoff/madder/spec/values.csv

.PHONY: all layout model sim bench test check table tools card sweeps ifresp plots corners corners-table

all: tools layout model test

tools:
	@for t in ngspice tclsh magic signoff openvaf; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@echo 'package require csv; package require tcltest' | tclsh >/dev/null || { echo "missing tcllib or tcltest" >&2; exit 1; }
	@[ -f "$(MAGICRC)" ] || { echo "missing the kit's magicrc: $(MAGICRC)" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "missing the klayout module in $(PYTHON_EXE)" >&2; exit 1; }

# madder_iq is drawn in a folder of its own, because each Magic run names its generated
# device cells from the same counter and saves them beside its top cell.
layout: tools
	rm -rf build/layout && mkdir -p build/layout/iq
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/madder.tcl > magic.log 2>&1 < /dev/null; \
	  rc=$$?; grep -E '^(madder|DRC)' magic.log; [ $$rc -eq 0 ]
	$(PYTHON_EXE) layout/extblock.py build/layout/madder.gds
	@grep -q '^DRC count: 0$$' build/layout/magic.log || { echo "Magic DRC is not clean (build/layout/magic.log)" >&2; exit 1; }
	cd build/layout/iq && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/madder_iq.tcl > magic.log 2>&1 < /dev/null; \
	  rc=$$?; grep -E '^(madder_iq|DRC)' magic.log; [ $$rc -eq 0 ]
	$(PYTHON_EXE) layout/extblock.py build/layout/madder_iq.gds
	@grep -q '^DRC count: 0$$' build/layout/iq/magic.log || { echo "Magic DRC is not clean (build/layout/iq/magic.log)" >&2; exit 1; }

model: build/model/madder.osdi

# the default target CPU: no host-specific code
build/model/madder.osdi: model/madder.va
	@command -v openvaf >/dev/null || { echo "missing tool: openvaf" >&2; exit 1; }
	mkdir -p build/model
	openvaf model/madder.va -o $@

sim: layout model
	signoff sim signoff/madder.toml mix --corner tt

bench: layout model
	signoff sim signoff/madder.toml $(BENCH) --corner $(CORNER)

test: tools
	tclsh tests/all.tcl

# The configurations run side by side, madder_layout on one core and the others on a
# quarter more than all of the cores each.  Half the cores each left cores idle: signoff
# splits a configuration's jobs among its faults (two faults of -j 2 for madder, of which
# one ends in 20 s), so madder's fault tail ran the model bench's five corners two at a
# time.  With the machine shared, whichever configuration is still running takes the
# cores that the other has left.
CORES := $(shell nproc)
JOBS := $(shell echo $$(( $(CORES) + $(CORES) / 4 )))

check: layout model test
	@mkdir -p build; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); rm -f build/signoff-$$n.rc; \
	  { signoff run $$c -j $$([ $$n = madder_layout ] && echo 1 || echo $(JOBS)) \
	      > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; } & \
	done; wait; rc=0; for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/signoff-$$n.log; \
	  [ "$$(cat build/signoff-$$n.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$c failed" >&2; rc=1; }; \
	done; exit $$rc
	@echo "== open items: signoff/pending (unmet rows, and parts not built yet)"
	@[ -f signoff/pending ] || { echo "missing signoff/pending" >&2; exit 1; }
	@grep -v '^#' signoff/pending || echo "(none)"

# The table is signoff's own spec/table.md, placed under a line that names the run,
# in the README and the datasheet.  insert: the lines between <!-- NAME: ... --> and
# <!-- end NAME --> of a file become the given file's.
insert = awk -v name=$(1) -v src=$(2) 'BEGIN {skip = 0} \
	  $$0 ~ "^<!-- " name ":" {print; while ((getline l < src) > 0) print l; skip = 1; next} \
	  $$0 ~ "^<!-- end " name " -->" {skip = 0} !skip {print}' $(3) > build/insert.tmp && \
	  grep -q "^<!-- end $(1) -->" build/insert.tmp && mv build/insert.tmp $(3)

table:
	@t=build/signoff/madder/spec/table.md; [ -f $$t ] || { echo "no $$t: run signoff run signoff/madder.toml first" >&2; exit 1; }; \
	{ echo "Generated by \`make table\` from signoff's spec/table.md of \`signoff run signoff/madder.toml\`, run on $$(date -u -r $$t +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design layout benches meas model signoff || echo ' with uncommitted changes')."; \
	  echo; cat $$t; } > build/results.md
	$(call insert,results,build/results.md,README.md)
	$(call insert,results,build/results.md,doc/datasheet.md)
	@t=build/signoff/madder_iq/spec/table.md; [ -f $$t ] || { echo "no $$t: run signoff run signoff/madder_iq.toml first" >&2; exit 1; }; \
	{ echo "Generated by \`make table\` from signoff's spec/table.md of \`signoff run signoff/madder_iq.toml\`, on the extraction, run on $$(date -u -r $$t +%Y-%m-%d) at commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design layout benches meas signoff || echo ' with uncommitted changes')."; \
	  echo; cat $$t; } > build/results_iq.md
	{ echo "Generated by \`make table\` (meas/iq_corners.tcl) from the same run's iq and p1db benches, on the extraction."; \
	  echo; tclsh meas/iq_corners.tcl build/signoff/madder_iq/spec $(CORNERS); } > build/iq_corners.md
	$(call insert,results_iq,build/results_iq.md,README.md)
	$(call insert,results_iq,build/results_iq.md,doc/datasheet.md)
	$(call insert,iq_corners,build/iq_corners.md,doc/datasheet.md)

# The card is generated: the model bench's fit at tt on the extraction.
card: layout model
	rm -rf build/card
	signoff sim signoff/madder.toml model --corner tt -j 1 --out build/card
	@c=build/card/spec/model/tt/card.spice; [ -f $$c ] || { echo "no $$c" >&2; exit 1; }; \
	{ echo "* Generated by \`make card\` (model/bench.tcl): the fit to the extracted mixer at tt, commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- design layout model ':!model/madder_tt.spice' || echo ' with uncommitted changes')."; \
	  tail -n +2 $$c; } > model/madder_tt.spice

SWEEPS := build/model/pin.csv build/model/im3.csv build/model/ifresp.csv
sweeps: $(SWEEPS)

build/model/%.csv: model/madder_tt.spice model/sweep.tcl build/model/madder.osdi
	tclsh model/sweep.tcl $* model/madder_tt.spice build/model | tee build/model/$*.txt

# The transistors' IF response: a command bench of its own configuration, outside CI.
IFRESP := build/ifresp/spec/ifresp/tt/ifresp_trans.csv
ifresp: layout model
	rm -rf build/ifresp
	signoff sim model/ifresp.toml ifresp --corner tt -j 1 --out build/ifresp
	@[ -f $(IFRESP) ] || { echo "no $(IFRESP)" >&2; exit 1; }

# The plots read the last `signoff run signoff/madder.toml` (build/signoff/madder).
build/model/pin_trans.csv: build/signoff/madder/spec/p1db/tt/post.log meas/p1db_points.tcl
	mkdir -p build/model
	tclsh meas/p1db_points.tcl build/signoff/madder/spec/p1db/tt > $@.tmp && mv $@.tmp $@

plots: build/model/pin.csv build/model/pin_trans.csv build/model/ifresp.csv $(VALUES) build/layout/madder.gds build/layout/madder_iq.gds
	@[ -f $(IFRESP) ] || { echo "no $(IFRESP): run make ifresp first" >&2; exit 1; }
	@command -v gnuplot >/dev/null || { echo "missing tool: gnuplot" >&2; exit 1; }
	gnuplot -e "data='build/model/pin.csv'; trans='build/model/pin_trans.csv'; out='doc/plots/gain_pin.png'" doc/plots/gain_pin.gp
	gnuplot -e "data='$(VALUES)'; out='doc/plots/corners.png'" doc/plots/corners.gp
	gnuplot -e "data='build/model/ifresp.csv'; trans='$(IFRESP)'; out='doc/plots/if_response.png'" doc/plots/if_response.gp
	$(PYTHON_EXE) doc/plots/layout.py build/layout/madder.gds doc/plots/layout.png
	$(PYTHON_EXE) doc/plots/layout.py build/layout/madder_iq.gds doc/plots/layout_iq.png

# The datasheet's per-corner tables: the rows of the last `signoff run signoff/madder.toml`,
# and the mix bench on the extraction at each corner for power and the LO at the IF.
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
corners: layout model
	rm -rf build/corners && mkdir -p build/corners
	git rev-parse --short HEAD > build/corners/commit
	@# signoff sim judges the typical-only power rows at every corner named, so its exit
	@# status is not the run's; corners.tcl fails on a missing or broken run
	for c in $(CORNERS); do signoff sim signoff/madder.toml mix --corner $$c -j 1 --out build/corners/$$c > build/corners-$$c.log 2>&1 || true; done
	$(MAKE) corners-table

corners-table:
	@[ -f build/corners/commit ] || { echo "no build/corners: run make corners" >&2; exit 1; }
	{ echo "Generated by \`make corners\`: the first table from the rows of the signoff run named under Results, the second from the mix bench on the extraction at each corner, run at commit $$(cat build/corners/commit)."; \
	  echo; tclsh meas/corners.tcl $(VALUES) build/corners $(CORNERS); } > build/corners.md
	$(call insert,corners,build/corners.md,doc/datasheet.md)
