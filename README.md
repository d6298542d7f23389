# Tavbuf

Tavbuf is a wideband 50-ohm gain block for the receive chain of a duty-cycled sub-GHz radio on
SKY130. It gives 12 dB from 50 to 800 MHz, is matched at both ports without an inductor, and is
usable within 150 ns of enable. The amplifier is the shunt-series series-shunt dual-feedback
(Meyer) amplifier of "Analysis and Design of the 0.13-um CMOS Shunt-Series Series-Shunt
Dual-Feedback Amplifier" (Wu, Syu and Meng, IEEE Transactions on Circuits and Systems I, 2009,
sections II.A to II.D). A common-source nfet_01v8 first stage with RS1 drives a Darlington
second stage of nfet_01v8_lvt with RS2 and a load RDD2. RF1 returns current from the second
stage to the input, and RF2 returns voltage from the output to the first stage's source.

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

The figures below come from `signoff run signoff/tavbuf.toml` as `.ci/run` ran it on a clean
clone of commit a9e5f88. The core and the bias are the drawn cells' extracted netlists
(`make extracted`), and the preset, the gate drives and the sequencer are schematic, so
signoff labels the runs schematic. Each figure is the worst over the five corners unless the
row says otherwise.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| S21 at 100 MHz | at least 12 dB | 12.87 dB | ss_cold |
| upper -3 dB frequency | at least 800 MHz | 1203 MHz | ss_hot |
| upper -3 dB frequency at typical (stretch) | at least 1500 MHz | 1596 MHz, met | tt |
| worse of S11 and S22, 50 to 500 MHz | at most -10 dB | -12.46 dB | ss_hot |
| peaking above the 100 MHz gain | at most 1 dB | 0.12 dB | ff_cold |
| least Edwards-Sinsky mu, 10 MHz to 5 GHz | at least 1 | 1.263 | ss_cold |
| noise figure at 300 MHz (stretch) | at most 5 dB | 6.76 dB, missed | tt |
| wake time | at most 150 ns | 109.75 ns | all five |
| settled gain after wake | at least 12 dB | 12.67 dB | ss_cold |
| supply power, running | at most 45 mW | 27.8 mW | tt |
| supply current, en low | at most 5 uA | 4.65 uA | ss_hot |
| start-up error against the enabled operating point | at most 2 % | 0.012 % | ss_hot |
| load's DC step after en (the project's own row) | at most 60 mV | 10.6 mV | ss_hot |
| S21 at 100 MHz over mismatch samples | at least 12 dB | 14.59 dB | tt |
| worse match over mismatch samples | at most -10 dB | -19.32 dB | tt |
| wake time over mismatch samples | at most 150 ns | 109.75 ns | tt |
| wake time from empty capacitors at power-on | at most 150 ns | 109.75 ns | all five |
| wake time after 10 us of power-down | at most 150 ns | 119.75 ns | all five |

The wake bench also prints mute_db, the tone while amp_on and mute are both high against the
settled gain, and window_db, the largest distance of the period gain from its settled value
from 150 ns after en.

| Corner | t_settle (ns) | gain (dB) | load_step (mV) | mute_db (dB) | window_db (dB) |
|---|---|---|---|---|---|
| tt | 109.75 | 14.97 | 7.8 | -16.3 | 0.053 |
| ss_cold | 109.75 | 12.67 | 5.7 | -13.9 | 0.086 |
| ss_hot | 109.75 | 13.56 | 10.6 | -13.3 | 0.039 |
| ff_cold | 109.75 | 15.55 | 10.1 | -18.4 | 0.076 |
| ff_hot | 109.75 | 15.15 | 6.4 | -15.9 | 0.071 |

The model, logic bench and flow rows are not built yet, and `signoff/pending` lists them with
the other open items. `signoff run signoff/tavbuf_core.toml` on the same clone ended SIGNOFF
PASS, with DRC clean in KLayout and Magic, LVS matched, and the core alone at 12.88 dB worst
on core_sp. CI took 2208 s (37 minutes) on 8 cores, against an aim of 30. The run used 261
CPU minutes, so 8 cores cannot finish it in under 33 minutes, and the power-on and re-enable
wakes start last. Under the load of the full run each bench took the time below a corner.

| Bench | Runs | Time a run under load (s) |
|---|---|---|
| sp | 25 with the mismatch samples | 2 to 3 |
| noise | 1 | 2 |
| wake | 15 with the mismatch samples | about 510 |
| idle | 5 | 800 to 840 |
| startup | 5 | 100 to 115 |
| wake_empty | 5 | about 335 |
| wake_reenable | 5 | 520 to 545 |

