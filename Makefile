# Tavbuf build and runs

PYTHON ?= python3
CONFIG := signoff/tavbuf.toml
BENCHES := sp noise wake idle startup
export TMPDIR ?= /tmp

.PHONY: all test seq-test typical headroom sizing wake-cases signoff clean
WAKE_CASES := wake_keeper_high wake_keeper_low wake_clock_stop
WAKE_ROWS := wake_empty wake_reenable

all: seq-cosim seq-netlist

include mk/logic.mk

# tests
test: all seq-test
	$(PYTHON) -m pytest -q tests

# Run the sequencer self-check in Icarus, failing on any miss or unknown output
seq-test:
	@mkdir -p build/seq
	iverilog -g2012 -s tb_tavbuf_seq -o build/seq/tb_tavbuf_seq.vvp $(SEQ_RTL) tests/seq/tb_tavbuf_seq.sv
	cd build/seq && vvp -n tb_tavbuf_seq.vvp | tee tb_tavbuf_seq.log
	@grep -qx "failures = 0" build/seq/tb_tavbuf_seq.log
	@grep -qx "unknown_outputs = 0" build/seq/tb_tavbuf_seq.log

# benches at typical
typical: all
	@for bench in $(BENCHES); do \
	  echo "running $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

# design reports
headroom:
	$(PYTHON) -m tavbuf.headroom

sizing:
	$(PYTHON) -m tavbuf.sizing

# wake cases at typical, run side by side
wake-cases: all
	@mkdir -p build/cases
	@for case in $(WAKE_CASES); do \
	  echo "starting $$case at tt"; \
	  signoff sim benches/cases/cases.toml $$case --corner tt --samples 0 \
	    > build/cases/$$case.txt 2>&1 & \
	done; \
	for case in $(WAKE_ROWS); do \
	  echo "starting $$case at tt"; \
	  signoff sim signoff/tavbuf.toml $$case --corner tt --samples 0 \
	    > build/cases/$$case.txt 2>&1 & \
	done; wait
	@for case in $(WAKE_CASES) $(WAKE_ROWS); do grep "^$$case tt" build/cases/$$case.txt || \
	  { echo "$$case failed, see build/cases/$$case.txt"; exit 1; }; done

# sign-off
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
