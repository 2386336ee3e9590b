Design notes
============

Each entry is a failure met during the design, with its cause and the fix
that went into the circuit or benches. Every figure is from the schematic.
Entries 1 to 3 come from exploratory S-parameter runs at the typical corner
with an ideal bias stand-in in place of the bias mirror, and entries 4 to 6
from block runs of the bias mirror and power switch at the three corners.
Neither set of decks is kept. The closing figures of entries 1 and 7 are
from the ``signoff run signoff/gain_block.toml`` run of 2026-12-23.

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
