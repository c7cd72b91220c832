PYTHON ?= python3
IVERILOG ?= iverilog
YOSYS ?= yosys
SIGNOFF ?= signoff

CELLS := pixel3t column_load sample_hold pmos_follower test_levels
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# sequencer builds for the benches: name, rows, hold and wake in 20 ns cycles
SEQUENCERS := readout inl12 power
readout_PARAMETERS := -P sequencer.ROWS=3 -P sequencer.HOLD_CYCLES=100 -P sequencer.WAKE_CYCLES=100
inl12_PARAMETERS := -P sequencer.ROWS=12 -P sequencer.HOLD_CYCLES=100 -P sequencer.WAKE_CYCLES=100
power_PARAMETERS := -P sequencer.ROWS=1 -P sequencer.HOLD_CYCLES=100 -P sequencer.WAKE_CYCLES=100
VVPS := $(SEQUENCERS:%=build/sequencer/%.vvp)

# benches with several sequencers use a wrapper of their own
WRAPPERS := testmode wake
WRAPPER_VVPS := $(WRAPPERS:%=build/sequencer/%.vvp)

.PHONY: all netlists sequencer synth test signoff column check mismatch offset_budget clean

all: netlists sequencer

netlists: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) xschem/netlist.sh
	bash xschem/netlist.sh build/xschem

sequencer: $(VVPS) $(WRAPPER_VVPS)

$(VVPS): build/sequencer/%.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sequencer $($*_PARAMETERS) -o $@ $<

$(WRAPPER_VVPS): build/sequencer/%.vvp: benches/rtl/%_bench.sv rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s $*_bench -o $@ $^

synth:
	$(YOSYS) -q -p 'read_slang rtl/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:$$_DLATCH*'

test:
	$(PYTHON) -m pytest -q tests

column: all
	$(SIGNOFF) sim signoff/zebcolumn.toml readout --corner tt

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

check: synth signoff test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# mismatch records, outside CI: offset at every corner and the test levels at tt, 30 samples each
# A failed run still reaches the record, so each run's status is left to the generator.
MISMATCH_CORNERS := tt ss_cold ff_hot

mismatch: all
	@mkdir -p build/mismatch
	@git describe --always --dirty > build/mismatch/commit
	@for corner in $(MISMATCH_CORNERS); do \
	  $(SIGNOFF) sim signoff/zebcolumn.toml offset --corner $$corner --samples 30 -j 2 \
	    --out build/mismatch/offset_$$corner > build/mismatch/offset_$$corner.log 2>&1; \
	  echo "exit status $$?" >> build/mismatch/offset_$$corner.log; \
	  cat build/mismatch/offset_$$corner.log; \
	done
	@$(SIGNOFF) sim mismatch/zebcolumn_mismatch.toml testmode --corner tt --samples 30 -j 2 \
	  --out build/mismatch/testmode_tt > build/mismatch/testmode_tt.log 2>&1; \
	  echo "exit status $$?" >> build/mismatch/testmode_tt.log
	@cat build/mismatch/testmode_tt.log
	$(PYTHON) mismatch/record.py --build build/mismatch --out doc/mismatch.rst

# runs behind the offset budget: operating point, threshold sensitivity and the draws of the 30 seeds
offset_budget: all
	$(SIGNOFF) sim mismatch/zebcolumn_mismatch.toml operating_point threshold_sensitivity --corner tt \
	  --schematic -j 2 --out build/offset_budget/nominal
	$(SIGNOFF) sim mismatch/zebcolumn_mismatch.toml offset_draws --corner tt --schematic --samples 30 -j 2 \
	  --out build/offset_budget/draws
	$(PYTHON) mismatch/offset_split.py --nominal build/offset_budget/nominal --draws build/offset_budget/draws

clean:
	rm -rf build
