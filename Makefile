PYTHON ?= python3
IVERILOG ?= iverilog
YOSYS ?= yosys
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk

CELLS := pixel3t column_load sample_hold pmos_follower test_levels bias_switch eclipse_clamp clamp_reference reset_drain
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

.PHONY: all netlists lvs-schematic layout layout-png sequencer sequencer-checks synth flow test signoff column check crossings crossings-table mismatch offset_budget model-records datasheet-plots soft-mode clean

all: netlists sequencer lvs-schematic layout

netlists: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) xschem/netlist.sh
	bash xschem/netlist.sh build/xschem

# readout_core layout, its LVS schematic and its picture
lvs-schematic: build/lvs/readout_core.spice

build/lvs/readout_core.spice: build/xschem/sample_hold.spice build/xschem/pmos_follower.spice spice/readout_core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

layout: build/layout/readout_core.gds

build/layout/readout_core.gds: layout/readout_core.tcl
	@mkdir -p $(dir $@)
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/readout_core.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep '^readout_core:' build/layout/magic.log

layout-png: doc/readout_core_layout.png

doc/readout_core_layout.png: build/layout/readout_core.gds layout/readout_core_png.py
	$(KLAYOUT) -zz -r layout/readout_core_png.py -rd gds=$< -rd png=$@

sequencer: $(VVPS) $(WRAPPER_VVPS)

$(VVPS): build/sequencer/%.vvp: rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sequencer $($*_PARAMETERS) -o $@ $<

$(WRAPPER_VVPS): build/sequencer/%.vvp: benches/rtl/%_bench.sv rtl/sequencer.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s $*_bench -o $@ $^

# the sequencer's self-checking bench and reset test, as signoff runs them
sequencer-checks:
	@mkdir -p build/sequencer/check build/sequencer/reset
	SIGNOFF_DIR=build/sequencer/check sh benches/sequencer_bench.sh
	SIGNOFF_DIR=build/sequencer/reset sh benches/sequencer_reset.sh

synth:
	$(YOSYS) -q -p 'read_slang rtl/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:$$_DLATCH*'

# the sequencer through the stock OpenROAD flow, as its signoff bench runs it
flow:
	sh flow/sequencer_flow.sh build/flow

test:
	$(PYTHON) -m pytest -q tests

column: all
	$(SIGNOFF) sim signoff/zebcolumn.toml readout --corner tt

# The configurations run side by side, since the drawn core's run leaves most cores idle. A run that
# leaves no exit status fails.
signoff: all
	@rm -rf build/signoff_logs
	@mkdir -p build/signoff_logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config > build/signoff_logs/$$name.log 2>&1; echo $$? > build/signoff_logs/$$name.exit; } & \
	done; wait
	@status=0; for log in build/signoff_logs/*.log; do \
	  name=$$(basename $$log .log); \
	  echo "== $(SIGNOFF) run signoff/$$name.toml"; \
	  cat $$log; \
	  [ "$$(cat build/signoff_logs/$$name.exit 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: synth signoff test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# benches whose figures move with the reset mode, run with the flush off, outside CI
# A failed run still reaches the record, so the run's status is left to the generator.
SOFT_BENCHES := acquire readout eclipse
SOFT_CORES ?= 3

soft-mode: all
	@rm -rf build/soft_mode
	@mkdir -p build/soft_mode
	@git describe --always --dirty > build/soft_mode/commit
	@$(SIGNOFF) sim signoff/zebcolumn.toml $(SOFT_BENCHES) --corner tt,ss_cold,ff_hot --at soft=1 --samples 0 \
	  -j $(SOFT_CORES) --out build/soft_mode/run > build/soft_mode/run.log 2>&1; \
	  echo "exit status $$?" >> build/soft_mode/run.log
	@cat build/soft_mode/run.log
	$(PYTHON) -m zebcolumn.mode_record --run build/soft_mode/run --commit build/soft_mode/commit --output doc/soft_mode.rst

# corner crossings of the supply and temperature ranges, one nominal run of every bench, outside CI
CROSSING_CORES ?= 3
CROSSINGS := ss_cold ff_hot_1v62 sf_cold fs_hot_1v62 fs_hot_1v98 ss_cold_rc_low ff_hot_rc_high
CROSSING_BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("signoff/zebcolumn.toml", "rb"))["bench"]))')

crossings: all
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "== $(SIGNOFF) sim crossings/zebcolumn.toml at $$corner"; \
	  git describe --always --dirty > build/crossings/$$corner.commit; \
	  $(SIGNOFF) sim crossings/zebcolumn.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_CORES) \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	  echo $$? > build/crossings/$$corner.exit; \
	  tail -n 3 build/crossings/$$corner.log; \
	done
	$(MAKE) --no-print-directory crossings-table

crossings-table:
	$(PYTHON) crossings/table.py build/crossings $(CROSSINGS) --output doc/crossings.rst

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

# model records, outside CI: linearity over 256 levels and the read-noise budget at each corner
# A failed run still reaches the record, so each run's status is left to the generator.
RECORD_CORNERS := tt ss_cold ff_hot
RECORD_CORES ?= 3

model-records: all
	@rm -rf build/records
	@mkdir -p build/records
	@git describe --always --dirty > build/records/commit
	@for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim signoff/zebcolumn.toml model noise --corner $$corner --samples 0 -j $(RECORD_CORES) \
	    --out build/records/$$corner > build/records/$$corner.log 2>&1; \
	  echo "exit status $$?" >> build/records/$$corner.log; \
	  cat build/records/$$corner.log; \
	done
	$(PYTHON) -m zebcolumn.records --runs build/records $(RECORD_CORNERS) --output doc/model_records.rst

# datasheet curves, outside CI: readout, inl, wake, test mode and the model at three corners
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_CORES ?= 2

datasheet-plots: all
	@rm -rf build/datasheet
	@mkdir -p build/datasheet
	@git describe --always --dirty > build/datasheet/commit
	@for corner in $(DATASHEET_CORNERS); do \
	  $(SIGNOFF) sim signoff/zebcolumn.toml readout inl wake testmode model --corner $$corner --samples 0 \
	    -j $(DATASHEET_CORES) --out build/datasheet/$$corner > build/datasheet/$$corner.log 2>&1 & \
	done; wait
	@cat build/datasheet/*.log
	$(PYTHON) -m zebcolumn.datasheet_plots --runs build/datasheet --output doc $(DATASHEET_CORNERS)

clean:
	rm -rf build
