# Tavbuf

Tavbuf is a wideband 50-ohm gain block for the receive chain of a duty-cycled sub-GHz radio on
SKY130. It gives 12 dB from 50 to 800 MHz, is matched at both ports without an inductor, and is
usable within 150 ns of enable. The amplifier is the shunt-series series-shunt dual-feedback
(Meyer) amplifier of "Analysis and Design of the 0.13-um CMOS Shunt-Series Series-Shunt
Dual-Feedback Amplifier" (Wu, Syu and Meng, IEEE Transactions on Circuits and Systems I, 2009,
sections II.A to II.D). A common-source nfet_01v8 first stage with RS1 drives a Darlington
second stage of nfet_01v8_lvt with RS2 and a load RDD2. RF1 returns current from the second
stage to the input, and RF2 returns voltage from the output to the first stage's source.

Tavbuf-PGA is a second IP beside it with a two-bit gain code, which switches RF2 and the
drive of parts of M3 for steps of 3, 6 and 9 dB. It shares the bias, the presets, the gate
drives and the sequencer with Tavbuf, whose core stays unswitched. Its section below gives
its ports, codes and figures.

Power-down keeps both external blocking capacitors charged. Supply headers and ground footers
cut every DC path from a port, micro-power keepers hold each port near its running level from
a buffered copy of the input tap and of stage 2, and a fast-charge buffer and an output mute
switch preset the ports while the amplifier wakes. A SystemVerilog sequencer, clocked at
100 MHz, starts the bias, then the amplifier with fast-charge, and then unmutes it.

```
              +------------------------ tavbuf_core ------------------------+
 rf_in --+--->| M1, RS1 -> RDD1 || MP1 -> M2 -> M3, RS2 -> RDD2              |---+---> rf_out
         |    | RF2: output to M1 source      RF1: M3 gate (tapx) to input   |   |
         |    | headers MH1, MH2    footers MF1 to MF3    mute switch        |   |
         |    +-------------^------------------------^-----------------------+   |
         |             tavbuf_bias            tavbuf_ctrl <-- tavbuf_seq <-- en, clk, rst_n
         +--------------- tavbuf_preset (keepers, fast-charge drivers) ----------+
```

## Results

