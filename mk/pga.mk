# Tavbuf-PGA runs outside CI

PGA_CONFIG := signoff/tavbuf_pga.toml
PGA_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

# Runs at once outside CI
PGA_JOBS ?= 3
CODE ?= 3

.PHONY: pga-sizing pga-sizing-corners pga-typical pga-corners pga-mismatch-ss-hot pga-crossings pga-results \
  pga-wake-cases pga-sleep-crossings

# Sizing report of one code at typical, equations and nodal solution against the sizing deck
# Give COMPARE as the post.log of an sp run at the same code to add the bench's column.
pga-sizing:
	$(PYTHON) -m tavbuf.sizing --code $(CODE) $(if $(COMPARE),--compare $(COMPARE))

# The same figures and the DC levels against code 0 at the five corners
pga-sizing-corners:
	$(PYTHON) -m tavbuf.sizing --code $(CODE) --corners

# The variant's benches at tt, every code of its rows included
PGA_BENCHES := sp noise wake idle startup gain_change model logic flow
pga-typical: all
	@echo "running $(PGA_BENCHES) of Tavbuf-PGA at tt"
	signoff sim $(PGA_CONFIG) $(PGA_BENCHES) --corner tt --samples 0 -j 4 --out build/pga_typical \
	  | tee build/pga_typical.txt

# sp at codes 0 to 3 at the five corners
pga-corners: all
	@echo "running sp of Tavbuf-PGA at $(PGA_CORNERS)"
	signoff sim $(PGA_CONFIG) sp --corner $(PGA_CORNERS) --samples 0 -j 2 --out build/pga_corners \
	  | tee build/pga_corners.txt

# Crossings of the specification's ranges, codes 0 to 3 on sp and codes 0 and 3 on the wake
# The table is written also when a row misses, and the target then fails with signoff's status.
PGA_NETLIST_NOTE := The bias is its extracted netlist of make extracted, and the variant's core, \
  the preset and the gate drives are schematic, which is why signoff labels the runs schematic.
PGA_CROSSINGS_NOTE := These figures come from make pga-crossings (benches/crossings/crossings_pga.toml), \
  one run of each bench at each corner and code. A column named code=N holds the rows at that code. \
  $(PGA_NETLIST_NOTE) The stretch bandwidth row binds at tt only.
PGA_MISMATCH_NOTE := These figures come from make pga-mismatch-ss-hot \
  (benches/mismatch/mismatch_pga.toml), with the fixed seeds of signoff, the locked rows at code 0 \
  and the rows named code3 at code 3. $(PGA_NETLIST_NOTE)
pga-crossings: all
	@echo "running sp, startup and wake of Tavbuf-PGA at $(CROSSINGS)"
	signoff sim benches/crossings/crossings_pga.toml sp startup wake --corner $(CROSSINGS) \
	  --samples 0 -j $(PGA_JOBS) --out build/pga_crossings | tee build/pga_crossings.txt; status=$$?; \
	$(PYTHON) mk/values_table.py build/pga_crossings/spec/values.csv doc/crossings_pga.rst \
	  "Crossings of Tavbuf-PGA" "$(PGA_CROSSINGS_NOTE)" build/pga_crossings.txt && exit $$status

# The sp and wake mismatch rows at ss_hot at codes 0 and 3, with the fixed seeds of signoff
pga-mismatch-ss-hot: all
	@echo "running the sp and wake mismatch rows of Tavbuf-PGA at ss_hot, codes 0 and 3"
	signoff sim benches/mismatch/mismatch_pga.toml sp wake --corner ss_hot -j $(PGA_JOBS) \
	  --out build/pga_mismatch | tee build/pga_mismatch.txt; status=$$?; \
	$(PYTHON) mk/values_table.py build/pga_mismatch/spec/values.csv doc/mismatch_ss_hot_pga.rst \
	  "Mismatch of Tavbuf-PGA at ss_hot" "$(PGA_MISMATCH_NOTE)" build/pga_mismatch.txt && exit $$status

# Datasheet table and curves of the variant from a signoff output folder, CI's by default
# Give PGA_NOISE_RUNS and PGA_GAIN_CHANGE_RUNS where the noise runs and the gain-change run at tt
# are kept apart.
PGA_NOISE_RUNS ?= $(PGA_RUNS)
PGA_GAIN_CHANGE_RUNS ?= $(PGA_RUNS)
pga-results:
	$(PYTHON) -m tavbuf.pga_results --runs $(PGA_RUNS) --noise-runs $(PGA_NOISE_RUNS) \
	  --gain-change-runs $(PGA_GAIN_CHANGE_RUNS) --table doc/pga_results.rst --plots $(PLOTS_DIR)

# A code in the wake's charge window, at the five corners
pga-wake-cases: all
	@echo "running the variant's wake cases at $(PGA_CORNERS)"
	signoff sim benches/pga/cases/cases.toml wake_code_in_window --corner $(PGA_CORNERS) \
	  --samples 0 --at code=3 -j 2 --out build/pga_cases | tee build/pga_cases.txt

# Wake after a long power-down at the 27 crossings, at code 0, as make sleep-crossings-tavbuf
PGA_SLEEP_NOTE := These figures come from make pga-sleep-crossings, one run of the variant's wake_sleep \
  bench at code 0 at each crossing, started from the power-down operating point. A column named \
  ss_hot holds slow devices with high resistors and capacitors, one named ff_hot fast devices with \
  low ones, and tt typical ones, each at the supply and temperature that the column gives. \
  $(PGA_NETLIST_NOTE)
pga-sleep-crossings: all
	@echo "running the wake_sleep of Tavbuf-PGA at the 27 crossings"
	signoff sim $(PGA_CONFIG) wake_sleep $(SLEEP_CROSSINGS) --samples 0 -j $(SLEEP_JOBS) \
	  --out build/pga_sleep_crossings | tee build/pga_sleep_crossings.txt
	$(PYTHON) mk/values_table.py build/pga_sleep_crossings/spec/values.csv doc/crossings_sleep_pga.rst \
	  "Wake of Tavbuf-PGA after a long power-down" "$(PGA_SLEEP_NOTE)" build/pga_sleep_crossings.txt
