* density_flat.spice    flat extracted netlist with every judged resistor and a decoy beside each
.subckt gain_block in out iref en vcc gnd
X0 emitter xpair_e2 gnd rsil l=5.2u w=3u
X1 xpair_e2 emitter_ gnd rsil l=5.2u w=3e-6
X3 xpair_c1 xpair_s1 gnd rsil l=1u w=4u
X4 c3 in cap_cmim l=1.8u w=1.8u
X5 in c3 gnd rppd l=3.9u w=4u b=0
X10 emitter____ xpair_e2 gnd rsil l=5.2u w=3u
X15 feed xpair_c1 gnd rsil l=78.6u w=3u
X17 emitter___ xpair_e2 gnd rsil l=5.2u w=3u
X21 out c3 gnd rsil l=17u w=20u
X22 xpair_e1 gnd gnd rppd l=3.43u w=4u b=0
X33 xbias_e1r gnd gnd rppd l=8.98u w=0.5u b=0
X34 out xfb_so gnd rsil l=2.43u w=1u
X40 xpair_e2 gnd gnd rppd l=0.9u w=100u b=0
X44 xfb_si in gnd rsil l=5.9u w=1u
X47 xpair_b1 base gnd rsil l=0.6u w=2u
X48 emitter__ xpair_e2 gnd rsil l=5.2u w=3u
X50 vcc xcasc_b3 gnd rppd l=4.5u w=2u b=0
X51 xcasc_b3 xcasc_foot gnd rppd l=14.2u w=2u b=0
X54 c2 xpair_e1 emitter____ gnd npn13g2 nx=10
X55 xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
X58 c3 xcasc_b3 c2 gnd npn13g2 nx=10
X59 c3 xcasc_b3 c2 gnd npn13g2 nx=10
X61 c2 xpair_e1 emitter___ gnd npn13g2 nx=10
X62 c2 xpair_e1 emitter__ gnd npn13g2 nx=10
X63 c2 xpair_e1 emitter gnd npn13g2 nx=10
X64 c2 xpair_e1 emitter_ gnd npn13g2 nx=10
X70 net_12_3 xpair_e2 gnd rsil l=5.2u w=3u
Cw0 vcc gnd 1.57e-15
Cw1 gnd xpair_e2 5.7e-16
Cw2 c3 in 2.1e-15
Rfloat0 net_12_3 0 1e15
.ends gain_block
