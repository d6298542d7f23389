Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix. An entry
marked open is not fixed yet and has a row in ``signoff/pending``. Every figure here comes from
ngspice on the schematic, from the run that showed the failure or its fix at the time, and was not
run again later unless the entry says so.

Core and bias
-------------

No headroom for MP1 at k = 1
   The wide nfet_01v8 first stage needs about 0.78 V of gate drive at 4 mA, not the 0.48 V of
   the plan's estimate. With the tap at M3's gate, M2's gate sat at 1.61 V at typical and MP1
   was in triode (S21 of -6 dB). The plan's first fallback fixed it. A 1.1 kohm pull-up at
   rf_in, behind its own header, drives 0.6 mA through RF1, so tapx sits 0.17 V below rf_in.
   M2 was widened to 600 um for a 0.55 V gate-source drop.

Short-channel stage-1 load
   pfet_01v8 at L = 0.15 to 0.25 um has about 1.3 mS of output conductance per mA near
   Vds = 0.3 V, so MP1 loaded the stage-1 drain to 100 to 150 ohms and the open-loop gain
   collapsed. MP1 went to L = 0.35 um and RDD1 to 2 kohm. M1 had the same fault at L = 0.15 um
   and went to a longer channel.

Bias loop without headroom at 1.62 V
   With MP1's unit diode inside the constant-gm loop, the PMOS took about 1.3 V at ss_cold and
   left the NMOS and RB in triode, and the start-up device never fully released. The loop now
   has a low-drive PMOS pair, a separate output branch into the MP1 mirror diode, and a
   pull-down that overpowers the start-up pull-up once the loop runs.

Slow bias wake
   Large weak-inversion units put about 2 pF on the loop's gate node, and the bias took 40 ns
   (tt) to 130 ns (ss_cold) to settle. Smaller units (W = 10 um, L = 0.5 um) and an 8-unit
   output branch bring it to 11 to 21 ns over the five corners.

Header leakage
   pfet_01v8 at L = 0.15 um leaks 4.4 uA per 100 um at ff_hot, which drew 1.35 uA in power-down
   and pushed both ports 0.5 to 0.8 V away from their keepers. The headers are at L = 0.18 um
   (14 nA per 100 um), and the core with its bias now draws 0.09 uA in power-down.

Kit model width limit
   nfet_01v8 and pfet_01v8 wider than 1000 um in one instance give "could not find a valid
   modelname". A wider device must be split into two instances.

Port path through M2 in power-down
   With M2's drain on RDD2's rail, M2 stays on in power-down and joins the ports through RDD2
   and RF1. At ff_hot rf_in fell 73 mV and rf_out rose 75 mV within 1 us. M2's drain is now on
   MH1's rail, and both ports move less than 2 mV in 10 us.

Stage-1 current over corners (open)
   The weak-inversion constant-gm reference gives a current that follows absolute temperature
   over resistance, so the stage-1 current is 50% low at ss_cold and 65% high at ff_hot, against
   a 25% budget. S21 still holds, because M1's gm times RDD1 tracks. A share of current with a
   negative temperature coefficient narrowed the spread to -28% and +39%, but it put MP1 in
   triode at ss_cold and showed signs of a second operating point, so it was taken out.
   A strong-inversion version of the reference (L = 1 um units and a larger RB) left MP1 47 to
   53 % low at ss_cold and 17 % low at ss_hot, no better, so it was not taken. After the
   resize the open-loop gain is within 30 % of typical except at ss_cold (-32 %).

Stage-1 current, three attempts (open)
   The architecture holds the open-loop gain A within 30 % of typical at every corner, so that
   the loop gain stays in its window. Three changes were tried, each read with the sizing
   script's nodal solution at the five corners. A share of current with a negative
   temperature coefficient in the reference narrowed the stage-1 current to -28 % and +39 %,
   but put MP1 in triode at ss_cold and showed a second operating point, so it was taken out.
   A strong-inversion reference left the current 47 to 53 % low at ss_cold, no better. Large
   footers with RS1, RS2 and RDD1 mostly poly made A follow the poly rather than the
   transistors, and left A at -33 % at ss_cold and -30 % at ss_hot, the best figure so far.
   S21 still holds at ss_cold with 0.87 dB of margin in the sp bench. The item stays in
   signoff/pending with its best figure.

Slow bias start
   With pbias parked at vdd in power-down, MNC's 0.2 mA slewed about 4 pF of filter and MP1
   gate, and MP1's current took 22 to 39 ns to settle after enable. pbias is now parked at
   ground, MPD pulls it up with its full diode current, and the current settles within 10 to
   25 ns at the five corners (a transient of the bias driving a copy of MP1).

Bias noise in the first stage
   The noise figure at 300 MHz came out near 20 dB at typical. A per-device breakdown of the
   ``.noise`` run showed about 90% of the output noise coming from the bias reference, whose
   noise reached MP1's gate unfiltered and was multiplied by MP1's transconductance. MP1's gate
   is now filtered at about 1 MHz by 47 kohm and a 3 pF gate capacitor to vdd, and a switch
   bypasses the resistor while charge is high, so that the bias still settles within the wake.
   The noise figure at typical fell to 6.9 dB, with MP1's own gate capacitance as the filter's
   until the capacitor's terminals were put right (below).

Bias filter capacitor on the wrong terminals
   The filter's MOS capacitor was written with its drain on MP1's gate and its gate on vdd, so
   it was an off transistor of about 10 fF and not 3 pF. MP1's gate was held only by its own
   gate capacitance, and MP1's gate-drain capacitance put about 3% of the stage-1 drain swing
   onto its gate. MP1 then returned current to node d1, which lowered the stage-1 load. The
   sizing script found it when its network was checked node by node against the sizing deck.
   The capacitor's gate is now on MP1's gate. At typical S21 rose from 14.04 to 14.42 dB and
   the noise figure fell from 6.87 to 6.73 dB, and the bandwidth fell from 1275 to 1228 MHz
   (at ss_hot from 942 to 892 MHz), from ``signoff sim`` on the schematic.

