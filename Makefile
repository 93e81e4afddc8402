CLEAN_DIRS :=
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test channel records plots
all: cosim

# TESTS
# Every configuration in signoff/ is run whole. The pending list is printed after the verdicts.
test: cosim
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo; echo "== signoff/pending"; cat signoff/pending; exit $$status

channel: cosim
	signoff sim signoff/topqcal.toml channel --corner tt

# PLOTS
# doc/*.png are drawn by doc/plots.py from the waveforms of the last make test.
plots:
	python3 doc/plots.py


# SEARCH LOGIC
# vlnggen names the library after the first source ending in .v, so the wrapper
# goes in through a .v link and -sv keeps it SystemVerilog. Without
# --x-initial-edge a rst_n that is low from time zero resets nothing until the
# first clock edge.
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/trim_search_cosim.so
COSIM_SOURCES := rtl/trim_search_cosim.sv rtl/trim_search.sv
CLEAN_DIRS += $(COSIM_DIR)

.PHONY: cosim cosim-smoke logic-lint

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES) Makefile
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/trim_search_cosim.sv $(COSIM_DIR)/trim_search_cosim.v
	cd $(COSIM_DIR) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- -sv --x-initial-edge --top-module trim_search_cosim \
	  trim_search_cosim.v ../../rtl/trim_search.sv > vlnggen.log 2>&1
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "no $@ after vlnggen"; exit 1; }

cosim-smoke: $(COSIM_LIB)
	ngspice -b tests/cases/cosim_smoke.sp > $(COSIM_DIR)/smoke.log 2>&1
	@grep -E '^[a-z_]+ = ' $(COSIM_DIR)/smoke.log
	@grep -q '^failures = 0$$' $(COSIM_DIR)/smoke.log

logic-lint:
	verilator --lint-only -Wall rtl/trim_search.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/trim_search.sv; synth -top trim_search; check -assert"

# CLEAN
.PHONY: clean
clean:
	rm -rf $(CLEAN_DIRS)

# REVIEW RECORDS
# Runs too long or too many for CI. Each writes a small text record in records/, kept in the repository.
RECORD_CONFIG := records/review.toml
RECORD_RUN = signoff sim $(RECORD_CONFIG)

.PHONY: record-loopgain record-doublepulse record-comparator record-trimdac record-trimcase record-longreset
records: record-loopgain record-doublepulse record-comparator record-trimdac record-trimcase record-longreset

record-loopgain:
	$(RECORD_RUN) loop --corner tt --at shift=0,0.3,0.6 | tee records/loopgain.txt
	$(RECORD_RUN) loop --corner slow_cold --at shift=0,0.3,0.5 | tee -a records/loopgain.txt
	$(RECORD_RUN) loop --corner fast_hot --at shift=0,0.3,0.6 | tee -a records/loopgain.txt

record-doublepulse:
	for corner in tt slow_cold fast_hot; do $(RECORD_RUN) doublepulse --corner $$corner; done | tee records/doublepulse.txt

record-comparator:
	for corner in tt slow_cold fast_hot; do \
	  $(RECORD_RUN) comparator --corner $$corner --out build/signoff/review.comparator.$$corner > build/comparator.$$corner.log 2>&1 & \
	done; wait
	cat build/comparator.tt.log build/comparator.slow_cold.log build/comparator.fast_hot.log | tee records/comparator.txt

record-trimdac:
	for corner in tt slow_cold fast_hot; do $(RECORD_RUN) trimdac --corner $$corner; done | tee records/trimdac.txt

record-trimcase: cosim
	$(RECORD_RUN) trimcase --corner tt | tee records/trimcase.txt

record-longreset: cosim
	$(RECORD_RUN) longreset --corner tt --at trst=10m | tee records/longreset.txt
