* mos_flat.spice    flat netlist with HV MOS devices among other kit devices
.subckt gain_block in out iref en vcc gnd
X1 feed xsw_gate vcc vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X2 vcc xsw_gate feed vcc sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X3 xsw_sink xsw_disable gnd gnd sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X4 gnd xsw_late foot gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X5 xbias_c2r xbias_b1r iref gnd sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u
X6 xpair_c1 xpair_b1 xpair_e1 gnd npn13g2 nx=10
X7 feed xpair_c1 gnd rsil l=81.55u w=3u
X8 xsw_gate vcc cap_cmim l=40u w=40u
Cw1 xsw_gate gnd 1.2e-15
.ends gain_block