Stage poles far apart
   The sizing script read the first circuit at typical as T = 0.61 with Q = 0.39, a stage-1 pole
   at 0.34 GHz and a second pole at 2.9 GHz, a dominant-pole amplifier. MP1's 500 um of drain,
   a 600 um M1 and a 2 kohm RDD1 loaded d1. The core was resized with a 220 um M1 and a
   350-ohm RDD1 carrying most of the stage-1 load, which puts the first stage pole at 1.12 GHz
   at typical (``python3 -m tavbuf.sizing --corners``, schematic).

Shunt loop missing from the equations
   With RF1 tapped at M3's gate, RF1 closes a second loop around both stage poles through the
   source resistance. Equations (19) and (20) leave it out. On a hand-solved network they give
   w0 = 1.633e10 rad/s and Q = 0.653 where the real poles give 2.156e10 rad/s and 0.902. The
   script adds the shunt loop gain T_sh to the equations and solves the nodal network, and the
   test covers this case. For a matched input T_sh is near 0.85 at typical, so the loop gain
   budget is read as T + T_sh.

Flat solve on the lowest pole pair
   Solving the lowest pole pair for Q = 0.707 drove RF2 to several kilohms, because the other
   poles already round the response off. The script now solves for a maximally flat response
   (the second-order term of the squared magnitude at zero).

Resistor values at the corners
   ngspice reports a poly resistor at its nominal temperature, so the script's corner values
   were 5 to 6 % off. It applies the model's tc1 and tc2 itself.

Stage-1 pole with a wide nfet_01v8 M1
   With a 600 um M1, the stage-1 pole stayed near 0.45 to 0.6 GHz, set by M1's Miller
   capacitance. A 220 um M1 at L = 0.18 um fixed the pole. At 330 um the pole fell to
   0.89 GHz, and at L = 0.15 um its gds doubled and S21 fell 1.3 dB.

M1 made lvt against the specification
   The resize first made M1 an nfet_01v8_lvt, whose 0.1 V lower gate drive gave MP1 its
   headroom. The specification asks for an nfet_01v8 first stage. With nfet_01v8 and the
   2.8 kohm pull-up MP1 went 10 to 12 mV into triode at the slow corners. The pull-up was
   raised to 1 mA (0.87 kohm behind a 120 um switch), so tapx sits 0.24 V below rf_in, and
   MP1 has 107 mV at ss_cold. The noise figure at typical rose from 5.9 to 6.8 dB, mostly
   M1's flicker noise at 300 MHz.

Open-loop gain outside its window
   With small footers, RS1 and RS2 followed the transistor corner, and M1's output
   resistance set much of the stage-1 load, so A was 38 % low at ss_hot. The footers are
   600 um (1.3 ohm), RS1 and RS2 are mostly poly, and RDD1 sets most of the load.

Poly current density
   The first circuit's RPU carried about 0.58 mA in 1 um at typical, over the kit model's
   500 uA per um. Every resistor is now at most 500 uA per um at ff_hot (RPU 300, RS2 413).

Logic and presets
-----------------

Output step at amp_on and gain overshoot after unmute
   The bias, the headers and the footers started together. MP1 stayed off until pbias came
   down about 20 ns later, so d1 collapsed, M3 turned off and RDD2 pulled the output up. The
   load stepped +110 mV at typical, and the displaced charge on the output capacitor relaxed
   through 1 nF and about 100 ohms, holding the gain 0.64 dB high 10 ns after unmute. The
   sequencer now starts the bias with the synchronised en, ahead of the headers, and the bias
   filter's bypass follows mute. On the first circuit at typical the load step fell to 6 mV
   and the gain settled within 0.02 dB (wake bench, schematic).

Charge window too short for the input capacitor
   Starting the amplifier 20 ns later first shortened the charge window to 40 ns. The input
   capacitor charges through the 50-ohm source in 50 ns, so an input started 30 mV off kept
   45 % of its error at release, and the gain stood 0.58 dB high. The window is back to 60 ns.

Power-on charge never ended
   The end of the power-on charge was decoded from the next count, which the same branch had
   already cleared, so the sequencer restarted the charge every 500 ns. The end is now decoded
   from the registered count.

Unknown outputs after a reset held from time zero
   With the clock gated in reset, a reset that is low from time zero gave Icarus no falling
   edge, so no flop was reset. The clock gate's enable now follows the power-on state while
   reset is low, which is low in hardware and lets the clock through until reset lands in
   simulation.

Sequencer counting twice under d_cosim
   The input bridge's unknown band turned each clock edge into 0 to x to 1, which Icarus counts
   as two rising edges. The bridge now has a single threshold at half the supply.

Fast-charge buffer leakage at ff_hot
   The buffer's off output devices at L = 0.15 um leaked about 0.6 uA into rf_in, which moved it
   0.31 V from the keeper level. The output devices and their mirror diodes are at L = 0.3 um.

Output reference kicked by the driver
   The replica nodes are 300 kohm to 1 Mohm, and the driver's input pair coupled its tail step
   onto them, so out_preset followed a level 0.2 V high for about 100 ns. A 10 pF MIM capacitor
   then held each replica node. Both went when the output driver was taken out (Output driver
   fighting the core at start-up), and the replica nodes now drive only unity-gain buffers.

Buffer tail reference twenty times too strong
   The tail's reference resistor was written as about 1 kohm of res_generic_po instead of
   20 kohm, which put the tail in triode and left an 18 mV error between rf_in and tapx. It is
   now res_high_po of about 20 kohm.

Fast-charge target below the input level
   The first fast-charge buffer copied the core's tapx onto rf_in. The input pull-up drives
   0.6 mA through RF1, so the running input sits 0.17 V above tapx, and every wake began with
   the input 0.17 V low. The buffer now follows a replica of the pull-up and RF1 at 20 times
   their resistance, whose midpoint is the running input level for the core's own tapx.

