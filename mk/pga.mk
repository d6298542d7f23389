# Tavbuf-PGA runs outside CI

PGA_CONFIG := signoff/tavbuf_pga.toml
PGA_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CODE ?= 3

.PHONY: pga-sizing pga-sizing-corners pga-typical pga-corners pga-mismatch-ss-hot pga-wake-cases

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

# The sp mismatch rows of code 0 at ss_hot, with the fixed seeds of signoff
pga-mismatch-ss-hot: all
	@echo "running the sp mismatch rows of Tavbuf-PGA at ss_hot"
	signoff sim $(PGA_CONFIG) sp --corner ss_hot -j 2 --out build/pga_mismatch | tee build/pga_mismatch.txt

# A code in the wake's charge window, at the five corners
pga-wake-cases: all
	@echo "running the variant's wake cases at $(PGA_CORNERS)"
	signoff sim benches/pga/cases/cases.toml wake_code_in_window --corner $(PGA_CORNERS) \
	  --samples 0 --at code=3 -j 2 --out build/pga_cases | tee build/pga_cases.txt
