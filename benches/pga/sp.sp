Tavbuf-PGA S-parameters at a gain code, and the forward gain at code 0
.param code=0
.include $ROOT/cells/tavbuf_pga.spice
.include $ROOT/benches/seq_run.spice
.include $ROOT/benches/pga/controls.spice
.include $ROOT/benches/pga/ports.spice

.control
set num_threads=1

* applied code
op
set wr_vecnames
wrdata sp_code.txt v(xdut.code0) v(xdut.code1) v(vdd)

* forward
ac dec 100 1meg 10g
wrdata sp_fwd.txt v(src_in) v(port_in) v(port_out)

* reverse
alter vsrc_in acmag=0
alter vsrc_out acmag=1
ac dec 100 1meg 10g
wrdata sp_rev.txt v(src_out) v(port_in) v(port_out)

* forward at code 0
* The step is the code's gain against code 0's at the same corner and sample.
alter vsrc_in acmag=1
alter vsrc_out acmag=0
alter vgain0 dc=0
alter vgain1 dc=0
op
wrdata sp_code0_applied.txt v(xdut.code0) v(xdut.code1) v(vdd)
ac dec 100 1meg 10g
wrdata sp_code0.txt v(src_in) v(port_in) v(port_out)
.endc
.end
