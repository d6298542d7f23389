Tavbuf-PGA wake with a code in the charge window

* Whole variant on transistors, with the sequencer's RTL running in d_cosim.
* The gain pins hold code 0 through power-down and change to the code, 3 by default, four
* clock edges after en, so that the code reaches the sequencer inside the wake's charge window
* and restarts it.
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/pga/wake_fixture.spice
.param code=3

* clock, 100 MHz with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* gain pins from code 0 to the given code
* Both bits change 200 ps after the clock edge 40 ns after en, as the wake's en does.
vgain0 gain0_source 0 pwl(0 0 740.2n 0 740.3n {vdd * (code - 2 * floor(code / 2))})
vgain1 gain1_source 0 pwl(0 0 740.2n 0 740.3n {vdd * floor(code / 2)})

* enable after the power-on charge
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd})

.control
set num_threads=1
tran 20p 1350n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(en) v(source_open) v(load_open) i(vdd) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready)
.endc

.end
