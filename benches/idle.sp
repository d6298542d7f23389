Tavbuf idle bench

* Whole circuit on transistors, with the sequencer as its synthesised netlist on the
* kit's cells, so that the power-down current includes the logic.
.include $ROOT/cells/tavbuf.spice
.include $ROOT/build/seq/tavbuf_seq.spice

* supply
vdd vdd 0 {vdd}

* clock, 100 MHz through 50 ohms with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 50

* reset released at 25 ns, between clock edges, enable held low
vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})
rreset reset_source rst_n 50
renable en 0 50

* ports
rsource source_side 0 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p
xdut rf_in rf_out en clk rst_n ready vdd 0 tavbuf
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
