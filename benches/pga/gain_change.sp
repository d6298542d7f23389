Tavbuf-PGA gain-change bench

* Whole variant on transistors, with the sequencer's RTL running in d_cosim. After the
* power-on charge and a wake at code 0, the gain pins step through the codes
* 0, 2, 0, 1, 3 and 1, one change every t_segment.
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/pga/wake_fixture.spice
* Give each change 400 ns. The charge window ends 80 ns after the code's edge, so the
* settled window, the last 80 ns, starts 240 ns after the release. With the buffer's soft
* start the input settles slowly after a change's short window, and at ss_cold the gain still
* moved 0.10 dB per 100 ns 140 ns after the release.
.param t_first = 950.2n t_segment = 400n t_edge = 100p

* clock, 100 MHz with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)

* enable after the power-on charge, 200 ps after a clock edge
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd})

* gain pins, each change 200 ps after a clock edge
vgain1 gain1_source 0 pwl(0 0 {t_first} 0 {t_first + t_edge} {vdd}
+ {t_first + t_segment} {vdd} {t_first + t_segment + t_edge} 0
+ {t_first + 3 * t_segment} 0 {t_first + 3 * t_segment + t_edge} {vdd}
+ {t_first + 4 * t_segment} {vdd} {t_first + 4 * t_segment + t_edge} 0)
vgain0 gain0_source 0 pwl(0 0 {t_first + 2 * t_segment} 0 {t_first + 2 * t_segment + t_edge} {vdd})

* The run's stop time is t_first + 5 t_segment, written out because a control
* block does not evaluate parameters.
.control
set num_threads=1
tran 20p 2950.2n
set wr_singlescale
set wr_vecnames
wrdata gain_change.txt v(en) v(source_open) v(load_open) v(xdut.amp_on) v(xdut.charge) v(xdut.mute) v(ready) v(gain0) v(gain1)
.endc

.end
