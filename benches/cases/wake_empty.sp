Tavbuf wake with empty blocking capacitors

* Both capacitors start empty, as at power-on, and the sequencer's power-on charge must
* fill them before en rises.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 0 t_step = 1u in_step = 0 out_step = 0
.ic v(rf_in) = 0 v(source_side) = 0 v(rf_out) = 0 v(load_side) = 0

* clock and enable
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd})

.control
set num_threads=1
tran 20p 1350n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
