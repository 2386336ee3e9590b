* inductance_flat.spice    flat extracted netlist with every drawn path and route and a decoy beside each
.subckt gain_block in out iref en vcc gnd
X0 vcc xpair_c1 gnd rsil l=81.55u w=3u
X1 xpair_c1 xpair_cd1 gnd rsil l=8u w=4u
X2 xpair_cd1 gnd cap_cmim l=82u w=82u
X3 xpair_e2a xpair_e2 gnd rsil l=5.2u w=3u
X4 gnd xpair_e2 gnd rppd l=0.9u w=100u b=0
X5 xpair_e1 gnd gnd rppd l=3.43u w=4u b=0
X6 xcasc_b3 gnd cap_cmim l=82u w=82u
X7 xcasc_b3 foot gnd rppd l=14.2u w=2u b=0
X8 vcc xcasc_b3 gnd rppd l=4.5u w=2u b=0
X9 xsw_disable en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1
X10 in base cap_cmim l=97u w=97u
X11 xpair_b1 base gnd rsil l=0.6u w=2u
X12 base iref gnd rppd l=7.5u w=0.5u b=0
Xpair_XQ1a xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
Xcasc_XQ3a c3 xcasc_b3 c2 gnd npn13g2 nx=10
Xpair_XQ2a c2 xpair_e1 xpair_e2a gnd npn13g2 nx=10
Cw0 vcc gnd 1.57e-15
Cw1 xcasc_b3 gnd 2.02e-14
Cw2 gnd xpair_e2 5.7e-16
Rfloat0 net_20_0 0 1e15
.ends gain_block
