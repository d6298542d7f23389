Tavbuf-PGA wake bench

* Whole variant on transistors, with the sequencer's RTL running in d_cosim.
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/pga/wake_fixture.spice
.param code=0

* clock, 100 MHz with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* gain pins held at the code from time zero
vgain0 gain0_source 0 {vdd * (code - 2 * floor(code / 2))}
vgain1 gain1_source 0 {vdd * floor(code / 2)}

* enable after the power-on charge
* en rises 200 ps after a clock edge, so that the first synchroniser flop misses it
* and the whole latency is included.
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd})

.control
set num_threads=1
tran 20p 1350n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
