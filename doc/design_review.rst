Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had
only the specification, the locked limits and the plan. Each finding below
was a concrete failing case worked by hand on the kit's models. The plan
carried every fix before design started. The first circuit was then read as
built and run at the range crossings (section 3), and the change that
mended it was reviewed before it was committed, by a reviewer who had only
the specification and the changed design (section 4). The amplifier as
signed off and the plan to repair its ratings were then read again
(section 5), the sequenced enable was reviewed before it was built
(section 6), the ratings work and the revised edge plan were read again
(section 7), and the sequenced collector supply that mends the edges was
reviewed before it was drawn (section 8). The last column names the bench
or configuration that now covers each case. In sections 1 to 4 it gives the
figure, for the layout as first signed off, from the
``signoff run signoff/gain_block.toml`` run of 2026-12-23 on the extracted
layout, at the typical corner unless a corner is named, or from the
``make crossings`` run of the same day, also extracted. Sections 5 to 8
give the figures of the ``signoff run signoff/gain_block.toml`` run of
2026-12-24 on commit 5e5b7bcfdb, extracted, with the sequenced collector
supply drawn.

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
reviewer ran the schematic of the change with estimated wire loads at
combinations of the specification's ranges and the kit's sections, and
reported the faults below. No record of those runs is kept in the project,
so which combinations were run is not known here. Areas where the review
reported no fault: the reference-node headroom (at most 1.902 V, 1.96 V during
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
     - With Rc1 at 140 ohm, Q1 peaks at 1.70 V at P1dB at ff_hot (ff,
       2.625 V, 85 C), because c1 hangs a fixed drop below vcc and the DC
       Vce of Q1 follows the supply. The figure is from the exploratory
       schematic runs with estimated wire loads of 2026-12-23 (design
       notes, entry 14).
     - high
     - Rc1 went from 140 ohm to 170 ohm, which took the peak at ff_hot to
       1.48 V on the extracted layout and puts the forward Vbc of Q1 at
       ss_cold at the 0.3 V allowed. No feed was found that does not follow
       vcc within the headroom, so the case stayed open (design notes,
       entry 14) until finding 27.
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
     - None at the time. The excursion lasts about 180 ns and was accepted
       as it was, until finding 25.
     - edge_rise_q2r and edge_fall_q2r, every corner: Q2r stays under
       0.1 mA on the rising edge, and reaches at most 1.17 V (ss_cold) on
       the falling edge

5. Review of the signed-off amplifier and of the repair plan
------------------------------------------------------------

The amplifier signed off at the five corners on its extracted layout was
read as built, with its circuit files, layout script, benches, tests and
documents. The reviewer ran the extracted netlist at tt with held-out
S-parameter, noise, two-tone and crossing decks, which agree with the
project's figures within 0.22 dB, and drove the model at cases that it was
not fitted on. The plan to repair the ratings was then read by a second
reviewer, who worked its cases by hand on the kit's model parameters and
simulated no circuit. Neither review's runs are kept in the project, so the
failing cases below give the figures as the review reports them (Design
review of the architecture, sections Review of the signed-off amplifier and
Review of the differential plan). Findings on the differential version
alone, which is not built, are left out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - At tt on the extracted layout, Q1 holds more than 1.4 V while it
       carries over 1 mA for 117 ns of the rising enable edge, with a peak
       of 2.46 V, and for 28 ns of the falling edge, up to 2.11 V. Rc1
       holds c1 a fixed drop below vcc while the bias ramps, so Vce1 is
       about vcc less 410 ohm times Ic1. Q1r follows the same path, and Q2r
       reaches 1.505 V for 79 ns. No row read Vce during an edge.
     - high
     - Rows of the project's own at every corner on the peak Vce over both
       enable edges of Q1, Q2, Q1r and Q2r against 1.4 V while their
       collector current is above 0.1 mA, and of Q3 against 3.8 V with its
       reversed base current under a fifteenth of the divider current. A
       clamp whose level follows the bias was designed for the Q1
       collector (finding 36) and is not built (row 41).
     - edge rows, every corner, with the sequenced collector supply of
       row 47 in place of the clamp: Q1 at most 1.24 V, Q1r 1.23 V, Q2
       1.35 V (ff_hot), Q2r 1.12 V and Q3 2.10 V (ss_cold), with its
       reversed base current at 0.75 of a fifteenth of the divider current
       (ff_hot), met
   * - 26
     - On the falling enable edge at tt (extracted), the open foot switch
       lets Rtop lift the Q3 base by 63 % in 14.8 ns while the Q2 current
       takes 14.6 ns to halve. Q2 passes 1.4 V at 8.4 mA, 1.5 V at 4.4 mA
       and 1.6 V at 1.2 mA, and the output kicks to 3.08 V.
     - medium
     - The gate drive of the divider foot switch is delayed on the disable
       edge, so that the switch opens after the gain stage is off
       (finding 37). Designed with the clamp and not built (row 41).
     - edge_fall_q2 and edge_fall_q3, every corner, with the delayed foot
       drive of row 48: Q2 at most 1.35 V (ff_hot), Q3 at most 2.10 V
       (ss_cold), met
   * - 27
     - Q1 peaks at 1.48 V at P1dB at ff_hot against 1.4 V, the one item on
       the pending list (findings 6 and 19). The rppd Rc1 (+170 ppm/K)
       hangs c1 a fixed drop below vcc, while the Darlington's base falls
       by two Vbe, about 0.37 V, from cold to hot, and the forward Vbc
       allowed at ss_cold bounds Rc1.
     - medium
     - Rc1 is 192 ohm of rsil, whose drop grows with temperature
       (+3100 ppm/K) and so follows the falling base. Its size is set by
       finding 38.
     - vce_follower, every corner: 1.18 V at tt, 1.32 V at ff_hot, met
   * - 28
     - The Q2 base line is Metal2, 1.1 um by 114 um, fed by one riser at
       its far end, about 8.3 ohm to the far device, and the Q1 bases are
       fed from one end too. The extraction holds capacitance only and
       cannot see this. With these resistances added to the extracted
       netlist at tt the noise figure rises from 3.71 dB to 4.08 dB, and
       with the route inductance mu falls from 1.163 to 1.132. At skew_hot
       the same shift would put the noise figure near 5.06 dB against
       5.5 dB. The centre feed of finding 17 holds for the Q2 collector
       only.
     - medium
     - The Q2 base line is fed from its centre and the Q1 bases are
       strapped from the middle. The inductance bench adds the estimated
       resistance and inductance of these routes to the extracted netlist.
     - noise_figure_routes and stability_inductance, every corner: NF at
       most 4.80 dB and mu at least 1.059 (skew_hot), met
   * - 29
     - Rf is rppd 2 um wide and carries 4.98 mA per volt of output at
       2 GHz. At the P1dB of +10.66 dBm that is 3.8 mA RMS, 1.9 mA/um
       against the kit's 1.2 mA/um for rppd, which is passed above
       +6.7 dBm of output.
     - medium
     - Rf is 4 um wide at the same 270 ohm. Rows report the RMS current
       density at P1dB of Rf, Rout, the Q2 ballasts, R1 and Rc1 against
       the kit's rule for each material.
     - density_rf, density_rout, density_ballast, density_r1 and
       density_rc1, every corner. Rf 1.12 mA/um, Rout 1.44, R1 1.04 and
       Rc1 1.37 at worst, met. The ballasts, 3.5 um wide since row 49,
       carry 1.84 mA/um at ff_hot, met
   * - 30
     - The mu row stops at 40 GHz. 100 pH between the Q3 base terminals
       and the rest of the base node gives mu' 0.61 at 50 GHz at tt while
       the 40 GHz row passes, and at skew_hot the same path takes mu below
       1 inside the band from 53.7 pH. The Q2 emitter return does so from
       53 pH at skew_hot, against its estimate of 16 pH. The nominal
       netlist holds mu of at least 1.07 up to 100 GHz.
     - medium
     - A row on mu from 10 MHz to 100 GHz on the extracted netlist with the
       drawn paths' inductance, and the device-side path of the Q3 base
       added to the inductance bench.
     - stability_100g, every corner: at least 1.054 (ff_hot) with the
       shorter input damper of row 49, met
   * - 31
     - Q2r sits 6 um from both Q3 devices (13 mW each), outside the Q2
       row. A rise of 3 K on Q2r moves the Q2 current by 1.9 %, which no
       run shows.
     - low
     - Q2r is placed in the Q2 row, clear of Q3.
     - no row of its own; drc and lvs of the layout configuration pass
       with Q2r at the end of the Q2 row, about 35 um from Q3
   * - 32
     - The cubic model folds over above about +7 dBm of output, where its
       output falls as the drive rises. It puts P1dB 3.2 dB high and IM3
       6 dB low at -10 dBm per tone, does not invert as the amplifier
       does, has half the transistors' group delay, and has a flat noise
       figure where the transistors' rises with frequency. A transmitter
       testbench that drives it near compression gets wrong results.
     - medium
     - A later piece of work: a saturating nonlinearity fitted on the
       compression sweep, AM-PM, the amplifier's sign and delay, a noise
       figure shaped with frequency and a stated input range. The finding
       stays open until then.
     - open, no row yet
   * - 33
     - Doubling A3 or halving the model gain in the model bench passed
       every test. A garbled sweep (gains alternating 4.3 and 1.0) gave
       a3 = +28.9 without an error, although the fit was said to be
       checked. One known answer took Boltzmann's constant from the code
       under test, so a constant ten times too large passed.
     - medium
     - Known-answer tests of the model bench's arithmetic (the A3 scaling,
       the model gain, the referred noise and oip3_error_db), a residual
       check that fails a sweep the odd series cannot fit, and physical
       constants typed into the tests.
     - pytest checks of the model bench and of the cubic fit, which a copy
       of the model bench with A3 doubled or with the model gain halved
       fails; model_oip3 (at most 1.43 dB, ss_cold) and model_gain
       (11.72 dB to 13.28 dB), every corner, met
   * - 34
     - The sign-off report of the layout configuration notes that density
       rules run only on cells marked for density and that antenna rules
       are not run, while the documents said that the cell had zero DRC
       errors and passed the kit's DRC.
     - low
     - The project overview and the datasheet (section 6) say which DRC
       rule groups ran and which did not, and why.
     - drc of the layout configuration: no violation of the main rule
       deck. The antenna rules run in make antenna (row 54)
   * - 36
     - A header switch in the Q1 collector feed, driven from the enable,
       closes within tens of ns while the bias takes 0.35 us to ramp. Even
       with the Q1 emitter at its final value, Vce1 at 0.1 mA is 1.53 V at
       tt, 1.73 V at ff_hot, 1.47 V at skew_hot and 1.42 V at ss_hot, so
       only ss_cold passes. From the kit's avalanche parameters M - 1 is
       0.032 at 2.46 V against 1/beta of 0.0012, so the Q1 base current
       reverses into the reference node, about 9 uA at tt and 33 uA at
       ff_hot.
     - high
     - The Q1 collector is held by a clamp whose level follows the bias
       rather than the enable pin. Designed, reviewed and not built
       (row 41).
     - edge_rise_q1 and edge_fall_q1, every corner: at most 1.24 V
       (ff_hot) with the header of row 47, which turns the collector
       supply on after the bias has settled, met. No reversed Q1 base
       current on the edges
   * - 37
     - Opening Rtop on the disable edge lets the Q3 base decay through Rbot
       into about 21 pF (40 ns), while the Darlington takes 20 ns to 30 ns
       to turn off. Q3 then sits at 1.66 V and 12.5 mA after 6 ns, and at
       2.19 V and 1.2 mA after 22 ns. A 1.4 V rule read for every device
       would also reject Q3 at DC at ss_cold (1.44 V to 1.51 V), which the
       specification allows because its base is held stiff.
     - medium
     - The foot switch stays, and its gate drive is delayed on the disable
       edge. Each device is rated on its own: BVceo for the devices with
       resistive base feeds, BVcbo for Q3 with its reversed base current
       under a fifteenth of the divider current. The delayed drive is
       designed and not built (row 41).
     - edge_fall_q2, every corner: at most 1.35 V (ff_hot), met.
       edge_fall_q3 at most 2.10 V and edge_q3_base at most 0.75, met
   * - 38
     - An rsil Rc1 sized for the present drop at ss_cold is 204 ohm at
       27 C. rsil spreads wider than rppd (+/-14 % against +/-10 %), so at
       ss_hot it is 275 ohm, Vce1 falls to 0.46 V and the forward Vbc of
       Q1 is about 0.36 V against 0.3 V. At ff_hot the relief is 0.21 V,
       not 0.3 V.
     - medium
     - Rc1 is 192 ohm of rsil, sized for the worse of ss_cold and ss_hot,
       which by hand takes about 0.16 V off the hot peak (near 1.32 V).
       The Vce and the forward Vbc of Q1 are printed at every corner.
     - vce_follower and vbc_follower, every corner: Vce 1.32 V at P1dB at
       ff_hot, forward Vbc 0.26 V at ss_hot, met

