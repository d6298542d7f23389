Tavbuf datasheet
================

Tavbuf is a wideband 50-ohm gain block for the receive chain of a duty-cycled sub-GHz radio
on SKY130. It gives at least 12 dB from 50 to 800 MHz, is matched at both ports without an
inductor, and its gain is within 1 dB of its settled value 110 ns after you raise en. It
draws about 15 mA from a single 1.62 to 1.98 V supply while running and under 5 uA with en
low, with both external blocking capacitors kept charged.

The amplifier is the shunt-series series-shunt dual-feedback (Meyer) amplifier of "Analysis
and Design of the 0.13-um CMOS Shunt-Series Series-Shunt Dual-Feedback Amplifier" (Wu, Syu
and Meng, IEEE Transactions on Circuits and Systems I, 2009). A common-source first stage M1
with RS1 drives a Darlington second stage M2 and M3 with RS2 and a load RDD2. RF1 returns
current from the Darlington's tap to the input, and RF2 returns voltage from the output to
M1's source. The resistors are solved for a maximally flat two-pole response at typical.

Block diagram
-------------

::

                 +------------------------ tavbuf_core ------------------------+
    rf_in --+--->| M1, RS1 -> RDD1 || MP1 -> M2 -> M3, RS2 -> RDD2              |---+---> rf_out
            |    | RF2: output to M1 source      RF1: M3 gate (tapx) to input   |   |
            |    | headers MH1, MH2    footers MF1 to MF3    mute switch        |   |
            |    +-------------^------------------------^-----------------------+   |
            |             tavbuf_bias            tavbuf_ctrl <-- tavbuf_seq <-- en, clk, rst_n
            +--------------- tavbuf_preset (keepers, fast-charge drivers) ----------+

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - tavbuf_core
     - amplifier, input pull-up, supply headers, ground footers and output mute switch (drawn)
   * - tavbuf_bias
     - constant-gm reference with start-up and a filtered gate bias for MP1 (drawn)
   * - tavbuf_preset
     - power-down keepers with a band-gap input level, input fast-charge buffer and the output
       preset level
   * - tavbuf_ctrl
     - standard cells that buffer the sequencer's outputs into gate drives
   * - tavbuf_seq
     - wake sequencer, synthesised onto sky130_fd_sc_hd

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_in
     - input
     - 50-ohm RF input, DC level set inside, reached through an external 1 nF capacitor
   * - rf_out
     - output
     - 50-ohm RF output, DC level set inside, reached through an external 1 nF capacitor
   * - en
     - input
     - wake request, asynchronous, active high
   * - clk
     - input
     - 100 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - ready
     - output
     - high once the gain has settled
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one supply for the amplifier and the logic

Connecting it
-------------

Both RF ports sit at an internal DC level, so you connect each through a 1 nF capacitor.
The keepers and the fast-charge path hold those capacitors at their running level, which is
what makes the fast wake possible. A larger capacitor still works in steady state but
charges more slowly after power-on, and a smaller one raises the low-frequency corner
(1 nF against 50 ohms is 3 MHz). Every figure below was simulated with 1 pF of pad
capacitance at each port, 50-ohm terminations and ideal blocking capacitors of 1 nF.

Give the IP one supply between 1.62 and 1.98 V with local decoupling. The amplifier draws
about 15 mA at typical, and the headers switch it within a few nanoseconds, so the supply
sees a current step at amp_on. Drive clk with a free-running 100 MHz clock. The sequencer
gates it internally while the amplifier is off, and the clock may also be stopped while en
is low.

Operation
---------

After you release rst_n, the sequencer runs the muted amplifier for 500 ns with the
fast-charge path on, which charges both external capacitors from empty, and then powers it
down. ready stays low during that time. Release rst_n away from a rising edge of clk.

When en rises, the sequencer synchronises it in two flops, starts the bias, then the
amplifier with the fast-charge path, releases the ports and raises ready. The times run
from the rising edge of en, taken just after a clock edge.

