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
2 mA/um for rsil. They were made 3 um wide and 5.2 um long, still 15 ohm,
at 1.5 mA/um. Entry 31 widens them again.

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
``make layout`` stopped on a preprocessed module file that had gone missing
from the temporary folder. The kit's PCell library writes each preprocessed
module to a fixed name in the temporary folder and deletes it after loading,
so two layout runs that start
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

22. Q1, Q2 and Q1r past BVceo on the enable edges
-------------------------------------------------

On the enable edge the bias ramps for about 0.35 us while Rc1 holds the Q1
collector a fixed drop below vcc, so Q1 passes 0.1 mA with its collector
near the supply. On the disable edge the reference shunt collapses the bias
in a few nanoseconds, and the open foot switch lets b3 rise before Q2 has
turned off. The edge bench on the extracted layout (enable rising at 1 us
and falling at 5 us, peak Vce while the collector current is above 0.1 mA)
gave, at tt and ff_hot, Q1 2.46 V and 2.59 V on the rising edge and 2.45 V and 2.57 V on the
falling edge, Q1r 1.70 V and 1.90 V, and Q2 1.70 V and 1.93 V on the falling
edge. Q3 stayed below 1.5 V with no reversed base current worth naming.

A series switch in the Rc1 feed cannot help, because Q1 passes 0.1 mA with
its emitter near ground whenever its collector is fed from vcc. The Q1
collector must instead be held down by a clamp that is armed only while
the amplifier is enabled and that lets go once the bias is up. Three
arrangements were run at the five corners on the schematic.

1. A clamp transistor Qk (ten emitters) from c1 to the divider foot, its
   base on a 1.5 to 1 divider from c1, and a one-emitter Qp whose base is
   taken from e1 through 20 kohm and which shorts the clamp's base once Q2
   is biased. The foot switch gate was delayed by an RC of 113 ns on the
   falling edge and driven at once on the rising edge. Q1 fell to 1.43 V
   (tt) and 1.37 V (ff_hot) on the rising edge but stayed at 1.60 V on the
   falling edge. With the divider at 1.4 to 1 and the RC doubled, ss_cold
   and skew_hot still reached 1.44 V and 1.46 V on the falling edge, since
   the 5.5 mA of clamp current lifted the foot by 0.14 V and the decaying
   gate weakened the foot switch.
2. The clamp and its divider returned to ground, with an NMOS switch in
   series with the upper divider leg on the delayed enable, and a copy of
   the clamp on the replica follower. Q1 then held 1.29 V at every corner.
   The replica clamp at a ratio of 1.3 saturated Q1r (its collector held at
   1.11 V) and stopped the solver at tt and ff_hot; at 1.9 and 1.6 Q1r still
   reached 1.55 V and 1.46 V at ff_hot on the falling edge, because the
   reference shunt turned Q1r off within 5 ns, faster than the clamp's
   release transistor let go. A three times higher replica divider with a
   degenerated release transistor made it slower, 1.57 V.
3. The reference shunt was made weak (1 um, about 0.33 mA at every corner),
   so the reference node falls in about 80 ns, and the delayed enable was
   buffered by two inverters, so the clamp switches and the foot switch see
   a full swing until the RC node crosses mid-supply, about 600 ns after
   the enable falls at tt. This met every edge row at the five corners:
   Q1 at most 1.28 V (ss_cold), Q1r 1.36 V (ff_hot), Q2 1.35 V (ff_hot) and
   Q3 1.78 V (ss_cold).

The third arrangement was taken to review (entry 23). All figures are from
exploratory schematic runs of 2026-12-23 outside the repository, whose decks
are not kept.

23. The sequenced enable and the collector clamps
-------------------------------------------------

The design that was reviewed after entry 22 has three parts. It is not
built yet, for the reasons in entry 26.

The power switch keeps its enable inverter. Its reference shunt is now a
weak device (sg13_hv_nmos 1 um by 0.45 um) that sinks about 0.33 mA in
saturation, so the reference node and with it every base of the amplifier
fall in about 80 ns on the disable edge, and it still holds the node near
0.2 V against the 100 uA reference when disabled. A second stage drives a
node that is charged at once when the enable rises (a 4 um PMOS) and
discharged through 118 kohm of rppd into 7.4 pF of MIM when it falls. Two
inverters buffer that node into the delayed enable, which turns off about
600 ns after the enable falls at tt and turns on within a few nanoseconds
after it rises. The divider foot switch is driven by the delayed enable, so
Rtop cannot lift b3 until Q2 has been off for hundreds of nanoseconds.