Fast-charge input pair without headroom
   A PMOS input pair with its tail from the supply had too little drop left at a 0.82 V input
   at 1.62 V. The pair is of nfet_01v8_lvt with an NMOS tail, which keeps the tail in
   saturation at that level.

Output driver fighting the core at start-up
   The output preset was first a driver that held rf_out at a replica level while mute was
   high. The replica settles in microseconds, so during the power-on charge the driver pulled
   against the core's own output with about 6 mA. The driver was taken out. The output keeper
   alone holds the level in power-down, and the mute switch ties rf_out to it.

Two-terminal generic resistor
   sky130_fd_pr__res_generic_po has no body terminal, and a third node on it stopped ngspice.
   The generic poly resistors are written with two terminals, the high-sheet ones with three.

Keeper levels over corners (open)
   The output keeper's replica current does not rise with temperature as M3's does, so the
   kept output is 162 mV low at ss_cold and 109 mV high at ff_hot against a 60 mV tolerance.
   The input keeper is 33 mV high at ff_hot against 30 mV. The wake still settles within
   150 ns at every corner in the wake bench, so the fix waits for the corner work.

Keeper levels off after the resize
   With the resized core the first keepers missed badly, the output by -320 mV at ss_cold,
   -188 mV at ff_cold and +124 mV at ff_hot, and the input by about -60 mV at every corner
   (operating points of the whole circuit, enabled against powered down). The output
   reference copied stage 2 in weak inversion, which does not follow M3's rise in current
   with temperature. The new output reference copies stage 2 with a long lvt device at M3's
   current density, which follows M3's V_GS within 6 mV over the corners, and the input
   reference is a long lvt diode fed from the supply. The keepers now hold the input within
   10 mV and the output within 23 mV at the five corners, with 1.85 uA at ff_hot.

Replica nodes pulled by port leakage
   The replica nodes are 1 to 4 Mohm, so the core's port leakage at ff_hot (23 nA at the
   input and 45 nA at the output) pulled the kept levels off by tens of mV. Each keeper is now
   driven by a unity-gain transconductor whose gm times the 100 kohm keeper stays under one, so
   the port capacitance cannot make the loop ring.

Keeper buffer without headroom
   The buffers' mirrors were first pfet_01v8, whose 1.15 V of V_SG at 0.1 uA at ss_cold left
   the output buffer's input device 40 mV across it. The mirrors are pfet_01v8_lvt.

Levels read in the wrong simulator mode
   The first keeper levels were read in plain ngspice, without the compatibility mode that
   signoff's runs set, and the running output at ss_cold read 0.883 V instead of 0.931 V. All
   levels were read again in signoff's mode.

Keepers at fast devices with a low supply
   No reference of passives and diodes follows tapx over the supply, because tapx hardly moves
   with supply, process or temperature. The input reference cancels its process spread only
   because ss comes with 1.62 V and ff with 1.98 V at the locked corners. At the crossing
   ff_hot_lowv the output keeper holds 193 mV high and the input 30 mV low. This stays open in
   ``signoff/pending``. With mismatch at tt (12 seeds) the output keeper's error has a sigma
   of about 36 mV, of which 25 mV is the core's own running level.

Keepers from a supply-independent current (attempt)
   The output replica moves 0.13 V per volt of supply where rf_out moves 0.63, because the
   pull-up lifts the gate level with the supply and the copy's gain of about 5 cancels most of
   its load's 0.8. A try fed the gate level from a weak-inversion loop, its current through
   res_high_po, and refitted the resistors over the locked corners and ff_hot_lowv. On the
   extracted core the keepers then held the output within 65 mV and the input within 31 mV at
   all six conditions, against 45 and 30, with 0.88 uA at ss_hot and 1.46 uA at ff_hot
   (operating points). The gate level is then PTAT (0.34 to 0.52 V) and the copy does not
   cancel it, so the cell is unchanged. Holding the output within 45 mV needs a gate level
   within about 9 mV over supply, process and temperature, a bandgap-grade reference at tens
   of nA. With the weak-inversion replica, the long lvt replica and this try, three attempts
   are recorded, and the best figure at ff_hot_lowv stays 193 mV at the output and 30 mV at
   the input with the five locked corners held.

Input keeper off the running input after a long power-down
   The input keeper's level came from a long lvt diode fed from the supply, with a divider ratio
   fitted over the five locked corners, which pair slow devices with 1.62 V only. At ss, 1.98 V
   and 85 C it held rf_in 44 mV above the running input. A sleep of a few milliseconds, long
   against the keepers' time constant of about half a millisecond, leaves the input capacitor
   there. The 60 ns charge window removes only about 60 % of such an offset through the 50-ohm
   source, and the gain there falls about 0.1 dB for each millivolt left, so the wake took
   199.8 ns (wake_sleep bench, started from the power-down operating point). The running input
   is tapx plus a fixed share of the supply less tapx, and tapx moves under 30 mV over supply,
   process and temperature. The keeper's level is now that weighted sum of the supply and a
   band-gap voltage, from a PTAT and a CTAT pnp current on three resistors fitted over the 27
   crossings of tt, ss and ff devices with the supply and temperature ranges. It holds the input
   within 7.3 mV of its running level at all of them (operating points, extracted core) and
   adds about 0.6 uA in power-down. The first fit used a PTAT output of one W 4 um source
   against W 1 um core sources, which fall into different kit model bins, so the output carried
   78 nA instead of 200 nA. The sources are now one repeated unit. The first compensation, 0.2 pF
   of MIM, left the loop with a negative phase margin and a ringing start-up, and three 3.2 pF
   MIM capacitors on core_gate to the supply now give 60 to 70 degrees.