.. list-table::
   :header-rows: 1

   * - Time after en
     - Event
   * - 20 ns
     - bias_on rises and the bias leaves its parked state
   * - 50 ns
     - amp_on and charge rise, the headers and footers open and the input buffer drives rf_in
   * - 110 ns
     - charge falls and the tone passes again
   * - 120 ns
     - mute falls and the output is released from its DC preset
   * - 150 ns
     - ready rises

::

    en      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    bias_on ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    amp_on  ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    charge  ______________/‾‾‾‾‾‾‾‾‾‾‾‾\__________________________
    mute    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________
    ready   ________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾
    gain    off (-45 dB) ........ charging ...........|settled within 1 dB
            0      20      50          110 120      150   ns

The gain is within 1 dB of its settled value from the first whole period after the charge
release, 110 ns after en, so the radio may use the signal before ready rises. The mute
switch is a DC preset of the output. It does not attenuate the tone. The fast-charge buffer
starts softly, so that it does not kick rf_in at amp_on, and the tone passes at up to about the
settled gain in the charge window (mute_db in the wake bench). Only ready says when the
output counts.

When en falls, mute rises and charge falls at once, without the clock, and amp_on and
bias_on fall a few nanoseconds later through a standard-cell delay, so the amplifier powers
down even when the clock has stopped. A new rising edge of en restarts the sequence from the
off state.

Note that the load sees a short glitch when amp_on and charge rise together. The wake bench
prints it as glitch_mv, the largest excursion of the load from its settled DC level between
en and the charge release with the muted tone taken away. It exceeds 100 mV at every corner in
the first nanosecond after amp_on. A following stage that cannot take that at its input must
ignore its input until the charge release.

Power-down
----------

With en low the headers and footers cut every DC path from both ports, and micro-power
keepers hold each port near its running level through 100 kohm. The running input sits a fixed
share of the way from tapx to the supply, as the pull-up and RF1 divide it, and tapx moves under
30 mV over supply, process and temperature. The input keeper builds its level the same way, from
a band-gap voltage weighted against the supply, and holds the input within 7.3 mV of its running
level at every crossing of tt, ss and ff devices with 1.62, 1.8 and 1.98 V and -40, 27 and 85 C
(operating points of the extracted core with the bias and the preset). The output keeper follows
a buffered copy of stage 2 and holds the output within 23 mV at the five corners. Away from them
it follows the supply less well than the output does, and holds the output up to 194 mV high at
fast devices with 1.62 V and 85 C and 203 mV low at slow devices with 1.98 V and 85 C.

The keepers move the blocking capacitors with a time constant of about half a millisecond, so
after a sleep of a few milliseconds both capacitors sit at the keepers' levels. The wake then
still settles within 120 ns at all 27 crossings (doc/crossings_sleep.rst and
doc/crossings_sleep_pga.rst). Where the output keeper stands far off, the load's DC level steps
by up to 104 mV after such a sleep and relaxes through 1 nF and about 100 ohms, while the gain
settles as fast as after a short power-down.

The input keeper's band-gap starts with the supply. After a 10 us supply ramp its level
overshoots toward the supply and comes within 1 % of its operating point 20 to 62 us after the
ramp starts, the latest at ss_cold (startup_keeper bench). Release rst_n at least 100 us after
the supply has come up, so that the power-on charge finds the keepers at their levels.

The supply current with en low is at most 5 uA at every crossing of supply, temperature and
process, with the clock running into the sequencer's clock gate. The table gives it from one
run of the idle bench at each crossing, with the corners of benches/crossings/power_down.toml
as `make power-down-crossings` runs them, on commit ac0cc64. The core and the bias are
their extracted netlists, the sequencer and the gate drives are schematic on the kit cells as
Magic extracts them from the kit's layouts, and the preset is schematic, which is why signoff
labels the runs schematic. Slow devices come with high resistors and capacitors, fast ones
with low. The bench reads the current after 5 ms of power-down, over 200 ns with the clock
running again. The running clock accounts for 1.3 to 1.7 uA of each figure, in the clock
gate's own inverters, and the input keeper's band-gap for about 0.5 to 0.8 uA.

