# Tavbuf wake cases

# make wake-cases runs these three at typical, and the power-on and re-enable wakes of
# signoff/tavbuf.toml beside them.
include = "signoff/tavbuf.limits.toml"
name = "tavbuf_cases"

[library]
cells = ["tavbuf_core", "tavbuf_bias", "tavbuf_preset", "tavbuf_ctrl"]
schematic = "cells/{cell}.spice"

# drawn blocks, simulated as extracted
# Every bench runs on the project's own extraction, Magic's netlist with each
# transistor's gate stripes merged (make extracted), since one device per stripe makes a wake
# run take over 10 minutes. signoff checks it against the schematic and Magic's capacitance.
[[cell]]
name = "tavbuf_core"
layout = "build/gds/tavbuf_core.gds"
extracted = "build/extracted/tavbuf_core_merged.spice"
parasitics = "c"

[[cell]]
name = "tavbuf_bias"
layout = "build/gds/tavbuf_bias.gds"
extracted = "build/extracted/tavbuf_bias_merged.spice"
parasitics = "c"

[[bench]]
name = "wake_keeper_high"
deck = "benches/cases/wake_keeper_high.sp"
post = "python3 -m tavbuf.post_wake"
minutes = 15

[[bench]]
name = "wake_keeper_low"
deck = "benches/cases/wake_keeper_low.sp"
post = "python3 -m tavbuf.post_wake"
minutes = 15

[[bench]]
name = "wake_clock_stop"
deck = "benches/cases/wake_clock_stop.sp"
post = "python3 -m tavbuf.post_idle"
minutes = 25