The figures below come from `.ci/run` on a clean clone of commit f3f8f6f in an empty HOME,
on the 8-core machine with no other simulation running. It ended with status 0 in 3348 s
(55.8 minutes, against an aim of 30). The variant's configuration took 1801 s of spec and 57 s
of faults, the fixed Tavbuf's 1070 s of spec and 235 s of faults, and the drawn core's 38 s.
`signoff run signoff/tavbuf.toml` ended SIGNOFF OPEN with the glitch row alone open, `signoff
run signoff/tavbuf_core.toml` ended SIGNOFF PASS with DRC clean in KLayout and Magic, LVS
matched, and the core alone at 12.88 dB worst on core_sp, and `signoff run
signoff/tavbuf_pga.toml` ended SIGNOFF OPEN with its glitch rows at codes 0 and 3 open. The
clone had no lock folder beside it, so its lock checks read not applicable. `signoff run
--only lock` on each configuration in the working tree passed. In the column "from", extracted
means that the core and the bias are the drawn cells' extracted netlists (`make extracted`)
while the preset, the gate drives and the sequencer are schematic or RTL, which is why signoff
labels those runs schematic. The idle benches alone run the gate drives and the sequencer on
the kit cells as Magic extracts them from the kit's layouts. Model rows come from the
real-number model at parameters that the model bench fitted at that corner. A mismatch row
gives its worst sample at tt. `make results` writes the same table into doc/results.rst, and
`make typical` prints its tt column.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| s21_100m | at least 12 dB | 15.07 | 12.87 | 13.68 | 15.65 | 15.22 | extracted |
| bandwidth | at least 800 MHz | 1596 | 1460 | 1203 | 2075 | 1586 | extracted |
| bandwidth_stretch | at least 1500 MHz (stretch) | 1596 | - | - | - | - | extracted |
| match | at most -10 dB | -19.52 | -17.39 | -12.46 | -15.91 | -17.36 | extracted |
| peaking | at most 1 dB | 0.019 | 0.0005288 | 0.00137 | 0.1206 | 0.01289 | extracted |
| stability | at least 1 | 1.293 | 1.263 | 1.272 | 1.304 | 1.323 | extracted |
| noise_stretch | at most 5 dB (stretch) | 6.763 | - | - | - | - | extracted |
| wake | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 109.8 | extracted |
| function_tt | at least 12 dB | 14.97 | - | - | - | - | extracted |
| function | at least 12 dB | 14.97 | 12.67 | 13.56 | 15.55 | 15.15 | extracted |
| power | at most 45 mW | 27.83 | - | - | - | - | extracted |
| power_down | at most 5 uA | 3.546 | 2.793 | 3.047 | 4.068 | 4.519 | extracted |
| startup | at most 2 % | 0.04471 | 0.05093 | 0.03125 | 0.01036 | 0.01225 | extracted |
| s21_mismatch | at least 12 dB | 14.61 | - | - | - | - | extracted |
| match_mismatch | at most -10 dB | -19.32 | - | - | - | - | extracted |
| wake_mismatch | at most 150 ns | 109.8 | - | - | - | - | extracted |
| model_agreement | at most 0.5 dB | 0.0006116 | 0.001035 | 0.0009661 | 0.0008007 | 0.000709 | model against extracted |
| logic_bench | at most 0 | 0 | - | - | - | - | RTL |
| logic_reset | at most 0 | 0 | - | - | - | - | RTL |
| flow_setup | at least 0 ns | 1.618 | - | - | - | - | routed sequencer |
| flow_hold | at least 0 ns | 0.16 | - | - | - | - | routed sequencer |
| flow_route | at most 0 | 0 | - | - | - | - | routed sequencer |
| power_down_high_supply | at most 5 uA | - | - | 3.855 | - | - | extracted |
| wake_power_on | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 109.8 | extracted |
| wake_power_on_gain | at least 12 dB | 14.97 | 12.67 | 13.56 | 15.55 | 15.15 | extracted |
| wake_after_disable | at most 150 ns | 119.8 | 119.8 | 119.8 | 119.8 | 119.8 | extracted |
| wake_after_disable_gain | at least 12 dB | 14.92 | 12.6 | 13.52 | 15.49 | 15.11 | extracted |
| load_step | at most 60 mV | 27.66 | 8.33 | 35.41 | 18.95 | 34.8 | extracted |
| glitch | at most 100 mV | 81.19 | 165.6 | 69 | 212.6 | 76.71 | extracted |
| model_gain | at least 12 dB | 15.07 | 12.87 | 13.68 | 15.65 | 15.22 | model |
| model_bandwidth | at least 800 MHz | 1586 | 1453 | 1199 | 2057 | 1578 | model |
| model_wake | at most 150 ns | 49.81 | 109.8 | 49.81 | 49.81 | 49.81 | model |
| flow_disable | at least 0 ns | 1.541 | - | - | - | - | routed sequencer |
| wake_after_sleep | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 119.8 | extracted |
| wake_after_sleep_gain | at least 12 dB | 14.98 | 12.68 | 13.57 | 15.56 | 15.17 | extracted |
| wake_after_sleep_supply | at most 150 ns | - | - | 109.8 | - | - | extracted |
| startup_keeper | at most 2 % | 6.599e-05 | 0.02239 | 3.183e-06 | 3.056e-05 | 4.161e-05 | extracted |

The glitch figures in this table, and those of Tavbuf-PGA below, come from the kit's plain
cell netlists for the gate drives, which carry no junction areas and no wire loads. The ss_hot
column of power_down_high_supply and of wake_after_sleep_supply is at slow devices, 1.98 V
and 85 C. The flow rows are the worst of the slow and fast corners, and apply to Tavbuf-PGA
too, which has the same sequencer. Three planted faults were caught:
the synchroniser's asynchronous clear dropped (logic_bench), RS1 drawn at half its length
(s21_100m) and MNC drawn with four fingers in place of seven (model_gain). In
signoff/tavbuf_core.toml an RF2 unit shorted in the layout was caught by LVS, and in
signoff/tavbuf_pga.toml the step decoder taking step 1 from bit 0 alone was caught by the step
row and a gain code applied after one sample of the synchroniser by logic_bench.

The wake bench also prints mute_db, the tone while amp_on and mute are both high against the
settled gain, and window_db, the largest distance of the period gain from its settled value
from 150 ns after en.

| Corner | t_settle (ns) | gain (dB) | load_step (mV) | mute_db (dB) | window_db (dB) | power (mW) |
|---|---|---|---|---|---|---|
| tt | 109.75 | 14.97 | 27.7 | 2.85 | 0.045 | 27.8 |
| ss_cold | 109.75 | 12.67 | 8.3 | -0.28 | 0.073 | 16.2 |
| ss_hot | 109.75 | 13.56 | 35.4 | -0.20 | 0.030 | 19.3 |
| ff_cold | 109.75 | 15.55 | 18.9 | -0.35 | 0.069 | 38.2 |
| ff_hot | 109.75 | 15.15 | 34.8 | -0.32 | 0.062 | 44.4 |

