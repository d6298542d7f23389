Tavbuf idle bench

* Whole circuit on transistors, with the sequencer as its synthesised netlist, so that the
* power-down current includes the logic. The kit cells of the sequencer and of the gate drives
* are the kit's layouts as Magic extracts them, with junction areas and capacitance, and the
* sequencer's nets carry a wire estimate (make kit-cells).
.include $ROOT/build/kit_cells/kit_cells.spice
.include $ROOT/build/kit_cells/tavbuf_seq.spice
.include $ROOT/build/kit_cells/tavbuf_ctrl.spice
.include $ROOT/build/kit_cells/tavbuf.spice

* power-down timing
* The clock stops after the power-on charge and starts again 250 ns before the end, and the
* last 200 ns are read. With en low the gated clock is off, so the stop leaves the analog state
* alone, and ngspice takes steps of up to 10 us while the stage-1 rail and the ports settle.
* The output keeper's level moves with the current that it takes from the port, so the port
* and the keeper settle together with a time constant of about 370 us at slow devices,
* 1.98 V and 85 C. The post step fails a run whose current still moves over the stop's end.
* On the long steps the trapezoidal rule's current alternates from point to point, so the
* stop is judged by sums over whole steps, and the figure comes from the clock's short steps.
.param t_end = 5m
.param t_restart = {t_end - 250n}
.csparam t_end = {t_end}

* supply
vdd vdd 0 {vdd}

* clock, 100 MHz through 50 ohms with 100 ps edges, for 600 ns and again from t_restart
vclock_start clock_start 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 60)
vclock_end clock_source clock_start pulse(0 {vdd} {t_restart} 100p 100p 4.9n 10n)
rclock clock_source clk 50

* reset released at 25 ns, between clock edges, enable held low
vreset reset_source 0 pwl(0 0 25n 0 25.1n {vdd})
rreset reset_source rst_n 50
renable en 0 50

* ports
rsource source_side 0 50
cblock_in source_side rf_in 1n
cpad_in rf_in 0 1p
xdut rf_in rf_out en clk rst_n ready vdd 0 tavbuf_extracted_cells
cpad_out rf_out 0 1p
cblock_out rf_out load_side 1n
rload load_side 0 50

.control
set num_threads=1
tran 1n $&t_end 0 10u
set wr_vecnames
wrdata idle.txt i(vdd) v(clk)
.endc

.end