Delay chain leaking at slow devices and a high supply
   The idle bench took the kit cells of the sequencer and the gate drives from the kit's plain
   netlist, which has no junction areas and no wiring, read the current 800 to 1000 ns after
   reset while the stage-1 rail and the ports still moved, and met slow devices only at
   1.62 V. It read 4.659 uA at ss_hot. With the kit cells extracted from their layouts, 2 fF
   of wire on each sequencer net, and the clock stopped for 5 ms and running again for the
   read, it read 5.17 uA at ss_hot and 14.64 uA at slow devices, 1.98 V and 85 C
   (``signoff sim`` idle, extracted core and bias). The seven dlygate4sd3_1 of the en delay
   chain drew most of it. Each holds a W 0.42 um, L 0.5 um pfet_01v8_hvt that is off in
   either state, and the kit's slow models let that size leak 0.40 uA at 1.62 V and 1.69 uA
   at 1.98 V and 85 C, against a few pA for every other device size of the library. The chain
   is now clkdlybuf4s50_1, whose L 0.5 um pfets are 0.82 um wide and leak 0.4 fA there, and
   the flow keeps hold repair off dlygate4sd3_1. Before the input keeper's band-gap the bench
   then read 2.45 uA at ss_hot and 3.21 uA at 1.98 V and 85 C, and the routed sequencer's
   disable margin is 1.54 ns (2.01 ns before). The running clock still costs 1.3 to 1.7 uA in
   the clock gate's own inverters, which a latch-based gate needs to stay glitch-free, so the
   gate is unchanged.

Layout
------

Stage-1 drain at 227 fF
   The first drawing ran full-length met1 over the source and drain stripes of M1, MP1 and M2,
   and d1 extracted at 227 fF with 24 fF to rf_in, against an estimate of 115 fF. Signal drains
   now stay on li1 with met1 only under their buses, the buses alternate sides, and M1's and
   M2's drains are contacted near their buses only. d1 extracted at 126 fF at the first
   circuit's sizes and at 100 fF after the resize.

Shorts from fixed strap offsets
   Straps placed at fixed offsets shorted vdd_s1 to M2's source buses, MPU's drain to vdd, M1's
   ring tie to rf_in and s1 to a vss tie, which LVS reported. Strap positions are now derived
   from the device geometry with keep-out zones.

Overlapping via arrays
   Cut arrays from separate joins overlapped, and rounding moved cuts off their pitch, which
   KLayout's via2 rules reported. The cut filler skips cuts next to those already placed, and
   only the array origin is snapped to the grid.

Feeders over the metal current limit
   The vdd_s1 feeder was 1 um of met2 at 4.3 mA. The feeders are sized to the kit's 2.8 mA per
   um on met1 and met2, with 2 um buses on MP1 and M2 and a 3 um rf_out line.

Measurements
------------

Sizing equations 1.4 dB above ngspice
   The equations and the nodal check put S21 at 15.5 and 15.1 dB at typical where the sizing
   deck gave 14.0 dB. Three parts of the network were wrong. The kit's continuous models add
   drain and source resistance outside the channel, so 1 / gds read each footer and header
   about 0.6 ohm low. M1's output resistance was raised by RS1, although the series loop holds
   M1's source, and in the nodal check it ran to the rail and not to M1's source. MP1's gate was
   taken as AC ground (see the bias filter capacitor above). The script now adds the series
   resistance from each switch's terminal drop, keeps M1's output resistance unraised and
   models MP1's gate network. With the capacitor fixed, the equations stand 0.14 dB above the
   sizing deck in S21 and 6% above it in bandwidth.

Power-on charge judged as an amplifier awake before en
   The wake measurement first judged every period before the enable edge. The sequencer's
   power-on charge runs the muted amplifier there, about 2 dB of gain, so a working wake read
   as the whole run length. Only the five periods just before the enable edge are now judged,
   which still catches an amplifier that is on when it should be off.

Wake too slow on the per-stripe extraction
   Magic extracts each gate stripe as its own transistor, 338 in the core. A wake run at tt
   on that netlist did not finish within signoff's 10 minutes (``signoff sim`` wake at tt,
   twice). ``layout/merge_stripes.py`` merges each transistor's stripes into one device with
   the summed width, areas and perimeters and keeps every capacitor, and the wake at tt then
   takes 5 minutes. On sp the merged netlist gives 30 to 50 MHz less bandwidth than the
   per-stripe one at the five corners and the same S21, so the merged figures are the
   conservative ones.

Idle bench over its time-out on the extracted core
   With the layout key in, an idle run at tt did not finish within its 10 minutes
   (``signoff sim`` idle at tt). A 250 ns cut of the same deck took 139 s of analysis on the
   merged netlist and 124 s on the schematic, so the extraction adds little. Most of the time
   goes to the sequencer on kit-cell transistors at about 11 time points a nanosecond. The
   idle and wake benches now get 20 minutes, and under the load of the full CI run an idle
   run took 800 to 840 s. CI took 37 minutes against its aim of 30.

Idle bench timed out in CI
   A clean-clone CI run stopped at ff_cold, where the idle run had not finished after its
   20 minutes. A cut to 300 ns read 28 mA at ff_cold (``signoff sim`` idle at ff_cold), because
   the sequencer's 500 ns power-on charge still runs the amplifier there, so the record must
   reach past it. The deck now keeps its 1000 ns and lets ngspice take steps of up to 1 ns in
   place of 100 ps, while the clock's edges still set breakpoints. At ss_hot this read
   4.664 uA in 146 s against 4.65 uA in about 800 s with the 100 ps steps. The supply current
   still falls slowly at the end of the record (4.69 uA from 800 to 850 ns, 4.64 uA from
   900 to 950 ns), so the 800 to 1000 ns window reads a little high.

Noise figure at ff_cold gives no value (open)
   On Tavbuf-PGA at ff_cold, at every code, ngspice writes the channel noise of the footers
   MF1, MF2 and MF3 as not-a-number in the noise bench's device list, so the noise post step
   fails and signoff gives the noise rows no value (``signoff sim signoff/tavbuf_pga.toml sp
   noise`` at the five corners, build/pga_runs). The footers sit in deep triode, and this
   happens only with fast devices at -40 C. ngspice still writes a finite total output noise,
   but with three devices' channel noise undefined it is not trusted, so no noise figure is
   given at ff_cold. The rows judge the noise at tt, where the run is sound, and the
   datasheet's table takes the other three corners from a run without ff_cold
   (build/pga_noise). The fixed Tavbuf's noise bench was not run at ff_cold.