The softly started fast-charge buffer lets the tone through for the first 20 to 30 ns of the
charge window (signoff/pending, model_charge_window). mute_db reads the loudest period, the one
that begins at amp_on, and at tt that period also holds the load's glitch.

The model bench printed these fitted parameters and figures in the same run. The input 1 dB
compression point is the model's, from its tanh fitted to the transistors' tones at -30 and
-18 dBm.

| Corner | input / output ohm | natural frequency (MHz) | Q | input P1dB (dBm) | error after the charge release |
|---|---|---|---|---|---|
| tt | 51.9 / 46.1 | 1434 | 0.79 | -17.5 | -2.69 dB over 2.7 ns |
| ss_cold | 57.6 / 55.6 | 1395 | 0.74 | -19.7 | -4.27 dB over 0.77 ns |
| ss_hot | 68.8 / 57.5 | 1160 | 0.73 | -19.4 | -0.30 dB over 9.7 ns |
| ff_cold | 41.0 / 38.1 | 1756 | 0.86 | -18.3 | -2.79 dB over 3.3 ns |
| ff_hot | 51.2 / 40.8 | 1442 | 0.78 | -18.0 | -15.7 dB over 0.92 ns |

signoff/pending lists every figure not met. The glitch rows miss at ss_cold and ff_cold in
both IPs after three recorded attempts (doc/failures.rst), and at every corner once the kit
cells carry their junction areas and wire loads. The keepers at the crossing
ff_hot_lowv and the stage-1 open-loop gain at ss_cold keep their three recorded attempts and
best figures from earlier. The keeper cases' load step and the model's single charge-window
gain follow from the buffer's soft start and are open. The variant's core is not drawn yet,
ngspice gives its noise at ff_cold as not a number, and at the crossing ss_rc_low its code 3
lies under the wake bench's live-amplifier floor.

Each bench took the time below a run in the CI run, read from the run folders' file times
(the last file written less the first, links left out). Runs share the 8 cores.

| Bench | Tavbuf runs | Tavbuf time a run (s) | Tavbuf-PGA runs | Tavbuf-PGA time a run (s) |
|---|---|---|---|---|
| sp | 25 with the mismatch samples | 2 to 3 | 40 with the codes and samples | 2 to 6 |
| noise | 1 | 2 | 4 | 2 to 3 |
| wake | 15 with the mismatch samples | 149 to 203 | 20 | 213 to 301 |
| idle | 6 | 252 to 509 | 6 | 315 to 556 |
| startup | 5 | 38 to 52 | 5 | 51 to 76 |
| startup_keeper | 5 | 6 to 8 | 5 | 5 to 8 |
| wake_empty | 5 | 175 to 203 | | |
| wake_reenable | 5 | 212 to 238 | | |
| wake_sleep | 6 | 62 to 87 | 6 | 88 to 110 |
| gain_change | | | 5 | 484 to 663 |
| model | 5 | 75 to 89 | 5 | 166 to 211 |
| logic | 1 | 12 | 1 | 50 |
| flow | 1 | 108 | 1 | 118 |

The variant's gain-change and wake benches take most of its spec check. The 30-minute aim
would need the wake and gain-change benches shorter, and their records are what the wake and
gain-change rows judge, so they were left as they are.

The three wake cases below ran at typical through `signoff sim benches/cases/cases.toml`, as
`make wake-cases` runs them, on commit 16549a8, whose circuit is that of the CI run. The last
two rows come from the CI run, and the same runs of `make wake-cases` read the same figures. In
the two keeper cases both external capacitors start charged off their level, the input by 30 mV
and the output by 60 mV, beyond the keepers' tolerances of 30 and 45 mV. The input capacitor
charges through the 50-ohm source with a time constant of about 50 ns, and the softly started
buffer takes the input only in the second half of the 60 ns charge window, so the load's level
moves by up to 97 mV in the first periods. That is over the 60 mV that the architecture budgets
from en, and signoff/pending lists it. The rest relaxes through 1 nF and about 100 ohms after
the release, and moves the gain by up to 0.6 dB after 150 ns (window_db) while the wake time
holds.

