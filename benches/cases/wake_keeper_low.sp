Tavbuf wake with capacitors at the keeper limit, low

* Both capacitors are charged off their level by the keeper tolerance just before en
* rises, 30 mV at the input and 60 mV at the output.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 0 t_step = 690n in_step = -30m out_step = -60m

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
