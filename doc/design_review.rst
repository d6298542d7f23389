Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. They worked concrete cases through it by hand and reported
faults that they could show. A second review of the plan added cases R1 to R5. Each row gives the
failing case, its severity, the fix that the design carries (or the reason for none), and the run
or test that covers it. A row whose cover names a later part is not covered yet, and its part is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The output pad is a third pole inside the voltage loop. At ff_cold with T = 2, stage
       poles at 1.1 GHz and the pad pole at 4 GHz, peaking is 2.0 dB although the two-pole Q is
       only 0.87. Peaking passes 1 dB from T of about 1.4.
     - high
     - The loop gain window is 0.8 to 1.4 at every corner. The sizing script includes the
       output-node pole and predicts peaking from three poles.
     - ``peaking`` row at ff_cold; ``tests/test_meyer.py`` three-pole case of known peaking
   * - 2
     - A stage-pole floor of 0.6 GHz allows under 800 MHz of bandwidth. At ss_hot with
       T = 0.7 and both poles at 0.6 GHz the bandwidth is 0.72 GHz.
     - high
     - The stage-pole floor is 0.75 GHz with T of at least 0.8, which gives at least 0.85 GHz.
     - ``bandwidth`` row at ss_hot
   * - 3
     - V_S1 left out RF2's DC current. At ss_cold it is 0.14 to 0.20 V, not 0.08 V, which
       leaves MP1 0.11 to 0.17 V and cuts M3's margin.
     - high
     - V_S1 = (RS1 || RF2) I1 + beta_V V_out in the sizing script. M1 is wide and near weak
       inversion, and M2 is a wide follower in its own p-well with its body on its source.
     - ``make headroom`` at the five corners; ``wake`` and ``startup`` rows at ss_cold
   * - 4
     - MP1's drain capacitance was missing from the first pole. A PMOS source of 1.1 mm at
       0.18 V of saturation voltage adds 0.34 pF and puts the first pole near 0.46 GHz.
     - high
     - MP1 gets 0.3 V of saturation voltage (about 0.1 pF), and the sizing script counts its
       capacitance in the first pole.
     - ``bandwidth`` row at ss_hot; ``make sizing`` against the sp bench at typical
   * - 5
     - With the tap at M3's gate (k = 1), RF1 senses M2's source, so the published current-loop
       equations no longer hold. Resistors sized by them give a 31-ohm input, S11 of -12.9 dB
       and S21 of 8.7 dB.
     - high
     - The sizing script derives loop gain, input resistance and second pole for the tap used.
     - ``tests/test_meyer.py`` hand-solved network at k = 1; ``s21_100m`` and ``match`` rows
   * - 6
     - A clocked sequencer breaks the 5 uA power-down row, and an idle bench on d_cosim draws no
       supply current, so it cannot see it. If the clock stops, amp_on never falls.
     - high
     - The sequencer gates its own clock when off. The idle bench runs the synthesised
       sequencer on the kit's transistor-level cells.
     - ``power_down`` row at ff_hot with the clock running; ``make wake-cases`` clock stopped
       after en falls
   * - 7
     - A fixed keeper divider cannot hold the input within 60 mV over corners. At ss_cold the
       residual offset and a -30 dBm tone push M3 into triode and recovery needs about 180 ns.
     - medium
     - Keepers referenced to a micro-power V_GS replica, 30 mV at the input and 60 mV at the
       output. M3 is kept at least 150 mV out of triode.
     - ``wake`` row at ss_cold and ``wake_mismatch``; ``make wake-cases`` capacitors started at
       the keeper tolerance limits
   * - 8
     - Forcing both ports during the charge window opens the DC loop through RF1. A 20 mV input
       replica error moves the stage-1 drain by about 150 mV and pushes MP1 into triode.
     - medium
     - The input is driven by a buffer of the amplifier's own tap x. Only the output uses a
       replica.
     - ``wake`` row at ss_cold
   * - 9
     - t_settle measured against the run's own settled value reads 0 ns for an amplifier that
       never wakes. The start-up bench never stepped amp_on with the supply up.
     - medium
     - The wake measurement prints the whole run length where the settled gain is under 12 dB
       or the periods before en are not 20 dB below it. The start-up bench steps amp_on,
       including a re-enable 20 ns after a disable.
     - ``tests/test_measure.py`` dead-amplifier waveform; ``startup`` row at every corner
   * - 10
     - With MP1's channel noise referred to the input, the published noise equation gives 6.0
       to 7.1 dB at 300 MHz, above the 5 dB stretch goal.
     - medium
     - Part of the unused power goes to M1 with RS1 near 30 ohms and MP1 at low gm. If that
       misses, the row is recorded as out of reach with this analysis.
     - ``noise_stretch`` row at typical
   * - R1
     - In power-down M2 stays on and joins the two ports through RDD2's rail and RF1, pulling
       the input 0.1 to 0.2 V high at ff_hot within microseconds.
     - high
     - M2's drain has a rail of its own, apart from RDD2's, and it is cut by the header.
     - ``wake_after_disable`` rows of ``signoff/tavbuf.toml`` at every corner (running, 10 us
       disabled, then re-enabled)
   * - R2
     - The first wake after power-on finds both capacitors empty, misses 150 ns and still
       reports ready.
     - high
     - After reset the sequencer asserts amp_on, charge and mute until both capacitors settle,
       then powers down, with ready low meanwhile.
     - ``wake`` bench (reset and first charge precede en); ``wake_power_on`` rows of
       ``signoff/tavbuf.toml`` at every corner (both capacitors empty)
   * - R3
     - No run holds the extracted core to the gain, bandwidth, match and peaking rows, so a drawn
       core that loses bandwidth would still pass on its schematic.
     - high
     - The drawn core gets a configuration of kind analog that runs sp and noise with the
       extracted core at every corner, and schematic runs keep their wire estimates.
     - later part (drawn core)
   * - R4
     - The wake bench tests one clock phase, which can hide up to 10 ns of wake time.
     - medium
     - en rises just after a clock edge, so the first flop misses it and the whole synchroniser
       latency is included.
     - ``wake`` bench
   * - R5
     - If the clock stops before en falls, the state register keeps "running", and the next
       wake skips the charge sequence and raises ready early.
     - medium
     - en low clears the synchroniser, state, counter and ready asynchronously.
     - sequencer test in ``make seq-test``; logic bench in a later part