The wake cases below ran at typical with `make wake-cases`, on the same netlists. In the two
keeper cases both external capacitors start charged off their level, the input by 30 mV and
the output by 60 mV, beyond the keepers' tolerances of 30 and 45 mV. The input capacitor
charges through the 50-ohm source with a time constant of about 50 ns, so the 60 ns charge
window leaves part of the input error. The rest relaxes through 1 nF and about 100 ohms
after the release, and moves the gain by up to 0.5 dB after 150 ns (window_db) while the
wake time holds.

| Case | Wake time | Settled gain | load_step | window_db | Current with en low |
|---|---|---|---|---|---|
| external capacitors started at the high keeper tolerance | 109.75 ns | 14.98 dB | 42.5 mV | 0.33 dB | |
| external capacitors started at the low keeper tolerance | 109.75 ns | 14.96 dB | 43.1 mV | 0.51 dB | |
| clock stopped after en falls | | | | | 1.78 uA |
| both capacitors empty at power-on | 109.75 ns | 14.97 dB | 12.3 mV | 0.05 dB | |
| running, 10 us of power-down, then re-enabled | 119.75 ns | 14.92 dB | 9.2 mV | 0.05 dB | |

The idle bench runs for 1000 ns and averages the supply current over its last 200 ns, because
the sequencer's 500 ns power-on charge runs first after reset.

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
| tavbuf_preset | cells/tavbuf_preset.spice | power-down keepers, input fast-charge buffer, output level for the mute switch |
| tavbuf_ctrl | cells/tavbuf_ctrl.spice | kit cells that buffer the sequencer outputs into gate drives |
| tavbuf | cells/tavbuf.spice | top level |
| tavbuf_seq | rtl/tavbuf_seq.sv | wake sequencer |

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

The logic bench (`logic`) is a self-checking testbench around the model and the sequencer in
Icarus. It checks the wake against the model's gain, disables with the clock running and
stopped, a re-enable while charging, reset in the middle of a wake and en glitches shorter
than a clock period, and a reset test counts unknown outputs. The flow bench (`flow`) takes
the sequencer through the stock OpenROAD flow on sky130hd with flow/run.sh, with a 10 ns
clock, the slow and fast corners and a 5 % derate, and keeps the hand-placed delay chain and
clock gate. Besides setup and hold slack and routing violations it prints the disable margin:
when en falls, mute and the charge release must leave the sequencer before the delay chain
clears amp_on, a minimum delay between two paths that the setup and hold checks do not test.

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
| `make headroom` | every transistor's distance from triode at the five corners |
| `make sizing` | the sizing script at typical, equations and nodal solution side by side against the sp bench |
| `python3 -m tavbuf.sizing --corners` | the same figures at the five corners |
| `make node-caps` | extracted node capacitance against the estimates |
| `make wake-cases` | the wake cases below at typical |
| `make crossings` | sp, startup and wake at the crossings of the specification's ranges, written to doc/crossings.rst |
| `make mismatch-ss-hot` | the sp and wake mismatch rows at ss_hot, written to doc/mismatch_ss_hot.rst |
| `make model-test` | tones through the model in Verilator and Icarus against its own equations |
| `make compression` | the model bench at tt, then the source power swept through the model (build/model/compression.csv) |
| `make model-params` | copies the model bench's parameter files of a signoff run into model/params |
| `make flow` | the sequencer's OpenROAD flow in build/flow |
| `make touchstone` | a two-port .s2p file for each corner from the sp runs, in build/touchstone |
| `make noise-sweep` | the noise bench's deck swept from 3 MHz to 3 GHz at tt |
| `make datasheet` | the datasheet's curves in doc/plots from signoff's runs |
| `make results` | doc/results.rst, the rows of signoff's values at the five corners |

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the user guide: operation, connection, the model, every figure at the five corners, curves and departures from the published design |
| doc/results.rst | the rows at the five corners from CI's run, written by `make results` |
| doc/design_review.rst | review findings on the plan and on the first circuit, their fixes and the runs that cover them |
| doc/failures.rst | design failures met on the way, with cause and fix |
| doc/crossings.rst | figures at the crossings of the specification's ranges |
| doc/mismatch_ss_hot.rst | the mismatch samples at ss_hot |
| doc/layout.png, doc/plots | the drawn core and the datasheet's curves |
| signoff/pending | every figure not yet met and every part not yet built |
