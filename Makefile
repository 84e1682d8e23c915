# Osavia front end: build, benches and sign-off (tools and kit: README.md)

SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= whole
CORNER ?= tt

.PHONY: run check test build sim tools layout model sequencer jitter-tran recorded model-records datasheet-data flow

tools:
	@for t in signoff ngspice magic openvaf iverilog vvp; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A" >&2; exit 1; }

# The circuits are SPICE netlists that the benches read as they are; the layout is drawn here.
# The Verilog-A model is compiled here (OpenVAF, build/osavia_afe.osdi), and the sequencer's RTL for the
# whole bench's d_cosim (Icarus, build/osavia_seq.vvp). The command benches model and logic compile
# their own copies of the model and the RTL into their run folders.
build: tools layout model sequencer

sequencer: build/osavia_seq.vvp

build/osavia_seq.vvp: rtl/osavia_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/osavia_seq.sv > build/osavia_seq.iverilog.log 2>&1 \
	  || { cat build/osavia_seq.iverilog.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "sequencer: iverilog wrote no $@" >&2; exit 1; }

model: build/osavia_afe.osdi

build/osavia_afe.osdi: model/osavia_afe.va
	@mkdir -p build
	@command -v openvaf >/dev/null || { echo "missing tool: openvaf" >&2; exit 1; }
	openvaf model/osavia_afe.va -o $@ > build/osavia_afe.openvaf.log 2>&1 \
	  || { cat build/osavia_afe.openvaf.log >&2; rm -f $@; exit 1; }

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SRC := $(wildcard layout/*.tcl)

layout: build/osavia_afe.gds

build/osavia_afe.gds: $(LAYOUT_SRC)
	@mkdir -p build
	cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/osavia_afe.tcl > osavia_afe.magic.log 2>&1 \
	  || { tail -n 30 osavia_afe.magic.log >&2; rm -f osavia_afe.gds; exit 1; }
	@test -s $@ || { echo "layout: magic wrote no $@" >&2; exit 1; }

# Recorded runs outside CI: the crossings and the review's recorded cases (table in build/recorded).
recorded: build
	python3 scripts/recorded.py

# Long records on the model at the three corners (doc/model.md; tables in build/model_records).
model-records: build
	python3 scripts/model_records.py

# Seeded transient check of the jitter estimate, at the three corners (about 3 CPU-minutes each).
jitter-tran: build
	for c in tt ss_cold ff_hot; do signoff sim signoff/osavia.toml jitter_tran --corner $$c || exit 1; done

# The sequencer through the stock OpenROAD flow, by hand (figures printed, work in build/flow)
.PHONY: flow
flow:
	python3 flow/run.py

# The whole reading at tt in its own folder, then the reading as the host sees it, from the run's log.
RUN_LOG := build/run/spec/whole/tt/run.log
run: build
	@status=0; signoff sim signoff/osavia.toml whole --corner tt --out build/run || status=1; \
	echo "== the reading as the host sees it ($(RUN_LOG))"; \
	grep -E '^(cnt_stem|cnt_ref|done|err_timeout|err_range|err_chan|rstem_kohm|ratio_err_pct) = |^error: ' $(RUN_LOG) \
	  || { echo "run: no reading in $(RUN_LOG)" >&2; status=1; }; \
	exit $$status

# One bench at one corner, while designing
sim: build
	signoff sim signoff/osavia.toml $(BENCH) --corner $(CORNER)

# Tests of the measurement scripts (tests/): known logs and reports with known answers
test:
	python3 -m unittest discover -s tests

# The tests: the script tests, then signoff run on each configuration and the open items
check: build test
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

# Datasheet data (doc/datasheet.md): transistor runs on the extracted macro, each `signoff sim` into
# its own folder of build/datasheet; scripts/datasheet_plots.py draws the plots. signoff sim exits
# non-zero when a row is judged at a stem outside its own (5 kOhm is outside 10..200 kOhm), so a run
# counts when its log holds the figure, and fails when it doesn't.
DS_STEMS := 5e3 10e3 20e3 47e3 100e3 200e3 500e3 1e6
DS_RATIO := $(foreach c,tt ss_cold ff_hot,build/datasheet/ratio_5e3_$(c).log)
DS_POWER := $(foreach r,$(DS_STEMS),build/datasheet/power_$(r).log)
DS_DEPS := $(wildcard benches/*.sp benches/*.inc) build/osavia_afe.gds
ds_run = mkdir -p build/datasheet; signoff sim signoff/osavia.toml $(1) --samples 0 -j 1 --out $(basename $@) > $@.tmp 2>&1; \
	grep -q '$(2)=' $@.tmp || { tail -n 20 $@.tmp >&2; echo "datasheet: no $(2) in $@.tmp" >&2; exit 1; }; mv $@.tmp $@

datasheet-data: build $(DS_POWER) $(DS_RATIO) build/datasheet/startup_tt.log

build/datasheet/power_%.log: $(DS_DEPS)
	$(call ds_run,power --corner tt --at rstem=$*,supply_uw)

build/datasheet/ratio_5e3_%.log: $(DS_DEPS)
	$(call ds_run,ratio --corner $* --at rstem=5e3,err_pct)

build/datasheet/startup_tt.log: $(DS_DEPS)
	$(call ds_run,startup --corner tt,first_edge_us)
