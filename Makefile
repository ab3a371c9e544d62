# CULMEN: build and check.
#   make        solve the predistorted R and C into the biquads, run the main benches at
#               the typical corner and print their figures
#   make test   unit tests (pytest), then `signoff run` on each configuration in signoff/
#   make corners     the main benches at every corner (longer; results in build/)
#   make blocks      the block benches (ota, bias, trimbank, tmux, buffer, units) at every corner
#   make noise-table the per-contributor noise table at ss_cold, 125 C (doc/)
#   make crossings   the block, filter, THD (held code and the trim's ends), stability, start-up, tails, gain, steps and blocker benches at the crossings (doc/crossings.md)
#   make layout      draw biquad 2 in Magic (build/layout/) from layout/culmen_bq2.tcl
#   make picture     the layout's picture in doc/ (KLayout's Python module)
#   make plots       the datasheet's response and noise plots from a signoff run (PLOT_RUN)
#   make ctl-sim     the control logic's testbench in Icarus (bench ctl_bench)
#   make ctl-flow    the control logic through the stock OpenROAD flow (bench ctl_flow);
#                    CTL_FLOW_DIR names its run folder, which must lie outside the repository
#   make trim-sweep  the model's cutoff and ripple at every code and corner (doc/trim_sweep.*)
#   make thd-long    1 ms THD records on the model and the transistors, and a blocker (doc/thd_long.md)
#   make offset-bounds  the output offset's sigma at steps 00 and 11 and of their shift over 100 samples, with 95% bounds
#   make sensitivity    each device group's share of the offset, its shift and the biquads' Q, and the ripple's samples (doc/sensitivity.md)
#   make ripple-v       the ripple against biquad 2's Q at tt and ss_cold, and the centre for the solver (doc/ripple_v.md)
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := func glitch filter gain steps blocker thd thd_ends testpath power stability startup alpha

BLOCK_BENCHES := ota bias trimbank tmux buffer units

.PHONY: all solve netlist sim table test pytest signoff corners blocks noise-table crossings layout picture plots ctl-sim ctl-flow trim-sweep thd-long offset-bounds sensitivity ripple-v clean

all: solve sim table

solve:
	$(PYTHON) design/ota_lo.py
	$(PYTHON) design/predistort.py

# the netlists are the cells themselves (cells/*.spice); the solver writes the biquads'
# generated parts and design/ota_lo.py biquad 1's first OTA, and this checks that they are current
netlist: solve
	$(PYTHON) design/ota_lo.py --check
	$(PYTHON) design/predistort.py --check

sim: netlist layout
	@mkdir -p build
	@set -e; for b in $(MAIN_BENCHES); do \
	  echo "== $$b (tt)"; $(SIGNOFF) sim signoff/culmen.toml $$b --corner tt | tee build/sim_$$b.txt; \
	done

table:
	@for b in $(MAIN_BENCHES); do grep -h "^row " build/sim_$$b.txt 2>/dev/null || true; done

corners: netlist layout
	@set -e; for c in tt ss_cold ff_hot; do for b in $(MAIN_BENCHES); do \
	  echo "== $$b ($$c)"; $(SIGNOFF) sim signoff/culmen.toml $$b --corner $$c; \
	done; done

blocks: layout
	@mkdir -p build
	@set -e; for b in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim signoff/culmen.toml $$b --corner tt,ss_cold,ff_hot --out build/blocks_$$b \
	    | tee build/blocks_$$b.txt; \
	done

NOISE_RUN := build/noise_ss_cold_125
# sim judges every row at the one corner it runs, tt-only rows too, so its status is not
# the table's: noise_table.py fails by itself when the run left no deck
noise-table: netlist layout
	-$(SIGNOFF) sim signoff/culmen.toml filter --corner ss_cold --at temp=125 --samples 0 --schematic --out $(NOISE_RUN)
	$(PYTHON) design/noise_table.py $(NOISE_RUN)/spec/filter/ss_cold_temp_125.0/atrun.sp \
	  doc/noise_ss_cold_125.md "make noise-table: bench filter at ss_cold, 125 C, held code, every block as its schematic (extraction adds capacitance, no noise source)"

