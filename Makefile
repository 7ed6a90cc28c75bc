# ============================================================================
# Makefile    Caetone logic model, Verilog-A model, tone run and tests
# ============================================================================
ROOT    := $(CURDIR)
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test model tone wake-edge layout crossings trim-crossings flow code-sweep cmp-grid plots mismatch-long

LEAVES  := caetone_amp caetone_rect caetone_div

all: cosim layout model

include rtl/build.mk

# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

layout: $(LEAVES:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice layout/caetone_layout.py
	$(PYTHON) layout/caetone_layout.py $*

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

MODEL := build/model/caetone.osdi

model: $(MODEL)

$(MODEL): model/caetone.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Whole circuit at typical
# ----------------------------------------------------------------------------

# signoff sim exits non-zero while a row is unmet. The run folder is emptied
# first, so a run that fails leaves no waveform and the plot step stops make.
tone: cosim layout
	signoff sim signoff/caetone.toml osc --corner typical --samples 0 || \
		echo "make tone: some rows are unmet at typical, see above"
	$(PYTHON) doc/plots.py tone --signoff build/signoff/caetone.sim.osc

# Datasheet figures from the last signoff run, or from signoff sim where a
# bench has no such run
plots:
	$(PYTHON) doc/plots.py

# ----------------------------------------------------------------------------
# Logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------

flow:
	flow/caetone_ctrl.sh
	$(PYTHON) -m caetone_meas.flow build/flow

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

# signoff exits 0 on PASS and OPEN, and non-zero on FAIL or ERROR. pytest and
# every configuration run side by side, so the leaves and the tests fill the
# cores that the long benches of caetone leave idle. Each writes its own log,
# printed whole once all have ended.
TEST_LOGS := build/test-logs

test: cosim layout model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	rm -rf $(TEST_LOGS) && mkdir -p $(TEST_LOGS)
	@status=0; \
	$(PYTHON) -m pytest -q tests > $(TEST_LOGS)/pytest.log 2>&1 & pids="$$!"; \
	for config in $(CONFIGS); do \
		signoff run $$config > $(TEST_LOGS)/$$(basename $$config .toml).log 2>&1 & \
		pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $(TEST_LOGS)/*.log; do echo "---- $$log"; cat $$log; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Recorded runs, outside CI
# ----------------------------------------------------------------------------

# Wake with the core's bias edge moved 0.5 us either way against go
wake-edge: cosim layout
	for corner in typical slow fast; do \
		signoff sim benches/recorded/wake_edge.toml wake_edge --corner $$corner \
			--at shift=-0.5u,0,0.5u || true; \
	done

# Shortest bench of each block, and the whole circuit's start, envelope step,
# wake and first search step, at the crossings of process, supply,
# temperature and passives. Every line is kept in build/crossings.log, misses too.
CROSSINGS        := fast_hot_low slow_hot_low slow_passives_low fast_passives_high
CROSSING_BENCHES := div reg_ac rect rect_ac preset_ac buffer_ac clamp_ac cmp dcloop_ac loop_ac latch osc step wake cosim
comma            := ,
empty            :=
space            := $(empty) $(empty)

crossings: cosim layout
	rm -f build/crossings.log
	for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/recorded/crossings.toml $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
			--samples 0 -j 4 2>&1 | tee -a build/crossings.log || true; \
	done

# Comparator alone over tt, ss and ff at 1.62, 1.8 and 1.98 V and -20, 27
# and 85 C. Every line is kept in build/cmp_grid.log, misses too.
cmp-grid:
	mkdir -p build
	signoff sim signoff/caetone.toml cmp --corner typical,slow,fast --samples 0 -j 4 \
		--at vdd=1.62,1.8,1.98 --at temp=-20,27,85 2>&1 | tee build/cmp_grid.log || true

# Whole circuit at a few loaded codes at typical, for frequency against code.
# Every line is kept in build/code_sweep.log, misses too.
SWEEP_CODES := 0,8,16,24,31

code-sweep: cosim layout
	signoff sim benches/recorded/code_sweep.toml code_sweep --corner typical --samples 0 -j 2 \
		--at code=$(SWEEP_CODES) 2>&1 | tee build/code_sweep.log || true
	signoff sim benches/recorded/code_sweep.toml code_sweep --corner slow,slow_hot_low --samples 0 -j 2 \
		--at code=0 --out build/signoff/code_sweep_ends 2>&1 | tee -a build/code_sweep.log || true

# Whole circuit under mismatch with more samples than sign-off takes, the
# tone DC of each sample split by mirror, and the samples at the crossing
# with res low. Every line is kept in build/mismatch_long.log, misses too.
mismatch-long: cosim layout
	signoff sim signoff/caetone.toml osc --corner typical --samples 40 -j 8 \
		2>&1 | tee build/mismatch_long.log || true
	$(PYTHON) benches/recorded/dc_shares.py build/signoff/caetone.sim.osc/spec/osc typical \
		build/dc_shares 2>&1 | tee -a build/mismatch_long.log || true
	signoff sim benches/recorded/crossings.toml osc --corner slow_passives_low --samples 8 -j 8 \
		2>&1 | tee -a build/mismatch_long.log || true

# Trim at the slowest and the fastest tone. Every line is kept in
# build/trim_crossings.log, misses too.
TRIM_CROSSINGS := slow_hot_low fast_cold_high

trim-crossings: cosim layout model
	rm -f build/trim_crossings.log
	for corner in $(TRIM_CROSSINGS); do \
		signoff sim benches/recorded/trim_crossings.toml trim --corner $$corner --samples 0 \
			2>&1 | tee -a build/trim_crossings.log || true; \
	done