Wake time of code 3 read as the run length at ss_rc_low (open)
   At the crossing ss_rc_low (slow devices, 1.62 V, 85 C, low passives) the wake bench at
   code 3 printed 1350 ns, the run length, because its settled gain of 2.93 dB lies under the
   post step's live-amplifier floor of 12 dB less 3 dB a code, 3 dB at code 3. Code 0 reads
   12.14 dB there and code 3 is 9.21 dB below it. The period gains of that run settle at
   109.75 ns, as at code 0, with 0.06 dB left in the window after 150 ns
   (``make pga-crossings``). The floor assumes nominal steps, so a code whose step is larger
   than nominal at a corner near the 12 dB limit reads as a dead amplifier.

Model
-----

Model bench wake stopped at the bias turn-on
   The model bench's short wake starts from the power-down operating point and plays the
   sequencer's edges into the gate drives. With 20 ps print steps ngspice stopped with
   timestep too small at the first edge that turned something on (bias_on at 80 ns, or amp_on
   at 110 ns), whether the edges came from PWL sources, from a d_source through the wake
   bench's dac_bridge, with gear integration, a larger itl4, a smaller gmin or a shunt
   resistance (``ngspice -b`` on the bench's deck at tt, in signoff's mode). With 25 ps steps
   the run passes at all five corners and takes under a minute. The edges now come from a
   d_source through the same bridges as the wake bench.

Model wake keyed on the wrong control
   The model's wake first held the tone at MUTE_DB until mute fell. The transistors pass the
   tone again as soon as charge falls (the tt wake from power-down reads 13.9 dB in the period
   after the charge release, against 15.0 dB settled), because the mute switch only presets
   the output's DC level. The model now mutes while charge is high and fits the error after
   the charge release.

Release error fitted as the mean of dB
   A first fit of the gain error after the charge release took each period's gain as the mean
   of its dB value. At ff_cold the release period reads 1.09 dB low and the next ones 0.1 dB
   high, and the fit ran to its shortest time constant with an error of 55 dB. The fit now
   reads a period as the mean of its linear amplitude, as the period fit does, and bounds the
   time constant to 0.5 ns and the error to 40 dB. The model's release period still reads
   within 1 dB at ff_cold where the transistors' reads 1.09 dB low, so the model's wake time
   there is 109.8 ns against 119.8 ns for the transistors' short wake (the wake bench reads
   109.75 ns).

Compressed tone read low with a slope in the fit
   The period fit (cosine, sine, offset and slope) read the model's tone at its 1 dB
   compression point 0.17 dB below the model's own equation. A slope column is not orthogonal
   to the harmonics that compression makes, so part of the third harmonic leaks into the
   fundamental. The model bench and the compression sweep now fit offset, slope and the first
   five harmonics. The wake bench keeps the architecture's fit. Its tone is 12 dB below the
   compression point, and the third harmonic falls with the square of the level, which puts
   the error near 0.01 dB by the model's tanh (an estimate, not a run).

Model gain change settled at the code's application
   With the wake's MUTE_DB in a running change's charge window, the model's tone reached the
   new code's gain as soon as the sequencer applied the code, and the model read a change
   from code 0 to 2 in 39.8 ns (Icarus, tt parameters of the model bench, CHANGE_DB set to
   MUTE_DB). The transistors read 79.8 ns in the model bench's run at tt, because the last
   period of the change's window sits 5.9 dB below the new gain, and the gain-change bench
   reads 79.75 ns. A running change's window now has its own gain, CHANGE_DB, fitted to the
   period of the window furthest from the new gain, and the model reads 79.8 ns in both
   simulators. The window's shape is still one gain, where the transistors pass the tone 2 to
   5 dB above the new gain for 30 ns before they hold it down.

Gain variant
------------

The figures in this section come from ngspice on the schematics at the corners named, with the
fixed core's extracted node capacitance as wire estimates and the extracted bias. Where an entry
says so, an ideal capacitor stood for a blocking capacitor in a trial run of the fixed core.

RF2 alone moves the output's DC level
   RF2 carries 3.2 mA from rf_out to s1. Shorting one of its six 41-ohm units at s1 gave a step
   of only 0.3 dB and moved rf_out by -44 mV at ss_hot, -53 mV at tt and -65 mV at ff_cold,
   against the output keeper's 45 mV. A second RF2 branch of 250 ohms, blocked by an ideal
   capacitor at s1, gave 1.7 to 1.8 dB with the match at -10.6 dB at ff_cold. With 100 pF for a MIM
   capacitor and 2.5 pF under its bottom plate, both ideal, that branch hangs on rf_out
   through 250 ohms while it is open and took code 0 from 1164 to 1063 MHz at ss_hot. The gain steps were moved
   to M3 instead. Its 1000 um are split into four parts, and a part that is switched out keeps
   its gate at the DC level of tapx through a filtered copy of that node, so that every code
   draws the same currents and holds every DC level of code 0 (within 0.01 mV at the five
   corners in ``make headroom``).

Peaking at the lower codes from the quiet node's filter
   The first quiet node was tapx through 10 kohm with two 1.9 pF gate capacitors, a corner
   near 4 MHz. The parts that were switched out still amplified at 10 MHz, so the gain there
   stood above the 100 MHz gain by 3.3 dB at code 3 at ss_cold and 1.5 dB at tt. The filter
   is now 100 kohm with three capacitors, a corner near 270 kHz, and the peaking is at most
   0.01 dB at every code and corner. A charge switch joins the node to tapx in the charge
   window, since the filter alone would take about 1 us to follow tapx at a wake.

