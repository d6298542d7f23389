# Tavbuf wake cases, run by make wake-cases
include = "signoff/tavbuf.limits.toml"
name = "tavbuf_cases"

[library]
cells = ["tavbuf_core", "tavbuf_bias", "tavbuf_preset", "tavbuf_ctrl"]
schematic = "cells/{cell}.spice"

[[bench]]
name = "wake_empty"
deck = "benches/cases/wake_empty.sp"
post = "python3 -m tavbuf.post_wake"
minutes = 15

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

[[bench]]
name = "wake_reenable"
deck = "benches/cases/wake_reenable.sp"
post = "python3 -m tavbuf.post_wake --after 10.8e-6"
minutes = 30
