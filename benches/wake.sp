Tavbuf wake bench

* Whole circuit on transistors, with the sequencer's RTL running in d_cosim.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/benches/seq_cosim.spice

* supply
vdd vdd 0 {vdd}

* clock, 100 MHz through 50 ohms with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* reset released after 20 ns
vreset reset_source 0 pwl(0 0 20n 0 20.1n {vdd})
rreset reset_source rst_n 50

* enable
* en rises 200 ps after a clock edge, so that the first synchroniser flop misses it
* and the whole latency is included.
.param t_en = 700.2n
venable enable_source 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
renable enable_source en 50

* tone
* A 20 mV open-circuit amplitude behind 50 ohms is -30 dBm available.
vsource tone_source 0 sin(0 20m 100meg)
rsource tone_source source_side 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p

* device
xdut rf_in rf_out en clk rst_n ready vdd 0 tavbuf

* load
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1
tran 20p 1350n
wrdata wake.txt v(en) v(tone_source) v(load_side) i(vdd)
.endc

.end
