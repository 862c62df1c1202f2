# madder-downmix: build, simulate and check.
#   make sim    the mix bench at the typical corner (gain in both ranges, power, operating point)
#   make test   the tcltest suite of the Tcl measurement code
#   make check  the tests, then `signoff run` on each configuration in signoff/
#   make table  the README's table of results, from the last `signoff run` (written in place)
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= mix
CORNER ?= tt

.PHONY: all sim bench test check table tools

all: tools test

tools:
	@for t in ngspice tclsh signoff; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@echo 'package require csv; package require tcltest' | tclsh >/dev/null || { echo "missing tcllib or tcltest" >&2; exit 1; }

sim: tools
	signoff sim signoff/madder.toml mix --corner tt

bench: tools
	signoff sim signoff/madder.toml $(BENCH) --corner $(CORNER)

test: tools
	tclsh tests/all.tcl

check: test
	@set -o pipefail; for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  mkdir -p build; signoff run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log || exit 1; \
	done
	@echo "== open items: signoff/pending (unmet rows, and parts not built yet)"
	@grep -v '^#' signoff/pending

table:
	mkdir -p build
	tclsh meas/table.tcl --run "signoff run signoff/madder.toml" \
	  --date "$$(date -u +%Y-%m-%d)" --commit "$$(git rev-parse --short HEAD)" \
	  --corners "tt ss_cold ss_hot ff_cold ff_hot" --extra signoff/madder.toml \
	  build/signoff/madder/spec/values.csv signoff/madder.limits.toml > build/results.md
	awk 'BEGIN {skip = 0} \
	  /^<!-- results:/ {print; while ((getline l < "build/results.md") > 0) print l; skip = 1; next} \
	  /^<!-- end results -->/ {skip = 0} !skip {print}' README.md > build/README.md
	mv build/README.md README.md
