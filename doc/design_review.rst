Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had
only the specification, the locked limits and the plan. Each finding below
was a concrete failing case worked by hand on the kit's models. The plan
carried every fix before design started. The last column names the bench or
configuration that now covers the case, with its figure at the typical
corner from the ``signoff run signoff/gain_block.toml`` run of 2026-12-23 on
the schematic netlists.

1. Findings on the plan
-----------------------

The table lists the findings in the order they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - mu of 0.26 at 10 MHz with the pad on the Cfb side of Rf: the 40 pF
       feedback block leaves the loop open at low frequency.
     - high
     - Pad at the Rf end of Cfb, Cfb couples the pad to the Q1 base, which
       is biased through Rb. Cfb is now 14 pF (design notes, entry 3).
     - stability row, every corner, from 10 MHz: 1.166
   * - 2
     - Start-up of about 27 us, because only the 100 uA reference charged the
       bench's 1 nF input block from 0 V.
     - high
     - The bench block stays at the collector voltage in both states, so only
       Cfb and the base node charge.
     - startup row, every corner, from the enable-low state: 1.53 us
   * - 3
     - S21 of 10.7 dB to 11.25 dB at the fast hot corner with the gain
       centred at 12 dB.
     - high
     - Gain centred higher (Rf 290 ohm), spread now 11.5 dB fast hot to
       13.4 dB slow cold.
     - s21 and function rows, every corner: 12.25 dB
   * - 4
     - Replica output device at two Vbe, above BVceo at every corner.
     - high
     - Level-shift rppd (5.6 kohm) between the reference node and the Q2r
       collector.
     - vce_replica_output, reported, every corner: 1.13 V
   * - 5
     - Bandwidth budget of 6.6 GHz with Rc1 unbypassed and a 40 pF Cfb plate
       on the pad.
     - medium
     - Cc1 of 10 pF with a 4 ohm rsil damper on the Q1 collector, Cfb plate
       carried as a cparasitic on the pad.
     - bandwidth row, every corner: 14.6 GHz
   * - 6
     - Q1 peaking near 1.7 V at compression at the fast hot corner.
     - medium
     - Cc1 holds the Q1 collector still. The peak is still 1.71 V fast and
       hot, so the case stays open (pending list).
     - vce_follower, reported, every corner: 1.40 V
   * - 7
     - Power-down figure would include the bench reference current.
     - medium
     - The reference has its own source, and off_ua is read in the vcc
       supply alone (core pin and choke).
     - power_down row, every corner: 0.023 uA
   * - 8
     - p1db bench about three times over its CPU budget, because the choke
       and output block ring for about 40 ns after each step.
     - medium
     - One transient of eight 120 ns steps, the last 40 ns of each analysed.
     - p1db bench, 75 s a corner on one thread
   * - 9
     - Cb3 of 20 pF is no AC ground at 10 MHz against the 470 ohm divider.
     - low
     - Harmless, 400 ohm over beta is well below 1/gm3. The planned base
       stopper was dropped because it peaked the gain (design notes,
       entry 2).
     - stability row, every corner: 1.166

2. Cases raised after the plan
------------------------------

The cases below were raised by a second reading of the plan, or came from
changes made during the design that the first review did not see.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - No configuration judges the extracted layout, so S21, bandwidth, S11,
       S22, noise figure and mu can pass on the schematic alone. 160 fF of
       drawn load on the input and collector nodes would take the bandwidth
       below 10 GHz while the schematic still shows 13 GHz.
     - high
     - A configuration of kind analog with DRC, LVS and the sparams and noise
       benches on the extracted netlist comes with the layout. Until then it
       stands on the pending list as ``extracted``.
     - not built yet (pending list)
   * - 11
     - Port dampers, a 20 fF capacitor across Rf, a smaller Q1 and a 14 pF
       Cfb were added after the review (design notes, entry 1). They change
       the match, the noise and the low-frequency corner.
     - medium
     - Each change was checked in the sparams and noise benches at all three
       corners. It has not had an independent review.
     - s11, s22, noise_figure and stability rows, every corner