| Case | Wake time | Settled gain | load_step | glitch_mv | window_db | Current with en low |
|---|---|---|---|---|---|---|
| external capacitors started at the high keeper tolerance | 109.75 ns | 14.98 dB | 96.0 mV | 104.3 mV | 0.40 dB | |
| external capacitors started at the low keeper tolerance | 109.75 ns | 14.96 dB | 97.2 mV | 133.3 mV | 0.60 dB | |
| clock stopped after en falls | | | | | | 2.40 uA |
| both capacitors empty at power-on | 109.75 ns | 14.97 dB | 36.2 mV | 80.0 mV | 0.04 dB | |
| running, 10 us of power-down, then re-enabled | 119.75 ns | 14.92 dB | 22.0 mV | 84.7 mV | 0.04 dB | |

The clock-stop case runs the sequencer's RTL in Icarus through ngspice's co-simulation and the
gate drives on the kit's plain netlists, so its current leaves out the leakage of the
sequencer's cells and is not the idle bench's figure less the clock.

The idle bench runs the sequencer's and the gate drives' kit cells as extracted from the kit's
layouts (see Layout). After the sequencer's 500 ns power-on charge it holds en low and stops
the clock for 5 ms, which lets the stage-1 rail and the ports with their keepers settle, then
runs the clock again and averages the supply current over the last 200 ns. Its post step
fails a run whose current still moves by more than 1 % over the last quarter of the stop.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | input | 50-ohm RF input, DC level set inside, reached through an external 1 nF capacitor |
| rf_out | output | 50-ohm RF output, DC level set inside, reached through an external 1 nF capacitor |
| en | input | wake request, asynchronous, active high |
| clk | input | 100 MHz clock |
| rst_n | input | asynchronous reset, active low |
| ready | output | high once the gain has settled |
| vdd, vss | supply | 1.62 to 1.98 V, one supply for analog and logic |

## Blocks

| Block | Source | Contents |
|---|---|---|
| tavbuf_core | cells/tavbuf_core.spice | amplifier, input pull-up, headers, footers and mute switch |
| tavbuf_bias | cells/tavbuf_bias.spice | constant-gm reference with start-up, gate bias for MP1 |
| tavbuf_preset | cells/tavbuf_preset.spice | power-down keepers with a band-gap input level, input fast-charge buffer, output level for the mute switch |
| tavbuf_ctrl | cells/tavbuf_ctrl.spice | kit cells that buffer the sequencer outputs into gate drives |
| tavbuf | cells/tavbuf.spice | top level |
| tavbuf_pga_core | cells/tavbuf_pga_core.spice | the variant's core, with the switched RF2 branch and the parts of M3 |
| tavbuf_pga_ctrl | cells/tavbuf_pga_ctrl.spice | kit cells that decode the applied code into the switches' gate pairs |
| tavbuf_pga | cells/tavbuf_pga.spice | the variant's top level, with gain0 and gain1 |
| tavbuf_seq | rtl/tavbuf_seq.sv | wake sequencer and the gain code path |
| tavbuf_model | model/tavbuf_model.sv | real-number model for the radio's top level, with the sequencer inside |

## Operation

After reset is released, the sequencer runs the amplifier muted for 500 ns with the
fast-charge path on, which charges both external capacitors from empty, and then powers it
down. ready stays low until then. When en rises, the sequencer synchronises it in two flops
and starts the bias at once. The times below run from the rising edge of en, which the wake
bench places just after a clock edge.

| Time after en | Event |
|---|---|
| 20 ns | bias_on rises, the bias leaves its parked state |
| 50 ns | amp_on and charge rise, the headers and footers open and the input buffer drives rf_in |
| 110 ns | charge falls, the input is left to the amplifier's own loop |
| 120 ns | mute falls, the output is released from its preset |
| 150 ns | ready rises |

The bias starts 30 ns ahead of the headers so that MP1 and M3 conduct when RDD2's rail comes
up, which keeps the load's DC level steady at amp_on. When en falls, mute rises and charge
falls at once without the clock, and amp_on and bias_on fall a few nanoseconds later through
a kit-cell delay, so the amplifier powers down even when the clock has stopped. A new rising
edge of en restarts the sequence from the off state.

## Tavbuf-PGA