6. Review of the sequenced enable
---------------------------------

The clamps and the sequenced enable of design notes, entry 23, were given
with the specification to a reviewer who had no part in them, before any
of it was built. The reviewer ran the schematic netlists of the change at
the five corners and at eleven crossings (ss, tt and ff at -40 C and 85 C,
both supply limits, passives skewed both ways), with enable edges, slow and
repeated edges, supply ramps and compression. Its decks are not kept in the
project. It found no fault in the DC bias, the power-down current, the
start-up time, the foot switch timing (it opens 563 ns to 591 ns after the
enable falls at the fast MOS corners), or Q1, Q2 and Q3 on the edges
(at most 1.32 V, 1.36 V and 1.94 V). The change is not built, because of
rows 41 and 42.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The clamp transistors pass BVceo on both edges at every corner and
       crossing. Qk turns on with c1 still near vcc (2.37 V to 2.62 V at
       0.1 mA to 1.4 mA on the rising edge) and is released with c1 near
       1.85 V (1.63 V to 2.09 V on the falling edge). Qkr reaches 1.77 V
       to 2.34 V.
     - high
     - A device that pulls c1 down through Rc1 carries vcc less Ic x 192
       ohm, so it needs a cascode whose base is b3, judged against BVcbo.
       Not built (design notes, entry 26).
     - no clamp is built. The sequenced collector supply of row 47
       replaces it: edge rows, every corner, Q1 at most 1.24 V and Q1r
       1.23 V (ff_hot), met
   * - 42
     - With the enable held low while vcc ramps and the reference powered,
       the weak shunt lets the reference charge the bases. Q1 reaches
       2.14 V (tt) to 2.33 V (skew_hot) on a 2 us ramp, and 2.58 V on a
       200 ns ramp at ff_hot.
     - high
     - A second shunt on the inverted delayed enable holds the reference
       once the delay has run out (2 us and 10 us ramps then pass), and
       the reference must follow vcc at power-up. Not built.
     - the header is off while the enable is low, so Q1 cannot conduct.
       Section 8 ran vcc ramps of 0.1 us to 200 us with the enable low on
       the schematic, where only Q1r passes its threshold, saturated at
       under 0.01 V. No bench of the project ramps vcc
   * - 43
     - Beyond +10 dBm output the Q3 base current reverses: -0.34 mA at
       +11.9 dBm (ff_hot) and -1.26 mA at +12.4 dBm (ss_cold), against a
       fifteenth of the divider current (60 uA to 70 uA). It is still
       forward at +10.0 dBm (tt) and +9.5 dBm (ff_hot).
     - medium
     - The figure must be shown at the simulated P1dB at every corner, and
       b3 stiffened if it fails there. No row reads it yet.
     - q3_base_p1db, every corner: the signed average over the analysed
       window is forward, 0.91 (ss_cold) to 4.53 (ss_hot) fifteenths,
       open in the pending list (rows 50 and 58)
   * - 44
     - With fast HBTs against slow resistors at 85 C and 2.625 V, Q1r
       reaches 1.414 V on the falling edge, because Rc1r stays rppd while
       Rc1 is rsil.
     - low
     - Rc1r of rsil, or a lower replica clamp ratio. Part of the clamp
       redesign.
     - Rc1r stays rppd. The header holds Q1r on the edges at the five
       corners (edge_fall_q1r at most 1.23 V at ff_hot, met). The edge
       benches were not run at that crossing
   * - 45
     - A 10 us enable fall at ff_hot stops the solver with the gear method.
     - low
     - The edge benches use 1 ns edges, the default method and steps of
       at most 1 ns, with which their runs complete at every corner.
     - edges bench, every corner

