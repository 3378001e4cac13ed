# felhr build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := conv hr3 s11 bw nf loops startup
CORNER ?= tt
JOBS ?= $(shell nproc)

.PHONY: all gmid gds extracted ladder ctrl chain chain-table logic test pytest signoff mismatch crossings pd_corners wakeup_top bwcheck twotone ladder_chain clean

all: gmid extracted ladder ctrl chain

gmid: build/gmid/summary.txt

build/gmid/summary.txt: felhr/gmid.py signoff/felhr.limits.toml
	$(PYTHON) -m felhr.gmid --out build/gmid

gds: build/gds/mixer_core.gds

build/gds/mixer_core.gds: layout/mixer_core.py
	$(PYTHON) layout/mixer_core.py --out $@

# the schematic core joined by the drawn wires' resistance, for signoff/ladder.toml
ladder: build/ladder/mixer_core.spice

build/ladder/mixer_core.spice: layout/mixer_core.py layout/ladder.py
	$(PYTHON) -m layout.ladder --out $@

# felhr_ctrl on the kit's cells at transistor level, for pd and wakeup
ctrl: build/ctrl/felhr_ctrl.spice

build/ctrl/felhr_ctrl.spice: rtl/felhr_ctrl.sv flow/ctrl_spice.tcl
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/yosys.log -c flow/ctrl_spice.tcl

# Magic's extraction of the drawn core, with parallel fingers merged for the chain
extracted: build/extracted/mixer_core_merged.spice

build/extracted/mixer_core_merged.spice: build/gds/mixer_core.gds design/mixer_core.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/mixer_core.toml -D merged= --out build/signoff/mixer_core.extract
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice $@

# Columns of signoff's table.md that make chain prints, found by their header names, since
# signoff may add or move columns. A name missing from the header fails the target.
CHAIN_COLUMNS := Row Limit Worst Unit Status
CHAIN_TABLE := build/chain/spec/table.md
pick_columns = awk -F '|' -v names='$(CHAIN_COLUMNS)' ' \
	NR == 1 { \
	  count = split(names, wanted, " "); \
	  for (i = 2; i < NF; i++) { header = $$i; gsub(/^ +| +$$/, "", header); found[header] = i } \
	  for (k = 1; k <= count; k++) \
	    if (!(wanted[k] in found)) { print "$(1): no column " wanted[k] > "/dev/stderr"; missing = 1; exit 1 } \
	} \
	{ line = $$(found[wanted[1]]); for (k = 2; k <= count; k++) line = line "|" $$(found[wanted[k]]); print line } \
	END { if (missing) exit 1; if (NR < 2) { print "$(1): no rows" > "/dev/stderr"; exit 1 } }' $(1)

# every bench once at one corner without the mismatch samples, then the figures against their rows
chain:
	@status=0; \
	$(SIGNOFF) sim signoff/felhr.toml $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) \
	  --out build/chain > build/chain.log 2>&1 || status=1; \
	tail -n 3 build/chain.log; \
	echo; $(call pick_columns,build/chain/spec/table.md) || status=1; \
	echo "Runs and logs in build/chain/spec; the whole output of signoff sim in build/chain.log"; \
	exit $$status

chain-table:
	@$(call pick_columns,$(CHAIN_TABLE))

# felhr_ctrl's testbenches in Icarus, into build/logic
logic:
	$(PYTHON) -m felhr.logic

pytest:
	$(PYTHON) -m pytest -q tests

# signoff exits 1 on SIGNOFF FAIL and 0 on OPEN; its last line is the verdict
signoff: gmid extracted ladder ctrl
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do $(SIGNOFF) run $$config -j $(JOBS); done

test: pytest signoff

# hr3 with the seeds of rows hr3_mismatch and hr5_mismatch at the corners that CI runs without them,
# about two and a half hours on 8 cores
MISMATCH_CORNERS ?= ss_cold ss_hot ff_cold
SAMPLES ?= 10
comma := ,
empty :=
space := $(empty) $(empty)