Code 0 bandwidth taken by the switches to tapx
   With the three switches at 12 % of their parts' widths and their bodies on vss, code 0 fell
   to 1012 MHz and -12.34 dB at ss_hot, against 1161 MHz with ideal switches in the same run.
   With the bodies on tapx in isolated p-wells, which removes their body effect and one
   junction from tapx, code 0 reached 1046 MHz. The switches still had 62 to 124 ohms at
   ss_hot, a fifth of their parts' gates at 1 GHz (290 to 690 ohms). At twice the width, a
   tenth of each gate, code 0 reads 1087 MHz and -12.15 dB at ss_hot, and the worst of the 20
   mismatch samples there -11.82 dB. The stretch bandwidth at tt (1470 MHz against 1500) is
   missed at code 0, where the fixed core's schematic gave 1543 MHz.

RF2 branch switch at the output's DC level
   The variant now switches RF2. A second RF2 branch of 250 ohms in res_generic_po joins RF2
   from code 1 on, and 100 pF of kit MIM capacitor blocks its DC, so that every code keeps the
   DC levels of code 0. The parts of M3 give the rest of each step. In the first try the
   branch ran from rf_out through the resistor and an nfet_01v8_lvt of 100 um, in an isolated
   p-well with its body on the capacitor's side, to the capacitor's top plate, with the bottom
   plate (cap_mim_m3_1) on s1. Both ends of that switch sit at rf_out's DC level, 0.93 V at
   ss_cold, so with the gate at 1.62 V it had 274 ohms there against 17 ohms at tt (sizing
   script at code 1). At ss_cold the branch barely joined, and with M3 parts of 340, 200, 280
   and 180 um the step errors spread from -0.59 dB (code 1, ss_cold) to +0.31 dB (code 3,
   ff_cold). Code 0 read 1067 MHz and -12.17 dB at ss_hot, and the worst of the 20 mismatch
   samples there -11.85 dB. The switch was moved to s1's side of the capacitor.

The open branch's bottom plate costs code 0 bandwidth
   On s1's side, near 0.06 to 0.09 V, an nfet_01v8 of 40 um has 7 to 25 ohms at the five
   corners, under a tenth of the branch, and the steps hold within 0.31 dB everywhere. The
   open branch then hangs the capacitor's bottom plate on rf_out through 250 ohms. The kit's
   MIM model has no bottom plate, so the core counts it from Magic's sky130A tech. With
   cap_mim_m3_1 (metal 3 over field, about 0.70 pF) code 0 read 1013 MHz and -12.26 dB at
   ss_hot, and the worst mismatch sample -11.92 dB. With cap_mim_m3_2 (metal 4, about 0.49 pF)
   it reads 1026 MHz and -12.23 dB, the worst mismatch sample -11.90 dB, and the tt bandwidth
   of code 0 falls from 1470 to 1388 MHz against the stretch aim of 1500. The design keeps
   cap_mim_m3_2. A capacitor below about 100 pF would shrink the plate, but the branch then
   fades at 10 MHz and the gain there rises above the 100 MHz gain (0.21 dB of peaking at
   ff_cold at code 1 with 100 pF).

The RF2 branch's capacitor lost its charge in power-down
   With M1 and its footer off, s1 rises to rf_out's level in power-down through RF2. A
   closed branch then lets the capacitor fall from 0.8 V to nothing, and at the wake it
   recharges from rf_out through 250 ohms. In a trial of the start-up bench's enable at
   code 3 at tt, with v(rf_out) and the load written out, the load still stood 15.6 mV off
   its settled level at the unmute and 10.3 mV 100 ns later. At code 0 the bleeder, then
   tied to s1, left the open plate 0.33 V from s1 at the wake. A second switch gated by
   amp_on now opens the branch in power-down, and the bleeder holds the open plate at vss,
   within 56 to 91 mV of s1's running level (``make headroom``). In the same trial the load
   stands 7.6 mV off at the unmute and 2.6 mV 100 ns later at code 3. The two 100 um
   switches in series have 6 to 20 ohms at the five corners (sizing script at code 1),
   under a tenth of the branch. Code 0 reads 1020 MHz and -12.27 dB at ss_hot, and the
   worst of the 20 mismatch samples there -11.94 dB.

RF2 alone does not give the first step with match
   With the first part of M3 held in at code 1, so that the RF2 branch alone gives the step,
   sp at the five corners read steps of 1.5 to 1.9 dB with 250 ohms, the worst match -10.0 dB
   at ff_cold. With 170 ohms the steps were 1.9 to 2.6 dB and the match -8.6 dB at ff_cold,
   and with 123 ohms 2.6 to 3.3 dB, the match -7.5 dB and the peaking 1.56 dB at ff_cold. The
   branch lowers the output resistance with the gain, and only a lower loop gain holds S22, so
   every code takes part of its step from M3. The branch stays at 250 ohms, the largest share
   that leaves code 1 a match margin (-11.1 dB at ff_cold with the first part of M3 out).

Supply current at code 3 after a slow supply ramp
   At the crossing ff_rc_high (fast devices, 1.98 V, -40 C, high passives) the start-up bench
   at code 3 read the supply current 4.14 % above the enabled operating point in its first
   window, 1.5 to 2 us after the 10 us supply ramp, against 2 %. Code 0 read 0.04 % there, and
   code 3 read 0.22 to 0.49 % at the three other crossings (``make pga-crossings``). The
   current peaks at 18.1 mA at the end of the ramp and falls towards 14.2 mA with a time
   constant of about 0.7 us. A probe of the same deck showed the cause. The quiet node's gate
   capacitors sit on vdd, so the ramp lifts the quiet node, and with it the gates of the parts
   of M3 that are switched out, 139 mV above tapx, and the 100 kohm filter returns it only
   slowly (31 mV above tapx 1.5 us after the ramp). The bench holds charge low through the
   ramp, so the charge switch does not join the node to tapx. The same coupling lets a supply
   step below the filter's corner move M3's current at codes 1 to 3. The five locked corners
   were not run at code 3 in this bench. The fix puts the quiet node's three gate capacitors
   on vss as low-Vt nfets, which stay inverted near 0.7 V at every corner and give 2.8 to
   2.9 pF each. The same crossing then reads 0.32 % at code 3 and ss_cold 0.81 % (``signoff
   sim benches/crossings/crossings_pga.toml startup --corner ff_rc_high,ss_cold``, schematic
   core). The old pfets gave only 0.93 pF each at ss_cold, not the 1.9 pF that their comment
   claimed, so the quiet node there carried 1.9 % of tapx's signal at 100 MHz, and now 0.8 %.
   The switched-out parts therefore add less gain, and code 3's step error at ss_cold grows
   from 0.16 to 0.31 dB. The other corners and codes move by at most 0.05 dB on sp.