Tavbuf-PGA (cells/tavbuf_pga.spice) is Tavbuf with a gain code. Its core, tavbuf_pga_core,
is the fixed core with two changes. RF2 gets a second branch of 250 ohms from code 1 on, which
a 100 pF MIM capacitor blocks at DC, so that the branch changes RF2 at RF alone. M3 is split
into four parts of 340, 200, 280 and 180 um. A part that a code switches out keeps its gate at
the DC level of tapx through a filtered copy of that node and loses only its drive, which
lowers the loop gain with the gain and keeps S22 matched. Every code therefore draws the same
DC currents as code 0 and holds every port and inner level of code 0 within 0.2 mV (`make
headroom`), well inside the keepers' tolerances, so the shared preset serves every code.
tavbuf_pga_ctrl decodes the applied code into the switches' gate pairs with kit cells.

| Port | Direction | Description |
|---|---|---|
| gain0, gain1 | input | gain code, static CMOS levels, asynchronous, synchronised inside |
| others | | as Tavbuf |

| Code | Nominal gain below code 0 | RF2 branch | Parts of M3 switched out |
|---|---|---|---|
| 0 | 0 dB | open | none |
| 1 | 3 dB | closed | 200 um |
| 2 | 6 dB | closed | 200 and 280 um |
| 3 | 9 dB | closed | 200, 280 and 180 um |

The sequencer samples the gain pins on its gated clock, synchronises them in two flops and
applies a code only after two equal samples, so that a skewed change of both bits never
applies a third code. A code taken in power-down is applied before amp_on of the next wake.
A change while running drops ready and runs a charge window as the wake does. The times
below run from the code's edge at the pins, taken just after a clock edge. The datasheet's
section "Tavbuf-PGA, the gain-code variant" says how to use the code in an AGC loop and gives
each code's figures at the five corners, its curves and the departures from a variant that
switches RF2 alone.

| Time after the code's edge | Event |
|---|---|
| 40 ns | the code is applied, ready falls and charge rises |
| 80 ns | charge falls, the tone is within 1 dB of the new gain from the next period |
| 100 ns | ready rises |

A code that reaches the sequencer inside a wake's charge window restarts the window, so the
wake ends later and ready rises 10 ns after the charge release in place of 30 ns. `make
pga-wake-cases` runs that case on the transistors, the pins changing from code 0 to code 3
four clock edges after en (benches/pga/cases/wake_code_in_window.sp). At tt, ss_hot and
ff_cold the tone settles within 1 dB of code 3 at 119.75 ns after en and ready rises at
139.84 ns, 20.1 ns later, in runs of this case on the variant's schematic core, at tt
with the quiet node's capacitors on vss and at ss_hot and ff_cold before that change.

