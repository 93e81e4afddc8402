CLEAN_DIRS :=
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test channel records plots
all: cosim

# TESTS
# Every configuration in signoff/ is run whole. The pending list is printed after the verdicts.
test: cosim layout bench-test model-test
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

channel: cosim layout
	signoff sim signoff/topqcal.toml channel --corner tt

# PLOTS
# doc/*.png are drawn by doc/plots.py, through ImageMagick, from the waveforms of the last make test (or of the
# runs folder given as PLOT_RUNS) and from records/enc_cdet.txt.
PLOT_RUNS ?= build/signoff/topqcal/spec
plots:
	python3 doc/plots.py $(PLOT_RUNS)


# SEARCH LOGIC
# vlnggen names the library after the first source ending in .v, so the wrapper
# goes in through a .v link and -sv keeps it SystemVerilog. Without
# --x-initial-edge a rst_n that is low from time zero resets nothing until the
# first clock edge.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/topqcal_logic_cosim.so
LOGIC_SOURCES := rtl/topqcal_logic.sv rtl/reset_wait.sv rtl/shaping_search.sv rtl/baseline_search.sv
COSIM_SOURCES := rtl/topqcal_logic_cosim.sv $(LOGIC_SOURCES)
CLEAN_DIRS += $(COSIM_DIR) build/logic build/flow

.PHONY: cosim cosim-smoke logic-lint logic flow

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/topqcal_logic_cosim.sv $(COSIM_DIR)/topqcal_logic_cosim.v
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- -sv --x-initial-edge --top-module topqcal_logic_cosim \
	  topqcal_logic_cosim.v $(addprefix ../../,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "no $@ after vlnggen"; exit 1; }

cosim-smoke: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_smoke.sp > $(COSIM_DIR)/smoke.log 2>&1
	@grep -E '^[a-z_]+ = ' $(COSIM_DIR)/smoke.log
	@grep -q '^failures = 0$$' $(COSIM_DIR)/smoke.log

logic:
	SIGNOFF_DIR=build/logic benches/logic/run_logic.sh

# topqcal_logic through the stock OpenROAD flow on sky130_fd_sc_hd, in build/flow
flow:
	flow/run_flow.sh

logic-lint:
	verilator --lint-only -Wall --top-module topqcal_logic_cosim $(COSIM_SOURCES)
	TMPDIR=/tmp yosys -q -p "read_slang $(LOGIC_SOURCES); synth -top topqcal_logic; check -assert"

# CLEAN
.PHONY: clean
clean:
	rm -rf $(CLEAN_DIRS)

# REVIEW RECORDS
# Runs too long or too many for CI. Each writes a small text record in records/, kept in the repository.
RECORD_CONFIG := records/review.toml
RECORD_RUN = signoff sim $(RECORD_CONFIG)

.PHONY: record-loopgain record-doublepulse record-comparator record-trimdac record-trimcase record-longreset
.PHONY: record-crossings record-supplystep record-leakstep record-powerup record-mfseeds record-overrange
.PHONY: record-vtref-loop record-comparator-block record-comparator-offset record-servo record-settle record-enc-cdet
records: record-loopgain record-doublepulse record-comparator record-trimdac record-trimcase record-longreset
records: record-crossings record-supplystep record-leakstep record-powerup record-mfseeds record-overrange
records: record-vtref-loop record-comparator-block record-comparator-offset record-servo record-settle record-enc-cdet
records: record-model

record-loopgain: layout
	$(RECORD_RUN) loop --corner tt --at shift=0,0.3,0.6 | tee records/loopgain.txt
	$(RECORD_RUN) loop --corner slow_cold --at shift=0,0.3,0.5 | tee -a records/loopgain.txt
	$(RECORD_RUN) loop --corner fast_hot --at shift=0,0.3,0.6 | tee -a records/loopgain.txt

record-doublepulse: layout
	for corner in tt slow_cold fast_hot; do $(RECORD_RUN) doublepulse --corner $$corner; done | tee records/doublepulse.txt

record-comparator: layout
	for corner in tt slow_cold fast_hot; do \
	  $(RECORD_RUN) comparator --corner $$corner --out build/signoff/review.comparator.$$corner > build/comparator.$$corner.log 2>&1 & \
	done; wait
	cat build/comparator.tt.log build/comparator.slow_cold.log build/comparator.fast_hot.log | tee records/comparator.txt

record-trimdac: layout
	for corner in tt slow_cold fast_hot; do $(RECORD_RUN) trimdac --corner $$corner; done | tee records/trimdac.txt

record-trimcase: cosim layout
	$(RECORD_RUN) trimcase --corner tt | tee records/trimcase.txt

record-longreset: cosim layout
	$(RECORD_RUN) longreset --corner tt --at trst=1m,10m -j 2 | tee records/longreset.txt

# Each block's shortest bench at the crossings of process, supply, temperature and the R and C corners, and at
# the locked corners, so that every block, corner and figure stands in one record, misses too.
CROSSING_CORNERS := ss_cold,ff_hot_lowv,ff_hot_lowv_lowrc,ss_hot_highrc,tt_highrc,tt_lowrc,tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc
# The benches whose figures depend on the mode run in both; the others once.
record-crossings: cosim layout
	{ signoff sim records/crossings.toml loop loop_reset pulse linearity enc channel --at tsel=0,1 \
	    --corner $(CROSSING_CORNERS) -j 5 --out build/signoff/crossings.modes; \
	  signoff sim records/crossings.toml startup comparator_block tautrim \
	    --corner $(CROSSING_CORNERS) -j 5 --out build/signoff/crossings.blocks; } | tee records/crossings.txt

