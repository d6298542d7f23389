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