# one signoff sim per crossing, at its own temperature (the filter's rows would otherwise
# sweep -40, 27 and 125 C at each); a crossing whose run fails is still tabled
CROSS_CONFIG := crossings/culmen_crossings.toml
CROSS_RUNS := build/crossings
CROSS_BENCHES := $(BLOCK_BENCHES) filter thd thd_ends stability startup tails gain steps blocker
crossings: netlist layout
	@mkdir -p $(CROSS_RUNS)
	@for c in $$($(PYTHON) crossings/table.py --corners); do \
	  n=$${c%%:*}; t=$${c##*:}; echo "== crossing $$n ($$t C)"; \
	  $(SIGNOFF) sim $(CROSS_CONFIG) $(CROSS_BENCHES) --corner $$n --at temp=$$t --samples 0 -j 2 \
	    --out $(CROSS_RUNS)/$$n > $(CROSS_RUNS)/$$n.txt 2>&1; echo $$? > $(CROSS_RUNS)/$$n.rc; \
	  grep -h "^row" $(CROSS_RUNS)/$$n.txt || true; \
	done
	$(PYTHON) crossings/table.py $(CROSS_RUNS) doc/crossings.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic's own chatter goes to build/layout.log; the cell's size and its virtual-ground
# spines are printed, and the whole log when Magic fails
layout:
	@mkdir -p build
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/culmen_bq2.tcl < /dev/null \
	  > build/layout.log 2>&1 || { cat build/layout.log; exit 1; }
	@grep "^culmen_bq2:" build/layout.log

# KLayout's module lives in the Python that $PYTHON_EXE names
PYTHON_EXE ?= python3
picture: layout
	$(PYTHON_EXE) layout/plot.py

# matplotlib; the run folder of `signoff run signoff/culmen.toml`
PLOT_RUN ?= build/signoff/culmen
plots:
	$(PYTHON) doc/plots.py $(PLOT_RUN)

ctl-sim:
	bash tb/run.sh

# with no CTL_FLOW_DIR the flow takes a fresh temporary folder
ctl-flow:
	bash flow/run.sh $(CTL_FLOW_DIR)

# records on the Verilog-A model (model/culmen_records.toml); a corner whose run fails
# leaves no figures, and model/record.py fails on it
SWEEP_RUN := build/trim_sweep
trim-sweep: netlist layout
	-$(SIGNOFF) sim model/culmen_records.toml model_sweep --corner tt,ss_cold,ff_hot -j 1 --out $(SWEEP_RUN)
	$(PYTHON) model/record.py sweep $(SWEEP_RUN) doc/trim_sweep.md doc/trim_sweep.png \
	  "make trim-sweep: signoff sim model/culmen_records.toml model_sweep --corner tt,ss_cold,ff_hot"

LONG_RUN := build/thd_long
thd-long: netlist layout
	-$(SIGNOFF) sim model/culmen_records.toml model_long --corner tt -j 1 --out $(LONG_RUN)
	$(PYTHON) model/record.py long $(LONG_RUN) doc/thd_long.md \
	  "make thd-long: signoff sim model/culmen_records.toml model_long --corner tt"

# the output offset's sigma at steps 00 and 11 and of their shift, 100 samples at tt, with 95% bounds
OFFSET_RUN := build/offset
offset-bounds: netlist layout
	$(SIGNOFF) sim signoff/culmen.toml offset --corner tt -j 2 --out $(OFFSET_RUN)
	$(PYTHON) benches/offset_bounds.py $(OFFSET_RUN) signoff/culmen.toml offset_sigma offset_sigma_18db offset_shift

# the offset's sensitivity to each OTA transistor at tt, and the biquads' Q to every element
# at tt and ss_cold, on the schematic; the ripple's own samples come from the last signoff run
SENS_RUN := build/sensitivity
SENS_SAMPLES ?= build/signoff/culmen/spec/values.csv
SENS_SAMPLES_RUN ?= the rows ripple_3sigma and ripple_3sigma_ss_cold of the last signoff run of signoff/culmen.toml (biquad 2 extracted)
sensitivity: netlist
	$(SIGNOFF) sim design/sensitivity.toml sensitivity --corner tt --out $(SENS_RUN)/offset
	$(SIGNOFF) sim design/sensitivity.toml sensitivity_q --corner tt,ss_cold -j 1 --out $(SENS_RUN)/q
	$(PYTHON) benches/sensitivity.py table $(SENS_RUN) doc/sensitivity.md \
	  "make sensitivity" $(SENS_SAMPLES) "$(SENS_SAMPLES_RUN)"

# the ripple against biquad 2's Q at tt and ss_cold, on the schematic with biquad 2's RQ
# scaled, and the Q centre that the solver should aim at
RIPPLE_RUN ?= build/ripple_v
ripple-v: netlist
	$(SIGNOFF) sim design/ripple_v.toml ripple_v --corner tt,ss_cold --samples 0 -j 2 --out $(RIPPLE_RUN)
	$(PYTHON) benches/ripple_v.py table $(RIPPLE_RUN) doc/ripple_v.md "make ripple-v"

signoff: layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c; done

clean:
	rm -rf build
