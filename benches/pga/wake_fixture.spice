* Variant wake bench fixture

* The including deck defines clock_source, enable_source, gain0_source and
* gain1_source, and includes the top level and a sequencer.

* supply
vdd vdd 0 {vdd}

* clock, enable and gain pins through their source resistances
rclock clock_source clk 50
renable enable_source en 50
rgain0 gain0_source gain0 1k
rgain1 gain1_source gain1 1k

* reset released at 25 ns, between clock edges
vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})
rreset reset_source rst_n 50

* tone
* A 20 mV open-circuit amplitude behind 50 ohms is -30 dBm available.
vsource source_open 0 sin(0 20m 100meg 0)
rsource source_open source_side 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p

* device
xdut rf_in rf_out en clk rst_n gain0 gain1 ready vdd 0 tavbuf_pga

* load
cpad_out rf_out 0 1p
cblock_out rf_out load_open 1n
rload load_open 0 50
