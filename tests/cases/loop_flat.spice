* loop_flat.spice    flat extracted netlist around the replica loop, with a decoy beside each part
.subckt gain_block in out iref en vcc gnd
X12 xbias_e2r gnd gnd rsil l=0.1225m w=0.5u
X19 xbias_b1r iref gnd rppd l=0.155m w=0.5u b=0
X28 iref gnd cap_cmim l=76.41u w=43.57u
X32 base iref gnd rppd l=7.5u w=0.5u b=0
X33 xbias_e1r gnd gnd rppd l=8.98u w=0.5u b=0
X38 iref gnd cap_cmim l=76.41u w=43.57u
X43 iref xsw_disable gnd gnd sg13_hv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X45 xbias_c2r iref gnd rppd l=10.63u w=0.5u b=0
X47 xpair_b1 base gnd rsil l=0.6u w=2u
X52 xbias_c1r vcc gnd rppd l=5.15u w=0.5u b=0
X55 xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
Xbias_XQ1r xbias_c1r xbias_b1r xbias_e1r gnd npn13g2 nx=1
Xbias_XQ2r xbias_c2r xbias_e1r xbias_e2r gnd npn13g2 nx=1
Cw26 c2 xbias_b1r 5.39e-18
Cw96 foot xbias_b1r 1.36654e-15
Cw134 gnd xbias_b1r 1.16261e-14
Rfloat23 net_242_96_1_6 0 1e15
.ends gain_block
