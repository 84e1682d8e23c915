# Osavia: make targets. Needs the sign-off command `signoff` and ngspice on PATH, and the SKY130
# kit under PDK_ROOT (see README.md).
#   make run     the main job: the whole circuit at the typical corner (periods and ratio error)
#   make check   builds what there is from source, runs `signoff run` whole on each configuration
#                in signoff/, prints signoff/pending; fails on SIGNOFF FAIL or ERROR
#   make sim BENCH=name CORNER=tt    one bench at one corner, while designing

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= whole
CORNER ?= tt

.PHONY: run check build sim tools

tools:
	@for t in signoff ngspice; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A" >&2; exit 1; }

# Nothing is compiled yet: the circuits are SPICE netlists that the benches read as they are.
# The Verilog-A model and the sequencer will be built here when they exist (signoff/pending).
build: tools
	@echo "build: no compiled part yet (circuits are SPICE netlists, read as they are)"

run: tools
	signoff sim signoff/osavia.toml whole --corner tt

sim: tools
	signoff sim signoff/osavia.toml $(BENCH) --corner $(CORNER)

check: build
	@mkdir -p build
	@set -o pipefail; status=0; \
	for c in $(CONFIGS); do \
	  name=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; \
	  signoff run $$c 2>&1 | tee build/check-$$name.log || status=1; \
	  last=$$(tail -n 1 build/check-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "check: $$c ended with: $$last" >&2; status=1;; esac; \
	done; \
	echo "== signoff/pending (open items)"; cat signoff/pending; \
	exit $$status
