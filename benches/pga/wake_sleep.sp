Tavbuf-PGA wake after a long power-down

* Whole variant on transistors at code 0, as benches/wake_sleep.sp runs the fixed Tavbuf. The
* run starts from the power-down operating point, so both blocking capacitors start at the
* keepers' own levels, and the sequencer replays the RTL's own edges of a wake.
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_replay.spice
.include $ROOT/benches/pga/wake_fixture.spice

* clock held low, since the replay needs none
vclock clock_source 0 0

* gain pins at code 0, as the replay holds the applied code
vgain0 gain0_source 0 0
vgain1 gain1_source 0 0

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
