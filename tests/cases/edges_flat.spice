* edges_flat.spice    flat extracted netlist with every sensed device and a decoy beside each
.subckt gain_block in out iref en vcc gnd
X1 xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
X2 xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
X5 c2 xpair_e1 emitter gnd npn13g2 nx=10
X6 c2 xpair_e1 emitter_ gnd npn13g2 nx=10
X7 c2 xpair_e1 emitter__ gnd npn13g2 nx=10
X8 c2 xpair_e1 emitter___ gnd npn13g2 nx=10
X9 c2 xpair_e1 emitter____ gnd npn13g2 nx=10
X10 c3 xcasc_b3 c2 gnd npn13g2 nx=10
X11 c3 xcasc_b3 c2 gnd npn13g2 nx=10
X12 xbias_c1r xbias_b1r xbias_e1r gnd npn13g2 nx=1
X13 xbias_c2r xbias_e1r xbias_e2r gnd npn13g2 nx=1
X16 vcc xcasc_b3 gnd rppd l=4.5u w=2u b=0
X17 xcasc_b3 foot gnd rppd l=14.2u w=2u b=0
X3 xbias_c1r xbias_c1r_decoy gnd rppd l=1u w=0.5u b=0
X18 vcc xbias_c1r gnd rppd l=6.27u w=0.5u b=0
X19 vcc xpair_c1 gnd rsil l=81.55u w=3u
X20 xcasc_b3 gnd cap_cmim l=77.16u w=43.57u
Cw1 c2 xpair_e1 5.39e-18
.ends gain_block
