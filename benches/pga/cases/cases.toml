# Tavbuf-PGA wake cases

# make pga-wake-cases runs these at typical, outside CI.
include = "signoff/tavbuf.limits.toml"
name = "tavbuf_pga_cases"

[library]
cells = ["tavbuf_pga_core", "tavbuf_bias", "tavbuf_preset", "tavbuf_ctrl", "tavbuf_pga_ctrl"]
schematic = "cells/{cell}.spice"

# drawn bias, simulated as extracted
[[cell]]
name = "tavbuf_bias"
layout = "build/gds/tavbuf_bias.gds"
extracted = "build/extracted/tavbuf_bias_merged.spice"
parasitics = "c"

# A code in the wake's charge window
# The code changes from 0 to 3 four clock edges after en and restarts the charge window.
[[bench]]
name = "wake_code_in_window"
deck = "benches/pga/cases/wake_code_in_window.sp"
post = "python3 -m tavbuf.post_wake --code-step 3"
minutes = 25
