# Tavbuf build and runs

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/tavbuf.toml
BENCHES := sp noise wake idle startup
export TMPDIR ?= /tmp

.PHONY: all test seq-test typical headroom sizing wake-cases crossings crossings-tavbuf sleep-crossings \
  sleep-crossings-tavbuf mismatch-ss-hot mismatch-ss-hot-tavbuf power-down-crossings signoff clean
WAKE_CASES := wake_keeper_high wake_keeper_low wake_clock_stop
WAKE_ROWS := wake_empty wake_reenable

all: seq-cosim seq-netlist seq-edges layout extracted kit-cells

include mk/logic.mk
include mk/kit_cells.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk
include mk/pga.mk

# tests
test: all seq-test model-test
	$(PYTHON) -m pytest -q tests

# Run the sequencer self-check in Icarus, failing on any miss or unknown output
seq-test:
	@mkdir -p build/seq
	iverilog -g2012 -s tb_tavbuf_seq -o build/seq/tb_tavbuf_seq.vvp $(SEQ_RTL) tests/seq/tb_tavbuf_seq.sv
	cd build/seq && vvp -n tb_tavbuf_seq.vvp | tee tb_tavbuf_seq.log
	@grep -qx "failures = 0" build/seq/tb_tavbuf_seq.log
	@grep -qx "unknown_outputs = 0" build/seq/tb_tavbuf_seq.log

# benches at typical
# Run every bench of the configuration at tt side by side, then print each row with its limit.
TYPICAL_BENCHES := sp noise wake idle startup wake_empty wake_reenable model logic flow
typical: all
	@echo "running $(TYPICAL_BENCHES) at tt"
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0 -j 4 --out build/typical \
	  | tee build/typical.txt
	@echo "rows at tt (build/typical/spec/values.csv)"
	@$(PYTHON) mk/results_table.py build/typical/spec/values.csv --corner tt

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

# crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold,ff_hot_lowv,ss_rc_low,ff_rc_high
NETLIST_NOTE := The core and the bias are the extracted netlists of make extracted, and the \
  preset and gate drives are schematic, which is why signoff labels the runs schematic.
CROSSINGS_NOTE := These figures come from make crossings, one run of each bench at each corner. \
  $(NETLIST_NOTE) The stretch bandwidth row binds at tt only.
MISMATCH_NOTE := These figures come from make mismatch-ss-hot, with the fixed seeds of signoff. \
  $(NETLIST_NOTE)
# Both IPs, the variant's in mk/pga.mk
crossings: crossings-tavbuf pga-crossings

crossings-tavbuf: all
	@echo "running sp, startup and wake at $(CROSSINGS)"
	signoff sim benches/crossings/crossings.toml sp startup wake --corner $(CROSSINGS) \
	  --samples 0 --out build/crossings | tee build/crossings.txt
	$(PYTHON) mk/values_table.py build/crossings/spec/values.csv doc/crossings.rst \
	  "Crossings" "$(CROSSINGS_NOTE)" build/crossings.txt

# wake after a long power-down at the crossings, outside CI
# The corners lend their devices and passives, and --at sets every supply and temperature, so
# the runs cover tt, ss and ff devices at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C.
SLEEP_CROSSINGS := --corner tt,ss_hot,ff_hot --at vdd=1.62,1.8,1.98 --at temp=-40,27,85
SLEEP_JOBS ?= 6
SLEEP_NOTE := These figures come from make sleep-crossings, one run of the wake_sleep bench at \
  each crossing, started from the power-down operating point. A column named ss_hot holds slow \
  devices with high resistors and capacitors, one named ff_hot fast devices with low ones, and \
  tt typical ones, each at the supply and temperature that the column gives. $(NETLIST_NOTE)
# Both IPs, the variant's in mk/pga.mk
sleep-crossings: sleep-crossings-tavbuf pga-sleep-crossings

sleep-crossings-tavbuf: all
	@echo "running wake_sleep at the 27 crossings"
	signoff sim $(CONFIG) wake_sleep $(SLEEP_CROSSINGS) --samples 0 -j $(SLEEP_JOBS) \
	  --out build/sleep_crossings | tee build/sleep_crossings.txt
	$(PYTHON) mk/values_table.py build/sleep_crossings/spec/values.csv doc/crossings_sleep.rst \
	  "Wake after a long power-down" "$(SLEEP_NOTE)" build/sleep_crossings.txt

# power-down at every crossing, outside CI
# 27 idle runs of about 8 minutes each, three at a time unless POWER_DOWN_JOBS says otherwise.
POWER_DOWN_JOBS ?= 3
POWER_DOWN_CORNERS := ss_1v98_85c ss_1v98_27c ss_1v98_m40c ss_1v8_85c ss_1v8_27c ss_1v8_m40c ss_hot \
  ss_1v62_27c ss_cold tt_1v98_85c tt_1v98_27c tt_1v98_m40c tt_1v8_85c tt tt_1v8_m40c tt_1v62_85c \
  tt_1v62_27c tt_1v62_m40c ff_hot ff_1v98_27c ff_cold ff_1v8_85c ff_1v8_27c ff_1v8_m40c ff_1v62_85c \
  ff_1v62_27c ff_1v62_m40c
empty :=
space := $(empty) $(empty)
comma := ,

power-down-crossings: all
	@echo "running idle at the 27 crossings of supply, temperature and process"
	signoff sim benches/crossings/power_down.toml idle --corner $(subst $(space),$(comma),$(strip $(POWER_DOWN_CORNERS))) \
	  --samples 0 -j $(POWER_DOWN_JOBS) --out build/power_down | tee build/power_down.txt

# mismatch at ss_hot, outside CI
# Each mismatch row keeps its own sample count (20 for sp, 10 for wake) and fixed seeds.
mismatch-ss-hot: mismatch-ss-hot-tavbuf pga-mismatch-ss-hot

mismatch-ss-hot-tavbuf: all
	@echo "running the sp and wake mismatch rows at ss_hot"
	signoff sim $(CONFIG) sp wake --corner ss_hot --out build/mismatch | tee build/mismatch.txt
	$(PYTHON) mk/values_table.py build/mismatch/spec/values.csv doc/mismatch_ss_hot.rst \
	  "Mismatch at ss_hot" "$(MISMATCH_NOTE)" build/mismatch.txt

# sign-off
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