7. Review of the ratings work and of the revised edge plan
----------------------------------------------------------

The ratings work was read as built and run on a clean clone, and its edge,
density and inductance benches were run at the five corners. An exploratory
schematic study of collector clamps and of a sequenced collector supply
followed, and the revised plan was read by a second reviewer, who ran the
study's schematic copies at the five corners with cases of its own (Design
review of the architecture, sections Review of the ratings work and Review
of the revised edge plan). Neither review's decks are kept in the project.
The last column gives the figures of the ``signoff run signoff/gain_block.toml`` run of 2026-12-24 on commit 5e5b7bcfdb, extracted, unless it names
another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 46
     - Every device was judged while its collector current was above
       0.1 mA. Q2r has one emitter at 95 uA and never gets there, so
       edge_rise_q2r read 0 V and met. At 5 uA per emitter, Q1r reached
       2.46 V (tt) and Q2r 1.50 V (tt).
     - high
     - Each device is judged above the lower of 0.1 mA and 5 uA per
       emitter (Q1r and Q2r at 5 uA). A device that never crosses its
       threshold inside a window is an error, not a zero.
     - edge_rise_q1r, edge_fall_q1r, edge_rise_q2r and edge_fall_q2r,
       every corner: Q1r at most 1.23 V (ff_hot), Q2r at most 1.12 V (ss_cold), met. pytest
       checks of the edge measurement, which fail on a device that never
       conducts
   * - 47
     - An always-on PMOS clamp on c1 with its gate on a fraction of the
       reference node misses the rising edge at ss_cold (1.67 V) or
       conducts at DC at ff_hot (0.71 mA), because c1 less the reference
       moves by about 0.4 V over the corners. An armed clamp leaves Q1r at
       1.46 V to 1.64 V on the falling edge.
     - high
     - No clamp. Rc1 and Rc1r hang from an sg13_hv PMOS header whose gate
       ramps over microseconds after the enable rises and which opens
       first when it falls (design notes, entry 27).
     - edge_rise_q1, edge_fall_q1, edge_rise_q1r and edge_fall_q1r, every
       corner: Q1 at most 1.24 V (ff_hot), Q1r at most 1.23 V (ff_hot), met
   * - 48
     - The disable edge of Q2 was tied to the clamp redesign, although a
       delayed-off foot drive alone holds Q2 at 1.18 V (tt) and 1.36 V
       (ff_hot).
     - medium
     - The foot switch runs on a delayed-off enable (charged at once,
       discharged through 83 kohm into 2.9 pF, two inverters). It opens
       159 ns to 238 ns after the enable falls and closes within 15 ns of
       its rise (schematic study).
     - edge_fall_q2, every corner: 1.35 V at ff_hot, met
   * - 49
     - mu to 100 GHz with the drawn paths' parasitics is 1.045 at ff_hot,
       near 50 GHz, with |S11| -0.64 dB and |S22| -1.97 dB.
     - medium
     - The input damper's rsil is 4.0 um long, 36 ohm at 27 C (was 50
       ohm), design notes, entry 31. P1dB, OIP3 and the mismatch rows
       were run again with it.
     - stability_100g, every corner: at least 1.054 (ff_hot), met. s11 at ss_hot
       -12.75 dB, bandwidth 10.99 GHz, met
   * - 50
     - The review table said that the reversed Q3 base current beyond
       +10 dBm is in the pending list as q3_base_at_p1db. No such row and
       no bench figure existed.
     - medium
     - A row of the project's own on the density bench (row 58).
     - q3_base_p1db, every corner: see row 58
   * - 51
     - The curves, Touchstone files and 32-tone result were made before Rc1,
       Rf and the Q2 base feed changed, and the ss_hot file's header gave
       figures that the run no longer gave.
     - medium
     - Made again from the final circuit by make plots, make touchstone and
       make multitone. Each generated file names its run, date and commit.
     - make touchstone, make plots and make multitone of 2026-12-24 on the final circuit, extracted. Each file names its commit
   * - 52
     - The datasheet said that Q1 exceeds BVceo at ff_hot (its table gave
       1.32 V, met) and gave a bias spread of 4.1 % (table 2.8 %). Design
       notes, entry 22, labelled extracted figures as schematic. The
       pending rows cited three arrangements of one entry as entries 22,
       23 and 26. The edge bench set the gear method under a comment about
       clamps that were not built.
     - low
     - Both datasheet sentences now quote the run's figures, entry 22 names
       the extracted layout, the pending rows cite the attempts of entries
       28 and 30 by number, and the edge bench uses the default method
       with steps of at most 1 ns, whose comment says why.
     - the datasheet, sections 5 and 10, and the pending list
   * - 53
     - With Q1r's or Q2r's collector and emitter columns swapped, Q2's
       emitter read from e1, or the fall window started at the rise, all 20
       tests of the edge measurement still passed.
     - medium
     - The test record has distinct non-zero voltages on every terminal,
       and the falling figure lies below the rising one for some devices
       and above it for others.
     - pytest checks of the edge measurement. Copies of it with each of
       those four slips were run by hand against the tests, and each
       failed at least one test
   * - 54
     - The sign-off command runs no antenna rules, and the project ran
       none, while the enable net and the switch devices put MOS gates on
       routed metal.
     - low
     - make antenna runs the kit's antenna deck on the drawn cell with
       KLayout on one thread, in make test, and fails on any violation or
       unread report. The pending list keeps a row whose reason starts
       with 'tool:'.
     - make antenna: 31 rules, no violation
   * - 55
     - With the header, Q1 and Q1r stay at their settled Vce on both edges,
       but Q2r reaches 1.83 V (tt) to 2.07 V (ss_cold) on the rising edge,
       because the saturated Q1r's base current holds the reference up
       while Q2r conducts its first microamperes.
     - high
     - The level shift of Q2r is an sg13_hv NMOS whose gate is the Q1r
       base, so c2r stays a threshold below b1r while Q1r is saturated
       (design notes, entry 27).
     - edge_rise_q2r and edge_fall_q2r, every corner: at most 1.12 V (ss_cold), met
   * - 56
     - With the enable high and the reference removed, Q1 and Q1r settle in
       avalanche at 1.67 V with 1.92 mA and 1.71 V. No bench removed the
       reference while enabled.
     - high
     - Three detectors that would turn the header off were run on the
       schematic (design notes, entry 28). None is built. The datasheet
       states the order of reference and enable as an operating
       condition.
     - reference_loss bench, rows loss_q1 and loss_q1r, every corner:
       Q1 at 1.53 V to 1.68 V (skew_hot), Q1r at 1.53 V to 1.75 V (ss_hot), open in the pending list
   * - 57
     - A delayed shunt without the header sends Q2 to 1.95 V (ff_hot) on
       the falling edge.
     - medium
     - The shunt acts on the undelayed enable and is weak (1 um, about
       0.33 mA), and the foot opens on the delayed enable, after the
       header and the shunt.
     - edge_fall_q2, every corner: see row 48
   * - 58
     - Read on instantaneous samples, the Q3 base current carries the
       2 GHz displacement current through Cb3 and reaches 2.2 mA at
       +9.9 dBm (tt).
     - medium
     - The row is the signed average Q3 base current over the analysed
       window of the p1db step nearest P1dB, in fifteenths of the divider
       current, with the shift of b3 printed. It is forward at every
       corner, because Q3 saturates at compression, and a stiffer divider
       lets it saturate deeper (design notes, entry 30).
     - q3_base_p1db, every corner: 0.91 (ss_cold) to 4.53 (ss_hot) fifteenths, open in the pending list
   * - 59
     - The header's gate ramps for about 6.8 us at ss_cold, while the edge
       bench fell at 5 us, and the start-up row read the output current,
       which settles before the header does.
     - low
     - The edge bench falls at 15 us, and the start-up bench prints the
       time until Vce1 is within 2 % of its settled value.
     - startup_follower, every corner: at most 2.45 us (ss_cold), met
   * - 60
     - At ss_cold the reference node reached 2.129 V for about 51 ns
       during the ramp, against 2.125 V. The row read only the settled
       value.
     - low
     - The start-up bench prints the peak of the reference node after the
       enable.
     - startup_reference_peak, every corner: at most 2.046 V (ss_cold), met

