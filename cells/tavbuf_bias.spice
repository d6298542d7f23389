* Tavbuf bias reference

.subckt tavbuf_bias pbias enable enable_b fast fast_b vdd vss

* header
xmhb vdd_b enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ reference rail, leaks little at L = 0.18

* constant-gm loop
xmpa ngate pgate vdd_b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ low gate drive leaves the loop headroom at 1.62 V
xmpb pgate pgate vdd_b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.6 as=5.6 pd=41.12 ps=41.12 $ diode, matched to MPA
xmna ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode, weak inversion
xmnb pgate ngate nsrc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.6 as=11.6 pd=41.12 ps=82.32 $ four units of MNA
xrb nsrc vss sky130_fd_pr__res_generic_po w=1 l=39.170 $ sets gm of MNA, same poly as RDD1

* output branch
xmnc pbias_diode ngate vss vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=7 ad=11.3 as=11.3 pd=82.26 ps=82.26 $ copies the loop current
xmpd pbias_diode pbias_diode vdd_b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=5.6 as=8.6 pd=41.12 ps=61.72 $ diode, same finger as MP1

* noise filter
* The reference's own noise reaches the stage-1 drain through MP1, fifteen times
* multiplied, and sets the noise figure. Filter it at about 1 MHz, and bypass the
* resistor while fast is high, so that the bias still settles within the wake. The top
* level drives fast with mute, which holds from power-down until the output is live.
xrfilter pbias_diode pbias vss sky130_fd_pr__res_high_po w=1 l=140 $ about 47 kohm
xcfilter vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor of about 3 pF in inversion, to vdd so that MP1's gate follows its source
xmbypass_n pbias_diode fast pbias vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.4 as=2.9 pd=10.56 ps=21.16 $ bypass, a few hundred ohms with the pfet
xmbypass_p pbias_diode fast_b pbias vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.8 as=5.8 pd=20.56 ps=41.16 $ bypass, passes the bias near vdd - 0.9 V

* start-up
xmsu start vss vdd_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmsd start ngate vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ overpowers MSU once running
xmst pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the loop

* power-down clamps
* Park pbias low, not at vdd. MPD then pulls it up with its full diode current and the bias
* settles within 25 ns at every corner, where the slew of MNC's 0.2 mA from vdd took 39 ns.
* MP1 is held off by its header meanwhile.
xmpark pbias enable_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parks pbias at ground, so that MPD pulls it up fast at enable
xmpgoff pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the loop off
xmnoff ngate enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.14 pd=2.58 ps=1.28 $ empties the diode
xmsoff start enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.14 pd=2.58 ps=1.28 $ holds start low

.ends tavbuf_bias