# Supply steps after calibration, 1 us edges: 10 mV both ways, then to 1.71 V and to 1.89 V, each with its step
# back, at typical and at the two extreme corners.
record-supplystep: cosim layout
	$(RECORD_RUN) supplystep --corner tt,slow_cold,fast_hot -j 3 --out build/signoff/review.supplystep | tee records/supplystep.txt

record-leakstep: layout
	$(RECORD_RUN) leakstep --corner tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc --at dleak=20p,-20p -j 6 \
	  --out build/signoff/review.leakstep | tee records/leakstep.txt

# The reference and the CSA over 4 ms from a 10 us and a 1 ms supply ramp, rst_n released 10 us after each.
record-powerup: cosim layout
	{ $(RECORD_RUN) powerup --corner tt,slow_cold,fast_hot --at ramp=10u --at trst=20u -j 3 --out build/signoff/review.powerup.fast; \
	  $(RECORD_RUN) powerup --corner tt,slow_cold,fast_hot --at ramp=1m --at trst=1.01m -j 3 --out build/signoff/review.powerup.slow; } \
	  | tee records/powerup.txt

record-mfseeds: layout
	$(RECORD_RUN) pulse --corner tt --samples 20 -j 6 --out build/signoff/review.mfseeds | tee records/mfseeds.txt

# Twice full scale at slow_cold with a 15,000 electron probe 2 ms later, and full scale at typical for the rate limit.
record-overrange: layout
	{ $(RECORD_RUN) overrange --corner slow_cold --at qe=300000 --at tprobe=2m --out build/signoff/review.overrange.slow_cold; \
	  $(RECORD_RUN) overrange --corner tt,slow_cold,fast_hot --at qe=150000 --at tprobe=0.3m -j 3 --out build/signoff/review.overrange.fullscale; } \
	  | tee records/overrange.txt

record-servo: layout
	$(RECORD_RUN) servo_loop --corner tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc --at search=0,1 -j 6 \
	  --out build/signoff/review.servo | tee records/servo.txt

# The search with and without the CSA at the locked corners: the trim bench drives the shaper from a source that
# has settled, the channel from a CSA still settling after reset. Equal codes show that the search does not see it.
LOCKED_CORNERS := tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc
record-settle: cosim layout
	{ $(RECORD_RUN) trim --corner $(LOCKED_CORNERS) --samples 0 -j 5 --out build/signoff/review.settle.trim; \
	  $(RECORD_RUN) channel --corner $(LOCKED_CORNERS) -j 5 --out build/signoff/review.settle.channel; } \
	  | tee records/settle.txt

# ENC against detector capacitance at 1 and 5 nA of leakage, for the datasheet
record-enc-cdet: layout
	$(RECORD_RUN) enc --corner $(LOCKED_CORNERS) --at cdet=5p,10p,20p,30p,40p --at ileak=1n,5n -j 3 \
	  --out build/signoff/review.enc_cdet | tee records/enc_cdet.txt

# The model fitted at each locked corner: its whole linearity curve and the calibration over untrimmed offsets
MODEL_RECORD_DIR := build/signoff/review.model
MODEL_RECORD_RUN := signoff sim signoff/topqcal.toml model --corner $(LOCKED_CORNERS) --at records=1 -j 2
.PHONY: record-model model-test bench-test
record-model: layout
	$(MODEL_RECORD_RUN) --out $(MODEL_RECORD_DIR)
	{ echo "From the real-number model, fitted at each corner by: $(MODEL_RECORD_RUN)"; \
	  for corner in tt slow_cold fast_hot slow_cold_lowrc fast_hot_highrc; do \
	    grep '^model linearity' $(MODEL_RECORD_DIR)/spec/model/$${corner}_records_1.0/command.log || exit 1; \
	  done; } > records/model_linearity.txt
	{ echo "From the real-number model, fitted at each corner by: $(MODEL_RECORD_RUN)"; \
	  for corner in tt slow_cold fast_hot slow_cold_lowrc fast_hot_highrc; do \
	    grep '^model calibration' $(MODEL_RECORD_DIR)/spec/model/$${corner}_records_1.0/command.log || exit 1; \
	  done; } > records/model_calibration.txt

model-test:
	TMPDIR=/tmp python3 model/test_run_model.py

bench-test:
	python3 benches/test_tcode_bench.py

BLOCK_RUN = signoff sim records/blocks.toml

record-vtref-loop:
	$(BLOCK_RUN) vtref_loop --corner tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc -j 5 \
	  --out build/signoff/blocks.vtref_loop | tee records/vtref_loop.txt

record-comparator-block:
	$(BLOCK_RUN) comparator_block --corner tt,slow_cold,fast_hot,slow_cold_lowrc,fast_hot_highrc -j 5 \
	  --out build/signoff/blocks.comparator_block | tee records/comparator_block.txt

record-comparator-offset:
	$(BLOCK_RUN) comparator_offset --corner tt -j 4 --out build/signoff/blocks.comparator_offset | tee records/comparator_offset.txt

# LAYOUT
# Magic draws the CSA core from layout/csa.tcl with the kit's device generators. The GDS is built, never committed.
LAYOUT_DIR := build/layout
CLEAN_DIRS += $(LAYOUT_DIR)

.PHONY: layout layout-png
layout:
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/csa.gds
	CSA_LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/csa.tcl > $(LAYOUT_DIR)/magic.log 2>&1 </dev/null
	@grep -q '^wrote $(LAYOUT_DIR)/csa.gds$$' $(LAYOUT_DIR)/magic.log || { grep -i error $(LAYOUT_DIR)/magic.log; exit 1; }

layout-png: layout
	klayout -zz -r layout/png.py