Review of the first circuit
---------------------------

The first circuit was then read at a review as a designer reads it: its netlists, its sp
curves, its wake waveforms at the five corners, and a clean-clone CI run. Measurement cases of
known answer were put through its measurement and sizing code, and the core's sensitivity to
layout capacitance was found by adding capacitance node by node at ss_hot. Findings 17 to 20
come from a review of the plan for the drawn core. Figures in the fixes come from ``signoff
sim`` runs on the schematic unless the row names the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The output mute switch presets nothing while the amplifier runs. At amp_on the load
       stepped +110 mV at tt, because RDD2's rail came up while the bias and M3 were still
       off, and it spiked -100 mV at the charge release.
     - high
     - The sequencer has a bias_on output that rises with the synchronised en, 30 ns before
       the headers and footers open, so MP1 and M3 conduct when RDD2's rail comes up. The
       bias is parked at ground in power-down and settles within 25 ns. The switch stays a DC
       preset. The keepers copy stage 2 with a long lvt device and hold the input within
       10 mV and the output within 23 mV at the five corners. At the crossing ff_hot_lowv the
       output keeper is 193 mV high, which ``signoff/pending`` keeps open.
     - ``load_step`` row of ``signoff/tavbuf.toml`` (at most 60 mV) at every corner; the
       startup bench in the sequencer's order of edges; ``make seq-test``
   * - 12
     - The gain overshot after unmute and was still moving when called settled, 0.64 dB of the
       1 dB window at tt.
     - medium
     - The cause was the charge that the amp_on step displaced on the output capacitor, which
       relaxed through 1 nF and about 100 ohms. With the bias started first the overshoot went
       with the step. The charge window stays 60 ns, because the input capacitor charges
       through its 50-ohm source in 50 ns. The wake measurement prints window_db and fails
       where the settled window drifts more than 0.05 dB per 100 ns. On the extracted core
       window_db is 0.04 to 0.09 dB at the five corners (CI run).
     - ``wake`` rows; ``tests/test_wake.py`` drifting windows in both signs
   * - 13
     - Bandwidth and match margins sat where layout bites. At ss_hot S11 near 490 MHz was
       -11.2 dB and the bandwidth 892 MHz, and d1 cost 72 MHz and 1.2 dB per 100 fF.
     - high
     - Stage 1 resized (finding 14) in the same change that raised the wire estimates. The
       schematic with the raised estimates reached -12.7 dB and 1202 MHz at ss_hot, and the
       extracted core -12.5 dB and 1203 MHz. The drawn d1 extracts at 111 fF against its
       115 fF estimate (``make node-caps``).
     - ``bandwidth`` and ``match`` rows at ss_hot on the extracted core; ``layout/node_caps.py``
   * - 14
     - The sizing did not apply the technique. T = 0.61, Q = 0.39, and the stage-1 pole sat at
       0.34 GHz against 2.9 GHz, a dominant-pole amplifier.
     - high
     - M1 is 220 um of nfet_01v8 and RDD1 sets most of the stage-1 load. The resistors are
       solved for a maximally flat response. RF1 at M3's gate closes a shunt loop around both
       stage poles that equations (19) and (20) leave out, so the loop gain budget is read as
       T + T_sh (1.13 at typical, 0.80 to 1.44 over the corners). In the nodal solution the
       lower stage pole is 1.23 GHz at typical and 1.07 GHz at ss_hot, and the response's Q is
       0.74 at typical and 0.69 to 0.77 over the corners. The script prints the equations'
       figures beside the nodal solution's, and at typical the nodal bandwidth reads 1750 MHz
       against 1763 MHz from its own ngspice deck.
     - ``make sizing`` against the sp bench at typical; ``python3 -m tavbuf.sizing --corners``;
       ``tests/test_meyer.py`` case whose real poles differ from (19) and (20)
   * - 15
     - Some garbled outputs still gave figures: a repeated scale point, a first row of overflow
       fields taken as a header, and exchanged forward and reverse sp files.
     - medium
     - The reader requires a strictly increasing scale and takes a header only where the deck
       sets wr_vecnames, whose names it checks.
     - ``tests/test_wrdata.py``, ``tests/test_ports.py``, ``tests/test_decks.py``
   * - 16
     - The input pull-up's switch dropped 0.24 V at ss_hot, a third of the pull-up, and RPU
       carried about 0.58 mA in 1 um.
     - low
     - RPU is 4 um wide (at most 300 uA per um at ff_hot, under the kit's 500) and MPU is
       120 um, a thirtieth of the pull-up's drop.
     - ``make headroom``; sp rows
   * - 17
     - A mute figure from the per-period fit counts a DC step as tone. A tone-free 60 mV step
       reads 5 dB.
     - high
     - mute_db is taken only over whole periods with no control edge, and is printed, not
       judged.
     - ``tests/test_wake.py`` tone-free step that reads as no tone
   * - 18
     - A low-impedance output preset that starts with amp_on is overrun while the bias starts,
       and forces its replica's level error onto the running amplifier.
     - high
     - No low-impedance output preset. The turn-on order and the keepers hold the load step.
     - ``load_step`` row at every corner
   * - 19
     - The raised wire estimates alone fail the match row at ss_hot.
     - high
     - Stage 1 was resized in the same change.
     - ``match`` row at ss_hot
   * - 20
     - CI time was under-budgeted about three times, because the extracted core has one device
       per gate stripe.
     - medium
     - The layout uses wide fingers where gate resistance allows, and Magic's netlist of the
       core still has 338 transistor stripes. A wake run at tt on it did not finish within
       signoff's 10 minutes. Every bench of ``signoff/tavbuf.toml`` therefore runs on the
       project's own extraction (``make extracted``), Magic's netlist with each transistor's
       stripes merged and all of its capacitors kept, where a wake run at tt takes 5 minutes.
       The drawn core's own configuration runs core_sp on Magic's netlist. Planted faults aim
       at sp and LVS.
     - CI wall time in the README
   * - 21
     - The stage-1 current spread over the corners (-50 to +65 %) was outside the headroom
       plan's 25 % budget.
     - low
     - The headroom report holds at every corner. After the resize the open-loop gain from
       the nodal solution is -33 % at ss_cold and -30 % at ss_hot against the architecture's
       30 % window, and ``signoff/pending`` keeps the row with these figures.
     - ``make sizing``, ``python3 -m tavbuf.sizing --corners``, ``make headroom``
   * - 22
     - The load swings about +200 mV and -430 mV for about 4 ns when amp_on and charge rise at
       tt, and no wake figure counts it, because the offset is fitted per period and a period
       that holds a control edge is left out of mute_db.
     - low
     - None in the circuit. The ports are still held by the charge switches for the next
       60 ns, and the datasheet states the glitch so that a following stage ignores its
       input until the charge release.
     - the wake curve in doc/plots/wake.png, read from the tt wake record of CI's run
   * - 23
     - When en falls, mute and the charge release must leave the sequencer before the delay
       chain clears amp_on. That is a minimum delay between two paths from the en pin, which
       the flow's setup and hold checks do not test, and the RTL's behavioural delays time
       neither library corner.
     - medium
     - The flow bench measures the margin on the routed sequencer at both corners.
     - ``flow_disable`` row (1.98 ns at the fast corner)
   * - 24
     - The model's wake first muted the tone until mute fell, where the transistors pass it
       from the charge release on, so the model's gain after the release was wrong for 10 ns.
     - low
     - The model mutes while charge is high and fits the error after the charge release from
       the transistors' wake at each corner.
     - model bench at every corner, ``model_wake`` row

Review of the drawn core, the model and the logic
-------------------------------------------------

The drawn and extracted IP was read as a designer reads it: its netlists, the layout picture,
the sp curves and wake records at the five corners of a clean-clone CI run, a per-device
breakdown of the .noise run at tt, the model's run beside the transistors' wake, and
measurement cases of known answer. Rows 25 to 29 keep what it found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The load swings for 3 to 5 ns at amp_on, +230/-434 mV at tt and +276/-663 mV at
       ff_cold, and load_step_mv, a fitted offset per period, does not see it. A next stage
       that is DC-coupled behind the 1 nF capacitor sees -0.66 V. This replaces row 22.
     - medium
     - Two causes were found. The headers came on before the footers, so RDD2's rail rose
       while M3 was off; two delay cells in tavbuf_ctrl now hold the headers behind the
       footers. The fast-charge buffer's tail started in 2.5 ns while its target sat 150 mV
       under rf_in, and its sink fired before its source; the tail now ramps through 80 kohm
       on its own gate capacitance over the charge window. glitch_mv fell from 232 to 670 mV
       to 69 to 81 mV at tt, ss_hot and ff_hot. At ff_cold and ss_cold the footers still take
       M3's source down while tapx sits at its power-down level, and the row stays open at
       212 and 166 mV with three recorded attempts.
     - ``glitch`` row at every corner in both configurations, ``wake_code3_glitch`` and
       ``gain_change_glitch`` in the variant's; ``tests/test_wake.py`` and
       ``tests/test_measure.py`` read the height of tone-free pulses, under a muted tone too
   * - 26
     - The noise figure (6.76 dB against the 5 dB stretch goal) had no budget in the project's
       documents, and M1's flicker noise at 300 MHz is a large share for a 220 um by 0.18 um
       device.
     - low
     - The noise bench prints each block's share of the noise factor at 300 MHz, M1's channel
       and flicker noise apart, and fails where the shares do not add up to the noise factor
       within 1 %. The datasheet gives the table at tt with the levers. The design is not
       changed for noise.
     - ``noise`` bench at tt; ``tests/test_post.py`` on a written device list
   * - 27
     - The wake post step chose its vectors by the header's length, because the wake bench
       wrote v(ready) and the wake-case decks did not.
     - low
     - Every wake deck writes the same named vectors, and the post step takes them by name.
     - ``tests/test_decks.py``; ``tests/test_wake.py`` with a file that lacks one vector
   * - 28
     - The sizing report's column with the shunt loop put T + T_sh into (20) with the open
       stage poles and read Q = 1.136 on a hand-solved network whose closed-loop pair gives
       0.761, while its w0 agreed.
     - low
     - The second pole (27) lumps M3's gate and source nodes, but the shunt loop leaves at
       M3's gate, so its return has a zero at M3's source, (1 + gm3 RS2) / (Cgs3 RS2). With
       that zero the form reads 0.780 against 0.768 exact on the test network.
     - ``tests/test_meyer.py``, four networks against the nodal closed-loop Q within 4 %
   * - 29
     - The README gave CI's time from a run on a loaded machine.
     - low
     - The README gives the clean-clone run's time and says what else ran on the machine.
     - README

Review of the plan for the gain variant
---------------------------------------

The plan for Tavbuf-PGA was read against the built cells, benches and records, with a small
nodal DC network fitted to the sizing report at tt. Rows 30 to 34 keep what it found. Figures
in the fixes come from ``signoff sim signoff/tavbuf_pga.toml`` on the variant's schematic core
with wire estimates and the extracted bias.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - RF2 alone cannot give the steps. RDD2 at 2.8 times would need 2.7 V across it, halving
       RF2 draws 3.2 mA more from rf_out and lowers it about 0.2 V against the output
       keeper's 45 mV, and three shorted 12 um RF2 units would carry 533 uA per um.
     - high
     - RF2 gets a second branch of 250 ohms from code 1 on, blocked by 100 pF of MIM
       capacitor with its switches on s1's side, so it carries no DC. M3 is split in four
       parts, and a part switched out keeps its gate at the DC level of tapx and loses only
       its drive, which lowers the loop gain with the gain so that S22 holds. Every code
       keeps code 0's DC levels within 0.2 mV.
     - ``step``, ``match_code`` and the other code rows at every corner; ``make headroom``
       at every code
   * - 31
     - RDD1 and RF1 sit inside the input's DC loop. RDD1 at 0.4 times with RF1 at 0.6 times
       lifts tapx about 130 mV and d1 about 146 mV, which puts MP1 into triode at ss_cold.
     - high
     - Neither RDD1 nor RF1 is switched, so the input's DC loop is code 0's at every code.
     - ``make headroom`` at every code and corner
   * - 32
     - The shared preset builds its charge target from 20-times copies of RPU and RF1, so a
       code that switched RF1 alone would aim the charge window 57 to 96 mV wrong.
     - high
     - RF1 and the pull-up are not switched, so the shared preset's target holds at every
       code.
     - ``wake_code3`` rows at every corner
   * - 33
     - A running code change steps the load by 85 to 91 mV through the input's level step,
       over the 60 mV budget.
     - high
     - A running change drops ready and runs a charge window (charge high with the new code
       applied for 40 ns), and ready rises two cycles after the release.
     - ``gain_change`` and ``gain_change_load`` rows at every corner; ``logic_bench`` row
       of Tavbuf-PGA; ``make seq-test``
   * - 34
     - A switch on d1 would cost code 0 about 86 MHz and 1.4 dB of match at ss_hot.
     - high
     - No switch sits on d1. Code 0 keeps a match of -12.27 dB and 1020 MHz at ss_hot, and its worst sp mismatch
       sample there is -11.81 dB.
     - ``match`` and ``bandwidth`` rows at ss_hot; ``make pga-mismatch-ss-hot``
   * - 35
     - After a sleep of milliseconds the input capacitor sits at the keeper's level, 44 mV high
       at ss, 1.98 V and 85 C, and the wake takes 199.8 ns.
     - high
     - A band-gap input level weighted against the supply, fitted over 27 crossings.
     - ``wake_after_sleep`` rows; ``make sleep-crossings``
   * - 36
     - At slow devices, 1.98 V and 85 C the en delay chain's dlygate4sd3_1 pfets leak 1.7 uA
       each, 14.6 uA in power-down.
     - high
     - A chain of clkdlybuf4s50_1, and hold repair kept off dlygate4sd3_1.
     - ``power_down_high_supply`` row; flow bench
   * - 37
     - With the gate drives' kit cells extracted, the glitch at amp_on exceeds 100 mV at every
       corner (228 mV at tt, wake bench).
     - medium
     - None. The datasheet states it.
     - ``tavbuf:spec:glitch`` in ``signoff/pending``
