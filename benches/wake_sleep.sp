Tavbuf wake after a long power-down

* Whole circuit on transistors. The run starts from the power-down operating point, the
* steady state of a sleep long against the keepers' time constant of about 0.4 ms, so both
* blocking capacitors start at the keepers' own levels. The RTL cannot start in the
* power-down state that follows its power-on charge, so the sequencer replays the RTL's own
* edges of a wake (make seq-edges).
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_replay.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 0 t_step = 1 in_step = 0 out_step = 0

* clock held low, since the replay needs none
vclock clock_source 0 0

* enable at the replay's en edge
venable enable_source 0 pwl(0 0 60.15n 0 60.25n {vdd})

.control
set num_threads=1
tran 25p 710n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
