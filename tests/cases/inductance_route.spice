* inductance_route.spice    series MIM between the ports, a route in series with it
.subckt gain_block in out iref en vcc gnd
X0 in out cap_cmim l=70u w=70u
X1 out gnd cap_cmim l=10u w=10u
Rbleed in gnd 1meg
Rreference iref gnd 10k
Renable en gnd 10k
Rsupply vcc gnd 10k
.ends gain_block