Wake glitch and analysis
------------------------

The figures in this section come from ``signoff sim signoff/tavbuf.toml wake --samples 0`` on
the extracted core and bias, with the preset and the gate drives as schematics, one run at each
corner named. glitch_mv is the wake post step's figure.

Load glitch at the header and footer edges
   The load jumped by +205/-219 mV at tt and +269/-317 mV at ff_cold in the 2 ns after amp_on.
   The headers' gate fell about 0.5 ns ahead of the footers' rise, so RDD2's rail went from
   0.86 V to 1.77 V in 0.25 ns while M3's source still sat near 0.6 V and M3 drew nothing. When
   the footers took M3's source down, M3 ran with its gate still at the preset level (0.9 V
   against 0.67 V running) and pulled the output below its level. Two delay cells in the header
   drive now hold the headers about 0.3 ns behind the footers. The same window reads +85/-93 mV
   at tt, +111/-154 mV at ss_cold, +72/-67 mV at ss_hot, +96/-199 mV at ff_cold and +122/-65 mV
   at ff_hot (before, +184/-156, +189/-122 and +315/-191 mV at ss_cold, ss_hot and ff_hot).
   Tried on the way: one delay cell (+113/-128 mV at tt, +184/-273 mV at ff_cold), a 0.44 ns
   delay cell (+65/-205 mV at tt, the footers then lead too far) and half-strength header and
   footer drivers (+222 mV at tt, since the footers then lag further). Wake time, settled gain,
   load_step, power-down current and start-up error stay as before at all five corners.

Load glitch at the fast-charge buffer's start (open)
   The largest excursion comes 3 ns after amp_on, when the fast-charge buffer's tail starts:
   -432 mV at tt, -232 mV at ss_cold, -238 mV at ss_hot, -670 mV at ff_cold and -470 mV at
   ff_hot. At that moment the buffer's target sits 50 to 100 mV under rf_in, since the target
   follows the core's tapx, which has not settled, and the pair's source step pulls the target
   node down through the target device's gate capacitance. The port side takes the whole
   tail, the sink mirror turns on about 1 ns before the source mirror, and rf_in falls about
   85 mV, which the running amplifier passes to the load. Attempts in the gate drives, on
   short runs at tt: the buffer's start delayed 6.5 ns, 22 ns and 32 ns by an RC on charge
   (-487, -479 and -480 mV, since the start kicks with the core settled too), the tail and
   target 6.5 ns before the mirrors' release (-316 mV, the 1 um off switches cannot hold the
   mirrors against the tail), and charge_b slewed over 10 ns (wake 119.75 ns, the target then
   lags the tail). Trials on a copy of the preset, not taken into the design: 1 pF on the target
   node (-496 mV), 0.5 pF on the tail gate (-300 mV) and 0.5 pF on the port-side mirror node
   (-542 mV). The fix lies in the preset's buffer, which must start inside its linear range.
   With the header delay in place, glitch_mv reads 431, 241, 239, 666 and 471 mV at tt,
   ss_cold, ss_hot, ff_cold and ff_hot, all from this event. The glitch row stays open.

Load glitch at the fast-charge buffer's start, soft start
   Probes of the short wake run (to 830 ns) at tt and ff_cold showed the cause. charge rises
   with amp_on and the buffer's tail reaches its full 0.83 mA 2.5 ns later. At that moment the
   core's tapx sits in its undershoot (0.59 V against 0.675 V running at tt), the target follows
   it and the falling pair source pulls it further, so the target sits 150 mV under rf_in. The
   whole tail goes to the port side, the small port-side mirror node falls first, and the sink
   draws 3 mA for about 1 ns with the source still off. rf_in falls 90 mV behind its 25 ohms and
   the load follows. The tail's gate now follows its diode through 80 kohm on the tail's own
   gate capacitance, so the tail rises over the charge window and the mirrors come on about
   25 ns after the start, with tapx settled and a small current in each. Full wake runs read
   glitch_mv 81.2 mV at tt, 212.5 at ff_cold, 165.7 at ss_cold, 69.0 at ss_hot and 76.7 at
   ff_hot, with wake 109.75 ns, load_step 27.7, 19.0, 8.2, 35.3 and 34.8 mV, and gain
   14.97, 15.55, 12.67, 13.56 and 15.15 dB. The buffer's own part, the largest excursion
   from 6 ns after amp_on to the release, is now -68 mV at tt, -81 mV at ff_cold, -42 mV at
   ss_cold, -30 mV at ss_hot and -52 mV at ff_hot. What still misses the row at ff_cold and
   ss_cold lies in the first 0.3 ns after amp_on, in the header and footer event above (-212
   and -166 mV), where the footers take M3's source down while tapx still sits at its
   power-down level. Short runs tried on the way: 20 kohm (-148 mV at 10 ns, tt) and 35 kohm
   (-133 mV at 14 ns, tt), where the mirrors start sooner and the sink still fires first, and
   50 kohm (-47 mV at tt, -88 mV at ff_cold, -115 mV at ff_hot in a full run, where the
   mirrors came on in a trough of the core's own ring and the target sat 58 mV low). With
   80 kohm the tail reaches about 0.5 mA at the release at tt, and the load_step figures stay
   where 50 kohm left them. Power-down current reads 3.02 uA at ff_hot and 4.66 uA at ss_hot
   (idle runs with 50 kohm, the added switch sits with 0 V on its drain), and the start-up
   error 0.009 % at tt (50 kohm).

Load glitch at the buffer's start, matched gate on the port side
   With the 50 kohm soft start, a dummy pfet gate of 120 um or 200 um on the port-side mirror
   node, meant to give that node the source mirror's charge, read -73 and -90 mV at 19 to 21 ns
   on short runs at tt, against -47 mV without it. The sink path's second node already delays
   the sink, and the dummy made the source lead instead. Not taken into the design.

Load glitch at the buffer's start, filtered target
   With the soft start at 50 kohm and 35 kohm, a 3 pF gate capacitor on the target node (a
   nfet_01v8 at W 30 and L 12) made the target smooth and near rf_in from the start, since the
   power-down tapx lies within a few mV of the running target. Short runs at tt read -78 and
   -129 mV. The buffer then no longer damps the core's own ring after amp_on (about 90 MHz,
   +-50 mV on the load), and the mirrors' start falls into its trough. Not taken into the
   design.

