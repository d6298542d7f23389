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
     - power-down keepers, input fast-charge buffer and the output preset level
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
en and the charge release with the muted tone taken away. It is under 100 mV at tt, ss_hot and
ff_hot, and reaches about 210 mV at ff_cold and 170 mV at ss_cold in the first nanosecond after
amp_on (wake bench, extracted core and bias). A following stage that cannot take that at its
input must ignore its input until the charge release.

Power-down
----------

With en low the headers and footers cut every DC path from both ports, and micro-power
keepers hold each port near its running level through 100 kohm, from a buffered copy of the
input tap and of stage 2. The keepers hold the input within 10 mV and the output within
23 mV of the running levels at the five corners. At fast devices with a 1.62 V supply and
85 C (a crossing outside the five corners) the output keeper holds 193 mV high, which still
leaves every locked row met there (doc/crossings.rst). The supply current with en low is at
most 5 uA at every corner, with the clock running into the sequencer's clock gate.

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
corners, from the clean-clone CI run of commit edc8402 (``signoff run signoff/tavbuf.toml``,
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