.. list-table:: Supply current with en low, clock running (uA)
   :header-rows: 1

   * - Devices, supply
     - -40 C
     - 27 C
     - 85 C
   * - tt, 1.62 V
     - 2.97
     - 3.17
     - 3.29
   * - tt, 1.8 V
     - 3.43
     - 3.55
     - 3.60
   * - tt, 1.98 V
     - 3.76
     - 3.92
     - 4.03
   * - ss, 1.62 V
     - 2.79
     - 2.97
     - 3.05
   * - ss, 1.8 V
     - 3.19
     - 3.38
     - 3.47
   * - ss, 1.98 V
     - 3.64
     - 3.78
     - 3.86
   * - ff, 1.62 V
     - 3.21
     - 3.36
     - 3.56
   * - ff, 1.8 V
     - 3.62
     - 3.82
     - 4.01
   * - ff, 1.98 V
     - 4.07
     - 4.29
     - 4.52

Tavbuf-PGA at code 3 draws the same to within 0.01 uA on its own idle bench, 3.05 uA at ss_hot
and 3.86 uA at slow devices, 1.98 V and 85 C (`signoff sim signoff/tavbuf_pga.toml idle`
at the five corners on commit 10c10a5, whose circuit is that of ac0cc64).

Using the model
---------------

model/tavbuf_model.sv is a real-number SystemVerilog model for the radio's top-level
simulation. It has the IP's ports, with rf_in as the source's open-circuit voltage and
rf_out as the voltage across the load, both of type real. It instantiates the real
sequencer (rtl/tavbuf_seq.sv), so its wake timing is the logic's own. Its equations are,
in order, the input divider of the source resistance against the input resistance, a tanh
compression, the two poles H(s) = w0^2 / (s^2 + s w0 / Q + w0^2), the wake gain, and the
output divider of the output resistance against the load. The wake gain is OFF_DB with
amp_on low, MUTE_DB while charge is high, and RELEASE_DB exp(-t / RELEASE_NS) after the
charge release. The model steps every 10 ps, so update rf_in at least that often.

The gain pins reach the model through the sequencer, and the applied code selects the gain,
poles and port resistances of that code. The fixed Tavbuf ties gain to 0. A code applied
while the output is unmuted is a running change, whose charge window has the gain CHANGE_DB
against the new code's settled gain in place of MUTE_DB, so the model's tone reaches the new
gain at the change's charge release. In the model bench's change from code 0 to 2 on the
schematic core, the transistors' tone does so too at tt, ss_hot, ff_cold and ff_hot, and one
period earlier at ss_cold. Inside the window the transistors pass the tone a few dB above the
new gain before they hold it down, which the single CHANGE_DB does not follow.

Each corner's parameters are in model/params/CORNER.svh, written by the model bench from
its transistor runs in CI (make model-params copies them). Each file defines one macro:

.. code-block:: systemverilog

   `include "ss_hot.svh"

   tavbuf_model #(`TAVBUF_MODEL_PARAMS) amplifier (
       .rf_in(source_open_v), .rf_out(load_v), .en, .clk, .rst_n, .gain(2'd0), .ready);

For Tavbuf-PGA, include model/params/pga/CORNER.svh, which make model-params-pga copies from
the variant's CI run, and connect gain to the gain pins. The compression and the wake
parameters are code 0's at every code.
Compile it with Icarus (``iverilog -g2012 -I model/params rtl/tavbuf_seq.sv
model/tavbuf_model.sv ...``) or Verilator (``verilator --binary --timing``). SOURCE_OHMS and
LOAD_OHMS default to 50 ohms. The port resistances are fixed at their 50-ohm values, so
with other terminations the gain is approximate. The model carries no noise, no reflection
and no DC level, and its compression is fitted at 100 MHz.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - INPUT_OHMS, OUTPUT_OHMS
     - port resistances at 100 MHz, from S11 and S22
   * - GAIN
     - low-frequency voltage gain from the input port to the open-circuit output
   * - NATURAL_HZ, Q
     - the two poles, fitted to S21 down to 6 dB below its 100 MHz value
   * - SATURATION_V
     - tanh level, fitted to the gain drop between tones at -30 and -18 dBm
   * - OFF_DB, MUTE_DB
     - gain against settled with amp_on low and while charge is high
   * - RELEASE_DB, RELEASE_NS
     - gain error at the charge release and its time constant
   * - GAIN_N, NATURAL_HZ_N, Q_N, INPUT_OHMS_N, OUTPUT_OHMS_N
     - the same figures of code N from 1 to 3, from that code's AC run
   * - CHANGE_DB
     - gain against the new code's settled gain while a running change charges, the period of
       the transistors' change from code 0 to 2 that lies furthest from it

The model bench (``model`` in signoff/tavbuf.toml) runs the transistors at each corner, fits
these parameters, runs the model in Verilator and Icarus, and compares the model's S21 at
100 MHz with the transistors', for the variant at each code. ``make model-test`` checks the
model against its own equations at each code and across a running change in both simulators,
and ``make compression`` sweeps the source power through the model at tt.

Figures
-------

The table gives every row of the specification and the project's own rows at the five
corners, from the clean-clone CI run of commit 2b7829f (``signoff run signoff/tavbuf.toml``,
written into this folder by ``make results``). Extracted means that the core and the bias are
their extracted layout while the preset, the gate drives and the sequencer are schematic or
RTL. Model rows come from the real-number model at the parameters that the model bench fitted
at that corner. A mismatch row gives its worst sample at tt, and the flow rows the worse of
the slow and fast corners. Of the two stretch rows, the bandwidth at tt is met (1596 MHz
against 1500) and the noise figure at 300 MHz is missed (6.76 dB against 5, from .noise at
27 C).

.. include:: results.rst

The model bench fitted these parameters in the same run. The input 1 dB compression point is
the model's, from its tanh fitted to the transistors' tones at -30 and -18 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input / output (ohm)
     - Natural frequency (MHz)
     - Q
     - Input P1dB (dBm)
     - Error after the charge release
   * - tt
     - 51.9 / 46.1
     - 1434
     - 0.79
     - -17.5
     - -2.69 dB over 2.7 ns
   * - ss_cold
     - 57.6 / 55.6
     - 1395
     - 0.74
     - -19.7
     - -0.27 dB over 33 ns
   * - ss_hot
     - 68.8 / 57.5
     - 1160
     - 0.73
     - -19.4
     - -0.14 dB over 65 ns
   * - ff_cold
     - 41.0 / 38.1
     - 1756
     - 0.86
     - -18.3
     - -28.2 dB over 0.67 ns
   * - ff_hot
     - 51.2 / 40.8
     - 1442
     - 0.78
     - -18.0
     - -20.0 dB over 0.67 ns

The charge-window gain is the model's gain while charge is high, fitted to the loudest
period of the transistors' charge window. The fast-charge buffer starts softly, so the
transistors pass the tone early in the window and hold it down only towards its end. With
one gain for the whole window the model's wake reads about 50 ns where the transistors' reads
110 ns at most corners. Take the wake time from the wake bench or from ready, not from the
model, until the model carries a second charge-window gain.

Noise
-----

The noise bench prints each block's share of the noise factor at 300 MHz, where the source's
own share is 1. The table gives them at tt on the extracted core and bias, at 27 C, from
``signoff sim signoff/tavbuf.toml noise --corner tt`` on the repaired noise bench. The noise
factor is 4.75, a noise figure of 6.76 dB, and the stretch goal of 5 dB needs 3.16.

.. list-table::
   :header-rows: 1

   * - Block
     - Share
     - Lever
   * - source
     - 1.000
     -
   * - M1, channel
     - 1.247
     - M1's current and gm
   * - M1, flicker
     - 0.592
     - M1's gate area
   * - MP1
     - 0.646
     - a lower gm in MP1, at the cost of its headroom
   * - RS1 and its footer
     - 0.440
     - a smaller RS1, which lowers the voltage feedback factor with it
   * - RF1
     - 0.337
     - a larger RF1, which the input match bounds
   * - RDD1, M3, RDD2, RF2, M2
     - 0.081, 0.084, 0.013, 0.044, 0.058
     -
   * - the rest (bias, preset, headers, footers, switches)
     - 0.203
     -

M1's flicker noise is still a large share at 300 MHz, because M1 is 220 um by 0.18 um and
runs near weak inversion. The design was not changed for noise.

Curves
------

The curves come from the runs that ``make datasheet`` names in each plot's caption.

.. image:: plots/s21.png
.. image:: plots/s11.png
.. image:: plots/s22.png
.. image:: plots/mu.png
.. image:: plots/noise_figure.png
.. image:: plots/wake.png
.. image:: plots/compression.png
.. image:: layout.png

Touchstone files
----------------

``make touchstone`` writes a two-port Touchstone file for each corner of Tavbuf,
build/touchstone/tavbuf_CORNER.s2p, and one for each gain code at each corner of Tavbuf-PGA,
build/touchstone/tavbuf_pga_codeN_CORNER.s2p, from the sp runs of a signoff output folder
(CI's by default, or give DATASHEET_RUNS and PGA_RUNS). Each file holds S11, S21, S12 and S22
as real and imaginary parts at 50 ohms, from 1 MHz to 10 GHz at 100 points a decade. Its
comment lines name the corner, the run folder and which cells were simulated as extracted or
schematic. The ports are the sp bench's 50-ohm terminations, so the bench's 1 pF pads and 1 nF
blocking capacitors are inside the two-port. For the variant, the script refuses a run in
which the sequencer applied another code than the run's folder names. The files are written
into build/ and are not kept in the repository.

Departures from the published design
------------------------------------

.. list-table::
   :header-rows: 1

   * - Departure
     - Reason
   * - SKY130 at 1.62 to 1.98 V, in place of 0.13 um CMOS at 2.5 V
     - The radio is on SKY130 with one 1.8 V supply. The lower supply leaves little headroom,
       which drives most of the changes below. The bandwidth is 1.2 to 2 GHz in place of
       10 GHz, enough for 50 to 800 MHz.
   * - RF1 taps M3's gate (tapx), not a divider between M3's gate and source
     - A divider costs headroom and a second resistor on the sensitive node. The sizing
       script derives the current-loop gain, the input resistance and the second pole for
       this tap.
   * - MP1, a current source in parallel with RDD1 in the stage-1 load
     - RDD1 alone would drop too much DC at the current that M1 needs. MP1 carries part of
       the current, so RDD1 can set the stage gain and keep it tracking the poly resistors.
   * - The Darlington in nfet_01v8_lvt, with M2 in its own p-well
     - Two stacked nfet_01v8 gate drops leave stage 1 no headroom at 1.62 V and -40 C. M2's
       body is tied to its source in an isolated p-well, which removes the body effect from
       its gate drop.
   * - An input pull-up (MPU and RPU) that drives 1 mA through RF1
     - The DC drop across RF1 puts tapx, and with it d1, below rf_in, which keeps MP1 out of
       triode at 1.62 V and lets M1 be a standard nfet_01v8.
   * - The stage poles resized to the pole budget, with Q solved for 0.707 at typical
     - The first circuit was a dominant-pole amplifier whose stage-1 pole bound bandwidth
       and match at ss_hot, with no margin for layout. The resized circuit has both stage
       poles above 1.1 GHz at typical and a maximally flat response.
   * - Power-down with headers, footers, keepers, a fast-charge path and an output preset
     - The radio is duty-cycled. The published amplifier is always on, and a plain power
       switch would let the blocking capacitors drift, so the first microseconds after
       enable would be lost to their recharge.

Tavbuf-PGA, the gain-code variant
---------------------------------

Tavbuf-PGA (top cell tavbuf_pga in cells/tavbuf_pga.spice) is Tavbuf with a two-bit gain
code. It shares the bias, the presets, the gate drives and the sequencer with Tavbuf, and has
its own core, tavbuf_pga_core. Code 0 is the full gain and is judged by every row of the
specification, and signoff/pending lists the rows still open. Codes 1, 2 and 3 lower the gain by nominal steps of 3, 6 and 9 dB and keep both
ports matched.

Two things change the gain. A second RF2 branch of 250 ohms joins RF2 from code 1 on, through
100 pF of MIM capacitor that blocks its DC. M3 is split into four parts of 340, 200, 280 and
180 um, and each code switches the AC drive off one more part. A part that is switched out
keeps its gate at the DC level of tapx through a filtered copy of that node, so every code
draws the same DC currents as code 0 and holds every port and inner level of code 0 (``make
headroom``). The keepers, the fast-charge buffer and the output preset therefore serve every
code unchanged. tavbuf_pga_ctrl decodes the applied code into the switches' gate pairs with
kit cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - gain0, gain1
     - input
     - gain code, bit 0 and bit 1, static CMOS levels, asynchronous, synchronised inside
   * - others
     -
     - as Tavbuf

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal gain below code 0
     - RF2 branch
     - Parts of M3 switched out
   * - 0
     - 0 dB
     - open
     - none
   * - 1
     - 3 dB
     - closed
     - 200 um
   * - 2
     - 6 dB
     - closed
     - 200 and 280 um
   * - 3
     - 9 dB
     - closed
     - 200, 280 and 180 um

Using the code in an AGC loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

You may change gain0 and gain1 at any time. The sequencer samples them on its gated clock,
synchronises them in two flops and applies a code only after two equal samples, so a change
of both bits that reaches the pins on different edges never applies a third code. Hold each
new code for at least three clock periods (30 ns), or it may never be applied.

A change while the amplifier runs goes through a short charge window, as the wake does. The
old gain stays in force, and ready stays high, until the code is applied. Then ready falls, the
fast-charge buffer presets the input again for 40 ns, and ready rises once the new gain has
settled. The output stays unmuted. The times run from the code's edge at the pins, taken just
after a clock edge.

.. list-table::
   :header-rows: 1

   * - Time after the code's edge
     - Event
   * - 40 ns
     - the code is applied, ready falls and charge rises
   * - 80 ns
     - charge falls, and the tone is within 1 dB of the new gain from the next period
   * - 100 ns
     - ready rises

While charge is high the buffer holds the input, so the tone passes at a changing gain and
drops well below either code's gain near the end of the window (see the gain-change curve
below). Read your level detector only while ready is high, and make the next decision after
ready has risen again, so that a loop steps at most once every 100 ns. ready still reads high
at the old gain for the first 40 ns after you write a code, so wait those 40 ns before you
take a high ready as the new gain. A new code that arrives
during a change's window restarts the window at the new code.

While en is low the sequencer's clock is gated off and the pins are not sampled. Set the code
for the next burst before you raise en and hold it. The sequencer samples the pins in the
first clock periods of the wake and applies the code before amp_on, so the wake runs at the
new code with no extra charge window, and ready rises at the wake's usual time. A code
change in power-down therefore costs nothing, neither current nor time. The wake at code 3
is judged by the variant's own wake rows at the five corners. After rst_n the applied code is
0 until the pins have been sampled in the power-on charge.

Figures at each code
~~~~~~~~~~~~~~~~~~~~

The tables below are generated by ``make pga-results`` from a signoff output folder of
signoff/tavbuf_pga.toml (PGA_RUNS, CI's build/signoff/tavbuf_pga by default). This edition
takes the sp and gain-change figures from the clean-clone CI run of commit 2b7829f, on the
variant's schematic core with the extracted bias. CI runs the noise bench at tt only, so the
noise figures come from ``signoff sim signoff/tavbuf_pga.toml noise --corner
tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/pga_noise`` on the same commit's circuit.
At ff_cold ngspice gives no sound noise figure (Design failures, Noise figure at ff_cold gives
no value), so that corner has none. The noise figure is taken at the simulation
temperature of each corner against the 50-ohm source, and the rows judge it at tt only. Every code meets its step, match, bandwidth,
peaking and stability rows at the five corners. Code 0 misses the specification's stretch
goals at tt, the bandwidth of 1500 MHz and the noise figure of 5 dB, and the lower codes
have a higher noise figure still.

.. include:: pga_results.rst

The variant's figures at the crossings of the specification's ranges are in "Crossings of
Tavbuf-PGA" (``make pga-crossings``), and its mismatch samples at ss_hot at codes 0 and 3 in
"Mismatch of Tavbuf-PGA at ss_hot" (``make pga-mismatch-ss-hot``). Every mismatch sample there
meets its row at both codes. Both records were made before the quiet node's capacitors moved
from vdd to vss, and since then only the start-up at ff_rc_high and ss_cold has been run
again. At the crossings every code holds its sp rows. At ss_rc_low the wake bench reads code
3 as a dead amplifier although its gain settles at the usual time (Design failures, Wake time
of code 3 read as the run length at ss_rc_low). At ff_rc_high
the supply current at code 3 once settled over about a microsecond after a slow supply ramp,
because the quiet node's capacitors sat on vdd. They now sit on vss, and the crossing reads
0.32 % against 2 % (Design failures, Supply current at code 3 after a slow supply ramp).

Curves at each code
~~~~~~~~~~~~~~~~~~~

The S-parameter curves and the gain-change curve come from the same CI run at tt. In the
gain-change run the pins step through the codes 0, 2, 0, 1, 3 and 1 under a -30 dBm tone at
100 MHz. ``make pga-results`` draws them with the table.

.. image:: plots/pga_s21.png
.. image:: plots/pga_s11.png
.. image:: plots/pga_s22.png
.. image:: plots/pga_gain_change.png

Departures from a variant that switches RF2 alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan for the variant was to switch RF2. Every element of this amplifier carries DC, so
the variant was solved for DC and small-signal together, and it departs from that plan as
below. The reasons cite the design failures record, section Gain variant, and the
architecture's section on the programmable-gain variant.

.. list-table::
   :header-rows: 1

   * - Departure
     - Reason
   * - A second RF2 branch of 250 ohms joins RF2 through a 100 pF MIM capacitor, in place of
       shorting units of RF2
     - RF2 carries 3.2 mA of DC. Shorting one of its units gave only 0.3 dB and moved rf_out
       by 44 to 65 mV against the output keeper's 45 mV. The capacitor keeps the branch out
       of the DC path, so every code keeps code 0's levels.
   * - Most of each step comes from switching off parts of M3
     - RF2 lowers the output resistance with the gain, and only a lower loop gain holds S22.
       The branch alone gave 1.5 to 1.9 dB with S22 at -10.0 dB at ff_cold, and a lower
       branch resistance that gave 3 dB took the match to -7.5 dB. 250 ohms is the largest
       share of the first step that leaves code 1 a match margin.
   * - A part of M3 that is switched out keeps its gate at the DC level of tapx, from a
       filtered copy of tapx (the quiet node, 100 kohm and about 6 pF)
     - A part that is simply turned off would change M3's current and every DC level with it.
       The filter's corner sits near 270 kHz, because a corner near 4 MHz let the parts
       amplify at 10 MHz and gave up to 3.3 dB of peaking at code 3. A switch joins the quiet
       node to tapx in each charge window, since the filter alone takes about 1 us to follow
       tapx at a wake.
   * - No switch on d1, RDD1, RF1 or RDD2, and the fixed Tavbuf stays unswitched
     - A switch on d1 costs code 0 bandwidth and match at ss_hot. RDD1 and RF1 sit inside the
       input's DC loop and would move d1 and tapx, and with them the preset's charge target.
       RDD2 cannot be raised by a switch at its 9 mA. The shared preset therefore needs no
       copy that follows the code.
   * - The branch's switches sit on s1's side of the capacitor, two nfet_01v8 in series, one
       driven by the code and one by amp_on, with a bleeder to vss
     - At rf_out's DC level a switch of 100 um still had 274 ohms at ss_cold, while near s1
       two switches stay under a tenth of the branch at every corner. The switch on amp_on
       opens the branch in power-down, where s1 rises to rf_out's level and a closed branch
       would let the capacitor lose its charge and recharge it at the wake.
   * - The switches from tapx to the parts' gates sit in isolated p-wells with their bodies on
       tapx, at a quarter of their parts' widths
     - With their bodies on vss and at 12 % of their parts, code 0 lost about 150 MHz of
       bandwidth at ss_hot. The p-wells remove the body effect and a junction from tapx.
   * - A running change runs a 40 ns charge window with ready low
     - The architecture asks for a charge window at a running change, so that the input's
       level is preset again before the new gain is used. The window is 40 ns, not the wake's
       60 ns, because the 60 ns window's synthesised sequencer did not leave its power-on
       charge in the idle bench (Design failures, Gain variant sequencing, Gain drifting
       after a running change at ss_cold).