The variant's rows from the same CI run follow. Its core is not drawn yet, so its transistor
benches run the core's schematic with wire estimates beside the drawn bias, marked schematic.
A row run at codes 1 to 3 has a line for each code, and a dash marks a corner that the row
does not run. `python3 mk/results_table.py VALUES --config signoff/tavbuf_pga.toml --markdown`
writes this table from a run's values.csv. Its power_down rows come from the variant's own
idle bench at code 3.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| s21_100m | at least 12 dB | 15.1 | 12.89 | 13.71 | 15.69 | 15.28 | schematic |
| bandwidth | at least 800 MHz | 1381 | 1236 | 1020 | 1827 | 1382 | schematic |
| bandwidth_stretch | at least 1500 MHz (stretch) | 1381 | - | - | - | - | schematic |
| match | at most -10 dB | -16.95 | -16 | -12.27 | -14.5 | -15.57 | schematic |
| peaking | at most 1 dB | 0.005072 | 0.01284 | 0.01865 | 0.001286 | 0.003687 | schematic |
| stability | at least 1 | 1.275 | 1.245 | 1.24 | 1.301 | 1.304 | schematic |
| noise_stretch | at most 5 dB (stretch) | 6.771 | - | - | - | - | schematic |
| wake | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 109.8 | schematic |
| function_tt | at least 12 dB | 15 | - | - | - | - | schematic |
| function | at least 12 dB | 15 | 12.67 | 13.58 | 15.58 | 15.21 | schematic |
| power | at most 45 mW | 27.83 | - | - | - | - | schematic |
| power_down | at most 5 uA | 3.546 | 2.793 | 3.047 | 4.068 | 4.518 | schematic |
| startup | at most 2 % | 0.06195 | 0.09439 | 0.0413 | 0.02401 | 0.01774 | schematic |
| s21_mismatch | at least 12 dB | 14.7 | - | - | - | - | schematic |
| match_mismatch | at most -10 dB | -16.82 | - | - | - | - | schematic |
| wake_mismatch | at most 150 ns | 109.8 | - | - | - | - | schematic |
| model_agreement | at most 0.5 dB | 0.0006806 | 0.001049 | 0.0009897 | 0.0007668 | 0.0006609 | model against schematic |
| logic_bench | at most 0 | 0 | - | - | - | - | RTL |
| logic_reset | at most 0 | 0 | - | - | - | - | RTL |
| flow_setup | at least 0 ns | 1.618 | - | - | - | - | routed sequencer |
| flow_hold | at least 0 ns | 0.16 | - | - | - | - | routed sequencer |
| flow_route | at most 0 | 0 | - | - | - | - | routed sequencer |
| power_down_high_supply | at most 5 uA | - | - | 3.855 | - | - | schematic |
| glitch | at most 100 mV | 65.96 | 148.7 | 50.4 | 187.2 | 77.8 | schematic |
| step (code 1) | at least -1 dB and at most 1 dB | 0.1636 | 0.01183 | -0.02219 | 0.3151 | 0.1989 | schematic |
| step (code 2) | at least -1 dB and at most 1 dB | 0.132 | 0.1295 | 0.02465 | 0.2596 | 0.1259 | schematic |
| step (code 3) | at least -1 dB and at most 1 dB | 0.213 | 0.3056 | 0.1452 | 0.3386 | 0.1829 | schematic |
| match_code (code 1) | at most -10 dB | -14.47 | -17.34 | -12.6 | -11.12 | -12.31 | schematic |
| match_code (code 2) | at most -10 dB | -16.64 | -18.49 | -13.6 | -12.81 | -14.37 | schematic |
| match_code (code 3) | at most -10 dB | -17.05 | -17.19 | -14.41 | -13.9 | -15.27 | schematic |
| bandwidth_code (code 1) | at least 800 MHz | 1687 | 1504 | 1249 | 2226 | 1702 | schematic |
| bandwidth_code (code 2) | at least 800 MHz | 1685 | 1516 | 1284 | 2208 | 1709 | schematic |
| bandwidth_code (code 3) | at least 800 MHz | 1692 | 1547 | 1337 | 2189 | 1723 | schematic |
| peaking_code (code 1) | at most 1 dB | 0.01936 | 0.005263 | 0.00601 | 0.2171 | 0.1192 | schematic |
| peaking_code (code 2) | at most 1 dB | 0.005375 | 0.005264 | 0.006385 | 0.1372 | 0.06192 | schematic |
| peaking_code (code 3) | at most 1 dB | 0.003945 | 0.004917 | 0.006055 | 0.08081 | 0.02814 | schematic |
| stability_code (code 1) | at least 1 | 1.262 | 1.239 | 1.235 | 1.288 | 1.288 | schematic |
| stability_code (code 2) | at least 1 | 1.26 | 1.242 | 1.236 | 1.285 | 1.282 | schematic |
| stability_code (code 3) | at least 1 | 1.26 | 1.244 | 1.236 | 1.288 | 1.279 | schematic |
| noise_code (code 1) | at most 5 dB (stretch) | 6.813 | - | - | - | - | schematic |
| noise_code (code 2) | at most 5 dB (stretch) | 7.176 | - | - | - | - | schematic |
| noise_code (code 3) | at most 5 dB (stretch) | 7.866 | - | - | - | - | schematic |
| model_code | at most 0.5 dB | 0.0002596 | 0.0004101 | 0.0003819 | 0.0003001 | 0.0002754 | model against schematic |
| wake_code3 (code 3) | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 109.8 | schematic |
| wake_code3_load_step (code 3) | at most 60 mV | 11.83 | 6.28 | 16.71 | 4.625 | 14.02 | schematic |
| wake_code3_glitch (code 3) | at most 100 mV | 53.19 | 127.7 | 49.52 | 141.1 | 107.6 | schematic |
| gain_change | at most 150 ns | 79.75 | 79.75 | 79.75 | 79.75 | 79.75 | schematic |
| gain_change_load | at most 60 mV | 6.289 | 22.83 | 8.578 | 14.43 | 52.5 | schematic |
| gain_change_glitch | at most 100 mV | 60.66 | 46.16 | 37.34 | 65.07 | 76.63 | schematic |
| wake_after_sleep | at most 150 ns | 109.8 | 109.8 | 109.8 | 109.8 | 119.8 | schematic |
| wake_after_sleep_gain | at least 12 dB | 15.01 | 12.68 | 13.59 | 15.6 | 15.22 | schematic |
| wake_after_sleep_supply | at most 150 ns | - | - | 109.8 | - | - | schematic |
| startup_keeper | at most 2 % | 6.598e-05 | 0.02239 | 3.211e-06 | 3.05e-05 | 4.17e-05 | schematic |

