Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had
only the specification, the locked limits and the plan. Each finding below
was a concrete failing case worked by hand on the kit's models. The plan
carried every fix before design started. The first circuit was then read as
built and run at the range crossings (section 3), and the change that
mended it was reviewed before it was committed, by a reviewer who had only
the specification and the changed design (section 4). The last column names the
bench or configuration that now covers each case, with its figure from the
``signoff run signoff/gain_block.toml`` run of 2026-12-23 on the extracted
layout, at the typical corner unless a corner is named, or from the
``make crossings`` run of the same day, also extracted.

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
       is biased through Rb. Cfb is now 16.5 pF (design notes, entry 3).
     - stability row, every corner, from 10 MHz: 1.163
   * - 2
     - Start-up of about 27 us, because only the 100 uA reference charged the
       bench's 1 nF input block from 0 V.
     - high
     - The bench block stays at the collector voltage in both states, so only
       Cfb and the base node charge.
     - startup row, every corner, from the enable-low state: 1.46 us
   * - 3
     - S21 of 10.7 dB to 11.25 dB at the fast hot corner with the gain
       centred at 12 dB.
     - high
     - Gain centred higher. After the change of finding 13 it is centred at
       12.6 dB (Rf 270 ohm, Rout 6.4 ohm) and spreads from 11.63 dB
       (skew_hot) to 13.22 dB (ss_cold).
     - s21 and function rows, every corner: 12.58 dB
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
     - Cc1 of 10 pF with an rsil damper (16 ohm now) on the Q1 collector,
       Cfb plate on the pad side, now extracted from the layout.
     - bandwidth row, every corner: 13.64 GHz, 11.35 GHz at ss_hot
   * - 6
     - Q1 peaking near 1.7 V at compression at the fast hot corner.
     - medium
     - Cc1 holds the Q1 collector still, and Rc1 is 170 ohm now (finding
       19). The peak is still 1.48 V fast and hot, so the case stays open
       (pending list).
     - vce_follower, reported, every corner: 1.27 V, 1.48 V at ff_hot;
       datasheet, section 5, against the BVceo rating
   * - 7
     - Power-down figure would include the bench reference current.
     - medium
     - The reference has its own source, and off_ua is read in the vcc
       supply alone (core pin and choke).
     - power_down row, every corner: 0.008 uA
   * - 8
     - p1db bench about three times over its CPU budget, because the choke
       and output block ring for about 40 ns after each step.
     - medium
     - One transient of eight 120 ns steps, the last 40 ns of each analysed.
     - p1db bench, about 80 s a corner on one thread
   * - 9
     - Cb3 of 20 pF is no AC ground at 10 MHz against the 470 ohm divider.
     - low
     - Harmless, 400 ohm over beta is well below 1/gm3. The planned base
       stopper was dropped because it peaked the gain (design notes,
       entry 2).
     - stability row, every corner: 1.163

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
     - The whole amplifier is drawn as one cell. Its own configuration of
       kind analog runs DRC, LVS, extraction and the s21 row, and the main
       configuration simulates every row on the extracted netlist.
     - drc, lvs and pex pass; every row of the main configuration is
       extracted
   * - 11
     - Port dampers, a 20 fF capacitor across Rf, a smaller Q1 and a 14 pF
       Cfb were added after the review (design notes, entry 1). They change
       the match, the noise and the low-frequency corner.
     - medium
     - Each change was checked in the sparams and noise benches at all three
       corners, and the circuit as built was read and run at the crossings
       in the review of section 3.
     - s11, s22, noise_figure and stability rows, every corner

3. Review of the first circuit
------------------------------

