* Wake bench fixture

* The including deck sets t_step, in_step and out_step, defines clock_source and
* enable_source, and includes the top level and a sequencer.

* supply
vdd vdd 0 {vdd}

* clock and enable through 50 ohms
rclock clock_source clk 50
renable enable_source en 50

* reset released at 25 ns, between clock edges
vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})
rreset reset_source rst_n 50

* tone
* A 20 mV open-circuit amplitude behind 50 ohms is -30 dBm available. The step sources
* stand for blocking capacitors charged off their level by in_step and out_step at t_step.
vsource tone 0 sin(0 20m 100meg {t_tone})
vstep_in tone source_open pwl(0 0 {t_step} 0 {t_step + 100p} {in_step})
rsource source_open source_side 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p

* device
xdut rf_in rf_out en clk rst_n ready vdd 0 tavbuf

* load
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
vstep_out load_side load_open pwl(0 0 {t_step} 0 {t_step + 100p} {out_step})
rload load_open 0 50
