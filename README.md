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
cut every DC path from a port, micro-power keepers hold each port near its running level, and
a fast-charge buffer and an output mute switch preset the ports while the amplifier wakes. A
SystemVerilog sequencer, clocked at 100 MHz, drives enable, fast-charge and unmute.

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

The figures below are from the schematic, with estimated wire capacitance and no layout. They
come from `signoff run signoff/tavbuf.toml` as `.ci/run` ran it on a clean clone of commit
5cd2219, and each is the worst over the five corners unless the row says otherwise.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| S21 at 100 MHz | at least 12 dB | 13.42 dB | ss_hot |
| upper -3 dB frequency | at least 800 MHz | 892 MHz | ss_hot |
| upper -3 dB frequency at typical (stretch) | at least 1500 MHz | 1228 MHz, missed | tt |
| worse of S11 and S22, 50 to 500 MHz | at most -10 dB | -11.18 dB | ss_hot |
| peaking above the 100 MHz gain | at most 1 dB | 0.12 dB | ff_cold |
| least Edwards-Sinsky mu, 10 MHz to 5 GHz | at least 1 | 1.235 | ss_cold |
| noise figure at 300 MHz (stretch) | at most 5 dB | 6.73 dB, missed | tt |
| wake time | at most 150 ns | 99.75 ns | all five |
| settled gain after wake | at least 12 dB | 13.26 dB | ss_hot |
| supply power, running | at most 45 mW | 21.4 mW | tt |
| supply current, en low | at most 5 uA | 4.41 uA | ss_hot |
| start-up error against the enabled operating point | at most 2 % | 0.49 % | ss_cold |
| S21 at 100 MHz over mismatch samples | at least 12 dB | 14.08 dB | tt |
| worse match over mismatch samples | at most -10 dB | -19.5 dB | tt |
| wake time over mismatch samples | at most 150 ns | 99.75 ns | tt |
| wake time from empty capacitors at power-on | at most 150 ns | 99.75 ns | all five |
| wake time after 10 us of power-down | at most 150 ns | 99.75 ns | tt, ff_cold, ff_hot |

The model, logic bench and flow rows are not built yet, and `signoff/pending` lists them.

The wake cases below ran at typical on the schematic with `make wake-cases`.

| Case | Wake time | Settled gain | Current with en low |
|---|---|---|---|
| external capacitors started at the high keeper tolerance | 99.75 ns | 14.31 dB | |
| external capacitors started at the low keeper tolerance | 89.75 ns | 14.31 dB | |
| clock stopped after en falls | | | 1.51 uA |
| both capacitors empty at power-on | 99.75 ns | 14.31 dB | |
| running, 10 us of power-down, then re-enabled | 99.75 ns | 14.27 dB | |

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

## Running it

You need the sign-off tool `signoff`, installed on the machine, which this project uses for
every judged figure. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`, which CI prints. The other tools are ngspice
45, Icarus Verilog, Yosys, Python 3 with numpy, and the SKY130 kit under `$PDK_ROOT`.

To run the benches at typical and print their figures:

    make typical

To run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in `signoff/`, as CI does
(`.ci/run`). `make headroom` prints every transistor's distance from triode at the five
corners, and `make sizing` runs the sizing script, which solves the feedback resistors from an
ngspice operating point and prints its prediction against the S-parameter bench.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | review findings on the plan, their fixes and the runs that cover them |
| doc/failures.rst | design failures met on the way, with cause and fix |
| signoff/pending | every figure not yet met and every part not yet built |
