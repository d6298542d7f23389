Tavbuf disable with the clock stopped

* The clock stops 10 ns before en falls, and the amplifier must still power down.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice
.include $ROOT/benches/wake_fixture.spice
.param t_tone = 0 t_step = 1u in_step = 0 out_step = 0

* clock, stopped low at 1000 ns
vclock clock_free 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
bclock clock_source 0 v = time < 1000n ? v(clock_free) : 0
venable enable_source 0 pwl(0 0 700.2n 0 700.3n {vdd} 1010.2n {vdd} 1010.3n 0)

.control
set num_threads=1
tran 20p 1250n
set wr_vecnames
wrdata idle.txt i(vdd)
.endc

.end