## Layout

The amplifier core and its bias are drawn by klayout.db scripts, `layout/tavbuf_core.py` and
`layout/tavbuf_bias.py`, from the sizes in their schematics. `make layout` writes
build/gds/tavbuf_core.gds and build/gds/tavbuf_bias.gds, and `make layout-png` redraws
doc/layout.png. The core is 16373 um2 and the bias 2358 um2. `signoff run
signoff/tavbuf_core.toml` judges DRC in KLayout and Magic, LVS, and the core alone on the
core_sp bench with Magic's extraction. The preset cell and the gate drives are not drawn.

Magic extracts each gate stripe as its own transistor, 338 in the core, and a wake run on
that netlist takes over 10 minutes. `make extracted` therefore writes the project's own
extraction, Magic's netlist with the stripes of each transistor merged and all of its
capacitors kept, and every bench of `signoff/tavbuf.toml` runs on it. On sp the merged
netlist gives 30 to 50 MHz less bandwidth than Magic's own, and the same gain.

The idle benches run the kit cells of the sequencer and of the gate drives as Magic extracts
them from the kit's layouts, with junction areas and perimeters and every capacitance, and no
resistance. `make kit-cells`, part of `make all`, extracts each kit cell that they use into
build/kit_cells/kit_cells.spice under a name of its own (extracted_hd_ and the kit's suffix),
because signoff replaces a subcircuit named as a kit cell by the kit's plain netlist, which has
neither. It checks each cell's devices against the kit netlist and writes copies of the
sequencer, the gate drives and both top levels that use them, with 2 fF of wire on each net of
the sequencer and on the gate drives' inner nets.

`make node-caps` prints the extracted capacitance of the sensitive nodes against the wire
estimates that the sizing used. The resistor bodies, which Magic does not extract, are listed
beside them.

| Node | Extracted (fF) | Estimate (fF) | Resistor bodies, not extracted (fF) |
|---|---|---|---|
| d1, Miller coupling to rf_in counted twice | 115 | 115 | 17 |
| tapx | 175 | 130 | 22 |
| rf_out | 153 | 100 | 117 |
| rf_in | 38 | 30 | 25 |

## Model, logic and flow

model/tavbuf_model.sv is a real-number SystemVerilog model of the IP for the radio's top-level
simulation, with the sequencer's own RTL inside. It runs in Verilator and Icarus from the same
source. The model bench (`model` in signoff/tavbuf.toml) runs the transistors at each corner
(AC, a tone at -30 and -18 dBm, and a wake from power-down), fits the model's parameters,
writes them as tavbuf_model_params.svh in its run folder, and runs the model in both
simulators. model/params/CORNER.svh holds the parameters of CI's run at each corner. The
datasheet (doc/datasheet.rst) says how to use the model.

The same model serves Tavbuf-PGA through its gain pins, which the sequencer's applied code
follows. For the variant (`model` in signoff/tavbuf_pga.toml) the model bench also runs the
AC at codes 1 to 3 and fits each code's gain, poles and port resistances, and its wake run
goes on into a running change from code 0 to 2, the gain-change bench's first, which gives
the change's charge-window gain. It prints the model's S21 at 100 MHz against the
transistors' for each code in each simulator, and the change time of the model beside the
transistors'. `make model-params-pga` copies the variant's files into model/params/pga. The
fixed IP keeps its gain pins at 0 and its figures.

The logic bench (`logic`) is a self-checking testbench around the model and the sequencer in
Icarus. It checks the wake against the model's gain, disables with the clock running and
stopped, a re-enable while charging, reset in the middle of a wake and en glitches shorter than
a clock period, and a reset test counts unknown outputs. For Tavbuf-PGA (`python3 -m
tavbuf.logic_bench --top tavbuf_pga`) it adds the gain code cases: running changes, changes in
the charge window of a wake and of a running change, in power-down and with the clock stopped,
codes that change twice within the synchroniser, both bits changing on different edges, and
unknown gain pins, also in the reset test. Each case checks which codes are applied and when,
and that ready stays low until the model's tone is within 1 dB of the applied code's settled
gain. The bench prints the count of cases and checks of each group as it runs. The flow bench
(`flow`) takes the sequencer through the stock OpenROAD flow on sky130hd with flow/run.sh, with
a 10 ns clock, the slow and fast corners and a 5 % derate, and keeps the hand-placed delay
chain and clock gate. Besides setup and hold slack and routing violations it prints the disable
margin: when en falls, mute and the charge release must leave the sequencer before the delay
chain clears amp_on, a minimum delay between two paths that the setup and hold checks do not
test.

## Running it

You need the sign-off tool `signoff`, installed on the machine, which this project uses for
every judged figure. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, which CI prints. The other tools are ngspice
45, Icarus Verilog, Verilator, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`), Magic, Netgen,
KLayout's Python module (`$PYTHON_EXE`), and the SKY130 kit under `$PDK_ROOT`. Python 3 needs
numpy, matplotlib for the datasheet's curves, and scikit-rf, the S-parameter library that
writes the Touchstone files. `.ci/run` installs the Python packages with pip.

To run every bench at typical and print each row with its limit:

    make typical

To run the tests, including the model's known-answer check in both simulators:

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run`). The other targets run outside CI.