The Darlington pair gains a clamp on the Q1 collector. Qk (npn13G2, ten
emitters) sinks current from c1 to ground whenever c1 rises above about
1.3 times its own Vbe (about 1.2 V to 1.3 V over the corners), set by an
rppd divider of 12 kohm over 40 kohm. An NMOS switch on the delayed enable
sits in series with the upper leg, so the clamp draws nothing when the
amplifier is off. A one-emitter Qp, whose base is taken from e1 through
20 kohm, shorts the clamp's base once e1 is near its bias, so in steady
state the clamp is off and costs only the 0.14 mA of its divider, which
Rc1 carries. The replica follower has the same clamp at 1/20 scale with an
rhigh divider of 1.6 to 1 (Qkr, Qpr, one emitter each). While Q1 conducts
less than about 3 mA its collector is held at the clamp level, so its Vce
stays near 1.2 V. On the disable edge the bias falls over about 80 ns while
the clamp is still armed.

Rc1 is 192 ohm of rsil (entry 24), and Rf is drawn 4 um wide (entry 25).
No other block changes. DC power rises by about 0.5 mW.

24. Follower Vce at compression, fast and hot, again
----------------------------------------------------

vce_follower stayed at 1.48 V at ff_hot with Rc1 of 170 ohm of rppd. The
follower's base falls by two Vbe from cold to hot while an rppd feed holds
its collector a nearly fixed drop below vcc. Rc1 is now rsil (+3100 ppm/K),
whose drop grows with temperature. It was sized for the worse of ss_cold
and ss_hot, since the rsil sheet spread is wider than the rppd spread and
ss_hot is high sheet and hot. At 192 ohm (3 um by 81.55 um) the schematic
gives a DC Vce1 of 0.94 V at ff_hot (1.11 V before) and a peak of 1.32 V at
P1dB, with the forward Vbc at 0.26 V at ss_hot and 0.18 V at ss_cold. The
clamp divider of entry 23 adds 0.14 mA to Rc1, and the forward Vbc at
ss_hot is then 0.29 V. These are exploratory schematic figures of
2026-12-23; the final figures are the vce_follower row and the printed Vbc.

25. Feedback resistor over its current density at P1dB
------------------------------------------------------

Rf (270 ohm of rppd, 2 um wide) carries about 4.98 mA per volt of output at
2 GHz, so at the P1dB of +10.7 dBm it carried 3.8 mA RMS, 1.9 mA/um against
the 1.2 mA/um of rppd. It is now drawn 4 um wide and 3.9 um long at the same
270 ohm. Its extra plate capacitance moved S21 at skew_hot by less than
0.01 dB on the schematic. The density rows hold every resistor that carries
signal or bias current at P1dB against its material's rule.

26. The clamp devices themselves past BVceo
-------------------------------------------

The design of entry 23 was given with the specification to a reviewer who
had no part in it, and who ran its netlists at the five corners and eleven
crossings (design review, section 6). Its clamp transistors fail the rule
that they were built to enforce. Qk turns on while c1 is still near vcc, so
it passes 0.1 mA at 2.37 V to 2.62 V on the rising edge, and on the falling
edge Qp lets it go with c1 near 1.85 V (1.63 V to 2.09 V). Qkr fails the
same way (1.77 V to 2.34 V). Any device that pulls c1 down through Rc1
carries vcc less Ic x 192 ohm at 0.1 mA, about 2.48 V, so it must be a
device rated for vcc or one whose base is held stiff. With the enable held
low while vcc ramps, the weak shunt lets the reference charge the bases,
and Q1 reaches 2.14 V on a 2 us ramp at tt.

The fixes found are a cascode in the Qk and Qkr collectors whose base is
the divider node b3 (judged against BVcbo like Q3), a second shunt on the
inverted delayed enable that holds the reference low once the delay has run
out, and a stated rule that the reference follows vcc at power-up. They add
about twenty devices to the drawn cell. They are not built or drawn yet, so
the amplifier keeps the enable and power switch of the signed-off design,
and the edge rows that the clamp was to mend (edge_rise_q1, edge_fall_q1,
edge_fall_q2, edge_rise_q1r, edge_fall_q1r) stay in the pending list with
their extracted figures.

27. A sequenced collector supply for the followers
--------------------------------------------------