The first circuit (schematic, five leaf cells, three corners) was read as
built and run at the crossings that the specification's ranges allow, with
an independent S-parameter, noise and two-tone deck and with series
inductance where a drawn path will have it. Its figures are those of the
first circuit. The change that answers findings 12, 13, 15 and 17 is
described in design notes, entries 9 to 12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - mu 0.757 at 13.4 GHz at ss, 2.375 V, 85 C with resistors and
       capacitors bcs and the HBT wcs. The loop's phase follows the HBT and
       its damping follows the passives.
     - high
     - Q2 is 50 emitters at 400 uA and Q3 20 emitters at 1 mA, which cuts
       the HBT's share of the loop's excess phase. The capacitor across Rf
       went from 20 fF to 5 fF.
     - stability row at skew_hot: 1.126; crossings hbt_slow_cold: 1.140
   * - 13
     - S21 10.80 dB, S22 -7.66 dB, S11 -10.67 dB and a noise figure of
       5.39 dB at ss, 2.375 V, 85 C. The rsil degeneration rises 18 % while
       Rf holds.
     - high
     - Degeneration half rsil and half rppd, an all-rsil replica ballast so
       that the Q2 current rises when hot, Q1 at 20 emitters, a 7 ohm base
       stopper and Rout of 6.4 ohm.
     - rows at ss_hot: S21 11.85 dB, S22 -11.34 dB, S11 -14.96 dB, noise
       figure 4.67 dB
   * - 14
     - 20 pH in series with Cb3 gives mu 1.028, and the extraction holds no
       inductance.
     - high
     - Cb3 is two plates, each beside its Q3 with an 8 um TopMetal1 strap,
       and a damped snubber (13 ohm, 0.47 pF) sits at each Q3 base. The
       inductance bench adds each drawn path's estimated inductance to the
       extracted netlist.
     - stability_inductance row, every corner: 1.141, 1.102 at skew_hot
       (15 pH on the Cb3 plates, 16 pH in the Q2 emitter return, 26 pH on
       Cc1, 141 pH in the supply feed)
   * - 15
     - S21 10.96 dB and S22 -8.63 dB at ff, 2.375 V, 85 C with resistors and
       capacitors wcs and the HBT bcs.
     - medium
     - As finding 13.
     - crossings hbt_fast_hot: S21 12.20 dB, S22 -12.43 dB
   * - 16
     - Q2 holds 2.42 V with the enable low, with no figure against the
       ratings.
     - low
     - The function bench prints the off-state Vce of Q2 (to the shared
       emitter node) and Q3. With its base held low through R1, Q2 is rated
       against BVcbo.
     - vce_off_gain, reported: 2.08 V, 2.34 V at ff_hot against 3.8 V;
       vce_off_cascode: 0.57 V at ss_cold; datasheet, section 5
   * - 17
     - Twenty Q2 devices in one line, about 470 um long.
     - medium
     - Five devices of Nx=10 in one row of about 117 um, fed from the
       centre, with Re2 drawn right under the row.
     - stability_inductance row (Q2 emitter return path); drawn amplifier's
       drc, lvs and s21
   * - 18
     - The replica bias loop crosses over near 6 MHz, below the mu row, and
       its stability is not shown at every corner.
     - medium
     - A loop-break bench on the extracted amplifier (voltage and current
       injection at the Q1r base) with rows on the phase margin and on the
       crossover, which must stay below the 10 MHz start of the mu row, and
       rows on a 10 % reference step and on the start-up's final current
       against an amplifier enabled throughout. Without Cref the loop
       crosses near 90 MHz and keeps over 100 degrees of margin, so only the
       crossover row sees a lost Cref. The step rows saw no overshoot
       without Cref either, so they show a settled loop but would not catch
       a loss of margin.
     - bias_loop_margin: 116.1 degrees, 109.1 at ss_cold; bias_loop_crossover:
       5.36 MHz, 6.26 MHz at ss_cold; bias_overshoot: 0.0002 % worst;
       bias_settling: 1.32 us at ss_hot; startup_final: 0 % at every corner

4. Review of the change
-----------------------

The change to the bias, degeneration and compensation was reviewed before it
was committed, by a reviewer who had only the specification and the changed
design with its netlists. The layout was drawn at the same time on the
provisional sizes, and took up the fixes below before it was signed off. The
reviewer ran the schematic with estimated wire loads at all 32 combinations
of the ranges and sections, and reported the faults below. Areas where it
found none: the reference-node headroom (at most 1.902 V, 1.96 V during
start-up), the replica loop's step and start-up, the snubbers and bypasses
up to 150 pH, the slow hot corner and every crossing for the small-signal
rows and the noise figure, rppd and Rout current densities, ICmax, DC power,
and the five blocks of the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Q1 peaks at about 1.55 V at P1dB at ff, 2.625 V, 85 C, because c1
       hangs a fixed drop below vcc and the DC Vce of Q1 follows the supply.
     - high
     - Rc1 went from 140 ohm to 170 ohm, which took the peak at ff_hot from
       1.70 V to 1.48 V and puts the forward Vbc of Q1 at ss_cold at the
       0.3 V allowed. No feed was found that does not follow vcc within the
       headroom, so the case stays open (design notes, entry 14).
     - vce_follower, reported: 1.48 V at ff_hot (pending list)
   * - 20
     - With slow HBTs against fast passives at -40 C and every strap at its
       budget, 20 pH in the Q2 emitter return gives mu 1.024.
     - high
     - 5 fF across Rf again, and Re2 drawn right under the Q2 row. With the
       same budgets, 30 pH gives at least 1.084 (design notes, entry 15).
     - stability_inductance row, every corner: 1.102 at skew_hot
   * - 21
     - The 2 um rsil ballasts carry 2.29 mA/um when Q2 draws 22.9 mA (wcs
       resistors, bcs HBTs, 85 C).
     - medium
     - Ballasts 3 um wide and 5.2 um long, still 15 ohm, 1.5 mA/um.
     - LVS of the drawn amplifier (sizes)
   * - 22
     - The Q2 current spreads from 15.5 mA to 22.9 mA over the crossings,
       partly because Q1's base current is drawn from the reference through
       Rb and follows beta.
     - medium
     - None. Every row holds at every corner and crossing, and every
       resistor and strap is sized for 22.9 mA. A follower to feed Rb would
       put a third Vbe in the reference node, which the 2.125 V headroom at
       ss_cold does not allow.
     - crossings table: dc_power 56.4 mW to 64.6 mW; bias_spread: 4.1 %;
       datasheet, section 5
   * - 23
     - Q3 sits at 1.44 V to 1.51 V DC at -40 C and peaks near 2.3 V at
       P1dB, above the VBIC model's 1.6 V warning level.
     - low
     - None in the circuit. The base is held stiff by a 1 mA divider, so Q3
       is rated against BVcbo as the specification allows. Figures of Q3
       above 1.6 V lie outside the model's range, which the datasheet
       states.
     - vce_cascode, reported: 2.37 V, 2.45 V at ss_cold against 3.8 V;
       datasheet, section 5
   * - 24
     - Q2r reaches 1.66 V for about 180 ns during start-up at ss_cold, against
       0.89 V to 1.29 V at rest.
     - low
     - None. The excursion lasts about 180 ns and is accepted as it is.
     - not covered by a row