| Target | What it does |
|---|---|
| `make headroom` | every transistor's distance from triode at the five corners, the variant at every code too |
| `make sizing` | the sizing script at typical, equations and nodal solution side by side against the sp bench |
| `python3 -m tavbuf.sizing --corners` | the same figures at the five corners |
| `make node-caps` | extracted node capacitance against the estimates |
| `make wake-cases` | the wake cases below at typical |
| `make crossings` | sp, startup and wake at the crossings of the specification's ranges, written to doc/crossings.rst, then `make pga-crossings` |
| `make sleep-crossings` | the wake after a long power-down at the 27 crossings of tt, ss and ff devices with the supply and temperature ranges, written to doc/crossings_sleep.rst, then `make pga-sleep-crossings` |
| `make power-down-crossings` | the idle bench at the 27 crossings of supply, temperature and process (benches/crossings/power_down.toml) |
| `make mismatch-ss-hot` | the sp and wake mismatch rows at ss_hot, written to doc/mismatch_ss_hot.rst, then `make pga-mismatch-ss-hot` |
| `make model-test` | tones through the model at each gain code and across a running change, in Verilator and Icarus, against its own equations |
| `make compression` | the model bench at tt, then the source power swept through the model (build/model/compression.csv) |
| `make model-params` | copies the model bench's parameter files of a signoff run into model/params |
| `make model-params-pga` | the same for Tavbuf-PGA's run, with each code's parameters, into model/params/pga |
| `make flow` | the sequencer's OpenROAD flow in build/flow |
| `make touchstone` | a two-port .s2p file for each corner, and for each code of the variant at each corner, from the sp runs, in build/touchstone |
| `make noise-sweep` | the noise bench's deck swept from 3 MHz to 3 GHz at tt |
| `make datasheet` | the datasheet's curves in doc/plots from signoff's runs |
| `make results` | doc/results.rst, the rows of signoff's values at the five corners |
| `make pga-typical` | every bench of Tavbuf-PGA at tt |
| `make pga-corners` | the variant's sp at codes 0 to 3 at the five corners |
| `make pga-sizing CODE=N` | the sizing script at code N, with `pga-sizing-corners` for the five corners and the DC levels against code 0 |
| `make pga-crossings` | the variant's sp, startup and wake at the crossings, codes 0 to 3 on sp and 0 and 3 on the rest, written to doc/crossings_pga.rst |
| `make pga-mismatch-ss-hot` | the variant's sp and wake mismatch rows at ss_hot at codes 0 and 3, written to doc/mismatch_ss_hot_pga.rst |
| `make pga-results` | doc/pga_results.rst and the variant's curves in doc/plots from signoff's runs of the variant |

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the user guide: operation, connection, the model, every figure at the five corners, curves and departures from the published design |
| doc/results.rst | the rows at the five corners from CI's run, written by `make results` |
| doc/design_review.rst | review findings on the plan and on the first circuit, their fixes and the runs that cover them |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/crossings.rst | figures at the crossings of the specification's ranges |
| doc/mismatch_ss_hot.rst | the mismatch samples at ss_hot |
| doc/pga_results.rst | each code's figures of Tavbuf-PGA at the five corners, written by `make pga-results` |
| doc/crossings_pga.rst, doc/mismatch_ss_hot_pga.rst | the same records of Tavbuf-PGA at codes 0 and 3 |
| doc/crossings_sleep.rst, doc/crossings_sleep_pga.rst | the wake after a long power-down at the 27 crossings of both IPs |
| doc/layout.png, doc/plots | the drawn core and the datasheet's curves |
| signoff/pending | every figure not yet met and every part not yet built |
