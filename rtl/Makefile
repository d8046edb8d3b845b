# juramp RTL: lint, synthesis check and the ngspice d_cosim model.
#
#   make lint    Verilator --lint-only -Wall on every top
#   make synth   Yosys (read_slang) synthesis, fails on any latch
#   make cosim   ../build/seq/juramp_seq_cosim.so for ngspice d_cosim
#   make bench   the self-checking bench and the reset test in Icarus, as signoff's seq bench runs them
#   make clean   remove ../build/seq

NGSPICE   ?= ngspice
VERILATOR ?= verilator
YOSYS     ?= yosys
JOBS      ?= 2

BUILD   := $(abspath ../build)
SEQ_DIR := $(BUILD)/seq
SEQ_SO  := $(SEQ_DIR)/juramp_seq_cosim.so

SEQ_SRCS   := juramp_seq.sv
COSIM_SRCS := $(SEQ_SRCS) juramp_seq_cosim.sv

.PHONY: all lint synth cosim bench clean
all: lint synth cosim

lint:
	$(VERILATOR) --lint-only -Wall --top-module juramp_seq $(SEQ_SRCS)
	$(VERILATOR) --lint-only -Wall --top-module juramp_seq_cosim $(COSIM_SRCS)

# check -assert fails on multiple drivers or loops; the select fails on
# any latch cell, before or after technology mapping.
SYNTH_SCRIPT := read_slang $(abspath $(SEQ_SRCS)); synth -top juramp_seq; \
  check -assert; select -assert-none t:$$*latch* t:$$_DLATCH*; \
  tee -q -o $(SEQ_DIR)/synth_stat.txt stat

synth:
	mkdir -p $(SEQ_DIR)
	$(YOSYS) -q -l $(SEQ_DIR)/synth.log -p '$(SYNTH_SCRIPT)'

cosim: $(SEQ_SO)

# ngspice's vlnggen names its output after the first *.v argument and
# ignores *.sv (it would write a hidden ".so"), so the wrapper is passed
# through a .v link. It always exits 0, hence the explicit file test.
# Built from scratch in a private directory: vlnggen refuses to run
# where an inputs.h from an earlier run is left.
# --x-initial-edge: the first evaluation sees pd/rst_n already asserted as a
# clear edge, so the model starts in OFF like the silicon, not in the
# all-zero code until the first clock edge.
$(SEQ_SO): $(COSIM_SRCS) Makefile
	rm -rf $@ $(SEQ_DIR)/vlnggen
	mkdir -p $(SEQ_DIR)/vlnggen
	ln -s $(abspath juramp_seq_cosim.sv) $(SEQ_DIR)/vlnggen/juramp_seq_cosim.v
	cd $(SEQ_DIR)/vlnggen && $(NGSPICE) vlnggen -- \
	  --build-jobs $(JOBS) --x-initial-edge --top-module juramp_seq_cosim \
	  juramp_seq_cosim.v $(abspath $(SEQ_SRCS)) \
	  </dev/null >build.log 2>&1 || { cat build.log; exit 1; }
	@test -f $(SEQ_DIR)/vlnggen/juramp_seq_cosim.so || \
	  { cat $(SEQ_DIR)/vlnggen/build.log; \
	    echo "vlnggen produced no juramp_seq_cosim.so"; exit 1; }
	cp $(SEQ_DIR)/vlnggen/juramp_seq_cosim.so $@

bench:
	cd .. && python3 benches/seq.py --dir $(SEQ_DIR)/bench

clean:
	rm -rf $(SEQ_DIR)
