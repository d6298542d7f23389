Tavbuf wake after 10 us of power-down

* The amplifier runs, powers down for 10 us, and wakes again. The tone starts only before
* the second wake, so that the long power-down runs at large time steps.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 10.8u t_step = 20u in_step = 0 out_step = 0

* clock and enable
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd} 1000.2n {vdd} 1000.3n 0
+ 11000.2n 0 11000.3n {vdd})

.control
set num_threads=1
tran 20p 11650n 0 200p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