Q with both loops read high
   The sizing report's column with the shunt loop put T + T_sh into (20) with the open stage
   poles. On the hand-solved network of the tests with M1's and M3's gate-source capacitances,
   it read Q 1.106 where the nodal network's closed-loop pair gives 0.768, while w0 agreed
   within 1 %. The second pole (27) lumps M3's gate and source nodes, but the shunt loop leaves
   at the gate and never passes M3, so its return has a zero at M3's source node,
   (1 + gm3 RS2) / (Cgs3 RS2). With that zero the form reads 0.780. At the typical sizing point
   of ``make sizing`` it moves from 0.697 to 0.686 against 0.827 for the nodal pair. There the
   output node and the input pad, which a two-pole form leaves out, hold the rest of the gap.

Gain variant sequencing
-----------------------

Gain-change settled window too early at ff_cold
   With 200 ns for each change, the gain-change bench refused the settled window of the
   change from code 1 to 3 at ff_cold, because the gain still rose 0.104 dB per 100 ns in it
   (6.63 dB just after the charge release, 6.76 dB 150 ns later). The window then sat only
   40 to 120 ns after the release. Each change now gets 250 ns, which puts the window at least
   130 ns after the release.

Load glitch when a running change starts its charge window (open)
   About 3.5 ns after charge rises on a running amplifier, rf_in dips about 80 mV, tapx rises
   about 0.25 V and the load swings by up to 446 mV at tt (gain-change bench, schematic core of
   the variant, 236 to 446 mV over the five changes) and 242 mV at ss_hot, against the
   project's 100 mV. The same swing appears with the fixed core in place of the variant's,
   with no code switched, so it comes from the input fast-charge buffer switching on against
   the running amplifier and not from the gain switches. It is the same edge that adds to the
   glitch at amp_on in the wake.

   Attempt 1. The change's charge window as the wake's, charge and the new code on one clock
   edge, gave 446 mV at tt.

   Attempt 2. The preset's charge target divider switched with amp_on in place of charge (a
   scratch copy of tavbuf_preset), so that its midpoint has settled before charge rises, gave
   445 mV at tt. The target's start is not the cause.

   A probe of the buffer's nodes at tt then showed the cause. When the tail turns on, the
   port-side diode (pair_port), which drives only the 20 um turn-around, falls about 0.5 ns
   before the target-side diode (pair_target), which drives the 250 um source. The sink path
   therefore conducts first and pulls rf_in down by about 80 mV before the source catches up.

   Attempt 3. A gate capacitor of about 1.7 pF on the tail's gate (scratch copy), to ramp the
   tail current over about 10 ns, gave 444 mV at tt. The two diodes still turn on at different
   times.

   Best figures, with the preset as it stands and the sequencer as built, gain-change bench on the
   variant's schematic: 444 mV at tt, 236 mV at ss_cold, 242 mV at ss_hot, 675 mV at ff_cold
   and 450 mV at ff_hot. A fix belongs in tavbuf_preset, for example by matching the two
   mirror paths' turn-on or by keeping the buffer's tail and mirrors biased while the
   amplifier runs and switching only its output devices with charge.

Tone through the charge window after the soft start (open)
   With the buffer's tail ramping over the charge window, rf_in is not held for the first 20
   to 30 ns after amp_on, and the tone passes at up to the settled gain there (the first period
   reads up to 4 dB over it, partly the load's DC step). The wake bench's mute_db, printed and
   not judged, rose from -13 to -18 dB to about 0 dB, and the load's DC offset in that period
   moves by up to 35 mV, which load_step now reads (35.3 mV at ss_hot against 10.6 mV before,
   limit 60). The model's single charge-window gain takes the loudest period, so the model's
   wake reads 49.8 ns where the transistors' reads 109.8 ns (CI run, model bench). The wake
   time itself is unchanged, and ready still marks when the output counts. The model's fix is
   listed in signoff/pending.

Gain drifting after a running change at ss_cold
   With the buffer's soft start, CI's gain-change bench at ss_cold refused the settled window
   of the change from code 0 to 2, where the gain still moved 0.117 dB per 100 ns 130 ns after
   the release, and 0.102 dB per 100 ns with 300 ns for each change. The change's 40 ns charge
   window ends while the softly started buffer has barely taken the input, so the input's level
   and the quiet node, which the window joins to tapx, settle slowly afterwards. A 60 ns window,
   as the wake's, read 99.75 ns at ss_cold, tt and ff_hot with the window flat, but its
   synthesised sequencer on the kit's transistor cells never left the power-on charge in the
   idle bench at tt and ss_cold (20.9 and 12.3 mA with en low in CI), while the same netlist in
   Icarus with the kit's Verilog models powered down after 540 ns. The cause was not found in
   the time, so the sequencer keeps its 40 ns window, and each change now gets 400 ns, after
   which the window at ss_cold is flat.
