* inductance_notch.spice    shunt MIM across the ports, a series inductor makes it a notch
.subckt gain_block in out iref en vcc gnd
X0 in gnd cap_cmim l=100u w=100u
Rthrough in out 1e-3
Rreference iref gnd 10k
Renable en gnd 10k
Rsupply vcc gnd 10k
.ends gain_block