The clamps of entries 22 and 23 failed on their own rating (entry 26), and
a clamp level taken from the reference node does not hold over the corners.
Any device that pulls c1 down through Rc1 starts to conduct with about vcc
across it. The followers are instead kept from conducting while their
collectors are high. Rc1 and Rc1r hang from the net feed, which an sg13_hv
PMOS header (1000 um, 6.6 ohm at tt and 9.2 ohm at ss_hot) connects to vcc.
On the rising enable the header's gate falls from vcc through 300 kohm of
rhigh into 2.4 pF, and reaches a tenth of vcc 2.4 us (skew_hot) to 5.9 us
(ss_cold) later. The bias therefore settles first with Q1 and Q1r saturated
at a few millivolts of Vce, and their collectors then rise to the settled
point with the emitters already biased. A 1 um by 2 um NMOS holds feed low
while the header is off, because the off header leaks enough to float c1 to
vcc. On the falling enable the header opens within nanoseconds, c1
collapses through Q1's own current into Cc1, the weak reference shunt
(1 um, about 0.33 mA) takes the bias down over about 80 ns, and the divider
foot opens on a delayed-off enable 159 ns to 238 ns after the enable falls,
once Q2 is off. Rc1 is shortened to 185 ohm and Rc1r to 3.26 kohm by the
header's drop, so Vce1 at DC and at compression stays where it was.

Q2r is not mended by the header, because the saturated Q1r's base current
holds the reference up while Q2r conducts its first microamperes with its
collector near the reference. Its 5.6 kohm level shift is now an sg13_hv
NMOS (40 um) whose gate is the Q1r base, so c2r sits a threshold below b1r
and stays low while Q1r is saturated. A 780 kohm rhigh across the NMOS keeps
c2r defined for the operating point, which failed at ss_cold without it in
the bias_step bench. Settled, Q2r now sits at 0.58 V to 0.75 V.

The schematic study (enable rising at 1 us and falling at 16 us, peak Vce
while the collector current is above 0.1 mA for Q1, Q2 and Q3 and above
5 uA for Q1r and Q2r) gave Q1 at most 1.05 V, Q2 1.36 V, Q1r 1.30 V, Q2r
0.88 V and Q3 2.10 V over both edges at the five corners, with the Q3
reversed base current at most 49 uA against a fifteenth of the divider
current. An enable pulse of 1 us, a re-enable 100 ns after the fall and
vcc ramps of 2 us with the enable high and low held the same figures. The
power-down current was 0.03 uA to 0.17 uA, start-up 1.2 us to 2.1 us for
the output current and 0.6 us to 2.8 us for Vce1, S21 moved by less than
0.005 dB, and DC power at tt rose from 60.60 mW to 60.74 mW. All figures
are from schematic study decks of 2026-12-23 outside the repository. The
extracted figures are those of the edges and startup rows.

28. The header does not follow the reference
--------------------------------------------

With the enable high and the reference removed (the bench's 1 Mohm to 0 V
kept), Q1 and Q1r hold themselves on by avalanche at 1.61 V to 1.82 V and
1.70 V to 1.85 V, as in the circuit before the header. Their reversed base
currents hold the reference node near 1.2 V. Three detectors that turn the
header off when the reference is lost were run at the five corners on the
schematic, in study decks of 2026-12-24 outside the repository.

1. One voltage threshold on the reference node. With the header off and
   the reference present the node sits at 1.17 V to 1.37 V, because the
   reference flows through Rb into the saturated Q1 base, and with the
   reference lost and the header on it falls only to 1.18 V to 1.26 V.
   No single threshold tells the two apart.
2. A threshold with hysteresis keyed to the header gate (nine devices). A
   long-channel NMOS gave an on-state threshold of 1.47 V to 1.55 V over
   the corners and a switched second device lowered it to 0.88 V to 0.99 V
   while the header was off. The detector pulled its output with about
   1 uA, so the header opened 100 ns to 200 ns after the loss, after Q1r
   had reached 1.42 V at ff_hot. The edges case also stopped the solver at
   ff_hot.
3. The on-state detector moved to the Q1r emitter, which falls faster
   against its margin (nine devices). It held every device within its
   rating in every study case at the five corners (Q1r at most 1.37 V at
   ff_hot after the loss) and delayed start-up by 0.5 us, but the enabled
   operating point failed to converge at ss_hot or, with small size
   changes, at other corners, unless the bench set a shunt conductance or
   a nodeset.

