Tavbuf wake bench

* Whole circuit on transistors, with the sequencer's RTL running in d_cosim.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 0 t_step = 1u in_step = 0 out_step = 0

* clock, 100 MHz with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* enable after the power-on charge
* en rises 200 ps after a clock edge, so that the first synchroniser flop misses it
* and the whole latency is included.
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd})

.control
set num_threads=1
tran 20p 1350n
set wr_singlescale
set wr_vecnames
* ready is a port of tavbuf, so it is probed as the fixture's own net
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
