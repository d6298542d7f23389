Tavbuf-PGA idle bench

* Whole variant on transistors, with the sequencer as its synthesised netlist on the
* kit's cells, so that the power-down current includes the logic.
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/build/seq/tavbuf_seq.spice
.param code=3

* supply
vdd vdd 0 {vdd}

* clock, 100 MHz through 50 ohms with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* reset released at 25 ns, between clock edges, enable held low
vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})
rreset reset_source rst_n 50
renable en 0 50

* gain pins held at the code through 1 kohm
vgain0 gain0_source 0 {vdd * (code - 2 * floor(code / 2))}
vgain1 gain1_source 0 {vdd * floor(code / 2)}
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k

* ports
rsource source_side 0 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p
xdut rf_in rf_out en clk rst_n gain0 gain1 ready vdd 0 tavbuf_pga
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1
tran 1n 1000n
set wr_vecnames
wrdata idle.txt i(vdd)
.endc

.end