None is built. The datasheet states the order as an operating condition:
the reference is present before the enable rises and stays present while
it is high. The case is the reference_loss bench, whose rows loss_q1 and
loss_q1r stand in the pending list with their extracted figures.

29. A supply dip past the header gate driver's rating
-----------------------------------------------------

A vcc dip to 0 V in 100 ns with the enable held high by its own driver
took the gate-to-drain voltage of Mgp, the PMOS that pulls the header gate
to vcc, to 5.12 V at ff_hot, against the 3.0 V of the kit's model cards.
The header gate is coupled to vcc through its ramp capacitor, so it falls
to about -2.6 V with the supply, while Mgp's gate stayed at the enable
level. Mgp is now driven from the enable inverted twice inside the vcc
domain (two added devices), so its gate falls with vcc. Its largest
voltage in the dip is then 2.63 V (ff_hot), and every other figure of the
study is unchanged. Schematic study decks of 2026-12-23 outside the
repository.

30. Q3 base current at compression
----------------------------------

At the step of the p1db bench nearest P1dB, Q3 draws a forward base current
of 95 uA (skew_hot) to 335 uA (ss_hot) on average over the analysed window,
2.7 (tt) and 4.5 (ss_hot) fifteenths of the divider current, and b3 falls
by up to 131 mV, in signoff sim runs of the density bench of 2026-12-23 on
the extracted layout before the header was drawn. Q3 saturates at the
troughs of the output swing, which is what compresses the amplifier. A
stiffer divider was tried by widening Rtop and Rbot in copies of the
extracted netlist of those runs, outside the repository, on 2026-12-23 and
2026-12-24.

1. Twice the divider current at tt: 251 uA, 1.74 fifteenths.
2. Three times at tt: 260 uA, 1.24 fifteenths.
3. Six times (5.6 mA), with the foot switch six times wider, at ss_hot:
   657 uA, 1.76 fifteenths, against 335 uA and 4.52 with the present
   divider.

A stiffer b3 lets Q3 saturate deeper, so its base current grows about as
fast as the divider current. The row stays in the pending list with these
figures. The step nearest P1dB at tt lies close to the midpoint between two
steps (-0.94 dBm between -2 dBm and 0 dBm), so the figure can move by a
factor of several with a small shift of P1dB.

31. Stability to 100 GHz and the ballast density
------------------------------------------------

mu to 100 GHz with the drawn paths' parasitics was 1.045 at ff_hot, at its
minimum near 50 GHz with both ports close to lossless. The input damper's
rsil is now 4.0 um long (36 ohm at 27 C, was 50 ohm), which gives 1.060 at
ff_hot and 1.066 to 1.107 at the other corners, for S11 of -13.24 dB and a
bandwidth of 11.19 GHz at ss_hot. The Q2 ballasts carried 2.14 mA/um at
P1dB at ff_hot. They are now 3.5 um by 6.28 um, 15.06 ohm at typical
against 15.05 ohm before (the rsil model's end resistance does not scale
with width), and carry 1.83 mA/um. Extracted, signoff sim runs of
2026-12-23.

32. Operating point lost at ss_cold
-----------------------------------

With the header in, the noise bench's operating point failed at ss_cold on
the extracted layout. Dynamic and true gmin stepping both failed with a
singular matrix, and the noise analysis then had no bias point. A larger
iteration limit or more gmin and source steps did not help. A 1 Tohm shunt
from every node to ground (the simulator option rshunt) lets it converge,
and is set for every bench in both configurations. It leaks about 2.5 pA a
node. The noise figure at tt is 3.7065 dB with and without it, and at
ss_cold it converges to 3.08 dB. Extracted, signoff sim runs of 2026-12-24.

33. Transient benches slowed by the header's fingers
----------------------------------------------------

The header was first drawn as one PCell of 100 fingers of 10 um. The
extraction gives each finger as an instance of its own, so every transient
bench carried 100 more PSP devices, and the p1db bench took about 25 minutes
a corner against about 5 before, which would have taken CI past an hour.
With the 100 instances merged into one, 20 ns of the p1db bench ran in
11.4 s against 27.6 s. The header is now drawn as ten fingers of 100 um,
turned along the header row, so the extraction gives ten instances. Its
on-resistance at tt is 6.71 ohm against 6.59 ohm. The edge decks also step
at 1 ns at most instead of 0.2 ns, which moves the peaks by under 15 mV
(ss_cold, extracted) and runs the slowest corner about four times faster.