8. Review of the sequenced collector supply
-------------------------------------------

The sequenced collector supply, the delayed-off enable and the new level
shift of design notes, entry 27, were given with the specification to a
reviewer who had no part in them, before they were merged into the
amplifier. The layout was drawn on the same netlist while the review ran,
and the fix of row 61 was drawn after it. The reviewer
ran the schematic study decks and about 200 cases of its own at the five
corners, both enable edges, an enable pulse shorter than the header's ramp,
re-enables 20 ns to 300 ns after the fall, glitches, slow enable edges, vcc
ramps of 0.1 us to 200 us with the enable low, tied to vcc and driven high,
supply dips, the reference removed and restored while enabled, and
compression. Its decks are not kept in the project. Every figure of the
design that it ran again was reproduced, except the reference peak, which
held only for the 2 us supply ramp of the design's own case (row 63). The
re-enables, glitches,
short pulse, slow edges and enable-low ramps held every device within its
rating (Q1 at most 1.05 V, Q2 1.36 V, Q1r 1.29 V, Q2r 0.88 V). Re-enables at
500 ns to 3 us, compression while the header ramps and mismatch at corners
other than ss_cold and ff_hot were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - A vcc dip to 0 V in 100 ns, held 1 us, with the enable held high by
       its own driver takes Mgp, the PMOS that pulls the header gate to
       vcc, to 5.12 V gate-to-drain at ff_hot (4.66 V to 4.91 V elsewhere)
       against 3.0 V. Cramp pulls the header gate below ground with vcc
       while Mgp's gate stays at the enable pin.
     - high
     - Mgp and Mgn are driven from the enable buffered inside the vcc
       domain by two added devices (design notes, entry 29).
     - supply_dip bench, every corner: mos_stress_dip at most 2.63 V (ff_hot),
       and every HBT within its rating (rows dip_q1 to dip_q3_base), met
   * - 62
     - With the reference removed while enabled, Q1 and Q1r hold
       themselves on by avalanche at 1.61 V to 1.82 V and 1.70 V to 1.85 V,
       as before the change. Their reversed base currents hold the
       reference node at 1.21 V (tt).
     - high
     - As row 56: three detectors recorded, none built, and an operating
       condition in the datasheet. The reviewer proposed keying the
       header on the Q2r current or on c2r. Attempt 3 of entry 28 keyed it
       on the Q1r emitter and failed on convergence.
     - loss_q1 and loss_q1r, every corner: open in the pending list
   * - 63
     - During a slow vcc ramp (20 us to 200 us) at ss_cold the reference
       node reaches 2.149 V while vcc is at 1.47 V, against 2.125 V. The
       circuit before the change gives 2.150 V.
     - medium
     - The reference headroom applies with vcc in its range, which the
       datasheet states (section 2). The start-up bench, with vcc at its
       corner value, holds the peak after the enable.
     - startup_reference_peak, every corner: see row 60. No bench ramps
       vcc slowly
   * - 64
     - Edge runs on mismatch models at ff_hot stop with a time step too
       small at the falling edge (two seeds).
     - low
     - None yet. The edge benches run no mismatch samples in CI.
     - open, no mismatch run of the edge benches
   * - 65
     - Raised after the review: a 100 us enable rise takes Q1 and Q1r past
       BVceo at ff_hot near the inverter threshold.
     - medium
     - Operating condition: 1 ns enable edges (datasheet, section 2).
     - edges bench at 1 ns only; no slow-edge bench
