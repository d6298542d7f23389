# Tavbuf wake cases

# make wake-cases runs these three at typical, and the power-on and re-enable wakes of
# signoff/tavbuf.toml beside them.
include = "signoff/tavbuf.limits.toml"
name = "tavbuf_cases"

[library]
cells = ["tavbuf_core", "tavbuf_bias", "tavbuf_preset", "tavbuf_ctrl"]
schematic = "cells/{cell}.spice"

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
minutes = 15