mismatch: extracted
	@status=0; \
	$(SIGNOFF) sim signoff/felhr.toml hr3 --corner $(subst $(space),$(comma),$(strip $(MISMATCH_CORNERS))) \
	  --samples $(SAMPLES) -j $(JOBS) --out build/mismatch || status=1; \
	for corner in $(MISMATCH_CORNERS); do \
	  for seed in $$(seq $(SAMPLES)); do \
	    set -- $$(sed -n 's/^hr[35]_db = //p' build/mismatch/spec/hr3/$${corner}_sample_$$seed/post.log 2>/dev/null); \
	    if [ $$# -eq 4 ]; then echo "$$corner sample $$seed: hr3_db I $$1 Q $$2, hr5_db I $$3 Q $$4"; \
	    else echo "$$corner sample $$seed: no value"; status=1; fi; \
	  done; \
	done; \
	exit $$status

# crossing corners, once before the corners count as closed
crossings: extracted ctrl
	@status=0; \
	$(SIGNOFF) run sweeps/crossings.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run sweeps/split.toml -j $(JOBS) || status=1; \
	exit $$status

# pd_lo at the corners that CI leaves to the row pd_corners' cheaper runs, about 10 CPU minutes each
pd_corners: extracted ctrl
	$(SIGNOFF) sim signoff/felhr.toml pd_lo --corner ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/pd_corners

# wake-up of the whole top, felhr_ctrl at transistor level, at every corner and both clocks; a bench
# with no row, outside CI (design notes, Wake-up of the whole top)
wakeup_top: extracted ctrl
	$(SIGNOFF) sim signoff/felhr.toml wakeup_top --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j $(JOBS) --out build/wakeup_top

# bw's roll-off cross-checked from RF with the LO running, at ss_hot, where bw is least
bwcheck: extracted
	@status=0; \
	$(SIGNOFF) sim sweeps/bwcheck.toml bw bw_tran --corner ss_hot --samples 0 \
	  -j $(JOBS) --out build/bwcheck || status=1; \
	$(PYTHON) -m felhr.bwcheck build/bwcheck || status=1; \
	exit $$status

# two tones 10 dB apart on the transistor chain at tt and ss_cold, about half an hour on 4 cores
twotone: extracted
	@status=0; \
	$(SIGNOFF) sim sweeps/twotone.toml twotone_low twotone_high --corner tt,ss_cold --samples 0 \
	  -j $(JOBS) --out build/twotone || status=1; \
	$(PYTHON) -m felhr.twotone build/twotone || status=1; \
	exit $$status

# hr3 on the schematic chain with the ladder core against the core without its wires, at tt and
# ss_cold, about 40 CPU minutes (design notes, Wire resistance of the mixer core)
LADDER_CORNERS := tt ss_cold

ladder_chain: ladder
	@status=0; \
	for core in ladder schematic; do \
	  if [ $$core = ladder ]; then netlist=build/ladder/mixer_core.spice; else netlist=design/mixer_core.spice; fi; \
	  $(SIGNOFF) sim sweeps/ladder.toml hr3 --corner $(subst $(space),$(comma),$(LADDER_CORNERS)) --samples 0 \
	    -j $(JOBS) -D core=$$netlist -D tag=$$core --out build/ladder_chain/$$core || status=1; \
	done; \
	for corner in $(LADDER_CORNERS); do \
	  for core in ladder schematic; do \
	    set -- $$(sed -n 's/^hr[35]_db = //p' build/ladder_chain/$$core/spec/hr3/$$corner/post.log 2>/dev/null); \
	    if [ $$# -eq 4 ]; then echo "$$corner $$core core: hr3_db I $$1 Q $$2, hr5_db I $$3 Q $$4"; \
	    else echo "$$corner $$core core: no value"; status=1; fi; \
	  done; \
	done; \
	exit $$status

clean:
	rm -rf build
