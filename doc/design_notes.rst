Design notes
============

Each entry is a failure met during the design, with its cause and the fix
that went into the circuit or benches. Every figure is from the schematic,
except where an entry names the extracted layout.
Entries 1 to 3 come from exploratory S-parameter runs at the typical corner
with an ideal bias stand-in in place of the bias mirror, and entries 4 to 6
from block runs of the bias mirror and power switch at the three corners.
Neither set of decks is kept. The closing figures of entries 1 and 7 are
from the ``signoff run signoff/gain_block.toml`` run of 2026-12-23. Entries
9 to 16 come from exploratory S-parameter, noise, compression and loop-gain
runs of the schematic with estimated wire loads (the netlists of the change
and a copy of the project's benches, outside the repository) at the five
corners and at the range crossings, on 2026-12-23. Those decks are not kept
either. The final figures of the circuit are in the design review and the
crossings table.

1. Gain peaking and negative mu in the first cut
------------------------------------------------

The first cut, built as planned (four Q1 devices of ten emitters, 20 pF Cfb,
5 ohm Rout, 3 ohm stoppers on Q1 and Q3, ideal bias), peaked from 12.7 dB at
2 GHz to 17.4 dB at 16 GHz. S11 and S22 rose above 0 dB between 15 GHz and
30 GHz, and mu fell to -0.8 near 35 GHz.

Cause: the loop through Rf has too much excess phase above 10 GHz, and at
the top of the band both ports are almost purely capacitive, so nothing
absorbs power there. Raising the Q1 base stopper to 10 ohm or adding 3 ohm
to 6 ohm in series with the Q2 bases moved mu by less than 0.3.

Fix: a 20 fF cap_cmim across Rf gives phase lead in the loop. Series RC
dampers to ground at both ports (50 ohm with 130 fF at the input, 30 ohm
with 120 fF at the output) make the ports lossy above 20 GHz while costing
under 1 dB of gain at 10 GHz. Q1 was reduced to ten emitters at 400 uA, which
halves its junction capacitance on the input, and Cfb to 14 pF, which cuts
its bottom-plate load on the pad from 95 fF to 66 fF. Rout went to 10 ohm
and Rf to 290 ohm to restore the gain. The response is now flat within
0.3 dB to 6 GHz with mu at least 1.16 from 10 MHz to 40 GHz at every corner.

2. Base stopper on the cascode
------------------------------

A 5 ohm to 30 ohm stopper in series with the Q3 base raised the peak at
16 GHz by up to 2.3 dB instead of damping it.

Cause: resistance in the base of a common-base stage appears at its emitter
multiplied by jw/wT, which is an inductance. With the Q2 collector
capacitance it forms a series resonance inside the loop.

Fix: the Q3 base goes straight to the 20 pF bypass. The divider resistance
behind Cb3 is harmless below 10 MHz, as the design review expected.

3. Cfb of 10 pF lost the low-frequency margin
---------------------------------------------

With Cfb at 10 pF, mu' fell to 1.12 at 10 MHz and S11 to -6.9 dB, because the
feedback loop opens as Cfb rises against the 4 kohm base bias resistance.
At 20 pF the Cfb bottom plate limited mu near 40 GHz instead. 14 pF holds
both ends.

4. Replica current short by 5 %
-------------------------------

With a ballast of exactly 10 x 150 ohm in the replica, Q2 ran at 18.9 mA.
The reference also supplies the Q1 base current through Rb, so the replica
gain stage ran at 95 uA. Its ballast was made 6 % longer (1.59 kohm, rsil
like Q2's own), which brings Q2 to 20.0 mA at typical and within 1.1 % of
that at both extreme corners.

5. Replica loop crossing inside the RF band
-------------------------------------------

Without compensation the replica loop kept about 6 dB of gain up to 300 MHz
and crossed unity near 0.8 GHz. A 10 pF cap_cmim on the reference node moves
the crossover to about 6 MHz with more than 110 degrees of phase margin, and
a 10 % step of the reference settles without overshoot.

6. Foot switch and reference shunt too weak when hot
----------------------------------------------------

A 40 um foot switch gave 42 ohm to 53 ohm at the fast hot corner and moved
the cascode base by 0.7 %. It is 100 um wide now (about 17 ohm). A 2 um
reference shunt left the reference node at 100 mV with the enable low; at
4 um it stays below 50 mV.

7. Off current read before the input block had recharged
--------------------------------------------------------

The function bench first read the off current 1 us after the enable fell
and found 24 uA against the 10 uA limit (signoff sim, typical corner). With
the amplifier off, the collector rises by about 0.13 V and the bench's 1 nF
input block recharges through Rf and the 50 ohm source with a time constant
of 0.34 us, and that current is drawn from vcc through the choke. The bench
now reads the off current ten time constants after the edge, where it is
0.02 uA.

8. Follower Vce at compression, fast and hot
--------------------------------------------

The follower Q1 peaks at 1.71 V at P1dB at the fast hot corner against the
1.4 V BVceo minimum, and at 1.40 V at typical. At the fast corner Rc1 drops
less and the Q1 emitter falls further as Q2 nears cut-off. Raising Rc1 would
lower the peak, but it is bounded by the 0.3 V of forward Vbc allowed slow
and cold, where the base sits highest. The row is reported only, and the
case stays open on the pending list.

9. Gain and match lost when slow and hot
----------------------------------------

The first circuit gave S21 10.81 dB, S22 -7.68 dB and a noise figure of
5.39 dB at ss, 2.375 V and 85 C, and S21 10.97 dB with S22 -8.64 dB with fast
HBTs against slow passives at 85 C.

Cause: near the design point the gain follows Rf / Ze and the port
impedances follow Rf x Ze, where Ze is the emitter impedance of the gain
stage. Ze was 7.5 ohm of rsil ballast (+3100 ppm/K) and 1.3 ohm of 1/gm, so
it rose 18 % from 27 C to 85 C while Rf in rppd held. S21 fell 1.07 dB over
that range and Zout rose from 64 ohm to 88 ohm. More bias current could not
mend it, because 1/gm was only 15 % of Ze: 40 % more current gained 0.28 dB.
A trial with rppd ballasts held S21 within 0.68 dB from -40 C to 85 C against
2.42 dB, which confirmed the cause.

Fix: the degeneration is split into a 3 ohm rsil ballast share and one
3 ohm rppd to ground shared by the five Q2 devices, so only half of Re
carries the rsil coefficient. The replica ballast stays all rsil, so its
drop grows faster with temperature than the drop across Q2 and the Q2
current rises when hot (18.2 mA at ss_cold, 19.6 mA at ss_hot). Rout fell
from 10 ohm to 6.4 ohm and Rf to 270 ohm to centre the gain at 12.6 dB. At
ss_hot S21 is now 11.94 dB and S22 -11.8 dB, and from -40 C to 85 C at tt
S21 moves 1.26 dB.

10. mu below 1 with the HBT and the passives skewed
---------------------------------------------------

The first circuit gave mu 0.759 at 13 GHz with slow HBTs against fast
passives at 85 C, and 0.814 with the same skew at -40 C.

Cause: Q2 ran 200 emitters at 100 uA each, where fT is near 110 GHz against
a peak above 400 GHz, so the junction capacitance of the array set the
loop's excess phase. That phase follows the HBT section, while the 20 fF
across Rf and the port dampers follow the passive sections.

Fix: Q2 is 50 emitters at 400 uA and Q3 20 emitters at 1 mA. The excess
phase falls so far that the 20 fF across Rf is no longer needed, and it was
removed. mu is now at least 1.17 at every corner and crossing, and the
bandwidth rose from 14.6 GHz to 15.6 GHz at tt with estimated wire loads.

11. Noise figure near its limit when hot
----------------------------------------

At 5.39 dB (ss_hot) the noise figure had 0.1 dB of margin before any
extracted load. A noise breakdown at that corner gave 40 % of the
amplifier's own noise to Q1, a quarter of it from Q1's base resistance, and
19 % to the 10 ohm base stopper.

Fix: Q1 is 20 emitters at 200 uA (two devices of Nx=10), which halves its
base resistance, and the stopper is about 7 ohm. The replica follower runs
at the new Q1 density, with Rc1r, Rb1r and R1r at 20 times Rc1, Rb and R1.
The noise figure at ss_hot is 4.63 dB. Removing the stopper entirely gave
3.95 dB but left mu at 1.088, so it stays.

12. Strap inductance in the bypasses
------------------------------------

With the new circuit, 60 pH in series with Cc1 took mu to 1.02 at 40 GHz,
100 pH took it to -0.56, and 60 pH in series with Cb3 took it to 0.94
(skew_hot). A strap of 40 um to 60 um has that much.

Cause: each large bypass resonates with its own strap inside the band, and
above that resonance the Q1 collector or the Q3 base looks inductive. The
follower's input then shows negative resistance near 40 GHz, and the
common-base stage's emitter peaks.

Fix: a 4 ohm and 0.94 pF snubber drawn against Q1's collector, and a 13 ohm
and 0.47 pF snubber against each Q3 base, keep both nodes lossy above the
resonance of the large plates. The Cc1 damper went from 4 ohm to 16 ohm. A
small undamped capacitor at the Q3 base made it worse (mu -0.9 with 15 pH in
its own strap), because it forms a high-Q resonance near 40 GHz. With the
snubbers, 100 pH on Cc1 with 20 pH on the Q1 snubber gave mu of at least
1.15, and 60 pH on Cb3 with 15 pH on the Q3 snubbers at least 1.12. The Q2
emitter return carries the degeneration and cannot be bypassed: 30 pH there
gave mu 1.125 and 40 pH 1.055 (skew_hot), so Re2 is drawn right under the Q2
row.

13. Replica current short after the new Q1 density
--------------------------------------------------

With Q1r at the density of the new Q1, the output-stage current fell to
17.0 mA at tt. The replica ballast was raised from 1.5 kohm to 1.72 kohm of
rsil, which gives 19.1 mA. The replica loop, broken at the Q1r base with a
series voltage source, crosses over between 3.2 MHz (ss_hot) and 10 MHz
(slow HBTs against fast passives at -40 C) with 114 degrees to 126 degrees
of phase margin at the five corners and two crossings.

The loop-break bench on the extracted amplifier later showed that a voltage
injection alone reads the crossover up to 22 % high at the hot corners,
because the Q1r base impedance is only 10 to 50 times that of the Rb1r side,
so it injects voltage and current in turn. Its figures are 2.75 MHz to
6.26 MHz and 109 to 122 degrees at the five corners. The note of entry 5 is
also corrected there: without Cref the loop crosses near 90 MHz, not at
0.8 GHz, and keeps over 100 degrees of margin.

14. Follower Vce at compression, fast and hot, after the change
----------------------------------------------------------------

The new circuit first took Q1 to 1.70 V at P1dB at ff_hot (1.37 V at tt),
since Rc1 was still 140 ohm. The DC Vce of Q1 follows vcc one for one,
because c1 hangs a fixed drop below the supply, while the swing is on the
emitter. Rc1 was raised to 170 ohm, with Rc1r at 20 times that. The peak at
ff_hot fell to 1.48 V with the output P1dB unchanged (10.97 dBm), and Vce1
at ss_cold fell from 0.78 V to 0.66 V, which puts the forward Vbc of Q1 at
the 0.3 V allowed there. A feed that does not follow vcc would lower both,
but none was found that fits the headroom. The row is reported only and
stays open.

15. Q2 emitter return inductance at the cold skew
--------------------------------------------------

The review of the change found that with slow HBTs against fast passives at
-40 C, and every bypass strap at its budget (100 pH on Cc1, 20 pH on the Q1
snubber, 60 pH on each Cb3 plate, 15 pH on each Q3 snubber), 20 pH in the
Q2 emitter return gave mu 1.024 and 30 pH 0.923.

Cause: without the capacitor across Rf the loop had only just enough phase
margin at that corner, and inductance in series with the degeneration adds
phase lag inside the loop.

Fix: a 5 fF cap_cmim (1.8 um square) across Rf again. With the same strap
budgets, 30 pH in the emitter return gives at least 1.084 there. It costs
about 0.9 GHz of bandwidth at ss_hot (11.8 GHz on the schematic with
estimated wire loads), a smaller capacitor than the first circuit's 20 fF.

16. Ballast current density
---------------------------

The review also found the 2 um rsil ballasts at 2.29 mA/um with wcs
resistors and fast HBTs at 85 C, where Q2 draws 22.9 mA, against about
2 mA/um for rsil. They are 3 um wide and 5.2 um long now, still 15 ohm,
at 1.5 mA/um.

17. Q2 emitter nets unnamed after extraction
--------------------------------------------

The first run on the extracted netlist lost the function, function_typical
and power_down rows at every corner, with no value, because the p1db and
function benches probed the Q2a emitter net (e2a). The five Q2 devices and
their ballasts are alike, so the extraction cannot tell which drawn emitter
net is e2a and names them after the layout. Both benches now take the Vce
of Q2 to the shared node e2, which adds the 60 mV ballast drop and so reads
high, on the safe side for a breakdown figure.

18. Divider routes crossed with the divider lengths exchanged
-------------------------------------------------------------

With Rtop and Rbot exchanged in the layout script, as the planted circuit
fault does, LVS found foot shorted to vcc. The foot and vcc routes both ran
on Metal4 from the resistor ends, and the longer resistor's route crossed
the other's lane. The foot now runs to its lane on Metal3, so the layout is
well formed with either length, and the fault reaches the extracted rows as
a wrong Q3 base voltage (S21 -12.75 dB at ss_cold, extracted, in the
faults check of the signoff run) rather than as a short.

19. Cubic term fitted on the P1dB steps
---------------------------------------

The first fit of the model's cubic term took the p1db bench's record, with
drive steps at -20, -10, -6, -4, -2, 0, +2 and +4 dBm. Fitted with one to
three odd terms on four to eight of those steps, the cubic gave a model OIP3
anywhere from 19.8 dBm to 28.3 dBm at tt, against +23.67 dBm from the
transistor two-tone. The jump from -20 dBm to -10 dBm leaves a single step
in the region where the cube dominates, and the steps above -2 dBm lie past
0.5 dB of compression, where the seventh and higher orders take over. The
model bench now runs a sweep of its own (``bench/tone_sweep.sp``), in 3 dB
steps from -20 dBm to -5 dBm, and fits the first, third and fifth orders to
the complex gain. Fits of four to seven points at 3 dB spacing then agreed
within 0.45 dB at tt. The figures are from exploratory runs of the extracted
netlist at tt and skew_hot on 2026-12-23, outside the repository. The model
still reads 0.6 dB to 1.4 dB above the transistor two-tone at every corner
(datasheet, section 7).

20. Layouts drawn at once broke each other
------------------------------------------

The first faults run lost the feedback resistor fault, because its
``make layout`` stopped with a missing ``/tmp/via_stack_code_pre.py``. The
kit's PCell library writes each preprocessed module to a fixed name in the
temporary folder and deletes it after loading, so two layout runs that start
together (two fault builds here) delete each other's file. The layout script
now gives each run a temporary folder of its own before it loads the
library.

21. Stability row cut short at 39.8 GHz
---------------------------------------

The S-parameter sweep of 40 points a decade from 10 MHz stopped at its last
grid point below 40 GHz, 39.81 GHz, so the stability row and the Touchstone
files ended 0.19 GHz short of the range. The sweep now runs one grid point
past 40 GHz, to 42.17 GHz, and the sparams measurement interpolates the
S-parameters at both band edges, so mu and mu' are also taken at exactly
40 GHz.
